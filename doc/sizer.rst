.. ========================================================================
.. sizer.rst  the sizer of the bioamp core and its predictions
.. ========================================================================

Sizer of bioamp on sky130
=========================

``cesta-noise size --kit sky130`` (``make size KIT=sky130``) picks every size of bioamp
from the locked specification and the fitted constants of ``design/sky130/fit.toml``:
the OTA core, the constant-gm bias cell, C1 and C2, the pseudo-resistors, the VCM
generator and its filter, the level shifter and the low-pass of the DC feedback, and
the RST elements. It writes ``design/sky130/sizes.toml``, with its predictions of the
whole block at every corner, and the ``fit.toml`` of the sizes that it chose. The sizer
sizes sky130 only, and ``--kit sg13g2`` is refused.

1. Targets
----------

Each binding row of the specification gets a margin of 10%. The targets are listed
below. The first group holds the OTA core while it is searched, and the second holds the
whole block.

.. list-table::
   :header-rows: 1

   * - Target
     - Value
     - From
   * - Current of the whole block
     - at most 2.7 uA
     - supply_current, 3 uA
   * - Input noise of the whole block, 1 Hz to 1 kHz
     - at most 5.4 uVrms
     - noise, 6 uVrms
   * - f_high
     - at least 2.2 kHz
     - bandwidth, 2 kHz
   * - Closed-loop gain
     - 40 ± 0.7 dB
     - gain, 39 to 41 dB
   * - Open-loop gain A_OL
     - at least 62.5 dB
     - gain budget of the plan, 62 dB, and 0.5 dB for the predicted A_OL's error
   * - Share of the flicker power in the input pair
     - at least 60%
     - noise budget
   * - Noise with the pair's W·L divided by four
     - at least 6.6 uVrms
     - the pair_area_quarter fault
   * - OUT's swing margin, VDD less both mirrors' edges and twice 0.5 V
     - at least 0.06 V
     - a 5 mV ECG input at a gain of 100
   * - CMRR at 50 Hz, ΔC = 10 fF and a 10% spread of the pseudo-resistors
     - at least 66 dB
     - cmrr, 60 dB
   * - PSRR at 50 Hz, every path
     - at least 66 dB
     - psrr, 60 dB
   * - f_low
     - at most 1.7 Hz
     - noise budget of the pseudo-resistors at ff_hot
   * - OUT's rest
     - inside its band at every case
     - 1% THD of a 5 mV ECG input
   * - Peak of the slow loop
     - at most 0.3 dB
     - stability of the low-passed DC feedback
   * - Corner of the VCM filter
     - at most 1 Hz
     - the plan's VCM filter
   * - RST element's resistance
     - 0.5 to 3 GOhm at every corner
     - fast settle without peaking
   * - Charge the RST element injects
     - at most 1.7 fC
     - 10 mV at OUT over C2
   * - RST element held off at ff_hot
     - at most 0.1 of the pseudo-resistor's conductance
     - f_low held when RST is low

The search holds the core's targets, the swing margin and A_OL. PSRR is ranked after
them, because the mirror path's figure is the budget's upper bound of the coupling, and
a design that meets every other target is preferred to one that meets PSRR alone.

Every target is held at the five corners and again at the four cold and hot corners with
the bias resistor scaled by its temperature coefficients, because ngspice keeps
res_xhigh_po flat over temperature. These nine cases are named ``tt``, ``ss_cold``,
``ss_cold_tc`` and so on in ``sizes.toml``.

2. Method
---------

2.1 Bias cell
~~~~~~~~~~~~~

The bias cell is a constant-gm cell: an NMOS diode, eight NMOS units of the same size
with res_xhigh_po_0p35 in their source, a PMOS mirror whose diode is the OTA's bias
device, and a start-up stack that turns the cell on while its current is zero. Its
current is n·U_T·ln(8)/R. The sizer types the cell out as a deck
(``cesta_noise.biascell``), solves the resistor's length for the chosen current at tt
(the current goes as 1/R), and runs the cell at every corner for its current, its
start-up current and the voltage across the resistor. The resistor's temperature
factor 1 + tc1·(T − 25 °C) + tc2·(T − 25 °C)² is read from the kit's model card with
the corner's sheet resistance, and the TC-scaled current is the simulated current
divided by it.

2.2 Device figures
~~~~~~~~~~~~~~~~~~

