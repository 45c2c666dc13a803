# cesta-noise

cesta-noise picks device sizes for biopotential front ends from their noise budget. It
holds the noise models of the reference notes as code, fits their constants to each
kit's device models with ngspice, and sizes a capacitive-feedback neural and ECG
amplifier, bioamp. The same block is carried through schematic, layout and sign-off on
SKY130 (sky130A) and IHP SG13G2, so that every prediction of the tool is held against a
signed-off block.

This release holds the noise models of the reference notes with a noise calculator, the
kits' noise constants fitted per device role on both kits, the sizer of the whole sky130
bioamp (OTA core, constant-gm bias cell, C1/C2, pseudo-resistors, VCM generator, level
shifter with its low-pass, and RST elements, with predictions of every row at every
corner), and the whole sky130 bioamp at schematic level: a drawn xschem schematic
(`circuits/sky130/bioamp.sch`) whose every size comes from `design/sky130/sizes.toml`,
nine xschem testbenches that sign-off runs at every corner and in the Monte Carlo, and a
bench that scales the poly resistors by their temperature coefficient
(`cesta_noise.tcbench`). The whole block is laid out from source: Magic's generators
draw each device, and one klayout.db script for each block (`layout/sky130/`) places and
wires the units over a small library of rows, channels, rings and pins. The layout passes
sign-off's drc, lvs and pex, but the operating points of its extracted netlist do not
converge at tt and the cold corners (`doc/bioamp_sky130.rst`, section 7.4).

## Set-up

The machine needs xschem, Magic, Netgen, KLayout, ngspice, the sky130A and ihp-sg13g2
kits under `$PDK_ROOT`, and `signoff`, the project's sign-off command. The package runs
on Python 3.11 or later and needs numpy and scipy. The other Python packages are
declared in `pyproject.toml` as optional extras.

| Extra | Packages | Needed by |
| --- | --- | --- |
| `plot` | matplotlib | `cesta-noise fit --plots` |
| `layout` | klayout (the `klayout.db` module) | the placement and wiring scripts in `layout/` |
| `test` | pytest | the tests, which also need `plot` and `layout` |

`pip install ".[plot,layout,test]"` from the repository's root installs the package with
every extra, and `pip install .` installs it alone. The installed `cesta-noise` command
finds the project from the working folder. It searches upward for the folder that holds
`signoff/bioamp_<kit>.limits.toml`, or takes `--project DIR`.

The main command runs the whole flow for a kit from the repository's root:

```
make flow KIT=sky130
```

It runs the sizer (`make size`, which renews `design/sky130/sizes.toml` and
`design/sky130/fit.toml`), then builds the netlists, the testbench decks, the layout and
the fits, rebuilds
the sizes that sign-off holds against the committed ones, and runs
`signoff run signoff/bioamp_sky130.toml`. Only a last line of SIGNOFF PASS is signed
off. The sizer sizes sky130 only in this release, so `make flow KIT=sg13g2` stops at its
first step with `cesta-noise: the sizer sizes the sky130 block only in this release, not
sg13g2`.

A run of `make flow KIT=sky130` on a fresh clone of the previous release (commit 5ff3722),
with an empty HOME on six cores (`taskset -c 2-7`, so `JOBS=3` by default) while another
job used the other two, took 18 min 26 s and left the committed files unchanged. Each step
printed last the line below. The layout row is the last line of `make layout KIT=sky130`
in this release, and the sign-off row that of `signoff run signoff/bioamp_sky130.toml` on
the extracted block in this release, which took 20 min 33 s on six to eight cores.

| Step | Command | Last line printed |
| --- | --- | --- |
| sizer | `cesta-noise size --kit sky130` | `miss: PSRR 62.3 dB at sf_cold under 66 dB` |
| netlists | xschem, then `cesta-noise netlist` | (nothing; the netlists are `build/sky130/bioamp_ota.spice` and `build/sky130/bioamp.spice`) |
| testbenches | xschem (`make benches`) | (nothing; the decks are `build/sky130/bench/bioamp_tb_*.spice`) |
| layout | Magic's generators, one script for each block, then `layout/sky130/bioamp.py` | `bioamp: wrote build/sky130/bioamp.gds, 682.98 x 320.60 um, 218962 um2` |
| fits | `cesta-noise fit --kit sky130` | `smallest_residual = 2.8939e-05` |
| rebuilt sizes | `cesta-noise size --kit sky130 --out build/sky130/sizes.toml` | `miss: PSRR 62.3 dB at sf_cold under 66 dB` |
| sign-off | `signoff run signoff/bioamp_sky130.toml` | `SIGNOFF OPEN bioamp_sky130 (not signed off): 5 passed; open: spec; not applicable: lef, goals, faults` |

