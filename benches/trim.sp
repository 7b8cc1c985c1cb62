menvar trim span at maximum gain
* pd low, cal low, clock held low, vgc 0.9 V; codes 64, 127 and 0 held in turn after a supply ramp
.include cells/menvar.spice

* The dc operating points of this circuit converge or fail by chance with the stepping (npn
* self-heating), and the transient fallback can fail too. The codes are therefore settled in
* a transient that starts with the supplies at zero and ramps them over 2 us, and each
* output is averaged at the end of its hold.
vcc vcc 0 pwl(0 0 2u {vdd})
vddd vddd 0 {vddd}

vcm cm 0 pwl(0 0 {2u*1.3/vdd} 0 2u {vdd-1.3})
rsp cm inp 100
rsn cm inn 100

vgc vgcs 0 0.9
rgc vgcs vgc 1k

* trim bits from the logic rail, the msb apart from the rest
vlo lo 0 0
vmsb msb 0 pwl(0 {vddd} 4.5u {vddd} 4.501u 0)
vlsb lsb 0 pwl(0 0 3.5u 0 3.501u {vddd} 4.5u {vddd} 4.501u 0)
rpd lo pd 1k
rcal lo cal 1k
rclk lo clk 1k
rt6 msb trim6 1k
rt5 lsb trim5 1k
rt4 lsb trim4 1k
rt3 lsb trim3 1k
rt2 lsb trim2 1k
rt1 lsb trim1 1k
rt0 lsb trim0 1k

xdut inp inn outp outn vgc clk pd cal trim6 trim5 trim4 trim3 trim2 trim1 trim0 cmp vcc vddd 0 menvar_analog
cloadp outp 0 1p
cloadn outn 0 1p

* KLU for the transient, as in the ramp bench
.options klu

.control
save outp outn
tran 5n 5.5u 0 5n

* a run that stopped early prints no figure
let last = length(time) - 1
let tend = time[last]
if tend < 5.49e-6
  echo "the transient stopped at $&tend s"
  quit
end

* each code over the last 0.2 us of its hold, and its drift over the last 0.1 us
let vout = (v(outp) - v(outn)) * 1e3
meas tran out_code64_mv avg vout from=3.3u to=3.5u
meas tran out_code127_mv avg vout from=4.3u to=4.5u
meas tran out_code0_mv avg vout from=5.3u to=5.5u
meas tran late_code64 avg vout from=3.4u to=3.5u
meas tran late_code127 avg vout from=4.4u to=4.5u
meas tran late_code0 avg vout from=5.4u to=5.5u
let drift64 = 2 * (late_code64 - out_code64_mv)
let drift127 = 2 * (late_code127 - out_code127_mv)
let drift0 = 2 * (late_code0 - out_code0_mv)
echo "drift over the last 0.1 us: $&drift64, $&drift127, $&drift0 mV"

* span from the mid-code output, the smaller side
let span_up_mv = abs(out_code127_mv - out_code64_mv)
let span_down_mv = abs(out_code64_mv - out_code0_mv)
echo "span_up_mv = $&span_up_mv"
echo "span_down_mv = $&span_down_mv"
let span_mv = min(span_up_mv, span_down_mv)
echo "span_mv = $&span_mv"
.endc
.end
