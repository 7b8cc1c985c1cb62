* bias start-up time after power-down and after a slow supply ramp
* every bias output loaded by the block that uses it, wired as in menvar_analog, with the
* tail current sensed between the bias and the core; mid code, vgc 0.9 V, clock held low

.subckt startup_analog inp inn outp outn vgc clk pd cal tail_bias tail_core vcc vddd gnd
xcore inp inn outp outn ctlp ctln nap nan rep tail_core vcc gnd vga_core
xsub nap nan gate ifix pd pdhb vcc gnd subtractor
xloop nap nan rep gate iamp pdh vcc gnd loop_amp
xgain vgc calh calhb ctlp ctln ictl ctlen vcc gnd gain_control
xclamp nap nan rep iclref iclamp ctlen vcc gnd overload_clamp
xbias pdh pdhb tail_bias rep ifix iamp ictl idac icmp iclref iclamp ctlen vcc gnd bias
xdac t6 t5 t4 t3 t2 t1 t0 tb6 tb5 tb4 tb3 tb2 tb1 tb0 calh nap nan idac vcc gnd trim_dac
xcmp outp outn clk cal calh calhb cmp icmp vcc vddd gnd comparator
xlspd pd pdh pdhb vcc vddd gnd level_shifter
xlscal cal calh calhb vcc vddd gnd level_shifter
xls6 vddd t6 tb6 vcc vddd gnd level_shifter
xls5 gnd t5 tb5 vcc vddd gnd level_shifter
xls4 gnd t4 tb4 vcc vddd gnd level_shifter
xls3 gnd t3 tb3 vcc vddd gnd level_shifter
xls2 gnd t2 tb2 vcc vddd gnd level_shifter
xls1 gnd t1 tb1 vcc vddd gnd level_shifter
xls0 gnd t0 tb0 vcc vddd gnd level_shifter
.ends startup_analog

vddd vddd 0 {vddd}
vlo lo 0 0
btemp celsius 0 v=temper

* Wake from power-down at 100 ns, starting with every node at rest. cal rises 75 ns after
* pd falls, on the second clock edge as in the wake bench, and falls at ready 1.28 us after pd.
vcc_wake vcc_wake 0 {vdd}
vpd_wake pd_wake_src 0 pwl(0 {vddd} 100n {vddd} 101n 0)
vcal_wake cal_wake_src 0 pwl(0 0 175n 0 176n {vddd} 1.375u {vddd} 1.376u 0)
rpd_wake pd_wake_src pd_wake 1k
rcal_wake cal_wake_src cal_wake 1k
rclk_wake lo clk_wake 1k
vhalf_wake half_wake 0 {vdd/2}
vcm_wake cm_wake 0 {vdd-1.3}
rsp_wake cm_wake inp_wake 100
rsn_wake cm_wake inn_wake 100
vgc_wake vgcs_wake 0 0.9
rgc_wake vgcs_wake vgc_wake 1k
xwake inp_wake inn_wake outp_wake outn_wake vgc_wake clk_wake pd_wake cal_wake tailb_wake tailc_wake
+ vcc_wake vddd 0 startup_analog
vtail_wake tailc_wake tailb_wake 0
cloadp_wake outp_wake 0 1p
cloadn_wake outn_wake 0 1p

* supply ramp from 0 in 10 us with pd and cal low, the input following vcc - 1.3 V
vcc_ramp vcc_ramp 0 pwl(0 0 10u {vdd})
rpd_ramp lo pd_ramp 1k
rcal_ramp lo cal_ramp 1k
rclk_ramp lo clk_ramp 1k
vcm_ramp cm_ramp 0 pwl(0 0 {10u*1.3/vdd} 0 10u {vdd-1.3})
rsp_ramp cm_ramp inp_ramp 100
rsn_ramp cm_ramp inn_ramp 100
vgc_ramp vgcs_ramp 0 0.9
rgc_ramp vgcs_ramp vgc_ramp 1k
xramp inp_ramp inn_ramp outp_ramp outn_ramp vgc_ramp clk_ramp pd_ramp cal_ramp tailb_ramp tailc_ramp
+ vcc_ramp vddd 0 startup_analog
vtail_ramp tailc_ramp tailb_ramp 0
cloadp_ramp outp_ramp 0 1p
cloadn_ramp outn_ramp 0 1p

* The npn junctions at zero current need a gmin of 1e-11 S for the power-down operating
* point, as in the pd and wake benches. KLU, as in the ramp and wake benches, because with
* the default solver the wake at the slow corner stopped at 0.42 us on a core npn. With the
* comparator's mirrors held off outside calibration it stopped there on KLU too, and up to
* 200 iterations a time point with a charge tolerance of 1e-15 C carry it through.
* 1 Gohm from every node to ground, in place of the configuration's 1 Tohm, gives the
* powered-down circuit its operating point at the fast transistors with wcs passives, where
* a gain-control resistor's internal node went singular; it adds at most 3.6 nA a node
* beside the mA tail currents that this bench times (design notes).
.options gmin=1e-11 klu itl4=200 chgtol=1e-15 rshunt=1e9

.control
save time i(vtail_wake) i(vtail_ramp) v(xwake.pdh) v(half_wake) v(celsius)

* The wake is timed in a 2 us run with 1 ns steps, and the ramp and both final currents
* come from a 16 us run with 10 ns steps in a freshly loaded circuit, which costs a quarter
* of one 16 us run with 1 ns steps.
tran 1n 2u 0 1n
let tail_wake = i(vtail_wake)
meas tran pdh_fall when v(xwake.pdh)=v(half_wake) fall=1
set wake_plot = $curplot
reset
tran 10n 16u 0 10n

* Last time outside 5% of the final current. t_ramp_us counts from the start of the supply
* ramp, and with the input at vcc - 1.3 V the tail reaches its current only once the ramp
* gives the core headroom.
let tail_ramp = i(vtail_ramp)
let tail_late = i(vtail_wake)
let wake_final = tail_late[length(tail_late)-1]
let ramp_final = tail_ramp[length(tail_ramp)-1]
let wake_out = abs({$wake_plot}.tail_wake/wake_final - 1) gt 0.05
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
  let t_ref_us = (vecmax(wake_out*{$wake_plot}.time) - {$wake_plot}.pdh_fall)/1u
  let t_ramp_us = vecmax(ramp_out*time)/1u
  echo "t_ref_us = $&t_ref_us"
  echo "t_ramp_us = $&t_ramp_us"
  echo "i_tail_ma = $&i_tail_ma"
else
  echo "the tail current settled outside its window"
end
.endc

.end
