.. ========================================================================
.. bioamp_ota_sky130.rst  open-loop characterisation of the sky130 OTA core
.. ========================================================================

bioamp_ota on SKY130: open-loop characterisation
================================================

1. Design
---------

``bioamp_ota`` is the current-mirror OTA core of bioamp. A PMOS input pair (M1, M2)
works in weak inversion with its bulk on its source, and is fed by the PMOS tail M9.
The NMOS diodes M3 and M4 mirror the two halves into M5 and M6, and the LVT PMOS mirror
M7 and M8 folds the M5 current onto OUT. M10 is the bias diode, and the tail is eight
units of the same size as M10, so the tail current is eight times the reference current
sunk from VBP. The reference is the current of the constant-gm bias cell, and it rises
with temperature. OUT rests at 0.85 V, because the block's DC feedback will come from a
level-shifted copy of OUT. The inputs sit at an internal common-mode level VCM, which the
bias current sets across a resistor of the bias resistor's type, so it also rises with
temperature.

The sizes are those chosen by the sizer (``cesta-noise size --kit sky130``) and listed
below. A role of several units is built from parallel strings, each string of units in
series.

.. list-table::
   :header-rows: 1
   :widths: 22 14 26 12 12 12

   * - Role
     - Instances
     - Device
     - Unit W/L (um)
     - Parallel
     - Series
   * - Input pair, a side
     - M1, M2
     - pfet_01v8
     - 10/4
     - 16
     - 1
   * - NMOS mirror
     - M3 to M6
     - nfet_01v8
     - 4/20
     - 1
     - 10
   * - PMOS mirror
     - M7, M8
     - pfet_01v8_lvt
     - 8/20
     - 1
     - 3
   * - Tail
     - M9
     - pfet_01v8
     - 8/8
     - 8
     - 1
   * - Bias diode
     - M10
     - pfet_01v8
     - 8/8
     - 1
     - 1

The layout of the sized core passes DRC, LVS and parasitic extraction in the sign-off
run (``make signoff KIT=sky130``), and its area is 31,649 um² (figure
``bioamp_ota.area_um2``).

The ports are listed in the order of the symbol.

.. list-table::
   :header-rows: 1
   :widths: 10 12 60

   * - Port
     - Direction
     - Function
   * - VDD
     - supply
     - positive supply
   * - VSS
     - supply
     - ground
   * - INP
     - input
     - non-inverting input (gate of M2)
   * - INN
     - input
     - inverting input (gate of M1)
   * - OUT
     - output
     - single-ended output
   * - VBP
     - bias
     - gate of M9 and M10, the reference current is sunk from it to VSS

2. Testbench
------------

The open-loop testbench ``bioamp_ota_tb`` is drawn in xschem beside the OTA core, and
the ideal sources live only in it. It contains the supply, a sink of the reference
current on VBP, the common-mode source VCM, a 1 V AC source between VCM and INP, and a
load of 2 pF on OUT. A DC servo holds OUT at its rest level of 0.85 V. A VCVS drives
VCM + (OUT - 0.85 V), and its output reaches INN through a 1 GH inductor, while a 1 F
capacitor grounds INN for AC. The servo loop therefore closes at DC only. Its loop gain
at 1 Hz is below 6e-8 at every corner, so the gain is read as
V(OUT) / (V(INP) - V(INN)).

The OTA symbol is netlisted as a primitive, and the bench includes the netlist that
``make netlist`` builds from the OTA schematic and the sizes of the design. The OTA
and its role subcircuits therefore come from a single netlist, the same one that the
sign-off run uses.

The runner (``cesta_noise.otabench``) makes one ngspice run per corner, each in a separate
folder with one thread, five at a time. It adds the combined kit library at the
corner's process section, the temperature and supply of the corner, and the simulator
options of the sign-off configuration (``gmin=1e-20 reltol=1e-4``). It takes the
reference current and VCM of each corner from the sizes of the design (the bias cell's
current and the VCM level at that corner), and the rest level of OUT from the same file.
The OTA core contains no resistor or capacitor of the kit, so the resistor and capacitor
corners (high at the cold corners, low at the hot ones) do not change it and are not
passed to the run. A failed run, a missing figure or an unreadable value stops the
runner with an error.

