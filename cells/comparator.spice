.subckt comparator inp inn clk out icmp vcc vddd gnd

* reference, two units
xrr1 vcc sr1 gnd rppd w=0.5u l=76u b=0 ; 0.19 V degeneration at 5 uA
xrr2 vcc sr2 gnd rppd w=0.5u l=76u b=0 ; 0.19 V degeneration at 5 uA
xmr1 icmp icmp sr1 vcc sg13_hv_pmos w=5u l=2u ; 5 uA unit, long for matching
xmr2 icmp icmp sr2 vcc sg13_hv_pmos w=5u l=2u ; 5 uA unit, long for matching

* fold sources, seven units a side
xrfp1 vcc sfp1 gnd rppd w=0.5u l=76u b=0 ; unit degeneration
xrfp2 vcc sfp2 gnd rppd w=0.5u l=76u b=0 ; unit degeneration
xrfp3 vcc sfp3 gnd rppd w=0.5u l=76u b=0 ; unit degeneration
xrfp4 vcc sfp4 gnd rppd w=0.5u l=76u b=0 ; unit degeneration
xrfp5 vcc sfp5 gnd rppd w=0.5u l=76u b=0 ; unit degeneration
xrfp6 vcc sfp6 gnd rppd w=0.5u l=76u b=0 ; unit degeneration
xrfp7 vcc sfp7 gnd rppd w=0.5u l=76u b=0 ; unit degeneration
xmfp1 xp icmp sfp1 vcc sg13_hv_pmos w=5u l=2u ; 35 uA a side, 15 uA left to fold
xmfp2 xp icmp sfp2 vcc sg13_hv_pmos w=5u l=2u ; 35 uA a side, 15 uA left to fold
xmfp3 xp icmp sfp3 vcc sg13_hv_pmos w=5u l=2u ; 35 uA a side, 15 uA left to fold
xmfp4 xp icmp sfp4 vcc sg13_hv_pmos w=5u l=2u ; 35 uA a side, 15 uA left to fold
xmfp5 xp icmp sfp5 vcc sg13_hv_pmos w=5u l=2u ; 35 uA a side, 15 uA left to fold
xmfp6 xp icmp sfp6 vcc sg13_hv_pmos w=5u l=2u ; 35 uA a side, 15 uA left to fold
xmfp7 xp icmp sfp7 vcc sg13_hv_pmos w=5u l=2u ; 35 uA a side, 15 uA left to fold
xrfn1 vcc sfn1 gnd rppd w=0.5u l=76u b=0 ; unit degeneration
xrfn2 vcc sfn2 gnd rppd w=0.5u l=76u b=0 ; unit degeneration
xrfn3 vcc sfn3 gnd rppd w=0.5u l=76u b=0 ; unit degeneration
xrfn4 vcc sfn4 gnd rppd w=0.5u l=76u b=0 ; unit degeneration
xrfn5 vcc sfn5 gnd rppd w=0.5u l=76u b=0 ; unit degeneration
xrfn6 vcc sfn6 gnd rppd w=0.5u l=76u b=0 ; unit degeneration
xrfn7 vcc sfn7 gnd rppd w=0.5u l=76u b=0 ; unit degeneration
xmfn1 xn icmp sfn1 vcc sg13_hv_pmos w=5u l=2u ; 35 uA a side, 15 uA left to fold
xmfn2 xn icmp sfn2 vcc sg13_hv_pmos w=5u l=2u ; 35 uA a side, 15 uA left to fold
xmfn3 xn icmp sfn3 vcc sg13_hv_pmos w=5u l=2u ; 35 uA a side, 15 uA left to fold
xmfn4 xn icmp sfn4 vcc sg13_hv_pmos w=5u l=2u ; 35 uA a side, 15 uA left to fold
xmfn5 xn icmp sfn5 vcc sg13_hv_pmos w=5u l=2u ; 35 uA a side, 15 uA left to fold
xmfn6 xn icmp sfn6 vcc sg13_hv_pmos w=5u l=2u ; 35 uA a side, 15 uA left to fold
xmfn7 xn icmp sfn7 vcc sg13_hv_pmos w=5u l=2u ; 35 uA a side, 15 uA left to fold

