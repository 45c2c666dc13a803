.. ========================================================================
.. sizer.rst  the sizer of the bioamp core and its predictions
.. ========================================================================

Sizer of the bioamp core on sky130
==================================

``cesta-noise size --kit sky130`` (``make size KIT=sky130``) picks the sizes of the OTA
core, the constant-gm bias cell and C1 and C2 from the locked specification and the
fitted constants of ``design/sky130/fit.toml``. It writes ``design/sky130/sizes.toml``,
with its predictions at every corner, and the ``fit.toml`` of the sizes that it chose.
The DC path, VCM generator, level shifter and RST elements are sized by a later release.
The sizer sizes sky130 only, and ``--kit sg13g2`` is refused.

1. Targets
----------

Each binding row of the specification gets a margin of 10%. The pseudo-resistors keep
2.5 uVrms of the block's noise, so the core keeps the rest in power. The targets are
listed below.

.. list-table::
   :header-rows: 1

   * - Target
     - Value
     - From
   * - Current, with one reference current kept for the DC path
     - at most 2.7 uA
     - supply_current, 3 uA
   * - Input noise of the core, 1 Hz to 1 kHz
     - at most 4.786 uVrms
     - noise, 6 uVrms, less 2.5 uVrms in power
   * - f_high
     - at least 2.2 kHz
     - bandwidth, 2 kHz
   * - Closed-loop gain
     - 40 ± 0.7 dB
     - gain, 39 to 41 dB
   * - Share of the flicker power in the input pair
     - at least 60%
     - noise budget
   * - Noise with the pair's W·L divided by four
     - at least 6.6 uVrms
     - the pair_area_quarter fault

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
     - 2·S_vg,pair + (4·S_id,n + 2·S_id,p)/gm1², with S_id = 4kT·γ·gm + gm²·K/(Cox·W·L·f^α)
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
     - 2·I_ref (bias cell) + 2·I_tail (tail and both mirror branches) + start-up current,
       plus one I_ref for the DC path

The noise is integrated from 1 Hz to 1 kHz. f_low is taken at 1.7 Hz, the largest value
that the pseudo-resistors' noise budget allows at ff_hot, until the pseudo-resistors are
sized. The sizer also prints the noise with the pair's channel noise taken as 2q·I_D a
device (``noise_core_shot_uvrms``), the weak-inversion value. This is a sensitivity, not
a target.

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

2.5 Search and alternation
~~~~~~~~~~~~~~~~~~~~~~~~~~

Each round puts the reference current at the current target's bound for each tail ratio
(2, 3, 4, 6 or 8 tail units to one bias unit). It then tries every input pair of 4, 8,
12 or 16 units a side, 10 to 25 um wide and 4 um long, every NMOS mirror stack of 4 to 16
units of 4/20 um, and every PMOS mirror stack of 3, 6 or 12 units of 8/20 um. Pair counts
are multiples of four, the only arrays whose INP and INN routing is an exact image of
each other. The design that meets every target with the least device area is chosen,
and C1 is then set between 90 and 120 units so that the spread of the gain sits in the
middle of its window. The sizes are fitted again, and the rounds stop when no size moves
by more than 1%. A run that does not settle in ten rounds fails. The starting point is
fixed, so two runs give byte-identical files.

3. Sizes
--------

The run of ``make size KIT=sky130`` settled in two rounds (the second moved no size by
more than 0.93%) and chose the sizes below.

.. list-table::
   :header-rows: 1

   * - Part
     - Size
   * - Input pair (pfet_01v8)
     - 16 × 10/4 um a side
   * - NMOS mirrors (nfet_01v8)
     - 10 × 4/20 um in series
   * - PMOS mirror (pfet_01v8_lvt)
     - 3 × 8/20 um in series
   * - Tail and bias (pfet_01v8)
     - 8 × 8/8 um and 1 × 8/8 um
   * - Bias cell
     - NMOS 1 and 8 × 4/8 um, res_xhigh_po_0p35 of 116.15 um, reference current 84.2 nA at tt
   * - C1 and C2 (cap_mim_m3_1)
     - 106 and 1 units of 10 × 10 um
   * - VCM
     - 6.668 times the bias resistor's voltage

4. Predictions
--------------

The predictions of the same run are listed below for every case. The currents include
the share kept for the DC path.

