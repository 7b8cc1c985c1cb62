menvar gain at evenly spaced vgc steps
.include cells/menvar.spice

* supplies
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}

* 200 ohm differential source at vcc - 1.3 V
vcm cm 0 {vdd-1.3}
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac -0.5
rsp sp inp 100
rsn sn inn 100

* gain control through 1 kohm
vgc vgcs 0 0.9
rgc vgcs vgc 1k

* logic levels as the calibration leaves them, mid code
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

* keepopinfo keeps each ac analysis's own operating point for the check against the sweep
.options keepopinfo

.control
set nets = ( outp outn xdut.nap xdut.nan xdut.ctlp xdut.ctln )
save $nets

* reference operating points, a vgc sweep continuing from point to point
dc vgc 0.9 0.1 -0.05
set sweep = $curplot

* Gain at each step, from a freshly loaded circuit. Each net of the ac analysis's own
* operating point (kept as plot op1 to op9) must lie within 1 mV of the sweep's, so a
* check that cannot be made counts as failed.
set gains = ( )
set close = ( )
foreach step 1 2 3 4 5 6 7 8 9
  reset
  let value = $step / 10
  set level = "$&value"
  alter vgc dc = $level
  set previous = $curplot
  ac lin 1 5e6 5e6
  set solved = op$step
  strcmp same $curplot $previous
  if $same = 0
    echo "no operating point at vgc $level V"
  else
    let g = db(v(outp) - v(outn))
    set gains = ( $gains $&g )
    let point = 2 * (9 - $step)
    foreach net $nets
      let apart = abs({$solved}.v($net) - {$sweep}.v($net)[point])
      if apart < 1e-3
        set close = ( $close $net )
      else
        echo "vgc $level V: $net is $&apart V from the sweep"
      end
    end
  end
end
echo "gain at vgc 0.1 to 0.9 V in 0.1 V steps: $gains"

* the figure only when all 9 steps have a gain and all 54 nets agree
if $#gains = 9 and $#close = 54
  let steps = vector(9)
  let k = 0
  foreach value $gains
    let steps[k] = $value
    let k = k + 1
  end
  let rise = steps[1] - steps[0]
  let k = 1
  while k < 8
    let d = steps[k + 1] - steps[k]
    if d < rise
      let rise = d
    end
    let k = k + 1
  end
  echo "gain_step_min_db = $&rise"
else
  echo "gain steps not measured: $#gains gains, $#close of 54 nets as in the sweep"
end
.endc
.end