* tail, eight units
xrt1 vcc st1 gnd rppd w=0.5u l=76u b=0 ; unit degeneration
xrt2 vcc st2 gnd rppd w=0.5u l=76u b=0 ; unit degeneration
xmt1 nbias icmp st1 vcc sg13_hv_pmos w=5u l=2u ; unit, feeds the tail diode
xmt2 nbias icmp st2 vcc sg13_hv_pmos w=5u l=2u ; unit, feeds the tail diode
xmd1 nbias nbias gnd gnd sg13_hv_nmos w=2u l=2u ; 5 uA unit, long for ratio accuracy
xmd2 nbias nbias gnd gnd sg13_hv_nmos w=2u l=2u ; 5 uA unit, long for ratio accuracy
xms1 tail nbias gnd gnd sg13_hv_nmos w=2u l=2u ; one of eight units, 40 uA tail
xms2 tail nbias gnd gnd sg13_hv_nmos w=2u l=2u ; one of eight units, 40 uA tail
xms3 tail nbias gnd gnd sg13_hv_nmos w=2u l=2u ; one of eight units, 40 uA tail
xms4 tail nbias gnd gnd sg13_hv_nmos w=2u l=2u ; one of eight units, 40 uA tail
xms5 tail nbias gnd gnd sg13_hv_nmos w=2u l=2u ; one of eight units, 40 uA tail
xms6 tail nbias gnd gnd sg13_hv_nmos w=2u l=2u ; one of eight units, 40 uA tail
xms7 tail nbias gnd gnd sg13_hv_nmos w=2u l=2u ; one of eight units, 40 uA tail
xms8 tail nbias gnd gnd sg13_hv_nmos w=2u l=2u ; one of eight units, 40 uA tail
cw_tail tail gnd 20f ; wire load estimate

* cascode gate
* the replica runs at the cascode's own current density, so xp and xn sit one rb drop below vcc
xrb vcc scas gnd rppd w=0.5u l=108u b=0 ; 0.55 V at 10 uA leaves the fold sources saturated
xmb casc casc scas vcc sg13_hv_pmos w=26.7u l=0.5u ; cascode replica at two thirds of its current
xmbs1 casc nbias gnd gnd sg13_hv_nmos w=2u l=2u ; unit
xmbs2 casc nbias gnd gnd sg13_hv_nmos w=2u l=2u ; unit
cw_casc casc gnd 5f ; wire load estimate

* folded cascodes and loads
xmcp lp casc xp vcc sg13_hv_pmos w=40u l=0.5u ; weak inversion keeps xp low impedance
xmcn ln casc xn vcc sg13_hv_pmos w=40u l=0.5u ; weak inversion keeps xn low impedance
xrlp lp gnd gnd rppd w=0.5u l=112u b=0 ; 57 kohm, gain of 44 and 0.85 V for the latch
xrln ln gnd gnd rppd w=0.5u l=112u b=0 ; 57 kohm, gain of 44 and 0.85 V for the latch
cw_xp xp gnd 10f ; wire load estimate
cw_xn xn gnd 10f ; wire load estimate
cw_lp lp gnd 10f ; wire load estimate
cw_ln ln gnd 10f ; wire load estimate

* input pair
xqp1 xp inp tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqp2 xp inp tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqp3 xp inp tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqp4 xp inp tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqp5 xp inp tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqp6 xp inp tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqp7 xp inp tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqp8 xp inp tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqp9 xp inp tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqp10 xp inp tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqp11 xp inp tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqp12 xp inp tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqp13 xp inp tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqp14 xp inp tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqp15 xp inp tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqp16 xp inp tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqp17 xp inp tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqp18 xp inp tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqp19 xp inp tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqp20 xp inp tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqp21 xp inp tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqp22 xp inp tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqp23 xp inp tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqp24 xp inp tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqp25 xp inp tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqp26 xp inp tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqp27 xp inp tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqp28 xp inp tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqp29 xp inp tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqp30 xp inp tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqp31 xp inp tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqp32 xp inp tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqp33 xp inp tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqp34 xp inp tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqp35 xp inp tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqp36 xp inp tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqp37 xp inp tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqp38 xp inp tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqp39 xp inp tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqp40 xp inp tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqn1 xn inn tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqn2 xn inn tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqn3 xn inn tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqn4 xn inn tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqn5 xn inn tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqn6 xn inn tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqn7 xn inn tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqn8 xn inn tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqn9 xn inn tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqn10 xn inn tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqn11 xn inn tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqn12 xn inn tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqn13 xn inn tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqn14 xn inn tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqn15 xn inn tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqn16 xn inn tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqn17 xn inn tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqn18 xn inn tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqn19 xn inn tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqn20 xn inn tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqn21 xn inn tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqn22 xn inn tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqn23 xn inn tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqn24 xn inn tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqn25 xn inn tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqn26 xn inn tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqn27 xn inn tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqn28 xn inn tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqn29 xn inn tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqn30 xn inn tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqn31 xn inn tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqn32 xn inn tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqn33 xn inn tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqn34 xn inn tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqn35 xn inn tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqn36 xn inn tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqn37 xn inn tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqn38 xn inn tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqn39 xn inn tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma
xqn40 xn inn tail gnd npn13G2 Nx=1 ; one of 40 a side for 0.58 mV sigma