The fit gives each role's gm, gamma, K, alpha, Vgs, gate capacitance and (for the
mirrors) output conductance at the sized point and at each corner's bias current. While
it searches, the sizer scales them to other sizes and currents: the pair in weak
inversion keeps gm/Id and moves Vgs by (Id/gm)·ln of its current density, and the
mirrors and the tail keep the square law, so gm goes as the root of I·W/L. The
alternation with the fit then replaces the scaled figures with fitted ones.

2.3 Figures of the core
~~~~~~~~~~~~~~~~~~~~~~~

The figures follow from the fitted constants as below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Equation
   * - Input noise of the OTA
     - 2·S_vg,pair + (4·S_id,n + 2·S_id,p)/gm1², with S_id = 4kT·γ·gm +
       gm²·K/(Cox·W·L·f^α)
   * - Referred to the block's input
     - S·\|NG(f)/A_dm(f)\|², with NG = (1 + jf/f_T)/(1 + jf/f_low), f_T = f_low·C2/C_T,
       and A_dm = (C1/C2)·(jf/f_low)/(1 + jf/f_low)
   * - A_OL
     - gm1/(g_out,n + g_out,p)
   * - UGF (open loop, cload)
     - where gm1·Z_out·H_n·(1 + H_p)/2 falls through one, H a mirror pole gm/(2π·2·Cgg)
   * - Closed-loop gain
     - (C1/C2)/(1 + 1/(A_OL·β)), β = C2/(C1 + C2 + C_in)
   * - f_high
     - β·gm1/(2π·C_L,eff), C_L,eff = cload + C2·(1 − β)
   * - Current
     - 2·I_ref (bias cell) + 2·I_tail (tail and both mirror branches) + start-up current
       + the DC path's (section 2.6)

The noise is integrated from 1 Hz to 1 kHz, with f_low from the pseudo-resistors'
conductance (section 2.5). The sizer also prints the noise with the pair's channel
noise taken as 2q·I_D a device (``noise_core_shot_uvrms``), the weak-inversion value.
This is a sensitivity, not a target.

2.4 Input common-mode window and VCM
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At each case the window runs from V_gs,n + 0.2 V − V_sg,pair, where the pair keeps 0.2 V
of source-drain voltage above the NMOS mirror diode, to V_DD,min − V_dsat,tail −
V_sg,pair, where the tail stays saturated at 1.62 V. V_dsat,tail is taken as
2·I/gm + 2·U_T. The pair's source-gate voltage falls by about 0.3 V from the cold to the
hot corners, so no level that is constant over temperature fits every window with the
sized mirrors. VCM is therefore the bias current through a resistor of the bias
resistor's type: a fixed multiple of the resistor's voltage n·U_T·ln(8), so it rises with
temperature, never moves with VDD and is the same at both cold corners. The sizer picks
the multiple in the middle of the range that fits every case.

2.5 Pseudo-resistors and f_low
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each pseudo-resistor is one series pair of diode-connected pfet_01v8 of 1/1 um
(``cesta_noise.pseudoresistor``). In the sky130 models its conductance near zero bias
is set by the flat drain-junction leakage of the default junction, not by the channel,
so the device's size does not move it, and a second pair in series halves it but needs
gmin stepping to settle at the cold corners. The sizer therefore keeps one pair and
takes g0 from a DC sweep of ±5 mV around each corner's VCM. Then

- f_low = g0/(2π·C2),
- the noise of one pseudo-resistor referred to the input is (2/π)·kT·C2·f_low/C1², and
  both sides add in power to the core's noise.

The formula is held against one ngspice .noise run of a bench with a resistor of the
same conductance (``tests/test_pseudoresistor.py``). ngspice gives the diode-connected
pair no noise of its own beyond that, which is a listed model miss
(``cesta:miss:pseudo_resistor_junction``).

2.6 VCM generator and filter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

VCM is set by the current of one unit of the bias PMOS (8/8 um, copy ratio 1.0) in
res_xhigh_po_0p35 of the bias resistor's width. The copy is one unit, because a copy of
another width does not scale in weak inversion in the sky130 models. At 82 nA on an
8/8 um diode a copy of W = 1 um carried 3.6 times its drawn share and one of W = 4 um
1.27 times, while a unit of the same width carried 1.026 at tt. The same resistor also
carries the feed of the RST replica (section 2.8).

