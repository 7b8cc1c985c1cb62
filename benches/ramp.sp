menvar supply ramp with pd low, every npn probed
.include cells/menvar.spice

vcc vcc 0 {vdd}
vddd vddd 0 {vddd}

* maximum gain
vgc vgcs 0 0.9

* logic outputs as the calibration holds them, through 1 kohm: pd low, mid code
vlo lo 0 0
vhi hi 0 {vddd}
rpdr lo pdr 1k
rcalr lo calr 1k
rclkr lo clkr 1k
rt6r hi t6r 1k
rt5r lo t5r 1k
rt4r lo t4r 1k
rt3r lo t3r 1k
rt2r lo t2r 1k
rt1r lo t1r 1k
rt0r lo t0r 1k

* a supply that ramps from 0 in 5 us with pd low, its input following vcc - 1.3 V
vramp vccr 0 pwl(0 0 5u {vdd})
vcmr cmr 0 pwl(0 0 {5u*1.3/vdd} 0 5u {vdd-1.3})
rspr cmr inpr 100
rsnr cmr innr 100
rgcr vgcs vgcr 1k
xramp inpr innr outpr outnr vgcr clkr pdr calr t6r t5r t4r t3r t2r t1r t0r cmpr vccr vddd 0 menvar_analog
cloadpr outpr 0 1p
cloadnr outnr 0 1p

* KLU for the transient (design notes, CPU time of a whole sign-off run)
.options klu

.control
save outpr outnr xramp.nap xramp.nan xramp.rep xramp.xcore.e1p xramp.xcore.e1n xramp.ctlp xramp.ctln
+ xramp.xgain.ea xramp.xgain.eb xramp.xcmp.xp xramp.xcmp.xn xramp.xcmp.tail vccr
* 2.4 us after the ramp, for the staged bias starts and the dc loop to settle
tran 5n 7.4u 0 5n

* a run that stopped early prints no figure
let last = length(time) - 1
let tend = time[last]
if tend < 7.39e-6
  echo "the transient stopped at $&tend s"
  quit
end

* npn voltages over the whole run
let pair = max(vecmax(abs(v(xramp.nap) - v(xramp.xcore.e1p))), vecmax(abs(v(xramp.nan) - v(xramp.xcore.e1n))))
let load = max(vecmax(abs(v(outpr) - v(xramp.nap))), vecmax(abs(v(outnr) - v(xramp.nan))))
let dump = max(vecmax(abs(v(vccr) - v(xramp.nap))), vecmax(abs(v(vccr) - v(xramp.nan))))
let replica = vecmax(abs(v(vccr) - v(xramp.rep)))
let control = max(vecmax(abs(v(xramp.ctlp) - v(xramp.xgain.ea))), vecmax(abs(v(xramp.ctln) - v(xramp.xgain.eb))))
let comparator = max(vecmax(abs(v(xramp.xcmp.xp) - v(xramp.xcmp.tail))), vecmax(abs(v(xramp.xcmp.xn) - v(xramp.xcmp.tail))))
echo "xramp npn vce maxima: pair $&pair, quad load $&load, quad dump $&dump, replica $&replica, control pair $&control, comparator $&comparator V"
let vce_max_v = max(max(max(pair, load), max(dump, replica)), max(control, comparator))
echo "vce_max_v = $&vce_max_v"
.endc
.end
