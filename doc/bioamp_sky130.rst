.. ========================================================================
.. bioamp_sky130.rst  datasheet of the whole bioamp block on sky130
.. ========================================================================

bioamp on SKY130: datasheet
===========================

1. Design
---------

``bioamp`` is a capacitive-feedback biopotential amplifier with a midband gain of C1/C2.
The schematic is ``circuits/sky130/bioamp.sch``, with its sub-schematics beside it. Each
electrode drives its OTA input through an input capacitor C1 of 107 units of
cap_mim_m3_1, each 10 × 10 um. INP reaches the non-inverting input OTAP through C1P, and
INN reaches the inverting input OTAN through C1N. The feedback capacitor C2N, one unit,
is placed between OTAN and OUT. A matching unit C2P ties OTAP to VSS and gives both
inputs the same capacitance.

The OTA core ``bioamp_ota`` (``circuits/sky130/bioamp_ota.sch``) is the current-mirror
OTA described in *bioamp_ota on SKY130: open-loop characterisation*, section 1. Its PMOS
input pair works in weak inversion with its bulk on its source. NMOS mirrors and an LVT
PMOS mirror fold the two halves onto OUT, and the tail is eight units of the bias diode
M10.

The DC level of OTAN is set by a feedback path from OUT. The level shifter XSHIFT
(``level_shifter.sch``) is an nfet_01v8_lvt source follower, with its bulk on its source
in a separate p-well, that drives a res_xhigh_po resistor into a sink copied from the bias
cell's NMOS diode. Its output SH therefore lies V_GS + I·R below OUT. Four
pseudo-resistors in parallel (XLP1 to XLP4) and a 4 × 4 um MiM capacitor CLP to VSS
low-pass SH onto node FB, and the inverting pseudo-resistor XPRN closes the loop from FB
to OTAN. The loop holds SH at the common-mode level, and OUT rests at VCM + V_GS + I·R.
On the other side the non-inverting pseudo-resistor XPRP ties OTAP to the filtered
common-mode level VCMF. Each pseudo-resistor (``pseudo_resistor.sch``) is a back-to-back
pair of diode-connected pfet_01v8 devices, each with its bulk on its outer node.

The VCM generator XVCM (``vcm_generator.sch``) passes one unit copy of the bias PMOS
(MCOPY, gate on VBP) through a res_xhigh_po resistor RV to VSS. RV also carries the
current that the RST replica returns into VCM. The bias current is the bias resistor's
voltage over its resistance, and RV is of the same type, so VCM is a fixed multiple of
that voltage, referred to VSS. The sizer puts the multiple at 5.202, which gives
VCM = 0.374 V at tt, 0.291 V at the cold corners and 0.451 V at the hot corners. A
pseudo-resistor XPRF into five unit MiM capacitors (CF) filters VCM onto VCMF.

The constant-gm bias cell XBIAS (``bias_cell.sch``) sets the reference current with eight
nfet_01v8 units (MRAT) over a res_xhigh_po resistor RB against one diode unit (MND). Its
PMOS mirror MMIR and the OTA core's bias diode M10 close the loop on VBP. The sizer gives
a reference current of 79.0 nA at tt and 53.3 to 112.1 nA over the corners. The start-up
stack MST pulls node ST up while VBN is low, and ST turns on MPULL, which draws current
from VBP. Once the cell conducts, MOFF pulls ST down and releases the loop.

The sizes come from the sizer (``cesta-noise size --kit sky130``), which writes
``design/sky130/sizes.toml``, and are never typed by hand. The netlister
(``cesta_noise.netlist``) writes them into the part subcircuits (``part_c1``,
``part_rst_element`` and the others) of ``build/sky130/bioamp.spice``. The schematics
carry roles, not sizes. The main sizes are listed below. W/L is in um, and a count of
a × b means a parallel strings of b units in series.

======================  =========================  =================  ============  =====
Role                    Instances                  Device             Unit          Count
======================  =========================  =================  ============  =====
C1, C2                  C1P, C1N, C2P, C2N         cap_mim_m3_1       10 × 10 um    107, 1
Input pair              XOTA M1, M2                pfet_01v8          10/4          12
NMOS mirror             XOTA M3 to M6              nfet_01v8          4/20          2 × 8
PMOS mirror             XOTA M7, M8                pfet_01v8_lvt      8/20          2 × 6
Tail                    XOTA M9                    pfet_01v8          8/8           8
Bias PMOS               XOTA M10, XBIAS MMIR,      pfet_01v8          8/8           1
                        XVCM MCOPY
