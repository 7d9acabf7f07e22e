v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=in}
C {opin.sym} -400 -180 0 0 {name=p4 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M1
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -330 2 0 {name=l5 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 -300 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -270 2 0 {name=l7 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 -300 2 0 {name=l8 sig_type=std_logic lab=vdda}
T {small, to load the ring node lightly} 60 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -180 0 0 {name=M2
W=0.5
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
C {lab_pin.sym} 20 -210 2 0 {name=l9 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 -180 0 0 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -150 2 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -180 2 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=M3
W=3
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
C {lab_pin.sym} 420 -330 2 0 {name=l13 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 380 -300 0 0 {name=l14 sig_type=std_logic lab=mid}
C {lab_pin.sym} 420 -270 2 0 {name=l15 sig_type=std_logic lab=out}
C {lab_pin.sym} 420 -300 2 0 {name=l16 sig_type=std_logic lab=vdda}
T {drives a sampler clock and its wire} 460 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -180 0 0 {name=M4
W=1.5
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
C {lab_pin.sym} 420 -210 2 0 {name=l17 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 -180 0 0 {name=l18 sig_type=std_logic lab=mid}
C {lab_pin.sym} 420 -150 2 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -180 2 0 {name=l20 sig_type=std_logic lab=vss}