The sizer measures both currents at every corner in one ngspice run
(``sizer.copy_deck``). The bias PMOS carries the corner's reference current, the copy's
drain is held at the corner's VCM and the feed's 0.4 V above it. The sum at tt, in
reference currents, is the resistor's share s, 1.0895 in the present sizes. With VCM =
k·V_R, k the ratio of section 2.4 and V_R the bias resistor's voltage, the resistor must
be k/s times the bias resistor. Its body goes as L − 0.0592 um, so its length is

- L_vcm = (k/s)·(L_bias − 0.0592 um) + 0.0592 um,

which gives 589.72 um for k = 5.202, s = 1.0895 and L_bias = 123.56 um. VCM is filtered
to VSS by a pseudo-resistor into five unit MiM capacitors. Its supply path is the bias
cell's current change for a 50 mV step of VDD, run at every corner, times VCM, filtered
and carried to OUT as f_low/f.

2.7 Level shifter, low-pass and OUT's rest
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The inverting side's DC feedback is a shifted, low-passed copy of OUT
(``cesta_noise.levelshifter``). An nfet_01v8_lvt source follower of 16/8 um, its bulk on
its source, drives a res_xhigh_po_0p35 resistor into a sink that copies the bias cell's
NMOS, so the copy lies V_gs + I·R below OUT. Four pseudo-resistors in parallel and a
small MiM capacitor low-pass it before the inverting pseudo-resistor, and a second RST
element spans the four (section 2.8). The loop holds the copy at VCM, so OUT rests at
VCM + V_gs + I·R, where I·R is PTAT like the bias resistor's voltage. The sizer runs the
shifter at every corner for V_gs and for the drop per um of resistor.

OUT's band for a 5 mV input at 1% THD is taken as

- low edge: 2·I_D/gm of the NMOS mirror stack + 0.5 V,
- high edge: VDD − 2·I_D/gm of the PMOS mirror stack − 2·U_T − 0.5 V.

The 2·U_T on the PMOS side was found by the transient rest-band bench
(``cesta_noise.restband``): without it the high edge lay 0.03 V (ss_cold) to 0.07 V
(ff_hot, fs_hot) above the measured 1% edge, while the low edge lay below the measured
one. The swing margin, the band's width, must be at least 0.06 V at every case. The
resistor's length is then the middle of the range of lengths that puts OUT inside every
case's band.

The low-pass adds a slow pole to the DC loop, so the high-pass becomes
s/(s + ω_low/(1 + s/ω_lp)). The sizer takes the lowest low-pass corner (one, two or four
pseudo-resistors into a 2 to 10 um square MiM capacitor) whose peak stays at or below
0.3 dB at every case. The peak depends only on ω_lp/ω_low, because one kind of element
sets both. The part of OUT's 0.5 V swing at 10 Hz that reaches the inverting
pseudo-resistor is reported.

2.8 RST elements
~~~~~~~~~~~~~~~~

Across the inverting pseudo-resistor the fast-settle element is a weak-inversion
nfet_01v8 of 0.42/8 um whose gate, while RST is high, is the gate of a replica of
repeated units of the same device (``cesta_noise.rstelement``). The element then
conducts as one replica unit, R = U_T/I_F with I_F the replica's current over its unit
count, and the count is chosen so that the spread of U_T/I_F over the corners sits
geometrically in the middle of 0.5 to 3 GOhm. The plan names a PMOS for this element. A
PMOS element fed from the same current did not reach 0.5 GOhm at ss_cold in an earlier
probe of the element, so an NMOS is used. With RST low the gate is pulled to VSS. An
inverter of nfet_01v8 0.42/0.5 um and pfet_01v8 0.84/0.5 um makes the complement of RST
for the replica's pass gate.

The replica is fed from VDD by a string of 8 pfet_01v8 units of 1/8 um in series, gated
by VBP, because an NMOS copy cannot source current into the replica. The string's drawn
share is 1/64 of I_ref, but its narrow units carry 0.0616 of I_ref at tt, 3.9 times
that, in weak inversion. The share is therefore taken from the copy run of section 2.6
at every corner, and the replica count is chosen for the measured current. The present
sizes take 256 units of 0.42/8 um.

