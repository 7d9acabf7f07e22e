gonlane closed loop on transistors, from preset codes and a reference phase step
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/gonlane.spice
.model gonlane_logic d_cosim(simulation="@ROOT@/build/cosim/gonlane_cosim.so" delay=100p)

* supplies; the lane samplers have their own, outside the IP's power
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vlane vlane 0 {vdd}

* reference through 50 ohm, 100 ps edges; fast while the logic takes its writes and counts the hold
vref ref_source 0 @REFERENCE@
rref ref_source ref_clk 50

* reset and register port, changing on falling reference edges
@PORT@

* the IP, with a lane sampler on every phase
xip vdda vddd 0 ref_clk rst_n reg_we reg_addr3 reg_addr2 reg_addr1 reg_addr0
+ reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 locked lol cal_fail gonlane
xs0 vlane 0 ph0 lane_sampler
xs1 vlane 0 ph1 lane_sampler
xs2 vlane 0 ph2 lane_sampler
xs3 vlane 0 ph3 lane_sampler
xs4 vlane 0 ph4 lane_sampler
xs5 vlane 0 ph5 lane_sampler
xs6 vlane 0 ph6 lane_sampler
xs7 vlane 0 ph7 lane_sampler

* starting state
@INITIAL@

.options method=trap klu
@SAVE@
.tran @STEP@ @T_END@

.control
set num_threads=1
* the XSPICE bridges would otherwise cut trtol from 7 to 1, which costs a factor of several in run time
set xtrtol=7
run
rusage all
set wr_singlescale
set wr_vecnames
@WRITE@
.endc
.end
