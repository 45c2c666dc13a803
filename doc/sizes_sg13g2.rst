.. ========================================================================
.. sizes_sg13g2.rst  first hand-picked sizes of the sg13g2 OTA core
.. ========================================================================

bioamp_ota on SG13G2: first sizes
=================================

1. Design
---------

The sg13g2 OTA core has the topology of the sky130 core. The PMOS pair M1 and M2 works
in weak inversion with its bulk on TAIL, the NMOS diodes M3 and M4 mirror the two halves
into M5 and M6, and the PMOS mirror M7 and M8 folds the M5 current onto OUT. The tail M9
is four units against the single unit of the bias diode M10, so the reference current of
0.125 uA gives a tail current of 0.5 uA. The core with its reference draws 1.12 uA at tt.
The sizes are hand-picked and stay in the kit's sizes file (``design/sg13g2/sizes.toml``)
until the sizer replaces them.

Every unit has one finger (``ng=1``) and is at most 10 um wide. A single finger of
``sg13_lv_pmos`` wider than about 20 um shows a much higher threshold in the model. At
the same current density (1.25 nA per um of width, L = 2 um) a unit 10 um wide needs
226 mV of Vsg at tt, and a unit 80 um wide needs 414 mV. The gate current of the pair
rises steeply with Vsg, so the pair is built from many narrow units.

The roles are sized as follows.

* The pair is 24 parallel units of 10/4 um on each side (960 um2 of gate). The area
  is set by the flicker budget, because the pair's flicker noise follows its gate area
  and hardly depends on L. At a fixed area, L near 4 um gave the lowest gate current.
  Shorter units need more width, which adds overlap current at the drain and source,
  and longer units need a higher Vsg.
* The NMOS mirror is one string of 32 units of 5/10 um. The gain is set mostly by the
  output conductance of M6, so the string is long. A width of 5 um holds X1 between
  0.47 and 0.51 V, which leaves the pair at least 0.2 V of source-drain voltage at
  every corner. Units 10 um wide gave 0.8 dB more gain at ff_hot for twice the area.
* The PMOS mirror is one string of 16 units of 10/10 um. The width keeps Y near 0.39 V
  at ss_cold, so that M5 stays saturated, and the length keeps the mirror's flicker
  noise below 4% of the total.
* The tail and bias units are 5/5 um. Their noise is below 0.5% of the total at every
  corner.

The gate area of the core is about 11600 um2, against about 6900 um2 on sky130. Most of
it is in the NMOS mirror.

2. Operating levels
-------------------

The inputs sit at VCM = 0.55 V and OUT is held at 0.60 V at every corner. Both levels
were chosen from sweeps in 50 mV steps with the other level held. OUT keeps at least
62 dB of open-loop gain from 0.35 to 0.75 V at ss_cold and sf_cold (1.08 V) and from
0.50 to 0.90 V at ff_hot and fs_hot, so 0.60 V is near the middle of the range that
every corner shares. VCM has a lower limit of 0.45 V at ff_hot, where the pair runs out
of source-drain voltage, and an upper limit of about 0.60 V at ss_cold, where the tail
current starts to fall because M9 runs out of headroom (the supply current is 0.6%
lower at 0.60 V and 2.6% lower at 0.65 V). At VCM = 0.55 V the tail keeps 0.18 V across
it at ss_cold.

A higher VCM also lowers the net gate current of the pair. The gate-source part of the
current (through the channel and the source overlap) flows out of the gate, and the
gate-drain part flows into it once the gate is above the drain. At ff_hot the net
current is 79 pA at VCM = 0.45 V and 15 pA at 0.55 V, while the gate-source part stays
near 76 pA. Both parts are therefore listed in the results.

3. Exploration decks
--------------------

The figures come from exploration decks, plain ngspice batch decks that were written
and run outside the repository with ngspice-45, one thread per run and at most five runs
at a time. They are not the project's bench runner, and their figures are to be replaced
by those of the runner once it supports sg13g2. The decks include the corner sections
of the kit's low-voltage MOS library (``mos_tt``, ``mos_ss``, ``mos_sf``, ``mos_ff`` and
``mos_fs``) and use ``gmin=1e-20 reltol=1e-4``.

