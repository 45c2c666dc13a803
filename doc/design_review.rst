.. ========================================================================
.. design_review.rst  findings on the bioamp plan and where they stand
.. ========================================================================

Design review of bioamp
=======================

The plan of bioamp (cesta-noise architecture) was reviewed once before design work, and
again after each of three changes. "Design review of the bioamp plan" holds the first
review with its findings DR1 to DR9, and its later sections hold DR10 to DR18 ("Review
of the change after the OTA core"), DR19 to DR24 ("Review of the sg13g2 change") and
DR25 to DR29 ("Review of the input common-mode window"). Five cases found by a second
reading of the plan and the specification after the OTA core landed are entered here as
R2-1 to R2-5. The tables record, for each finding, the failing case, the fix taken in the
project or the reason for none, and the test or run that covers it. A finding whose part
is not built yet says so and names its row in ``signoff/pending``.

On sky130 the OTA core, its bias cell, C1 and C2 are sized by ``cesta-noise size --kit
sky130`` (method in ``doc/sizer.rst``), which writes ``design/sky130/sizes.toml`` and
``design/sky130/fit.toml``. The sizer and the fit alternate until no size moves by more
than 1%, which took two rounds. Its targets keep a margin of 10% on the specification's
rows, and the last two come from the noise budget of the plan. They are the following:

* at most 2.7 uA of supply current, with one reference current kept free for the DC path,
* at most 4.786 uVrms of core noise (√(5.4² − 2.5²), which leaves 2.5 uVrms of the
  block's 5.4 uVrms to the pseudo-resistors),
* f_high of at least 2.2 kHz and a gain of 40 ± 0.7 dB,
* at least 60% of the flicker power in the input pair, and at least 6.6 uVrms for a
  quarter-area pair.

A figure called predicted below is the sizer's, from ``design/sky130/sizes.toml``. The
sizer predicts each figure at the five corners with the bias cell's current at that
corner, and at the cold and hot corners also with the bias resistor scaled by its tc1
and tc2 (the TC cases). The sized core is rebuilt from ``sizes.toml`` in CI (netlist and
layout), and sign-off's drc, lvs and pex pass for ``bioamp_ota``.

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
     - A_OL of at least 62 dB at every corner is a budget of the OTA core, and the sizer
       predicts the closed-loop gain with the loop gain. The output devices are long
       series stacks (NMOS mirror nfet_01v8 10 × 4/20 um, PMOS mirror pfet_01v8_lvt
       3 × 8/20 um), and OUT rests at 0.85 V so that both stay saturated. C1 = 106 and
       C2 = 1 units of a 10 × 10 um cap_mim_m3_1 (about 21.9 pF and 0.206 pF at typical)
       put the predicted gain at 39.86 to 40.06 dB over the corners, with A_OL of 63.4 to
       67.0 dB.
     - Partly. ``tests/test_sizer_ngspice.py`` holds the predicted A_OL within 10% of
       the open-loop bench (``make ota-bench KIT=sky130`` on the sized core) at every
       corner. The same file holds the predicted closed-loop gain at tt, 39.98 dB,
       against 39.97 dB in one ngspice run, where C1/C2 alone would give 40.51 dB.
       ``tests/test_ota_bench.py`` holds the bench's A_OL against the hand check
       gm1/(gds6 + gds8) at tt. The ac bench of the whole block is not built yet
       (``bioamp_sky130:spec:gain``).
   * - DR2
     - high
     - With the non-inverting C2 returned to VCM, which follows VDD, PSRR at 50 Hz is
       38.4 dB.
     - C2 of the non-inverting side returns to VSS and VCM is filtered to VSS below
       1 Hz. Neither the feedback network nor the VCM generator is drawn yet.
     - Not covered yet. The psrr bench of the whole block will cover it
       (``bioamp_sky130:spec:psrr``, ``cesta:block:bioamp_sky130``).
   * - DR3
     - high
     - Small NMOS mirrors gave 18.8 uVrms, plain L = 20 um mirrors 6.8 uVrms, and a
       quarter-area pair was not caught.
     - The mirrors are series stacks, whose flicker current falls as 1/L². With an input
       pair of pfet_01v8 16 × 10/4 um a side, the predicted core noise is at most
       4.772 uVrms (sf_cold, TC case), referred to the input by \|NG(f)/A_dm(f)\|² at
       each frequency. At least 70.7% of the flicker power is in the pair, and a
       quarter-area pair predicts 6.72 uVrms.
     - Partly. ``tests/test_sizer_ngspice.py`` holds the predicted input noise of the OTA
       core within 10% of the open-loop bench at every corner. The bench's shares per
       device group are in ``doc/bioamp_ota_sky130.rst``, and
       ``tests/test_ota_bench.py`` asserts the 60% pair share in the bench at tt. The
       noise bench of the whole block, the agreement groups and the pair_area_quarter
       fault are not built yet (``bioamp_sky130:spec:noise``,
       ``cesta:fault:pair_area_quarter``).
   * - DR4
     - high
     - One K and gamma per device kind cannot fit the kit (sky130 nfet alpha = 0.84,
       pfet gamma 0.55 to 0.94).
     - K, alpha and gamma are fitted per device role and corner at the sized operating
       point, with the bias cell's current at that corner (``cesta-noise fit``,
       ``design/<kit>/fit.toml``, method in ``doc/fit.rst``). The fit also records each
       role's gate capacitance and the mirrors' output conductance. On sky130 the fit and
       the sizer alternate until no size moves by more than 1%. The NMOS mirror stack
       fits alpha = 0.84 and the pair alpha = 1.00.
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
     - The first sg13g2 sizes (``doc/sizes_sg13g2.rst``) use 10 um wide units at a low
       Vsg, and the fit records the gate current of every role at every corner, with the
       pair's gate current against Vsg (``doc/fit.rst``). The specified device stays.
       The sizer must still model the gate current, its shot noise and the
       pseudo-resistor drop.
     - Partly. The gate current is in ``design/sg13g2/fit.toml``. The sizer and the
       sg13g2 benches will cover the rest (``cesta:sizer:sg13g2``,
       ``bioamp_sg13g2:spec:*`` rows).
   * - DR8
     - high
     - The constant-gm current on sg13g2 is 1.9 to 2.0 times its tt value at ff_hot.
     - At most 1.5 uA at tt on sg13g2 and 1.8 uA on sky130. The sky130 bias cell is a
       constant-gm cell (NMOS ratio 8 of 4/8 um units, res_xhigh_po_0p35 of 116.15 um)
       with a start-up of a weak PMOS stack (4 × 0.42/20 um, gate on VBN) and two small
       NMOS. Its reference current is 84.2 nA at tt, 56.9 nA cold and 119.5 nA hot in
       ngspice, and 48.2 nA cold and 137.2 nA hot with the resistor scaled by tc1 and
       tc2. The tail (8 × 8/8 um) is eight times the bias diode. The predicted current,
       with one reference current kept for the DC path, is 1.62 uA at tt and at most
       2.68 uA (ff_hot, TC case).
     - Partly. ``tests/test_sizer_ngspice.py`` holds the predicted OTA core current
       within 10% of the open-loop bench at every corner, and ``tests/test_biascell.py``
       runs the bias cell at every corner. The op bench of the whole block is not built
       yet (``bioamp_sky130:spec:supply_current``), nor is the sg13g2 sizer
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
       from the model at ss_cold and ff_hot. The TC rows of the whole block's benches
       are not built yet (``cesta:case:cold_resistor_tc``).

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
     - Not built yet. The pseudo-resistor must settle within a stated longest time,
       benched in transient at every corner (``cesta:case:settling``).
   * - R2-2
     - The noise bench divides by the peak gain, so a high f_low hides input-referred
       noise (3.6 instead of 39 uVrms at f_low = 165 Hz).
     - The arithmetic of the case was repeated: the integral of 1.52e-9/(f^2 + 165^2)
       from 1 Hz to 1 kHz is 3.6 uVrms, against 36.8 uVrms for 1.52e-9/f^2 (the case
       quotes 39 uVrms). The case holds.
     - Partly. The OTA core bench divides the output density by the gain at each
       frequency before it integrates, and the sizer refers the core noise by
       \|NG(f)/A_dm(f)\|². ``tests/test_amplifier.py`` holds that referral against a hand
       calculation at f_low = 50 Hz, which gives 26 times the peak-gain figure at 10 Hz.
       The noise bench of the whole block is not built yet
       (``cesta:case:noise_referral``).
   * - R2-3
     - A supply drop within the allowed range turns the input pair off for seconds,
       because VCM follows VDD.
     - Not simulated, because the VCM generator is not drawn yet. The sizer computes the
       input common-mode window of every corner with the tail saturated at 1.62 V.
     - Partly. The sizer's VCM is made from the bias current and does not move with VDD
       (finding DR26). The VCM generator and a bench that steps VDD are not built yet
       (``cesta:case:supply_step``).
   * - R2-4
     - The flat resistor model is corrected for the current limit only, not for
       bandwidth, noise and gain at the cold corners.
     - The flat model was reproduced (finding DR9).
     - Partly. The sizer predicts the current, gain, f_high and noise at the cold and hot
       corners also with the bias resistor scaled by tc1 and tc2 (finding DR9). The
       benches of the whole block with the scaled resistor are not built yet
       (``cesta:case:cold_resistor_tc``).
   * - R2-5
     - OUT rests at VCM on sky130, so ordinary ECG signals clip and no bench measures
       the swing.
     - The OTA core was run with OUT held at 0.40, 0.60 and 0.85 V and VCM 0.4 V. Its
       open-loop gain was 59.3, 66.8 and 67.2 dB at tt and 63.8, 66.2 and 66.2 dB at
       sf_cold, so an OUT resting at VCM also fails the gain budget at tt.
     - Partly fixed. The OTA core is sized for OUT resting at 0.85 V with a
       level-shifted DC feedback. The level shifter and a transient swing bench at every
       corner are not built yet (``cesta:case:ecg_swing``).

Findings after the OTA core
---------------------------

The third table holds DR10 to DR18 of "Review of the change after the OTA core", whose
cases were worked through the landed core in a closed loop and through the changed plan.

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
     - The sizer keeps 2.5 uVrms of the block's 5.4 uVrms target for the
       pseudo-resistors and models the loop with f_low = 1.7 Hz. The pseudo-resistors are
       not drawn, and the sizer does not yet compute their noise by the formula.
     - Not covered yet. The noise bench at ff_hot and a test of the formula against one
       ngspice run wait for the block (``bioamp_sky130:spec:noise``,
       ``cesta:block:bioamp_sky130``).
   * - DR11
     - high
     - An NMOS follower as level shifter rests OUT at 0.925 V at ss and 0.775 V at ff,
       against about 0.80 V cold and 0.88 V hot for a 5 mV input under 1% THD. THD was
       4.0% at ss_cold and 3.3% at ff_hot.
     - None yet. The core is sized for OUT resting at 0.85 V at every corner. The level
       shifter and a rest band per corner are not built.
     - Not covered yet (``cesta:case:ecg_swing``, ``cesta:block:bioamp_sky130``).
   * - DR12
     - medium
     - After a VDD step from 1.98 to 1.62 V at ss_cold, OUT was still 17.9 mV from its
       new rest 10 ms later with 65.8 dB of PSRR. A limit of 10 mV would need 71 dB.
     - The sizer's VCM is referenced to VSS and does not move with VDD (finding DR26).
       The supply-step row, the VCM generator and the bench that steps VDD are not built.
     - Not covered yet (``cesta:case:supply_step``).
   * - DR13
     - high
     - A 1 GOhm RST switch gated from VDD-level logic needs about 80 mm of nfet_01v8
       (5 kOhm a square) and injects about 170 pC. A fast-settle resistance of 0.1 GOhm
       raised the gain peak from 97 to 251 at ff_hot.
     - None yet. The RST input and its fast-settle element are not built.
     - Not covered yet (``cesta:case:settling``, ``cesta:block:bioamp_sky130``).
   * - DR14
     - medium
     - The non-inverting input lies outside the loop. After a 5 ms RST pulse it sat at
       0.069 V instead of 0.3 V while OUT passed (0.8096 V against 0.81 V), and it
       drifts for days.
     - None yet. The RST switches on the non-inverting input and the VCM filter are not
       built.
     - Not covered yet. The settle bench and its figure ``input_offset_mv`` are not
       built (``cesta:case:settling``).
   * - DR15
     - high
     - At half the tt bias current, which the plan allowed at ss_cold, f_high was
       1.99 kHz at ss_cold and 1.97 kHz at sf_cold.
     - The sizer predicts f_high at the bias cell's current at each corner, also in the
       TC cases, against its target of 2.2 kHz. The least is 2516 Hz at ss_cold in the
       TC case, where the reference current is 48.2 nA against 84.2 nA at tt.
     - Partly. ``tests/test_sizer_ngspice.py`` holds the predicted UGF within 10% of the
       open-loop bench at every corner, at the flat resistor's current. The ac bench of
       the whole block, also with the scaled resistor, is not built yet
       (``bioamp_sky130:spec:bandwidth``, ``cesta:case:cold_resistor_tc``).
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
     - None yet. The pseudo-resistors are not drawn, and the study that sweeps their
       conductance from 1e-13 to 1e-10 S is not built. The flat junction has no listed
       miss of its own yet.
     - Not covered yet. The study is part of the block's row for now
       (``cesta:block:bioamp_sky130``).
   * - DR18
     - high
     - With the non-inverting C2 at VSS, CMRR is about C_T/ΔC. 20 fF more on one OTA
       input gave 59.1 dB at ff_hot.
     - The OTA core's layout routes INP and INN as exact images of each other, and the
       pair counts are kept to multiples of four for that reason. The sized core's
       layout (31,649 um²) passes sign-off's drc, lvs and pex. The whole block's layout,
       with the C1 and C2 arrays, is not built.
     - Partly. The layout build refuses INN and INP routes that are not images of each
       other (``tests/test_layout_checks.py``). The test of the extracted ΔC and the
       cmrr Monte Carlo on the extracted netlist are not built yet
       (``cesta:block:bioamp_sky130``, ``bioamp_sky130:spec:cmrr``).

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
     - Not covered yet (``cesta:case:settling``, ``cesta:block:bioamp_sg13g2``).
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
       ``bioamp_sg13g2:spec:supply_current``, ``cesta:case:settling``).

