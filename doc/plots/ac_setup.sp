menvar analog part with a 200 ohm source, gain control and fixed logic levels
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

