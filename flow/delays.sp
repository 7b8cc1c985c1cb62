analog delays at the logic's ports
* Hand-run deck. The corner's model libraries, .temp, .param vdd and vddd, the
* sign-off options and every cell of cells/ are put after this title line.

vcc vcc 0 {vdd}
vdd vddd 0 {vddd}

* 20 MHz clock with 1 ns edges, falling edges at 5.5, 55.5, 105.5 ... ns
vclk ck 0 pulse({vddd} 0 5n 1n 1n 24n 50n)
rclk ck clk 100

vpd pdl 0 0
rpd pdl pd 1k

* comparator alone, 0.5 mV of overdrive that changes sign every clock
vcm cmcmp 0 {vdd-0.28}
vdiff od 0 pwl(0 0.5m 30n 0.5m 30.2n -0.5m 80n -0.5m 80.2n 0.5m 130n 0.5m 130.2n -0.5m)
ediffp sp cmcmp od 0 0.5
ediffn sn cmcmp od 0 -0.5
rip sp cinp 800
rin sn cinn 800
cip cinp 0 1p
cin cinn 0 1p
iref vcc nref 10u
xmb1 nref nref 0 0 sg13_hv_nmos w=4u l=2u
xmb2 icmpx nref 0 0 sg13_hv_nmos w=4u l=2u
xlscmp cal calhx calhbx vcc vddd 0 level_shifter
xcmp cinp cinn clk cal calhx calhbx cmpx icmpx vcc vddd 0 comparator
cout cmpx 0 10f

* whole analog part, awake at maximum gain with the half-lsb source on
vcmin cmin 0 {vdd-1.3}
rsp cmin inp 100
rsn cmin inn 100
vgc vgcs 0 0.9
rgc vgcs vgc 1k
vcal cals 0 {vddd}
rcal cals cal 200
vlo lo 0 0
rt5 lo trim5 200
rt4 lo trim4 200
rt3 lo trim3 200
rt2 lo trim2 200
rt1 lo trim1 200
rt0 lo trim0 200

* trim6 falls on the rising edge at 80 ns and rises again at 280 ns
vt6 t6s 0 pwl(0 {vddd} 80n {vddd} 80.3n 0 280n 0 280.3n {vddd})
rt6 t6s trim6 200

xdut inp inn outp outn vgc clk pd cal trim6 trim5 trim4 trim3 trim2 trim1 trim0 cmp vcc vddd 0 menvar_analog
cloadp outp 0 1p
cloadn outn 0 1p

.control
set num_threads=1
save vddd vcc clk cmpx trim6 xdut.t6 xdut.tb6 outp outn
tran 0.02n 480n 0 0.05n

let half = v(vddd)[0]/2
let hv = v(vcc)[0]/2

* comparator decision, falling clock edge to cmp at half the logic rail
meas tran clk1 when v(clk)=$&half fall=2
meas tran clk2 when v(clk)=$&half fall=3
meas tran clk3 when v(clk)=$&half fall=4
meas tran out1 when v(cmpx)=$&half cross=1 from=50n
meas tran out2 when v(cmpx)=$&half cross=1 from=100n
meas tran out3 when v(cmpx)=$&half cross=1 from=150n
let dec1 = (out1 - clk1)*1e9
let dec2 = (out2 - clk2)*1e9
let dec3 = (out3 - clk3)*1e9
echo "decision_ns = $&dec1 $&dec2 $&dec3"

* level shifter, trim6 to t6 and tb6 at half of vcc
meas tran tin1 when v(trim6)=$&half fall=1
meas tran tin2 when v(trim6)=$&half rise=1
meas tran tt1 when v(xdut.t6)=$&hv cross=1 from=80n
meas tran tb1 when v(xdut.tb6)=$&hv cross=1 from=80n
meas tran tt2 when v(xdut.t6)=$&hv cross=1 from=280n
meas tran tb2 when v(xdut.tb6)=$&hv cross=1 from=280n
let ls1 = (tt1 - tin1)*1e9
let ls2 = (tb1 - tin1)*1e9
let ls3 = (tt2 - tin2)*1e9
let ls4 = (tb2 - tin2)*1e9
echo "shifter_ns = $&ls1 $&ls2 $&ls3 $&ls4"

* output against its value before the step and its final value, first move
* over 0.1 mV, last time outside 0.5 mV before the falling edge where the comparator
* evaluates (its kickback at that edge is not part of the step), and what is left there
let vd = v(outp) - v(outn)
meas tran before1 find vd at=79n
meas tran final1 find vd at=275n
meas tran before2 find vd at=279n
meas tran final2 find vd at=475n
let n = length(time)
let first1 = 0
let last1 = 0
let first2 = 0
let last2 = 0
let i = 0
while i < n
  let t = time[i]
  let v = vd[i]
  if t > tin1 & t < 275n
    if first1 = 0 & abs(v - before1) > 0.1m
      let first1 = t
    end
    if abs(v - final1) > 0.5m & t < 105.5n
      let last1 = t
    end
  end
  if t > tin2 & t < 475n
    if first2 = 0 & abs(v - before2) > 0.1m
      let first2 = t
    end
    if abs(v - final2) > 0.5m & t < 305.5n
      let last2 = t
    end
  end
  let i = i + 1
end
let move1 = (first1 - tin1)*1e9
let move2 = (first2 - tin2)*1e9
let settle1 = (last1 - tin1)*1e9
let settle2 = (last2 - tin2)*1e9
let step_mv = (final1 - before1)*1e3
meas tran edge1 find vd at=105.5n
meas tran edge2 find vd at=305.5n
let residual1 = abs(edge1 - final1)*1e3
let residual2 = abs(edge2 - final2)*1e3
echo "trim_residual_mv = $&residual1 $&residual2"
echo "trim_step_mv = $&step_mv"
echo "trim_move_ns = $&move1 $&move2"
echo "trim_settle_ns = $&settle1 $&settle2"
.endc
