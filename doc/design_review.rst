.. ========================================================================
.. design_review.rst  findings on the bioamp plan and where they stand
.. ========================================================================

Design review of bioamp
=======================

The plan of bioamp (cesta-noise architecture) had two reviews before design work. The
first is "Design review of the bioamp plan" with its findings DR1 to DR9. The second is
a list of five cases found by reading the plan and the specification, entered here as
R2-1 to R2-5. This table records, for each finding, the failing case, the fix taken in
the project, and the test or run that covers it. A finding whose part is not built yet
says so and names the part and its row in ``signoff/pending``.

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
     - A_OL of at least 62 dB at every corner is a budget of the OTA core. The output
       devices are long series stacks (NMOS 10 x 20 um, LVT PMOS 6 x 20 um), and OUT
       rests near mid-supply so that both stay saturated.
     - The OTA open-loop bench at all five corners (``make ota-bench``, report
       ``doc/bioamp_ota_sky130.rst``), with the hand check gm1/(gds6 + gds8) at tt in
       ``tests/test_ota_bench.py``. The closed-loop gain row waits for the ac bench of
       the whole block (``bioamp_sky130:spec:gain``).
   * - DR2
     - high
     - With the non-inverting C2 returned to VCM, which follows VDD, PSRR at 50 Hz is
       38.4 dB.
     - C2 of the non-inverting side returns to VSS and VCM is filtered to VSS below
       1 Hz. Neither the feedback network nor the VCM replica is drawn yet.
     - Not covered yet. The psrr bench of the whole block will cover it
       (``bioamp_sky130:spec:psrr``, ``cesta:block:bioamp_sky130``).
   * - DR3
     - high
     - Small NMOS mirrors gave 18.8 uVrms, plain L = 20 um mirrors 6.8 uVrms, and a
       quarter-area pair was not caught.
     - The mirrors are series stacks whose flicker current falls as 1/L^2. The OTA
       open-loop bench (``make ota-bench KIT=sky130``, OUT held at 0.85 V, VCM 0.4 V)
       gives 3.85 to 4.32 uVrms from 1 Hz to 1 kHz for the OTA core over the five
       corners, referred to the input by the gain at each frequency, with 74.6 to 76.6%
       of the flicker power in the input pair.
     - Partly. The per-group shares are in ``doc/bioamp_ota_sky130.rst`` and the 60%
       share is asserted at tt by ``tests/test_ota_bench.py``. The noise bench of the
       whole block, the agreement groups and the pair_area_quarter fault wait for the
       whole block (``bioamp_sky130:spec:noise``, ``cesta:fault:pair_area_quarter``).
   * - DR4
     - high
     - One K and gamma per device kind cannot fit the kit (sky130 nfet alpha = 0.84,
       pfet gamma 0.55 to 0.94).
     - K, alpha and gamma are fitted per device role at the role's operating current and
       size, at every corner (``cesta-noise fit``, ``design/<kit>/fit.toml``). The sky130
       NMOS mirror stack fits alpha = 0.84 and the pair alpha = 1.00.
     - ``tests/test_fit.py`` (the residual limit of 5%, garbled ngspice output, and a
       second simulation of the sky130 bias device at twice the area within 10%), and
       the ``[[rebuilt]]`` item of sign-off, which holds each committed ``fit.toml``
       against a fresh fit. The alternation of fit and sizer waits for the sizer
       (``cesta:sizer:sky130``, ``cesta:sizer:sg13g2``).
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
     - gmin = 1e-20 S is stated in ``[spice]`` of ``signoff/bioamp_sky130.toml``, far
       below the channel conductance, and every ngspice run of the project reads the
       options from there.
     - Partly. The OTA bench runs with these options. The agreement bench at 1 Hz will
       model gmin as a noiseless conductance (``bioamp_sky130:spec:noise_model``).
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
     - At most 1.5 uA at tt on sg13g2 and 1.8 uA on sky130. The sky130 OTA core draws
       0.5 uA of tail current and 0.25 uA of reference current, about 1.25 uA in all.
     - Not covered yet. The op bench of the whole block at every corner will cover it
       (``bioamp_sky130:spec:supply_current``).
   * - DR9
     - medium
     - ngspice keeps res_xhigh_po flat over temperature, so the simulated bias spread
       understates silicon.
     - The bias current at the temperature extremes is to be computed from tc1 and tc2.
       The flat model is a listed miss while the kit stays as it is.
     - ``tests/test_kit_resistor.py`` simulates res_xhigh_po_0p35 at -40, 27 and 85 C
       (368.6 kOhm at each) and fails against tc1 and tc2, listed as
       ``cesta:miss:xhigh_po_flat_tc``.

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
     - Partly. The OTA core bench already divides the output density by the gain at
       each frequency before it integrates. The noise bench of the whole block and the
       sizer are not built yet and must do the same (``cesta:case:noise_referral``).
   * - R2-3
     - A supply drop within the allowed range turns the input pair off for seconds,
       because VCM follows VDD.
     - Not simulated, because the VCM replica is not drawn yet. The OTA core's input
       common-mode window is reported at every corner.
     - Not built yet. VCM must be referenced to VSS, with a bench that steps VDD
       (``cesta:case:supply_step``).
   * - R2-4
     - The flat resistor model is corrected for the current limit only, not for
       bandwidth, noise and gain at the cold corners.
     - The flat model was reproduced (finding DR9).
     - Not built yet. The cold corners must also run with the bias resistor scaled by
       tc1 and tc2 (``cesta:case:cold_resistor_tc``).
   * - R2-5
     - OUT rests at VCM on sky130, so ordinary ECG signals clip and no bench measures
       the swing.
     - The OTA core was run with OUT held at 0.40, 0.60 and 0.85 V and VCM 0.4 V. Its
       open-loop gain was 59.3, 66.8 and 67.2 dB at tt and 63.8, 66.2 and 66.2 dB at
       sf_cold, so an OUT resting at VCM also fails the gain budget at tt.
     - Partly fixed. The OTA core is sized for OUT near mid-supply with a level-shifted
       DC feedback. The level shifter and a transient swing bench at every corner are
       not built yet (``cesta:case:ecg_swing``).