Pseudo-resistor device  MA, MB of XPRP, XPRN,      pfet_01v8          1/1           1
                        XLP1 to XLP4, XPRF
Low-pass capacitor      CLP                        cap_mim_m3_1       4 × 4 um      1
Shifter follower        XSHIFT MFOL                nfet_01v8_lvt      16/8          1
Shifter resistor        XSHIFT RS                  res_xhigh_po_0p35  L = 197.45    1
Shifter sink            XSHIFT MSINK               nfet_01v8          4/8           1
Bias NMOS               XBIAS MND, MRAT            nfet_01v8          4/8           1, 8
Bias resistor           XBIAS RB                   res_xhigh_po_0p35  L = 123.56    1
Start-up stack          XBIAS MST                  pfet_01v8          0.42/20       1 × 4
Start-up release, pull  XBIAS MOFF, MPULL          nfet_01v8          2/1, 1/1      1
VCM resistor            XVCM RV                    res_xhigh_po_0p35  L = 589.72    1
VCM filter capacitor    XVCM CF                    cap_mim_m3_1       10 × 10 um    5
RST elements            XRSTE MR, MR2              nfet_01v8          0.42/8        1
RST replica             XRSTE MQ                   nfet_01v8          0.42/8        256
RST feed                XRSTE MFEED                pfet_01v8          1/8           1 × 8
RST switches            MSWP, MSWF                 nfet_01v8          0.42/0.5      1
======================  =========================  =================  ============  =====

2. Pins
-------

The pins of the block are listed below.

=====  =========  =========================================================================
Pin    Direction  Function
=====  =========  =========================================================================
VDD    supply     positive supply, 1.62 to 1.98 V over the corners (1.8 V at tt)
VSS    supply     ground, and the reference of VCM
INP    input      non-inverting electrode, AC-coupled through C1P
INN    input      inverting electrode, AC-coupled through C1N
RST    input      VDD-level logic, fast settle while high (section 3), low in normal operation
OUT    output     single-ended output, resting above VCM (section 5)
=====  =========  =========================================================================

3. Operation with RST
---------------------

With RST low the block amplifies and the RST devices are held off. While RST is high,
the RST element XRSTE (``rst_element.sch``) places two fast-settle elements in the DC
feedback. MR is placed across the inverting pseudo-resistor (OTAN to FB), and MR2 across
the low-pass (SH to FB). Each is an nfet_01v8 of 0.42/8 um in weak inversion, whose gate
RG is then connected to the gate of the replica MQ. The replica is 256 units of the same
device, fed from VBP by a string of eight pfet_01v8 units, so each element conducts as
one replica unit. The sizer predicts 1.30 GOhm per element at tt and 1.04 to 1.63 GOhm
over the corners. When RST falls, the pull-down MPULL takes RG to VSS.

The two RST switches MSWP and MSWF, nfet_01v8 devices of 0.42/0.5 um, tie OTAP and VCMF
to VCM. Their gates take the same replica gate RG rather than the RST level. They
therefore open in weak inversion and leave almost no charge on OTAP, which matters
because a voltage left on OTAP reaches OUT multiplied by 1 + C1/C2 = 108.

The switches, the elements and the replica sit in an isolated p-well on VCM. An nfet
junction to VSS on these nodes leaks about 10 fA (``tests/test_kit_junction.py`` at tt,
ss_cold and ff_hot), more than a pseudo-resistor carries at its conductance of about
1.4e-13 S.

From power-up the inverting input charges through the weak-inversion element MR, whose
current saturates, so RST must be held high for at least 150 ms after VDD has reached
its final value. Released earlier, for example 150 ms after the start of a 20 ms supply
ramp, the extracted block fails at sf_cold: OUT rests too high and a 5 mV, 10 Hz input
clips (a transient run outside the repository on the extracted netlist, with 10 kOhm
electrodes and res_xhigh_po scaled as in the tc testbench). The settle testbench ramps
VDD in 10 us and holds RST high to 150 ms at each corner, and the figures of section 4.5
hold for that duration. The plan expected the loop to settle in milliseconds with RST
(cesta-noise architecture, section 4.1). The deviation is a listed miss
(``cesta:miss:rst_duration`` in ``signoff/pending``).