The conditions of the five corners of the specification are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 10 16 10

   * - Corner
     - Process
     - Temp (C)
     - VDD (V)
     - Reference current (nA)
     - VCM (V)
   * - tt
     - tt
     - 27
     - 1.80
     - 84.2
     - 0.481
   * - ss_cold
     - ss
     - -40
     - 1.62
     - 56.9
     - 0.374
   * - sf_cold
     - sf
     - -40
     - 1.62
     - 56.9
     - 0.374
   * - ff_hot
     - ff
     - 85
     - 1.98
     - 119.5
     - 0.580
   * - fs_hot
     - fs
     - 85
     - 1.98
     - 119.4
     - 0.580

The input common-mode window is found by stepping VCM with ``alter`` from 0 V to VDD in
10 mV steps. Each step runs an operating point and an AC analysis at 1 Hz with OUT still
held by the servo. A step passes when the gain is at least 62 dB (the open-loop gain
budget of the design) and OUT is within 10 mV of 0.85 V. The window is the run of
passing steps that holds the VCM of the corner.

The noise analysis runs at the operating point of the corner, from the differential
source VID to OUT, from 1 Hz to 1 kHz at 100 points a decade, and gives the integrated
noise of every device. The input-referred density is the output density divided by the
magnitude of A_OL at each frequency, where A_OL comes from the AC analysis of the same
run. The runner integrates the square of this density over the band, with a power law
between adjacent points, to give the input-referred rms. The integrated input noise of
ngspice (``inoise_total``) takes the gain of each segment at its upper frequency, so it
reads high where the gain falls within the band. The runner stops with an error when the
two integrals differ by more than 1%.

Each device is assigned to a noise group by its instance in the OTA. M1 and M2 form the
input pair, M3 to M6 the NMOS mirror, M7 and M8 the PMOS mirror, and M9 and M10 the tail
and bias. A contributor outside these instances stops the runner, and so does a unit of
the OTA netlist without its total, flicker (``1overf``) and thermal (``id``) contributions.
The power of a group is the sum of the squared totals of its units, and the group
powers must add up to the square of ``onoise_total`` within 1%.

The loop figures come from the AC analysis, which runs from 0.1 Hz to 1 GHz at 20 points
a decade. The phase is taken relative to the phase at 0.1 Hz rounded to 0 or 180 degrees,
so the phase margin is 180 degrees plus this relative phase at the crossover, for either
sign of the gain. The block closes its loop around the core with a feedback factor of
about 1/100, so its loop crossover is where the magnitude of A_OL falls to 40 dB.

The figures below come from ``make ota-bench KIT=sky130`` on the sized core
(``build/sky130/ota_bench/results.toml``), which also keeps the ngspice log of each
corner. The sizer's predictions are set against this run in section 5 (Predictions
against ngspice) of *Sizer of the bioamp core on sky130*.

3. Results
----------

The small-signal figures and the input common-mode window are listed for the five
corners.

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 12 12 12

   * - Corner
     - A_OL at 1 Hz (dB)
     - Unity-gain frequency (kHz)
     - gm of M2 (uS)
     - Lowest VCM (V)
     - Highest VCM (V)
   * - tt
     - 65.15
     - 101.1
     - 5.68
     - 0.10
     - 0.97
   * - ss_cold
     - 63.33
     - 90.1
     - 4.39
     - 0.00
     - 0.58
   * - sf_cold
     - 63.11
     - 90.9
     - 4.36
     - 0.00
     - 0.55
   * - ff_hot
     - 66.83
     - 117.4
     - 7.65
     - 0.30
     - 1.32
   * - fs_hot
     - 66.91
     - 116.0
     - 7.67
     - 0.38
     - 1.35

All five corners meet the 62 dB budget, the lowest gain being 63.11 dB at sf_cold.
Each window holds the VCM of its corner, with at least 176 mV to the nearer edge
(sf_cold, upper edge). At ss_cold and sf_cold the lowest VCM is the start of the sweep
(0 V), so the window reaches VSS there.

The branch currents at the operating point (the VCM of the corner, OUT held at 0.85 V)
are listed in nA. The tail current is the sum over the M9 strings, the Y branch is M5
and M7, the OUT branch is M6 and M8, and the bias branch is M10.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 14 16

   * - Corner
     - Tail
     - Y branch
     - OUT branch
     - Bias
     - Total from VDD
   * - tt
     - 646
     - 323
     - 323
     - 84.2
     - 1376
   * - ss_cold
     - 417
     - 209
     - 208
     - 56.9
     - 892
   * - sf_cold
     - 415
     - 208
     - 207
     - 56.9
     - 887
   * - ff_hot
     - 939
     - 469
     - 470
     - 119.5
     - 1997
   * - fs_hot
     - 941
     - 470
     - 471
     - 119.4
     - 2002

