menvar power-down current and npn voltages
.include cells/menvar.spice

vcc vcc 0 {vdd}
vddd vddd 0 {vddd}

* input held by the preceding stage, at vcc - 1.4 V first and at vcc next
vcm vcc cm 1.4
rsp cm inp 100
rsn cm inn 100

vgc vgcs 0 0.1
rgc vgcs vgc 1k

vlo lo 0 0
vhi hi 0 {vddd}
rpd hi pd 1k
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
let i_worst = 0
let vce_worst = 0
foreach drop 1.4 0
  foreach level 0.1 0.9
    alter vcm dc = $drop
    alter vgc dc = $level
    op
    let i_now = -i(vcc) * 1e6
    let nap_now = v(vcc) - v(xdut.nap)
    let vce = abs(v(xdut.nap) - v(xdut.xcore.e1p))
    let vce = max(vce, abs(v(xdut.nan) - v(xdut.xcore.e1n)))
    let vce = max(vce, abs(v(outp) - v(xdut.nap)))
    let vce = max(vce, abs(v(outn) - v(xdut.nan)))
    let vce = max(vce, abs(v(vcc) - v(xdut.nap)))
    let vce = max(vce, abs(v(vcc) - v(xdut.nan)))
    let vce = max(vce, abs(v(vcc) - v(xdut.rep)))
    let vce = max(vce, abs(v(xdut.ctlp) - v(xdut.xgain.ea)))
    let vce = max(vce, abs(v(xdut.ctln) - v(xdut.xgain.eb)))
    echo "input at vcc - $drop V, vgc $level V: i_vcc $&i_now uA, v(nap) at vcc - $&nap_now V, npn vce $&vce V"
    if i_now > i_worst
      let i_worst = i_now
    end
    if vce > vce_worst
      let vce_worst = vce
    end
  end
end
echo "i_pd_ua = $&i_worst"
echo "vce_max_v = $&vce_worst"
.endc
.end
