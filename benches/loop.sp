menvar dc loop gain by double injection
.include cells/menvar.spice

vcc vcc 0 {vdd}

vcm cm 0 {vdd-1.3}
rsp cm inp 100
rsn cm inn 100
vgc vgcs 0 0.9
rgc vgcs vgc 1k

* level-shifted controls, active, mid code, calibration off
rpdh 0 pdh 1k
rpdhb vcc pdhb 1k
rcalh 0 calh 1k
rcalhb vcc calhb 1k
rpd 0 pd 1k
rt6 vcc t6 1k
rtb6 0 tb6 1k
rt5 0 t5 1k
rtb5 vcc tb5 1k
rt4 0 t4 1k
rtb4 vcc tb4 1k
rt3 0 t3 1k
rtb3 vcc tb3 1k
rt2 0 t2 1k
rtb2 vcc tb2 1k
rt1 0 t1 1k
rtb1 vcc tb1 1k
rt0 0 t0 1k
rtb0 vcc tb0 1k

* loop broken at the subtractor gate, amplifier side gate_amp
xcore inp inn outp outn ctlp ctln nap nan rep tail vcc 0 vga_core
xsub nap nan gate_sub ifix pd pdhb vcc 0 subtractor
xloop nap nan rep gate_amp iamp pdh vcc 0 loop_amp
xgain vgc calh calhb ctlp ctln ictl ctlen vcc 0 gain_control
xclamp nap nan rep iclref iclamp ctlen vcc 0 overload_clamp
xbias pdh pdhb tail rep ifix iamp ictl idac icmp iclref iclamp ctlen vcc 0 bias
xdac t6 t5 t4 t3 t2 t1 t0 tb6 tb5 tb4 tb3 tb2 tb1 tb0 calh nap nan idac vcc 0 trim_dac
rcmp vcc icmp 50k
cloadp outp 0 1.2p
cloadn outn 0 1.2p

vinj gate_sub gate_amp dc 0 ac 1
iinj 0 gate_amp dc 0 ac 0

* the operating point as in the hd3 bench: where gmin stepping fails, the ac analyses after
* the transient fallback run with every source at zero and print a margin of -180 degrees
.options gmin=1e-11 gminfactor=10

.control
save gate_sub gate_amp nap rep vinj#branch
op
print v(gate_amp) v(nap) v(rep)

* voltage injection, then current injection
ac dec 20 1e3 1e9
let tv = -v(gate_amp) / v(gate_sub)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 1e3 1e9
let iy = -i(vinj)
let ix = 1 - iy
let ti = -ix / iy
let tl = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb = db(tl)
let tph = 180 / pi * cph(tl)
let dc_gain_db = tdb[0]
let dc_real = real(tl[0])
echo "dc loop gain: $&dc_gain_db dB, real part $&dc_real"

* a loop with positive feedback or no unity crossing has no margin
let pm_deg = -180
if dc_real > 0
  if dc_gain_db > 0
    meas ac f_unity when tdb=0 fall=1
    meas ac phase_unity find tph at=f_unity
    let pm_deg = 180 + phase_unity
    let f_unity_mhz = f_unity / 1e6
    echo "f_unity_mhz = $&f_unity_mhz"
  else
    echo "no unity-gain crossing"
  end
else
  echo "the dc loop gain has the wrong sign"
end
echo "pm_deg = $&pm_deg"
.endc
.end
