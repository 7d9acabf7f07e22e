v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -440 0 0 {name=p5 lab=outp}
C {opin.sym} -400 -400 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=vint}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=vprop}
C {ipin.sym} -400 -280 0 0 {name=p9 lab=b0}
C {ipin.sym} -400 -240 0 0 {name=p10 lab=b1}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=b2}
C {ipin.sym} -400 -160 0 0 {name=p12 lab=b3}
T {symmetric load} 0 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M5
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
C {lab_pin.sym} 20 -630 2 0 {name=l13 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 -600 0 0 {name=l14 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 -570 2 0 {name=l15 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 -600 2 0 {name=l16 sig_type=std_logic lab=vdda}
T {diode load at minimum length, 4 um so that the pair beside it is 7/8 of it} 60 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -480 0 0 {name=M3
W=3.5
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
C {lab_pin.sym} 20 -510 2 0 {name=l17 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 -480 0 0 {name=l18 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 -450 2 0 {name=l19 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 -480 2 0 {name=l20 sig_type=std_logic lab=vdda}
T {7/8 of the diode, so the swing follows the thresholds less and the spread from ff, 125 C to ss, -40 C fits the band bank} 60 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -480 0 0 {name=M4
W=3.5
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
C {lab_pin.sym} 420 -510 2 0 {name=l21 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 380 -480 0 0 {name=l22 sig_type=std_logic lab=outn}
C {lab_pin.sym} 420 -450 2 0 {name=l23 sig_type=std_logic lab=outp}
C {lab_pin.sym} 420 -480 2 0 {name=l24 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=M6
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
C {lab_pin.sym} 420 -630 2 0 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 380 -600 0 0 {name=l26 sig_type=std_logic lab=outp}
C {lab_pin.sym} 420 -570 2 0 {name=l27 sig_type=std_logic lab=outp}
C {lab_pin.sym} 420 -600 2 0 {name=l28 sig_type=std_logic lab=vdda}
T {input pair} 0 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -340 0 0 {name=M1
W=5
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
C {lab_pin.sym} 20 -370 2 0 {name=l29 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 -340 0 0 {name=l30 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -310 2 0 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -340 2 0 {name=l32 sig_type=std_logic lab=vss}
T {minimum length, its gate is most of the ring node load} 60 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -340 0 0 {name=M2
W=5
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
C {lab_pin.sym} 420 -370 2 0 {name=l33 sig_type=std_logic lab=outp}
C {lab_pin.sym} 380 -340 0 0 {name=l34 sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 -310 2 0 {name=l35 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 -340 2 0 {name=l36 sig_type=std_logic lab=vss}
T {tail} 0 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M7
W=3.1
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
C {lab_pin.sym} 20 -230 2 0 {name=l37 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 -200 0 0 {name=l38 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 -170 2 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -200 2 0 {name=l40 sig_type=std_logic lab=vss}
T {fixed part of the tail, L = 0.5 for low flicker noise} 60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M8
W=3.3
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
C {lab_pin.sym} 420 -230 2 0 {name=l41 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 -200 0 0 {name=l42 sig_type=std_logic lab=vint}
C {lab_pin.sym} 420 -170 2 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -200 2 0 {name=l44 sig_type=std_logic lab=vss}
T {integral control, bands of 17 to 20 % over the vint range} 460 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=M9
W=2.65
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
C {lab_pin.sym} 820 -230 2 0 {name=l45 sig_type=std_logic lab=tail}
C {lab_pin.sym} 780 -200 0 0 {name=l46 sig_type=std_logic lab=vprop}
C {lab_pin.sym} 820 -170 2 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -200 2 0 {name=l48 sig_type=std_logic lab=vss}
T {proportional control, K_P near K_I at vprop = vdda/2} 860 -210 0 0 0.2 0.2 {}
T {band select, a capacitor is switched in while its bit is low} 0 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M10
W=0.84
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
C {lab_pin.sym} 20 -30 2 0 {name=l49 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l50 sig_type=std_logic lab=b0}
C {lab_pin.sym} 20 30 2 0 {name=l51 sig_type=std_logic lab=en0}
C {lab_pin.sym} 20 0 2 0 {name=l52 sig_type=std_logic lab=vdda}
T {band bit inverter, minimum size} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=M11
W=0.42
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
C {lab_pin.sym} 20 90 2 0 {name=l53 sig_type=std_logic lab=en0}
C {lab_pin.sym} -20 120 0 0 {name=l54 sig_type=std_logic lab=b0}
C {lab_pin.sym} 20 150 2 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 120 2 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C1 model=cap_mim_m3_1 W=1.555 L=1.555 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 2 0 {name=l57 sig_type=std_logic lab=outp}
C {lab_pin.sym} 300 30 2 0 {name=l58 sig_type=std_logic lab=swp0}
T {square plates, 1.555 to 4.43 um for binary steps with each bottom plate's switches counted} 340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=C2 model=cap_mim_m3_1 W=1.555 L=1.555 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 170 2 0 {name=l59 sig_type=std_logic lab=outn}
C {lab_pin.sym} 300 230 2 0 {name=l60 sig_type=std_logic lab=swn0}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M12
W=0.42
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
C {lab_pin.sym} 620 -30 2 0 {name=l61 sig_type=std_logic lab=swp0}
C {lab_pin.sym} 580 0 0 0 {name=l62 sig_type=std_logic lab=en0}
C {lab_pin.sym} 620 30 2 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 2 0 {name=l64 sig_type=std_logic lab=vss}
T {switch scaled with its capacitor, half the first width as its junction is the off-state load, RC still far below a cycle} 660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M13
W=0.42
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
C {lab_pin.sym} 620 170 2 0 {name=l65 sig_type=std_logic lab=swn0}
C {lab_pin.sym} 580 200 0 0 {name=l66 sig_type=std_logic lab=en0}
C {lab_pin.sym} 620 230 2 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 200 2 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M14
W=0.84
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
C {lab_pin.sym} 1220 -30 2 0 {name=l69 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1180 0 0 0 {name=l70 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1220 30 2 0 {name=l71 sig_type=std_logic lab=en1}
C {lab_pin.sym} 1220 0 2 0 {name=l72 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1200 120 0 0 {name=M15
W=0.42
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
C {lab_pin.sym} 1220 90 2 0 {name=l73 sig_type=std_logic lab=en1}
C {lab_pin.sym} 1180 120 0 0 {name=l74 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1220 150 2 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 120 2 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=C3 model=cap_mim_m3_1 W=2.21 L=2.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 2 0 {name=l77 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1500 30 2 0 {name=l78 sig_type=std_logic lab=swp1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 200 0 0 {name=C4 model=cap_mim_m3_1 W=2.21 L=2.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 170 2 0 {name=l79 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1500 230 2 0 {name=l80 sig_type=std_logic lab=swn1}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M16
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
C {lab_pin.sym} 1820 -30 2 0 {name=l81 sig_type=std_logic lab=swp1}
C {lab_pin.sym} 1780 0 0 0 {name=l82 sig_type=std_logic lab=en1}
C {lab_pin.sym} 1820 30 2 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 2 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M17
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
C {lab_pin.sym} 1820 170 2 0 {name=l85 sig_type=std_logic lab=swn1}
C {lab_pin.sym} 1780 200 0 0 {name=l86 sig_type=std_logic lab=en1}
C {lab_pin.sym} 1820 230 2 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 200 2 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=M18
W=0.84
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
C {lab_pin.sym} 2420 -30 2 0 {name=l89 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2380 0 0 0 {name=l90 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2420 30 2 0 {name=l91 sig_type=std_logic lab=en2}
C {lab_pin.sym} 2420 0 2 0 {name=l92 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2400 120 0 0 {name=M19
W=0.42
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
C {lab_pin.sym} 2420 90 2 0 {name=l93 sig_type=std_logic lab=en2}
C {lab_pin.sym} 2380 120 0 0 {name=l94 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2420 150 2 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 120 2 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 0 0 0 {name=C5 model=cap_mim_m3_1 W=3.127 L=3.127 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 -30 2 0 {name=l97 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2700 30 2 0 {name=l98 sig_type=std_logic lab=swp2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 200 0 0 {name=C6 model=cap_mim_m3_1 W=3.127 L=3.127 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 170 2 0 {name=l99 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2700 230 2 0 {name=l100 sig_type=std_logic lab=swn2}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=M20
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
C {lab_pin.sym} 3020 -30 2 0 {name=l101 sig_type=std_logic lab=swp2}
C {lab_pin.sym} 2980 0 0 0 {name=l102 sig_type=std_logic lab=en2}
C {lab_pin.sym} 3020 30 2 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 0 2 0 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 200 0 0 {name=M21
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
C {lab_pin.sym} 3020 170 2 0 {name=l105 sig_type=std_logic lab=swn2}
C {lab_pin.sym} 2980 200 0 0 {name=l106 sig_type=std_logic lab=en2}
C {lab_pin.sym} 3020 230 2 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 200 2 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=M22
W=0.84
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
C {lab_pin.sym} 3620 -30 2 0 {name=l109 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3580 0 0 0 {name=l110 sig_type=std_logic lab=b3}
C {lab_pin.sym} 3620 30 2 0 {name=l111 sig_type=std_logic lab=en3}
C {lab_pin.sym} 3620 0 2 0 {name=l112 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 3600 120 0 0 {name=M23
W=0.42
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
C {lab_pin.sym} 3620 90 2 0 {name=l113 sig_type=std_logic lab=en3}
C {lab_pin.sym} 3580 120 0 0 {name=l114 sig_type=std_logic lab=b3}
C {lab_pin.sym} 3620 150 2 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 120 2 0 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 0 0 0 {name=C7 model=cap_mim_m3_1 W=4.43 L=4.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 3900 -30 2 0 {name=l117 sig_type=std_logic lab=outp}
C {lab_pin.sym} 3900 30 2 0 {name=l118 sig_type=std_logic lab=swp3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 200 0 0 {name=C8 model=cap_mim_m3_1 W=4.43 L=4.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 3900 170 2 0 {name=l119 sig_type=std_logic lab=outn}
C {lab_pin.sym} 3900 230 2 0 {name=l120 sig_type=std_logic lab=swn3}
C {sky130_fd_pr/nfet_01v8.sym} 4200 0 0 0 {name=M24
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
C {lab_pin.sym} 4220 -30 2 0 {name=l121 sig_type=std_logic lab=swp3}
C {lab_pin.sym} 4180 0 0 0 {name=l122 sig_type=std_logic lab=en3}
C {lab_pin.sym} 4220 30 2 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 0 2 0 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4200 200 0 0 {name=M25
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
C {lab_pin.sym} 4220 170 2 0 {name=l125 sig_type=std_logic lab=swn3}
C {lab_pin.sym} 4180 200 0 0 {name=l126 sig_type=std_logic lab=en3}
C {lab_pin.sym} 4220 230 2 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 200 2 0 {name=l128 sig_type=std_logic lab=vss}
T {plate short, a switched-out capacitor has both plates on its ring node, so its bottom plate never floats} 0 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M26
W=0.42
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
C {lab_pin.sym} 20 370 2 0 {name=l200 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 400 0 0 {name=l201 sig_type=std_logic lab=en0}
C {lab_pin.sym} 20 430 2 0 {name=l202 sig_type=std_logic lab=swp0}
C {lab_pin.sym} 20 400 2 0 {name=l203 sig_type=std_logic lab=vdda}
T {minimum size, on while its bit is high, its parasitics load the ring node} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=M27
W=0.42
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
C {lab_pin.sym} 320 370 2 0 {name=l204 sig_type=std_logic lab=outn}
C {lab_pin.sym} 280 400 0 0 {name=l205 sig_type=std_logic lab=en0}
C {lab_pin.sym} 320 430 2 0 {name=l206 sig_type=std_logic lab=swn0}
C {lab_pin.sym} 320 400 2 0 {name=l207 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M28
W=0.42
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
C {lab_pin.sym} 1220 370 2 0 {name=l208 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1180 400 0 0 {name=l209 sig_type=std_logic lab=en1}
C {lab_pin.sym} 1220 430 2 0 {name=l210 sig_type=std_logic lab=swp1}
C {lab_pin.sym} 1220 400 2 0 {name=l211 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=M29
W=0.42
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
C {lab_pin.sym} 1520 370 2 0 {name=l212 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1480 400 0 0 {name=l213 sig_type=std_logic lab=en1}
C {lab_pin.sym} 1520 430 2 0 {name=l214 sig_type=std_logic lab=swn1}
C {lab_pin.sym} 1520 400 2 0 {name=l215 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 2400 400 0 0 {name=M30
W=0.42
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
C {lab_pin.sym} 2420 370 2 0 {name=l216 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2380 400 0 0 {name=l217 sig_type=std_logic lab=en2}
C {lab_pin.sym} 2420 430 2 0 {name=l218 sig_type=std_logic lab=swp2}
C {lab_pin.sym} 2420 400 2 0 {name=l219 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 2700 400 0 0 {name=M31
W=0.42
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
C {lab_pin.sym} 2720 370 2 0 {name=l220 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2680 400 0 0 {name=l221 sig_type=std_logic lab=en2}
C {lab_pin.sym} 2720 430 2 0 {name=l222 sig_type=std_logic lab=swn2}
C {lab_pin.sym} 2720 400 2 0 {name=l223 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 3600 400 0 0 {name=M32
W=0.42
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
C {lab_pin.sym} 3620 370 2 0 {name=l224 sig_type=std_logic lab=outp}
C {lab_pin.sym} 3580 400 0 0 {name=l225 sig_type=std_logic lab=en3}
C {lab_pin.sym} 3620 430 2 0 {name=l226 sig_type=std_logic lab=swp3}
C {lab_pin.sym} 3620 400 2 0 {name=l227 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 3900 400 0 0 {name=M33
W=0.42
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
C {lab_pin.sym} 3920 370 2 0 {name=l228 sig_type=std_logic lab=outn}
C {lab_pin.sym} 3880 400 0 0 {name=l229 sig_type=std_logic lab=en3}
C {lab_pin.sym} 3920 430 2 0 {name=l230 sig_type=std_logic lab=swn3}
C {lab_pin.sym} 3920 400 2 0 {name=l231 sig_type=std_logic lab=vdda}
