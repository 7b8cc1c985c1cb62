* bias start-up time after power-down and after a slow supply ramp


* wake from power-down at 100 ns, starting with every node at rest
vcc_wake vcc_wake 0 {vdd}
vpdh_wake pdh_wake_src 0 pwl(0 {vdd} 100n {vdd} 101n 0)
vpdhb_wake pdhb_wake_src 0 pwl(0 0 100n 0 101n {vdd})
rpdh_wake pdh_wake_src pdh_wake 1k
rpdhb_wake pdhb_wake_src pdhb_wake 1k
vpdh_half pdh_half 0 {vdd/2}
btemp celsius 0 v=temper
xwake pdh_wake pdhb_wake tail_wake rep_wake fix_wake amp_wake ctl_wake dac_wake cmp_wake clref_wake clamp_wake ctlen_wake vcc_wake 0 bias
vtail_wake tail_wake_src 0 1.0
rtail_wake tail_wake_src tail_wake 50
vrep_wake rep_wake 0 {vdd-1.2}
vfix_wake fix_wake 0 {vdd-1.0}
vamp_wake amp_wake 0 {vdd-1.0}
vctl_wake ctl_wake 0 {vdd-1.0}
vdac_wake dac_wake 0 {vdd-1.0}
vcmp_wake cmp_wake 0 {vdd-1.0}
vclref_wake clref_wake 0 {vdd-1.8}
vclamp_wake clamp_wake 0 0.8
cctlen_wake ctlen_wake 0 20f

* supply ramp from 0 in 10 us, power-down held low
vcc_ramp vcc_ramp 0 pwl(0 0 10u {vdd})
vpdh_ramp pdh_ramp_src 0 0
vpdhb_ramp pdhb_ramp_src 0 pwl(0 0 10u {vdd})
rpdh_ramp pdh_ramp_src pdh_ramp 1k
rpdhb_ramp pdhb_ramp_src pdhb_ramp 1k
xramp pdh_ramp pdhb_ramp tail_ramp rep_ramp fix_ramp amp_ramp ctl_ramp dac_ramp cmp_ramp clref_ramp clamp_ramp ctlen_ramp vcc_ramp 0 bias
vtail_ramp tail_ramp_src 0 1.0
rtail_ramp tail_ramp_src tail_ramp 50
vrep_ramp rep_ramp 0 pwl(0 0 10u {vdd-1.2})
vfix_ramp fix_ramp 0 pwl(0 0 10u {vdd-1.0})
vamp_ramp amp_ramp 0 pwl(0 0 10u {vdd-1.0})
vctl_ramp ctl_ramp 0 pwl(0 0 10u {vdd-1.0})
vdac_ramp dac_ramp 0 pwl(0 0 10u {vdd-1.0})
vcmp_ramp cmp_ramp 0 pwl(0 0 10u {vdd-1.0})
vclref_ramp clref_ramp 0 pwl(0 0 10u {vdd-1.8})
vclamp_ramp clamp_ramp 0 pwl(0 0 10u 0.8)
cctlen_ramp ctlen_ramp 0 20f

.control
save time i(vtail_wake) i(vtail_ramp) v(pdh_wake) v(pdh_half) v(celsius)
tran 1n 16u 0 1n

* last time outside 5% of the final current
* t_ramp_us counts from the start of the supply ramp.
let tail_wake = -i(vtail_wake)
let tail_ramp = -i(vtail_ramp)
let wake_final = tail_wake[length(tail_wake)-1]
let ramp_final = tail_ramp[length(tail_ramp)-1]
meas tran pdh_fall when v(pdh_wake)=v(pdh_half) fall=1
let wake_out = abs(tail_wake/wake_final - 1) gt 0.05
let ramp_out = abs(tail_ramp/ramp_final - 1) gt 0.05
let i_tail_ma = wake_final/1m
let i_ramp_ma = ramp_final/1m

* the design value is 3.2 mA at 27 C and proportional to absolute temperature
let i_design_ma = 3.2 * (v(celsius)[0] + 273.15) / 300.15
echo "final tail current: after pd $&i_tail_ma mA, after the ramp $&i_ramp_ma mA, design $&i_design_ma mA"

* a reference that settles outside 30% of its design value, or apart after
* the ramp, has no start-up time
let low = 0.7 * i_design_ma
let high = 1.3 * i_design_ma
let sane = (i_tail_ma gt low) * (i_tail_ma lt high) * (i_ramp_ma gt low) * (i_ramp_ma lt high)
let apart = abs(i_ramp_ma/i_tail_ma - 1)
if sane * (apart lt 0.05)
  let t_ref_us = (vecmax(wake_out*time) - pdh_fall)/1u
  let t_ramp_us = vecmax(ramp_out*time)/1u
  echo "t_ref_us = $&t_ref_us"
  echo "t_ramp_us = $&t_ramp_us"
  echo "i_tail_ma = $&i_tail_ma"
else
  echo "the tail current settled outside its window"
end
.endc

.end