The block is not signed off. Every row holds on the schematic at every corner and in the
Monte Carlo. The layout passes drc, lvs and pex, but on its extracted netlist ngspice finds
no operating point at tt and the cold corners, so the items after extraction fail, and
the agreement rows wait for their bench, each listed in `signoff/pending`. The sizer's
one miss is its own PSRR target with 10% margin, not the specification's row
(`cesta:miss:psrr_target`). The datasheet of the block at schematic level is
`doc/bioamp_sky130.rst`.

Two more commands cover the daily work:

| Command | What it does |
| --- | --- |
| `make signoff KIT=sky130` | builds the netlists, testbench decks, layout and fits from the committed sizes, rebuilds the sizes, and runs `signoff run signoff/bioamp_sky130.toml` on the extracted block |
| `make test` | runs the tests (`python3 -m pytest -q`) |

Further targets renew the committed views and measure the tools.

| Command | What it does |
| --- | --- |
| `make size KIT=sky130` | runs `cesta-noise size`, which writes `design/sky130/sizes.toml` and `design/sky130/fit.toml` |
| `make fit KIT=<kit>` | renews `design/<kit>/fit.toml` and its plots from the sizes file |
| `make ota-bench KIT=sky130` | runs the open-loop bench of the OTA core at every corner |
| `make bench-size KIT=sky130` | times one sizing run against one OTA bench run at tt and prints the ratio and the rounds |

Every target takes `JOBS=N`, the ngspice runs at once (half the cores by default).

`.ci/run` installs what the check needs, builds the sky130 views and both kits' fits from
source, runs `make test` and `signoff run` on both configurations, and prints
`signoff/pending` last. For sky130 it runs the layout's drc, lvs and pex (`--only
drc,lvs,pex`), then the verdict with `-D bioamp_layout= -D netlist=schematic`, which holds
the schematic to the rows as the variant `bioamp_sky130-schematic`. The extracted block's benches are left out of CI because their operating points do
not converge and the run took 31 minutes on eight cores.

## Sign-off

`signoff` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`
with its reason, and the block is not signed off. The specification is the locked
`signoff/bioamp_sky130.limits.toml`, included by `signoff/bioamp_sky130.toml`.

## Noise calculator

`cesta-noise noise CASE.toml` prints the output noise of uncorrelated sources, each shaped
by its own transfer function, as `name = number` lines: the density of each source and of
the total at every spot frequency (`density_<source>_f<Hz>`, in the output's unit squared
per hertz), then the rms over the band (`rms_<source>`, `rms_total`). Run it as
`PYTHONPATH=src python3 -m cesta_noise.cli noise CASE.toml` from a checkout, or as
`cesta-noise noise CASE.toml` after `pip install .`. Constants are the exact SI values.

A case file is TOML with these keys.

| Key | Meaning |
| --- | --- |
| `temperature_k` | temperature in kelvin |
| `band_hz` | `[f1, f2]`, the band of the rms; `f2` may be `inf`, and `f1` may be 0 when no source is flicker noise |
| `spot_hz` | frequencies at which densities are printed |
| `[[source]]` | one table a source, with `name`, `kind`, its parameters and an optional `transfer` |

The kinds and their parameters are the following.

| Kind | Density | Parameters |
| --- | --- | --- |
| `resistor` | 4kTR (V²/Hz) | `resistance_ohm` |
| `resistor_current` | 4kT/R (A²/Hz) | `resistance_ohm` |
| `channel` | 4kT·γ·gm (A²/Hz) | `gm_s`, `gamma` |
| `flicker` | K/(Cox·W·L·f^α) (V²/Hz) | `k_v2f`, `cox_f_m2`, `w_m`, `l_m`, optional `alpha` (1) |
| `shot` | 2qI (A²/Hz) | `current_a` |

`transfer = {gain = G, poles_hz = [...], zeros_hz = [...]}` gives
H(f) = G·Π(1 + jf/fz)/Π(1 + jf/fp), where a zero at 0 Hz stands for a factor jf. Without
it a source reaches the output with a gain of 1. Sources are taken as uncorrelated, and a
source given with `correlated_with` is refused. A bad value, an unknown kind or key, a
missing key, a garbled file or a missing file stops the command with a message and no
output.

The band is integrated between the corners of each transfer function in log frequency, and
above the last corner on a finite interval (f = f_c/t), so the result does not depend on
the frequency scale. Each segment's error estimate must stay within 1e-9 of its value, or
the command stops. A source whose band power does not converge (white or flicker noise up
to infinity without enough poles, flicker noise down from 0 Hz) is refused before any
integration, with its name.

