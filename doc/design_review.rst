.. ========================================================================
.. design_review.rst  findings on the bioamp plan and where they stand
.. ========================================================================

Design review of bioamp
=======================

The plan of bioamp (cesta-noise architecture) has a design review of its first version
and one of each of three later changes. "Design review of the bioamp plan" holds the first
review with its findings DR1 to DR9, and its later sections hold DR10 to DR18 ("Review
of the change after the OTA core"), DR19 to DR24 ("Review of the sg13g2 change") and
DR25 to DR29 ("Review of the input common-mode window"). Five cases found by a second
reading of the plan and the specification after the OTA core landed are entered here as
R2-1 to R2-5. The tables record, for each finding, the failing case, the fix taken in the
project or the reason for none, and the test or run that covers it. A finding whose part
is not built yet says so and names its row in ``signoff/pending``.

On sky130 every size of the block comes from ``cesta-noise size --kit sky130`` (method
in "Sizer of bioamp on sky130", section 2): the OTA core, its bias cell, C1 and C2, the
pseudo-resistors, the VCM generator and its filter, the level shifter with the low-pass
of the DC feedback, and the RST elements. The sizer writes ``design/sky130/sizes.toml``
and ``design/sky130/fit.toml``. The sizer and the fit alternate until no size moves by
more than 1%. The run of ``make size KIT=sky130`` that made the present sizes took four
rounds, whose largest moves were 300%, 518%, 1.40% and 0.020%, and no round returned to
an earlier design. The targets of that run keep a margin of 10% on the specification's
rows. They are the following:

* at most 2.7 uA for the whole block, the DC path's copies of the reference current
  included,
* at most 5.4 uVrms of the block's input noise, the pseudo-resistors' noise included,
* f_high of at least 2.2 kHz and a gain of 40 ± 0.7 dB,
* an A_OL of at least 62.5 dB, the plan's 62 dB plus 0.5 dB for the predicted A_OL's
  error against the open-loop bench,
* at least 60% of the flicker power in the input pair, and at least 6.6 uVrms for a
  quarter-area pair,
* CMRR and PSRR at 50 Hz of at least 66 dB,
* f_low of at most 1.7 Hz, a VCM filter corner of at most 1 Hz and at most 0.3 dB of
  peaking in the slow loop,
* OUT resting inside its band at every corner with at least 0.06 V of swing margin,
* an RST element of 0.5 to 3 GOhm that injects at most 1.7 fC and, held off at ff_hot,
  conducts at most 0.1 of the pseudo-resistor's conductance.

Every target is met except PSRR, which is 62.33 dB at sf_cold, under the target of 66 dB
but above the specification's row of 60 dB (finding DR12). The search ranks PSRR after
the other targets. The worst predictions of the other targets are 2.66 uA of current
(ff_hot, TC case), 5.317 uVrms of noise (sf_cold, TC case), an f_high of 2385 Hz
(ss_cold, TC case), a gain of 39.90 dB (sf_cold), 66.37 dB of CMRR (ff_hot) and a swing
margin of 0.088 V (fs_hot, TC case).

A figure called predicted below is the sizer's, from ``design/sky130/sizes.toml``. The
sizer predicts each figure at the five corners with the bias cell's current at that
corner, and at the cold and hot corners also with the bias resistor scaled by its tc1
and tc2 (the TC cases). The sized core is rebuilt from ``sizes.toml`` in CI (netlist and
layout).

The whole block is drawn in xschem (``circuits/sky130/bioamp.sch``, with the
sub-schematics bias_cell, vcm_generator, level_shifter, rst_element and pseudo_resistor
around the OTA core ``bioamp_ota``). It is benched at schematic level by the testbenches
``circuits/sky130/bioamp_tb_{op,ac,noise,psrr,cmrr,settle,supply_step,swing,tc}.sch``,
which ``signoff/bioamp_sky130.toml`` runs. The tc bench is a command bench
(``cesta_noise.tcbench``) that scales every res_xhigh_po body of the cell's netlist by
the kit model's tc1 and tc2 at the corner before it runs the deck. In the sign-off run of
this release every binding row and every project row passes on the schematic at every
corner and in the Monte Carlo. The whole block is laid out (*bioamp on SKY130:
datasheet*, section 7), and drc, lvs and pex pass for ``bioamp`` and ``bioamp_ota``. The
spec item stays open for two reasons. On the extracted netlist ngspice finds no
operating point at tt and the cold corners, because the drawn junctions give each
pseudo-resistor ten times less conductance than the schematic's junctions without area
(finding X1 below), and the agreement rows (``bioamp_sky130:spec:noise_model`` and
``bioamp_sky130:spec:noise_model_schematic``) wait for their bench, which is not built
yet.

Findings of the first review
----------------------------

The first table holds DR1 to DR9 with their severity as the review gave it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - DR1
     - high
     - No budget held the open-loop gain. With A_OL = 57.8 dB and C_in = 3.4 pF the
       closed-loop gain falls to 38.8 dB at tt and 37.5 dB at sf_cold.
     - The sizer predicts the closed-loop gain with the loop gain and holds it at
       40 ± 0.7 dB, and it holds A_OL at 62.5 dB or more, the plan's budget of 62 dB
       plus 0.5 dB for the predicted A_OL's error against the open-loop bench. The output
       devices are long series stacks (NMOS mirror nfet_01v8 two parallel stacks of
       8 × 4/20 um in series, PMOS mirror pfet_01v8_lvt two parallel stacks of
       6 × 8/20 um in series), and OUT rests at 0.741 to 0.924 V over the corners so that
       both stay saturated. C1 = 107 and C2 = 1 units of a 10 × 10 um cap_mim_m3_1 (about
       22.0 pF and 0.206 pF at tt) put the predicted gain at 39.90 to 40.12 dB over the
       corners. The predicted A_OL is 62.90 dB (sf_cold) to 66.43 dB (fs_hot).
     - Covered on the schematic. The ac bench of the whole block gives 39.89 dB
       (sf_cold) to 40.17 dB (fs_hot), and the tc bench 39.85 to 40.18 dB with the
       scaled resistor. ``tests/test_block_hand.py`` holds the block's gain at tt within
       1% of (C1/C2)/(1 + 1/(A_OL·β)). ``tests/test_sizer_ngspice.py`` compares the
       predicted A_OL with the open-loop bench (``make ota-bench KIT=sky130`` on the
       rebuilt core) within 10% at every corner. In the bench run of the previous sizes
       (the same core devices at a reference current of 82.2 nA at tt) the core gave
       62.73 dB (sf_cold) to 66.46 dB (fs_hot), and the prediction lay 0.06 to 0.30 dB
       above it. The same file holds the predicted closed-loop gain at tt (40.02 dB)
       within 0.15 dB of one ngspice run of the sized core with ideal C1 and C2, and at
       least 0.3 dB under the 40.59 dB that C1/C2 alone would give.
       ``tests/test_ota_bench.py`` holds the bench's A_OL against the hand check
       gm1/(gds6 + gds8) at tt. Still open are the extracted items, which wait for the
       layout (``bioamp_sky130:spec:gain``, ``bioamp_sky130:spec:gain_tc``).
   * - DR2
     - high
     - With the non-inverting C2 returned to VCM, which follows VDD, PSRR at 50 Hz is
       38.4 dB.
     - C2 of the non-inverting side returns to VSS, and VCM is filtered to VSS by a
       pseudo-resistor and 5 unit MiM capacitors (corner 0.022 to 0.037 Hz). The sizer
       predicts PSRR at 50 Hz through every path, and its figure misses the target
       (finding DR12). The feedback network and the VCM generator are drawn in the
       block's schematic.
     - Covered on the schematic. The psrr bench of the whole block gives 62.1 dB
       (sf_cold) to 66.2 dB, above the row's 60 dB. Still open are the extracted item
       and the layout (``bioamp_sky130:spec:psrr``, ``cesta:block:bioamp_sky130``).
   * - DR3
     - high
     - Small NMOS mirrors gave 18.8 uVrms, plain L = 20 um mirrors 6.8 uVrms, and a
       quarter-area pair was not caught.
     - The mirrors are series stacks, whose flicker current falls as 1/L². With an input
       pair of pfet_01v8 12 × 10/4 um a side, the predicted core noise is at most
       5.30 uVrms (sf_cold, TC case), referred to the input by \|NG(f)/A_dm(f)\|² at
       each frequency. With the pseudo-resistors the block's noise is at most
       5.317 uVrms (finding DR10). At least 72.8% of the flicker power is in the pair, and
       a quarter-area pair predicts 7.71 uVrms for the block.
     - Partly. The noise bench of the whole block gives 4.91 to 5.17 uVrms (worst at tt)
       on the schematic, and the tc bench at most 5.46 uVrms (sf_cold).
       ``tests/test_sizer_ngspice.py`` compares the predicted input noise of the OTA
       core with the open-loop bench within 10% at every corner. In the bench run of the
       previous sizes (the same core devices at 82.2 nA at tt) the prediction lay within
       3.1% of the bench, which gave 4.49 to 4.76 uVrms. The bench's shares per device
       group are in "bioamp_ota on SKY130: open-loop characterisation", section 5, where
       the pair holds 77.7 to 86.0% of the flicker power, and ``tests/test_ota_bench.py``
       asserts the 60% pair share in the bench at tt. Still open are the extracted item,
       the agreement groups and the pair_area_quarter fault
       (``bioamp_sky130:spec:noise``, ``bioamp_sky130:spec:noise_model``,
       ``cesta:fault:pair_area_quarter``).
   * - DR4
     - high
     - One K and gamma per device kind cannot fit the kit (sky130 nfet alpha = 0.84,
       pfet gamma 0.55 to 0.94).
     - K, alpha and gamma are fitted per device role and corner at the sized operating
       point, with the bias cell's current at that corner (``cesta-noise fit``,
       ``design/<kit>/fit.toml``, method in "Fitted noise constants on sky130 and
       sg13g2", section 1). The fit also records each role's gate capacitance and the
       mirrors' output conductance. On sky130 the fit and the sizer alternate until no
       size moves by more than 1%. The NMOS mirror stack fits alpha = 0.84 and the pair
       alpha = 1.00.
     - ``tests/test_fit.py`` (the residual limit of 5%, garbled ngspice output, a second
       simulation of the sky130 bias device at twice the area within 10%, and second
       figures of the pair's gate capacitance and the NMOS mirror's output conductance
       at tt), and the ``[[rebuilt]]`` item of sign-off, which holds each committed
       ``fit.toml`` against a fresh fit. ``tests/test_sizer.py`` fails an alternation
       that has not settled after ten rounds. The alternation on sg13g2 waits for its
       sizer (``cesta:sizer:sg13g2``).
   * - DR5
     - high
     - The drop_four_ktr patch never ran, because the agreement bench imported the
       package from the original tree, and resistor groups fell below the 5% threshold.
     - The package is never installed for the checks. Every command sets
       ``PYTHONPATH=src`` and runs the copy's own sources. 4kTR, 4kT/R and the MOS
       channel noise 4kT·gamma·gm all go through one thermal kernel
       (``cesta_noise.sources.thermal_current``).
     - Partly. ``tests/test_noise_models.py`` and the ngspice RC cross-check in
       ``tests/test_noise_ngspice.py`` would catch a lost factor of 4 within 1%. The
       drop_four_ktr fault and the agreement bench are not built yet
       (``cesta:fault:drop_four_ktr``, ``bioamp_sky130:spec:noise_model``).
   * - DR6
     - high
     - With the default gmin of 1e-12 S the simulator, not the pseudo-resistor channel
       (5.9e-18 S), sets the feedback resistance.
     - gmin = 1e-20 S is stated in ``[spice]`` of both sign-off configurations
       (``signoff/bioamp_sky130.toml``, ``signoff/bioamp_sg13g2.toml``), far below the
       channel conductance, and every ngspice run of the project reads the options from
       there.
     - Partly. The OTA bench and the fit run with these options. The agreement bench at
       1 Hz will model gmin as a noiseless conductance
       (``bioamp_sky130:spec:noise_model``).
   * - DR7
     - high
     - The sg13_lv_pmos gate current of a flicker-sized pair (41 to 161 pA) shifts the
       OTA inputs, raises f_low and adds 39 uVrms of shot noise.
     - The first sg13g2 sizes ("bioamp_ota on SG13G2: first sizes") use 10 um wide
       units at a low Vsg, and the fit records the gate current of every role at every
       corner, with the pair's gate current against Vsg ("Fitted noise constants on
       sky130 and sg13g2", section 3). The specified device stays. The sizer must
       still model the gate current, its shot noise and the pseudo-resistor drop.
     - Partly. The gate current is in ``design/sg13g2/fit.toml``. The sizer and the
       sg13g2 benches will cover the rest (``cesta:sizer:sg13g2``,
       ``bioamp_sg13g2:spec:*`` rows).
   * - DR8
     - high
     - The constant-gm current on sg13g2 is 1.9 to 2.0 times its tt value at ff_hot.
     - At most 1.5 uA at tt on sg13g2 and 1.8 uA on sky130. The sky130 bias cell is a
       constant-gm cell (NMOS ratio 8 of 4/8 um units, res_xhigh_po_0p35 of 123.56 um)
       with a start-up of a weak PMOS stack (4 × 0.42/20 um, gate on VBN) and two small
       NMOS. Its reference current is 79.0 nA at tt, 53.3 to 53.4 nA cold and 112.0 to
       112.1 nA hot in ngspice, and 45.1 to 45.2 nA cold and 128.7 nA hot with the
       resistor scaled by tc1 and tc2. The tail (8 × 8/8 um) is eight times the bias
       diode. The predicted current of the whole block, with the DC path's copies of the
       reference current, is 1.61 uA at tt and at most 2.66 uA (ff_hot, TC case).
     - Partly. On sky130 the op bench of the whole block gives 1.00 to 2.31 uA (1.57 uA
       at tt), the same when the operating point starts from the bias cell's
       zero-current state (start_up row), and the tc bench 0.84 to 2.65 uA with the
       scaled resistor. ``tests/test_sizer_ngspice.py`` compares the predicted OTA core
       current with the open-loop bench within 10% at every corner. In the bench run of
       the previous sizes (the same core devices at 82.2 nA at tt) the prediction lay
       within 8.2% of the bench, the widest gap at the cold corners, where the tail
       gives less than eight times the reference. ``tests/test_biascell.py`` runs the
       bias cell at every corner. Still open are the extracted items, which wait for the
       layout (``bioamp_sky130:spec:supply_current``, ``bioamp_sky130:spec:start_up``,
       ``bioamp_sky130:spec:supply_current_tc``), and the sg13g2 sizer
       (``cesta:sizer:sg13g2``).
   * - DR9
     - medium
     - ngspice keeps res_xhigh_po flat over temperature, so the simulated bias spread
       understates silicon.
     - The sizer predicts the current, gain, f_high and noise at the cold and hot
       corners also with the bias resistor scaled by the tc1 and tc2 of the kit's model
       file. The model gives tc1 = −1.47e-3 − 5e-7·rs per kelvin, which is
       −2.47e-3/K at the nominal 2000 Ohm/sq (−2.62e-3 at res high, −2.32e-3 at res
       low), not the −1.47e-3/K that the plan quotes. The sizer uses the model's figure
       (a factor of 1.182 at −40 °C with res high and 0.871 at 85 °C with res low). The
       flat model is a listed miss while the kit stays as it is.
     - Partly. ``tests/test_kit_resistor.py`` simulates res_xhigh_po_0p35 at -40, 27 and
       85 C (368.6 kOhm at each) and fails against tc1 and tc2, listed as
       ``cesta:miss:xhigh_po_flat_tc``. That test still takes tc1 = −1.47e-3/K, listed
       as ``cesta:miss:xhigh_po_tc1``. ``tests/test_biascell.py`` holds the factor read
       from the model at ss_cold and ff_hot. The tc bench of the whole block
       (``cesta_noise.tcbench``) scales every res_xhigh_po body by the model's tc1 and
       tc2 at the corner, and its rows pass on the schematic at the cold and hot corners
       (finding R2-4). ``tests/test_tcbench.py`` holds the scaling and compares the
       scaled resistor's current with one ngspice run. Still open are the extracted TC
       items, which wait for the layout (``bioamp_sky130:spec:supply_current_tc`` and
       the other ``_tc`` rows).

Cases of the second review
--------------------------

The second table holds the five cases of the second review, each with the shortest run
that was made for it and where it stands.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - ID
     - Case
     - Run and finding
     - Where it stands
   * - R2-1
     - After power-up or an overload the pseudo-resistors may take hours to settle OUT
       and the OTA inputs, and no bench shows it.
     - A series pair of diode-connected pfet_01v8 (W/L = 1/1 um) at tt with gmin =
       1e-20 S gave 1.4e-13 S at 1 mV and 10 mV, so C2 = 170 fF settles in about 1.2 s
       and C1 + C2 in about 2.4 minutes. The channel conductance of 5.9e-18 S of the plan
       gives 8 hours. The case holds for the sizes that the plan names.
     - Covered on the schematic. The fast-settle RST elements and the plain RST switches
       are drawn (findings DR13 and DR14). The settle bench (``bioamp_tb_settle``) ramps
       VDD with every node discharged and holds RST high for 150 ms, and it does the
       same after a 50 mV overload. At every corner OUT never leaves its 10 mV band
       after RST falls (0 ms against the row's 10 ms), and 20 ms later it lies 1.4 to
       2.9 mV from its rest. From power-up the inverting input charges through the
       weak-inversion element, whose current saturates, so RST must stay high far
       longer than the plan's milliseconds (*bioamp on SKY130: datasheet*, section 3).
       This is listed as ``cesta:miss:rst_duration``. ``tests/test_bench_measures.py``
       holds the settling measure on known waveforms. Still open are the extracted
       items, which wait for the layout (``bioamp_sky130:spec:settle_power_up``,
       ``bioamp_sky130:spec:settle_overload``).
   * - R2-2
     - The noise bench divides by the peak gain, so a high f_low hides input-referred
       noise (3.6 instead of 39 uVrms at f_low = 165 Hz).
     - The arithmetic of the case was repeated: the integral of 1.52e-9/(f^2 + 165^2)
       from 1 Hz to 1 kHz is 3.6 uVrms, against 36.8 uVrms for 1.52e-9/f^2 (the case
       quotes 39 uVrms). The case holds.
     - Covered on the schematic. The OTA core bench divides the output density by the
       gain at each frequency before it integrates, and the sizer refers the core noise
       by \|NG(f)/A_dm(f)\|². ``tests/test_amplifier.py`` holds that referral against a
       hand calculation at f_low = 50 Hz, which gives 26 times the peak-gain figure at
       10 Hz.
       The noise bench of the whole block (``bioamp_tb_noise``) integrates ngspice's
       input-referred density, which is the output density divided by the gain at each
       frequency, from 1 Hz to 1 kHz, and gives 4.91 to 5.17 uVrms.
       ``tests/test_bench_measures.py`` holds that integration against 4kTR of a series
       resistor within 1%. Still open is the extracted item, which waits for the layout
       (``bioamp_sky130:spec:noise``).
   * - R2-3
     - A supply drop within the allowed range turns the input pair off for seconds,
       because VCM follows VDD.
     - Not simulated, because the VCM generator was not drawn then. The sizer computes
       the input common-mode window of every corner with the tail saturated at 1.62 V.
     - Covered on the schematic. VCM is made from the bias current and does not move
       with VDD (finding DR26), and the VCM generator is drawn. The op bench gives VCM
       0.3742 V at tt against the predicted 0.3743 V. The supply-step bench
       (``bioamp_tb_supply_step``) steps VDD from 1.98 to 1.62 V at every corner, and OUT
       comes within 10 mV + ΔVDD/10 of its new rest in 0.032 to 0.038 ms (finding DR12).
       Still open is the extracted item, which waits for the layout
       (``bioamp_sky130:spec:supply_step``).
   * - R2-4
     - The flat resistor model is corrected for the current limit only, not for
       bandwidth, noise and gain at the cold corners.
     - The flat model was reproduced (finding DR9).
     - Covered on the schematic. The sizer predicts the current, gain, f_high and noise
       at the cold and hot corners also with the bias resistor scaled by tc1 and tc2
       (finding DR9). The tc bench (``cesta_noise.tcbench``) scales every res_xhigh_po
       body of the block's netlist by the kit model's tc1 and tc2 at the corner and runs
       the block at ss_cold, sf_cold, ff_hot and fs_hot. Its rows give 0.84 to 2.65 uA,
       39.85 to 40.18 dB, an f_high of at least 2699 Hz (sf_cold) and at most
       5.46 uVrms (sf_cold), all inside their rows' limits.
       ``tests/test_tcbench.py`` holds the resistor scaling and compares the scaled
       resistor's current with one ngspice run. Still open are the extracted items,
       which wait for the layout (``bioamp_sky130:spec:supply_current_tc``,
       ``bioamp_sky130:spec:gain_tc``, ``bioamp_sky130:spec:bandwidth_tc``,
       ``bioamp_sky130:spec:noise_tc``). The flat model itself stays a listed miss
       (``cesta:miss:xhigh_po_flat_tc``).
   * - R2-5
     - OUT rests at VCM on sky130, so ordinary ECG signals clip and no bench measures
       the swing.
     - The landed OTA core was run with OUT held at 0.40, 0.60 and 0.85 V and VCM
       0.4 V. Its open-loop gain was 59.3, 66.8 and 67.2 dB at tt and 63.8, 66.2 and
       66.2 dB at sf_cold, so an OUT resting at VCM also fails the gain budget at tt.
     - Fixed, and covered on the schematic. The level shifter is sized so that OUT
       rests inside each corner's predicted band (finding DR11). The swing bench of the
       whole block (``bioamp_tb_swing``, a 10 Hz differential sine of 5 mV peak) gives
       0.24% THD at ss_cold, 0.27% at tt, 0.35% at sf_cold, 0.52% at ff_hot and 0.64% at
       fs_hot, under the row's 1%. Still open is the extracted item, which waits for the
       layout (``bioamp_sky130:spec:swing``).

Findings after the OTA core
---------------------------

The third table holds DR10 to DR18 of "Review of the change after the OTA core", whose
cases were worked through the landed core in a closed loop and through the changed plan.
The failing cases restate the review's figures, which belong to the landed core. The
other two columns describe the present sizes.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - DR10
     - high
     - Referred by \|A_dm(f)\|², each pseudo-resistor adds (2/π)·kT·C2·f_low/C1² per
       side. At 85 °C with C2 = 170 fF, C1 = 17 pF and f_low = 5 Hz the two sides give
       4.3 uVrms, which brings the block to 6.09 uVrms with the core's 4.32 uVrms.
     - The sizer computes each pseudo-resistor's noise by the formula per side, with
       f_low = g0/(2π·C2) and g0 from the pseudo-resistor's own ngspice run at each
       corner (1.42e-13 S at tt, 1.52e-13 S at ff_hot and 2.07e-13 S at fs_hot), which
       puts f_low at 0.109 to 0.183 Hz. The pseudo-resistor is two diode-connected
       pfet_01v8 of 1/1 um back to back. Both sides give 0.43 to 0.75 uVrms, 0.7 to 2.5%
       of the block's noise power. The sizer holds the block's noise, pseudo-resistors
       included, at its target of 5.4 uVrms, and the worst case is 5.317 uVrms
       (sf_cold, TC case) against the specification's 6.0 uVrms. The block's ac bench
       gives a lower f_low than the sizer (finding DR17).
     - Partly. ``tests/test_pseudoresistor.py`` holds the formula within 10% of one
       ngspice .noise run at tt of a capacitive-feedback stage around an ideal op-amp,
       with a linear resistor of 1/g0 across C2
       (``test_bench_with_a_resistor_meets_the_formula``). The same file shows that
       ngspice gives the element itself almost no noise, because BSIM4 gives the
       junctions that set g0 no noise source. The element's current noise at 10 Hz is
       under a millionth of 4kT·g0, and the stage with the element gives under 1% of the
       formula, so the formula alone carries this noise. The noise bench of the whole
       block gives 4.92 uVrms at ff_hot and 4.91 to 5.17 uVrms over the corners, and the
       tc bench at most 5.46 uVrms (sf_cold), under the row's 6.0 uVrms. For the reason
       above these figures hold almost none of the pseudo-resistors' own noise. Still
       open is the extracted item, which waits for the layout
       (``bioamp_sky130:spec:noise``).
   * - DR11
     - high
     - An NMOS follower as level shifter rests OUT at 0.925 V at ss and 0.775 V at ff,
       against about 0.80 V cold and 0.88 V hot for a 5 mV input under 1% THD. THD was
       4.0% at ss_cold and 3.3% at ff_hot.
     - The level shifter is an nfet_01v8_lvt source follower of 16/8 um with its bulk on
       its source, followed by 197.45 um of res_xhigh_po_0p35 fed by a sink that copies
       the bias cell's NMOS (one 4/8 um unit), so OUT rests at VCM + V_gs + I·R. The
       sizer models each corner's rest band as vov_n + 0.5 V to
       VDD − vov_p − 2·U_T − 0.5 V, with vov = 2·Id/gm of the mirror stacks. The 2·U_T
       was calibrated against rest-band transient runs, because without it an earlier
       core's high edge lay 0.03 to 0.07 V above the measured 1% edge. The sizer requires
       at least 0.06 V of swing margin (least 0.088 V at fs_hot, TC case) and centres
       the resistor in the range of lengths that every corner's band allows. The
       predicted rests and bands are in the table at the end of this section.
     - Covered on the schematic. The swing bench of the whole block
       (``bioamp_tb_swing``), with the sized shifter and DC path, gives 0.27% THD at tt,
       0.24% at ss_cold, 0.35% at sf_cold, 0.52% at ff_hot and 0.64% at fs_hot for a
       5 mV peak tone at 10 Hz, under the row's 1%. ``tests/test_bench_measures.py``
       holds the bench's THD measure against a known harmonic.
       ``tests/test_sizer_dc_ngspice.py`` holds the sized shifter's rest of OUT within
       10 mV of ngspice and inside the predicted band at every corner. The rest-band
       transient (``cesta_noise.restband``) runs the sized core in a closed loop with the
       same tone, ideal C1 and C2, linear DC resistors and an ideal shift. In one run of
       it with the previous sizes (the same core devices at 82.2 nA at tt), the predicted
       rests gave 0.28% THD at tt, 0.22% at ss_cold, 0.29% at sf_cold, 0.50% at ff_hot
       and 0.36% at fs_hot. The predicted low edges gave 1.11 to 1.19% and the predicted
       high edges 0.62 to 0.66%, so both measured 1% edges lie a little above the
       predicted ones. ``tests/test_block_ngspice.py`` holds the rest at fs_hot under
       1%, and the band's upper edge there with a level 0.04 V inside it under 1% and a
       level 0.06 V outside it over 1%, where the run above gave 0.38% at 0.933 V and
       1.57% at 1.033 V. ``tests/test_restband.py`` holds the band that the transient
       picks at ss_cold, over 1% at 0.62 and 0.94 V and under it at 0.80 V. Still open
       are the extracted item, which waits for the layout (``bioamp_sky130:spec:swing``),
       and the optimistic low edge of the band (``cesta:miss:rest_band_low_edge``).
   * - DR12
     - medium
     - After a VDD step from 1.98 to 1.62 V at ss_cold, OUT was still 17.9 mV from its
       new rest 10 ms later with 65.8 dB of PSRR. A limit of 10 mV would need 71 dB.
     - VCM is referred to VSS and does not move with VDD (finding DR26). From the bias
       cell's current change for a 50 mV step of VDD the sizer predicts more than 180 dB
       of PSRR through the VCM path. Through the mirror path it predicts 62.3 dB
       (sf_cold) to 65.7 dB (fs_hot), above the specification's 60 dB but under the
       target of 66 dB. This is the sizing run's one miss, listed as
       ``cesta:miss:psrr_target``, and the search ranks PSRR after the other targets.
     - Covered on the schematic. The supply-step bench (``bioamp_tb_supply_step``) steps
       VDD from 1.98 to 1.62 V at every corner. OUT comes within 10 mV + ΔVDD/10 of its
       new rest in 0.032 to 0.038 ms after a peak excursion of 82 to 100 mV, and 30 ms
       after the step it lies 2.4 to 7.4 mV from that rest. The psrr bench gives 62.1 dB
       (sf_cold) to 66.2 dB, 0.2 dB under the prediction at sf_cold, and meets the row's
       60 dB. ``tests/test_bench_measures.py`` holds the settling measure on known
       waveforms. Still open are the extracted items, which wait for the layout
       (``bioamp_sky130:spec:supply_step``, ``bioamp_sky130:spec:psrr``), and the
       sizer's target (``cesta:miss:psrr_target``).
   * - DR13
     - high
     - A 1 GOhm RST switch gated from VDD-level logic needs about 80 mm of nfet_01v8
       (5 kOhm a square) and injects about 170 pC. A fast-settle resistance of 0.1 GOhm
       raised the gain peak from 97 to 251 at ff_hot.
     - The fast-settle element is a weak-inversion nfet_01v8 of 0.42/8 um whose gate is
       switched by RST. Its gate is biased from a replica of 256 repeated units, fed by
       a PMOS string of 8 × 1/8 um pfet_01v8 in series, gated by VBP. The earlier NMOS
       copy could not source current into the replica. The string's narrow units carry
       0.0616 of I_ref at tt, 3.9 times the drawn 1/64, so the sizer measures that share
       at every corner in its own ngspice run (``sizer.copy_deck``) and chooses the
       replica count for it. The element, its replica and the RST switches have their
       bulk on VCM in an isolated p-well (finding DR14). A second element, the same
       device on the same gate, spans the four low-pass pseudo-resistors, because the
       low-pass node otherwise settles with τ = C2/(4·g) ≈ 0.36 s even with RST high.
       The NMOS deviates from the plan's weak-inversion PMOS, because in an earlier probe
       a PMOS element fed from the same current did not reach 0.5 GOhm at ss_cold. The
       element's ngspice runs at every corner predict 1.04 to 1.63 GOhm (U_T/I_F gives
       1.15 to 1.57 GOhm by hand) and an injected charge of −0.45 to −0.63 fC against
       the limit of 1.7 fC. Held off, the element conducts at most 1.1e-15 S at ff_hot,
       0.74% of the pseudo-resistor's. That conductance is sensed at B, the channel
       only. The element's junction to the p-well (about 2.5e-13 S to VCM at ff_hot)
       goes to an AC ground and does not act across the pseudo-resistor.
     - Covered on the schematic. The settle bench (``bioamp_tb_settle``) holds RST high
       for 150 ms after power-up and after a 50 mV overload. When RST falls OUT never
       leaves its 10 mV band at any corner, and 20 ms later it lies 1.4 to 2.9 mV from
       its rest. ``tests/test_sizer_dc_ngspice.py`` holds the sized element's resistance
       at ss_cold and ff_hot within 15% of U_T/I_F and against the sized figure, and its
       injected charge at both corners against the sized figure and the limit.
       ``tests/test_netlist_parts.py`` holds both elements, the replica and the switches
       with their bulk on VCM in the block's netlist. Still open are the extracted items,
       which wait for the layout (``bioamp_sky130:spec:settle_power_up``,
       ``bioamp_sky130:spec:settle_overload``). From power-up RST must stay high longer
       than the plan's milliseconds (``cesta:miss:rst_duration``, finding R2-1).
   * - DR14
     - medium
     - The non-inverting input lies outside the loop. After a 5 ms RST pulse it sat at
       0.069 V instead of 0.3 V while OUT passed (0.8096 V against 0.81 V), and it
       drifts for days.
     - The two plain switches, which short the non-inverting input (OTAP) and the VCM
       filter node (VCMF) to VCM, are nfet_01v8 of 0.42/0.5 um gated by the RST
       element's gate (the replica's gate, about 0.64 V at tt), not by RST. They open in
       weak inversion and leave almost no charge. A charge on OTAP reaches OUT times 1 +
       C1/C2 = 108. In settle-bench probes at tt run outside the repository, with 0.42/8
       um switches gated by RST OUT stepped 185 mV when RST fell, and with 0.42/0.15 um
       switches it still stepped 70 mV, because the element's gate, falling, pulls VCM
       (its p-well) down while the switches are still on. The switches, like the
       elements, have their bulk on VCM in an isolated p-well. An nfet junction to VSS
       leaks about 1e-14 A (the kit's junction saturation current, flat in bias and
       temperature, (``tests/test_kit_junction.py`` at tt, ss_cold and ff_hot)), more
       than a pseudo-resistor of 1.4e-13 S carries, and with the switches' bulk at VSS
       an operating point of an earlier draft, run outside the repository, put OTAP 0.32
       V and VCMF 0.27 V below VCM at tt. With the bulk on VCM the junctions sit at zero
       bias.
     - Covered on the schematic. The settle bench's figure ``input_offset_mv``, the
       larger distance of the two OTA inputs from VCM when RST falls, is 0.04 to
       0.45 mV (worst at ss_cold) against the row's 10 mV, and OUT lies 1.4 to 2.9 mV
       from its rest 20 ms after RST falls. ``tests/test_netlist_parts.py`` holds the
       switches with their bulk on VCM. Still open is the extracted item, which waits
       for the layout (``bioamp_sky130:spec:input_offset``).
   * - DR15
     - high
     - At half the tt bias current, which the plan allowed at ss_cold, f_high was
       1.99 kHz at ss_cold and 1.97 kHz at sf_cold.
     - The sizer predicts f_high at the bias cell's current at each corner, also in the
       TC cases, against its target of 2.2 kHz. The least is 2385 Hz at ss_cold in the
       TC case, where the reference current is 45.1 nA against 79.0 nA at tt.
     - Covered on the schematic. The ac bench of the whole block gives f_high of 3253 Hz
       (sf_cold) to 6055 Hz, and the tc bench at least 2699 Hz (sf_cold) with the scaled
       resistor, so the sizer's figure lies under the bench at every corner.
       ``tests/test_block_hand.py`` holds the block's f_high at tt within 0.8 to 1.4
       times β·gm1/(2π·C_L,eff), and ``tests/test_bench_measures.py`` holds the bench's
       AC edges on a known band-pass. ``tests/test_sizer_ngspice.py`` compares the
       predicted UGF with the open-loop bench within 10% at every corner, at the flat
       resistor's current. In the bench run of the previous sizes (the same core devices
       at 82.2 nA at tt) the prediction lay within 5.2% of the bench, which gave
       70.2 kHz (ss_cold) to 96.7 kHz (ff_hot). Still open are the extracted items,
       which wait for the layout (``bioamp_sky130:spec:bandwidth``,
       ``bioamp_sky130:spec:bandwidth_tc``).
   * - DR16
     - critical
     - The first sg13g2 sizes draw 9 to 37 pA of gate current, while a pseudo-resistor
       holds f_low = 1 Hz at C2 = 200 fF only below about 40 fA. The loop did not close,
       and with a noiseless DC path gate shot noise alone gave 33.8 uVrms at tt.
     - None yet. The sizer has not sized sg13g2, and no sg13g2 block, DC element or
       servo exists. The pair's gate current at every corner is in
       ``design/sg13g2/fit.toml``.
     - Not covered yet (``cesta:sizer:sg13g2``, ``cesta:block:bioamp_sg13g2``,
       ``bioamp_sg13g2:spec:*`` rows).
   * - DR17
     - medium
     - In the sky130 models flat drain-junction leakage, not the channel, sets the
       pseudo-resistance (1.4e-13 S at tt, 1.5e-13 S at ff_hot). f_low is then 0.1 to
       0.17 Hz at every corner, and the rise of leakage at 85 °C never shows.
     - None in the design. The sizer takes g0 from the pseudo-resistor's own ngspice run,
       which gives the flat junction leakage, and its f_low (0.109 to 0.183 Hz) inherits
       the model's flatness. The flat junction is listed as
       ``cesta:miss:pseudo_resistor_junction``. The block's ac bench gives f_low of 0.044
       to 0.093 Hz, under the sizer's figure, because the four low-pass elements in
       series with the inverting element and the RST junctions are not in the sizer's
       model (``cesta:miss:f_low_model``).
     - Partly. "Pseudo-resistor conductance study on sky130" sweeps the conductance of
       every pseudo-resistor of the block from 1e-13 to 1e-10 S at ff_hot (section 2).
       The noise row is lost at 5.11e-12 S, 34 times the kit's 1.5e-13 S, the stretch
       row of f_low at 1.58e-12 S and CMRR with a 10% spread at 2.05e-11 S. In the
       closed loop the study finds f_low ≈ (4/5)·g/(2π·C2_eff) (section 3), and
       ``tests/test_prstudy.py`` holds the simulated f_low at 1e-11 S to that relation
       within 10%. ``tests/test_pseudoresistor.py`` holds g0 at tt and ff_hot against
       1.4e-13 and 1.5e-13 S, and the junction part of g0 at every corner against the
       kit's junction of zero area. Still open are the model misses, because the study
       bounds the flat leakage but does not replace it
       (``cesta:miss:pseudo_resistor_junction``, ``cesta:miss:f_low_model``).
   * - DR18
     - high
     - With the non-inverting C2 at VSS, CMRR is about C_T/ΔC. 20 fF more on one OTA
       input gave 59.1 dB at ff_hot.
     - The sizer predicts CMRR at 50 Hz as C_T/ΔC (ΔC = 10 fF), combined in quadrature
       with the pseudo-resistor term (f/(f_low·spread))·C_T/C2 at a spread of 10%. The
       prediction is 66.4 dB at the hot corners to 68.5 dB at the cold ones. The plan's
       term "f_low/50 Hz times its spread" leaves out the factor C_T/C2 (about 41 dB),
       which the closed-loop ngspice bench (``src/cesta_noise/blockbench.py``) and the
       derivation found. The OTA core's layout routes INP and INN as exact images of
       each other, and the pair counts are kept to multiples of four for that reason. The
       whole block's layout puts C2P and C2N between dummies in the middle column of the
       capacitor array, with the same neighbours, and runs each OTA input in the channel
       between two VSS tracks. The extracted difference of the two inputs' capacitance is
       0.73 fF, held at 10 fF or less by ``tests/test_layout_inputcap.py``.
     - Partly. The cmrr bench of the whole block gives 89.3 to 93.1 dB without mismatch.
       Its Monte Carlo gives at least 86.5 dB over the specification's corners (ss_cold,
       sample 24) and at least 87.4 dB at fs_hot (sample 5), against 60 dB. The kit
       varies the pair's Cgg only through the threshold, because its tox mismatch lines
       are commented out, and over six tt samples (operating points of six tt samples of
       the cmrr bench's Monte Carlo, run outside the repository) the two sides' pair Cgg
       differed by −0.74 to +1.10 fF, far less than the 10 fF of ΔC that the sizer
       takes. ``tests/test_block_ngspice.py`` runs the closed loop at fs_hot with the
       sized core, C1 and C2 of kit MiM units, the sized pseudo-resistors and an ideal
       low-passed shift. In one run of the cases of that file with the previous sizes
       the sized VCM (0.452 V) gave 65.9 dB and VCM = 0.30 V gave 65.4 dB, against the
       predicted 66.4 dB, and the test holds both within 2 dB. ΔC alone gave 65.9 dB and
       a doubled ΔC 59.8 dB, 6.1 dB less. A spread of 10·g0 without ΔC gave 69.0 dB
       against 70.0 dB by (f/(f_low·spread))·C_T/C2. Without mismatch the bench gave
       93.9 dB at the sized VCM and 90.0 dB at 0.30 V, the OTA's own rejection, far
       above the prediction. The layout build refuses INN and INP routes that are not
       images of each other (``tests/test_layout_checks.py``). Still open are the whole
       block's layout, the test of the extracted ΔC of the C1 and C2 arrays and the cmrr
       Monte Carlo on the extracted netlist (``cesta:block:bioamp_sky130``,
       ``bioamp_sky130:spec:cmrr``, ``bioamp_sky130:spec:cmrr_mc_fs_hot``).

The predictions of the DC path at the five corners with the flat bias resistor are the
following (``design/sky130/sizes.toml`` of the four-round run of ``make size
KIT=sky130``). The TC cases give the same figures except the rest band, whose edges move
with the reference current.

.. list-table::
   :header-rows: 1
   :widths: 10 8 8 14 8 10 10 8 8 10

   * - Corner
     - VCM (V)
     - OUT rest (V)
     - Rest band (V)
     - f_low (Hz)
     - Low-pass corner (Hz)
     - Pseudo-resistor noise (uVrms)
     - CMRR (dB)
     - PSRR (dB)
     - RST element (GOhm)
   * - tt
     - 0.374
     - 0.830
     - 0.748 to 0.927
     - 0.109
     - 2.62
     - 0.49
     - 67.5
     - 64.0
     - 1.30
   * - ss_cold
     - 0.291
     - 0.784
     - 0.674 to 0.857
     - 0.124
     - 2.88
     - 0.43
     - 68.5
     - 62.5
     - 1.63
   * - sf_cold
     - 0.291
     - 0.741
     - 0.673 to 0.863
     - 0.123
     - 2.88
     - 0.43
     - 68.5
     - 62.3
     - 1.60
   * - ff_hot
     - 0.451
     - 0.879
     - 0.832 to 0.993
     - 0.134
     - 3.31
     - 0.64
     - 66.4
     - 65.6
     - 1.04
   * - fs_hot
     - 0.451
     - 0.924
     - 0.835 to 0.979
     - 0.183
     - 4.49
     - 0.75
     - 66.4
     - 65.7
     - 1.05

The block's ac bench gives a lower f_low than these predictions, 0.044 to 0.093 Hz
(finding DR17), and its op bench gives VCM 0.3742 V at tt.

Findings on the sg13g2 change
-----------------------------

The fourth table holds DR19 to DR24 of "Review of the sg13g2 change", whose cases were
worked with single-device ngspice probes of the IHP models and with arithmetic. No part
of the sg13g2 block is built yet, so none of them is covered.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - DR19
     - critical
     - A DC element that carries I_g adds about 2q·I_g of its own, which at ff_hot
       (67 pA) is 6.96, 5.22 and 2.61 uV for C1 = 150, 200 and 400 pF, bringing pair,
       gates and elements to 11.7, 9.2 and 5.73 uV. At 400 pF only 1.8 uV is left for
       the rest, and the budget's pseudo-resistor formula gives 0.39 uV for an element
       that really adds 2.6 uV.
     - None yet. The sizer has not sized sg13g2 and does not model the element's noise.
     - Not covered yet (``cesta:sizer:sg13g2``, ``bioamp_sg13g2:spec:noise``).
   * - DR20
     - serious
     - C2 loads OUT by C2·(1−β), 5.77 pF at C1 = 400 pF against 2.19 pF at 20 pF, so
       f_high ≥ 2 kHz at sf_cold needs gm1 ≥ 7.8 uS (0.19 uA a side, 0.76 uA for the
       OTA). The constant-gm current with rhigh grows 3.4 times, and the OTA alone then
       draws 2.56 uA at ff_hot.
     - None yet for sg13g2. The sizer's f_high model already includes the load
       C2·(1−β) (``tests/test_amplifier.py``), but the sizer has not sized sg13g2, and
       the C1 ceiling and the choice of bias resistor are not written.
     - Not covered yet (``cesta:sizer:sg13g2``, ``bioamp_sg13g2:spec:bandwidth``,
       ``bioamp_sg13g2:spec:supply_current``).
   * - DR21
     - serious
     - An RST switch that holds the non-inverting input at VCM leaves its servo without
       an error, so after RST that input settles through the element in 0.23 s (ff_hot)
       to 1.1 s (ss_cold). The inverting fast-settle element of 0.5 to 3 GOhm with
       C2 = 3.81 pF gives 14 to 84 Hz, so recovery from a rail needs 7 to 45 ms of RST.
     - None yet. No sg13g2 servo, DC element or RST path is built.
     - Not covered yet (``cesta:block:bioamp_sg13g2``).
   * - DR22
     - serious
     - The element already integrates (g_e = I_g/(n·U_T), 0.37 nS at ss_cold to 1.74 nS
       at ff_hot), so an integrating servo leaves no phase margin, and a one-pole servo
       set at ss_cold peaks by 2.0 dB near f_low at ff_hot. The ac bench reads the peak
       as gain, 41.5 to 41.9 dB for a midband of 39.5 to 39.9 dB.
     - None yet. The servos are not designed.
     - Not covered yet (``cesta:sizer:sg13g2``, ``bioamp_sg13g2:spec:gain``).
   * - DR23
     - serious
     - By the plan's own table the 20 pF and the 150 to 200 pF attempts fail before
       they run, and no bound on C1 was written, so the out-of-reach route rests on one
       design. If the noise row stays unmet, pair_area_quarter fails spec:noise with and
       without its patch and tests nothing on sg13g2.
     - None yet. No sg13g2 attempt, ceiling analysis or fault entry exists.
     - Not covered yet (``bioamp_sg13g2:spec:noise``, ``cesta:fault:pair_area_quarter``,
       ``cesta:sizer:sg13g2``).
   * - DR24
     - serious
     - A thick-oxide gate cannot sense the non-inverting input at VCM = 0.5 V, because
       at ss and −40 °C a thick-oxide PMOS needs 0.61 to 0.66 V of Vsg at 20 nA, which
       puts its source above 1.08 V. An NMOS of 50/1 um carries only 64 pA at
       Vgs = 0.4 V.
     - None yet. The sense device is not chosen.
     - Not covered yet (``cesta:block:bioamp_sg13g2``,
       ``bioamp_sg13g2:spec:supply_current``).

Findings on the input common-mode window
----------------------------------------

The fifth table holds DR25 to DR29 of "Review of the input common-mode window", whose
cases were worked through the landed sky130 core in a closed loop at the bias cell's
current spread. The failing cases restate the review's figures for the landed core.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - DR25
     - serious
     - A replica VCM (V_X − Vsg + c) sits 0.074 V lower at sf_cold than at ss_cold, and
       OUT's rest follows it, while the cold band under 1% THD at 1.62 V is only about
       0.73 to 0.835 V. With c = 0.32 OUT rests at 0.771 V at ss_cold (0.50% THD) and
       0.635 V at sf_cold (4.83%).
     - VCM is referred to VSS. The VCM generator copies the reference current with one
       unit of the bias PMOS (8/8 um, copy ratio 1.0) into 589.72 um of
       res_xhigh_po_0p35, which also carries the RST replica's feed. A copy of another
       width does not scale in weak inversion in the sky130 models. At 82 nA on an
       8/8 um diode a copy of W = 1 um carried 3.6 times its drawn share and one of
       W = 4 um 1.27 times, while a unit of the same width carried 1.026 at tt. The sizer
       measures the copy and the feed at every corner (``sizer.copy_deck``), and
       together they carry 1.0895 of I_ref at tt. VCM is then 5.202 times the bias
       resistor's voltage n·U_T·ln(8), the middle of the range of ratios (3.41 to 7.00)
       that fits every corner's window. A pseudo-resistor and 5 unit MiM capacitors
       filter it to VSS (corner 0.022 to 0.037 Hz). VCM is 0.2907 V at ss_cold,
       0.2908 V at sf_cold, 0.3743 V at tt and 0.4514 to 0.4515 V at the hot corners,
       and the cold rests of OUT lie inside their predicted bands (table at the end of
       "Findings after the OTA core").
     - Covered on the schematic. The op bench gives VCM 0.3742 V at tt. The swing bench
       of the whole block gives 0.24% THD at ss_cold and 0.35% at sf_cold, under the
       row's 1% (finding DR11). With the previous sizes the rest-band transient with
       ideal C1, C2 and shift gave 0.22% at the ss_cold rest and 0.29% at the sf_cold
       rest, and ``tests/test_restband.py`` holds its band at ss_cold. Still open are the
       extracted item and the layout (``bioamp_sky130:spec:swing``,
       ``cesta:block:bioamp_sky130``).
   * - DR26
     - serious
     - A VCM at the window's middle moves by ΔVDD/2, 0.18 V for a step from 1.98 to
       1.62 V, and the non-inverting input follows only through its pseudo-resistor
       (about 124 s). OUT then stays about 0.18 V from its rest for minutes, against
       46 mV allowed after 10 ms.
     - VCM never follows VDD, because it is the bias current through a resistor, filtered
       to VSS (finding DR25). The sizer predicts more than 180 dB of PSRR through the VCM
       path (finding DR12), and the window's upper edge is computed at the lowest VDD
       (1.62 V) as a margin. The VCM generator is drawn in the block's schematic.
     - Covered on the schematic. The supply-step bench (``bioamp_tb_supply_step``) steps
       VDD from 1.98 to 1.62 V at every corner. OUT comes within 10 mV + ΔVDD/10 (46 mV)
       of its new rest in 0.032 to 0.038 ms, and 30 ms after the step it lies 2.4 to
       7.4 mV from that rest (finding DR12). Still open is the extracted item, which
       waits for the layout (``bioamp_sky130:spec:supply_step``).
   * - DR27
     - serious
     - The window was found with an ideal 0.25 uA bias. At the bias cell's hot current
       (0.42 uA at fs_hot) the mirror diode rises from 0.910 to 1.027 V, and VCM = 0.30 V
       then gives 36.3 dB of CMRR, 37.90 dB of gain and 51.9 dB of PSRR, against
       66.3 dB of CMRR at 0.40 V.
     - The sizer computes each corner's window at the bias cell's current, with the flat
       and with the TC-scaled resistor. The lower edge keeps 0.2 V of source-drain
       voltage on the pair above the NMOS mirror diode, and the upper edge keeps the tail
       saturated at 1.62 V. The windows run from 0.070 to 0.548 V at tt, −0.148 to
       0.421 V at sf_cold and 0.280 to 0.653 V at fs_hot. With the present sizes a VCM
       that is constant over temperature would fit every window between 0.295 and
       0.421 V, so the earlier finding that no fixed level fits no longer holds. The
       sizer still keeps the VSS-referred level that follows the bias resistor's voltage,
       as the plan asks, and it lies inside every corner's window.
     - Covered on the schematic at the sized VCM. The benches of the whole block give
       39.89 to 40.17 dB of gain, 89.3 to 93.1 dB of CMRR without mismatch and 62.1 to
       66.2 dB of PSRR over the corners. They run at the sized VCM, not at the window's
       edges. ``tests/test_sizer_ngspice.py`` runs the open-loop bench at the sizer's VCM
       at every corner. In the bench run of the previous sizes each corner's window at
       62 dB held its VCM, at least 0.23 V from the nearer edge (sf_cold, upper edge).
       ``tests/test_block_ngspice.py`` also runs the closed loop at fs_hot with
       VCM = 0.30 V, which lies inside this core's window there. In one run of the cases
       of that file with the previous sizes it gave 65.4 dB of CMRR with the mismatch
       and 90.0 dB without it, against the predicted 66.4 dB, and the test holds the
       first within 2 dB of the prediction and the second at least 20 dB above it. Still
       open are the extracted items, which wait for the layout
       (``bioamp_sky130:spec:gain``, ``bioamp_sky130:spec:cmrr_corners``,
       ``bioamp_sky130:spec:psrr``).
   * - DR28
     - serious
     - Where the pair's source-drain voltage is small, mismatch costs 7 to 8 dB of CMRR
       (30 seeds at fs_hot with MOS mismatch only gave at least 53.4 dB at 0.098 V and
       68.6 dB at 0.148 V). The specification's Monte Carlo corners leave fs_hot out.
     - The sizer's lower window edge keeps 0.2 V of source-drain voltage on the pair
       above the NMOS mirror diode at each corner, more than the 0.15 V that the review
       asks for. The project adds its own Monte Carlo CMRR row of 30 samples at fs_hot,
       where the window is narrowest.
     - Covered on the schematic. The cmrr bench's Monte Carlo gives at least 87.4 dB at
       fs_hot (sample 5) and at least 86.5 dB over the specification's corners (ss_cold,
       sample 24), against 60 dB. The kit's mismatch leaves out the tox lines, so the
       pair's Cgg varies only through the threshold (finding DR18). Still open are the
       extracted items and the layout (``bioamp_sky130:spec:cmrr_mc_fs_hot``,
       ``bioamp_sky130:spec:cmrr``, ``cesta:block:bioamp_sky130``).
   * - DR29
     - serious
     - The inverting pseudo-resistor carries the follower's copy of OUT's 0.5 V swing,
       and its exponential conduction distorts it. A real nfet 4/4 follower gave 1.55 to
       3.07% THD at fs_hot and 1.00 to 1.03% at ff_hot, and with an ideal shift the
       pseudo-resistor gave 3.80% where a linear 7e12 Ohm gave 0.75%.
     - The DC feedback takes a low-passed copy of OUT. The shifter's output goes through
       4 pseudo-resistors in parallel into a MiM capacitor of 4 × 4 um, whose corner of
       2.6 to 4.5 Hz lies 23 to 25 times above f_low. Of OUT's 0.5 V swing at 10 Hz,
       0.13 to 0.20 V then reaches the inverting pseudo-resistor. The sizer computes the
       slow loop's peaking from the high-pass s/(s + ω_low/(1 + s/ω_lp)), at most
       0.288 dB against its target of 0.3 dB at every corner.
     - Covered on the schematic. The swing bench of the whole block, with the sized
       level shifter, low-pass and pseudo-resistors, gives 0.64% THD at fs_hot and 0.52%
       at ff_hot, under the row's 1%, where the failing case gave 1.55 to 3.07% and 1.00
       to 1.03%. ``tests/test_bench_measures.py`` holds the bench's THD measure against
       a known harmonic, and ``tests/test_sizer_dc.py`` holds the sizer's peaking against
       the closed form of the squared magnitude. The rest-band transient of
       ``tests/test_block_ngspice.py`` uses linear DC resistors and an ideal shift, so it
       cannot show the pseudo-resistor's own distortion. Still open are the extracted
       item and the layout (``bioamp_sky130:spec:swing``,
       ``cesta:block:bioamp_sky130``).