The element, its replica and the two RST switches have their bulk on VCM, in an isolated
p-well. An nfet junction to VSS leaks about 1e-14 A (``tests/test_kit_junction.py`` at
tt, ss_cold and ff_hot), the kit's junction saturation current, which is flat in bias
and temperature and more than a pseudo-resistor of 1.4e-13 S carries. With the switches'
bulk at VSS an operating point of an earlier draft, run outside the repository, put the
non-inverting input (OTAP) 0.32 V and the VCM filter node (VCMF) 0.27 V below VCM at tt.
With the bulk on VCM these junctions sit at zero bias.

A second element, the same device on the same gate, spans the four low-pass
pseudo-resistors of section 2.7. Without it the low-pass node settles with
τ = C2/(4·g), about 0.36 s, even with RST high.

The two plain switches short OTAP and VCMF to VCM while RST is high. They are nfet_01v8
of 0.42/0.5 um gated by the element's gate (the replica's gate, about 0.64 V at tt), not
by RST, so they open in weak inversion when RST falls and leave almost no charge. A
charge on OTAP reaches OUT times 1 + C1/C2 = 108. In settle-bench probes at tt, run
outside the repository, switches of 0.42/8 um gated by RST stepped OUT by 185 mV when
RST fell. Switches of 0.42/0.15 um still stepped it by 70 mV, because the element's
gate, falling, pulls VCM (the p-well) down while the switches are still on.

The sizer runs the element at every corner for its resistance (by secant and by
admittance), the charge it leaves on C2 when RST falls, and its conductance held off.
The held-off conductance is sensed at B, so it is the channel's alone. The element's
junction to the p-well (about 2.5e-13 S to VCM at ff_hot) goes to an AC ground and does
not act across the pseudo-resistor, but it loads the node between the low-pass and the
element (section 7).

2.9 CMRR and PSRR
~~~~~~~~~~~~~~~~~

CMRR at 50 Hz has two terms. ΔC on one OTA input leaves ΔC/C_T of a common-mode input
at the input, in phase with it. A difference Δg of the two pseudo-resistors leaves
Δg/(jω·C_T), at 90°, because the loop holds the inverting input on the non-inverting
one. With Δg = spread·g0 and g0 = 2π·f_low·C2 the second term is
(f/(f_low·spread))·C_T/C2, and the two add in quadrature. The plan's term f/(f_low·
spread) leaves out C_T/C2 (about 41 dB), which a closed-loop ngspice bench with a spread
of ten times g0 confirmed (``tests/test_block_ngspice.py``). PSRR takes the budget's
mirror path A_dm·β·gm1/(g_out,n + g_out,p) and the VCM path of section 2.6, added as
errors.

2.10 Search and alternation
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each round puts the reference current at the current target's bound for each tail ratio
(2, 3, 4, 6 or 8 tail units to one bias unit). It then tries every input pair of 4, 8,
12 or 16 units a side, 10 to 25 um wide and 4 um long, every NMOS mirror of one or two
parallel stacks of 4 to 16 units of 4/20 um, and every PMOS mirror of one or two
parallel stacks of 3, 6 or 12 units of 8/20 um. Pair counts are multiples of four, the
only arrays whose INP and INN routing is an exact image of each other. The design that
meets every target of the search with the least device area is chosen. C1 is then set
between 90 and 120 units so that the spread of the gain sits in the middle of its
window, VCM's ratio in the middle of its range, the low-pass as in section 2.7, and the
shift resistor so that OUT rests in the middle of its bands. The tail ratios are ranked
in ``--jobs`` processes.

The sizes are fitted again, the pseudo-resistor, shifter, supply-step and copy runs are
made again, and the rounds stop when no size moves by more than 1%. A round can return
to a design that an earlier round held, where two designs lie on either side of a target
and each one's fit favours the other. The rounds then stop, and of the designs of that
cycle the one that breaks fewest targets under the worst of every fit of the cycle is
taken (then the one that meets PSRR, then the smallest). A run that neither settles nor
returns in ten rounds fails. The final design is fitted and run once more, its shift
resistor is centred on its own runs, and the RST element is sized and run. The starting
point is fixed, so two runs give byte-identical files.

3. Sizes
--------

The run of ``make size KIT=sky130`` settled in four rounds, whose largest moves were
300%, 518%, 1.40% and 0.020%, and no round returned to an earlier design. It chose the
sizes below.

