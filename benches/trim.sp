menvar trim span at maximum gain
.include cells/menvar.spice

vcc vcc 0 {vdd}
vddd vddd 0 {vddd}

vcm cm 0 {vdd-1.3}
rsp cm inp 100
rsn cm inn 100

vgc vgcs 0 0.9
rgc vgcs vgc 1k

* trim bits from the logic rail, all set together
vlo lo 0 0
vcode code 0 {vddd}
rpd lo pd 1k
rcal lo cal 1k
rclk lo clk 1k
rt6 code trim6 1k
rt5 code trim5 1k
rt4 code trim4 1k
rt3 code trim3 1k
rt2 code trim2 1k
rt1 code trim1 1k
rt0 code trim0 1k

xdut inp inn outp outn vgc clk pd cal trim6 trim5 trim4 trim3 trim2 trim1 trim0 cmp vcc vddd 0 menvar_analog
cloadp outp 0 1p
cloadn outn 0 1p

.control
save outp outn
op
let high = (v(outp) - v(outn)) * 1e3
set high = $&high
alter vcode dc = 0
op
let low = (v(outp) - v(outn)) * 1e3
let high = $high
echo "offset_code0_mv = $&low"
echo "offset_code127_mv = $&high"
let span_mv = abs(low)
if abs(high) < span_mv
  let span_mv = abs(high)
end
echo "span_mv = $&span_mv"
.endc
.end