The bench follows the open-loop bench of the sky130 core. It contains a 0.125 uA sink on VBP,
a 1 V AC source between VCM and INP, and 2 pF on OUT. A VCVS drives VCM + (OUT - 0.60 V)
onto INN through a 1 GH inductor, and a 1 F capacitor grounds INN for AC, so the servo
holds OUT at DC only. The gain is V(OUT) / (V(INP) - V(INN)) at 1 Hz. The noise
analysis runs from the AC source to OUT from 1 Hz to 1 kHz at 50 points a decade, and
the input-referred density is integrated with a power law between adjacent points. This
integral is 0.8 to 1.1% below ngspice's ``inoise_total``. The flicker power of
each device is the sum of its ``flicker`` contributions, and every other contribution is
counted as white noise. The gate current of M2 is the current of the AC source, and its
gate-source and gate-drain parts are those of one M2 unit (``igs`` and ``igd``) times 24.
A positive current flows out of the gate.

4. Results
----------

The figures of the operating point (VCM = 0.55 V, OUT held at 0.60 V) are listed for
the five corners, with the budget of each figure from the cesta-noise architecture,
section 4.2.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 20

   * - Figure
     - tt
     - ss_cold
     - sf_cold
     - ff_hot
     - fs_hot
     - Budget
   * - VDD (V), temperature (C)
     - 1.20, 27
     - 1.08, -40
     - 1.08, -40
     - 1.32, 85
     - 1.32, 85
     -
   * - VCM (V)
     - 0.55
     - 0.55
     - 0.55
     - 0.55
     - 0.55
     -
   * - OUT level of the servo (V)
     - 0.60
     - 0.60
     - 0.60
     - 0.60
     - 0.60
     -
   * - Open-loop gain at 1 Hz (dB)
     - 66.0
     - 67.8
     - 67.8
     - 63.6
     - 64.0
     - at least 62
   * - Input noise, 1 Hz to 1 kHz (uVrms)
     - 3.99
     - 3.34
     - 3.23
     - 4.70
     - 4.73
     - about 5
   * - Pair's share of the flicker power (%)
     - 92.4
     - 94.0
     - 93.7
     - 89.9
     - 91.1
     - at least 60
   * - Supply current, core and reference (uA)
     - 1.116
     - 1.106
     - 1.114
     - 1.082
     - 1.100
     - 1.0 to 1.2 at tt
   * - Gate current of M2, net (pA)
     - 21.7
     - 8.1
     - 32.3
     - 14.6
     - 11.6
     - as low as possible
   * - Gate-source part (pA)
     - 26.4
     - 7.3
     - 36.3
     - 76.3
     - 15.8
     -
   * - Gate-drain part (pA)
     - -4.7
     - 0.8
     - -4.5
     - -61.9
     - -4.5
     -
   * - TAIL (V)
     - 0.789
     - 0.896
     - 0.826
     - 0.675
     - 0.749
     -
   * - X1 (V)
     - 0.492
     - 0.510
     - 0.495
     - 0.466
     - 0.483
     -
   * - Y (V)
     - 0.550
     - 0.387
     - 0.459
     - 0.747
     - 0.656
     -
   * - OUT (V)
     - 0.599
     - 0.600
     - 0.599
     - 0.595
     - 0.599
     -

No figure misses its budget. The gain has its least margin at ff_hot (1.6 dB), and
the noise its least at fs_hot (0.27 uVrms). A flicker-sized pair device of one finger
of 60/7 um at 0.4 uA draws 41 pA at ss_cold, 75 pA at tt and 161 pA at ff_hot in a
single-device exploration deck with the gate at 0.4 V and the drain at 0.3 V. Each side
of the sized pair carries 0.25 uA, and its net gate current is 8 to 32 pA. Its
gate-source part alone is at most 76 pA (ff_hot). The highest net current is at
sf_cold, where the gate-source part is 36 pA and the gate-drain part offsets little of
it.

The 1.5 uA budget of the whole block at tt covers the constant-gm bias and the
level shifter as well, which were not simulated. The core and its reference leave
0.38 uA of it for them. Neither mismatch nor the layout was simulated, and the
input offset of the decks is systematic only (INN is 5 mV below VCM at ff_hot).
