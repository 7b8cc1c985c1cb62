menvar ac gain and bandwidth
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

* one more copy at each lower vgc step, solved in the same operating point, because
* a fresh operating point after each step did not converge at every corner
vgc1 vgcs1 0 0.1
rgc1 vgcs1 vgc1 1k
rsp1 sp inp1 100
rsn1 sn inn1 100
x1 inp1 inn1 outp1 outn1 vgc1 clk pd cal trim6 trim5 trim4 trim3 trim2 trim1 trim0 cmp1 vcc vddd 0 menvar_analog
cloadp1 outp1 0 1p
cloadn1 outn1 0 1p
vgc2 vgcs2 0 0.2
rgc2 vgcs2 vgc2 1k
rsp2 sp inp2 100
rsn2 sn inn2 100
x2 inp2 inn2 outp2 outn2 vgc2 clk pd cal trim6 trim5 trim4 trim3 trim2 trim1 trim0 cmp2 vcc vddd 0 menvar_analog
cloadp2 outp2 0 1p
cloadn2 outn2 0 1p
vgc3 vgcs3 0 0.3
rgc3 vgcs3 vgc3 1k
rsp3 sp inp3 100
rsn3 sn inn3 100
x3 inp3 inn3 outp3 outn3 vgc3 clk pd cal trim6 trim5 trim4 trim3 trim2 trim1 trim0 cmp3 vcc vddd 0 menvar_analog
cloadp3 outp3 0 1p
cloadn3 outn3 0 1p
vgc4 vgcs4 0 0.4
rgc4 vgcs4 vgc4 1k
rsp4 sp inp4 100
rsn4 sn inn4 100
x4 inp4 inn4 outp4 outn4 vgc4 clk pd cal trim6 trim5 trim4 trim3 trim2 trim1 trim0 cmp4 vcc vddd 0 menvar_analog
cloadp4 outp4 0 1p
cloadn4 outn4 0 1p
vgc5 vgcs5 0 0.5
rgc5 vgcs5 vgc5 1k
rsp5 sp inp5 100
rsn5 sn inn5 100
x5 inp5 inn5 outp5 outn5 vgc5 clk pd cal trim6 trim5 trim4 trim3 trim2 trim1 trim0 cmp5 vcc vddd 0 menvar_analog
cloadp5 outp5 0 1p
cloadn5 outn5 0 1p
vgc6 vgcs6 0 0.6
rgc6 vgcs6 vgc6 1k
rsp6 sp inp6 100
rsn6 sn inn6 100
x6 inp6 inn6 outp6 outn6 vgc6 clk pd cal trim6 trim5 trim4 trim3 trim2 trim1 trim0 cmp6 vcc vddd 0 menvar_analog
cloadp6 outp6 0 1p
cloadn6 outn6 0 1p
vgc7 vgcs7 0 0.7
rgc7 vgcs7 vgc7 1k
rsp7 sp inp7 100
rsn7 sn inn7 100
x7 inp7 inn7 outp7 outn7 vgc7 clk pd cal trim6 trim5 trim4 trim3 trim2 trim1 trim0 cmp7 vcc vddd 0 menvar_analog
cloadp7 outp7 0 1p
cloadn7 outn7 0 1p
vgc8 vgcs8 0 0.8
rgc8 vgcs8 vgc8 1k
rsp8 sp inp8 100
rsn8 sn inn8 100
x8 inp8 inn8 outp8 outn8 vgc8 clk pd cal trim6 trim5 trim4 trim3 trim2 trim1 trim0 cmp8 vcc vddd 0 menvar_analog
cloadp8 outp8 0 1p
cloadn8 outn8 0 1p

.control
save outp outn outp1 outn1 outp2 outn2 outp3 outn3 outp4 outn4 outp5 outn5 outp6 outn6 outp7 outn7 outp8 outn8 xdut.nap xdut.xsub.sfp xdut.xsub.vgfix
op
let vsd_fixed = v(xdut.xsub.sfp) - v(xdut.nap)
let vsg_fixed = v(xdut.xsub.sfp) - v(xdut.xsub.vgfix)
echo "subtractor operating point: vsd $&vsd_fixed V, vsg $&vsg_fixed V"
ac dec 20 1e5 2e9
let gdb = db(v(outp) - v(outn))
meas ac gain_max_db find gdb at=5e6
let g3 = gain_max_db - 3
meas ac bw when gdb=g3 fall=1
let bw_mhz = bw / 1e6
echo "bw_mhz = $&bw_mhz"

* gain at evenly spaced control steps
let steps = vector(9)
let steps[8] = gain_max_db
let k = 1
while k < 9
  let gk = db(v(outp$&k) - v(outn$&k))
  meas ac step_gain find gk at=5e6
  let steps[k - 1] = step_gain
  let k = k + 1
end
print steps
let gain_min_db = steps[0]
let gain_range_db = gain_max_db - gain_min_db
let rise = steps[1] - steps[0]
let k = 1
while k < 8
  let d = steps[k + 1] - steps[k]
  if d < rise
    let rise = d
  end
  let k = k + 1
end
echo "gain_min_db = $&gain_min_db"
echo "gain_range_db = $&gain_range_db"
echo "gain_step_min_db = $&rise"
.endc
.end
