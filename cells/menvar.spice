.subckt menvar_analog inp inn outp outn vgc clk pd cal trim6 trim5 trim4 trim3 trim2 trim1 trim0 cmp vcc vddd gnd

* signal path
xcore inp inn outp outn ctlp ctln nap nan rep tail vcc gnd vga_core
xsub nap nan gate ifix pd pdhb vcc gnd subtractor
xloop nap nan rep gate iamp pdh vcc gnd loop_amp
xgain vgc calh calhb ctlp ctln ictl ctlen vcc gnd gain_control
xclamp nap nan rep iclref iclamp ctlen vcc gnd overload_clamp

* bias and trim
xbias pdh pdhb tail rep ifix iamp ictl idac icmp iclref iclamp ctlen vcc gnd bias
xdac t6 t5 t4 t3 t2 t1 t0 tb6 tb5 tb4 tb3 tb2 tb1 tb0 calh nap nan idac vcc gnd trim_dac
xcmp outp outn clk cal calh calhb cmp icmp vcc vddd gnd comparator

* level shifters
xlspd pd pdh pdhb vcc vddd gnd level_shifter
xlscal cal calh calhb vcc vddd gnd level_shifter
xls6 trim6 t6 tb6 vcc vddd gnd level_shifter
xls5 trim5 t5 tb5 vcc vddd gnd level_shifter
xls4 trim4 t4 tb4 vcc vddd gnd level_shifter
xls3 trim3 t3 tb3 vcc vddd gnd level_shifter
xls2 trim2 t2 tb2 vcc vddd gnd level_shifter
xls1 trim1 t1 tb1 vcc vddd gnd level_shifter
xls0 trim0 t0 tb0 vcc vddd gnd level_shifter
.ends menvar_analog

.subckt menvar inp inn outp outn vgc clk pd ready vcc vddd gnd
xanalog inp inn outp outn vgc clk pd cal trim6 trim5 trim4 trim3 trim2 trim1 trim0 cmp vcc vddd gnd menvar_analog
xlogic clk pd cmp trim6 trim5 trim4 trim3 trim2 trim1 trim0 cal ready vddd gnd calibration
.ends menvar
