menvar wake, calibration and amplification, whole circuit with its logic
.include cells/menvar.spice
.include build/logic/calibration.spice

vcc vcc 0 {vdd}
vddd vddd 0 {vddd}

* 200 ohm differential source at the lowest common mode, vcc - 1.4 V, carrying 3 mV of
* offset from the preceding stage, so the output starts well outside 5 mV at every corner
* and a trim that does not move fails; a 5 MHz tone after ready
vcm vcc cm 1.4
vtonep sp1 cm sin(1.5m 5m 5e6 1.45u)
vstopp sp sp1 sin(0 -5m 5e6 1.65u)
vtonen sn1 cm sin(-1.5m -5m 5e6 1.45u)
vstopn sn sn1 sin(0 5m 5e6 1.65u)
rsp sp inp 100
rsn sn inn 100

* Gain control held at maximum, swept down through mid gain and back, so that power-down
* is entered at maximum gain. vgc stays at 0.1 V for 0.5 us after the step, four time
* constants of the dc loop at minimum gain at the slow corner (unity gain at 1.26 MHz in
* the loop bench, 126 ns), and the offset is read over the last clock period of that hold.
vgc vgcs 0 pwl(0 0.9 1.65u 0.9 1.75u 0.1 2.3u 0.1 2.35u 0.9)
rgc vgcs vgc 1k

* 20 MHz clock and power-down with 1 ns edges through 200 ohm, a 20 ns pulse after the trim.
* The clock is a pulse drawn as a repeated pwl with a corner every 0.25 ns of each edge, so
* the time step restarts small four times an edge where the logic switches.
vclk clks 0 pwl(0 0 0.25n {vddd/4} 0.5n {vddd/2} 0.75n {3*vddd/4} 1n {vddd} 25n {vddd}
+ 25.25n {3*vddd/4} 25.5n {vddd/2} 25.75n {vddd/4} 26n 0 50n 0) r=0 td=25n
rclk clks clk 200
vpd pds 0 pwl(0 {vddd} 0.1u {vddd} 0.101u 0 2.37u 0 2.371u {vddd} 2.39u {vddd} 2.391u 0 2.45u 0 2.451u {vddd})
rpd pds pd 200
cwclk clk 0 20f
cwpd pd 0 20f

xdut inp inn outp outn vgc clk pd ready vcc vddd 0 menvar
cloadp outp 0 1p
cloadn outn 0 1p

* the npn junctions at zero current need a gmin of 1e-11 S for the power-down operating
* point at the fast corner; it adds at most 40 pA a junction. gmin stepping by factors of 10
* finds that operating point at the fast corner with the comparator switched off outside
* calibration, where factors of 2 and 3 fail (design notes). KLU
* solves the transient in 0.8 to 0.9 of the default solver's time, and reltol 1e-3 in
* half of the time points of 1e-4, with the same code, ready time and offsets to 0.2 uV
* (design notes, CPU time of the wake bench from a profile)
.options gmin=1e-11 gminfactor=10 klu reltol=1e-3

.control
save outp outn ready i(vcc) i(vddd) xdut.trim6 xdut.trim5 xdut.trim4 xdut.trim3 xdut.trim2 xdut.trim1 xdut.trim0
+ xdut.xanalog.nap xdut.xanalog.nan xdut.xanalog.rep xdut.xanalog.xcore.e1p xdut.xanalog.xcore.e1n
+ xdut.xanalog.ctlp xdut.xanalog.ctln xdut.xanalog.xgain.ea xdut.xanalog.xgain.eb vcc vddd
+ xdut.xanalog.xcmp.xp xdut.xanalog.xcmp.xn xdut.xanalog.xcmp.tail
tran 4n 2.55u 0 4n

* a run that stopped early prints no figure
let last = length(time) - 1
let tend = time[last]
if tend < 2.54e-6
  echo "the transient stopped at $&tend s"
  quit
end

* waveforms for the datasheet
set wr_singlescale
set wr_vecnames
let vout = v(outp) - v(outn)
wrdata wake_waveform vout v(ready) v(xdut.trim6) v(xdut.trim5) v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0)

