v {xschem version=3.4.5 file_version=1.2
* ========================================================================
* bioamp_tb_settle.sch  settling of bioamp after power-up and overload, typed by bench_schematics.py
* ========================================================================
}
G {}
K {}
V {}
S {}
E {}
T {VDD ramped with every node discharged, RST to 150 ms; 50 mV overload at 175 ms, RST 176 to 326 ms} -200 -300 0 0 0.25 0.25 {}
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
C {vsource.sym} 100 -150 0 0 {name=VSUP value="dc \{vdd\} pwl(0 0 10u \{vdd\})" savecurrent=false}
C {gnd.sym} 100 -100 0 0 {name=l1 lab=GND}
C {vsource.sym} 150 160 0 0 {name=VECM value="dc 0" savecurrent=false}
C {gnd.sym} 150 210 0 0 {name=l2 lab=GND}
C {gnd.sym} 380 160 0 0 {name=l4 lab=GND}
C {vsource.sym} 420 180 0 0 {name=VRST value="dc 0 pwl(0 0 10u \{vdd\} 150m \{vdd\} 150.001m 0 176m 0 176.001m \{vdd\} 326m \{vdd\} 326.001m 0)" savecurrent=false}
C {gnd.sym} 420 230 0 0 {name=l5 lab=GND}
C {capa.sym} 600 30 0 0 {name=CLOAD m=1 value=\{cload\}}
C {gnd.sym} 600 80 0 0 {name=l6 lab=GND}
C {lab_pin.sym} 600 0 0 1 {name=l7 lab=OUT}
C {lab_pin.sym} 240 -40 0 0 {name=l8 lab=INP}
C {lab_pin.sym} 240 40 0 0 {name=l9 lab=INN}
C {lab_pin.sym} 100 -200 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 420 130 0 1 {name=l11 lab=RST}
C {lab_pin.sym} 150 120 0 0 {name=l12 lab=ECM}
C {vsource.sym} 150 -10 0 0 {name=VIP value="dc 0 pwl(0 0 175m 0 175.001m 25m)" savecurrent=false}
C {vsource.sym} 200 70 0 0 {name=VIN value="dc 0 pwl(0 0 175m 0 175.001m -25m)" savecurrent=false}
C {code_shown.sym} -200 300 0 0 {name=BENCH only_toplevel=true value="
.control
op
let rest = v(out)
set rest_value = $&rest
tran 20u 347m 0 100u uic
let dev = abs(v(out) - $rest_value) gt 0.01
let window = (time ge 0.150001) * (time le 0.17)
let late = vecmax(dev * window * time)
let settle_power_up_ms = 1e3 * (late - 0.150001) * (late ge 0.150001)
meas tran out_end_power_up_error_mv find v(out) at=0.17
let power_up_error_mv = 1e3 * (out_end_power_up_error_mv - $rest_value)
print settle_power_up_ms power_up_error_mv
meas tran vp_up find v(xdut.otap) at=0.15
meas tran vn_up find v(xdut.otan) at=0.15
meas tran vc_up find v(xdut.vcm) at=0.15
let input_offset_mv = 1e3 * max(abs(vp_up - vc_up), abs(vn_up - vc_up))
print input_offset_mv
let dev = abs(v(out) - $rest_value) gt 0.01
let window = (time ge 0.326001) * (time le 0.346)
let late = vecmax(dev * window * time)
let settle_overload_ms = 1e3 * (late - 0.326001) * (late ge 0.326001)
meas tran out_end_overload_error_mv find v(out) at=0.346
let overload_error_mv = 1e3 * (out_end_overload_error_mv - $rest_value)
print settle_overload_ms overload_error_mv
meas tran vp_over find v(xdut.otap) at=0.326
meas tran vn_over find v(xdut.otan) at=0.326
meas tran vc_over find v(xdut.vcm) at=0.326
let input_offset_mv = 1e3 * max(abs(vp_over - vc_over), abs(vn_over - vc_over))
print input_offset_mv
.endc
"}
