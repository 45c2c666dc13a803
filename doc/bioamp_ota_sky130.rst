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
with temperature. OUT rests above VCM, because the block's DC feedback comes from a
level-shifted copy of OUT, and the sizer predicts its rest in the block at 0.741 to
0.924 V over the corners. The benches and fits of the core hold OUT at 0.83 V, the rest
level that the sizes of the design give for them. The inputs sit at an internal
common-mode level VCM, which the bias current sets across a resistor of the bias
resistor's type, so it also rises with temperature.

The sizes are those chosen by the sizer (``cesta-noise size --kit sky130``) and listed
below. A role of several units is built from parallel strings, each string of units in
series. The figures of this document were made with the previous sizes, whose reference
current was 82.2 nA at tt, and the core's devices are unchanged in the present sizes,
whose reference current is 79 nA.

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
     - 12
     - 1
   * - NMOS mirror
     - M3 to M6
     - nfet_01v8
     - 4/20
     - 2
     - 8
   * - PMOS mirror
     - M7, M8
     - pfet_01v8_lvt
     - 8/20
     - 2
     - 6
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

The layout of the core was rebuilt from these sizes by place and route. It measures
376.88 × 118.07 um, an area of 44,498 um² (figure ``bioamp_ota.area_um2`` of the
sign-off run). The sign-off run of the same sizes (``signoff run
signoff/bioamp_sky130.toml``) gave the results below.

.. list-table::
   :header-rows: 1
   :widths: 16 18 50

   * - Item
     - Result
     - Note
   * - drc
     - pass, 1 of 1
     - ``bioamp_ota``, in the run of the release that measured it. Antenna rules are
       not run.
   * - lvs
     - pass, 2 of 2
     -
   * - pex
     - pass, 1 of 1
     - Wire resistance is extracted only where parasitics = "rc".
   * - lock
     - pass, 3 of 3
     -
   * - rebuilt
     - pass, 2 of 2
     -
   * - spec
     - open, 1 of 10
     - The op, ac, noise, cmrr, psrr and agreement benches need the whole block.
   * - lef, goals, faults
     - not applicable
     -

The run ends SIGNOFF OPEN because of the spec item alone.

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
load of 2 pF on OUT. A DC servo holds OUT at its rest level of 0.83 V. A VCVS drives
VCM + (OUT - 0.83 V), and its output reaches INN through a 1 GH inductor, while a 1 F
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
     - 82.2
     - 0.3751
   * - ss_cold
     - ss
     - -40
     - 1.62
     - 55.5
     - 0.2915
   * - sf_cold
     - sf
     - -40
     - 1.62
     - 55.6
     - 0.2916
   * - ff_hot
     - ff
     - 85
     - 1.98
     - 116.6
     - 0.4524
   * - fs_hot
     - fs
     - 85
     - 1.98
     - 116.6
     - 0.4523

The input common-mode window is found by stepping VCM with ``alter`` from 0 V to VDD in
10 mV steps. Each step runs an operating point and an AC analysis at 1 Hz with OUT still
held by the servo. A step passes when the gain is at least 62 dB (the open-loop gain
budget of the design) and OUT is within 10 mV of 0.83 V. The window is the run of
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

The figures below come from the run of ``make ota-bench KIT=sky130`` on the rebuilt
core (``build/sky130/ota_bench/results.toml``), which also keeps the ngspice log of each
corner. The sizer's predictions are set against this run in section 5 (Predictions
against ngspice) of *Sizer of bioamp on sky130*. The predicted A_OL lies 0.06 to
0.30 dB above the bench, the predicted unity-gain frequency within 5.2%, the predicted
noise of the OTA within 3.1% and the predicted core current within 8.2% (the cold
corners, where the tail falls short of its ratio).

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
     - 64.58
     - 81.1
     - 5.545
     - 0.00
     - 0.93
   * - ss_cold
     - 62.91
     - 70.2
     - 4.336
     - 0.00
     - 0.56
   * - sf_cold
     - 62.73
     - 70.6
     - 4.311
     - 0.00
     - 0.52
   * - ff_hot
     - 66.36
     - 96.7
     - 7.386
     - 0.07
     - 1.29
   * - fs_hot
     - 66.46
     - 96.2
     - 7.405
     - 0.15
     - 1.32

