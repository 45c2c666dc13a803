# ========================================================================
# bench_schematics.py  types out the xschem testbenches of bioamp
# ========================================================================
# usage: python3 circuits/sky130/bench_schematics.py [--out FOLDER]
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "src"))
from cesta_noise.benchcode import AC, NOISE, OFFSET, REJECTION, SETTLE, SWING_CODE  # noqa: E402

GENERATOR = "bench_schematics.py"

# ------------------------------------------------------------------------
# Drawing shared by every bench
# ------------------------------------------------------------------------

HEAD = """v {{xschem version=3.4.5 file_version=1.2
* ========================================================================
* bioamp_tb_{name}.sch  {about}, typed by {generator}
* ========================================================================
}}
G {{}}
K {{}}
V {{}}
S {{}}
E {{}}
T {{{note}}} -200 -300 0 0 0.25 0.25 {{}}
N 100 -180 100 -200 {{lab=VDD}}
N 100 -200 380 -200 {{lab=VDD}}
N 380 -200 380 -110 {{lab=VDD}}
N 100 -120 100 -100 {{lab=GND}}
N 150 -40 280 -40 {{lab=INP}}
N 150 20 150 60 {{lab=ECM}}
N 200 40 280 40 {{lab=INN}}
N 200 100 200 120 {{lab=ECM}}
N 150 60 150 120 {{lab=ECM}}
N 150 120 200 120 {{lab=ECM}}
N 150 120 150 130 {{lab=ECM}}
N 150 190 150 210 {{lab=GND}}
N 380 110 380 160 {{lab=GND}}
N 420 110 420 150 {{lab=RST}}
N 420 210 420 230 {{lab=GND}}
N 520 0 600 0 {{lab=OUT}}
N 600 60 600 80 {{lab=GND}}
C {{bioamp.sym}} 400 0 0 0 {{name=XDUT}}
C {{vsource.sym}} 100 -150 0 0 {{name=VSUP value="{supply}" savecurrent=false}}
C {{gnd.sym}} 100 -100 0 0 {{name=l1 lab=GND}}
C {{vsource.sym}} 150 160 0 0 {{name=VECM value="dc 0" savecurrent=false}}
C {{gnd.sym}} 150 210 0 0 {{name=l2 lab=GND}}
C {{gnd.sym}} 380 160 0 0 {{name=l4 lab=GND}}
C {{vsource.sym}} 420 180 0 0 {{name=VRST value="{reset}" savecurrent=false}}
C {{gnd.sym}} 420 230 0 0 {{name=l5 lab=GND}}
C {{capa.sym}} 600 30 0 0 {{name=CLOAD m=1 value=\\{{cload\\}}}}
C {{gnd.sym}} 600 80 0 0 {{name=l6 lab=GND}}
C {{lab_pin.sym}} 600 0 0 1 {{name=l7 lab=OUT}}
C {{lab_pin.sym}} 240 -40 0 0 {{name=l8 lab=INP}}
C {{lab_pin.sym}} 240 40 0 0 {{name=l9 lab=INN}}
C {{lab_pin.sym}} 100 -200 0 0 {{name=l10 lab=VDD}}
C {{lab_pin.sym}} 420 130 0 1 {{name=l11 lab=RST}}
C {{lab_pin.sym}} 150 120 0 0 {{name=l12 lab=ECM}}
"""

# two electrode sources, each from the electrodes' common level
SOURCES = """C {{vsource.sym}} 150 -10 0 0 {{name=VIP value="{plus}" savecurrent=false}}
C {{vsource.sym}} 200 70 0 0 {{name=VIN value="{minus}" savecurrent=false}}
"""

# one differential source split in halves, for .noise
SPLIT = """C {vcvs.sym} 150 -10 0 0 {name=EIP value=0.5}
C {vcvs.sym} 200 70 0 0 {name=EIN value=-0.5}
C {lab_pin.sym} 110 -30 0 0 {name=l13 lab=D}
C {lab_pin.sym} 110 10 0 0 {name=l14 lab=GND}
C {lab_pin.sym} 160 50 0 0 {name=l15 lab=D}
C {lab_pin.sym} 160 90 0 0 {name=l16 lab=GND}
C {vsource.sym} -60 40 0 0 {name=VID value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} -60 10 0 0 {name=l17 lab=D}
C {gnd.sym} -60 70 0 0 {name=l18 lab=GND}
"""

CODE = """C {{code_shown.sym}} -200 300 0 0 {{name=BENCH only_toplevel=true value="
{code}
"}}
"""

SUPPLY = "dc \\{vdd\\}"

# ------------------------------------------------------------------------
# Stimuli and control blocks
# ------------------------------------------------------------------------

# RST high from power-up to 150 ms; a 50 mV overload at 175 ms, RST again from 176 to 326 ms
SETTLE_RST  = "dc 0 pwl(0 0 10u \\{vdd\\} 150m \\{vdd\\} 150.001m 0 176m 0 176.001m \\{vdd\\} 326m \\{vdd\\} 326.001m 0)"
SETTLE_PLUS = "dc 0 pwl(0 0 175m 0 175.001m 25m)"
SETTLE_MINUS = "dc 0 pwl(0 0 175m 0 175.001m -25m)"

SETTLE_CODE = ("""op
let rest = v(out)
set rest_value = $&rest
tran 20u 347m 0 100u uic
""" + SETTLE.format(rest="$rest_value", band=0.01, start=150.001e-3, stop=170e-3, name="settle_power_up_ms", error="power_up_error_mv") + "\n"
    + OFFSET.format(tag="up", at=150e-3) + "\n"
    + SETTLE.format(rest="$rest_value", band=0.01, start=326.001e-3, stop=346e-3, name="settle_overload_ms", error="overload_error_mv") + "\n"
    + OFFSET.format(tag="over", at=326e-3))

