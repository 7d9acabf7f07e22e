* ring8 start-up from a supply ramp with no initial condition, controls at vdda/2
.param vdd=1.8 b0=0 b1=0 b2=0 b3=1 tramp=200n tstop=600n fmax=1e9

* supply, lane supply, filter presets and band bits all come up together
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vlane vlane 0 pwl(0 0 {tramp} {vdd})
vint vint 0 pwl(0 0 {tramp} {vdd/2})
vprop vprop 0 pwl(0 0 {tramp} {vdd/2})
vb0 b0 0 pwl(0 0 {tramp} {b0*vdd})
vb1 b1 0 pwl(0 0 {tramp} {b1*vdd})
vb2 b2 0 pwl(0 0 {tramp} {b2*vdd})
vb3 b3 0 pwl(0 0 {tramp} {b3*vdd})

xring vdda 0 vint vprop b0 b1 b2 b3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fvco ring8
xlane0 vlane 0 ph0 lane_sampler
xlane1 vlane 0 ph1 lane_sampler
xlane2 vlane 0 ph2 lane_sampler
xlane3 vlane 0 ph3 lane_sampler
xlane4 vlane 0 ph4 lane_sampler
xlane5 vlane 0 ph5 lane_sampler
xlane6 vlane 0 ph6 lane_sampler
xlane7 vlane 0 ph7 lane_sampler

* divider input, estimate
cdivider fvco 0 3f

.options method=trap
.save v(ph0)
.tran {0.1/(50*fmax)} {tstop} 0 {1/(50*fmax)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata ring_start.txt v(ph0)
.endc
.end
