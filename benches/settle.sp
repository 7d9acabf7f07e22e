gonlane settling run: behavioural ring and divider fitted at this corner, detector, pumps, filter and bias on transistors
.include @HEADER@
.include @NETLIST@
.model gonlane_logic d_cosim(simulation="@LIBRARY@" delay=100p)

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* reference, 100 ps edges through 50 ohm, rising edge k at 2 ns + k * 10 ns until the edges before the
* release move by the phase step's shift
vref ref_source 0 @REFERENCE@
rref ref_source ref_clk 50

* reset and register writes, from the table that the bench writes
aport [@PORT_PINS@] port_source
.model port_source d_source(input_file="port.txt")

* logic
@LOGIC@
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=5p fall_delay=5p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

* transistor blocks
@BLOCKS@

* Behavioural ring, the settling run's own stand-in for ring8 and never part of the IP. The band's
* frequency against vint and its K_P on vprop come from this corner's ring runs.
bring ring_ghz 0 v = pwl(v(vint),
@CURVE@
+ ) + pwl(v(vint),
@KP@
+ ) * (v(vprop) - @VPROP0@)
aring ring_ghz vco ring_model
.model ring_model d_osc(cntl_array=[0 10] freq_array=[1 10e9] duty_cycle=0.5 init_phase=0
+ rise_delay=1p fall_delay=1p)
afvco [vco] [fvco] vco_out
.model vco_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p)

* Behavioural divider, the stand-in for mmd. It counts the oscillator's edges, loads D from the logic
* at the edge that starts a cycle, holds fout high for one oscillator period, and has the delay and
* output edges of this corner's divider run.
adivider [@D_PINS@] vco zero [div_out] divider_model
.model divider_model d_state(clk_delay=@DIVIDER_DELAY@ reset_delay=1p state_file="divider.txt" reset_state=1)
adiv_out [div_out] [div_source] divider_edges
.model divider_edges dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=@DIVIDER_RISE@ t_fall=@DIVIDER_FALL@)
rdiv div_source div 200

* C_I starts at the target's vint, which a preset start keeps through the hold, and the proportional
* path at the filter reference
.ic v(vint)=@VINT@ v(vpf)={vdd/2} v(vprop)={vdd/2}
* only what the table writes, since ngspice would keep every node at every step
.save v(ref_clk) v(div) v(fvco) v(vint) v(vprop) v(vdda) v(vddd) i(vdda) i(vddd) @SAVE_BRIDGED@
.options method=trap klu
.tran 10p @T_END@ 0 @MAX_STEP@

.control
set num_threads=1
* the XSPICE devices would otherwise cut trtol from 7 to 1
set xtrtol=7
run
rusage all
let ref = v(ref_clk)
let div = v(div)
let fvco = v(fvco)
@LETS@
let vint = v(vint)
let vprop = v(vprop)
let power = -(v(vdda)*i(vdda) + v(vddd)*i(vddd))
set wr_singlescale
set wr_vecnames
wrdata settle.dat ref div fvco vint vprop power @SAVED@
.endc
.end
