v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=clk}
T {reset devices} 0 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M7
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -630 2 0 {name=l4 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 -600 0 0 {name=l5 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -570 2 0 {name=l6 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 -600 2 0 {name=l7 sig_type=std_logic lab=vdda}
T {output reset, small as the clock load is the point} 60 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=M8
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -630 2 0 {name=l8 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 380 -600 0 0 {name=l9 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 -570 2 0 {name=l10 sig_type=std_logic lab=outp}
C {lab_pin.sym} 420 -600 2 0 {name=l11 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=M9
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -630 2 0 {name=l12 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 780 -600 0 0 {name=l13 sig_type=std_logic lab=clk}
C {lab_pin.sym} 820 -570 2 0 {name=l14 sig_type=std_logic lab=xn}
C {lab_pin.sym} 820 -600 2 0 {name=l15 sig_type=std_logic lab=vdda}
T {pair drain reset, as M7} 860 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=M10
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -630 2 0 {name=l16 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1180 -600 0 0 {name=l17 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1220 -570 2 0 {name=l18 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1220 -600 2 0 {name=l19 sig_type=std_logic lab=vdda}
T {latch} 0 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -440 0 0 {name=M5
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
C {lab_pin.sym} 20 -470 2 0 {name=l20 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 -440 0 0 {name=l21 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 -410 2 0 {name=l22 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 -440 2 0 {name=l23 sig_type=std_logic lab=vdda}
T {half the pair width} 60 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -440 0 0 {name=M6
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
C {lab_pin.sym} 420 -470 2 0 {name=l24 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 380 -440 0 0 {name=l25 sig_type=std_logic lab=outn}
C {lab_pin.sym} 420 -410 2 0 {name=l26 sig_type=std_logic lab=outp}
C {lab_pin.sym} 420 -440 2 0 {name=l27 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 -320 0 0 {name=M3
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
C {lab_pin.sym} 20 -350 2 0 {name=l28 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 -320 0 0 {name=l29 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 -290 2 0 {name=l30 sig_type=std_logic lab=xn}
C {lab_pin.sym} 20 -320 2 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -320 0 0 {name=M4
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
C {lab_pin.sym} 420 -350 2 0 {name=l32 sig_type=std_logic lab=outp}
C {lab_pin.sym} 380 -320 0 0 {name=l33 sig_type=std_logic lab=outn}
C {lab_pin.sym} 420 -290 2 0 {name=l34 sig_type=std_logic lab=xp}
C {lab_pin.sym} 420 -320 2 0 {name=l35 sig_type=std_logic lab=vss}
T {input pair, both gates at vdda as the fixed common mode} 0 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -180 0 0 {name=M1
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
C {lab_pin.sym} 20 -210 2 0 {name=l36 sig_type=std_logic lab=xn}
C {lab_pin.sym} -20 -180 0 0 {name=l37 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 -150 2 0 {name=l38 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -180 2 0 {name=l39 sig_type=std_logic lab=vss}
T {wider than the tail for gain} 60 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -180 0 0 {name=M2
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
C {lab_pin.sym} 420 -210 2 0 {name=l40 sig_type=std_logic lab=xp}
C {lab_pin.sym} 380 -180 0 0 {name=l41 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 420 -150 2 0 {name=l42 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 -180 2 0 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=M0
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
C {lab_pin.sym} 20 -90 2 0 {name=l44 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 -60 0 0 {name=l45 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -30 2 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -60 2 0 {name=l47 sig_type=std_logic lab=vss}
T {clocked tail, 1.5 um, the largest clock gate} 60 -70 0 0 0.2 0.2 {}
C {capa.sym} -400 -40 0 0 {name=Cw1
m=1
value=10f}
C {lab_pin.sym} -400 -70 0 1 {name=lw1 sig_type=std_logic lab=clk}
C {lab_pin.sym} -400 -10 0 1 {name=lw2 sig_type=std_logic lab=vss}
T {wire estimate, the phase line from ring8 to this sampler} -370 -50 0 0 0.15 0.15 {}
