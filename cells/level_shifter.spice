.subckt level_shifter in out outb vcc vddd gnd

* input inverter
xmin inb in gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; small input load
xmip inb in vddd vddd sg13_lv_pmos w=1u l=0.13u ; small input load

* pull-downs and cross-coupled loads
* the pull-downs see only vddd on their gates, so the loads are kept long to lose the fight at 3.6 V
xmnh hb in gnd gnd sg13_hv_nmos w=4u l=0.45u ; wins at 1.08 V gate drive, ss 0 C
xmnl h inb gnd gnd sg13_hv_nmos w=4u l=0.45u ; wins at 1.08 V gate drive, ss 0 C
xmph hb h vcc vcc sg13_hv_pmos w=0.5u l=1u ; long and narrow so the pull-down wins
xmpl h hb vcc vcc sg13_hv_pmos w=0.5u l=1u ; long and narrow so the pull-down wins
cw_h h gnd 2f ; wire load estimate
cw_hb hb gnd 2f ; wire load estimate

* output drivers
xmon out hb gnd gnd sg13_hv_nmos w=2u l=0.45u ; 0.2 pF in about 1 ns
xmop out hb vcc vcc sg13_hv_pmos w=4u l=0.45u ; 0.2 pF in about 1 ns
xmobn outb h gnd gnd sg13_hv_nmos w=2u l=0.45u ; 0.2 pF in about 1 ns
xmobp outb h vcc vcc sg13_hv_pmos w=4u l=0.45u ; 0.2 pF in about 1 ns
cw_in in gnd 20f ; wire load estimate, route from the logic
cw_out out gnd 5f ; wire load estimate
cw_outb outb gnd 5f ; wire load estimate

.ends level_shifter