4. Results
----------

The whole block is laid out (section 7), but on its extracted netlist ngspice finds no
operating point at tt and the cold corners (section 7.4), so the results below are those
of the schematic. They come from the sign-off run of the schematic in the previous
release (``signoff run signoff/bioamp_sky130.toml`` before the layout existed), unless a
table names another run. The schematic and its sizes are unchanged in this release, and
the schematic run of this release (``signoff run signoff/bioamp_sky130.toml -D
bioamp_layout= -D netlist=schematic``) passed every binding and project row again. The
corners are those of the specification, each with a load of 2 pF on OUT.

4.1 Specification
~~~~~~~~~~~~~~~~~

The rows of the specification are listed with their worst value over the corners.

=====================  =================  ============  =================  ============
Row                    Limit              Worst         Where              Status
=====================  =================  ============  =================  ============
supply_current         at most 3 uA       2.313 uA      ff_hot             met
gain                   39 to 41 dB        40.17 dB      fs_hot             met
noise                  at most 6 uVrms    5.172 uVrms   tt                 met
bandwidth              at least 2000 Hz   3253 Hz       sf_cold            met
cmrr                   at least 60 dB     86.47 dB      ss_cold sample 24  met
cmrr_corners           at least 60 dB     89.27 dB      sf_cold            met
psrr                   at least 60 dB     62.14 dB      sf_cold            met
noise_model            at most 25 %                                        not measured
noise_model_schematic  at most 25 %                                        not measured
low_corner (stretch)   at most 1 Hz       0.0928 Hz     fs_hot             met
area (stretch)         at most 40000 um²  218962 um²    layout             missed
=====================  =================  ============  =================  ============

The noise_model rows wait for the agreement bench, which is not built yet. The area row
is a listed miss (``cesta:miss:area_stretch``): the laid-out block measures 218,962 um²
(section 7.1).

The project adds the rows below in ``signoff/bioamp_sky130.toml``. The limits of the
settling, supply-step, swing and temperature-coefficient rows are the plan's budgets.

=================  ================  ============  ================  ======
Row                Limit             Worst         Where             Status
=================  ================  ============  ================  ======
start_up           at least 0.5 uA   1.001 uA      sf_cold           met
settle_power_up    at most 10 ms     0 ms          all corners       met
settle_overload    at most 10 ms     0 ms          all corners       met
input_offset       at most 10 mV     0.445 mV      ss_cold           met
supply_step        at most 10 ms     0.0385 ms     tt                met
swing              at most 1 %       0.642 %       fs_hot            met
cmrr_mc_fs_hot     at least 60 dB    87.40 dB      fs_hot sample 5   met
supply_current_tc  at most 3 uA      2.654 uA      ff_hot            met
gain_tc            39 to 41 dB       40.18 dB      fs_hot            met
bandwidth_tc       at least 2000 Hz  2699 Hz       sf_cold           met
noise_tc           at most 6 uVrms   5.464 uVrms   sf_cold           met
=================  ================  ============  ================  ======

4.2 Figures per corner
~~~~~~~~~~~~~~~~~~~~~~

The main figures are listed per corner. The current includes the bias, and CMRR is the
figure without mismatch.

=======  ============  =========  ===========  ==========  =============  =========  =========
Corner   Current (uA)  Gain (dB)  f_high (Hz)  f_low (Hz)  Noise (uVrms)  CMRR (dB)  PSRR (dB)
=======  ============  =========  ===========  ==========  =============  =========  =========
tt       1.570         40.03      4355         0.0444      5.172          91.15      64.26
ss_cold  1.006         39.91      3277         0.0493      5.132          89.28      62.35
sf_cold  1.001         39.89      3253         0.0492      5.150          89.27      62.14
ff_hot   2.313         40.15      6039         0.0612      4.924          93.11      66.14
fs_hot   2.310         40.17      6055         0.0928      4.913          93.00      66.21
=======  ============  =========  ===========  ==========  =============  =========  =========

PSRR lies 2.14 dB above its row at sf_cold. The sizer's PSRR target of 66 dB, the
row with a 10% margin, is a listed miss (``cesta:miss:psrr_target``).

4.3 Monte Carlo CMRR
~~~~~~~~~~~~~~~~~~~~

The CMRR with mismatch was run for 30 samples at each of tt, ss_cold and ff_hot (the
specification's cmrr row) and at fs_hot (the project's cmrr_mc_fs_hot row). The least
and greatest samples are listed beside the mean and the figure without mismatch.

