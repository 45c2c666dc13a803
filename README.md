# cesta-noise

cesta-noise picks device sizes for biopotential front ends from their noise budget. It
holds the noise models of the reference notes as code, fits their constants to each
kit's device models with ngspice, and sizes a capacitive-feedback neural and ECG
amplifier, bioamp. The same block is carried through schematic, layout and sign-off on
SKY130 (sky130A) and IHP SG13G2, so that every prediction of the tool is held against a
signed-off block.

This release builds the OTA core of bioamp (`bioamp_ota`) on sky130: a drawn xschem
schematic sized from `design/sky130/sizes.toml`, its open-loop testbench, and a layout
of devices from Magic's generators placed and wired with klayout.db.

## Set-up

The machine needs xschem, Magic, Netgen, KLayout (with its Python module), ngspice,
the sky130A kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Python
3.11 with numpy, scipy and pytest runs the package and its tests.

Two commands cover the work, both from the repository's root:

| Command | What it does |
| --- | --- |
| `make signoff KIT=sky130` | builds the netlist and layout of the sky130 OTA core and runs `signoff run signoff/bioamp_sky130.toml` |
| `make test` | runs the tests (`python3 -m pytest -q`) |

`.ci/run` installs what the check needs, builds both views from source, runs `make test`
and the sign-off run, and prints `signoff/pending` last.

## Sign-off

`signoff` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`
with its reason, and the block is not signed off. The specification is the locked
`signoff/bioamp_sky130.limits.toml`, included by `signoff/bioamp_sky130.toml`.

## Repository

The tree follows the flow from sizes to sign-off.

| Path | Contents |
| --- | --- |
| `src/cesta_noise/` | the Python package: kits, sizes file, role netlist, command line |
| `design/sky130/` | `sizes.toml`, the single source of sizes for schematic and layout |
| `circuits/` | xschem schematics, symbols and testbenches |
| `layout/` | Magic Tcl for devices and klayout.db placement and wiring |
| `signoff/` | sign-off configuration, locked limits and `pending` |
| `tests/` | pytest |
| `doc/` | reports and `design_review.rst` |

The sizes of the first release are hand-picked against the budgets of the plan until
the sizer replaces them. Each device role (input pair, NMOS mirror, PMOS mirror, tail,
bias) is a number of parallel strings of series units, which the netlist step types out
as `ota_<role>` subcircuits from the sizes file.
