menvar power-down pulses, every npn probed
.include cells/menvar.spice

vcc vcc 0 {vdd}
vddd vddd 0 {vddd}

* input at vcc - 1.2 V for the first wake, vcc - 1.4 V from 0.95 us on
vcm vcc cm pwl(0 1.2 0.95u 1.2 1.05u 1.4)
rsp cm inp 100
rsn cm inn 100

* maximum gain, so every pulse enters power-down there
vgc vgcs 0 0.9
rgc vgcs vgc 1k

* wake, power-down, wake, then pulses of 20, 50, 100, 130, 200, 250 and 500 ns
vpd pds 0 pwl(0 {vddd} 0.1u {vddd} 0.101u 0 0.8u 0 0.801u {vddd} 1.3u {vddd} 1.301u 0
+ 2.0u 0 2.001u {vddd} 2.02u {vddd} 2.021u 0
+ 2.7u 0 2.701u {vddd} 2.75u {vddd} 2.751u 0
+ 3.4u 0 3.401u {vddd} 3.5u {vddd} 3.501u 0
+ 4.1u 0 4.101u {vddd} 4.23u {vddd} 4.231u 0
+ 4.8u 0 4.801u {vddd} 5.0u {vddd} 5.001u 0
+ 5.5u 0 5.501u {vddd} 5.75u {vddd} 5.751u 0
+ 6.2u 0 6.201u {vddd} 6.7u {vddd} 6.701u 0)
rpd pds pd 200
cwpd pd 0 20f

* logic outputs as the calibration holds them, mid code
vlo lo 0 0
vhi hi 0 {vddd}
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

* The run starts powered down, where the npn junctions carry no current: gmin of 1e-11 S
* stepped by factors of 10 on the default solver finds that operating point at ff, 85 C,
* 3.0 V, where KLU and the configuration's gentler stepping fail (design notes, "Deck
* benches' operating points at the crossings"). 1 Gohm from every node to ground, as in
* the start-up bench, solves it at the fast transistors with wcs passives, where 1 Tohm
* leaves it to the transient fallback, which stops; it adds at most 3.6 nA a node beside
* the uA to mA currents that set the npn voltages this bench measures.
.options gmin=1e-11 gminfactor=10 rshunt=1e9

.control
save outp outn xdut.nap xdut.nan xdut.rep xdut.xcore.e1p xdut.xcore.e1n xdut.ctlp xdut.ctln
+ xdut.xgain.ea xdut.xgain.eb xdut.xcmp.xp xdut.xcmp.xn xdut.xcmp.tail vcc
tran 5n 7.4u 0 5n

* a run that stopped early prints no figure
let last = length(time) - 1
let tend = time[last]
if tend < 7.39e-6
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
echo "xdut npn vce maxima: pair $&pair, quad load $&load, quad dump $&dump, replica $&replica, control pair $&control, comparator $&comparator V"
let vce_max_v = max(max(max(pair, load), max(dump, replica)), max(control, comparator))

echo "vce_max_v = $&vce_max_v"
.endc
.end
