menvar dc loop gain by double injection
* cal low at vgc 0.9 V and 0.1 V, and cal high at vgc 0.9 V as during calibration, where
* the gain control overrides to maximum gain; pd low, mid code, no clock (the comparator
* is left out and its bias output loaded by a resistor)
.include cells/menvar.spice

vcc vcc 0 {vdd}

vcm cm 0 {vdd-1.3}
rsp cm inp 100
rsn cm inn 100
vgc vgcs 0 0.9
rgc vgcs vgc 1k

* level-shifted cal and its complement, each a fraction of vcc set per case
ecalh calhs 0 vcc 0 0
ecalhb calhbs 0 vcc 0 1
rcalh calhs calh 1k
rcalhb calhbs calhb 1k

* level-shifted controls, active, mid code
rpdh 0 pdh 1k
rpdhb vcc pdhb 1k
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

* gmin stepping from 1e-11 S by factors of 10, as in the hd3 bench: the npn self-heating makes
* the fast corner's operating point ill-conditioned, and other stepping fails there
.options gmin=1e-11 gminfactor=10

.control
save gate_sub gate_amp nap rep vcc vinj#branch
let pm_deg = 180
let pm_max_deg = -180
let pm_min_deg = -180
let pm_cal_deg = -180
let solved = 0

* Each case is solved in a freshly loaded circuit with the transient fallback refused, so
* that no ac analysis runs after an operating point from the fallback.
foreach case max min cal
  reset
  optran 1 1 1 0 1u 0
  alter vinj acmag = 1
  alter iinj acmag = 0
  strcmp other $case min
  if $other = 0
    alter vgc dc = 0.1
  end
  strcmp other $case cal
  if $other = 0
    alter ecalh gain = 1
    alter ecalhb gain = 0
  end

  let const.solved = 0
  setplot const
  op
  let const.solved = v(vcc)
  let solved = const.solved
  if solved < 1
    echo "no operating point for the $case case"
    quit
  end
  print v(gate_amp) v(nap) v(rep)

  * voltage injection, then current injection
  let const.solved = 0
  setplot const
  ac dec 20 1e3 1e9
  let const.solved = length(frequency)
  let solved = const.solved
  if solved < 1
    echo "no ac analysis for the $case case"
    quit
  end
  let tv = -v(gate_amp) / v(gate_sub)
  set voltage_plot = $curplot
  alter vinj acmag = 0
  alter iinj acmag = 1
  setplot const
  ac dec 20 1e3 1e9
  let const.solved = 0
  let const.solved = length(frequency)
  let solved = const.solved
  if solved < 1
    echo "no ac analysis for the $case case"
    quit
  end
  let tv = {$voltage_plot}.tv
  let iy = -i(vinj)
  let ix = 1 - iy
  let ti = -ix / iy
  let tl = (tv * ti - 1) / (tv + ti + 2)
  let tdb = db(tl)
  let tph = 180 / pi * cph(tl)
  let dc_gain_db = tdb[0]
  let dc_real = real(tl[0])
  echo "$case: dc loop gain $&dc_gain_db dB, real part $&dc_real"

  * a loop with positive feedback or no unity crossing has no margin
  let pm = -180
  if dc_real > 0
    if dc_gain_db > 0
      meas ac unity_$case when tdb=0 fall=1
      meas ac phase_$case find tph at=unity_$case
      let pm = 180 + phase_$case
      let f_unity_mhz = unity_$case / 1e6
      echo "f_unity_{$case}_mhz = $&f_unity_mhz"
    else
      echo "$case: no unity-gain crossing"
    end
  else
    echo "$case: the dc loop gain has the wrong sign"
  end
  let const.pm_{$case}_deg = pm
  let const.pm_deg = min(const.pm_deg, pm)
end

setplot const
echo "pm_max_deg = $&pm_max_deg"
echo "pm_min_deg = $&pm_min_deg"
echo "pm_cal_deg = $&pm_cal_deg"
echo "pm_deg = $&pm_deg"
.endc
.end