=======  ==========  ======  =============  =========  ======================
Corner   Least (dB)  Sample  Greatest (dB)  Mean (dB)  Without mismatch (dB)
=======  ==========  ======  =============  =========  ======================
tt       88.01       5       91.36          90.37      91.15
ss_cold  86.47       24      89.81          88.91      89.28
ff_hot   86.57       5       93.79          91.28      93.11
fs_hot   87.40       5       94.54          91.73      93.00
=======  ==========  ======  =============  =========  ======================

The least sample lies 26.5 dB above the row. Note that the kit's mismatch varies the
pair's gate capacitance only through its threshold, because the tox mismatch lines of
the kit's models are commented out. Over six tt samples (operating points of six tt
samples of the cmrr bench's Monte Carlo, run outside the repository) the difference of
the two sides' Cgg spanned -0.74 to +1.10 fF. The MiM units have their own mismatch. The
netlist repeats the units rather than using ``mult``, which gives each unit a separate
draw.

4.4 Temperature coefficient of res_xhigh_po
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice leaves res_xhigh_po flat over temperature (``cesta:miss:xhigh_po_flat_tc``).
The tc testbench is therefore run through ``cesta_noise.tcbench``, which scales every
res_xhigh_po body by the kit model's tc1 and tc2 at the corner before it runs the deck.
The rows are run at the four corners away from 27 °C, and the figures are listed beside
those of the unscaled benches.

=======  ============  ============  ===========  ===========  =============  =============  =========
Corner   Current, TC   Current,      f_high, TC   f_high,      Noise, TC      Noise,         Gain, TC
         (uA)          flat (uA)     (Hz)         flat (Hz)    (uVrms)        flat (uVrms)   (dB)
=======  ============  ============  ===========  ===========  =============  =============  =========
ss_cold  0.844         1.006         2717         3277         5.445          5.132          39.87
sf_cold  0.841         1.001         2699         3253         5.464          5.150          39.85
ff_hot   2.654         2.313         6977         6039         4.772          4.924          40.16
fs_hot   2.652         2.310         6994         6055         4.761          4.913          40.18
=======  ============  ============  ===========  ===========  =============  =============  =========

The kit's tc1 is negative. The resistors therefore rise when cold and fall when hot, and
the bias current follows them. At sf_cold the noise rises to 5.464 uVrms and f_high
falls to 2699 Hz. At ff_hot the current rises to 2.654 uA, 0.35 uA below its row.

4.5 Distortion, settling and supply step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The THD and settling figures are listed per corner below. THD and the settling times
come from the sign-off run of this release, schematic items. The errors, offsets and
peaks come from ``signoff sim signoff/bioamp_sky130.toml settle --schematic`` and
``signoff sim signoff/bioamp_sky130.toml supply_step --schematic``, which are not sign-
off runs. The settling time is the last time within 20 ms after RST falls at which OUT
lies more than 10 mV from its rest. A time of 0 (printed as -0) means that OUT stays
inside the band from the fall of RST on. The error is OUT minus its rest 20 ms after RST
falls, and the offset is the larger distance of OTAP and OTAN from VCM when RST falls.

=======  =======  ========  ========  ========  ========  ==========  ==========
Corner   THD      Settle,   Error,    Settle,   Error,    Offset,     Offset,
         (%)      power-up  power-up  overload  overload  power-up    overload
                  (ms)      (mV)      (ms)      (mV)      (mV)        (mV)
=======  =======  ========  ========  ========  ========  ==========  ==========
tt       0.268    0         1.82      0         1.86      0.074       0.101
ss_cold  0.239    0         2.54      0         1.39      0.275       0.445
sf_cold  0.345    0         1.96      0         1.95      0.056       0.037
ff_hot   0.518    0         2.22      0         2.23      0.185       0.179
fs_hot   0.642    0         2.79      0         2.85      0.223       0.179
=======  =======  ========  ========  ========  ========  ==========  ==========

In the supply step, listed below, VDD falls from 1.98 V to 1.62 V at each corner. The
settling time is the last time at which OUT lies outside 10 mV + dVDD/10 (46 mV) of its
rest at 1.62 V. The peak is OUT's largest distance from that rest after the step, and
the error is OUT minus that rest 30 ms after the step.