.. list-table::
   :header-rows: 1

   * - Case
     - I_ref (nA)
     - Current (uA)
     - Gain (dB)
     - f_high (Hz)
     - Noise (uVrms)
     - Pair flicker share
     - Window (V)
     - VCM (V)
   * - tt
     - 84.2
     - 1.624
     - 39.98
     - 3690
     - 4.529
     - 0.795
     - 0.237 to 0.561
     - 0.481
   * - ss_cold
     - 56.9
     - 1.084
     - 39.87
     - 2973
     - 4.481
     - 0.743
     - 0.041 to 0.458
     - 0.374
   * - ss_cold_tc
     - 48.2
     - 0.917
     - 39.87
     - 2516
     - 4.759
     - 0.710
     - 0.027 to 0.474
     - 0.374
   * - sf_cold
     - 56.9
     - 1.083
     - 39.86
     - 2974
     - 4.492
     - 0.741
     - −0.032 to 0.431
     - 0.374
   * - sf_cold_tc
     - 48.2
     - 0.917
     - 39.86
     - 2517
     - 4.772
     - 0.707
     - −0.045 to 0.446
     - 0.374
   * - ff_hot
     - 119.5
     - 2.342
     - 40.06
     - 4848
     - 4.321
     - 0.835
     - 0.432 to 0.639
     - 0.580
   * - ff_hot_tc
     - 137.2
     - 2.680
     - 40.06
     - 5569
     - 4.163
     - 0.854
     - 0.463 to 0.621
     - 0.580
   * - fs_hot
     - 119.4
     - 2.334
     - 40.06
     - 4846
     - 4.314
     - 0.837
     - 0.508 to 0.666
     - 0.580
   * - fs_hot_tc
     - 137.2
     - 2.672
     - 40.06
     - 5567
     - 4.158
     - 0.855
     - 0.539 to 0.648
     - 0.580

With the pair's W·L divided by four the worst case gives 6.72 uVrms. With the pair's
channel noise at 2q·I_D the worst case gives 5.35 uVrms (sf_cold_tc). Every target is
met.

5. Predictions against ngspice
------------------------------

The open-loop bench (``make ota-bench KIT=sky130``, ``build/sky130/ota_bench``) was run
on the sized core, with each corner's bias current and VCM from ``sizes.toml``. The
table below sets the sizer's figures against it. ``tests/test_sizer_ngspice.py`` runs
the same comparison in CI and fails beyond 10% on each figure.

.. list-table::
   :header-rows: 1

   * - Corner
     - A_OL (dB) predicted / simulated
     - UGF (kHz)
     - Input noise of the OTA (uVrms)
     - Current of the core (uA)
   * - tt
     - 65.30 / 65.15
     - 100.2 / 101.1
     - 4.148 / 4.210
     - 1.431 / 1.376
   * - ss_cold
     - 63.64 / 63.33
     - 91.7 / 90.1
     - 4.130 / 4.267
     - 0.967 / 0.892
   * - sf_cold
     - 63.44 / 63.11
     - 92.9 / 90.9
     - 4.139 / 4.288
     - 0.968 / 0.887
   * - ff_hot
     - 66.92 / 66.83
     - 115.1 / 117.4
     - 3.913 / 3.939
     - 2.031 / 1.997
   * - fs_hot
     - 67.03 / 66.91
     - 113.8 / 116.0
     - 3.907 / 3.925
     - 2.030 / 2.002

The current is the widest gap (8.4% at ss_cold and 9.0% at sf_cold), because the tail
gives about 8% less than eight times the reference at the cold corners, where its
source-drain voltage is small. The sizer takes the tail at its exact ratio. The closed-loop gain
with the loop gain was held against one ngspice run of the sized core at tt with ideal
C1 and C2 of the predicted values and a level-shifted DC feedback
(``tests/test_sizer_ngspice.py``): 39.98 dB predicted against 39.97 dB simulated, where
C1/C2 alone would give 40.51 dB.

6. Run time
-----------

``make bench-size KIT=sky130`` timed one sizing run against one run of the open-loop
bench at tt on the same machine (8 cores, ``JOBS=4``): 51.5 s for the sizer in 2 rounds
against 25.6 s for the bench, a ratio of 2.01.

7. Limits of the model
----------------------

The following are known and stated where they matter.

- f_low is the pseudo-resistors' budget value (1.7 Hz), not a sized one.
- The bias cell's current and its start-up are taken from its own deck. The whole
  block's schematic, with the bias cell drawn in xschem, is a later release.
- No VCM constant over temperature fits every window (row ``cesta:case:vcm_fixed_level``
  of ``signoff/pending``). The open-loop bench's own window is a looser rule (the gain
  budget with OUT held), and its five windows share 0.38 to 0.55 V in the run above.
- The tail's shortfall at the cold corners is not modelled (section 5).
- The resistor's tc1 is read from the kit's model card, −2.47e-3/K at the nominal sheet
  resistance, not the −1.47e-3/K quoted elsewhere in the project (row
  ``cesta:miss:xhigh_po_tc1``).
