menvar power-down current and npn voltages
.include cells/menvar.spice

vcc vcc 0 {vdd}
vddd vddd 0 {vddd}

* input held by the preceding stage, from vcc - 1.4 V to vcc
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

* the npn junctions at zero current need a gmin of 1e-11 S for the power-down operating
* point at the fast corner; it adds at most 40 pA a junction to the measured current.
* 100 Gohm from every node to ground in place of the configuration's 1 Tohm solves the
* points at the fast transistors with wcs passives and bcs hbt, where no stepping and no
* transient fallback did (design notes, "Power-down points at the mixed-passive
* crossings"); the shunts' own current, 0.05 to 0.06 uA in all, is measured with the
* rest, so the current errs high.
.options gmin=1e-11 rshunt=1e11

.control
save vcc cm vgcs outp outn xdut.nap xdut.nan xdut.rep xdut.ctlp xdut.ctln xdut.xcore.e1p xdut.xcore.e1n xdut.xgain.ea xdut.xgain.eb i(vcc)

* The input from vcc - 1.4 V to vcc in 0.1 V steps, each point solved from a freshly loaded
* circuit. A sweep is not used: where only the transient operating point converges, ngspice
* runs the points after it with every source at zero.
let i_worst = 0
let vce_worst = 0
let points = 0
let solved = 0
foreach level 0.9 0.1
  foreach drop 1.4 1.3 1.2 1.1 1.0 0.9 0.8 0.7 0.6 0.5 0.4 0.3 0.2 0.1 0.0
    reset
    alter vgc dc = $level
    alter vcm dc = $drop
    let const.solved = 0
    setplot const
    op
    * vcc reads 0 or nothing where the solve failed
    let const.solved = v(vcc)
    let solved_now = const.solved
    if solved_now > 1
      let i_now = -i(vcc) * 1e6
      let vce = abs(v(xdut.nap) - v(xdut.xcore.e1p))
      let vce = max(vce, abs(v(xdut.nan) - v(xdut.xcore.e1n)))
      let vce = max(vce, abs(v(outp) - v(xdut.nap)))
      let vce = max(vce, abs(v(outn) - v(xdut.nan)))
      let vce = max(vce, abs(v(vcc) - v(xdut.nap)))
      let vce = max(vce, abs(v(vcc) - v(xdut.nan)))
      let vce = max(vce, abs(v(vcc) - v(xdut.rep)))
      let vce = max(vce, abs(v(xdut.ctlp) - v(xdut.xgain.ea)))
      let vce = max(vce, abs(v(xdut.ctln) - v(xdut.xgain.eb)))
      let nap_drop = v(vcc) - v(xdut.nap)
      echo "input at vcc - $drop V, vgc $level V: i_vcc $&i_now uA, v(nap) at vcc - $&nap_drop V, npn vce $&vce V"
      let const.i_worst = max(const.i_worst, i_now)
      let const.vce_worst = max(const.vce_worst, vce)
      let const.points = const.points + 1
    else
      echo "no power-down operating point with the input at vcc - $drop V, vgc $level V"
    end
  end
end

* no figure unless all 30 points were solved
let i_worst = const.i_worst
let vce_worst = const.vce_worst
let points = const.points
if points = 30
  echo "i_pd_ua = $&i_worst"
  echo "vce_max_v = $&vce_worst"
else
  echo "power-down current not measured: $&points of 30 points solved"
end
.endc
.end