=======  ===============  =========  ===========
Corner   Settle (us)      Peak (mV)  Error (mV)
=======  ===============  =========  ===========
tt       38.5             93.7       5.47
ss_cold  33.7             85.8       2.89
sf_cold  38.2             82.3       2.41
ff_hot   32.3             96.4       7.38
fs_hot   36.2             99.6       7.08
=======  ===============  =========  ===========

5. Hand checks and predictions
------------------------------

``tests/test_block_hand.py`` holds the block at tt against two hand formulas. Its deck
reads gm1 and Cin as the sums of gm and cgg over the twelve M2 units, the capacitance of
one MiM unit at 10 Hz, and the gain and A_OL at 10 Hz, with β = C2/(C1 + C2 + Cin). The
gain must lie within 1% of (C1/C2)/(1 + 1/(A_OL·β)), and f_high within 0.8 to 1.4 times
β·gm1/(2π·C_L,eff), where C_L,eff = cload + C2·(1 − β). A run of ``python3 -m pytest -q
tests/test_block_hand.py -s`` from the repository's root passed both tests. The figures
below were printed by a run of the test's deck at tt from a script outside the
repository.

==============================================  =====================
Quantity                                        Value at tt
==============================================  =====================
gm1, summed over the M2 units (gm1_s)           5.333 uS
Cin, cgg summed over the M2 units (cin_f)       1.366 pF
MiM unit at 10 Hz (c_unit_f)                    206.0 fF
β                                               8.724e-3
A_OL at 10 Hz (a_ol_10)                         1671 (64.46 dB)
Gain at 10 Hz, simulated (gain_10)              100.12 (40.010 dB)
Gain, hand                                      100.13 (40.011 dB)
f_high, simulated (f_high_hz)                   4378 Hz
f_high, hand                                    3359 Hz
==============================================  =====================

The gain agrees within 0.02%. The simulated f_high is 1.30 times the one-pole figure,
because the mirror poles near f_high lift it. The test takes its edge 3 dB below the gain
at 10 Hz rather than below the peak, which is why its 4378 Hz differs from the 4355 Hz
of section 4.2.

The measured figures are set against the sizer's predictions (``[prediction.<corner>]``
of the sizes) below. OUT's rest is the op testbench's ``out_v``.

=======  =======  =======  ======  ======  =======  =======  ======  ======
Corner   Current  Current  Gain    Gain    f_high   f_high   f_low   f_low
         bench    sizer    bench   sizer   bench    sizer    bench   sizer
         (uA)     (uA)     (dB)    (dB)    (Hz)     (Hz)     (Hz)    (Hz)
=======  =======  =======  ======  ======  =======  =======  ======  ======
tt       1.570    1.611    40.03   40.02   4355     3470     0.0444  0.109
ss_cold  1.006    1.073    39.91   39.92   3277     2819     0.0493  0.124
sf_cold  1.001    1.073    39.89   39.90   3253     2820     0.0492  0.123
ff_hot   2.313    2.325    40.15   40.12   6039     4532     0.0612  0.134
fs_hot   2.310    2.317    40.17   40.12   6055     4530     0.0928  0.183
=======  =======  =======  ======  ======  =======  =======  ======  ======

The noise, rejection and rest figures follow in the same form.

=======  =======  =======  ======  ======  ======  ======  ======  ======
Corner   Noise    Noise    CMRR    CMRR    PSRR    PSRR    OUT     OUT
         bench    sizer    bench   sizer   bench   sizer   bench   sizer
         (uVrms)  (uVrms)  (dB)    (dB)    (dB)    (dB)    (V)     (V)
=======  =======  =======  ======  ======  ======  ======  ======  ======
tt       5.172    5.125    91.15   67.48   64.26   63.99   0.8332  0.8300
ss_cold  5.132    4.998    89.28   68.54   62.35   62.50   0.7794  0.7844
sf_cold  5.150    5.006    89.27   68.54   62.14   62.33   0.7333  0.7407
ff_hot   4.924    4.933    93.11   66.37   66.14   65.64   0.8879  0.8794
fs_hot   4.913    4.944    93.00   66.37   66.21   65.75   0.9342  0.9237
=======  =======  =======  ======  ======  ======  ======  ======  ======

