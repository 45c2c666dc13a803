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
M7 and M8 folds the M5 current onto OUT. M10 is the bias diode, and the tail is twice
M10, so the reference current of 0.25 uA sunk from VBP gives a tail current of 0.5 uA.
The output devices are long series stacks (M6 of 10 NMOS units of 4/20 um, M8 of 6 LVT
PMOS units of 8/20 um). OUT rests near mid-supply, because the block's DC feedback will
come from a level-shifted copy of OUT, and the inputs sit at an internal common-mode
level near 0.4 V.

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
the ideal sources live only in it. It contains the supply, a 0.25 uA sink on VBP, the
common-mode source VCM (0.4 V nominal), a 1 V AC source between VCM and INP, and a load
of 2 pF on OUT. A DC servo holds OUT at its operating level of 0.85 V. A VCVS drives
VCM + (OUT - 0.85 V), and its output reaches INN through a 1 GH inductor, while a 1 F
capacitor grounds INN for AC. The servo loop therefore closes at DC only. Its loop gain
at 1 Hz is about 6e-8, so the gain is read as V(OUT) / (V(INP) - V(INN)).

The OTA symbol is netlisted as a primitive, and the bench includes the netlist that
``make netlist`` builds from the OTA schematic and the sizes of the design. The OTA
and its role subcircuits therefore come from a single netlist, the same one that the
sign-off run uses.

The runner (``cesta_noise.otabench``) makes one ngspice run per corner, each in a separate
folder with one thread, five at a time. It adds the combined kit library at the
corner's process section, the temperature and supply of the corner, and the simulator
options of the sign-off configuration (``gmin=1e-20 reltol=1e-4``). The OTA core
contains no resistor or capacitor of the kit, so the resistor and capacitor corners
(high at the cold corners, low at the hot ones) do not change it and are not passed to
the run. A failed run, a missing figure or an unreadable value stops the runner with an
error.

The input common-mode window is found by stepping VCM with ``alter`` from 0 V to VDD in
10 mV steps. Each step runs an operating point and an AC analysis at 1 Hz with OUT still
held by the servo. A step passes when the gain is at least 62 dB (the open-loop gain
budget of the design) and OUT is within 10 mV of 0.85 V. The window is the run of
passing steps that holds the nominal VCM of 0.4 V.

The noise analysis runs at the nominal operating point, from the differential source
VID to OUT, from 1 Hz to 1 kHz at 100 points a decade, and gives the integrated noise of
every device. The input-referred density is the output density divided by the magnitude
of A_OL at each frequency, where A_OL comes from the AC analysis of the same run. The
runner integrates the square of this density over the band, with a power law between
adjacent points, to give the input-referred rms. The integrated input noise of ngspice
(``inoise_total``) takes the gain of each segment at its upper frequency, so it reads high
where the gain falls within the band. The open-loop gain of the core falls by 17 dB
between 1 Hz and 1 kHz, and at 20 points a decade ``inoise_total`` came out 3% above the
per-frequency figure at tt. At 100 points a decade the two agree within 0.7% at every
corner, and the runner stops with an error when they differ by more than 1%.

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

The figures below were made by ``make ota-bench KIT=sky130``, which writes
``build/sky130/ota_bench/results.toml`` and keeps the ngspice log of each corner.

3. Results
----------

The small-signal figures and the input common-mode window are listed for the five
corners of the specification.

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 10 12 12 12 12 12

   * - Corner
     - Process
     - Temp (C)
     - VDD (V)
     - A_OL at 1 Hz (dB)
     - Unity-gain frequency (kHz)
     - gm of M2 (uS)
     - Lowest VCM (V)
     - Highest VCM (V)
   * - tt
     - tt
     - 27
     - 1.80
     - 67.21
     - 70.6
     - 4.38
     - 0.06
     - 1.07
   * - ss_cold
     - ss
     - -40
     - 1.62
     - 66.39
     - 82.2
     - 4.92
     - 0.00
     - 0.66
   * - sf_cold
     - sf
     - -40
     - 1.62
     - 66.24
     - 82.8
     - 4.89
     - 0.00
     - 0.62
   * - ff_hot
     - ff
     - 85
     - 1.98
     - 68.46
     - 66.0
     - 4.37
     - 0.18
     - 1.42
   * - fs_hot
     - fs
     - 85
     - 1.98
     - 68.50
     - 65.4
     - 4.37
     - 0.25
     - 1.45

