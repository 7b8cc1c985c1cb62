comparator trip point by bisection

.param vdiff=0

* supplies
vcc vcc 0 {vdd}
vdd vddd 0 {vddd}

* amplifier outputs, common mode 0.28 V below vcc
vip sp 0 {vdd-0.28+vdiff/2}
vin sn 0 {vdd-0.28-vdiff/2}
rip sp inp 800
rin sn inn 800
cip inp 0 1p
cin inn 0 1p

* 10 uA sink for icmp
iref vcc nref 10u
xmb1 nref nref 0 0 sg13_hv_nmos w=4u l=2u
xmb2 icmp nref 0 0 sg13_hv_nmos w=4u l=2u

* 20 MHz clock, high in reset and falling at 5 ns to evaluate
vclk ck 0 pulse({vddd} 0 5n 1n 1n 24n 50n)
rclk ck clk 100

* calibrating, cal held high by the logic
vcal call 0 {vddd}
rcal call cal 1k
xlscal cal calh calhb vcc vddd 0 level_shifter

xdut inp inn clk cal calh calhb out icmp vcc vddd 0 comparator

* logic input and its route
cout out 0 10f

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(out) v(xdut.sb) v(xdut.rb) v(vddd)

* bisection over +-8 mV, out high means the trip point is below vdiff
let low = -8m
let high = 8m
let step = 0
let failed = 0
while step < 12
  let middle = (low + high)/2
  alterparam vdiff = $&middle
  reset
  destroy all
  let set_level = -1
  let reset_level = -1
  let out_level = -1
  let supply = -1
  tran 0.1n 45n
  meas tran set_level find v(xdut.sb) at=29n
  meas tran reset_level find v(xdut.rb) at=29n
  meas tran out_level find v(out) at=44n
  meas tran supply find v(vddd) at=29n

  * the latch must have decided, and the held output must agree with it
  let half = supply/2
  let set_low = set_level lt half & set_level gt -0.5
  let reset_low = reset_level lt half & reset_level gt -0.5
  let out_high = out_level gt half
  let decided = (set_low & reset_level gt half) | (reset_low & set_level gt half)
  if decided eq 0
    let failed = 1
    echo "undecided at vdiff = $&middle"
    break
  end
  if out_level lt 0 | out_high ne set_low
    let failed = 1
    echo "held output disagrees at vdiff = $&middle"
    break
  end
  if out_high
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end

if failed eq 0
  let offset = 1000*(low + high)/2
  echo "offset_mv = $&offset"
end
.endc

.end
