v {xschem version=3.4.5 file_version=1.2
* ========================================================================
* bioamp.sch  capacitive-feedback biopotential amplifier on sky130
* ========================================================================
}
G {}
K {}
V {}
S {}
E {}
T {electrodes AC-coupled through C1, gain C1/C2, sizes from design/sky130/sizes.toml} 0 -820 0 0 0.35 0.35 {}
T {DC feedback: OUT shifted down, low-passed, then through the inverting pseudo-resistor} 330 760 0 0 0.25 0.25 {}
T {RST high: fast-settle elements across the inverting pseudo-resistor and the low-pass, OTAP and VCMF shorted to VCM} 330 790 0 0 0.25 0.25 {}
T {C1P} 85 -250 0 0 0.25 0.25 {}
T {RST switches in an isolated p-well on VCM (a junction to VSS would leak more than a pseudo-resistor carries), gated by the element's gate RG} 330 -420 0 0 0.2 0.2 {}
T {C1N} 85 150 0 0 0.25 0.25 {}
N 0 -200 70 -200 {lab=INP}
N 0 200 70 200 {lab=INN}
N 130 -200 300 -200 {lab=OTAP}
N 300 -200 300 -40 {lab=OTAP}
N 300 -40 480 -40 {lab=OTAP}
N 300 -200 300 -240 {lab=OTAP}
N 300 -200 400 -200 {lab=OTAP}
N 400 -200 400 -240 {lab=OTAP}
N 400 -200 500 -200 {lab=OTAP}
N 500 -200 500 -240 {lab=OTAP}
N 400 -300 400 -340 {lab=VCMF}
N 130 200 300 200 {lab=OTAN}
N 300 200 300 40 {lab=OTAN}
N 300 40 480 40 {lab=OTAN}
N 300 200 300 300 {lab=OTAN}
N 300 300 520 300 {lab=OTAN}
N 300 300 300 400 {lab=OTAN}
N 300 400 520 400 {lab=OTAN}
N 300 400 300 680 {lab=OTAN}
N 300 680 470 680 {lab=OTAN}
N 720 0 800 0 {lab=OUT}
N 580 300 800 300 {lab=OUT}
N 800 300 800 0 {lab=OUT}
N 800 0 1120 0 {lab=OUT}
N 1120 0 1200 0 {lab=OUT}
N 1120 0 1120 520 {lab=OUT}
N 1120 520 1080 520 {lab=OUT}
N 580 400 640 400 {lab=FB}
N 640 400 700 400 {lab=FB}
N 640 400 640 440 {lab=FB}
N 700 400 730 400 {lab=FB}
N 700 400 700 460 {lab=FB}
N 700 460 730 460 {lab=FB}
N 700 460 700 520 {lab=FB}
N 700 520 730 520 {lab=FB}
N 700 520 700 580 {lab=FB}
N 700 580 730 580 {lab=FB}
N 700 580 700 680 {lab=FB}
N 700 680 630 680 {lab=FB}
N 790 400 850 400 {lab=SH}
N 850 400 850 460 {lab=SH}
N 790 460 850 460 {lab=SH}
N 850 460 850 520 {lab=SH}
N 790 520 850 520 {lab=SH}
N 850 520 850 580 {lab=SH}
N 790 580 850 580 {lab=SH}
N 850 520 920 520 {lab=SH}
C {ipin.sym} 0 -200 0 0 {name=p1 lab=INP}
C {ipin.sym} 0 200 0 0 {name=p2 lab=INN}
C {opin.sym} 1200 0 0 0 {name=p3 lab=OUT}
C {iopin.sym} -180 -720 0 1 {name=p4 lab=VDD}
C {iopin.sym} -180 -690 0 1 {name=p5 lab=VSS}
C {ipin.sym} -160 -660 0 0 {name=p6 lab=RST}
C {part_mim.sym} 100 -200 1 0 {name=C1P role=c1 spiceprefix=X}
C {part_mim.sym} 100 200 1 0 {name=C1N role=c1 spiceprefix=X}
C {lab_pin.sym} 300 -40 0 0 {name=l1 lab=OTAP}
C {lab_pin.sym} 300 40 0 0 {name=l2 lab=OTAN}
C {bioamp_ota.sym} 600 0 0 0 {name=XOTA}
C {lab_pin.sym} 580 -110 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 580 110 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 620 110 0 1 {name=l5 lab=VBP}
C {part_mim.sym} 300 -270 2 0 {name=C2P role=c2 spiceprefix=X}
C {lab_pin.sym} 300 -300 0 0 {name=l6 lab=VSS}
C {pseudo_resistor.sym} 400 -270 2 0 {name=XPRP}
C {lab_pin.sym} 400 -340 0 1 {name=l7 lab=VCMF}
C {part_nmos.sym} 480 -270 2 1 {name=MSWP role=rst_switch spiceprefix=X}
C {lab_pin.sym} 460 -270 0 0 {name=l8 lab=RG}
C {lab_pin.sym} 500 -300 0 1 {name=l9 lab=VCM}
C {lab_pin.sym} 520 -270 0 1 {name=l10 lab=VCM}
C {part_mim.sym} 550 300 3 0 {name=C2N role=c2 spiceprefix=X}
C {pseudo_resistor.sym} 550 400 3 0 {name=XPRN}
C {lab_pin.sym} 640 400 0 0 {name=l11 lab=FB}
C {part_mim.sym} 640 470 0 0 {name=CLP role=c_lowpass spiceprefix=X}
C {lab_pin.sym} 640 500 0 0 {name=l12 lab=VSS}
C {pseudo_resistor.sym} 760 400 3 0 {name=XLP1}
C {pseudo_resistor.sym} 760 460 3 0 {name=XLP2}
C {pseudo_resistor.sym} 760 520 3 0 {name=XLP3}
C {pseudo_resistor.sym} 760 580 3 0 {name=XLP4}
C {lab_pin.sym} 850 400 0 1 {name=l13 lab=SH}
C {level_shifter.sym} 1000 520 0 0 {name=XSHIFT}
C {lab_pin.sym} 1000 460 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 980 580 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1020 580 0 1 {name=l16 lab=VBN}
C {rst_element.sym} 550 680 0 0 {name=XRSTE}
C {lab_pin.sym} 530 620 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 570 620 0 1 {name=l18 lab=VBP}
C {lab_pin.sym} 510 740 0 0 {name=l19 lab=RST}
C {lab_pin.sym} 550 740 0 1 {name=l20 lab=VCM}
C {lab_pin.sym} 590 740 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 470 700 0 0 {name=l35 lab=SH}
C {lab_pin.sym} 630 700 0 1 {name=l36 lab=FB}
C {lab_pin.sym} 590 620 0 1 {name=l37 lab=RG}
C {bias_cell.sym} 100 -560 0 0 {name=XBIAS}
C {lab_pin.sym} 80 -620 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 80 -500 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 180 -580 0 1 {name=l24 lab=VBP}
C {lab_pin.sym} 180 -540 0 1 {name=l25 lab=VBN}
C {vcm_generator.sym} 500 -560 0 0 {name=XVCM}
C {lab_pin.sym} 480 -620 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 480 -500 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 420 -580 0 0 {name=l28 lab=VBP}
C {lab_pin.sym} 580 -580 0 1 {name=l29 lab=VCM}
C {lab_pin.sym} 580 -540 0 1 {name=l30 lab=VCMF}
C {part_nmos.sym} 800 -560 0 0 {name=MSWF role=rst_switch spiceprefix=X}
C {lab_pin.sym} 820 -590 0 1 {name=l31 lab=VCMF}
C {lab_pin.sym} 780 -560 0 0 {name=l32 lab=RG}
C {lab_pin.sym} 820 -530 0 1 {name=l33 lab=VCM}
C {lab_pin.sym} 840 -560 0 1 {name=l34 lab=VCM}
