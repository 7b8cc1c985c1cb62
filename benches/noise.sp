menvar input-referred noise
.include cells/menvar.spice

vcc vcc 0 {vdd}
vddd vddd 0 {vddd}

* 200 ohm differential source, its own noise removed
vcm cm 0 {vdd-1.3}
vsig sp cm dc 0 ac 1
rsp sp inp 100 noisy=0
rsn cm inn 100 noisy=0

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

.control
* ten points a decade from 0.5 MHz, so that point 10 is exactly 5 MHz
noise v(outp, outn) vsig dec 10 5e5 5e8
setplot noise1
let f_check = abs(frequency[10] / 5e6 - 1)
if f_check < 1e-9
  let vn_nv = inoise_spectrum[10] * 1e9
  echo "vn_nv = $&vn_nv"
else
  echo "noise not measured: point 10 is not 5 MHz"
end

* curve for the datasheet
wrdata noise_spectrum inoise_spectrum
.endc
.end
