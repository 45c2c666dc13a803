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
349 kHz at tt, so a pole inside the OTA core lies below it. The phase margin was not
measured.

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
