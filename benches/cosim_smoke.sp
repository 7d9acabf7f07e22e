gonlane logic co-simulation smoke test

.param vdd=1.8
.options method=trap interp

vdd vdd 0 {vdd}
vlow low 0 0

* clocks, the divider a little faster than the reference
vref clk_ref 0 pulse(0 {vdd} 12n 50p 50p 4.95n 10n)
vdiv clk_div 0 pulse(0 {vdd} 15.9n 50p 50p 4.9n 9.9n)
vrst rst_n 0 pwl(0 0 30n 0 30.1n {vdd})

* register writes on the rising reference edges at 62, 72 and 82 ns:
* NINT = 7, FRAC = 37, CTRL = start, preset, frac_en and enable, then FRAC read back
vwe reg_we 0 pwl(0 0 57n 0 57.1n {vdd} 87n {vdd} 87.1n 0)
va0 reg_addr0 0 pwl(0 0 57n 0 57.1n {vdd} 67n {vdd} 67.1n 0)
va1 reg_addr1 0 pwl(0 0 67n 0 67.1n {vdd} 77n {vdd} 77.1n 0 87n 0 87.1n {vdd})
vw0 reg_wdata0 0 pwl(0 0 57n 0 57.1n {vdd} 87n {vdd} 87.1n 0)
vw1 reg_wdata1 0 pwl(0 0 57n 0 57.1n {vdd} 67n {vdd} 67.1n 0 77n 0 77.1n {vdd} 87n {vdd} 87.1n 0)
vw2 reg_wdata2 0 pwl(0 0 57n 0 57.1n {vdd} 87n {vdd} 87.1n 0)
vw3 reg_wdata3 0 pwl(0 0 77n 0 77.1n {vdd} 87n {vdd} 87.1n 0)
vw5 reg_wdata5 0 pwl(0 0 67n 0 67.1n {vdd} 77n {vdd} 77.1n 0)

* into the logic
ain [low low reg_wdata5 low reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0
+ low low reg_addr1 reg_addr0 reg_we rst_n clk_div clk_ref]
+ [din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=5p fall_delay=5p)

alogic [din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0]
+ [dd3 dd2 dd1 dd0 dband3 dband2 dband1 dband0 dip3 dip2 dip1 dip0 dpre_lo dpre_mid dpre_hi
+ dlocked dlol dcal_fail dloop_en dcal_up dcal_dn drd7 drd6 drd5 drd4 drd3 drd2 drd1 drd0] gonlane_logic
.model gonlane_logic d_cosim(simulation="$ROOT/build/cosim/gonlane_cosim.so" delay=100p)

* back to voltages
aout [dd3 dd2 dd1 dd0 dpre_mid dloop_en drd7 drd6 drd5 drd4 drd3 drd2 drd1 drd0]
+ [d3 d2 d1 d0 pre_mid loop_en rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0] from_logic
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

* one sample in the middle of every divider cycle, the first at 10.95 ns before any
* clock edge, and the stop time on the same grid
.tran 9.9n 3.20865u 1.05n

.control
set num_threads=1
run
let ratio = (8*v(d3) + 4*v(d2) + 2*v(d1) + v(d0))/v(vdd)
let readback = (128*v(rd7) + 64*v(rd6) + 32*v(rd5) + 16*v(rd4) + 8*v(rd3) + 4*v(rd2) + 2*v(rd1) + v(rd0))/v(vdd)
let preset_mid = v(pre_mid)/v(vdd)
let closed = v(loop_en)/v(vdd)
set wr_singlescale
set wr_vecnames
wrdata cosim_smoke.txt ratio readback preset_mid closed
.endc
.end