Findings on the input common-mode window
----------------------------------------

The fifth table holds DR25 to DR29 of "Review of the input common-mode window", whose
cases were worked through the landed sky130 core in a closed loop at the bias cell's
current spread.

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
     - The sizer's VCM is the bias current through a resistor of the bias resistor's
       type, 6.668 times the bias resistor's voltage n·U_T·ln(8). It is 0.374 V at both
       cold corners, 0.481 V at tt and 0.580 V at the hot corners. The VCM generator is
       not drawn yet.
     - Not covered yet. The swing bench at ss_cold and sf_cold waits for the block
       (``cesta:case:ecg_swing``, ``cesta:block:bioamp_sky130``).
   * - DR26
     - serious
     - A VCM at the window's middle moves by ΔVDD/2, 0.18 V for a step from 1.98 to
       1.62 V, and the non-inverting input follows only through its pseudo-resistor
       (about 124 s). OUT then stays about 0.18 V from its rest for minutes, against
       46 mV allowed after 10 ms.
     - The sizer's VCM does not move with VDD, and the window's upper edge is computed
       at the lowest VDD (1.62 V) as a margin. The VCM generator is not drawn yet.
     - Not covered yet (``cesta:case:supply_step``).
   * - DR27
     - serious
     - The window was found with an ideal 0.25 uA bias. At the bias cell's hot current
       (0.42 uA at fs_hot) the mirror diode rises from 0.910 to 1.027 V, and VCM = 0.30 V
       then gives 36.3 dB of CMRR, 37.90 dB of gain and 51.9 dB of PSRR, against
       66.3 dB of CMRR at 0.40 V.
     - The sizer computes each corner's window at the bias cell's current, with the flat
       and with the TC-scaled resistor. The lower edge keeps 0.2 V of source-drain
       voltage on the pair above the NMOS mirror diode, and the upper edge keeps the tail
       saturated at 1.62 V. With the sized mirrors no VCM that is constant over
       temperature fits every window (the common window would be 0.539 to 0.431 V),
       unlike the 0.45 to 0.50 V found for the landed core. The sizer's VCM lies inside
       every corner's window.
     - Partly. ``tests/test_sizer_ngspice.py`` runs the open-loop bench at the sizer's
       VCM at every corner. Gain, CMRR and PSRR at the window's edges wait for the
       benches of the whole block (``bioamp_sky130:spec:gain``,
       ``bioamp_sky130:spec:cmrr_corners``, ``bioamp_sky130:spec:psrr``). The empty
       fixed-level window is listed as ``cesta:case:vcm_fixed_level``.
   * - DR28
     - serious
     - Where the pair's source-drain voltage is small, mismatch costs 7 to 8 dB of CMRR
       (30 seeds at fs_hot with MOS mismatch only gave at least 53.4 dB at 0.098 V and
       68.6 dB at 0.148 V). The specification's Monte Carlo corners leave fs_hot out.
     - The sizer's lower window edge keeps 0.2 V of source-drain voltage on the pair
       above the NMOS mirror diode at each corner. The project's Monte Carlo CMRR row at
       fs_hot is not written yet.
     - Not covered yet. The cmrr bench and its Monte Carlo run wait for the block
       (``bioamp_sky130:spec:cmrr``, ``cesta:block:bioamp_sky130``).
   * - DR29
     - serious
     - The inverting pseudo-resistor carries the follower's copy of OUT's 0.5 V swing,
       and its exponential conduction distorts it. A real nfet 4/4 follower gave 1.55 to
       3.07% THD at fs_hot and 1.00 to 1.03% at ff_hot, and with an ideal shift the
       pseudo-resistor gave 3.80% where a linear 7e12 Ohm gave 0.75%.
     - None yet. The level shifter, its low-pass and the pseudo-resistors are not built.
     - Not covered yet (``cesta:case:ecg_swing``, ``cesta:block:bioamp_sky130``).