.. list-table::
   :header-rows: 1

   * - Part
     - Size
   * - Input pair (pfet_01v8)
     - 12 × 10/4 um a side
   * - NMOS mirrors (nfet_01v8)
     - 2 parallel stacks of 8 × 4/20 um in series
   * - PMOS mirror (pfet_01v8_lvt)
     - 2 parallel stacks of 6 × 8/20 um in series
   * - Tail and bias (pfet_01v8)
     - 8 × 8/8 um and 1 × 8/8 um
   * - Bias cell
     - NMOS 1 and 8 × 4/8 um, res_xhigh_po_0p35 of 123.56 um, reference current 79.0 nA
       at tt
   * - C1 and C2 (cap_mim_m3_1)
     - 107 and 1 units of 10 × 10 um
   * - Pseudo-resistors (pfet_01v8)
     - one series pair of diode-connected 1/1 um devices on each side
   * - VCM generator
     - one unit of the bias PMOS (pfet_01v8 8/8 um) into res_xhigh_po_0p35 of 589.72 um,
       which also carries the RST feed (together 1.0895 of I_ref at tt, VCM 5.202 times
       the bias resistor's voltage), filtered by a pseudo-resistor into 5 unit
       capacitors
   * - Level shifter
     - nfet_01v8_lvt follower of 16/8 um, res_xhigh_po_0p35 of 197.45 um, sink nfet_01v8
       1 × 4/8 um
   * - Low-pass of the DC feedback
     - 4 pseudo-resistors in parallel into a 4 × 4 um cap_mim_m3_1
   * - RST element
     - nfet_01v8 0.42/8 um with its bulk on VCM, a second one across the low-pass,
       replica of 256 units fed by 8 × pfet_01v8 1/8 um in series gated by VBP (0.0616
       of I_ref at tt), gate switches 0.42/0.5 um and pull-down 0.42/1 um
   * - RST inverter
     - nfet_01v8 0.42/0.5 um and pfet_01v8 0.84/0.5 um
   * - RST switches (non-inverting input, VCM filter)
     - 2 × nfet_01v8 0.42/0.5 um with their bulk on VCM, gated by the RST element's gate

4. Predictions
--------------

The predictions of the same run are listed below for every case, first those of the
core. The current is the whole block's.

.. list-table::
   :header-rows: 1

   * - Case
     - I_ref (nA)
     - Current (uA)
     - A_OL (dB)
     - Gain (dB)
     - f_high (Hz)
     - Noise (uVrms)
     - Pair flicker share
     - Window (V)
     - VCM (V)
   * - tt
     - 79.0
     - 1.611
     - 64.60
     - 40.02
     - 3470
     - 5.125
     - 0.808
     - 0.070 to 0.548
     - 0.374
   * - ss_cold
     - 53.3
     - 1.073
     - 63.06
     - 39.92
     - 2819
     - 4.998
     - 0.761
     - −0.076 to 0.448
     - 0.291
   * - ss_cold_tc
     - 45.1
     - 0.909
     - 63.06
     - 39.92
     - 2385
     - 5.308
     - 0.729
     - −0.082 to 0.463
     - 0.291
   * - sf_cold
     - 53.4
     - 1.073
     - 62.90
     - 39.90
     - 2820
     - 5.006
     - 0.760
     - −0.148 to 0.421
     - 0.291
   * - sf_cold_tc
     - 45.2
     - 0.908
     - 62.90
     - 39.90
     - 2386
     - 5.317
     - 0.728
     - −0.154 to 0.436
     - 0.291
   * - ff_hot
     - 112.1
     - 2.325
     - 66.33
     - 40.12
     - 4532
     - 4.933
     - 0.844
     - 0.207 to 0.626
     - 0.451
   * - ff_hot_tc
     - 128.7
     - 2.660
     - 66.33
     - 40.12
     - 5206
     - 4.753
     - 0.861
     - 0.222 to 0.607
     - 0.451
   * - fs_hot
     - 112.0
     - 2.317
     - 66.43
     - 40.12
     - 4530
     - 4.944
     - 0.844
     - 0.280 to 0.653
     - 0.451
   * - fs_hot_tc
     - 128.7
     - 2.652
     - 66.43
     - 40.12
     - 5203
     - 4.765
     - 0.862
     - 0.295 to 0.635
     - 0.451

The DC path's predictions of the same run follow. Noise is the two pseudo-resistors'
share in uVrms, CMRR and PSRR are at 50 Hz, and the RST element's resistance and charge
come from its own ngspice runs.

.. list-table::
   :header-rows: 1

   * - Case
     - f_low (Hz)
     - Low-pass (Hz)
     - Peak (dB)
     - Pseudo-resistor noise (uVrms)
     - CMRR (dB)
     - PSRR (dB)
     - OUT's band (V)
     - OUT's rest (V)
     - RST (GOhm)
     - Charge (fC)
   * - tt
     - 0.109
     - 2.62
     - 0.281
     - 0.495
     - 67.5
     - 64.0
     - 0.748 to 0.927
     - 0.830
     - 1.30
     - −0.54
   * - ss_cold
     - 0.124
     - 2.88
     - 0.288
     - 0.435
     - 68.5
     - 62.5
     - 0.674 to 0.857
     - 0.784
     - 1.63
     - −0.48
   * - ss_cold_tc
     - 0.124
     - 2.88
     - 0.288
     - 0.435
     - 68.5
     - 62.5
     - 0.660 to 0.875
     - 0.784
     - 1.63
     - −0.48
   * - sf_cold
     - 0.123
     - 2.88
     - 0.288
     - 0.434
     - 68.5
     - 62.3
     - 0.673 to 0.863
     - 0.741
     - 1.60
     - −0.45
   * - sf_cold_tc
     - 0.123
     - 2.88
     - 0.288
     - 0.434
     - 68.5
     - 62.3
     - 0.659 to 0.880
     - 0.741
     - 1.60
     - −0.45
   * - ff_hot
     - 0.134
     - 3.31
     - 0.274
     - 0.641
     - 66.4
     - 65.6
     - 0.832 to 0.993
     - 0.879
     - 1.04
     - −0.59
   * - ff_hot_tc
     - 0.134
     - 3.31
     - 0.274
     - 0.641
     - 66.4
     - 65.6
     - 0.856 to 0.962
     - 0.879
     - 1.04
     - −0.59
   * - fs_hot
     - 0.183
     - 4.49
     - 0.274
     - 0.747
     - 66.4
     - 65.7
     - 0.835 to 0.979
     - 0.924
     - 1.05
     - −0.63
   * - fs_hot_tc
     - 0.183
     - 4.49
     - 0.274
     - 0.747
     - 66.4
     - 65.7
     - 0.859 to 0.947
     - 0.924
     - 1.05
     - −0.63

With the pair's W·L divided by four the worst case gives 7.71 uVrms. With the
pair's channel noise at 2q·I_D the worst case gives 5.85 uVrms (sf_cold_tc). The
low-pass leaves 0.13 to 0.20 V of OUT's 0.5 V swing at 10 Hz across the
inverting pseudo-resistor. The RST element held off conducts at most 1.1e-15 S at
ff_hot, 0.74% of the pseudo-resistor's conductance. The least swing margin is 0.088 V
(fs_hot_tc). One target is missed. PSRR is 62.3 dB at sf_cold against 66 dB, above the
row's 60 dB (``cesta:miss:psrr_target``). A VCM constant over temperature would fit
every window between 0.295 and 0.421 V. The sizer keeps the level
that follows the bias resistor's voltage, which the plan asks for, is the same at both
cold corners and never follows VDD.

5. Predictions against ngspice
------------------------------

The open-loop bench (``make ota-bench KIT=sky130``, ``build/sky130/ota_bench``) was
last run with the previous sizes, whose reference current was 82.2 nA at tt. The core's
devices are the same in the present sizes. That run held OUT at 0.83 V and took each
corner's bias current and VCM from the previous ``sizes.toml``, and the table below sets
the previous predictions against it. ``tests/test_sizer_ngspice.py`` runs the same
comparison in CI on the present sizes and fails beyond 10% on each figure.

.. list-table::
   :header-rows: 1

   * - Corner
     - A_OL (dB) predicted / simulated
     - UGF (kHz)
     - Input noise of the OTA (uVrms)
     - Current of the core (uA)
   * - tt
     - 64.72 / 64.58
     - 83.2 / 81.1
     - 4.702 / 4.763
     - 1.397 / 1.352
   * - ss_cold
     - 63.19 / 62.91
     - 73.6 / 70.2
     - 4.603 / 4.741
     - 0.944 / 0.876
   * - sf_cold
     - 63.03 / 62.73
     - 74.2 / 70.6
     - 4.610 / 4.758
     - 0.945 / 0.873
   * - ff_hot
     - 66.42 / 66.36
     - 98.1 / 96.7
     - 4.480 / 4.505
     - 1.983 / 1.962
   * - fs_hot
     - 66.53 / 66.46
     - 97.4 / 96.2
     - 4.476 / 4.493
     - 1.982 / 1.967

The current is the widest gap (7.8% at ss_cold and 8.2% at sf_cold), because the tail
gives less than eight times the reference at the cold corners, where its source-drain
voltage is small. The sizer takes the tail at its exact ratio. The predicted A_OL lies
0.06 to 0.30 dB above the bench, inside the 0.5 dB that the A_OL target keeps. The
closed-loop gain with the loop gain is held against one ngspice run of the sized core at
tt with ideal C1 and C2 of the predicted values and an ideal shifted DC feedback
(``tests/test_sizer_ngspice.py``).

The DC path's predictions are held against ngspice as follows, each by a test that CI
runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Test
   * - Pseudo-resistor noise, (2/π)·kT·C2·f_low/C1² per side
     - .noise of C1, C2 and a resistor of the element's conductance
     - ``tests/test_pseudoresistor.py``
   * - OUT's rest with the sized shifter, every corner, within 10 mV
     - the shifter's DC sweep solved for the input that puts its output at VCM
     - ``tests/test_sizer_dc_ngspice.py``
   * - RST element's resistance at ss_cold and ff_hot, within 15% of U_T/I_F
     - the element held on beside its replica, by secant and by admittance
     - ``tests/test_sizer_dc_ngspice.py``
   * - CMRR at fs_hot at the sized VCM, within 2 dB
     - the core in a closed loop with kit MiM capacitors, pseudo-resistors, 10 fF of ΔC
       and a 10% spread
     - ``tests/test_block_ngspice.py``
   * - THD at fs_hot at the predicted rest, 0.04 V inside the high edge and 0.06 V
       outside it
     - the rest-band transient of a 5 mV, 10 Hz input (``cesta_noise.restband``)
     - ``tests/test_block_ngspice.py``

In one run of the cases of ``tests/test_block_ngspice.py`` at fs_hot with the previous
sizes the block gave 65.9 dB of CMRR at the sized VCM (0.452 V) and 65.4 dB at
VCM = 0.30 V, against 66.4 dB predicted. With ΔC alone it gave 65.9 dB and with ΔC
doubled 59.8 dB. Without mismatch it gave 93.9 dB and 90.0 dB, so the OTA's own
rejection lies more than 20 dB above the prediction at both levels. 0.30 V also lies
inside the present window at fs_hot (0.280 to 0.653 V).

The whole block is drawn in xschem and benched in sign-off at schematic level. The
benches of the sign-off run of this release are set against the present predictions in
the table below. The first rows take the five corners with the flat resistor, and the
last rows the TC cases against the tc bench, which scales every res_xhigh_po body by its
tc1 and tc2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Predicted
     - Bench of the whole block
   * - Current (uA)
     - 1.073 to 2.325
     - 1.00 to 2.31 (op)
   * - Gain (dB)
     - 39.90 to 40.12
     - 39.89 to 40.17 (ac)
   * - f_high (Hz)
     - 2819 to 4532
     - 3253 to 6055 (ac)
   * - Noise, 1 Hz to 1 kHz (uVrms)
     - 4.933 to 5.125
     - 4.91 to 5.17 (noise)
   * - CMRR at 50 Hz (dB)
     - 66.4 to 68.5, with 10 fF of ΔC and a 10% spread
     - 89.3 to 93.1 without mismatch, at least 86.5 in the Monte Carlo (cmrr)
   * - PSRR at 50 Hz (dB)
     - 62.3 to 65.7
     - 62.1 to 66.2 (psrr)
   * - f_low (Hz)
     - 0.109 to 0.183
     - 0.044 to 0.093 (ac)
   * - VCM at tt (V)
     - 0.3743
     - 0.3742 (op)
   * - Current, TC cases (uA)
     - 0.908 to 2.660
     - 0.84 to 2.65 (tc)
   * - Gain, TC cases (dB)
     - 39.90 to 40.12
     - 39.85 to 40.18 (tc)
   * - f_high, TC cases (Hz)
     - 2385 to 5206
     - 2699 to 6994 (tc)
   * - Noise, TC cases (uVrms)
     - 4.753 to 5.317
     - 4.76 to 5.46 (tc)

The block draws 0.5 to 6.6% less than predicted at the five corners, the most at the
cold ones, as the core did in the open-loop bench. The gain agrees within 0.05 dB at the
five corners and 0.07 dB in the TC cases. f_high lies 13 to 34% above the one-pole
figure, because the mirror poles near f_high lift it. ``tests/test_block_hand.py`` holds
both against the equations of section 2.3 at tt, the gain within 1% of (C1/C2)/(1 +
1/(A_OL·β)) and f_high within 0.8 to 1.4 times β·gm1/(2π·C_L,eff), with A_OL, gm1 and
C_in taken from the block's own run. The bench's noise lies 0.6% under to 2.9% above the
prediction (5.15 against 5.006 uVrms at sf_cold), although ngspice gives the
pseudo-resistors almost no noise of their own (section 2.5). The bench's CMRR carries no
ΔC of the capacitor arrays, and its Monte Carlo varies the pair's gate capacitance only
through the threshold, so it lies far above the prediction. PSRR lies 0.2 dB under the
prediction at the cold corners and 0.3 to 0.5 dB above it at the others. f_low is the
one figure that the model misses (section 7).

6. Run time
-----------

``make bench-size KIT=sky130`` timed one sizing run of the previous sizes against one
run of the open-loop bench at tt on the same machine (8 cores, ``JOBS=4``, no other run
at the time). The sizer took 252.3 s in 3 rounds against 82.8 s for the bench, a ratio
of 3.05. The sizer ranks its candidates in four processes and makes every corner's
element runs at once, so most of its time is the search. The present run takes four
rounds and adds the copy run of section 2.6 at every corner, and no timing of it is
given here.

7. Limits of the model
----------------------

The following are known and stated where they matter.

- The pseudo-resistors' conductance is the flat junction leakage of the sky130 models,
  so f_low does not rise at 85 °C as it would in silicon (row
  ``cesta:miss:pseudo_resistor_junction``). "Pseudo-resistor conductance study on
  sky130" sweeps that conductance at ff_hot and finds the noise row lost at 5.11e-12 S,
  34 times the kit's 1.5e-13 S.
- f_low = g0/(2π·C2) leaves out the four low-pass elements in series with the inverting
  element and the junctions of the RST devices to their p-well on VCM, which load the
  node between the low-pass and the element (about 2.5e-13 S each at ff_hot). The
  block's ac bench gives 0.044 to 0.093 Hz against the predicted 0.109 to 0.183 Hz (row
  ``cesta:miss:f_low_model``). The study finds f_low ≈ (4/5)·g/(2π·C2_eff) in the
  closed loop ("Pseudo-resistor conductance study on sky130", section 3).
