.. ========================================================================
.. fit.rst  fitted noise constants of the OTA device roles
.. ========================================================================

Fitted noise constants on sky130 and sg13g2
===========================================

The sizer and the agreement bench take the flicker constant K, the flicker exponent
alpha, the channel noise factor gamma and the gate current of every device role from the
kits' own models, never from a textbook value. The figures below were made by
``make fit KIT=sky130`` and ``make fit KIT=sg13g2`` (``cesta-noise fit``), which write
``design/<kit>/fit.toml``, the plots in ``doc/fit/`` and the generated tables included
below. Sign-off rebuilds each ``fit.toml`` and holds it against the committed one.

1. Method
---------

Each role of the OTA core (input pair, NMOS mirror, PMOS mirror, tail and bias) is run as
one device, exactly as ``design/<kit>/sizes.toml`` gives it: its parallel strings of
series units with the bulk on the source. One ngspice run is made for each role at each
corner of the specification, with the corner's models, temperature and supply and the
``[spice]`` options of the sign-off configuration (gmin = 1e-20 S).

The role currents follow from the reference current at the corner. This is the bias cell's
own current at that corner when the sizes file holds a ``[bias.corner]`` table, and the
``[bias] i_ref_a`` figure otherwise. A ``[bias.corner]`` table that lacks one of the
specification's corners fails the command. The tail current is the reference current times
the ratio of tail strings to bias strings. The operating point of each role is set as
follows.

.. list-table::
   :header-rows: 1

   * - Role
     - Drain current
     - Drain-source voltage
   * - pair
     - half the tail current
     - 0.3 V
   * - nmirror, pmirror
     - half the tail current
     - drain on the gate
   * - tail
     - the tail current
     - 0.25 V
   * - bias
     - the reference current
     - drain on the gate

The gate voltage is found by bisection on the drain current, to within 0.1%. The drain
current noise S_id is read through a noiseless 1 Ohm current probe from 1 mHz to 100 MHz
at 20 points a decade, and gm is the ratio of output to input-referred noise at 1 mHz.

The same deck then measures the gate capacitance and, for the two mirrors, the output
conductance, so the run count does not grow. The gate capacitance Cgg of the whole role is
taken from a small-signal AC run at 10 Hz at the operating point, with the AC source on the
gate and the drain, source and bulk held by their DC sources. Cgg is the imaginary part of
the gate current divided by 2π·10 Hz. The real part is left out, because the sg13g2 gates
leak.