* wake time
let half = vddd[0] / 2
meas tran t_ready when v(ready)=half rise=1
let t_ready_us = (t_ready - 0.1e-6) * 1e6
echo "t_ready_us = $&t_ready_us"

* final trim code
let code = 0
let weight = 64
foreach bit trim6 trim5 trim4 trim3 trim2 trim1 trim0
  meas tran level_$bit find v(xdut.$bit) at=1.42u
  if level_$bit > half
    let code = code + weight
  end
  let weight = weight / 2
end
echo "code = $&code"

* offsets, each averaged over one or two clock periods; the raw offset includes the source's 3 mV
* times the gain, which is what the trim has to null
meas tran raw avg vout from=0.9u to=1.0u
meas tran trimmed avg vout from=1.4u to=1.45u
meas tran min_gain avg vout from=2.25u to=2.3u
let offset_raw_mv = abs(raw) * 1e3
let offset_mv = abs(trimmed) * 1e3
let offset_min_gain_mv = abs(min_gain) * 1e3
echo "offset_raw_mv = $&offset_raw_mv"
echo "offset_mv = $&offset_mv"
echo "offset_min_gain_mv = $&offset_min_gain_mv"

* logic rail in power-down with the clock running, over one whole clock period
meas tran i_pd_logic avg i(vddd) from=12.5n to=62.5n
let i_pd_logic_ua = -i_pd_logic * 1e6
echo "i_pd_logic_ua = $&i_pd_logic_ua"

* supply current after ready, both rails
let isup = -(i(vcc) + i(vddd))
meas tran i_active avg isup from=1.4u to=1.45u
let i_active_ma = i_active * 1e3
echo "i_active_ma = $&i_active_ma"

* gain of the 5 MHz tone, one whole period
let w = 2 * pi * 5e6
let vc = vout * cos(w * time)
let vs = vout * sin(w * time)
meas tran cint integ vc from=1.45u to=1.65u
meas tran sint integ vs from=1.45u to=1.65u
let amp = 2 * sqrt(cint * cint + sint * sint) / 0.2e-6
let gain_db = 20 * log10(amp / 0.01)
echo "gain_db = $&gain_db"

* largest npn collector-emitter voltage over the whole run
let vce_pair = max(vecmax(abs(v(xdut.xanalog.nap) - v(xdut.xanalog.xcore.e1p))), vecmax(abs(v(xdut.xanalog.nan) - v(xdut.xanalog.xcore.e1n))))
let vce_load = max(vecmax(abs(v(outp) - v(xdut.xanalog.nap))), vecmax(abs(v(outn) - v(xdut.xanalog.nan))))
let vce_dump = max(vecmax(abs(v(vcc) - v(xdut.xanalog.nap))), vecmax(abs(v(vcc) - v(xdut.xanalog.nan))))
let vce_replica = vecmax(abs(v(vcc) - v(xdut.xanalog.rep)))
let vce_control = max(vecmax(abs(v(xdut.xanalog.ctlp) - v(xdut.xanalog.xgain.ea))), vecmax(abs(v(xdut.xanalog.ctln) - v(xdut.xanalog.xgain.eb))))
let vce_comparator = max(vecmax(abs(v(xdut.xanalog.xcmp.xp) - v(xdut.xanalog.xcmp.tail))), vecmax(abs(v(xdut.xanalog.xcmp.xn) - v(xdut.xanalog.xcmp.tail))))
echo "npn vce maxima: pair $&vce_pair, quad load $&vce_load, quad dump $&vce_dump, replica $&vce_replica, control pair $&vce_control, comparator $&vce_comparator V"
let vce = max(max(max(vce_pair, vce_load), max(vce_dump, vce_replica)), max(vce_control, vce_comparator))
echo "vce_max_v = $&vce"

let works = 0
if t_ready_us <= 2
  if offset_mv <= 5
    if gain_db >= 16
      let works = 1
    end
  end
end
echo "works = $&works"
.endc
.end
