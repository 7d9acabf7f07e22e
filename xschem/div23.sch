v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -600 0 0 {name=p1 lab=vddd}
C {iopin.sym} 40 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} 40 -520 0 0 {name=p3 lab=clk}
C {ipin.sym} 40 -480 0 0 {name=p4 lab=modin}
C {ipin.sym} 40 -440 0 0 {name=p5 lab=pb}
C {ipin.sym} 40 -400 0 0 {name=p6 lab=en}
C {opin.sym} 40 -360 0 0 {name=p7 lab=out}
C {opin.sym} 40 -320 0 0 {name=p8 lab=modout}
T {enable inverter} 240 -690 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=MPE
L=0.15
W=0.84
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
C {lab_pin.sym} 320 -630 0 1 {name=l9 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 280 -600 0 0 {name=l10 sig_type=std_logic lab=en}
C {lab_pin.sym} 320 -570 0 1 {name=l11 sig_type=std_logic lab=enb}
C {lab_pin.sym} 320 -600 0 1 {name=l12 sig_type=std_logic lab=vddd}
T {static between loads} 390 -610 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -600 0 0 {name=MNE
L=0.15
W=0.42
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
C {lab_pin.sym} 740 -630 0 1 {name=l13 sig_type=std_logic lab=enb}
C {lab_pin.sym} 700 -600 0 0 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} 740 -570 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 -600 0 1 {name=l16 sig_type=std_logic lab=vss}
T {next out = en & !out & (pb | !modout)} 240 -350 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -260 0 0 {name=MNO1
L=0.15
W=1.2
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
C {lab_pin.sym} 320 -290 0 1 {name=l17 sig_type=std_logic lab=xo}
C {lab_pin.sym} 280 -260 0 0 {name=l18 sig_type=std_logic lab=ob}
C {lab_pin.sym} 320 -230 0 1 {name=l19 sig_type=std_logic lab=o_a}
C {lab_pin.sym} 320 -260 0 1 {name=l20 sig_type=std_logic lab=vss}
T {three high stack} 390 -270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -260 0 0 {name=MNO2
L=0.15
W=1.2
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
C {lab_pin.sym} 740 -290 0 1 {name=l21 sig_type=std_logic lab=o_a}
C {lab_pin.sym} 700 -260 0 0 {name=l22 sig_type=std_logic lab=mob}
C {lab_pin.sym} 740 -230 0 1 {name=l23 sig_type=std_logic lab=o_b}
C {lab_pin.sym} 740 -260 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -260 0 0 {name=MNO3
L=0.15
W=1.2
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
C {lab_pin.sym} 1160 -290 0 1 {name=l25 sig_type=std_logic lab=o_a}
C {lab_pin.sym} 1120 -260 0 0 {name=l26 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1160 -230 0 1 {name=l27 sig_type=std_logic lab=o_b}
C {lab_pin.sym} 1160 -260 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -260 0 0 {name=MNO4
L=0.15
W=1.2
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
C {lab_pin.sym} 1580 -290 0 1 {name=l29 sig_type=std_logic lab=o_b}
C {lab_pin.sym} 1540 -260 0 0 {name=l30 sig_type=std_logic lab=en}
C {lab_pin.sym} 1580 -230 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 -260 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -260 0 0 {name=MNO5
L=0.15
W=1.0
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
C {lab_pin.sym} 2000 -290 0 1 {name=l33 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1960 -260 0 0 {name=l34 sig_type=std_logic lab=ob}
C {lab_pin.sym} 2000 -230 0 1 {name=l35 sig_type=std_logic lab=xo}
C {lab_pin.sym} 2000 -260 0 1 {name=l36 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -260 0 0 {name=MNO6
L=0.15
W=2.0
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
C {lab_pin.sym} 2420 -290 0 1 {name=l37 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2380 -260 0 0 {name=l38 sig_type=std_logic lab=mob}
C {lab_pin.sym} 2420 -230 0 1 {name=l39 sig_type=std_logic lab=o_c}
C {lab_pin.sym} 2420 -260 0 1 {name=l40 sig_type=std_logic lab=vddd}
T {two high stack} 2490 -270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=MNO7
L=0.15
W=2.0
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
C {lab_pin.sym} 320 -90 0 1 {name=l41 sig_type=std_logic lab=o_c}
C {lab_pin.sym} 280 -60 0 0 {name=l42 sig_type=std_logic lab=pb}
C {lab_pin.sym} 320 -30 0 1 {name=l43 sig_type=std_logic lab=xo}
C {lab_pin.sym} 320 -60 0 1 {name=l44 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 720 -60 0 0 {name=MNO8
L=0.15
W=0.5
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
C {lab_pin.sym} 740 -90 0 1 {name=l45 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 700 -60 0 0 {name=l46 sig_type=std_logic lab=en}
C {lab_pin.sym} 740 -30 0 1 {name=l47 sig_type=std_logic lab=xo}
C {lab_pin.sym} 740 -60 0 1 {name=l48 sig_type=std_logic lab=vddd}
T {static hold only} 810 -70 0 0 0.15 0.15 {}
T {next modout = !en | (out & modin)} 240 190 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 280 0 0 {name=MNM1
L=0.15
W=1.2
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
C {lab_pin.sym} 320 250 0 1 {name=l49 sig_type=std_logic lab=xm}
C {lab_pin.sym} 280 280 0 0 {name=l50 sig_type=std_logic lab=modin}
C {lab_pin.sym} 320 310 0 1 {name=l51 sig_type=std_logic lab=m_a}
C {lab_pin.sym} 320 280 0 1 {name=l52 sig_type=std_logic lab=vss}
T {modin arrives last} 390 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 280 0 0 {name=MNM2
L=0.15
W=1.2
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
C {lab_pin.sym} 740 250 0 1 {name=l53 sig_type=std_logic lab=m_a}
C {lab_pin.sym} 700 280 0 0 {name=l54 sig_type=std_logic lab=out}
C {lab_pin.sym} 740 310 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 280 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 280 0 0 {name=MNM3
L=0.15
W=0.5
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
C {lab_pin.sym} 1160 250 0 1 {name=l57 sig_type=std_logic lab=xm}
C {lab_pin.sym} 1120 280 0 0 {name=l58 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1160 310 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 280 0 1 {name=l60 sig_type=std_logic lab=vss}
T {static hold only} 1230 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 280 0 0 {name=MNM4
L=0.15
W=2.0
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
C {lab_pin.sym} 1580 250 0 1 {name=l61 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1540 280 0 0 {name=l62 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1580 310 0 1 {name=l63 sig_type=std_logic lab=m_b}
C {lab_pin.sym} 1580 280 0 1 {name=l64 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 1980 280 0 0 {name=MNM5
L=0.15
W=2.0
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
C {lab_pin.sym} 2000 250 0 1 {name=l65 sig_type=std_logic lab=m_b}
C {lab_pin.sym} 1960 280 0 0 {name=l66 sig_type=std_logic lab=out}
C {lab_pin.sym} 2000 310 0 1 {name=l67 sig_type=std_logic lab=xm}
C {lab_pin.sym} 2000 280 0 1 {name=l68 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 280 0 0 {name=MNM6
L=0.15
W=2.0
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
C {lab_pin.sym} 2420 250 0 1 {name=l69 sig_type=std_logic lab=m_b}
C {lab_pin.sym} 2380 280 0 0 {name=l70 sig_type=std_logic lab=modin}
C {lab_pin.sym} 2420 310 0 1 {name=l71 sig_type=std_logic lab=xm}
C {lab_pin.sym} 2420 280 0 1 {name=l72 sig_type=std_logic lab=vddd}
T {out flop} 240 530 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 620 0 0 {name=MO_1
L=0.15
W=1.0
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
C {lab_pin.sym} 320 590 0 1 {name=l73 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 280 620 0 0 {name=l74 sig_type=std_logic lab=xo}
C {lab_pin.sym} 320 650 0 1 {name=l75 sig_type=std_logic lab=o_i1}
C {lab_pin.sym} 320 620 0 1 {name=l76 sig_type=std_logic lab=vddd}
T {series pair, wider than the pull-down} 390 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 620 0 0 {name=MO_2
L=0.15
W=1.0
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
C {lab_pin.sym} 740 590 0 1 {name=l77 sig_type=std_logic lab=o_i1}
C {lab_pin.sym} 700 620 0 0 {name=l78 sig_type=std_logic lab=clk}
C {lab_pin.sym} 740 650 0 1 {name=l79 sig_type=std_logic lab=o_s1}
C {lab_pin.sym} 740 620 0 1 {name=l80 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1140 620 0 0 {name=MO_3
L=0.15
W=0.6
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
C {lab_pin.sym} 1160 590 0 1 {name=l81 sig_type=std_logic lab=o_s1}
C {lab_pin.sym} 1120 620 0 0 {name=l82 sig_type=std_logic lab=xo}
C {lab_pin.sym} 1160 650 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 620 0 1 {name=l84 sig_type=std_logic lab=vss}
T {stage one pull-down} 1230 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 620 0 0 {name=MO_4
L=0.15
W=1.5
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
C {lab_pin.sym} 1580 590 0 1 {name=l85 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1540 620 0 0 {name=l86 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1580 650 0 1 {name=l87 sig_type=std_logic lab=o_s2}
C {lab_pin.sym} 1580 620 0 1 {name=l88 sig_type=std_logic lab=vddd}
T {precharge, sized for the wider stage three} 1650 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 620 0 0 {name=MO_5
L=0.15
W=1.8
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
C {lab_pin.sym} 2000 590 0 1 {name=l89 sig_type=std_logic lab=o_s2}
C {lab_pin.sym} 1960 620 0 0 {name=l90 sig_type=std_logic lab=o_s1}
C {lab_pin.sym} 2000 650 0 1 {name=l91 sig_type=std_logic lab=o_i2}
C {lab_pin.sym} 2000 620 0 1 {name=l92 sig_type=std_logic lab=vss}
T {evaluate pair, sized for the wider stage three} 2070 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 620 0 0 {name=MO_6
L=0.15
W=1.8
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
C {lab_pin.sym} 2420 590 0 1 {name=l93 sig_type=std_logic lab=o_i2}
C {lab_pin.sym} 2380 620 0 0 {name=l94 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2420 650 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 620 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 820 0 0 {name=MO_7
L=0.15
W=3.0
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
C {lab_pin.sym} 320 790 0 1 {name=l97 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 280 820 0 0 {name=l98 sig_type=std_logic lab=o_s2}
C {lab_pin.sym} 320 850 0 1 {name=l99 sig_type=std_logic lab=out}
C {lab_pin.sym} 320 820 0 1 {name=l100 sig_type=std_logic lab=vddd}
T {drives the next cell clock, wide for a full swing at 2.5 GHz} 390 810 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 820 0 0 {name=MO_8
L=0.15
W=3.0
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
C {lab_pin.sym} 740 790 0 1 {name=l101 sig_type=std_logic lab=out}
C {lab_pin.sym} 700 820 0 0 {name=l102 sig_type=std_logic lab=clk}
C {lab_pin.sym} 740 850 0 1 {name=l103 sig_type=std_logic lab=o_i3}
C {lab_pin.sym} 740 820 0 1 {name=l104 sig_type=std_logic lab=vss}
T {drives the next cell clock} 810 810 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 820 0 0 {name=MO_9
L=0.15
W=3.0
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
C {lab_pin.sym} 1160 790 0 1 {name=l105 sig_type=std_logic lab=o_i3}
C {lab_pin.sym} 1120 820 0 0 {name=l106 sig_type=std_logic lab=o_s2}
C {lab_pin.sym} 1160 850 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 820 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 820 0 0 {name=MO_10
L=0.15
W=1.0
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
C {lab_pin.sym} 1580 790 0 1 {name=l109 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1540 820 0 0 {name=l110 sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 850 0 1 {name=l111 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1580 820 0 1 {name=l112 sig_type=std_logic lab=vddd}
T {complement, light load} 1650 810 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 820 0 0 {name=MO_11
L=0.15
W=0.5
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
C {lab_pin.sym} 2000 790 0 1 {name=l113 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1960 820 0 0 {name=l114 sig_type=std_logic lab=out}
C {lab_pin.sym} 2000 850 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 820 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 820 0 0 {name=MO_12
L=1
W=0.42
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
C {lab_pin.sym} 2420 790 0 1 {name=l117 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2380 820 0 0 {name=l118 sig_type=std_logic lab=ob}
C {lab_pin.sym} 2420 850 0 1 {name=l119 sig_type=std_logic lab=out}
C {lab_pin.sym} 2420 820 0 1 {name=l120 sig_type=std_logic lab=vddd}
T {keeper, weak so stage three wins} 2490 810 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1020 0 0 {name=MO_13
L=1
W=0.42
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
C {lab_pin.sym} 320 990 0 1 {name=l121 sig_type=std_logic lab=out}
C {lab_pin.sym} 280 1020 0 0 {name=l122 sig_type=std_logic lab=ob}
C {lab_pin.sym} 320 1050 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1020 0 1 {name=l124 sig_type=std_logic lab=vss}
T {modout flop} 240 1270 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1360 0 0 {name=MM_1
L=0.15
W=1.0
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
C {lab_pin.sym} 320 1330 0 1 {name=l125 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 280 1360 0 0 {name=l126 sig_type=std_logic lab=xm}
C {lab_pin.sym} 320 1390 0 1 {name=l127 sig_type=std_logic lab=m_i1}
C {lab_pin.sym} 320 1360 0 1 {name=l128 sig_type=std_logic lab=vddd}
T {series pair, wider than the pull-down} 390 1350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1360 0 0 {name=MM_2
L=0.15
W=1.0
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
C {lab_pin.sym} 740 1330 0 1 {name=l129 sig_type=std_logic lab=m_i1}
C {lab_pin.sym} 700 1360 0 0 {name=l130 sig_type=std_logic lab=clk}
C {lab_pin.sym} 740 1390 0 1 {name=l131 sig_type=std_logic lab=m_s1}
C {lab_pin.sym} 740 1360 0 1 {name=l132 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1360 0 0 {name=MM_3
L=0.15
W=0.6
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
C {lab_pin.sym} 1160 1330 0 1 {name=l133 sig_type=std_logic lab=m_s1}
C {lab_pin.sym} 1120 1360 0 0 {name=l134 sig_type=std_logic lab=xm}
C {lab_pin.sym} 1160 1390 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 1360 0 1 {name=l136 sig_type=std_logic lab=vss}
T {stage one pull-down} 1230 1350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1360 0 0 {name=MM_4
L=0.15
W=1.5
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
C {lab_pin.sym} 1580 1330 0 1 {name=l137 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1540 1360 0 0 {name=l138 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1580 1390 0 1 {name=l139 sig_type=std_logic lab=m_s2}
C {lab_pin.sym} 1580 1360 0 1 {name=l140 sig_type=std_logic lab=vddd}
T {precharge, sized for the wider stage three} 1650 1350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 1360 0 0 {name=MM_5
L=0.15
W=1.8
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
C {lab_pin.sym} 2000 1330 0 1 {name=l141 sig_type=std_logic lab=m_s2}
C {lab_pin.sym} 1960 1360 0 0 {name=l142 sig_type=std_logic lab=m_s1}
C {lab_pin.sym} 2000 1390 0 1 {name=l143 sig_type=std_logic lab=m_i2}
C {lab_pin.sym} 2000 1360 0 1 {name=l144 sig_type=std_logic lab=vss}
T {evaluate pair, sized for the wider stage three} 2070 1350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1360 0 0 {name=MM_6
L=0.15
W=1.8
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
C {lab_pin.sym} 2420 1330 0 1 {name=l145 sig_type=std_logic lab=m_i2}
C {lab_pin.sym} 2380 1360 0 0 {name=l146 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2420 1390 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 1360 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1560 0 0 {name=MM_7
L=0.15
W=3.0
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
C {lab_pin.sym} 320 1530 0 1 {name=l149 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 280 1560 0 0 {name=l150 sig_type=std_logic lab=m_s2}
C {lab_pin.sym} 320 1590 0 1 {name=l151 sig_type=std_logic lab=modout}
C {lab_pin.sym} 320 1560 0 1 {name=l152 sig_type=std_logic lab=vddd}
T {drives the OR gate and output buffers, wide for a full swing at 2.5 GHz} 390 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1560 0 0 {name=MM_8
L=0.15
W=3.0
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
C {lab_pin.sym} 740 1530 0 1 {name=l153 sig_type=std_logic lab=modout}
C {lab_pin.sym} 700 1560 0 0 {name=l154 sig_type=std_logic lab=clk}
C {lab_pin.sym} 740 1590 0 1 {name=l155 sig_type=std_logic lab=m_i3}
C {lab_pin.sym} 740 1560 0 1 {name=l156 sig_type=std_logic lab=vss}
T {drives the OR gate and output buffers} 810 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1560 0 0 {name=MM_9
L=0.15
W=3.0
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
C {lab_pin.sym} 1160 1530 0 1 {name=l157 sig_type=std_logic lab=m_i3}
C {lab_pin.sym} 1120 1560 0 0 {name=l158 sig_type=std_logic lab=m_s2}
C {lab_pin.sym} 1160 1590 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 1560 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1560 0 0 {name=MM_10
L=0.15
W=1.0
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
C {lab_pin.sym} 1580 1530 0 1 {name=l161 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1540 1560 0 0 {name=l162 sig_type=std_logic lab=modout}
C {lab_pin.sym} 1580 1590 0 1 {name=l163 sig_type=std_logic lab=mob}
C {lab_pin.sym} 1580 1560 0 1 {name=l164 sig_type=std_logic lab=vddd}
T {complement, light load} 1650 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 1560 0 0 {name=MM_11
L=0.15
W=0.5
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
C {lab_pin.sym} 2000 1530 0 1 {name=l165 sig_type=std_logic lab=mob}
C {lab_pin.sym} 1960 1560 0 0 {name=l166 sig_type=std_logic lab=modout}
C {lab_pin.sym} 2000 1590 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 1560 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1560 0 0 {name=MM_12
L=1
W=0.42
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
C {lab_pin.sym} 2420 1530 0 1 {name=l169 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2380 1560 0 0 {name=l170 sig_type=std_logic lab=mob}
C {lab_pin.sym} 2420 1590 0 1 {name=l171 sig_type=std_logic lab=modout}
C {lab_pin.sym} 2420 1560 0 1 {name=l172 sig_type=std_logic lab=vddd}
T {keeper, weak so stage three wins} 2490 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1760 0 0 {name=MM_13
L=1
W=0.42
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
C {lab_pin.sym} 320 1730 0 1 {name=l173 sig_type=std_logic lab=modout}
C {lab_pin.sym} 280 1760 0 0 {name=l174 sig_type=std_logic lab=mob}
C {lab_pin.sym} 320 1790 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1760 0 1 {name=l176 sig_type=std_logic lab=vss}
