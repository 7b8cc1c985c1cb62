menvar overload burst at maximum and minimum gain, every npn probed
.include cells/menvar.spice

vcc vcc 0 {vdd}
vddd vddd 0 {vddd}

* two periods of 120 mV peak differential at 5 MHz from 200 ohm, from 0.3 us to 0.7 us,
* at the lowest input common mode, where the input pair sees the most
vcm vcc cm 1.4
vtonep sp1 cm sin(0 60m 5e6 0.3u)
vstopp sp sp1 sin(0 60m 5e6 0.7u 0 180)
vtonen sn1 cm sin(0 -60m 5e6 0.3u)
vstopn sn sn1 sin(0 -60m 5e6 0.7u 0 180)
rsp sp inp 100
rsn sn inn 100

vgc vgcs 0 0.9
rgc vgcs vgc 1k

* logic outputs after the calibration, mid code
vlo lo 0 0
vhi hi 0 {vddd}
rpd lo pd 1k
rcal lo cal 1k
rclk lo clk 1k
rt6 hi trim6 1k
rt5 lo trim5 1k
rt4 lo trim4 1k
rt3 lo trim3 1k
rt2 lo trim2 1k
rt1 lo trim1 1k
rt0 lo trim0 1k

xdut inp inn outp outn vgc clk pd cal trim6 trim5 trim4 trim3 trim2 trim1 trim0 cmp vcc vddd 0 menvar_analog
cloadp outp 0 1p
cloadn outn 0 1p

.control
save outp outn xdut.nap xdut.nan xdut.rep xdut.xcore.e1p xdut.xcore.e1n xdut.ctlp xdut.ctln
+ xdut.xgain.ea xdut.xgain.eb xdut.xcmp.xp xdut.xcmp.xn xdut.xcmp.tail vcc
let vce_max_v = 0
let recovery_ns = 0
* each level from a freshly loaded circuit: after an operating point that only the
* transient fallback finds (vgc = 0.9 V at the fast corner), ngspice runs the next
* analysis of the same circuit with its sources wrong
foreach level 0.9 0.1
  reset
  alter vgc dc = $level
  tran 0.5n 2.5u 0 1n
  let last = length(time) - 1
  let tend = time[last]
  if tend < 2.49e-6
    echo "the transient stopped at $&tend s"
    quit
  end

  * npn voltages over the whole run
  let pair = max(vecmax(abs(v(xdut.nap) - v(xdut.xcore.e1p))), vecmax(abs(v(xdut.nan) - v(xdut.xcore.e1n))))
  let load = max(vecmax(abs(v(outp) - v(xdut.nap))), vecmax(abs(v(outn) - v(xdut.nan))))
  let dump = max(vecmax(abs(v(vcc) - v(xdut.nap))), vecmax(abs(v(vcc) - v(xdut.nan))))
  let replica = vecmax(abs(v(vcc) - v(xdut.rep)))
  let control = max(vecmax(abs(v(xdut.ctlp) - v(xdut.xgain.ea))), vecmax(abs(v(xdut.ctln) - v(xdut.xgain.eb))))
  let comparator = max(vecmax(abs(v(xdut.xcmp.xp) - v(xdut.xcmp.tail))), vecmax(abs(v(xdut.xcmp.xn) - v(xdut.xcmp.tail))))
  echo "vgc $level V, npn vce maxima: pair $&pair, quad load $&load, quad dump $&dump, replica $&replica, control pair $&control, comparator $&comparator V"
  let worst = max(max(max(pair, load), max(dump, replica)), max(control, comparator))
  let vce_max_v = max(vce_max_v, worst)

  * recovery to within 10 mV of the output before the burst
  let vout = v(outp) - v(outn)
  meas tran before avg vout from=0.2u to=0.3u
  let outside = abs(vout - before) gt 0.01
  let after = time gt 0.7u
  let t_last = vecmax(outside * after * time)
  let recovery = (t_last - 0.7e-6) * 1e9
  if t_last < 0.7e-6
    let recovery = 0
  end
  if t_last > 2.4e-6
    echo "vgc $level V: the output is still outside 10 mV at the end of the run"
    quit
  end
  echo "vgc $level V: output before the burst $&before V, back within 10 mV $&recovery ns after the burst"
  let recovery_ns = max(recovery_ns, recovery)
end
echo "vce_max_v = $&vce_max_v"
echo "recovery_ns = $&recovery_ns"
.endc
.end
