v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 -300 0 0 {name=p1 lab=vdda}
C {ipin.sym} 40 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} 40 -220 0 0 {name=p3 lab=ibias}
C {iopin.sym} 300 -300 0 0 {name=p4 lab=vint}
C {iopin.sym} 300 -260 0 0 {name=p5 lab=vpf}
C {iopin.sym} 300 -220 0 0 {name=p6 lab=vprop}
C {ipin.sym} 40 -180 0 0 {name=p7 lab=pre_lo}
C {ipin.sym} 40 -140 0 0 {name=p8 lab=pre_mid}
C {ipin.sym} 40 -100 0 0 {name=p9 lab=pre_hi}
T {bias from ib_lpf} 60 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=M1 L=2 W=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=ibias}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=vdda}
T {same diode as the pumps, so the three bias outputs see one drain voltage} 60 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=M2 L=2 W=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} 280 100 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 320 130 0 1 {name=l7 lab=nbias}
C {lab_pin.sym} 320 100 0 1 {name=l8 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M3 L=2 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l9 lab=nbias}
C {lab_pin.sym} 280 300 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 320 330 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 320 300 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=M4 L=2 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 480 300 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 520 330 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 520 300 0 1 {name=l16 lab=vss}
T {wide tail, its drain sits near 0.25 V} 440 350 0 0 0.2 0.2 {}
T {reference buffer} 660 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 100 0 0 {name=M7 L=1 W=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l17 lab=vdda}
C {lab_pin.sym} 680 100 0 0 {name=l18 lab=mirror}
C {lab_pin.sym} 720 130 0 1 {name=l19 lab=mirror}
C {lab_pin.sym} 720 100 0 1 {name=l20 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=M8 L=1 W=32 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} 880 100 0 0 {name=l22 lab=mirror}
C {lab_pin.sym} 920 130 0 1 {name=l23 lab=drive}
C {lab_pin.sym} 920 100 0 1 {name=l24 lab=vdda}
T {M8 twice M7, so half of its current feeds the floating pair of the output control} 660 150 0 0 0.2 0.2 {}
T {16/1 and 32/1 for a low saturation voltage, since drive sits within 0.3 V of vdda at ff, 125 C and 1.71 V} 660 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=M5 L=1 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l25 lab=mirror}
C {lab_pin.sym} 680 300 0 0 {name=l26 lab=vref}
C {lab_pin.sym} 720 330 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 720 300 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M6 L=1 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l29 lab=drive}
C {lab_pin.sym} 880 300 0 0 {name=l30 lab=vmid}
C {lab_pin.sym} 920 330 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 920 300 0 1 {name=l32 lab=vss}
T {wide input pair near weak inversion for low offset and headroom} 660 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 100 0 0 {name=M9 L=0.5 W=12 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=l33 lab=vdda}
C {lab_pin.sym} 1080 100 0 0 {name=l34 lab=drive}
C {lab_pin.sym} 1120 130 0 1 {name=l35 lab=vref}
C {lab_pin.sym} 1120 100 0 1 {name=l36 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 300 0 0 {name=M10 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 270 0 1 {name=l37 lab=vref}
C {lab_pin.sym} 1080 300 0 0 {name=l38 lab=gn}
C {lab_pin.sym} 1120 330 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1120 300 0 1 {name=l40 lab=vss}
T {lvt push-pull output, sources or sinks 120 uA, rests at about 5 times the class-AB stack current} 1060 350 0 0 0.2 0.2 {}
T {M9 on drive and M10 on gn, so the rest current no longer hangs on vdda against the two thresholds} 1060 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 100 0 0 {name=R1 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 70 0 1 {name=l41 lab=drive}
C {lab_pin.sym} 1300 130 0 1 {name=l42 lab=miller}
C {lab_pin.sym} 1280 100 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 300 0 0 {name=C1 W=28 L=28 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1300 270 0 1 {name=l44 lab=miller}
C {lab_pin.sym} 1300 330 0 1 {name=l45 lab=vref}
T {1.6 pF Miller with 7 kohm, about 1/gm of the output pair at rest} 1260 350 0 0 0.2 0.2 {}
T {55 degrees or more at every corner and load} 1260 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 300 0 0 {name=C2 W=28.75 L=28.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1500 270 0 1 {name=l46 lab=vref}
C {lab_pin.sym} 1500 330 0 1 {name=l47 lab=vss}
T {1.67 pF local decoupling for pump edges} 1460 350 0 0 0.2 0.2 {}
T {vdda/2 for the buffer} 1660 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1700 100 0 0 {name=R2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 70 0 1 {name=l48 lab=vdda}
C {lab_pin.sym} 1700 130 0 1 {name=l49 lab=vmid}
C {lab_pin.sym} 1680 100 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1700 300 0 0 {name=R3 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 270 0 1 {name=l51 lab=vmid}
C {lab_pin.sym} 1700 330 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 1680 300 0 0 {name=l53 lab=vss}
T {separate 100 kohm pair, so presets on the ladder do not disturb vref} 1660 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 300 0 0 {name=C3 W=28.75 L=28.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1900 270 0 1 {name=l54 lab=vmid}
C {lab_pin.sym} 1900 330 0 1 {name=l55 lab=vss}
T {filters the divider noise above 2 MHz} 1860 350 0 0 0.2 0.2 {}
T {proportional path} 60 520 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 100 600 0 0 {name=R4 W=1 L=19.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 570 0 1 {name=l56 lab=vpf}
C {lab_pin.sym} 100 630 0 1 {name=l57 lab=vref}
C {lab_pin.sym} 80 600 0 0 {name=l58 lab=vss}
T {R_P 6.6 kohm} 120 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 600 0 0 {name=C4 W=28.75 L=28.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 570 0 1 {name=l59 lab=vpf}
C {lab_pin.sym} 300 630 0 1 {name=l60 lab=vref}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=C5 W=28.75 L=28.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 1 {name=l61 lab=vpf}
C {lab_pin.sym} 400 630 0 1 {name=l62 lab=vref}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 600 0 0 {name=C6 W=28.75 L=28.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 500 570 0 1 {name=l63 lab=vpf}
C {lab_pin.sym} 500 630 0 1 {name=l64 lab=vref}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 600 0 0 {name=C7 W=28.75 L=28.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 1 {name=l65 lab=vpf}
C {lab_pin.sym} 600 630 0 1 {name=l66 lab=vref}
T {C_P 6.7 pF, four 1.67 pF units} 280 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 600 0 0 {name=R5 W=1 L=29.62 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 570 0 1 {name=l67 lab=vpf}
C {lab_pin.sym} 800 630 0 1 {name=l68 lab=vprop}
C {lab_pin.sym} 780 600 0 0 {name=l69 lab=vss}
T {R_3 10 kohm} 820 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 600 0 0 {name=C8 W=29.85 L=29.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 1 {name=l70 lab=vprop}
C {lab_pin.sym} 1000 630 0 1 {name=l71 lab=vss}
T {C_3 1.8 pF} 1020 650 0 0 0.2 0.2 {}
T {integral capacitor} 1160 520 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=C9 W=28.75 L=28.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 1 {name=l72 lab=vint}
C {lab_pin.sym} 1200 630 0 1 {name=l73 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 600 0 0 {name=C10 W=28.75 L=28.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1300 570 0 1 {name=l74 lab=vint}
C {lab_pin.sym} 1300 630 0 1 {name=l75 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 600 0 0 {name=C11 W=28.75 L=28.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 570 0 1 {name=l76 lab=vint}
C {lab_pin.sym} 1400 630 0 1 {name=l77 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 600 0 0 {name=C12 W=28.75 L=28.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1500 570 0 1 {name=l78 lab=vint}
C {lab_pin.sym} 1500 630 0 1 {name=l79 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 600 0 0 {name=C13 W=28.75 L=28.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 1 {name=l80 lab=vint}
C {lab_pin.sym} 1600 630 0 1 {name=l81 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 600 0 0 {name=C14 W=28.75 L=28.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1700 570 0 1 {name=l82 lab=vint}
C {lab_pin.sym} 1700 630 0 1 {name=l83 lab=vss}
T {C_I 10 pF, six 1.67 pF units} 1180 650 0 0 0.2 0.2 {}
T {preset ladder 3:2:2:3} 60 820 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 100 900 0 0 {name=R6 W=2 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 870 0 1 {name=l84 lab=vdda}
C {lab_pin.sym} 100 930 0 1 {name=l85 lab=ladder1}
C {lab_pin.sym} 80 900 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 250 900 0 0 {name=R7 W=2 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 250 870 0 1 {name=l87 lab=ladder1}
C {lab_pin.sym} 250 930 0 1 {name=l88 lab=ladder2}
C {lab_pin.sym} 230 900 0 0 {name=l89 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 900 0 0 {name=R8 W=2 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 870 0 1 {name=l90 lab=ladder2}
C {lab_pin.sym} 400 930 0 1 {name=l91 lab=tap_hi}
C {lab_pin.sym} 380 900 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 550 900 0 0 {name=R9 W=2 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 550 870 0 1 {name=l93 lab=tap_hi}
C {lab_pin.sym} 550 930 0 1 {name=l94 lab=ladder3}
C {lab_pin.sym} 530 900 0 0 {name=l95 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 900 0 0 {name=R10 W=2 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 870 0 1 {name=l96 lab=ladder3}
C {lab_pin.sym} 700 930 0 1 {name=l97 lab=tap_mid}
C {lab_pin.sym} 680 900 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 850 900 0 0 {name=R11 W=2 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 850 870 0 1 {name=l99 lab=tap_mid}
C {lab_pin.sym} 850 930 0 1 {name=l100 lab=ladder4}
C {lab_pin.sym} 830 900 0 0 {name=l101 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 900 0 0 {name=R12 W=2 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 870 0 1 {name=l102 lab=ladder4}
C {lab_pin.sym} 1000 930 0 1 {name=l103 lab=tap_lo}
C {lab_pin.sym} 980 900 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1150 900 0 0 {name=R13 W=2 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1150 870 0 1 {name=l105 lab=tap_lo}
C {lab_pin.sym} 1150 930 0 1 {name=l106 lab=ladder5}
C {lab_pin.sym} 1130 900 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 900 0 0 {name=R14 W=2 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 870 0 1 {name=l108 lab=ladder5}
C {lab_pin.sym} 1300 930 0 1 {name=l109 lab=ladder6}
C {lab_pin.sym} 1280 900 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1450 900 0 0 {name=R15 W=2 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1450 870 0 1 {name=l111 lab=ladder6}
C {lab_pin.sym} 1450 930 0 1 {name=l112 lab=foot}
C {lab_pin.sym} 1430 900 0 0 {name=l113 lab=vss}
T {800 ohm units, about 2 kohm at each tap against 10 pF} 60 950 0 0 0.2 0.2 {}
T {225 uA, drawn only while a preset holds the foot on} 60 970 0 0 0.2 0.2 {}
T {preset switches} 60 1120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1200 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1170 0 1 {name=l114 lab=vdda}
C {lab_pin.sym} 80 1200 0 0 {name=l115 lab=pre_lo}
C {lab_pin.sym} 120 1230 0 1 {name=l116 lab=pre_lo_b}
C {lab_pin.sym} 120 1200 0 1 {name=l117 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 100 1400 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1370 0 1 {name=l118 lab=pre_lo_b}
C {lab_pin.sym} 80 1400 0 0 {name=l119 lab=pre_lo}
C {lab_pin.sym} 120 1430 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 120 1400 0 1 {name=l121 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=M13 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l122 lab=vdda}
C {lab_pin.sym} 280 1200 0 0 {name=l123 lab=pre_mid}
C {lab_pin.sym} 320 1230 0 1 {name=l124 lab=pre_mid_b}
C {lab_pin.sym} 320 1200 0 1 {name=l125 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 300 1400 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1370 0 1 {name=l126 lab=pre_mid_b}
C {lab_pin.sym} 280 1400 0 0 {name=l127 lab=pre_mid}
C {lab_pin.sym} 320 1430 0 1 {name=l128 lab=vss}
C {lab_pin.sym} 320 1400 0 1 {name=l129 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 1200 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l130 lab=vdda}
C {lab_pin.sym} 480 1200 0 0 {name=l131 lab=pre_hi}
C {lab_pin.sym} 520 1230 0 1 {name=l132 lab=pre_hi_b}
C {lab_pin.sym} 520 1200 0 1 {name=l133 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 500 1400 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1370 0 1 {name=l134 lab=pre_hi_b}
C {lab_pin.sym} 480 1400 0 0 {name=l135 lab=pre_hi}
C {lab_pin.sym} 520 1430 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 520 1400 0 1 {name=l137 lab=vss}
T {inverters for the complements, sized for the 40 to 80 um gates} 60 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1400 0 0 {name=M17 L=0.5 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1370 0 1 {name=l138 lab=vint}
C {lab_pin.sym} 780 1400 0 0 {name=l139 lab=pre_lo}
C {lab_pin.sym} 820 1430 0 1 {name=l140 lab=tap_lo}
C {lab_pin.sym} 820 1400 0 1 {name=l141 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=M18 L=0.5 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l142 lab=tap_lo}
C {lab_pin.sym} 780 1200 0 0 {name=l143 lab=pre_lo_b}
C {lab_pin.sym} 820 1230 0 1 {name=l144 lab=vint}
C {lab_pin.sym} 820 1200 0 1 {name=l145 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1400 0 0 {name=M19 L=0.5 W=40 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 1 {name=l146 lab=vint}
C {lab_pin.sym} 980 1400 0 0 {name=l147 lab=pre_mid}
C {lab_pin.sym} 1020 1430 0 1 {name=l148 lab=tap_mid}
C {lab_pin.sym} 1020 1400 0 1 {name=l149 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1200 0 0 {name=M20 L=0.5 W=80 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l150 lab=tap_mid}
C {lab_pin.sym} 980 1200 0 0 {name=l151 lab=pre_mid_b}
C {lab_pin.sym} 1020 1230 0 1 {name=l152 lab=vint}
C {lab_pin.sym} 1020 1200 0 1 {name=l153 lab=tap_mid}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=M21 L=0.5 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l154 lab=vint}
C {lab_pin.sym} 1180 1400 0 0 {name=l155 lab=pre_hi}
C {lab_pin.sym} 1220 1430 0 1 {name=l156 lab=tap_hi}
C {lab_pin.sym} 1220 1400 0 1 {name=l157 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=M22 L=0.5 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l158 lab=tap_hi}
C {lab_pin.sym} 1180 1200 0 0 {name=l159 lab=pre_hi_b}
C {lab_pin.sym} 1220 1230 0 1 {name=l160 lab=vint}
C {lab_pin.sym} 1220 1200 0 1 {name=l161 lab=tap_hi}
T {20/40 at the low tap, where the NMOS has 1.2 V of drive and settles alone} 760 1450 0 0 0.2 0.2 {}
T {40/80 at the middle tap, doubled for the last 0.15 V down to V_mid at ss and -40 C} 760 1470 0 0 0.2 0.2 {}
T {20/40 at the high tap, enough once its well has no body effect} 760 1490 0 0 0.2 0.2 {}
T {wells of the mid and high PMOS on their own taps, so they conduct near 1.0 V at ss and -40 C} 760 1510 0 0 0.2 0.2 {}
T {the taps rest at vdda with every preset low, so the wells are then at vdda} 760 1530 0 0 0.2 0.2 {}
T {L=0.5 keeps the off leakage into C_I low at 125 C} 760 1550 0 0 0.2 0.2 {}
T {ladder foot, one switch for each preset} 1460 1120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1400 0 0 {name=M23 L=0.15 W=100 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 1 {name=l162 lab=foot}
C {lab_pin.sym} 1480 1400 0 0 {name=l163 lab=pre_lo}
C {lab_pin.sym} 1520 1430 0 1 {name=l164 lab=vss}
C {lab_pin.sym} 1520 1400 0 1 {name=l165 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1400 0 0 {name=M24 L=0.15 W=100 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1370 0 1 {name=l166 lab=foot}
C {lab_pin.sym} 1680 1400 0 0 {name=l167 lab=pre_mid}
C {lab_pin.sym} 1720 1430 0 1 {name=l168 lab=vss}
C {lab_pin.sym} 1720 1400 0 1 {name=l169 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1400 0 0 {name=M25 L=0.15 W=100 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1370 0 1 {name=l170 lab=foot}
C {lab_pin.sym} 1880 1400 0 0 {name=l171 lab=pre_hi}
C {lab_pin.sym} 1920 1430 0 1 {name=l172 lab=vss}
C {lab_pin.sym} 1920 1400 0 1 {name=l173 lab=vss}
T {about 10 ohm on, so the taps sit within 0.25 % of their shares} 1460 1450 0 0 0.2 0.2 {}
T {off, the ladder rests at vdda and draws nothing} 1460 1470 0 0 0.2 0.2 {}
T {class-AB control of the output pair} 2060 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 100 0 0 {name=M26 L=0.5 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 70 0 1 {name=l200 lab=vdda}
C {lab_pin.sym} 2080 100 0 0 {name=l201 lab=pstack}
C {lab_pin.sym} 2120 130 0 1 {name=l202 lab=pstack}
C {lab_pin.sym} 2120 100 0 1 {name=l203 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 300 0 0 {name=M27 L=0.5 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=l204 lab=pstack}
C {lab_pin.sym} 2080 300 0 0 {name=l205 lab=vbp}
C {lab_pin.sym} 2120 330 0 1 {name=l206 lab=vbp}
C {lab_pin.sym} 2120 300 0 1 {name=l207 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2100 500 0 0 {name=M28 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 470 0 1 {name=l208 lab=vbp}
C {lab_pin.sym} 2080 500 0 0 {name=l209 lab=nbias}
C {lab_pin.sym} 2120 530 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 2120 500 0 1 {name=l211 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 100 0 0 {name=M31 L=2 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 70 0 1 {name=l212 lab=vdda}
C {lab_pin.sym} 2380 100 0 0 {name=l213 lab=ibias}
C {lab_pin.sym} 2420 130 0 1 {name=l214 lab=vbn}
C {lab_pin.sym} 2420 100 0 1 {name=l215 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 300 0 0 {name=M30 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l216 lab=vbn}
C {lab_pin.sym} 2380 300 0 0 {name=l217 lab=vbn}
C {lab_pin.sym} 2420 330 0 1 {name=l218 lab=nstack}
C {lab_pin.sym} 2420 300 0 1 {name=l219 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 500 0 0 {name=M29 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 470 0 1 {name=l220 lab=nstack}
C {lab_pin.sym} 2380 500 0 0 {name=l221 lab=nstack}
C {lab_pin.sym} 2420 530 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 2420 500 0 1 {name=l223 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 300 0 0 {name=M32 L=0.5 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 270 0 1 {name=l228 lab=drive}
C {lab_pin.sym} 2680 300 0 0 {name=l229 lab=vbp}
C {lab_pin.sym} 2720 330 0 1 {name=l230 lab=gn}
C {lab_pin.sym} 2720 300 0 1 {name=l231 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 300 0 0 {name=M33 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2920 270 0 1 {name=l232 lab=drive}
C {lab_pin.sym} 2880 300 0 0 {name=l233 lab=vbn}
C {lab_pin.sym} 2920 330 0 1 {name=l234 lab=gn}
C {lab_pin.sym} 2920 300 0 1 {name=l235 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 500 0 0 {name=M35 L=2 W=3.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 470 0 1 {name=l236 lab=gn}
C {lab_pin.sym} 2680 500 0 0 {name=l237 lab=nbias}
C {lab_pin.sym} 2720 530 0 1 {name=l238 lab=vss}
C {lab_pin.sym} 2720 500 0 1 {name=l239 lab=vss}
T {two lvt diodes of a quarter of M9, because two regular PMOS drops do not fit under 1.71 V at ss and -40 C} 2060 580 0 0 0.2 0.2 {}
T {M28 2/2 and M31 5/2 give each stack about a quarter of ib_lpf} 2060 600 0 0 0.2 0.2 {}
T {two lvt diodes of a quarter of M10} 2060 620 0 0 0.2 0.2 {}
T {M32 and M33 match the diodes, so each loop sets the rest current of its output device} 2060 640 0 0 0.2 0.2 {}
T {M35 takes the floating pair current back out of gn, half the tail less 15 % because M8 runs at a lower Vds than M7} 2060 660 0 0 0.2 0.2 {}
T {any mismatch between M8 and M35 flows into the amplifier and offsets vref} 2060 680 0 0 0.2 0.2 {}