The current lies 0.3% (fs_hot) to 6.6% (sf_cold) below the prediction, the gain within
0.05 dB of it, the noise within -0.6% to +2.9%, PSRR within 0.5 dB and OUT's rest within
-7.4 to +10.5 mV. The sizer's f_high lies below the bench, which gives 1.15 to 1.34 times
the predicted figure. The sizer's CMRR counts a capacitor mismatch of 10 fF and a
pseudo-resistor spread of 10% (its targets ``delta_c_f`` and ``pseudo_resistor_spread``),
so it lies 17.9 to 21.0 dB below the least Monte Carlo sample of section 4.3.

The sizer's f_low of 0.11 to 0.18 Hz lies above the bench's 0.044 to 0.093 Hz. The sizer
takes f_low as g0/(2π·C2), while the four low-pass elements in series with the inverting
element and the junctions of the RST devices on FB lie outside its model (*Pseudo-resistor
conductance study on sky130*, section 3). This is a listed miss
(``cesta:miss:f_low_model``).

6. Pseudo-resistance and model caveats
--------------------------------------

In the sky130 models the pseudo-resistance is set by the flat drain-junction leakage of
the default junction, not by the channel. The conductance is the 1.4e-13 S of section 3
at tt and 1.5e-13 S at ff_hot. The simulated f_low therefore does not rise at 85 °C as it
does in silicon, where the leakage grows. *Pseudo-resistor conductance study on sky130*,
section 2, sweeps the conductance at ff_hot and finds the noise row lost at 5.1e-12 S
and the CMRR row, with a 10% spread, at 2.05e-11 S. This is a listed model miss
(``cesta:miss:pseudo_resistor_junction``). ngspice also ignores the temperature
coefficient of res_xhigh_po, which the tc rows of section 4.4 make up for.

The fit of the input pair in ``design/sky130/fit.toml`` gives a white drain-current
density of 4.03e-26 A²/Hz at 315.8 nA at tt, which is 0.40 of 2q·I_D, with gamma = 0.44.
Over the corners the ratio runs from 0.35 (cold) to 0.48 (hot). With the pair's white
noise at the full 2q·I_D the sizer predicts 5.56 uVrms at tt (``noise_block_shot_uvrms``),
and at most 5.85 uVrms at sf_cold with the resistor's temperature coefficient, both below
the 6 uVrms row.

