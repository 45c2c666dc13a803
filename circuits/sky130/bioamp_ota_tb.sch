v {xschem version=3.4.5 file_version=1.2
* ========================================================================
* bioamp_ota_tb.sch  open-loop testbench of the bioamp OTA core
* ========================================================================
}
G {}
K {}
V {}
S {}
E {}
T {open-loop testbench: LSERVO holds OUT at vout_op at DC, CSERVO grounds INN for AC} -200 -560 0 0 0.3 0.3 {}
T {corner.spice is written per corner by the runner} -200 -520 0 0 0.2 0.2 {}
C {bioamp_ota.sym} 400 -300 0 0 {name=XOTA}
C {lab_pin.sym} 380 -410 0 0 {name=l1 lab=VDD}
C {gnd.sym} 380 -190 0 0 {name=l2 lab=GND}
C {lab_pin.sym} 280 -340 0 0 {name=l3 lab=INP}
C {lab_pin.sym} 280 -260 0 0 {name=l4 lab=INN}
C {lab_pin.sym} 520 -300 0 1 {name=l5 lab=OUT}
C {lab_pin.sym} 420 -190 0 1 {name=l6 lab=VBP}
C {vsource.sym} -200 -300 0 0 {name=VSUP value="dc \{vdd\}" savecurrent=false}
C {lab_pin.sym} -200 -330 0 0 {name=l7 lab=VDD}
C {gnd.sym} -200 -270 0 0 {name=l8 lab=GND}
C {isource.sym} -80 -300 0 0 {name=IREF value="dc \{iref\}"}
C {lab_pin.sym} -80 -330 0 0 {name=l9 lab=VBP}
C {gnd.sym} -80 -270 0 0 {name=l10 lab=GND}
C {vsource.sym} 40 -300 0 0 {name=VCM value="dc \{vcm\}" savecurrent=false}
C {lab_pin.sym} 40 -330 0 0 {name=l11 lab=CM}
C {gnd.sym} 40 -270 0 0 {name=l12 lab=GND}
C {vsource.sym} 160 -380 0 0 {name=VID value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} 160 -410 0 0 {name=l13 lab=INP}
C {lab_pin.sym} 160 -350 0 0 {name=l14 lab=CM}
C {capa.sym} 600 -270 0 0 {name=CLOAD m=1 value=\{cload\}}
C {lab_pin.sym} 600 -300 0 0 {name=l15 lab=OUT}
C {gnd.sym} 600 -240 0 0 {name=l16 lab=GND}
C {vcvs.sym} 760 -300 0 0 {name=ESERVO value=1}
C {lab_pin.sym} 760 -330 0 0 {name=l17 lab=SRV}
C {lab_pin.sym} 760 -270 0 0 {name=l18 lab=CM}
C {lab_pin.sym} 720 -320 0 0 {name=l19 lab=OUT}
C {lab_pin.sym} 720 -280 0 0 {name=l20 lab=OREF}
C {vsource.sym} 760 -140 0 0 {name=VOUTREF value="dc \{vout_op\}" savecurrent=false}
C {lab_pin.sym} 760 -170 0 0 {name=l21 lab=OREF}
C {gnd.sym} 760 -110 0 0 {name=l22 lab=GND}
C {ind.sym} 880 -300 0 0 {name=LSERVO m=1 value=1G}
C {lab_pin.sym} 880 -330 0 0 {name=l23 lab=SRV}
C {lab_pin.sym} 880 -270 0 0 {name=l24 lab=INN}
C {capa.sym} 1000 -300 0 0 {name=CSERVO m=1 value=1}
C {lab_pin.sym} 1000 -330 0 0 {name=l25 lab=INN}
C {gnd.sym} 1000 -270 0 0 {name=l26 lab=GND}
C {code_shown.sym} -200 -100 0 0 {name=BENCH only_toplevel=true value="
.include corner.spice
.include bioamp_ota.spice

.control
* operating point
op
let v_tail = v(xota.tail)
let v_x1   = v(xota.x1)
let v_x2   = v(xota.x2)
let v_y    = v(xota.y)
let v_out  = v(out)
let i_vdd  = -i(vsup)
print v_tail v_x1 v_x2 v_y v_out i_vdd

* pair transconductance
let gm_pair = 0
foreach dev $pair_units
  let gm_pair = gm_pair + @\{$dev\}[gm]
end
print gm_pair

* branch currents, one unit per string
let i_tail = 0
foreach dev $tail_strings
  let i_tail = i_tail + abs(@\{$dev\}[id])
end
let i_branch_y = 0
foreach dev $branch_y_strings
  let i_branch_y = i_branch_y + abs(@\{$dev\}[id])
end
let i_branch_out = 0
foreach dev $branch_out_strings
  let i_branch_out = i_branch_out + abs(@\{$dev\}[id])
end
let i_bias = 0
foreach dev $bias_strings
  let i_bias = i_bias + abs(@\{$dev\}[id])
end
print i_tail i_branch_y i_branch_out i_bias

* mirror units
foreach dev $mirror_units
  print @\{$dev\}[gm] @\{$dev\}[gmbs] @\{$dev\}[gds] @\{$dev\}[cgg]
end

* open-loop response
ac dec 20 0.1 1g
let a_ol_mag_db = db(v(out) / (v(inp) - v(inn)))
meas ac a_ol_db find a_ol_mag_db at=1
meas ac ugf_hz when a_ol_mag_db=0
let a_ol_phase = 180 / pi * cph(v(out) / (v(inp) - v(inn)))
let point = 0
while point < length(frequency)
  let f_point = real(frequency[point])
  let m_point = a_ol_mag_db[point]
  let p_point = a_ol_phase[point]
  echo ac_point = $&f_point $&m_point $&p_point
  let point = point + 1
end

* noise from the differential source
* inoise_total takes the gain of each segment at its upper end, so the
* grid is fine enough to keep that error below 1 percent here
noise v(out) vid dec 100 1 1000 1
print all
setplot noise1
let point = 0
while point < length(frequency)
  let f_point = real(frequency[point])
  let out_point = onoise_spectrum[point]
  let in_point = inoise_spectrum[point]
  echo noise_point = $&f_point $&out_point $&in_point
  let point = point + 1
end

* common-mode window
foreach level $window_vcm
  alter vcm dc = $level
  op
  let level_out = v(out)
  set out_level = $&level_out
  ac lin 1 1 1
  let gain_db = db(v(out) / (v(inp) - v(inn)))
  echo sweep_point = $level $&gain_db $out_level
  destroy all
end
.endc
"}