The node voltages of the same operating point are listed in volts.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 14 14

   * - Corner
     - TAIL
     - X1
     - X2
     - Y
     - OUT
   * - tt
     - 1.370
     - 0.921
     - 0.921
     - 0.995
     - 0.850
   * - ss_cold
     - 1.401
     - 0.861
     - 0.861
     - 0.720
     - 0.850
   * - sf_cold
     - 1.428
     - 0.815
     - 0.814
     - 0.673
     - 0.850
   * - ff_hot
     - 1.361
     - 1.009
     - 1.010
     - 1.236
     - 0.850
   * - fs_hot
     - 1.334
     - 1.058
     - 1.059
     - 1.278
     - 0.850

The tail has the least headroom at the cold corners, where its source-drain voltage is
0.219 V (ss_cold) and 0.192 V (sf_cold), against 0.430 V at tt. Its current there is
8.3% (ss_cold) and 8.9% (sf_cold) below eight times the reference, against
4.1% at tt and 1.5 to 1.8% at the hot corners. The unity-gain frequency
is well below gm/(2 pi C_L) = 452 kHz at tt, so a pole inside the OTA core lies below
it (see section 6).

4. Hand check at tt
-------------------

The open-loop gain is estimated from the tt operating point as gm1 / (gds6 + gds8).
gm1 is the summed gm of the sixteen units of M2. The output conductance of each stack is
built from the bottom unit up with the cascode formula
R_k = R_(k-1) + r_o,k + (gm_k + gmbs_k) r_o,k R_(k-1), where R_1 = r_o,1 and
r_o = 1/gds, using the unit values printed by the bench. Only the top unit of each
stack is saturated, and the units below it work in the linear region, where they
degenerate the top unit's source.

.. list-table::
   :header-rows: 1
   :widths: 50 25

   * - Quantity
     - Value at tt
   * - gm1, summed over the M2 units
     - 5.683 uS
   * - gds6 of the M6 stack
     - 1.397 nS
   * - gds8 of the M8 stack
     - 1.726 nS
   * - Hand-check gain
     - 1819 (65.20 dB)
   * - Simulated A_OL at 1 Hz
     - 1810 (65.15 dB)

The hand check and the simulation agree within 0.05 dB at tt and within 0.11 dB at
every corner. The tt test of the bench runner requires agreement within 1.5 dB, which
catches an error of a factor of 2.

5. Noise
--------

The noise row of the specification allows 6 uVrms at the input of the block from 1 Hz to
1 kHz. With up to 2.5 uVrms for the pseudo-resistors and up to 1 uVrms for the bias and
VCM, added in power, 5.36 uVrms remain for the OTA core.

The input-referred noise of the core is listed for the five corners. The rms is the
runner's per-frequency integral, and the ngspice column is ``inoise_total`` over the same
band. The densities are in nV/sqrt(Hz).

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 10 10 10 10

   * - Corner
     - Input rms (uVrms)
     - ngspice inoise_total (uVrms)
     - Density at 1 Hz
     - Density at 10 Hz
     - Density at 100 Hz
     - Density at 1 kHz
   * - tt
     - 4.21
     - 4.23
     - 1193
     - 395
     - 152
     - 93
   * - ss_cold
     - 4.27
     - 4.29
     - 1168
     - 391
     - 153
     - 97
   * - sf_cold
     - 4.29
     - 4.31
     - 1169
     - 392
     - 154
     - 98
   * - ff_hot
     - 3.94
     - 3.96
     - 1151
     - 379
     - 142
     - 85
   * - fs_hot
     - 3.92
     - 3.94
     - 1149
     - 378
     - 142
     - 85

The highest figure is 4.29 uVrms at sf_cold, against the 5.36 uVrms left for the
core. ``inoise_total`` lies 0.4 to 0.5% above the runner's integral. The density at
1 Hz is 12.0 to 13.6 times the density at 1 kHz, and flicker noise carries 77 to
80% of the output power.

The share of the output noise power from 1 Hz to 1 kHz is listed in percent for each
group, split into its flicker (F) and thermal (T) parts. The last column is the input
pair's share of the flicker power of all devices, which the design requires to be at
least 60%.

