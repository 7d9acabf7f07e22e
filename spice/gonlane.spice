* gonlane: the IP top, from the leaf blocks, ring8 and the co-simulated logic
* the d_cosim model gonlane_logic is declared by the deck, which knows the path of the built library

.subckt gonlane vdda vddd vss ref_clk rst_n reg_we
+ reg_addr3 reg_addr2 reg_addr1 reg_addr0
+ reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 locked lol cal_fail

* bias
xbias vdda vss ib_cpi ib_cpp ib_lpf bias

* detector, pumps and filter
xpfd vddd vss ref_clk div loop_en cal_up cal_dn up upb dn dnb upi upib dni dnib pfd
xcp_i vdda vss upi upib dni dnib ib_cpi vint cp_i
xcp_p vdda vss up upb dn dnb ib_cpp ip0 ip1 ip2 ip3 vpf cp_p
xlpf vdda vss ib_lpf vint vpf vprop pre_lo pre_mid pre_hi lpf

* oscillator and divider
xring vdda vss vint vprop band0 band1 band2 band3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fvco ring8
xmmd vddd vss fvco div d0 d1 d2 d3 mmd

* logic; d_cosim pin lists run from the most significant bit down
alogic_in [reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0
+ reg_addr3 reg_addr2 reg_addr1 reg_addr0 reg_we rst_n div ref_clk]
+ [l_wdata7 l_wdata6 l_wdata5 l_wdata4 l_wdata3 l_wdata2 l_wdata1 l_wdata0
+ l_addr3 l_addr2 l_addr1 l_addr0 l_we l_rst_n l_div l_ref] logic_in
alogic [l_wdata7 l_wdata6 l_wdata5 l_wdata4 l_wdata3 l_wdata2 l_wdata1 l_wdata0
+ l_addr3 l_addr2 l_addr1 l_addr0 l_we l_rst_n l_div l_ref]
+ [l_d3 l_d2 l_d1 l_d0 l_band3 l_band2 l_band1 l_band0 l_ip3 l_ip2 l_ip1 l_ip0
+ l_pre_lo l_pre_mid l_pre_hi l_locked l_lol l_cal_fail l_loop_en l_cal_up l_cal_dn
+ l_rd7 l_rd6 l_rd5 l_rd4 l_rd3 l_rd2 l_rd1 l_rd0] gonlane_logic
alogic_out [l_d3 l_d2 l_d1 l_d0 l_band3 l_band2 l_band1 l_band0 l_ip3 l_ip2 l_ip1 l_ip0
+ l_pre_lo l_pre_mid l_pre_hi l_locked l_lol l_cal_fail l_loop_en l_cal_up l_cal_dn]
+ [d3 d2 d1 d0 band3 band2 band1 band0 ip3 ip2 ip1 ip0
+ pre_lo pre_mid pre_hi locked lol cal_fail loop_en cal_up cal_dn] logic_out

* the bridges stand for the logic's own input and output cells
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=5p fall_delay=5p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
.ends
