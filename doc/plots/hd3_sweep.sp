menvar third harmonic against output amplitude and against gain
.include cells/menvar.spice

vcc vcc 0 {vdd}
vddd vddd 0 {vddd}

* 5 MHz tone from 200 ohm differential, sized for each point below
vcm cm 0 {vdd-1.3}
vsp sp cm dc 0 ac 0.5 sin(0 6m 5e6)
vsn sn cm dc 0 ac -0.5 sin(0 -6m 5e6)
rsp sp inp 100
rsn sn inn 100

vgc vgcs 0 0.9
rgc vgcs vgc 1k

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
save outp outn vcc

* points as (vgc, output in mVpp): amplitude at maximum gain, then gain at 200 mVpp
set levels = ( 0.9 0.9 0.9 0.9 0.9 0.9 0.8 0.75 0.7 0.65 0.6 0.55 0.5 )
compose outputs values 50 100 200 400 600 800 200 200 200 200 200 200 200
let k = 0
let points = 0
foreach level $levels
  setplot const
  let target = outputs[k] / 4000
  let k = k + 1
  reset
  alter vgc dc = $level

  * small-signal gain for the drive, then a transient of its own
  ac lin 1 5e6 5e6
  let gain = mag(v(outp) - v(outn))
  let amp = const.target / gain
  let gain_db = db(gain)
  set gain_level = "$&gain_db"
  if amp > 0.2
    echo "hd3 point skipped: vgc $level, input $&amp V a side"
    continue
  end
  let ampn = -amp

  * the transient in a freshly loaded circuit: where the ac analysis's operating point came
  * from the transient fallback, a second analysis of the same circuit runs with its sources wrong
  reset
  alter vgc dc = $level
  alter @vsp[sin] = [ 0 $&amp 5e6 ]
  alter @vsn[sin] = [ 0 $&ampn 5e6 ]
  tran 0.25n 1.4u 0.6u
  let supply = v(vcc)[0]
  if supply < 1
    echo "hd3 point not measured: vgc $level, no operating point"
    continue
  end
  let tend = time[length(time) - 1]
  if tend < 1.39e-6
    echo "hd3 point not measured: vgc $level, the transient stopped at $&tend s"
    continue
  end

  * four whole periods after 0.6 us of settling
  linearize outp outn
  let x = v(outp) - v(outn)
  let last = length(x) - 2
  let xs = x[0,$&last]
  let ts = time[0,$&last]
  let w = 2 * pi * 5e6
  let c1 = mean(xs * cos(w * ts))
  let s1 = mean(xs * sin(w * ts))
  let c3 = mean(xs * cos(3 * w * ts))
  let s3 = mean(xs * sin(3 * w * ts))
  let h1 = 2 * sqrt(c1 * c1 + s1 * s1)
  let h3 = 2 * sqrt(c3 * c3 + s3 * s3)
  let out_mvpp = 2e3 * h1
  let hd3_dbc = 20 * log10(h3 / h1)
  echo "hd3 point: vgc $level gain_db $gain_level out_mvpp $&out_mvpp hd3_dbc $&hd3_dbc"
  let const.points = const.points + 1
end
echo "points = $&const.points"

.endc
.end