.. list-table::
   :header-rows: 1
   :widths: 12 9 9 9 9 9 9 9 9 11

   * - Corner
     - Pair F
     - Pair T
     - NMOS mirror F
     - NMOS mirror T
     - PMOS mirror F
     - PMOS mirror T
     - Tail and bias F
     - Tail and bias T
     - Pair share of flicker
   * - tt
     - 63.6
     - 7.9
     - 13.5
     - 8.8
     - 1.6
     - 4.6
     - < 0.1
     - < 0.1
     - 80.9
   * - ss_cold
     - 58.3
     - 7.1
     - 17.0
     - 10.4
     - 1.9
     - 5.2
     - < 0.1
     - < 0.1
     - 75.5
   * - sf_cold
     - 57.8
     - 7.2
     - 17.0
     - 10.6
     - 2.0
     - 5.4
     - < 0.1
     - < 0.1
     - 75.2
   * - ff_hot
     - 67.3
     - 9.2
     - 10.9
     - 7.4
     - 1.3
     - 4.0
     - < 0.1
     - < 0.1
     - 84.7
   * - fs_hot
     - 67.6
     - 9.1
     - 10.9
     - 7.3
     - 1.2
     - 3.8
     - < 0.1
     - < 0.1
     - 84.8

The pair holds 75.2% to 84.8% of the flicker power, the least at the cold corners. The
NMOS mirror is the second contributor, with 18.2% to 27.6% of the output power, the
most at the cold corners. The tail and bias carry less than 0.01%, because their noise
reaches both halves of the pair alike. The other noise sources of the device model (gate
current and parasitic resistances) also carry less than 0.01% of the power.

6. Loop response
----------------

The crossover and phase-margin figures are listed for the five corners. The 40 dB
columns describe the block's loop, and the phase margin at unity gain describes the core
as a unity-gain follower, at the unity-gain frequency of section 3. The last two columns
give the frequency where the phase has fallen 45 degrees beyond the 90 degrees of the
dominant pole, from the simulation and from the hand estimate below.

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 14 14 14

   * - Corner
     - 40 dB crossover (kHz)
     - Phase margin at 40 dB (deg)
     - Phase margin at unity gain (deg)
     - 45 degrees excess, simulated (kHz)
     - 45 degrees excess, hand (kHz)
   * - tt
     - 4.42
     - 83.1
     - -28.9
     - 21.7
     - 17.8
   * - ss_cold
     - 3.43
     - 85.8
     - -26.2
     - 21.0
     - 17.9
   * - sf_cold
     - 3.41
     - 86.1
     - -25.9
     - 21.3
     - 18.2
   * - ff_hot
     - 5.89
     - 79.9
     - -32.3
     - 22.9
     - 18.3
   * - fs_hot
     - 5.88
     - 79.7
     - -32.3
     - 22.5
     - 17.9

At the block's loop gain the phase margin is 79.7 to 86.1 degrees. The core is not
stable as a unity-gain follower, where its phase margin is negative at every corner
(-32.3 to -25.9 degrees), so it must only be used at a closed-loop gain well above 1.

The unity-gain frequency is far below gm1/(2 pi C_L) because of the poles of the mirror
nodes X1, X2 and Y. Each node is loaded by the gates of two series stacks (20 units of
4/20 um on X1 and X2, about 11.3 pF, and 6 units of 8/20 um on Y, 4.2 to 5.8 pF),
and is driven only by the small-signal conductance of its diode stack. The conductance
is solved from the unit gm, gmbs and gds printed by the bench, with every gate of the
stack on its top drain. The capacitance is the sum of ``cgg`` over the units whose gates
sit on the node. The signal reaches OUT on two paths, directly through X2 and M6, and
through X1, M5, Y and M8. The hand estimate at tt is listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 25

   * - Quantity
     - Value at tt
   * - Conductance of the M3 diode stack
     - 1.663 uS
   * - Gate capacitance on X1 (M3 and M5)
     - 11.27 pF
   * - Pole of X1 (and of X2)
     - 23.5 kHz
   * - Conductance of the M7 diode stack
     - 2.018 uS
   * - Gate capacitance on Y (M7 and M8)
     - 5.20 pF
   * - Pole of Y
     - 61.8 kHz
   * - 45 degrees of excess phase, hand model of both paths
     - 17.8 kHz
   * - 45 degrees of excess phase, simulated
     - 21.7 kHz

The non-dominant pole is therefore the pole of the NMOS mirror nodes, at 22.9 to
24.3 kHz, and the pole of Y (59 to 74 kHz) on the second path pulls the
45-degree point further down. The hand estimate lies 15% to 20% below the
simulation. The sum of ``cgg`` counts the whole gate capacitance of each unit, although
the inner nodes of the diode stacks follow the gate in part, so it probably overstates
the load. Above the mirror poles the gain falls at 40 dB a decade, and the unity-gain
frequency lands near the geometric mean of 452 kHz and the simulated 21.7 kHz, which
is 99 kHz against the simulated 101.1 kHz at tt.
