v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -340 0 0 {name=p3 lab=ref}
C {ipin.sym} 0 -310 0 0 {name=p4 lab=div}
C {ipin.sym} 0 -280 0 0 {name=p5 lab=loop_en}
C {ipin.sym} 0 -250 0 0 {name=p6 lab=cal_up}
C {ipin.sym} 0 -220 0 0 {name=p7 lab=cal_dn}
C {opin.sym} 120 -400 0 0 {name=p8 lab=up}
C {opin.sym} 120 -370 0 0 {name=p9 lab=upb}
C {opin.sym} 120 -340 0 0 {name=p10 lab=dn}
C {opin.sym} 120 -310 0 0 {name=p11 lab=dnb}
C {opin.sym} 120 -280 0 0 {name=p12 lab=upi}
C {opin.sym} 120 -250 0 0 {name=p13 lab=upib}
C {opin.sym} 120 -220 0 0 {name=p14 lab=dni}
C {opin.sym} 120 -190 0 0 {name=p15 lab=dnib}

T {ref flip-flop} 200 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 40 0 0 {name=MU1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 10 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 40 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 220 70 0 1 {name=l3 lab=au}
C {lab_pin.sym} 220 40 0 1 {name=l4 lab=vdd}
T {minimum, precharges nu while ref is low} 240 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 140 0 0 {name=MU2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 110 0 1 {name=l5 lab=au}
C {lab_pin.sym} 180 140 0 0 {name=l6 lab=rst}
C {lab_pin.sym} 220 170 0 1 {name=l7 lab=nu}
C {lab_pin.sym} 220 140 0 1 {name=l8 lab=vdd}
T {minimum, opens the precharge during reset} 240 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 240 0 0 {name=MU3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 210 0 1 {name=l9 lab=nu}
C {lab_pin.sym} 180 240 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 220 270 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 220 240 0 1 {name=l12 lab=vss}
T {twice minimum, the reset must pull nu down fast} 240 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 40 0 0 {name=MU4 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 10 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 480 40 0 0 {name=l14 lab=nu}
C {lab_pin.sym} 520 70 0 1 {name=l15 lab=ubu}
C {lab_pin.sym} 520 40 0 1 {name=l16 lab=vdd}
T {pulls ubu up on reset, sized for a short reset path} 540 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 140 0 0 {name=MU5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 110 0 1 {name=l17 lab=ubu}
C {lab_pin.sym} 480 140 0 0 {name=l18 lab=ref}
C {lab_pin.sym} 520 170 0 1 {name=l19 lab=bu}
C {lab_pin.sym} 520 140 0 1 {name=l20 lab=vss}
T {evaluate on the ref edge, stacked with MU6} 540 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 240 0 0 {name=MU6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 210 0 1 {name=l21 lab=bu}
C {lab_pin.sym} 480 240 0 0 {name=l22 lab=nu}
C {lab_pin.sym} 520 270 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 520 240 0 1 {name=l24 lab=vss}
T {as MU5} 540 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 340 0 0 {name=MU7 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 310 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 480 340 0 0 {name=l26 lab=xu}
C {lab_pin.sym} 520 370 0 1 {name=l27 lab=ubu}
C {lab_pin.sym} 520 340 0 1 {name=l28 lab=vdd}
T {weak keeper, ubu would float for half a period while ref is low} 540 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 40 0 0 {name=MU8 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 10 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 780 40 0 0 {name=l30 lab=ubu}
C {lab_pin.sym} 820 70 0 1 {name=l31 lab=xu}
C {lab_pin.sym} 820 40 0 1 {name=l32 lab=vdd}
T {drives the reset gate, both output sets and the keeper} 840 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 140 0 0 {name=MU9 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 110 0 1 {name=l33 lab=xu}
C {lab_pin.sym} 780 140 0 0 {name=l34 lab=ubu}
C {lab_pin.sym} 820 170 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 820 140 0 1 {name=l36 lab=vss}
T {as MU8} 840 160 0 0 0.2 0.2 {}

T {upi and upib, to cp_i} 1100 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 40 0 0 {name=MU10 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 10 0 1 {name=l37 lab=xu}
C {lab_pin.sym} 1080 40 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 1120 70 0 1 {name=l39 lab=tu}
C {lab_pin.sym} 1120 40 0 1 {name=l40 lab=vss}
T {pass gate stands in for an inverter delay} 1140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 140 0 0 {name=MU11 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 110 0 1 {name=l41 lab=xu}
C {lab_pin.sym} 1080 140 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 1120 170 0 1 {name=l43 lab=tu}
C {lab_pin.sym} 1120 140 0 1 {name=l44 lab=vdd}
T {so that upib and upi switch together} 1140 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 40 0 0 {name=MU12 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 10 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1380 40 0 0 {name=l46 lab=tu}
C {lab_pin.sym} 1420 70 0 1 {name=l47 lab=upib}
C {lab_pin.sym} 1420 40 0 1 {name=l48 lab=vdd}
T {drives the switch gates of cp_i} 1440 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 140 0 0 {name=MU13 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 110 0 1 {name=l49 lab=upib}
C {lab_pin.sym} 1380 140 0 0 {name=l50 lab=tu}
C {lab_pin.sym} 1420 170 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1420 140 0 1 {name=l52 lab=vss}
T {as MU12} 1440 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 340 0 0 {name=MU14 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 310 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1080 340 0 0 {name=l54 lab=xu}
C {lab_pin.sym} 1120 370 0 1 {name=l55 lab=yu}
C {lab_pin.sym} 1120 340 0 1 {name=l56 lab=vdd}
T {same stage as the pass gate} 1140 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 440 0 0 {name=MU15 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 410 0 1 {name=l57 lab=yu}
C {lab_pin.sym} 1080 440 0 0 {name=l58 lab=xu}
C {lab_pin.sym} 1120 470 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1120 440 0 1 {name=l60 lab=vss}
T {as MU14} 1140 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 340 0 0 {name=MU16 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 310 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1380 340 0 0 {name=l62 lab=yu}
C {lab_pin.sym} 1420 370 0 1 {name=l63 lab=upi}
C {lab_pin.sym} 1420 340 0 1 {name=l64 lab=vdd}
T {same as MU12} 1440 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 440 0 0 {name=MU17 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 410 0 1 {name=l65 lab=upi}
C {lab_pin.sym} 1380 440 0 0 {name=l66 lab=yu}
C {lab_pin.sym} 1420 470 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1420 440 0 1 {name=l68 lab=vss}
T {as MU16} 1440 460 0 0 0.2 0.2 {}

T {up and upb, to cp_p} 1800 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 40 0 0 {name=MU20 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 10 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1780 40 0 0 {name=l70 lab=cal_up}
C {lab_pin.sym} 1820 70 0 1 {name=l71 lab=cal_upb}
C {lab_pin.sym} 1820 40 0 1 {name=l72 lab=vdd}
T {input inverter, minimum} 1840 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 140 0 0 {name=MU21 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 110 0 1 {name=l73 lab=cal_upb}
C {lab_pin.sym} 1780 140 0 0 {name=l74 lab=cal_up}
C {lab_pin.sym} 1820 170 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1820 140 0 1 {name=l76 lab=vss}
T {input inverter, minimum} 1840 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 240 0 0 {name=MU22 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 210 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1780 240 0 0 {name=l78 lab=loop_en}
C {lab_pin.sym} 1820 270 0 1 {name=l79 lab=spu}
C {lab_pin.sym} 1820 240 0 1 {name=l80 lab=vdd}
T {cu is cal_up while loop_en is low, else low. Nor, stacked pmos at twice the width} 1840 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 340 0 0 {name=MU23 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 310 0 1 {name=l81 lab=spu}
C {lab_pin.sym} 1780 340 0 0 {name=l82 lab=cal_upb}
C {lab_pin.sym} 1820 370 0 1 {name=l83 lab=cu}
C {lab_pin.sym} 1820 340 0 1 {name=l84 lab=vdd}
T {as MU22} 1840 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 440 0 0 {name=MU24 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 410 0 1 {name=l85 lab=cu}
C {lab_pin.sym} 1780 440 0 0 {name=l86 lab=loop_en}
C {lab_pin.sym} 1820 470 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1820 440 0 1 {name=l88 lab=vss}
T {minimum, no timing rides on it} 1840 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 540 0 0 {name=MU25 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 510 0 1 {name=l89 lab=cu}
C {lab_pin.sym} 1780 540 0 0 {name=l90 lab=cal_upb}
C {lab_pin.sym} 1820 570 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1820 540 0 1 {name=l92 lab=vss}
T {as MU24} 1840 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 40 0 0 {name=MU26 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 10 0 1 {name=l93 lab=xu}
C {lab_pin.sym} 2080 40 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 2120 70 0 1 {name=l95 lab=tpu}
C {lab_pin.sym} 2120 40 0 1 {name=l96 lab=vss}
T {pass gate as MU10, so that upb keeps two stages of delay} 2140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 140 0 0 {name=MU27 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 110 0 1 {name=l97 lab=xu}
C {lab_pin.sym} 2080 140 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 2120 170 0 1 {name=l99 lab=tpu}
C {lab_pin.sym} 2120 140 0 1 {name=l100 lab=vdd}
T {as MU11} 2140 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 240 0 0 {name=MU28 L=0.15 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 210 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 2080 240 0 0 {name=l102 lab=tpu}
C {lab_pin.sym} 2120 270 0 1 {name=l103 lab=squ}
C {lab_pin.sym} 2120 240 0 1 {name=l104 lab=vdd}
T {nor driver of upb from tpu and cu, stacked pmos at twice the width of MU12} 2140 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 340 0 0 {name=MU29 L=0.15 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 310 0 1 {name=l105 lab=squ}
C {lab_pin.sym} 2080 340 0 0 {name=l106 lab=cu}
C {lab_pin.sym} 2120 370 0 1 {name=l107 lab=upb}
C {lab_pin.sym} 2120 340 0 1 {name=l108 lab=vdd}
T {as MU28} 2140 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 440 0 0 {name=MU30 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 410 0 1 {name=l109 lab=upb}
C {lab_pin.sym} 2080 440 0 0 {name=l110 lab=tpu}
C {lab_pin.sym} 2120 470 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2120 440 0 1 {name=l112 lab=vss}
T {as MU13, drives the switch gates of cp_p} 2140 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 540 0 0 {name=MU31 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 510 0 1 {name=l113 lab=upb}
C {lab_pin.sym} 2080 540 0 0 {name=l114 lab=cu}
C {lab_pin.sym} 2120 570 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2120 540 0 1 {name=l116 lab=vss}
T {as MU30} 2140 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 40 0 0 {name=MU32 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 10 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 2380 40 0 0 {name=l118 lab=xu}
C {lab_pin.sym} 2420 70 0 1 {name=l119 lab=sru}
C {lab_pin.sym} 2420 40 0 1 {name=l120 lab=vdd}
T {nor of xu and cu in place of MU14, stacked pmos at twice its width} 2440 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 140 0 0 {name=MU33 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 110 0 1 {name=l121 lab=sru}
C {lab_pin.sym} 2380 140 0 0 {name=l122 lab=cu}
C {lab_pin.sym} 2420 170 0 1 {name=l123 lab=ypu}
C {lab_pin.sym} 2420 140 0 1 {name=l124 lab=vdd}
T {as MU32} 2440 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 240 0 0 {name=MU34 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 210 0 1 {name=l125 lab=ypu}
C {lab_pin.sym} 2380 240 0 0 {name=l126 lab=xu}
C {lab_pin.sym} 2420 270 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 2420 240 0 1 {name=l128 lab=vss}
T {as MU15} 2440 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 340 0 0 {name=MU35 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 310 0 1 {name=l129 lab=ypu}
C {lab_pin.sym} 2380 340 0 0 {name=l130 lab=cu}
C {lab_pin.sym} 2420 370 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 2420 340 0 1 {name=l132 lab=vss}
T {as MU34} 2440 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 40 0 0 {name=MU36 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 10 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 2680 40 0 0 {name=l134 lab=ypu}
C {lab_pin.sym} 2720 70 0 1 {name=l135 lab=up}
C {lab_pin.sym} 2720 40 0 1 {name=l136 lab=vdd}
T {same as MU16, drives the switch gates of cp_p} 2740 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 140 0 0 {name=MU37 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 110 0 1 {name=l137 lab=up}
C {lab_pin.sym} 2680 140 0 0 {name=l138 lab=ypu}
C {lab_pin.sym} 2720 170 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 2720 140 0 1 {name=l140 lab=vss}
T {as MU36} 2740 160 0 0 0.2 0.2 {}

T {div flip-flop} 200 1140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1240 0 0 {name=MD1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1210 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 180 1240 0 0 {name=l142 lab=div}
C {lab_pin.sym} 220 1270 0 1 {name=l143 lab=ad}
C {lab_pin.sym} 220 1240 0 1 {name=l144 lab=vdd}
T {minimum, precharges nd while div is low} 240 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1340 0 0 {name=MD2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1310 0 1 {name=l145 lab=ad}
C {lab_pin.sym} 180 1340 0 0 {name=l146 lab=rst}
C {lab_pin.sym} 220 1370 0 1 {name=l147 lab=nd}
C {lab_pin.sym} 220 1340 0 1 {name=l148 lab=vdd}
T {minimum, opens the precharge during reset} 240 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1440 0 0 {name=MD3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1410 0 1 {name=l149 lab=nd}
C {lab_pin.sym} 180 1440 0 0 {name=l150 lab=rst}
C {lab_pin.sym} 220 1470 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 220 1440 0 1 {name=l152 lab=vss}
T {twice minimum, the reset must pull nd down fast} 240 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1240 0 0 {name=MD4 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1210 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 480 1240 0 0 {name=l154 lab=nd}
C {lab_pin.sym} 520 1270 0 1 {name=l155 lab=ubd}
C {lab_pin.sym} 520 1240 0 1 {name=l156 lab=vdd}
T {pulls ubd up on reset, sized for a short reset path} 540 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1340 0 0 {name=MD5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1310 0 1 {name=l157 lab=ubd}
C {lab_pin.sym} 480 1340 0 0 {name=l158 lab=div}
C {lab_pin.sym} 520 1370 0 1 {name=l159 lab=bd}
C {lab_pin.sym} 520 1340 0 1 {name=l160 lab=vss}
T {evaluate on the div edge, stacked with MD6} 540 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1440 0 0 {name=MD6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1410 0 1 {name=l161 lab=bd}
C {lab_pin.sym} 480 1440 0 0 {name=l162 lab=nd}
C {lab_pin.sym} 520 1470 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 520 1440 0 1 {name=l164 lab=vss}
T {as MD5} 540 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1540 0 0 {name=MD7 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1510 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 480 1540 0 0 {name=l166 lab=xd}
C {lab_pin.sym} 520 1570 0 1 {name=l167 lab=ubd}
C {lab_pin.sym} 520 1540 0 1 {name=l168 lab=vdd}
T {weak keeper, ubd would float for half a period while div is low} 540 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1240 0 0 {name=MD8 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1210 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 780 1240 0 0 {name=l170 lab=ubd}
C {lab_pin.sym} 820 1270 0 1 {name=l171 lab=xd}
C {lab_pin.sym} 820 1240 0 1 {name=l172 lab=vdd}
T {drives the reset gate, both output sets and the keeper} 840 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1340 0 0 {name=MD9 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1310 0 1 {name=l173 lab=xd}
C {lab_pin.sym} 780 1340 0 0 {name=l174 lab=ubd}
C {lab_pin.sym} 820 1370 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 820 1340 0 1 {name=l176 lab=vss}
T {as MD8} 840 1360 0 0 0.2 0.2 {}

T {dni and dnib, to cp_i} 1100 1140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1240 0 0 {name=MD10 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1210 0 1 {name=l177 lab=xd}
C {lab_pin.sym} 1080 1240 0 0 {name=l178 lab=vdd}
C {lab_pin.sym} 1120 1270 0 1 {name=l179 lab=td}
C {lab_pin.sym} 1120 1240 0 1 {name=l180 lab=vss}
T {pass gate stands in for an inverter delay} 1140 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1340 0 0 {name=MD11 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1310 0 1 {name=l181 lab=xd}
C {lab_pin.sym} 1080 1340 0 0 {name=l182 lab=vss}
C {lab_pin.sym} 1120 1370 0 1 {name=l183 lab=td}
C {lab_pin.sym} 1120 1340 0 1 {name=l184 lab=vdd}
T {so that dnib and dni switch together} 1140 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1240 0 0 {name=MD12 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1210 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 1380 1240 0 0 {name=l186 lab=td}
C {lab_pin.sym} 1420 1270 0 1 {name=l187 lab=dnib}
C {lab_pin.sym} 1420 1240 0 1 {name=l188 lab=vdd}
T {drives the switch gates of cp_i} 1440 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1340 0 0 {name=MD13 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1310 0 1 {name=l189 lab=dnib}
C {lab_pin.sym} 1380 1340 0 0 {name=l190 lab=td}
C {lab_pin.sym} 1420 1370 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 1420 1340 0 1 {name=l192 lab=vss}
T {as MD12} 1440 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1540 0 0 {name=MD14 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1510 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 1080 1540 0 0 {name=l194 lab=xd}
C {lab_pin.sym} 1120 1570 0 1 {name=l195 lab=yd}
C {lab_pin.sym} 1120 1540 0 1 {name=l196 lab=vdd}
T {same stage as the pass gate} 1140 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1640 0 0 {name=MD15 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1610 0 1 {name=l197 lab=yd}
C {lab_pin.sym} 1080 1640 0 0 {name=l198 lab=xd}
C {lab_pin.sym} 1120 1670 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 1120 1640 0 1 {name=l200 lab=vss}
T {as MD14} 1140 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1540 0 0 {name=MD16 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1510 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 1380 1540 0 0 {name=l202 lab=yd}
C {lab_pin.sym} 1420 1570 0 1 {name=l203 lab=dni}
C {lab_pin.sym} 1420 1540 0 1 {name=l204 lab=vdd}
T {same as MD12} 1440 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1640 0 0 {name=MD17 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1610 0 1 {name=l205 lab=dni}
C {lab_pin.sym} 1380 1640 0 0 {name=l206 lab=yd}
C {lab_pin.sym} 1420 1670 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1420 1640 0 1 {name=l208 lab=vss}
T {as MD16} 1440 1660 0 0 0.2 0.2 {}

T {dn and dnb, to cp_p} 1800 1140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1240 0 0 {name=MD20 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1210 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 1780 1240 0 0 {name=l210 lab=cal_dn}
C {lab_pin.sym} 1820 1270 0 1 {name=l211 lab=cal_dnb}
C {lab_pin.sym} 1820 1240 0 1 {name=l212 lab=vdd}
T {input inverter, minimum} 1840 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1340 0 0 {name=MD21 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1310 0 1 {name=l213 lab=cal_dnb}
C {lab_pin.sym} 1780 1340 0 0 {name=l214 lab=cal_dn}
C {lab_pin.sym} 1820 1370 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 1820 1340 0 1 {name=l216 lab=vss}
T {input inverter, minimum} 1840 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1440 0 0 {name=MD22 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1410 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 1780 1440 0 0 {name=l218 lab=loop_en}
C {lab_pin.sym} 1820 1470 0 1 {name=l219 lab=spd}
C {lab_pin.sym} 1820 1440 0 1 {name=l220 lab=vdd}
T {cd is cal_dn while loop_en is low, else low. Nor, stacked pmos at twice the width} 1840 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1540 0 0 {name=MD23 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1510 0 1 {name=l221 lab=spd}
C {lab_pin.sym} 1780 1540 0 0 {name=l222 lab=cal_dnb}
C {lab_pin.sym} 1820 1570 0 1 {name=l223 lab=cd}
C {lab_pin.sym} 1820 1540 0 1 {name=l224 lab=vdd}
T {as MD22} 1840 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1640 0 0 {name=MD24 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1610 0 1 {name=l225 lab=cd}
C {lab_pin.sym} 1780 1640 0 0 {name=l226 lab=loop_en}
C {lab_pin.sym} 1820 1670 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 1820 1640 0 1 {name=l228 lab=vss}
T {minimum, no timing rides on it} 1840 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1740 0 0 {name=MD25 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1710 0 1 {name=l229 lab=cd}
C {lab_pin.sym} 1780 1740 0 0 {name=l230 lab=cal_dnb}
C {lab_pin.sym} 1820 1770 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 1820 1740 0 1 {name=l232 lab=vss}
T {as MD24} 1840 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1240 0 0 {name=MD26 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1210 0 1 {name=l233 lab=xd}
C {lab_pin.sym} 2080 1240 0 0 {name=l234 lab=vdd}
C {lab_pin.sym} 2120 1270 0 1 {name=l235 lab=tpd}
C {lab_pin.sym} 2120 1240 0 1 {name=l236 lab=vss}
T {pass gate as MD10, so that dnb keeps two stages of delay} 2140 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1340 0 0 {name=MD27 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1310 0 1 {name=l237 lab=xd}
C {lab_pin.sym} 2080 1340 0 0 {name=l238 lab=vss}
C {lab_pin.sym} 2120 1370 0 1 {name=l239 lab=tpd}
C {lab_pin.sym} 2120 1340 0 1 {name=l240 lab=vdd}
T {as MD11} 2140 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1440 0 0 {name=MD28 L=0.15 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1410 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 2080 1440 0 0 {name=l242 lab=tpd}
C {lab_pin.sym} 2120 1470 0 1 {name=l243 lab=sqd}
C {lab_pin.sym} 2120 1440 0 1 {name=l244 lab=vdd}
T {nor driver of dnb from tpd and cd, stacked pmos at twice the width of MD12} 2140 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1540 0 0 {name=MD29 L=0.15 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1510 0 1 {name=l245 lab=sqd}
C {lab_pin.sym} 2080 1540 0 0 {name=l246 lab=cd}
C {lab_pin.sym} 2120 1570 0 1 {name=l247 lab=dnb}
C {lab_pin.sym} 2120 1540 0 1 {name=l248 lab=vdd}
T {as MD28} 2140 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1640 0 0 {name=MD30 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1610 0 1 {name=l249 lab=dnb}
C {lab_pin.sym} 2080 1640 0 0 {name=l250 lab=tpd}
C {lab_pin.sym} 2120 1670 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 2120 1640 0 1 {name=l252 lab=vss}
T {as MD13, drives the switch gates of cp_p} 2140 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1740 0 0 {name=MD31 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1710 0 1 {name=l253 lab=dnb}
C {lab_pin.sym} 2080 1740 0 0 {name=l254 lab=cd}
C {lab_pin.sym} 2120 1770 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 2120 1740 0 1 {name=l256 lab=vss}
T {as MD30} 2140 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1240 0 0 {name=MD32 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1210 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 2380 1240 0 0 {name=l258 lab=xd}
C {lab_pin.sym} 2420 1270 0 1 {name=l259 lab=srd}
C {lab_pin.sym} 2420 1240 0 1 {name=l260 lab=vdd}
T {nor of xd and cd in place of MD14, stacked pmos at twice its width} 2440 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1340 0 0 {name=MD33 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1310 0 1 {name=l261 lab=srd}
C {lab_pin.sym} 2380 1340 0 0 {name=l262 lab=cd}
C {lab_pin.sym} 2420 1370 0 1 {name=l263 lab=ypd}
C {lab_pin.sym} 2420 1340 0 1 {name=l264 lab=vdd}
T {as MD32} 2440 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1440 0 0 {name=MD34 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1410 0 1 {name=l265 lab=ypd}
C {lab_pin.sym} 2380 1440 0 0 {name=l266 lab=xd}
C {lab_pin.sym} 2420 1470 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 2420 1440 0 1 {name=l268 lab=vss}
T {as MD15} 2440 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1540 0 0 {name=MD35 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1510 0 1 {name=l269 lab=ypd}
C {lab_pin.sym} 2380 1540 0 0 {name=l270 lab=cd}
C {lab_pin.sym} 2420 1570 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 2420 1540 0 1 {name=l272 lab=vss}
T {as MD34} 2440 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1240 0 0 {name=MD36 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 1210 0 1 {name=l273 lab=vdd}
C {lab_pin.sym} 2680 1240 0 0 {name=l274 lab=ypd}
C {lab_pin.sym} 2720 1270 0 1 {name=l275 lab=dn}
C {lab_pin.sym} 2720 1240 0 1 {name=l276 lab=vdd}
T {same as MD16, drives the switch gates of cp_p} 2740 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1340 0 0 {name=MD37 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 1310 0 1 {name=l277 lab=dn}
C {lab_pin.sym} 2680 1340 0 0 {name=l278 lab=ypd}
C {lab_pin.sym} 2720 1370 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 2720 1340 0 1 {name=l280 lab=vss}
T {as MD36} 2740 1360 0 0 0.2 0.2 {}

T {reset through a delay, held while the loop is open} 200 2440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2540 0 0 {name=ME1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2510 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 180 2540 0 0 {name=l282 lab=loop_en}
C {lab_pin.sym} 220 2570 0 1 {name=l283 lab=enb}
C {lab_pin.sym} 220 2540 0 1 {name=l284 lab=vdd}
T {enable inverter, minimum} 240 2560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2640 0 0 {name=ME2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2610 0 1 {name=l285 lab=enb}
C {lab_pin.sym} 180 2640 0 0 {name=l286 lab=loop_en}
C {lab_pin.sym} 220 2670 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 220 2640 0 1 {name=l288 lab=vss}
T {enable inverter, minimum} 240 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 2540 0 0 {name=MR11 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2510 0 1 {name=l289 lab=vdd}
C {lab_pin.sym} 480 2540 0 0 {name=l290 lab=enb}
C {lab_pin.sym} 520 2570 0 1 {name=l291 lab=rp}
C {lab_pin.sym} 520 2540 0 1 {name=l292 lab=vdd}
T {in series with the nand pull-ups, twice their width} 540 2560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 2640 0 0 {name=MR1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2610 0 1 {name=l293 lab=rp}
C {lab_pin.sym} 480 2640 0 0 {name=l294 lab=xu}
C {lab_pin.sym} 520 2670 0 1 {name=l295 lab=rb}
C {lab_pin.sym} 520 2640 0 1 {name=l296 lab=vdd}
T {reset nand, minimum} 540 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 2740 0 0 {name=MR2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2710 0 1 {name=l297 lab=rp}
C {lab_pin.sym} 480 2740 0 0 {name=l298 lab=xd}
C {lab_pin.sym} 520 2770 0 1 {name=l299 lab=rb}
C {lab_pin.sym} 520 2740 0 1 {name=l300 lab=vdd}
T {reset nand, minimum} 540 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2540 0 0 {name=MR3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2510 0 1 {name=l301 lab=rb}
C {lab_pin.sym} 780 2540 0 0 {name=l302 lab=xu}
C {lab_pin.sym} 820 2570 0 1 {name=l303 lab=rs}
C {lab_pin.sym} 820 2540 0 1 {name=l304 lab=vss}
T {stacked, twice the width of MR6} 840 2560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2640 0 0 {name=MR4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2610 0 1 {name=l305 lab=rs}
C {lab_pin.sym} 780 2640 0 0 {name=l306 lab=xd}
C {lab_pin.sym} 820 2670 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 820 2640 0 1 {name=l308 lab=vss}
T {stacked, twice the width of MR6} 840 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2740 0 0 {name=MR12 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2710 0 1 {name=l309 lab=rb}
C {lab_pin.sym} 780 2740 0 0 {name=l310 lab=enb}
C {lab_pin.sym} 820 2770 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 820 2740 0 1 {name=l312 lab=vss}
T {holds rb low, and with it rst high, while the loop is open} 840 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2540 0 0 {name=MR5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 2510 0 1 {name=l313 lab=vdd}
C {lab_pin.sym} 1080 2540 0 0 {name=l314 lab=rb}
C {lab_pin.sym} 1120 2570 0 1 {name=l315 lab=r1}
C {lab_pin.sym} 1120 2540 0 1 {name=l316 lab=vdd}
T {delay inverter, with MR7 sets about 150 ps} 1140 2560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2640 0 0 {name=MR6 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 2610 0 1 {name=l317 lab=r1}
C {lab_pin.sym} 1080 2640 0 0 {name=l318 lab=rb}
C {lab_pin.sym} 1120 2670 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 1120 2640 0 1 {name=l320 lab=vss}
T {as MR5} 1140 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2740 0 0 {name=MR7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 2710 0 1 {name=l321 lab=vdd}
C {lab_pin.sym} 1080 2740 0 0 {name=l322 lab=r1}
C {lab_pin.sym} 1120 2770 0 1 {name=l323 lab=r2}
C {lab_pin.sym} 1120 2740 0 1 {name=l324 lab=vdd}
T {as MR5} 1140 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2840 0 0 {name=MR8 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 2810 0 1 {name=l325 lab=r2}
C {lab_pin.sym} 1080 2840 0 0 {name=l326 lab=r1}
C {lab_pin.sym} 1120 2870 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 1120 2840 0 1 {name=l328 lab=vss}
T {as MR5} 1140 2860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2540 0 0 {name=MR9 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2510 0 1 {name=l329 lab=vdd}
C {lab_pin.sym} 1380 2540 0 0 {name=l330 lab=r2}
C {lab_pin.sym} 1420 2570 0 1 {name=l331 lab=rst}
C {lab_pin.sym} 1420 2540 0 1 {name=l332 lab=vdd}
T {drives four reset gates with sharp edges} 1440 2560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2640 0 0 {name=MR10 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2610 0 1 {name=l333 lab=rst}
C {lab_pin.sym} 1380 2640 0 0 {name=l334 lab=r2}
C {lab_pin.sym} 1420 2670 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 1420 2640 0 1 {name=l336 lab=vss}
T {as MR9} 1440 2660 0 0 0.2 0.2 {}

T {wire estimates} 1800 2440 0 0 0.3 0.3 {}
C {capa.sym} 1800 2540 0 0 {name=Cw1 value=2f}
C {lab_pin.sym} 1800 2510 0 1 {name=l337 lab=rst}
C {lab_pin.sym} 1800 2570 0 1 {name=l338 lab=vss}
C {capa.sym} 1900 2540 0 0 {name=Cw2 value=3f}
C {lab_pin.sym} 1900 2510 0 1 {name=l339 lab=up}
C {lab_pin.sym} 1900 2570 0 1 {name=l340 lab=vss}
C {capa.sym} 2000 2540 0 0 {name=Cw3 value=3f}
C {lab_pin.sym} 2000 2510 0 1 {name=l341 lab=upb}
C {lab_pin.sym} 2000 2570 0 1 {name=l342 lab=vss}
C {capa.sym} 2100 2540 0 0 {name=Cw4 value=3f}
C {lab_pin.sym} 2100 2510 0 1 {name=l343 lab=dn}
C {lab_pin.sym} 2100 2570 0 1 {name=l344 lab=vss}
C {capa.sym} 2200 2540 0 0 {name=Cw5 value=3f}
C {lab_pin.sym} 2200 2510 0 1 {name=l345 lab=dnb}
C {lab_pin.sym} 2200 2570 0 1 {name=l346 lab=vss}
C {capa.sym} 2300 2540 0 0 {name=Cw6 value=3f}
C {lab_pin.sym} 2300 2510 0 1 {name=l347 lab=upi}
C {lab_pin.sym} 2300 2570 0 1 {name=l348 lab=vss}
C {capa.sym} 2400 2540 0 0 {name=Cw7 value=3f}
C {lab_pin.sym} 2400 2510 0 1 {name=l349 lab=upib}
C {lab_pin.sym} 2400 2570 0 1 {name=l350 lab=vss}
C {capa.sym} 2500 2540 0 0 {name=Cw8 value=3f}
C {lab_pin.sym} 2500 2510 0 1 {name=l351 lab=dni}
C {lab_pin.sym} 2500 2570 0 1 {name=l352 lab=vss}
C {capa.sym} 2600 2540 0 0 {name=Cw9 value=3f}
C {lab_pin.sym} 2600 2510 0 1 {name=l353 lab=dnib}
C {lab_pin.sym} 2600 2570 0 1 {name=l354 lab=vss}
T {wire estimate} 1800 2600 0 0 0.2 0.2 {}