# VDD steps from 1.98 V to 1.62 V at 1 ms; the band is 10 mV plus a tenth of the step
STEP_SUPPLY = "dc 1.98 pwl(0 1.98 1m 1.98 1.001m 1.62)"
STEP_CODE = ("""alter vsup dc = 1.62
op
let rest = v(out)
set rest_value = $&rest
alter vsup dc = 1.98
tran 5u 32m 0 20u
""" + SETTLE.format(rest="$rest_value", band=0.01 + 0.036, start=1.001e-3, stop=31e-3, name="supply_step_ms", error="supply_step_error_mv")
    + """
let step_dev = abs(v(out) - $rest_value) * (time ge 1m)
let supply_step_peak_mv = 1e3 * vecmax(step_dev)
print supply_step_peak_mv""")

# 10 Hz at 5 mV peak, differential
SWING_PLUS = "dc 0 sin(0 2.5m 10)"
SWING_MINUS = "dc 0 sin(0 -2.5m 10)"

# cesta_noise.tcbench scales the res_xhigh_po bodies of the cell's netlist before this deck runs
TC_CODE = ("""op
let idd_tc_ua = -i(vsup) * 1e6
print idd_tc_ua
""" + AC.format(gain="gain_tc_db", low="f_low_tc_hz", high="f_high_tc_hz") + "\n"
    + NOISE.format(name="vn_in_tc_uvrms"))

# ------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------

BENCHES = {
    "op": dict(about="operating point and start-up of bioamp",
               note="the operating point starts from the zero-current state of the bias cell (VBP at VDD, VBN at VSS)",
               plus="dc 0", minus="dc 0",
               code=""".nodeset v(xdut.vbp)=\\{vdd\\} v(xdut.vbn)=0
.control
op
let idd_ua = -i(vsup) * 1e6
let vsg_bias_v = v(vdd) - v(xdut.vbp)
let out_v = v(out)
print idd_ua vsg_bias_v out_v
.endc"""),
    "ac": dict(about="gain and bandwidth of bioamp", note="differential drive on the electrodes, RST low",
               plus="dc 0 ac 0.5", minus="dc 0 ac 0.5 180",
               code=".control\n" + AC.format(gain="gain_db", low="f_low_hz", high="f_high_hz") + "\n.endc"),
    "noise": dict(about="input-referred noise of bioamp", note="VID split into halves on the electrodes, RST low",
                  split=True, code=".control\n" + NOISE.format(name="vn_in_uvrms") + "\n.endc"),
    "psrr": dict(about="supply rejection of bioamp at 50 Hz", note="differential drive, then VDD drive, RST low",
                 supply="dc \\{vdd\\} ac 0", plus="dc 0 ac 0.5", minus="dc 0 ac 0.5 180",
                 code=".control\n" + REJECTION.format(drive="alter vip acmag = 0\nalter vin acmag = 0\n"
                                                             "alter vsup acmag = 1", reference="v(vdd)",
                                                       name="psrr_db") + "\n.endc"),
    "cmrr": dict(about="common-mode rejection of bioamp at 50 Hz", note="differential drive, then common drive, RST low",
                 plus="dc 0 ac 0.5", minus="dc 0 ac 0.5 180",
                 code=".control\n" + REJECTION.format(drive="alter vip acmag = 1\nalter vin acmag = 1\n"
                                                             "alter vin acphase = 0", reference="v(inp)",
                                                       name="cmrr_db") + "\n.endc"),
    "settle": dict(about="settling of bioamp after power-up and overload",
                   note="VDD ramped with every node discharged, RST to 150 ms; 50 mV overload at 175 ms, RST 176 to 326 ms",
                   supply="dc \\{vdd\\} pwl(0 0 10u \\{vdd\\})", reset=SETTLE_RST,
                   plus=SETTLE_PLUS, minus=SETTLE_MINUS, code=".control\n" + SETTLE_CODE + "\n.endc"),
    "supply_step": dict(about="supply step response of bioamp", note="VDD from 1.98 V to 1.62 V at 1 ms, RST low",
                        supply=STEP_SUPPLY, plus="dc 0", minus="dc 0", code=".control\n" + STEP_CODE + "\n.endc"),
    "swing": dict(about="ECG swing distortion of bioamp", note="10 Hz differential sine of 5 mV peak, RST low",
                  plus=SWING_PLUS, minus=SWING_MINUS, code=".control\n" + SWING_CODE + "\n.endc"),
    "tc": dict(about="bioamp with the poly resistors' temperature coefficient",
               note="run by cesta_noise.tcbench, which scales the res_xhigh_po bodies by their tc1 and tc2; RST low",
               split=True, code=".control\n" + TC_CODE + "\n.endc"),
}


def schematic(name, bench):
    text = HEAD.format(name=name, about=bench["about"], generator=GENERATOR, note=bench["note"],
                       supply=bench.get("supply", SUPPLY), reset=bench.get("reset", "dc 0"))
    text += SPLIT if bench.get("split") else SOURCES.format(plus=bench["plus"], minus=bench["minus"])
    return text + CODE.format(code=bench["code"])


if __name__ == "__main__":
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent))
    out = Path(parser.parse_args().out)
    for name, bench in BENCHES.items():
        (out / f"bioamp_tb_{name}.sch").write_text(schematic(name, bench))