The output conductance of a mirror is taken with its gate held at the diode voltage that
the bisection found and its drain moved to the rest level of OUT (``[output] rest_v`` of the
sizes file, else 0.47 of the kit's nominal supply rounded to 10 mV). This places |Vds| at
the rest level for nmirror and at the corner's supply minus the rest level for pmirror. A
DC sweep through three drain voltages 5 mV apart gives gout = |ΔId/ΔVd| between the outer
two, 10 mV apart, and the drain current at the middle one. The pair, tail and bias have no
output at OUT, so their entries carry none of the three output keys.

Each entry records the following operating-point keys beside the fitted constants.

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
   * - ``i_ref_a``
     - reference current at the corner (A)
   * - ``i_role_a``
     - role current that the bisection aimed at (A)
   * - ``id_a``, ``vgs_v``, ``vds_v``
     - drain current and voltage magnitudes reached at the noise operating point
   * - ``cgg_f``
     - gate capacitance of the whole role at the noise operating point (F)
   * - ``vds_out_v``
     - drain-source voltage magnitude at the output point, mirrors only (V)
   * - ``id_out_a``
     - drain current at the output point, mirrors only (A)
   * - ``gout_s``
     - output conductance of the whole series stack at the output point, mirrors only (S)

The tests hold both figures against a second one on the sky130 kit at tt. The pair's Cgg
must agree within 1% with the sum of the model's own cgg, cgso and cgdo over its units, and
lie between 0.3 and 1 times Cox·W·L. The NMOS mirror's gout must agree within 1% with the
real part of the drain admittance from an AC run on the drain at the same bias.

The flicker region is where S_id exceeds the white level by a hundred times. A straight
line through log(S_id - white) against log f gives alpha and the amplitude, so that
S_vg = S_id/gm² = K/(Cox·W·L·f^alpha) ("Analog IC Design, Chapter 2", Flicker Noise). The
white plateau starts two decades above the flicker corner and runs while the density stays
within 3% of its lowest value, and gamma = S_id/(4kT·gm) there ("Analog IC Design,
Chapter 2", Channel Thermal Noise). The fit is repeated four times, and its residual is
the largest deviation of the fitted density from ngspice over both regions. A residual
over 5% fails the command. Cox is epsrox·ε0/tox of the kit's model file, named in each
entry of ``fit.toml``. W and L in the formula are the role's total width (parallel strings)
and length (series units), recorded as ``total_w_um`` and ``total_l_um``. Each entry also
records the unit (``unit_w_um``, ``unit_l_um``) and the counts (``parallel``, ``series``), so
that the fitted device can be rebuilt from ``fit.toml`` alone, and the head of the file names
the model libraries that the runs loaded (``model_libraries``). The sky130 fit loads the
combined continuous models, which disagree with the binned ones away from tt.

2. Results on sky130
--------------------

At tt the input pair (pfet_01v8, 200/4 um at 250 nA) gives gamma = 0.43 and
K = 3.15e-24 V²·F with alpha = 1.00, close to the plan's probe of a 20/4 um device
(gamma about 0.5, K about 3e-24 V²·F), and thirty times the 1e-25 V²·F of the reference
notes. The NMOS mirror stack has alpha = 0.84 at every corner, so the flicker region alone
sets its slope. The LVT PMOS mirror has a K ten times lower than pfet_01v8. The sky130
BSIM4 models carry no gate current (igcmod = 0), so every gate current is 0.

The long NMOS mirror stack (10 units of 4/20 um) has no flat plateau two decades above its
flicker corner at tt, ss_cold and sf_cold. Its density rises above about 20 kHz, because
the inner nodes of the stack stop holding their noise back. For these three fits the
plateau starts one decade above the flicker corner, where the fitted flicker term is still
subtracted, and the table marks the corner with an asterisk. This departs from the
two-decade rule of the method and is listed in ``signoff/pending`` as
``cesta:miss:stack_plateau``.

.. include:: fit/fit_sky130.rst

.. figure:: fit/fit_sky130_pair.png

   Drain current noise of the sky130 input pair at the five corners, ngspice and fit.

.. figure:: fit/fit_sky130_nmirror.png

   Drain current noise of the sky130 NMOS mirror stack. The rise above 20 kHz belongs to
   the stack and lies outside the fit.

3. Results on sg13g2
--------------------

The sg13_lv_pmos input pair (240/4 um at 250 nA) gives gamma = 1.17 and
K = 9.4e-24 V²·F at tt. Every PSP fit has alpha = 1.00 and a residual near 2%, set by a
small curvature of the model's flicker slope. gamma lies between 1.15 and 1.52 for the
PMOS roles and near 0.75 for the NMOS mirror.

The gate current of the sg13g2 devices is large. At its operating point (Vsg = 0.24 V,
Vsd = 0.3 V at tt) the input pair draws 23 pA, and the mirror stacks, whose gates cover
1600 um² each, draw 2.9 nA (NMOS) and 5.7 nA (PMOS) at tt and up to 15.5 nA at ff_hot. The
PMOS mirror figure is 6% of its branch current at ff_hot, which the sizer must count as a
mirror error. The pair's gate current against Vsg is given in the second generated
table, with Vsd = 0.3 V. It grows about ten times from 0.20 V to 0.30 V at tt, so the
pair's Vsg is the main lever on the pseudo-resistor drop and the shot noise.

.. include:: fit/fit_sg13g2.rst

.. figure:: fit/fit_sg13g2_pair.png

   Drain current noise of the sg13g2 input pair at the five corners, ngspice and fit.

4. Checks
---------

``tests/test_fit.py`` holds the fit against made-up spectra (a clean spectrum returns its
constants, a residual just over 5% fails and one under passes, a spectrum without a
flicker region or a plateau fails, garbled or truncated ngspice output fails) and makes one
second simulation: the committed sky130 bias fit at tt predicts the drain current noise of
a device of twice the width at twice the current within 10%, in the flicker region below
0.1 Hz and on the white plateau from 100 kHz to 1 MHz.

The fit does not yet alternate with the sizer. It is made once at the hand-picked sizes of
each kit, and the loop that repeats fit and sizing until no size moves by more than 1%
waits for the sizer (``cesta:sizer:sky130``, ``cesta:sizer:sg13g2``).
