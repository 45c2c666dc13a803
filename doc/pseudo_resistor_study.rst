.. ========================================================================
.. pseudo_resistor_study.rst  pseudo-resistor conductance sweep at ff_hot
.. ========================================================================

Pseudo-resistor conductance study on sky130
===========================================

In the sky130 models the conductance of the bioamp pseudo-resistor near zero bias comes
from the flat drain-junction leakage of the default junction, about 1.4e-13 S at tt and
1.5e-13 S at ff_hot. The simulated f_low therefore does not show the rise of leakage at
85 °C that silicon has (Design review of bioamp, finding DR17). This study sweeps the
pseudo-resistor conductance g at ff_hot and reports f_low, midband gain, CMRR and
input-referred noise against it. It lies outside sign-off, and its resistor exists only
in a study copy of the netlist.

1. Study bench
--------------

The bench starts from the block netlist written by ``make netlist KIT=sky130``. In a
study copy the body of the ``pseudo_resistor`` subcircuit is replaced by one linear
resistor of 1/g, so all seven elements scale together, as junction leakage does in
silicon. These are the input elements XPRP and XPRN, the four low-pass elements XLP1 to
XLP4 of the DC feedback and the VCM filter element XPRF. The resistor's thermal noise is
4kTG, which equals the shot noise of the element's junctions at zero bias. The RST
elements, the level shifter and all other devices keep their kit models.

Each conductance is run twice at ff_hot with the corner's models, temperature, supply,
load and ``[spice]`` options. The first deck gives the midband gain, f_low and the noise
with all seven elements equal. Gain and f_low come from an AC sweep of 0.01 Hz to 1 MHz
at 20 points a decade, with f_low at the peak minus 3 dB. The noise is the input-referred
density of ``.noise`` from 1 Hz to 1 kHz at 100 points a decade, squared, integrated by
trapezoids and rooted. The second deck gives CMRR at 50 Hz as 20·log10(\|A_dm\|/\|A_cm\|).
For this figure the non-inverting element XPRP conducts (1 + 0.1)·g, the sizer's
pseudo-resistor spread, and no capacitor mismatch is applied. The kit row is the
unmodified block netlist with the kit's own pseudo-resistor, so its CMRR carries no
spread.

2. Results
----------

The figures below were made by
``PYTHONPATH=src python3 -m cesta_noise.prstudy --jobs 2 --out build/sky130/prstudy``
at ff_hot. The same command writes the table to ``prstudy.txt`` in the output folder.

.. list-table::
   :header-rows: 1

   * - g (S)
     - f_low (Hz)
     - Gain (dB)
     - CMRR (dB)
     - Noise (uVrms)
   * - kit element
     - 0.0612
     - 40.15
     - 93.10
     - 4.924
   * - 1e-13
     - 0.0341
     - 40.17
     - 93.01
     - 4.950
   * - 2e-13
     - 0.0900
     - 40.20
     - 92.33
     - 4.975
   * - 5e-13
     - 0.280
     - 40.25
     - 90.25
     - 5.047
   * - 1e-12
     - 0.613
     - 40.27
     - 86.57
     - 5.165
   * - 2e-12
     - 1.283
     - 40.28
     - 80.63
     - 5.385
   * - 5e-12
     - 3.308
     - 40.30
     - 72.19
     - 5.972
   * - 1e-11
     - 6.686
     - 40.31
     - 66.15
     - 6.879
   * - 2e-11
     - 13.45
     - 40.32
     - 60.21
     - 8.685
   * - 5e-11
     - 33.73
     - 40.34
     - 52.39
     - 14.190
   * - 1e-10
     - 67.44
     - 40.37
     - 46.55
     - 23.433

The kit row lies between the 1e-13 and 2e-13 S rows, as the element's flat junction
conductance of 1.5e-13 S at ff_hot, loaded as described in section 3, predicts. The gain
row holds over the whole sweep. Interpolated in log g between neighbouring
points, the other rows of the specification are lost at the following conductances.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Lost at g (S)
     - Times the kit's 1.5e-13 S
   * - low_corner (stretch)
     - f_low ≤ 1 Hz
     - 1.58e-12
     - 11
   * - noise
     - ≤ 6 uVrms
     - 5.11e-12
     - 34
   * - cmrr, with the 10 % spread
     - ≥ 60 dB
     - 2.05e-11
     - 137

The noise row is therefore the first binding row to fail as leakage rises. A rise of the
pseudo-resistor conductance by a factor of about 34 between the model and silicon at
85 °C would cost it.

3. Closed-loop relations
------------------------

The inverting element does not close the loop alone. Its conductance g reaches OUT
through the level shifter (small-signal gain 0.983 at ff_hot) and through the four
low-pass elements in series with it, which give (4/5)·g. The OTA's finite gain makes the
effective feedback capacitance C2_eff = C1/A_mid. With the shifter's gain taken as 1,

- f_low = (4/5)·g/(2π·C2_eff).

At 1e-11 S, with C1 = 107 units of 0.180 pF at the low capacitor corner and A_mid =
40.31 dB, this gives 6.85 Hz against 6.69 Hz simulated. The relation f_low = g/(2π·C2)
of the sizer (Sizer of bioamp on sky130, section 2.5) gives 8.84 Hz, 32 % high.
``tests/test_prstudy.py`` holds the simulated f_low at 1e-11 S to the closed-loop
relation within 10 %.

Below about 1e-12 S f_low drops faster than in proportion to g. The node FB between the
low-pass and the inverting element carries the source junctions of both RST devices, whose bulk is at
VCM. At ff_hot they conduct 4.9e-13 S from FB to VCM (2.47e-13 S each, from the
operating point at g = 1e-13 S). With the kit's 1.5e-13 S element this divides the DC
feedback to 0.48 of g instead of 0.8 of g, which reproduces the kit row's 0.061 Hz.
The RST channel held off conducts only about 1e-15 S, so the load is junction leakage.
The study does not scale it.

The two sides of the block are not symmetric. The non-inverting element is a plain g to
the filtered VCM, while the inverting one acts as (4/5)·g. A common-mode input
reaches OUT through the difference of the two even with no spread, and

- CMRR ≈ 2π·50 Hz·(C1 + C2)/\|g_XPRP − (4/5)·g\|.

At 1e-11 S this gives 66.2 dB with XPRP at 1.1·g (66.15 dB simulated), 69.7 dB with no
spread (69.66 dB) and 75.7 dB with XPRP at 0.9·g (75.56 dB). A spread that raises
XPRP is the adverse direction. The CMRR term of the sizer (Sizer of bioamp on sky130,
section 2.9) takes only the spread as the mismatch.

4. Model miss
-------------

The flat junction leakage of the sky130 models remains a listed model miss
(``cesta:miss:pseudo_resistor_junction``). The study bounds its effect at ff_hot but
does not replace a model of the junction's temperature dependence. The junctions of the
RST devices on FB use the same kit junction model, and whether they share the miss was
not checked here. At ff_hot they load FB with 3.3 times the conductance of the kit's
pseudo-resistor, while cesta-noise architecture, section 4.1, asks that each RST element
held off conducts at least ten times less than the pseudo-resistor beside it.