All five corners meet the 62 dB budget, the lowest gain being 62.73 dB at sf_cold.
Each window holds the VCM of its corner, with at least 228 mV to the nearer edge
(sf_cold, upper edge). At tt, ss_cold and sf_cold the lowest VCM is the start of the
sweep (0 V), so the window reaches VSS there.

The branch currents at the operating point (the VCM of the corner, OUT held at 0.83 V)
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
     - 635
     - 317
     - 318
     - 82.2
     - 1352
   * - ss_cold
     - 410
     - 205
     - 205
     - 55.5
     - 876
   * - sf_cold
     - 408
     - 204
     - 204
     - 55.6
     - 873
   * - ff_hot
     - 922
     - 461
     - 462
     - 116.6
     - 1962
   * - fs_hot
     - 925
     - 463
     - 463
     - 116.6
     - 1967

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
     - 1.279
     - 0.774
     - 0.775
     - 0.996
     - 0.830
   * - ss_cold
     - 1.331
     - 0.762
     - 0.762
     - 0.721
     - 0.830
   * - sf_cold
     - 1.358
     - 0.717
     - 0.717
     - 0.674
     - 0.830
   * - ff_hot
     - 1.250
     - 0.807
     - 0.808
     - 1.235
     - 0.830
   * - fs_hot
     - 1.223
     - 0.854
     - 0.854
     - 1.277
     - 0.830

The tail has the least headroom at the cold corners, where its source-drain voltage is
0.289 V (ss_cold) and 0.262 V (sf_cold), against 0.521 V at tt. Its current there is
7.6% (ss_cold) and 8.1% (sf_cold) below eight times the reference, against 3.5% at tt
and 0.9 to 1.2% at the hot corners. The unity-gain frequency is well below
gm/(2 pi C_L) = 441 kHz at tt, so a pole inside the OTA core lies below it (see
section 6).

4. Hand check at tt
-------------------

The open-loop gain is estimated from the tt operating point as gm1 / (gds6 + gds8).
gm1 is the summed gm of the twelve units of M2. The output resistance of each stack is
built from the bottom unit up with the cascode formula
R_k = R_(k-1) + r_o,k + (gm_k + gmbs_k) r_o,k R_(k-1), where R_1 = r_o,1 and
r_o = 1/gds, using the unit values printed by the bench. The output conductance of M6
and of M8 is the sum over its two parallel stacks. Only the top unit of each stack is
saturated, and the units below it work in the linear region, where they degenerate the
top unit's source.

.. list-table::
   :header-rows: 1
   :widths: 50 25

   * - Quantity
     - Value at tt
   * - gm1, summed over the M2 units
     - 5.545 uS
   * - gds6 of the M6 stacks
     - 2.136 nS
   * - gds8 of the M8 stacks
     - 1.125 nS
   * - Hand-check gain
     - 1701 (64.61 dB)
   * - Simulated A_OL at 1 Hz
     - 1695 (64.58 dB)

The hand check lies 0.03 dB above the simulation at tt and 0.01 to 0.05 dB above it at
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
     - 4.763
     - 4.784
     - 1363
     - 451
     - 172
     - 105
   * - ss_cold
     - 4.741
     - 4.763
     - 1314
     - 438
     - 171
     - 107
   * - sf_cold
     - 4.758
     - 4.780
     - 1315
     - 439
     - 171
     - 108
   * - ff_hot
     - 4.505
     - 4.523
     - 1331
     - 437
     - 163
     - 96
   * - fs_hot
     - 4.493
     - 4.511
     - 1331
     - 436
     - 163
     - 96

