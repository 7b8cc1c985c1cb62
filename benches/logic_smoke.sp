logic_smoke: calibration sequencer on transistors with an ideal latched comparator

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include build/logic/calibration.spice

.param vddd=1.2
.param target=80

* supply and inputs
vvddd vddd 0 {vddd}
vclk clk_source 0 pulse(0 {vddd} 25n 1n 1n 24n 50n)
rclk clk_source clk 500
vpd pd_source 0 pwl(0 {vddd} 200n {vddd} 201n 0)
rpd pd_source pd 500

xcal clk pd cmp trim6 trim5 trim4 trim3 trim2 trim1 trim0 cal ready vddd 0 calibration

* wire load estimates and the next stages
cw_clk clk 0 30f
cw_pd pd 0 20f
cw_cmp cmp 0 10f
cw_trim6 trim6 0 20f
cw_trim5 trim5 0 20f
cw_trim4 trim4 0 20f
cw_trim3 trim3 0 20f
cw_trim2 trim2 0 20f
cw_trim1 trim1 0 20f
cw_trim0 trim0 0 20f
cw_cal cal 0 50f
cw_ready ready 0 20f

* comparator model
* Master and slave sample switches make an ideal latch. The master holds the
* decision taken at the falling edge, and the slave shows it 300 ps later.
bcode code 0 v = 64*u(v(trim6)-{vddd/2}) + 32*u(v(trim5)-{vddd/2}) + 16*u(v(trim4)-{vddd/2})
+ + 8*u(v(trim3)-{vddd/2}) + 4*u(v(trim2)-{vddd/2}) + 2*u(v(trim1)-{vddd/2}) + u(v(trim0)-{vddd/2})
babove above 0 v = {vddd}*u(v(code)-{target}-0.5)
vsample sample 0 pulse(0 1 50n 100p 100p 25n 50n)
vtransfer transfer 0 pulse(0 1 50.8n 100p 100p 10n 50n)
smaster above master 0 sample track_switch
cmaster master 0 100f
bslave slave_drive 0 v = v(master)
sslave slave_drive slave transfer 0 transfer_switch
cslave slave 0 100f
bcmp cmp_source 0 v = v(slave)
rcmp cmp_source cmp 1k
.model track_switch sw(vt=-0.5 vh=0.1 ron=100 roff=1e12)
.model transfer_switch sw(vt=0.5 vh=0.1 ron=100 roff=1e12)

* gear and a tight reltol avoid "timestep too small" at the clock edges
.options method=gear reltol=1e-4
.save v(pd) v(ready) v(code)
.tran 1n 2u

.meas tran t_pd when v(pd)={vddd/2} fall=1
.meas tran t_ready when v(ready)={vddd/2} rise=1
.meas tran ready_us param='(t_ready-t_pd)*1e6'
.meas tran code find v(code) at=1.95u

.end
