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

.control
save outp outn

* a fresh operating point at each step, since one that follows another analysis
* in the same run failed at some levels
set gains = ( )
foreach level 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9
  reset
  alter vgc dc = $level
  ac lin 1 5e6 5e6
  let g = db(v(outp) - v(outn))
  set gains = ( $gains $&g )
end
echo "gain at vgc 0.1 to 0.9 V in 0.1 V steps: $gains"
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
.endc
.end