The highest figure is 4.763 uVrms at tt, against the 5.36 uVrms left for the core.
``inoise_total`` lies 0.40 to 0.46% above the runner's integral. The density at 1 Hz is
12.2 to 13.9 times the density at 1 kHz, and flicker noise carries 77 to 81% of the
output power.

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
     - 65.1
     - 6.5
     - 13.4
     - 11.1
     - 0.3
     - 3.5
     - < 0.1
     - < 0.1
     - 82.6
   * - ss_cold
     - 60.5
     - 6.0
     - 16.8
     - 12.4
     - 0.4
     - 4.0
     - < 0.1
     - < 0.1
     - 77.9
   * - sf_cold
     - 60.0
     - 6.0
     - 16.8
     - 12.6
     - 0.4
     - 4.1
     - < 0.1
     - < 0.1
     - 77.7
   * - ff_hot
     - 68.9
     - 7.4
     - 11.0
     - 9.5
     - 0.2
     - 2.9
     - < 0.1
     - < 0.1
     - 86.0
   * - fs_hot
     - 69.2
     - 7.3
     - 11.0
     - 9.4
     - 0.2
     - 2.8
     - < 0.1
     - < 0.1
     - 86.0

The pair holds 77.7% to 86.0% of the flicker power, the least at the cold corners. The
NMOS mirror is the second contributor, with 20.4% to 29.4% of the output power, the
most at the cold corners. The tail and bias carry less than 0.03%, because their noise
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
     - 4.22
     - 78.7
     - -11.3
     - 14.9
     - 12.5
   * - ss_cold
     - 3.34
     - 82.2
     - -13.6
     - 14.3
     - 12.3
   * - sf_cold
     - 3.33
     - 82.6
     - -14.2
     - 14.6
     - 12.6
   * - ff_hot
     - 5.53
     - 74.7
     - -11.9
     - 16.0
     - 13.1
   * - fs_hot
     - 5.52
     - 74.3
     - -11.4
     - 15.7
     - 12.9

At the block's loop gain the phase margin is 74.3 to 82.6 degrees. The core is not
stable as a unity-gain follower, where its phase margin is negative at every corner
(-14.2 to -11.3 degrees), so it must only be used at a closed-loop gain well above 1.

The unity-gain frequency is far below gm1/(2 pi C_L) because of the poles of the mirror
nodes X1, X2 and Y. Each node is loaded by the gates of two roles (32 units of 4/20 um
on X1 and on X2, about 17.3 pF, and 24 units of 8/20 um on Y, 16.5 to 23.3 pF), and is
driven only by the small-signal conductance of its diode stacks. The conductance
is solved from the unit gm, gmbs and gds printed by the bench, with every gate of the
stack on its top drain. The capacitance is the sum of ``cgg`` over the units whose gates
sit on the node. The signal reaches OUT on two paths, directly through X2 and M6, and
through X1, M5, Y and M8. The hand estimate at tt is listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 25

   * - Quantity
     - Value at tt
   * - Conductance of the M3 diode stacks
     - 2.560 uS
   * - Gate capacitance on X1 (M3 and M5)
     - 17.23 pF
   * - Pole of X1 (and of X2)
     - 23.7 kHz
   * - Conductance of the M7 diode stacks
     - 1.974 uS
   * - Gate capacitance on Y (M7 and M8)
     - 20.72 pF
   * - Pole of Y
     - 15.2 kHz
   * - 45 degrees of excess phase, hand model of both paths
     - 12.5 kHz
   * - 45 degrees of excess phase, simulated
     - 14.9 kHz

The lowest non-dominant pole is therefore the pole of Y, at 14.3 to 18.5 kHz over the
corners, on the path through X1 and M5. The poles of the NMOS mirror nodes follow at
22.0 to 25.3 kHz, and the direct path through X2 sees only the pole of X2. The hand
estimate lies 14% to 18% below the simulation. The sum of ``cgg`` counts the whole gate capacitance of each unit, although
the inner nodes of the diode stacks follow the gate in part, so it probably overstates
the load. Above the mirror poles the gain falls at 40 dB a decade, and the unity-gain
frequency lands near the geometric mean of 441 kHz and the simulated 14.9 kHz, which
is 81 kHz against the simulated 81.1 kHz at tt.
