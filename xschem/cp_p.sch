v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=vdda}
C {iopin.sym} 0 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -330 0 0 {name=p3 lab=up}
C {ipin.sym} 0 -300 0 0 {name=p4 lab=upb}
C {ipin.sym} 0 -270 0 0 {name=p5 lab=dn}
C {ipin.sym} 0 -240 0 0 {name=p6 lab=dnb}
C {ipin.sym} 0 -210 0 0 {name=p7 lab=ibias}
C {ipin.sym} 0 -180 0 0 {name=p8 lab=ip0}
C {ipin.sym} 0 -150 0 0 {name=p9 lab=ip1}
C {ipin.sym} 0 -120 0 0 {name=p10 lab=ip2}
C {ipin.sym} 0 -90 0 0 {name=p11 lab=ip3}
C {opin.sym} 120 -400 0 0 {name=p12 lab=out}

T {reference mirrors} 200 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 40 0 0 {name=MPD L=2 W=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 10 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} 220 40 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 260 70 0 1 {name=l3 lab=ibias}
C {lab_pin.sym} 260 40 0 1 {name=l4 lab=vdda}
T {10 uA diode, 10 um fingers at the current density of the sources} 280 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 240 0 0 {name=MPN L=2 W=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 210 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} 220 240 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 260 270 0 1 {name=l7 lab=vbn}
C {lab_pin.sym} 260 240 0 1 {name=l8 lab=vdda}
T {one unit source, 8 uA into MND} 280 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 440 0 0 {name=MND L=4 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 410 0 1 {name=l9 lab=vbn}
C {lab_pin.sym} 220 440 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 260 470 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 260 440 0 1 {name=l12 lab=vss}
T {one unit sink as diode, L = 4 for output resistance at vout = 0.4 V} 280 460 0 0 0.2 0.2 {}

T {code bit 0, 8 uA} 1000 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 40 0 0 {name=MPI0 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 10 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} 980 40 0 0 {name=l14 lab=ip0}
C {lab_pin.sym} 1020 70 0 1 {name=l15 lab=ip0b}
C {lab_pin.sym} 1020 40 0 1 {name=l16 lab=vdda}
T {bit inverter, minimum size} 1040 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 140 0 0 {name=MNI0 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 110 0 1 {name=l17 lab=ip0b}
C {lab_pin.sym} 980 140 0 0 {name=l18 lab=ip0}
C {lab_pin.sym} 1020 170 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1020 140 0 1 {name=l20 lab=vss}
T {bit inverter, minimum size} 1040 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 240 0 0 {name=MPS0 L=2 W=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 210 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} 980 240 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 1020 270 0 1 {name=l23 lab=dp0}
C {lab_pin.sym} 1020 240 0 1 {name=l24 lab=vdda}
T {unit: two 8 um fingers, 8 uA, L = 2 keeps 5 % up to vdda - 0.4 V} 1040 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 340 0 0 {name=MNS0 L=4 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 310 0 1 {name=l25 lab=dn0}
C {lab_pin.sym} 980 340 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 1020 370 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1020 340 0 1 {name=l28 lab=vss}
T {unit: two 5 um fingers at L = 4, low overdrive for 0.4 V of headroom} 1040 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 440 0 0 {name=MPC0 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 410 0 1 {name=l29 lab=dp0}
C {lab_pin.sym} 980 440 0 0 {name=l30 lab=ip0b}
C {lab_pin.sym} 1020 470 0 1 {name=l31 lab=sp}
C {lab_pin.sym} 1020 440 0 1 {name=l32 lab=vdda}
T {code switch, pmos half: 2 um a unit, drain side so its drop leaves the current alone} 1040 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 540 0 0 {name=MNC0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 510 0 1 {name=l33 lab=sp}
C {lab_pin.sym} 980 540 0 0 {name=l34 lab=ip0}
C {lab_pin.sym} 1020 570 0 1 {name=l35 lab=dp0}
C {lab_pin.sym} 1020 540 0 1 {name=l36 lab=vss}
T {nmos half, conducts where sp sits low on a low vint} 1040 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 640 0 0 {name=MPK0 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 610 0 1 {name=l37 lab=dn0}
C {lab_pin.sym} 980 640 0 0 {name=l38 lab=ip0b}
C {lab_pin.sym} 1020 670 0 1 {name=l39 lab=sn}
C {lab_pin.sym} 1020 640 0 1 {name=l40 lab=vdda}
T {as MPC0, for the sink} 1040 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 740 0 0 {name=MNK0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 710 0 1 {name=l41 lab=sn}
C {lab_pin.sym} 980 740 0 0 {name=l42 lab=ip0}
C {lab_pin.sym} 1020 770 0 1 {name=l43 lab=dn0}
C {lab_pin.sym} 1020 740 0 1 {name=l44 lab=vss}
T {as MNC0, for the sink} 1040 760 0 0 0.2 0.2 {}

T {code bit 1, 16 uA} 1400 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 40 0 0 {name=MPI1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 10 0 1 {name=l45 lab=vdda}
C {lab_pin.sym} 1380 40 0 0 {name=l46 lab=ip1}
C {lab_pin.sym} 1420 70 0 1 {name=l47 lab=ip1b}
C {lab_pin.sym} 1420 40 0 1 {name=l48 lab=vdda}
T {bit inverter, minimum size} 1440 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 140 0 0 {name=MNI1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 110 0 1 {name=l49 lab=ip1b}
C {lab_pin.sym} 1380 140 0 0 {name=l50 lab=ip1}
C {lab_pin.sym} 1420 170 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1420 140 0 1 {name=l52 lab=vss}
T {bit inverter, minimum size} 1440 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 240 0 0 {name=MPS1 L=2 W=32 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 210 0 1 {name=l53 lab=vdda}
C {lab_pin.sym} 1380 240 0 0 {name=l54 lab=ibias}
C {lab_pin.sym} 1420 270 0 1 {name=l55 lab=dp1}
C {lab_pin.sym} 1420 240 0 1 {name=l56 lab=vdda}
T {two units} 1440 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 340 0 0 {name=MNS1 L=4 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 310 0 1 {name=l57 lab=dn1}
C {lab_pin.sym} 1380 340 0 0 {name=l58 lab=vbn}
C {lab_pin.sym} 1420 370 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1420 340 0 1 {name=l60 lab=vss}
T {two units} 1440 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 440 0 0 {name=MPC1 L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 410 0 1 {name=l61 lab=dp1}
C {lab_pin.sym} 1380 440 0 0 {name=l62 lab=ip1b}
C {lab_pin.sym} 1420 470 0 1 {name=l63 lab=sp}
C {lab_pin.sym} 1420 440 0 1 {name=l64 lab=vdda}
T {two units of MPC0} 1440 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 540 0 0 {name=MNC1 L=0.15 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 510 0 1 {name=l65 lab=sp}
C {lab_pin.sym} 1380 540 0 0 {name=l66 lab=ip1}
C {lab_pin.sym} 1420 570 0 1 {name=l67 lab=dp1}
C {lab_pin.sym} 1420 540 0 1 {name=l68 lab=vss}
T {two units of MNC0} 1440 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 640 0 0 {name=MPK1 L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 610 0 1 {name=l69 lab=dn1}
C {lab_pin.sym} 1380 640 0 0 {name=l70 lab=ip1b}
C {lab_pin.sym} 1420 670 0 1 {name=l71 lab=sn}
C {lab_pin.sym} 1420 640 0 1 {name=l72 lab=vdda}
T {two units of MPK0} 1440 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 740 0 0 {name=MNK1 L=0.15 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 710 0 1 {name=l73 lab=sn}
C {lab_pin.sym} 1380 740 0 0 {name=l74 lab=ip1}
C {lab_pin.sym} 1420 770 0 1 {name=l75 lab=dn1}
C {lab_pin.sym} 1420 740 0 1 {name=l76 lab=vss}
T {two units of MNK0} 1440 760 0 0 0.2 0.2 {}

T {code bit 2, 32 uA} 1800 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 40 0 0 {name=MPI2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 10 0 1 {name=l77 lab=vdda}
C {lab_pin.sym} 1780 40 0 0 {name=l78 lab=ip2}
C {lab_pin.sym} 1820 70 0 1 {name=l79 lab=ip2b}
C {lab_pin.sym} 1820 40 0 1 {name=l80 lab=vdda}
T {bit inverter, minimum size} 1840 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 140 0 0 {name=MNI2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 110 0 1 {name=l81 lab=ip2b}
C {lab_pin.sym} 1780 140 0 0 {name=l82 lab=ip2}
C {lab_pin.sym} 1820 170 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1820 140 0 1 {name=l84 lab=vss}
T {bit inverter, minimum size} 1840 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 240 0 0 {name=MPS2 L=2 W=64 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 210 0 1 {name=l85 lab=vdda}
C {lab_pin.sym} 1780 240 0 0 {name=l86 lab=ibias}
C {lab_pin.sym} 1820 270 0 1 {name=l87 lab=dp2}
C {lab_pin.sym} 1820 240 0 1 {name=l88 lab=vdda}
T {four units} 1840 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 340 0 0 {name=MNS2 L=4 W=40 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 310 0 1 {name=l89 lab=dn2}
C {lab_pin.sym} 1780 340 0 0 {name=l90 lab=vbn}
C {lab_pin.sym} 1820 370 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1820 340 0 1 {name=l92 lab=vss}
T {four units} 1840 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 440 0 0 {name=MPC2 L=0.15 W=8 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 410 0 1 {name=l93 lab=dp2}
C {lab_pin.sym} 1780 440 0 0 {name=l94 lab=ip2b}
C {lab_pin.sym} 1820 470 0 1 {name=l95 lab=sp}
C {lab_pin.sym} 1820 440 0 1 {name=l96 lab=vdda}
T {four units of MPC0} 1840 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 540 0 0 {name=MNC2 L=0.15 W=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 510 0 1 {name=l97 lab=sp}
C {lab_pin.sym} 1780 540 0 0 {name=l98 lab=ip2}
C {lab_pin.sym} 1820 570 0 1 {name=l99 lab=dp2}
C {lab_pin.sym} 1820 540 0 1 {name=l100 lab=vss}
T {four units of MNC0} 1840 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 640 0 0 {name=MPK2 L=0.15 W=8 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 610 0 1 {name=l101 lab=dn2}
C {lab_pin.sym} 1780 640 0 0 {name=l102 lab=ip2b}
C {lab_pin.sym} 1820 670 0 1 {name=l103 lab=sn}
C {lab_pin.sym} 1820 640 0 1 {name=l104 lab=vdda}
T {four units of MPK0} 1840 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 740 0 0 {name=MNK2 L=0.15 W=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 710 0 1 {name=l105 lab=sn}
C {lab_pin.sym} 1780 740 0 0 {name=l106 lab=ip2}
C {lab_pin.sym} 1820 770 0 1 {name=l107 lab=dn2}
C {lab_pin.sym} 1820 740 0 1 {name=l108 lab=vss}
T {four units of MNK0} 1840 760 0 0 0.2 0.2 {}

T {code bit 3, 64 uA} 2200 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 40 0 0 {name=MPI3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 10 0 1 {name=l109 lab=vdda}
C {lab_pin.sym} 2180 40 0 0 {name=l110 lab=ip3}
C {lab_pin.sym} 2220 70 0 1 {name=l111 lab=ip3b}
C {lab_pin.sym} 2220 40 0 1 {name=l112 lab=vdda}
T {bit inverter, minimum size} 2240 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 140 0 0 {name=MNI3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 110 0 1 {name=l113 lab=ip3b}
C {lab_pin.sym} 2180 140 0 0 {name=l114 lab=ip3}
C {lab_pin.sym} 2220 170 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2220 140 0 1 {name=l116 lab=vss}
T {bit inverter, minimum size} 2240 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 240 0 0 {name=MPS3 L=2 W=128 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 210 0 1 {name=l117 lab=vdda}
C {lab_pin.sym} 2180 240 0 0 {name=l118 lab=ibias}
C {lab_pin.sym} 2220 270 0 1 {name=l119 lab=dp3}
C {lab_pin.sym} 2220 240 0 1 {name=l120 lab=vdda}
T {eight units} 2240 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 340 0 0 {name=MNS3 L=4 W=80 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 310 0 1 {name=l121 lab=dn3}
C {lab_pin.sym} 2180 340 0 0 {name=l122 lab=vbn}
C {lab_pin.sym} 2220 370 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 2220 340 0 1 {name=l124 lab=vss}
T {eight units} 2240 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 440 0 0 {name=MPC3 L=0.15 W=16 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 410 0 1 {name=l125 lab=dp3}
C {lab_pin.sym} 2180 440 0 0 {name=l126 lab=ip3b}
C {lab_pin.sym} 2220 470 0 1 {name=l127 lab=sp}
C {lab_pin.sym} 2220 440 0 1 {name=l128 lab=vdda}
T {eight units of MPC0} 2240 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 540 0 0 {name=MNC3 L=0.15 W=8 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 510 0 1 {name=l129 lab=sp}
C {lab_pin.sym} 2180 540 0 0 {name=l130 lab=ip3}
C {lab_pin.sym} 2220 570 0 1 {name=l131 lab=dp3}
C {lab_pin.sym} 2220 540 0 1 {name=l132 lab=vss}
T {eight units of MNC0} 2240 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 640 0 0 {name=MPK3 L=0.15 W=16 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 610 0 1 {name=l133 lab=dn3}
C {lab_pin.sym} 2180 640 0 0 {name=l134 lab=ip3b}
C {lab_pin.sym} 2220 670 0 1 {name=l135 lab=sn}
C {lab_pin.sym} 2220 640 0 1 {name=l136 lab=vdda}
T {eight units of MPK0} 2240 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 740 0 0 {name=MNK3 L=0.15 W=8 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 710 0 1 {name=l137 lab=sn}
C {lab_pin.sym} 2180 740 0 0 {name=l138 lab=ip3}
C {lab_pin.sym} 2220 770 0 1 {name=l139 lab=dn3}
C {lab_pin.sym} 2220 740 0 1 {name=l140 lab=vss}
T {eight units of MNK0} 2240 760 0 0 0.2 0.2 {}

T {steering switches} 2600 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 40 0 0 {name=MSU L=0.15 W=6 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 10 0 1 {name=l141 lab=sp}
C {lab_pin.sym} 2580 40 0 0 {name=l142 lab=upb}
C {lab_pin.sym} 2620 70 0 1 {name=l143 lab=out}
C {lab_pin.sym} 2620 40 0 1 {name=l144 lab=vdda}
T {under 40 mV at 120 uA, small enough to keep injection low} 2640 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 140 0 0 {name=MSUD L=0.15 W=6 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 110 0 1 {name=l145 lab=sp}
C {lab_pin.sym} 2580 140 0 0 {name=l146 lab=up}
C {lab_pin.sym} 2620 170 0 1 {name=l147 lab=dum}
C {lab_pin.sym} 2620 140 0 1 {name=l148 lab=vdda}
T {matches MSU} 2640 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 240 0 0 {name=MSD L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 210 0 1 {name=l149 lab=out}
C {lab_pin.sym} 2580 240 0 0 {name=l150 lab=dn}
C {lab_pin.sym} 2620 270 0 1 {name=l151 lab=sn}
C {lab_pin.sym} 2620 240 0 1 {name=l152 lab=vss}
T {same on-resistance as MSU} 2640 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 340 0 0 {name=MSDD L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 310 0 1 {name=l153 lab=dum}
C {lab_pin.sym} 2580 340 0 0 {name=l154 lab=dnb}
C {lab_pin.sym} 2620 370 0 1 {name=l155 lab=sn}
C {lab_pin.sym} 2620 340 0 1 {name=l156 lab=vss}
T {matches MSD} 2640 360 0 0 0.2 0.2 {}

T {dummy follower} 2600 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 540 0 0 {name=MB3 L=1 W=12 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 510 0 1 {name=l157 lab=vdda}
C {lab_pin.sym} 2580 540 0 0 {name=l158 lab=ob}
C {lab_pin.sym} 2620 570 0 1 {name=l159 lab=ob}
C {lab_pin.sym} 2620 540 0 1 {name=l160 lab=vdda}
T {mirror load, three 4 um fingers for the 24 uA tail} 2640 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 540 0 0 {name=MB4 L=1 W=12 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 510 0 1 {name=l161 lab=vdda}
C {lab_pin.sym} 2880 540 0 0 {name=l162 lab=ob}
C {lab_pin.sym} 2920 570 0 1 {name=l163 lab=dum}
C {lab_pin.sym} 2920 540 0 1 {name=l164 lab=vdda}
T {matches MB3} 2940 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 640 0 0 {name=MB1 L=1 W=24 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 610 0 1 {name=l165 lab=ob}
C {lab_pin.sym} 2580 640 0 0 {name=l166 lab=out}
C {lab_pin.sym} 2620 670 0 1 {name=l167 lab=tl}
C {lab_pin.sym} 2620 640 0 1 {name=l168 lab=vss}
T {wide pair, in weak inversion so the input reaches down to about 0.65 V} 2640 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 640 0 0 {name=MB2 L=1 W=24 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 610 0 1 {name=l169 lab=dum}
C {lab_pin.sym} 2880 640 0 0 {name=l170 lab=dum}
C {lab_pin.sym} 2920 670 0 1 {name=l171 lab=tl}
C {lab_pin.sym} 2920 640 0 1 {name=l172 lab=vss}
T {matches MB1} 2940 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 740 0 0 {name=MB5 L=4 W=30 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 710 0 1 {name=l173 lab=tl}
C {lab_pin.sym} 2580 740 0 0 {name=l174 lab=vbn}
C {lab_pin.sym} 2620 770 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 2620 740 0 1 {name=l176 lab=vss}
T {three unit sinks, 24 uA tail, so dum is driven back as fast as a code 3 pulse pulls it} 2640 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 740 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2900 710 0 1 {name=l177 lab=dum}
C {lab_pin.sym} 2900 770 0 1 {name=l178 lab=vss}
T {1.8 pF holds dum while a pulse steers one side to out} 2920 760 0 0 0.2 0.2 {}

T {wire estimates} 2600 860 0 0 0.3 0.3 {}
C {capa.sym} 2600 960 0 0 {name=Cw1 value=10f}
C {lab_pin.sym} 2600 930 0 1 {name=l179 lab=sp}
C {lab_pin.sym} 2600 990 0 1 {name=l180 lab=vss}
C {capa.sym} 2700 960 0 0 {name=Cw2 value=10f}
C {lab_pin.sym} 2700 930 0 1 {name=l181 lab=sn}
C {lab_pin.sym} 2700 990 0 1 {name=l182 lab=vss}
C {capa.sym} 2800 960 0 0 {name=Cw3 value=5f}
C {lab_pin.sym} 2800 930 0 1 {name=l183 lab=out}
C {lab_pin.sym} 2800 990 0 1 {name=l184 lab=vss}
C {capa.sym} 2900 960 0 0 {name=Cw4 value=5f}
C {lab_pin.sym} 2900 930 0 1 {name=l185 lab=dum}
C {lab_pin.sym} 2900 990 0 1 {name=l186 lab=vss}
T {wire estimate} 2600 1020 0 0 0.2 0.2 {}
