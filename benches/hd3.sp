menvar third harmonic at 200 mVpp differential output
.include cells/menvar.spice

vcc vcc 0 {vdd}
vddd vddd 0 {vddd}

* 5 MHz tone from 200 ohm differential, resized below for 200 mVpp out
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

* At the fast corner gmin stepping from the configuration's 1e-12 S by factors of 3 can
* fail, and after the transient operating point that follows, the transient below runs with
* every source at zero (design notes). Stepping from 1e-11 S by factors of 10 solves every
* corner; the larger gmin adds at most 40 pA a junction.
.options gmin=1e-11 gminfactor=10

.control
save outp outn
ac lin 1 5e6 5e6
let gain = mag(v(outp) - v(outn))
let amp = 0.05 / gain
let ampn = -amp
alter @vsp[sin] = [ 0 $&amp 5e6 ]
alter @vsn[sin] = [ 0 $&ampn 5e6 ]

* four whole periods after 0.6 us of settling
tran 0.25n 1.4u 0.6u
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
echo "out_mvpp = $&out_mvpp"
echo "hd3_dbc = $&hd3_dbc"
.endc
.end
