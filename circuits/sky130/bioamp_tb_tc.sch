v {xschem version=3.4.5 file_version=1.2
* ========================================================================
* bioamp_tb_tc.sch  bioamp with the poly resistors' temperature coefficient, typed by bench_schematics.py
* ========================================================================
}
G {}
K {}
V {}
S {}
E {}
T {run by cesta_noise.tcbench, which scales the res_xhigh_po bodies by their tc1 and tc2; RST low} -200 -300 0 0 0.25 0.25 {}
N 100 -180 100 -200 {lab=VDD}
N 100 -200 380 -200 {lab=VDD}
N 380 -200 380 -110 {lab=VDD}
N 100 -120 100 -100 {lab=GND}
N 150 -40 280 -40 {lab=INP}
N 150 20 150 60 {lab=ECM}
N 200 40 280 40 {lab=INN}
N 200 100 200 120 {lab=ECM}
N 150 60 150 120 {lab=ECM}
N 150 120 200 120 {lab=ECM}
N 150 120 150 130 {lab=ECM}
N 150 190 150 210 {lab=GND}
N 380 110 380 160 {lab=GND}
N 420 110 420 150 {lab=RST}
N 420 210 420 230 {lab=GND}
N 520 0 600 0 {lab=OUT}
N 600 60 600 80 {lab=GND}
C {bioamp.sym} 400 0 0 0 {name=XDUT}
C {vsource.sym} 100 -150 0 0 {name=VSUP value="dc \{vdd\}" savecurrent=false}
C {gnd.sym} 100 -100 0 0 {name=l1 lab=GND}
C {vsource.sym} 150 160 0 0 {name=VECM value="dc 0" savecurrent=false}
C {gnd.sym} 150 210 0 0 {name=l2 lab=GND}
C {gnd.sym} 380 160 0 0 {name=l4 lab=GND}
C {vsource.sym} 420 180 0 0 {name=VRST value="dc 0" savecurrent=false}
C {gnd.sym} 420 230 0 0 {name=l5 lab=GND}
C {capa.sym} 600 30 0 0 {name=CLOAD m=1 value=\{cload\}}
C {gnd.sym} 600 80 0 0 {name=l6 lab=GND}
C {lab_pin.sym} 600 0 0 1 {name=l7 lab=OUT}
C {lab_pin.sym} 240 -40 0 0 {name=l8 lab=INP}
C {lab_pin.sym} 240 40 0 0 {name=l9 lab=INN}
C {lab_pin.sym} 100 -200 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 420 130 0 1 {name=l11 lab=RST}
C {lab_pin.sym} 150 120 0 0 {name=l12 lab=ECM}
C {vcvs.sym} 150 -10 0 0 {name=EIP value=0.5}
C {vcvs.sym} 200 70 0 0 {name=EIN value=-0.5}
C {lab_pin.sym} 110 -30 0 0 {name=l13 lab=D}
C {lab_pin.sym} 110 10 0 0 {name=l14 lab=GND}
C {lab_pin.sym} 160 50 0 0 {name=l15 lab=D}
C {lab_pin.sym} 160 90 0 0 {name=l16 lab=GND}
C {vsource.sym} -60 40 0 0 {name=VID value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} -60 10 0 0 {name=l17 lab=D}
C {gnd.sym} -60 70 0 0 {name=l18 lab=GND}
C {code_shown.sym} -200 300 0 0 {name=BENCH only_toplevel=true value="
.control
op
let idd_tc_ua = -i(vsup) * 1e6
print idd_tc_ua
ac dec 20 0.01 1meg
let adm_db = db(v(out) / (v(inp) - v(inn)))
meas ac peak_gain_tc_db max adm_db
let edge = peak_gain_tc_db - 3
meas ac edge_f_low_tc_hz when adm_db = $&edge rise=1
meas ac edge_f_high_tc_hz when adm_db = $&edge fall=last
let gain_tc_db = peak_gain_tc_db
let f_low_tc_hz = edge_f_low_tc_hz
let f_high_tc_hz = edge_f_high_tc_hz
print gain_tc_db f_low_tc_hz f_high_tc_hz
noise v(out) vid dec 100 1 1000
setplot noise1
let in2 = inoise_spectrum * inoise_spectrum
let f = frequency
let total = 0
let k = 1
while k < length(f)
  let total = total + 0.5 * (in2[k] + in2[k - 1]) * (f[k] - f[k - 1])
  let k = k + 1
end
let vn_in_tc_uvrms = sqrt(total) * 1e6
print vn_in_tc_uvrms
.endc
"}