Findings of the layout
----------------------

The sixth table holds the findings that the layout of the whole block brought, entered
here as X1 to X4. Their figures come from the full sign-off run of this release on the
extracted block (``signoff run signoff/bioamp_sky130.toml``) and from decks run outside
the repository, each named where it is used.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - X1
     - high
     - On the extracted block ngspice finds no operating point at tt, ss_cold and
       sf_cold. Newton, gmin stepping and source stepping fail, and the transient
       fallback ends after 10 us in a state with OUT near VSS (op bench at tt: −13.6 uA
       and −6.5 mV). The schematic's transistors have no diffusion areas, and BSIM4 then
       floors each junction's saturation current at 1e-14 A, which gave every
       pseudo-resistor 1.42e-13 S at tt. With the drawn areas (0.29 um² a terminal) a
       pseudo-resistor conducts 1.32e-14 S at tt, and the OTA's series-string nodes are
       reported singular at the cold corners. The schematic netlist with the generator's
       areas on every transistor (ad = as = 0.29·W, pd = ps = 2·(W + 0.29)) fails the same
       way at tt and ss_cold (the op bench's deck, run outside the repository), so the
       cause lies in the design and not in the extraction.
     - None in this release. A transient from power-up with RST high for 150 ms, run
       outside the repository on the extracted netlist, holds OTAP within 0.1 mV of VCM
       and OUT at 0.831 to 0.836 V for 2 s at tt, and OUT at 0.789 to 0.792 V for 10 s at
       ss_cold, so the block settles in time, and the failure lies in finding its
       operating point. KLU converges at tt and the hot corners but refuses .noise.
       gmin from 1e-18 to 1e-13, itl1, noopiter, srcsteps, pivtol, rshunt, nodesets on
       the high-impedance nets and a transient operating point of up to 20 s each fail
       at one corner or more, or pull the nodes by the shunt. The fix is a design one:
       the netlister must give every transistor its drawn areas, as the kit's xschem
       symbols do, the sizer must take the pseudo-resistor's conductance from them, and
       the DC path needs a conductance that dominates the junctions of the RST devices.
     - ``cesta:miss:extracted_op``; the extracted rows in ``signoff/pending``.
       ``tests/test_kit_junction.py`` holds the two conductances of a pseudo-resistor
       (1.32e-14 S drawn, 1.42e-13 S without areas) within 10% at tt. The hot corners
       converge: 2.31 uA, 40.20 dB, f_high 5230 Hz and 5.02 uVrms at ff_hot, but swing
       misses its row there (4.65% THD).
   * - X2
     - low
     - Magic extracts about 10.6 fF of met3-to-met4 overlap under the top plate of every
       MiM unit, in parallel with the unit.
     - None. C1 and C2 units carry the same overlap, so C1/C2 moves by about 0.4%.
     - Datasheet section 7.3.
   * - X3
     - low
     - The whole block measures 218,962 um² against the stretch row's 40,000 um².
     - None. The capacitor array (52,979 um²) and the OTA core (44,498 um²) alone exceed
       the row, and the lower row of blocks is wider than the array above it.
     - ``cesta:miss:area_stretch``.
   * - X4
     - low
     - sf_cold, extracted: RST released 150 ms after a 20 ms VDD ramp began; OUT rests
       high and a 5 mV input clips.
     - Datasheet section 3: 150 ms after VDD settles.
     - None; the settle bench ramps VDD in 10 us.
