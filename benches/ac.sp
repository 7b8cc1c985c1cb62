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

* keepopinfo keeps each ac analysis's own operating point for the check against the sweep
.options keepopinfo

.control
set nets = ( outp outn xdut.nap xdut.nan xdut.ctlp xdut.ctln )
save $nets xdut.xsub.sfp xdut.xsub.vgfix

* reference operating points, a vgc sweep continuing from point to point
dc vgc 0.9 0.1 -0.05
set sweep = $curplot
let last = length(v(outp)) - 1
set last = "$&last"

* maximum gain and bandwidth, from a freshly loaded circuit
reset
set previous = $curplot
ac dec 40 1e5 2e9
strcmp same $curplot $previous
set close = ( )
if $same = 0
  echo "no operating point at vgc 0.9 V"
else
  foreach net $nets
    let apart = abs(op1.v($net) - {$sweep}.v($net)[0])
    if apart < 1e-3
      set close = ( $close $net )
    else
      echo "vgc 0.9 V: $net is $&apart V from the sweep"
    end
  end
end
if $#close = 6
  let vsd_fixed = op1.v(xdut.xsub.sfp) - op1.v(xdut.nap)
  let vsg_fixed = op1.v(xdut.xsub.sfp) - op1.v(xdut.xsub.vgfix)
  echo "subtractor operating point: vsd $&vsd_fixed V, vsg $&vsg_fixed V"
  let gdb = db(v(outp) - v(outn))
  meas ac gain_max_db find gdb at=5e6
  let g3 = gain_max_db - 3
  meas ac bw when gdb=g3 fall=1
  let bw_mhz = bw / 1e6
  echo "bw_mhz = $&bw_mhz"
  set gain_max = "$&gain_max_db"
  wrdata gain_response gdb
end

* minimum gain, from a freshly loaded circuit
reset
alter vgc dc = 0.1
set previous = $curplot
ac lin 1 5e6 5e6
strcmp same $curplot $previous
if $same = 0
  echo "no operating point at vgc 0.1 V"
else
  foreach net $nets
    let apart = abs(op2.v($net) - {$sweep}.v($net)[$last])
    if apart < 1e-3
      set close = ( $close $net )
    else
      echo "vgc 0.1 V: $net is $&apart V from the sweep"
    end
  end
end
if $#close = 12
  let gain_min_db = db(v(outp) - v(outn))
  let gain_range_db = $gain_max - gain_min_db
  echo "gain_min_db = $&gain_min_db"
  echo "gain_range_db = $&gain_range_db"
else
  echo "gain range not measured: $#close of 12 nets as in the sweep"
end
.endc
.end
