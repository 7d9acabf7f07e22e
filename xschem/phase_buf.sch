v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -140 0 0 {name=p5 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M1
W=4
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -130 2 0 {name=l1 sig_type=std_logic lab=dio}
C {lab_pin.sym} -20 -100 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -70 2 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -100 2 0 {name=l4 sig_type=std_logic lab=vss}
T {input pair, about 4 mV threshold sigma each for about 10 fF on each ring node} 60 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=M2
W=4
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -130 2 0 {name=l5 sig_type=std_logic lab=o1}
C {lab_pin.sym} 380 -100 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 -70 2 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 -100 2 0 {name=l8 sig_type=std_logic lab=vss}
T {as M1} 460 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=M3
W=4
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -130 2 0 {name=l9 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 780 -100 0 0 {name=l10 sig_type=std_logic lab=dio}
C {lab_pin.sym} 820 -70 2 0 {name=l11 sig_type=std_logic lab=dio}
C {lab_pin.sym} 820 -100 2 0 {name=l12 sig_type=std_logic lab=vdda}
T {mirror, as wide as the pair to keep o1 fast} 860 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=M4
W=4
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -130 2 0 {name=l13 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1180 -100 0 0 {name=l14 sig_type=std_logic lab=dio}
C {lab_pin.sym} 1220 -70 2 0 {name=l15 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1220 -100 2 0 {name=l16 sig_type=std_logic lab=vdda}
T {as M3} 1260 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M5
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 130 2 0 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 160 0 0 {name=l18 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 190 2 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 160 2 0 {name=l20 sig_type=std_logic lab=vss}
T {tail, gate on the supply, no bias line needed} 60 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 160 0 0 {name=M6
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 130 2 0 {name=l21 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 380 160 0 0 {name=l22 sig_type=std_logic lab=o1}
C {lab_pin.sym} 420 190 2 0 {name=l23 sig_type=std_logic lab=o2}
C {lab_pin.sym} 420 160 2 0 {name=l24 sig_type=std_logic lab=vdda}
T {small, to keep o1 fast} 460 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 160 0 0 {name=M7
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 130 2 0 {name=l25 sig_type=std_logic lab=o2}
C {lab_pin.sym} 780 160 0 0 {name=l26 sig_type=std_logic lab=o1}
C {lab_pin.sym} 820 190 2 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 160 2 0 {name=l28 sig_type=std_logic lab=vss}
T {as M6} 860 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 160 0 0 {name=M8
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 130 2 0 {name=l29 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1180 160 0 0 {name=l30 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1220 190 2 0 {name=l31 sig_type=std_logic lab=out}
C {lab_pin.sym} 1220 160 2 0 {name=l32 sig_type=std_logic lab=vdda}
T {drives a sampler clock and its wire} 1260 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=M9
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 390 2 0 {name=l33 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 420 0 0 {name=l34 sig_type=std_logic lab=o2}
C {lab_pin.sym} 20 450 2 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 420 2 0 {name=l36 sig_type=std_logic lab=vss}
T {as M8} 60 410 0 0 0.2 0.2 {}
