# ========================================================================
# bench_schematics.py  types out the xschem testbenches of bioamp
# ========================================================================
# usage: python3 bench_schematics.py, from circuits/sky130
from pathlib import Path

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
# Control blocks
# ------------------------------------------------------------------------

# the input-referred density is OUT's over |A_dm(f)|, integrated by trapezoids
NOISE = """noise v(out) vid dec 100 1 1000
setplot noise1
let in2 = inoise_spectrum * inoise_spectrum
let f = frequency
let total = 0
let k = 1
while k < length(f)
  let total = total + 0.5 * (in2[k] + in2[k - 1]) * (f[k] - f[k - 1])
  let k = k + 1
end
let {name} = sqrt(total) * 1e6
print {name}"""

AC = """ac dec 20 0.01 1meg
let adm_db = db(v(out) / (v(inp) - v(inn)))
meas ac {gain} max adm_db
let edge = {gain} - 3
meas ac {low} when adm_db = $&edge rise=1
meas ac {high} when adm_db = $&edge fall=last
print {gain} {low} {high}"""

# the last sample outside the band, in ms after the edge (0 when none is), and OUT's distance from
# its rest at the end of the window
SETTLE = """let dev = abs(v(out) - {rest}) gt {band}
let window = (time ge {start}) * (time le {stop})
let late = vecmax(dev * window * time)
let {name} = 1e3 * (late - {start}) * (late ge {start})
meas tran out_end_{error} find v(out) at={stop}
let {error} = 1e3 * (out_end_{error} - {rest})
print {name} {error}"""

OFFSET = """meas tran vp_{tag} find v(xdut.otap) at={at}
meas tran vn_{tag} find v(xdut.otan) at={at}
meas tran vc_{tag} find v(xdut.vcm) at={at}
let input_offset_mv = 1e3 * max(abs(vp_{tag} - vc_{tag}), abs(vn_{tag} - vc_{tag}))
print input_offset_mv"""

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

# 10 Hz at 5 mV peak, differential; harmonics 2 to 5 of the last two periods
SWING_PLUS = "dc 0 sin(0 2.5m 10)"
SWING_MINUS = "dc 0 sin(0 -2.5m 10)"
SWING_CODE = """tran 50u 0.5 0.3 50u
linearize v(out)
let t = time
let y = v(out) - mean(v(out))
let w = 2 * pi * 10
let h1 = sqrt((2 * mean(y * cos(w * t))) ^ 2 + (2 * mean(y * sin(w * t))) ^ 2)
let h2 = sqrt((2 * mean(y * cos(2 * w * t))) ^ 2 + (2 * mean(y * sin(2 * w * t))) ^ 2)
let h3 = sqrt((2 * mean(y * cos(3 * w * t))) ^ 2 + (2 * mean(y * sin(3 * w * t))) ^ 2)
let h4 = sqrt((2 * mean(y * cos(4 * w * t))) ^ 2 + (2 * mean(y * sin(4 * w * t))) ^ 2)
let h5 = sqrt((2 * mean(y * cos(5 * w * t))) ^ 2 + (2 * mean(y * sin(5 * w * t))) ^ 2)
let swing_thd_pct = 100 * sqrt(h2 ^ 2 + h3 ^ 2 + h4 ^ 2 + h5 ^ 2) / h1
let swing_peak_v = h1
print swing_thd_pct swing_peak_v"""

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
                 code=""".control
ac lin 1 50 50
let adm = mag(v(out) / (v(inp) - v(inn)))
set adm_value = $&adm
alter vip acmag = 0
alter vin acmag = 0
alter vsup acmag = 1
ac lin 1 50 50
let avdd = mag(v(out) / v(vdd))
let psrr_db = db($adm_value / avdd)
print psrr_db
.endc"""),
    "cmrr": dict(about="common-mode rejection of bioamp at 50 Hz", note="differential drive, then common drive, RST low",
                 plus="dc 0 ac 0.5", minus="dc 0 ac 0.5 180",
                 code=""".control
ac lin 1 50 50
let adm = mag(v(out) / (v(inp) - v(inn)))
set adm_value = $&adm
alter vip acmag = 1
alter vin acmag = 1
alter vin acphase = 0
ac lin 1 50 50
let acm = mag(v(out) / v(inp))
let cmrr_db = db($adm_value / acm)
print cmrr_db
.endc"""),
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
    for name, bench in BENCHES.items():
        Path(f"bioamp_tb_{name}.sch").write_text(schematic(name, bench))
