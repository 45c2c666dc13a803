v {xschem version=3.4.5 file_version=1.2
* ========================================================================
* bioamp_tb_ac.sch  gain and bandwidth of bioamp, typed by bench_schematics.py
* ========================================================================
}
G {}
K {}
V {}
S {}
E {}
T {differential drive on the electrodes, RST low} -200 -300 0 0 0.25 0.25 {}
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
C {vsource.sym} 150 -10 0 0 {name=VIP value="dc 0 ac 0.5" savecurrent=false}
C {vsource.sym} 200 70 0 0 {name=VIN value="dc 0 ac 0.5 180" savecurrent=false}
C {code_shown.sym} -200 300 0 0 {name=BENCH only_toplevel=true value="
.control
ac dec 20 0.01 1meg
let adm_db = db(v(out) / (v(inp) - v(inn)))
meas ac peak_gain_db max adm_db
let edge = peak_gain_db - 3
meas ac edge_f_low_hz when adm_db = $&edge rise=1
meas ac edge_f_high_hz when adm_db = $&edge fall=last
let gain_db = peak_gain_db
let f_low_hz = edge_f_low_hz
let f_high_hz = edge_f_high_hz
print gain_db f_low_hz f_high_hz
.endc
"}