The noise row also guards the pair's size. A pair of a quarter of the area predicts
7.71 uVrms (``quarter_pair_noise_uvrms`` of the sizer's summary), above the row. The fault
entry that runs such a pair through sign-off (``cesta:fault:pair_area_quarter``) is not
written yet.

The schematic netlist gives its transistors no diffusion areas, and BSIM4 then puts a
floor of 1e-14 A on each junction's saturation current. The figures above rest on that
floor. With the areas that Magic extracts from the layout (0.29 um² for each terminal of
a pseudo-resistor unit), one pseudo-resistor conducts 1.32e-14 S at tt, against
1.42e-13 S without areas (a two-unit deck at 0.374 V and 0.384 V, which
``tests/test_kit_junction.py`` holds within 10%). Section 7.4 describes what this does to the extracted block. The n-wells of
the pseudo-resistors and the isolated p-wells on VCM also have well junctions that
Magic does not extract, so neither netlist holds them.

7. Layout
---------

The layout is drawn from source by ``make layout KIT=sky130``. Magic's generators draw
each distinct device once (``layout/sky130/devices.tcl`` from the list of
``layout/sky130/units.py``), and one klayout.db script for each block places and wires
the units. The scripts share the library ``layout/sky130/blocks.py`` (rows, channels,
rings, wells, trunks and pins), ``checks.py`` (spacing, mirror and pin checks) and
``placement.py`` (unit orders and centroids). Each block leads its ports to one edge as
met4 pins, and ``layout/sky130/bioamp.py`` joins the blocks in the top cell ``bioamp``.

7.1 Floor plan
~~~~~~~~~~~~~~

The blocks are listed below, from the left of the lower row, then the capacitor array
above the channel. The sizes are those that ``make layout KIT=sky130`` printed for this
release.

============  ==============  ===============  =================================================
Cell          Script          Size (um)        Contents
============  ==============  ===============  =================================================
bioamp_bias   ``bias.py``     82.28 × 99.64    bias cell, VCM copy and resistor, RST feed string,
                                               VCM filter capacitor
bioamp_shift  ``shifter.py``  37.67 × 36.57    level shifter, follower in an isolated p-well on
                                               its source
bioamp_ota    ``ota.py``      376.88 × 118.07  OTA core
bioamp_prs    ``prs.py``      53.05 × 14.87    seven pseudo-resistors, each unit in its own
                                               n-well, and the low-pass capacitor
bioamp_rst    ``rst.py``      107.04 × 101.52  RST replica, elements, logic and both RST switches,
                                               with the VCM devices in an isolated p-well
bioamp_caps   ``caps.py``     276.32 × 191.73  C1P, C1N, C2P and C2N with dummies
============  ==============  ===============  =================================================

The lower row's pins face up and the capacitor array's pins face down into one routing
channel of met3 tracks, reached by met4 stubs. The two OTA inputs run nearest the array,
each between two VSS tracks that span the channel, and no other net runs beside them.
The array is shifted so that its OTAP and OTAN pins sit symmetrically about the row's
input pins, which gives the two input tracks lengths of 222.3 and 223.3 um. The whole
cell measures 682.98 × 320.60 um, 218,962 um², against the 40,000 um² of the stretch row
(``cesta:miss:area_stretch``).

7.2 Matching
~~~~~~~~~~~~

The capacitor array has 19 columns of 13 units inside a frame of dummies. The C1P and C1N
columns are interleaved so that turning the array by 180 degrees about its centre
exchanges them, so their centroids coincide. The middle column holds C2P and C2N, each
between dummies, with C1P on its left and C1N on its right. Dummies have both plates on
VSS, and a p+ ring on VSS surrounds the array. The OTA's input pair is a two-dimensional
common-centroid array with dummies on every edge (*bioamp_ota on SKY130: open-loop
characterisation*). PRP and PRN are mirror images, and so are the RST element and switch
on OTAN and OTAP. Each script refuses to write its cell when its own check of these
properties fails.

7.3 Sign-off of the layout
~~~~~~~~~~~~~~~~~~~~~~~~~~

A run of ``signoff run signoff/bioamp_sky130.toml`` on this release passed drc (Magic's
full rules and the KLayout deck), lvs (652 devices and 6 ports match) and pex for
``bioamp``. Magic extracts about 10.6 fF of met3-to-met4 overlap under each MiM unit's
top plate in parallel with the unit, which moves C1/C2 by about 0.4%.

The difference of the capacitance on the two OTA inputs in the extracted netlist is
0.73 fF (OTAP 1508.36 fF, OTAN 1507.63 fF, most of it the overlap above), against the
budget of 10 fF. ``tests/test_layout_inputcap.py`` extracts the layout with ``signoff
extract`` and holds the difference at 10 fF or less. A hand estimate of the routing
gives 0.67 fF. The channel's input tracks differ by 1.0 um at about 0.19 fF/um (−0.19 fF
on OTAP), and the blocks' own extractions give +0.70 fF for the array, +0.05 fF for the
RST cell and +0.006 fF for the pseudo-resistors, with about +0.1 fF for the 1.6 um longer
INP stub of the OTA. ``tests/test_inputcap_extracted.py`` compares the extraction of a
routing sample with the hand formula of Magic's coefficients within 10%.

7.4 The extracted block
~~~~~~~~~~~~~~~~~~~~~~~

The extracted block does not sign off. On its extracted netlist ngspice finds no
operating point at tt, ss_cold and sf_cold: Newton, gmin stepping and source stepping
fail, and ngspice's transient fallback stops after 10 us in a state with OUT near VSS.
The cause is the conductance of the DC path. With the drawn diffusion areas each
pseudo-resistor conducts 1.32e-14 S at tt, ten times less than the schematic's value of
section 6, and the internal nodes of the OTA's series strings are reported singular at
the cold corners. The schematic netlist with the generator's areas on every transistor
(ad = as = 0.29·W) fails the same way at tt and ss_cold, so the cause lies in the design,
whose schematic figures rest on BSIM4's floor. The block itself settles. A transient
from power-up with RST high for 150 ms on the extracted netlist, run outside the
repository, holds OTAP within 0.1 mV of VCM and OUT between 0.831 and 0.836 V for 2 s at
tt, and OUT between 0.789 and 0.792 V for 10 s at ss_cold. Finding X1 of the design review lists the solver settings that were
tried. This is a listed miss (``cesta:miss:extracted_op``).

At the hot corners the operating point converges. The figures of the two hot corners are
listed below against the rows. They come from the full sign-off run of this release on
the extracted block (``signoff run signoff/bioamp_sky130.toml``).