The RC low-pass is the worked example (`tests/cases/rc_lowpass.toml`): 1 kOhm at 300 K
into 1 nF, whose pole is 1/(2πRC) = 159154.94 Hz.

```toml
temperature_k = 300.0
band_hz       = [0.0, inf]
spot_hz       = [1e3, 159154.94309189535, 1e7]

[[source]]
name           = "r1"
kind           = "resistor"
resistance_ohm = 1e3
transfer       = {gain = 1.0, poles_hz = [159154.94309189535]}
```

From 0 Hz to infinity the output noise is kT/C, so `rms_total = 2.035177388e-06` V, the
square root of kT/C = 4.1419e-12 V². The density at the pole is half of its low-frequency
value of 1.657e-17 V²/Hz.

## Fitted kit constants

`make fit KIT=sky130` (or `KIT=sg13g2`) runs `cesta-noise fit`, which simulates every
device role of the OTA core in `design/<kit>/sizes.toml` alone, at every corner of the
specification, with one ngspice `.noise` run each. It fits gamma from the white plateau,
K and alpha from the flicker region, records the gate current, and writes
`design/<kit>/fit.toml`, the plots and tables in `doc/fit/`. A fit whose residual is over
5% stops the command. `cesta-noise gate --kit sg13g2` prints the input pair's gate
current against its gate-source voltage. The method and results are in `doc/fit.rst`.

Both commands take `--jobs N`, the number of ngspice runs at once. It must be a whole
number of 1 or more, and it defaults to half the machine's cores (at least 1) to leave
room for other runs on a shared machine. The fit writes `fit.toml`, the plots and the
report under temporary names and moves them into place only when all of them are made,
so a failed run leaves the committed files as they were.

`fit.toml` starts with the model libraries that the runs loaded, with `$PDK_ROOT` written
in place of the kits' folder. Each `[[fit]]` table records how its role is built, so that
the fitted device can be rebuilt from the file alone.

| Key | Meaning |
| --- | --- |
| `unit_w_um`, `unit_l_um` | width and length of one unit |
| `parallel`, `series` | parallel strings, and units in series in each string |
| `total_w_um`, `total_l_um` | unit width times `parallel`, unit length times `series` |

## Sizer

`cesta-noise size --kit sky130` picks the sizes of the OTA core, the bias cell and C1/C2
from the locked specification and the fitted constants, alternating with the fit until
no size moves by more than 1%. It writes `design/sky130/sizes.toml` with its predictions
at every corner (tables `[prediction.<case>]`, `[summary]` and `misses`) and the
`fit.toml` of the chosen sizes, and prints the worst case of each figure and every
target that it misses. Two runs give byte-identical files. The method, the targets and
the predictions against ngspice are in `doc/sizer.rst`. The sizer sizes sky130 only.

## Repository

The tree follows the flow from sizes to sign-off.

| Path | Contents |
| --- | --- |
| `src/cesta_noise/` | the Python package: noise sources, spectrum and band integration, noise calculator, kits, sizes file, role and part netlist, ngspice runner, fits, amplifier model, bias cell deck, sizer, OTA bench runner, TC bench, pseudo-resistor study, command line |
| `design/<kit>/` | `sizes.toml`, the single source of sizes for schematic and layout, and the generated `fit.toml` |
| `circuits/` | xschem schematics, symbols and testbenches |
| `layout/` | Magic Tcl for devices and klayout.db placement and wiring |
| `signoff/` | sign-off configuration, locked limits and `pending` |
| `tests/` | pytest; `tests/cases/` for inputs the project writes, `tests/faults/` for deliberate test bugs applied to copies |
| `doc/` | the datasheet `bioamp_sky130.rst`, reports and `design_review.rst` |

The sky130 sizes are the sizer's, and the sg13g2 sizes are still hand-picked. Each device role (input pair, NMOS mirror, PMOS mirror, tail,
bias) is a number of parallel strings of series units, which the netlist step types out
as `ota_<role>` subcircuits from the sizes file. The rest of the block is drawn with
`part_*` symbols (MOS, poly resistor, MiM array), and the netlist step types out each
`part_<name>` subcircuit from its table of the sizes file, so no size is typed by hand in
a schematic.

The testbenches `circuits/sky130/bioamp_tb_*.sch` are typed out by
`circuits/sky130/bench_schematics.py`, and the box symbols of the parts by
`circuits/sky130/box_symbols.sh`; a test holds the committed files equal to their
generators' output. `make benches KIT=sky130` netlists the testbenches into
`build/sky130/bench/`, where `signoff/bioamp_sky130.toml` finds them. The study of
the pseudo-resistor conductance, outside sign-off, is
`PYTHONPATH=src python3 -m cesta_noise.prstudy --jobs 2` (`doc/pseudo_resistor_study.rst`).
