pump UP and DN currents over the vint range

* the one bias block feeds both pumps; the filter's reference current is sunk by a short
vdda vdda 0 {vdd}
xbias vdda 0 ib_cpi ib_cpp ib_lpf bias
vlpf ib_lpf vdda 0

* UP held first, then DN
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {vdd}

* cp_p at the design-point code 5
vip0 ip0 0 {vdd}
vip1 ip1 0 0
vip2 ip2 0 {vdd}
vip3 ip3 0 0

* both outputs swept together from 0.4 V to vdd - 0.4 V
vsweep sweep 0 {vdd/2}
vmeasi sweep outi 0
vmeasp sweep outp 0
xcpi vdda 0 up upb dn dnb ib_cpi outi cp_i
xcpp vdda 0 up upb dn dnb ib_cpp ip0 ip1 ip2 ip3 outp cp_p

.csparam supply={vdd} top={vdd - 0.4}

.control
dc vsweep 0.4 $&top 0.025
let up_i = abs(i(vmeasi))
let up_p = abs(i(vmeasp))
alter vup dc=0
alter vupb dc=$&supply
alter vdn dc=$&supply
alter vdnb dc=0
dc vsweep 0.4 $&top 0.025
let dn_i = abs(i(vmeasi))
let dn_p = abs(i(vmeasp))
if length(dc1.up_i) ne length(dn_i)
  echo "error: the UP and DN sweeps differ in length"
  quit 1
end
let cp_i_mismatch_pct = 100 * vecmax(abs(dc1.up_i - dn_i) / ((dc1.up_i + dn_i) / 2))
let cp_p_mismatch_pct = 100 * vecmax(abs(dc1.up_p - dn_p) / ((dc1.up_p + dn_p) / 2))
let cp_i_up_ua = 1e6 * mean(dc1.up_i)
let cp_i_dn_ua = 1e6 * mean(dn_i)
echo "cp_i_mismatch_pct = $&cp_i_mismatch_pct"
echo "cp_p_mismatch_pct = $&cp_p_mismatch_pct"
echo "cp_i_up_ua = $&cp_i_up_ua"
echo "cp_i_dn_ua = $&cp_i_dn_ua"
.endc
.end