All five corners meet the 62 dB budget, and each window holds a VCM from 0.35 to 0.45 V.
At ss_cold and sf_cold the lowest VCM is the start of the sweep (0 V), so the window
reaches VSS there.

The branch currents at the operating point (VCM = 0.4 V, OUT held at 0.85 V) are listed
in nA. The tail current is the sum over the M9 strings, the Y branch is M5 and M7, the
OUT branch is M6 and M8, and the bias branch is M10.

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
     - 486
     - 243
     - 243
     - 250
     - 1223
   * - ss_cold
     - 469
     - 234
     - 234
     - 250
     - 1188
   * - sf_cold
     - 466
     - 233
     - 233
     - 250
     - 1182
   * - ff_hot
     - 497
     - 248
     - 249
     - 250
     - 1244
   * - fs_hot
     - 498
     - 249
     - 249
     - 250
     - 1246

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
     - 1.264
     - 0.869
     - 0.869
     - 0.921
     - 0.850
   * - ss_cold
     - 1.425
     - 0.876
     - 0.876
     - 0.616
     - 0.850
   * - sf_cold
     - 1.452
     - 0.830
     - 0.829
     - 0.571
     - 0.850
   * - ff_hot
     - 1.134
     - 0.862
     - 0.863
     - 1.219
     - 0.850
   * - fs_hot
     - 1.107
     - 0.909
     - 0.910
     - 1.261
     - 0.850

The tail has the least headroom at the cold corners, where its source-drain voltage is
0.195 V (ss_cold) and 0.168 V (sf_cold). Its current there is 6 to 7% below twice the
reference, against 3% at tt. The unity-gain frequency is well below gm/(2 pi C_L) =
349 kHz at tt, so a pole inside the OTA core lies below it (see section 6).

4. Hand check at tt
-------------------

The open-loop gain is estimated from the tt operating point as gm1 / (gds6 + gds8).
gm1 is the summed gm of the eight units of M2. The output conductance of each stack is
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
     - 4.381 uS
   * - gds of the top unit of M6
     - 12.4 nS
   * - gds of the top unit of M8
     - 4.61 nS
   * - gds6 of the M6 stack
     - 1.151 nS
   * - gds8 of the M8 stack
     - 0.751 nS
   * - Hand-check gain
     - 2303 (67.25 dB)
   * - Simulated A_OL at 1 Hz
     - 2292 (67.21 dB)

The hand check and the simulation agree within 0.04 dB. The tt test of the bench
runner requires agreement within 1.5 dB, which catches an error of a factor of 2.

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
     - 4.26
     - 4.28
     - 1083
     - 366
     - 151
     - 103
   * - ss_cold
     - 3.85
     - 3.87
     - 1052
     - 353
     - 139
     - 88
   * - sf_cold
     - 3.87
     - 3.89
     - 1054
     - 354
     - 139
     - 88
   * - ff_hot
     - 4.32
     - 4.35
     - 1017
     - 347
     - 151
     - 110
   * - fs_hot
     - 4.30
     - 4.33
     - 1014
     - 346
     - 150
     - 109