* power-down clamps
* with icmp off, leakage can lift xp and xn to vcc while the emitters follow the inputs down to
* vcc - 1.4 V, so two diodes from each fold node to the tail hold the pair's vce near 1 V
xqcp1 xp xp mp gnd npn13G2 Nx=1 ; smallest device, off in operation
xqcp2 mp mp tail gnd npn13G2 Nx=1 ; smallest device, off in operation
xqcn1 xn xn mn gnd npn13G2 Nx=1 ; smallest device, off in operation
xqcn2 mn mn tail gnd npn13G2 Nx=1 ; smallest device, off in operation

* clock buffer
xmck1n clkb clk gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; small input load
xmck1p clkb clk vddd vddd sg13_lv_pmos w=1u l=0.13u ; small input load
xmck2n clki clkb gnd gnd sg13_lv_nmos w=2u l=0.13u ; drives the latch tail and resets
xmck2p clki clkb vddd vddd sg13_lv_pmos w=4u l=0.13u ; drives the latch tail and resets
cw_clki clki gnd 5f ; wire load estimate

* regenerative latch, evaluates while clki is high
* ln rises with inp, so the ln side falls first and sets the output latch
xmlt lt clki gnd gnd sg13_lv_nmos w=4u l=0.13u ; tail switch
xmli1 di1 ln lt gnd sg13_lv_nmos w=4u l=0.3u ; 1.2 um2, offset 0.15 mV input-referred
xmli2 di2 lp lt gnd sg13_lv_nmos w=4u l=0.3u ; 1.2 um2, offset 0.15 mV input-referred
xmln1 sb rb di1 gnd sg13_lv_nmos w=1u l=0.13u ; regenerative pair
xmln2 rb sb di2 gnd sg13_lv_nmos w=1u l=0.13u ; regenerative pair
xmlp1 sb rb vddd vddd sg13_lv_pmos w=1u l=0.13u ; regenerative pair
xmlp2 rb sb vddd vddd sg13_lv_pmos w=1u l=0.13u ; regenerative pair
xmrs1 sb clki vddd vddd sg13_lv_pmos w=0.5u l=0.13u ; reset
xmrs2 rb clki vddd vddd sg13_lv_pmos w=0.5u l=0.13u ; reset
xmrd1 di1 clki vddd vddd sg13_lv_pmos w=0.5u l=0.13u ; reset
xmrd2 di2 clki vddd vddd sg13_lv_pmos w=0.5u l=0.13u ; reset
cw_sb sb gnd 3f ; wire load estimate
cw_rb rb gnd 3f ; wire load estimate

* output latch, nand pair
xmsa1 q sb vddd vddd sg13_lv_pmos w=0.5u l=0.13u ; minimum, light load on the latch
xmsa2 q qb vddd vddd sg13_lv_pmos w=0.5u l=0.13u ; minimum
xmsa3 q sb sa gnd sg13_lv_nmos w=0.5u l=0.13u ; minimum
xmsa4 sa qb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; minimum
xmsb1 qb rb vddd vddd sg13_lv_pmos w=0.5u l=0.13u ; minimum, light load on the latch
xmsb2 qb q vddd vddd sg13_lv_pmos w=0.5u l=0.13u ; minimum
xmsb3 qb rb sn gnd sg13_lv_nmos w=0.5u l=0.13u ; minimum
xmsb4 sn q gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; minimum

* output driver, with a matching dummy on q
xmon out qb gnd gnd sg13_lv_nmos w=1u l=0.13u ; drives a logic input and its route
xmop out qb vddd vddd sg13_lv_pmos w=2u l=0.13u ; drives a logic input and its route
xmdn qd q gnd gnd sg13_lv_nmos w=1u l=0.13u ; dummy, balances q and qb
xmdp qd q vddd vddd sg13_lv_pmos w=2u l=0.13u ; dummy, balances q and qb
cw_out out gnd 10f ; wire load estimate

.ends comparator
