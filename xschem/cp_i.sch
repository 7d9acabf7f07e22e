v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -300 0 0 {name=p1 lab=vdda}
C {iopin.sym} 0 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -230 0 0 {name=p3 lab=up}
C {ipin.sym} 0 -200 0 0 {name=p4 lab=upb}
C {ipin.sym} 0 -170 0 0 {name=p5 lab=dn}
C {ipin.sym} 0 -140 0 0 {name=p6 lab=dnb}
C {ipin.sym} 0 -110 0 0 {name=p7 lab=ibias}
C {opin.sym} 120 -300 0 0 {name=p8 lab=out}

T {reference mirrors} 200 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 40 0 0 {name=MPD L=2 W=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 10 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} 220 40 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 260 70 0 1 {name=l3 lab=ibias}
C {lab_pin.sym} 260 40 0 1 {name=l4 lab=vdda}
T {10 uA diode, same cell as in cp_p} 280 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 240 0 0 {name=MPN L=10.5 W=17.3 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 210 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} 220 240 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 260 270 0 1 {name=l7 lab=vbn}
C {lab_pin.sym} 260 240 0 1 {name=l8 lab=vdda}
T {made 1.7 % narrower than MPS, which centres the UP/DN error over 0.4 V to vdd - 0.4 V} 280 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 440 0 0 {name=MND L=20 W=17 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 410 0 1 {name=l9 lab=vbn}
C {lab_pin.sym} 220 440 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 260 470 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 260 440 0 1 {name=l12 lab=vss}
T {copy of MNS as diode} 280 460 0 0 0.2 0.2 {}

T {sources} 800 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 40 0 0 {name=MPS L=10.5 W=17.6 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 10 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} 780 40 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 820 70 0 1 {name=l15 lab=sp}
C {lab_pin.sym} 820 40 0 1 {name=l16 lab=vdda}
T {1.5 uA at L = 10.5, low enough for 50 degrees of margin where the bias runs high (ff, 125 C, 1.71 V); 185 um2 so that mismatch leaves UP and DN within 5 %} 840 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 240 0 0 {name=MNS L=20 W=17 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 210 0 1 {name=l17 lab=sn}
C {lab_pin.sym} 780 240 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 820 270 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 820 240 0 1 {name=l20 lab=vss}
T {1.5 uA at L = 20, 340 um2 for matching, the longest channel the models bin} 840 260 0 0 0.2 0.2 {}

T {steering switches} 1400 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 40 0 0 {name=MSU L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 10 0 1 {name=l21 lab=sp}
C {lab_pin.sym} 1380 40 0 0 {name=l22 lab=upb}
C {lab_pin.sym} 1420 70 0 1 {name=l23 lab=out}
C {lab_pin.sym} 1420 40 0 1 {name=l24 lab=vdda}
T {small, the drop at 2 uA is negligible} 1440 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 140 0 0 {name=MSUD L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 110 0 1 {name=l25 lab=sp}
C {lab_pin.sym} 1380 140 0 0 {name=l26 lab=up}
C {lab_pin.sym} 1420 170 0 1 {name=l27 lab=dum}
C {lab_pin.sym} 1420 140 0 1 {name=l28 lab=vdda}
T {matches MSU} 1440 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 240 0 0 {name=MSD L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 210 0 1 {name=l29 lab=out}
C {lab_pin.sym} 1380 240 0 0 {name=l30 lab=dn}
C {lab_pin.sym} 1420 270 0 1 {name=l31 lab=sn}
C {lab_pin.sym} 1420 240 0 1 {name=l32 lab=vss}
T {about the gate charge of MSU} 1440 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 340 0 0 {name=MSDD L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 310 0 1 {name=l33 lab=dum}
C {lab_pin.sym} 1380 340 0 0 {name=l34 lab=dnb}
C {lab_pin.sym} 1420 370 0 1 {name=l35 lab=sn}
C {lab_pin.sym} 1420 340 0 1 {name=l36 lab=vss}
T {matches MSD} 1440 360 0 0 0.2 0.2 {}

T {dummy follower} 1400 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 540 0 0 {name=MB3 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 510 0 1 {name=l300 lab=vdda}
C {lab_pin.sym} 1380 540 0 0 {name=l301 lab=ob}
C {lab_pin.sym} 1420 570 0 1 {name=l302 lab=ob}
C {lab_pin.sym} 1420 540 0 1 {name=l303 lab=vdda}
T {mirror load} 1440 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 540 0 0 {name=MB4 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 510 0 1 {name=l304 lab=vdda}
C {lab_pin.sym} 1680 540 0 0 {name=l305 lab=ob}
C {lab_pin.sym} 1720 570 0 1 {name=l306 lab=dum}
C {lab_pin.sym} 1720 540 0 1 {name=l307 lab=vdda}
T {matches MB3} 1740 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 640 0 0 {name=MB1 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 610 0 1 {name=l308 lab=ob}
C {lab_pin.sym} 1380 640 0 0 {name=l309 lab=out}
C {lab_pin.sym} 1420 670 0 1 {name=l310 lab=tl}
C {lab_pin.sym} 1420 640 0 1 {name=l311 lab=vss}
T {wide pair, in weak inversion so the input reaches down to about 0.65 V} 1440 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 640 0 0 {name=MB2 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 610 0 1 {name=l312 lab=dum}
C {lab_pin.sym} 1680 640 0 0 {name=l313 lab=dum}
C {lab_pin.sym} 1720 670 0 1 {name=l314 lab=tl}
C {lab_pin.sym} 1720 640 0 1 {name=l315 lab=vss}
T {matches MB1} 1740 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 740 0 0 {name=MB5 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 710 0 1 {name=l316 lab=tl}
C {lab_pin.sym} 1380 740 0 0 {name=l317 lab=vbn}
C {lab_pin.sym} 1420 770 0 1 {name=l318 lab=vss}
C {lab_pin.sym} 1420 740 0 1 {name=l319 lab=vss}
T {1.2 to 1.3 uA tail from vbn, with 2 um2 of gate, because an L = 20 copy of MNS in triode at start-up pulled vbn 30 mV high through its gate} 1440 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 740 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 710 0 1 {name=l320 lab=dum}
C {lab_pin.sym} 1700 770 0 1 {name=l321 lab=vss}
T {0.1 pF, dominant pole of the follower} 1720 760 0 0 0.2 0.2 {}

T {wire estimates} 1400 860 0 0 0.3 0.3 {}
C {capa.sym} 1400 960 0 0 {name=Cw1 value=5f}
C {lab_pin.sym} 1400 930 0 1 {name=l400 lab=out}
C {lab_pin.sym} 1400 990 0 1 {name=l401 lab=vss}
C {capa.sym} 1500 960 0 0 {name=Cw2 value=3f}
C {lab_pin.sym} 1500 930 0 1 {name=l402 lab=dum}
C {lab_pin.sym} 1500 990 0 1 {name=l403 lab=vss}
T {wire estimate} 1400 1020 0 0 0.2 0.2 {}