- The RST element is sized for its resistance, charge and held-off conductance, not for
  the time RST must stay high. From power-up the inverting input charges through the
  weak-inversion element, whose current saturates, so RST must stay high far longer
  than the milliseconds that the plan expects (*bioamp on SKY130: datasheet*, section 3,
  and row ``cesta:miss:rst_duration``). The settle bench holds RST high 150 ms after
  power-up and after the overload.
- The bias cell, the VCM generator, the level shifter and the RST element are sized from
  their own decks. The whole block is drawn in xschem and benched at schematic level,
  but only the OTA core is laid out (row ``cesta:block:bioamp_sky130``).
- OUT's band is a model calibrated against the rest-band transient of the OTA core with
  ideal C1, C2 and an ideal shifted DC path. In the runs of that transient with the
  previous sizes (one run of ``restband`` a corner and level) OUT's predicted rest gave
  0.22 to 0.50% THD at every corner, while 1.11 to 1.19% was found at the predicted low
  edge and 0.62 to 0.66% at the predicted high edge (row
  ``cesta:miss:rest_band_low_edge``). At the present rests the swing bench of the whole
  block gives 0.24 to 0.64% THD.
- PSRR is the budget's mirror path. It misses the target at the cold corners (row
  ``cesta:miss:psrr_target``), and the psrr bench lies 0.2 dB under it there
  (62.1 dB at sf_cold), still above the row's 60 dB.
- The tail's shortfall at the cold corners is not modelled (section 5).
- The resistor's tc1 is read from the kit's model card, −2.47e-3/K at the nominal sheet
  resistance, not the −1.47e-3/K quoted elsewhere in the project (row
  ``cesta:miss:xhigh_po_tc1``).
