behavioural loop in integer mode, the first closure before the transistor blocks

* plain ngspice from the project root: ngspice -b benches/behavioural/loop_integer.sp
* the divider model is compiled first: iverilog -o build/behavioural/mmd_model.vvp benches/behavioural/mmd_model.v
.include benches/behavioural/blocks.spice
.param vdd=1.8

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vref ref_source 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
rref ref_source ref_clk 50

xbias vdda 0 ib_cpi ib_cpp ib_lpf bias
xpfd vddd 0 ref_clk div vddd 0 0 up upb dn dnb upi upib dni dnib pfd
xcp_i vdda 0 upi upib dni dnib ib_cpi vint cp_i
xcp_p vdda 0 up upb dn dnb ib_cpp ip0 ip1 ip2 ip3 vpf cp_p
xlpf vdda 0 ib_lpf vint vpf vprop pre_lo pre_mid pre_hi lpf
xring vdda 0 vint vprop b0 b1 b2 b3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fvco ring8
xmmd vddd 0 fvco div d0 d1 d2 d3 mmd

* band 8, I_P code 5, D = 7, presets off
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 {vdd}
vip0 ip0 0 {vdd}
vip1 ip1 0 0
vip2 ip2 0 {vdd}
vip3 ip3 0 0
vd0 d0 0 {vdd}
vd1 d1 0 {vdd}
vd2 d2 0 {vdd}
vd3 d3 0 0
vpre_lo pre_lo 0 0
vpre_mid pre_mid 0 0
vpre_hi pre_hi 0 0

* the filter reference starts at vdd/2 too, because with uic an unlisted node starts at 0 V
* and C_P would kick vpf towards vdd at the first step
.ic v(vint)={vdd/2} v(vpf)={vdd/2} v(vprop)={vdd/2} v(xlpf.vref)={vdd/2}
.options method=trap

* uic, because the Icarus divider model crashes ngspice at an operating point.
* The 5 ps step limit holds the trapezoidal slowdown of the stand-in oscillator, (2 pi f h)^2/12,
* to 28 kHz. At 20 ps it is 0.45 MHz, which vint has to take up.
.tran 20p 3u 0 5p uic

.control
set num_threads=1
run
meas tran f_end avg v(xring.freq) from=2.5u to=3u
meas tran vint_end find v(vint) at=3u
meas tran t_div when v(div)=0.9 rise=250
meas tran t_ref when v(ref_clk)=0.9 rise=250
let phase_error_ps = (t_div - t_ref)*1e12
print phase_error_ps
.endc
.end