The highest figure is 4.32 uVrms at ff_hot, against the core's 5.36 uVrms, so no corner
comes near the budget. The density at 1 Hz is ten to twelve times the density at 1 kHz,
and flicker noise dominates the band.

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
     - 58.4
     - 8.5
     - 17.9
     - 10.6
     - 0.6
     - 3.9
     - < 0.1
     - < 0.1
     - 75.9
   * - ss_cold
     - 59.8
     - 6.8
     - 19.5
     - 9.6
     - 0.7
     - 3.6
     - < 0.1
     - < 0.1
     - 74.8
   * - sf_cold
     - 59.4
     - 6.9
     - 19.5
     - 9.7
     - 0.7
     - 3.7
     - < 0.1
     - < 0.1
     - 74.6
   * - ff_hot
     - 56.1
     - 11.4
     - 16.6
     - 11.3
     - 0.6
     - 4.1
     - < 0.1
     - < 0.1
     - 76.6
   * - fs_hot
     - 56.2
     - 11.2
     - 16.9
     - 11.2
     - 0.5
     - 4.0
     - < 0.1
     - < 0.1
     - 76.4

The pair holds 75 to 77% of the flicker power at every corner. The NMOS mirror is the
second contributor, with 28 to 29% of the output power. The tail and bias carry less
than 0.01%, because their noise reaches both halves of the pair alike. The other noise
sources of the device model (gate current and parasitic resistances) also carry less
than 0.01% of the power.

6. Loop response
----------------

The crossover and phase-margin figures are listed for the five corners. The 40 dB
columns describe the block's loop, and the phase margin at unity gain describes the core
as a unity-gain follower, at the unity-gain frequency of section 3. The last two columns give the frequency where the phase has fallen
45 degrees beyond the 90 degrees of the dominant pole, from the simulation and from the
hand estimate below.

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
     - 3.39
     - 80.8
     - -15.8
     - 14.4
     - 11.9
   * - ss_cold
     - 3.82
     - 81.7
     - -17.6
     - 17.2
     - 14.3
   * - sf_cold
     - 3.80
     - 82.0
     - -17.8
     - 17.5
     - 14.6
   * - ff_hot
     - 3.35
     - 79.1
     - -15.6
     - 12.8
     - 10.5
   * - fs_hot
     - 3.33
     - 78.9
     - -15.1
     - 12.6
     - 10.2

At the block's loop gain the phase margin is 79 to 82 degrees. The core is not stable as
a unity-gain follower, where its phase margin is negative at every corner, so it must
only be used at a closed-loop gain well above 1.

The unity-gain frequency is far below gm1/(2 pi C_L) because of the poles of the mirror
nodes X1, X2 and Y. Each node is loaded by the gates of two long series stacks (20 units
of 4/20 um on X1 and X2, 12 units of 8/20 um on Y), about 11 pF, and is driven only by
the small-signal conductance of its diode stack. The conductance is solved from the unit
gm, gmbs and gds printed by the bench, with every gate of the stack on its top drain.
The capacitance is the sum of ``cgg`` over the units whose gates sit on the node. The
signal reaches OUT on two paths, directly through X2 and M6, and through X1, M5, Y and
M8. The hand estimate at tt is listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 25

   * - Quantity
     - Value at tt
   * - Conductance of the M3 diode stack
     - 1.442 uS
   * - Gate capacitance on X1 (M3 and M5)
     - 11.14 pF
   * - Pole of X1 (and of X2)
     - 20.6 kHz
   * - Conductance of the M7 diode stack
     - 1.299 uS
   * - Gate capacitance on Y (M7 and M8)
     - 11.25 pF
   * - Pole of Y
     - 18.4 kHz
   * - 45 degrees of excess phase, hand model of both paths
     - 11.9 kHz
   * - 45 degrees of excess phase, simulated
     - 14.4 kHz

The non-dominant pole is therefore the pole of the NMOS mirror nodes near 20 kHz, and
the pole of Y on the second path pulls the 45-degree point further down. The hand
estimate lies 16 to 19% below the simulation at every corner. The sum of ``cgg`` counts
the whole gate capacitance of each unit, although the inner nodes of the diode stacks
follow the gate in part, so it probably overstates the load. Above the mirror poles the
gain falls at 40 dB a decade, and the unity-gain frequency lands near the geometric mean
of 349 kHz and the simulated 14.4 kHz, which is 71 kHz against the simulated 70.6 kHz.