=================  ================  ===========  ===========  ======
Row                Limit             ff_hot       fs_hot       Status
=================  ================  ===========  ===========  ======
supply_current     at most 3 uA      2.313 uA     2.310 uA     met
gain               39 to 41 dB       40.20 dB     40.20 dB     met
noise              at most 6 uVrms   5.019 uVrms  5.008 uVrms  met
bandwidth          at least 2000 Hz  5230 Hz      5256 Hz      met
cmrr_corners       at least 60 dB    79.40 dB     79.33 dB     met
psrr               at least 60 dB    66.04 dB     66.12 dB     met
cmrr_mc_fs_hot     at least 60 dB                 77.22 dB     open
settle_power_up    at most 10 ms     0 ms         0 ms         met
settle_overload    at most 10 ms     0 ms         0 ms         met
input_offset       at most 10 mV     0.178 mV     0.179 mV     met
supply_step        at most 10 ms     0.030 ms     0.029 ms     met
swing              at most 1%        4.65%        3.88%        missed
low_corner         at most 1 Hz      1.939 Hz     1.966 Hz     missed
=================  ================  ===========  ===========  ======

Of the 30 Monte Carlo samples at fs_hot, 29 gave at least 77.22 dB, and the operating
point of sample 28 did not converge. The swing row fails even where the operating point
converges. At 85 °C the drawn
junctions give the pseudo-resistors about 5.1e-12 S, so f_low rises to about 1.9 Hz, and
the inverting pseudo-resistor carries a larger part of OUT's 10 Hz swing through its
exponential conduction (finding DR29 of the design review). The stretch row low_corner is
missed for the same reason.

CI runs the layout's drc, lvs and pex, and holds the schematic to the rows as the variant
``bioamp_sky130-schematic`` (``-D bioamp_layout= -D netlist=schematic``), because the
extracted benches fail and took 20 min 33 s on six to eight cores.

8. Testbenches
--------------

The testbenches are drawn in xschem as ``circuits/sky130/bioamp_tb_*.sch``, typed by
``circuits/sky130/bench_schematics.py`` with the measurement code of
``cesta_noise.benchcode``, and netlisted by ``make benches KIT=sky130``. In each one the electrodes sit on a common source at 0 V, OUT carries the corner's load, and
RST is low unless stated. Sign-off supplies the block from ``build/sky130/bioamp.spice``.
The testbenches and the figures they print are listed below.

===========  ===============================================  ======================
Testbench    Stimulus                                         Prints
===========  ===============================================  ======================
op           operating point started from the bias cell's     ``idd_ua``, ``vsg_bias_v``, ``out_v``
             zero-current state (VBP at VDD, VBN at VSS)
ac           0.5 V on each electrode in antiphase, 0.01 Hz    ``gain_db`` (peak), ``f_low_hz``, ``f_high_hz``
             to 1 MHz at 20 points a decade                   (peak − 3 dB)
noise        VID split into halves, 1 Hz to 1 kHz at 100      ``vn_in_uvrms``
             points a decade
psrr         differential, then VDD drive at 50 Hz            ``psrr_db``
cmrr         differential, then common drive at 50 Hz         ``cmrr_db``
settle       VDD ramp with the nodes discharged, RST high to  ``settle_power_up_ms``, ``power_up_error_mv``,
             150 ms, 50 mV overload at 175 ms, RST high from  ``settle_overload_ms``, ``overload_error_mv``,
             176 to 326 ms                                    ``input_offset_mv``
supply_step  VDD from 1.98 V to 1.62 V at 1 ms                ``supply_step_ms``, ``supply_step_error_mv``,
                                                              ``supply_step_peak_mv``
swing        10 Hz differential sine of 5 mV peak, harmonics  ``swing_thd_pct``, ``swing_peak_v``
             2 to 5 over the last two periods
tc           op, ac and noise with the resistors scaled       ``idd_tc_ua``, ``gain_tc_db``, ``f_low_tc_hz``,
                                                              ``f_high_tc_hz``, ``vn_in_tc_uvrms``
===========  ===============================================  ======================

Each testbench runs with the simulator options of the sign-off configuration
(``gmin=1e-20 reltol=1e-4``). The transient testbenches therefore also run with
gmin = 1e-20 S, far below the pseudo-resistor's conductance, and the circuit rather than
the simulator sets the DC feedback.
