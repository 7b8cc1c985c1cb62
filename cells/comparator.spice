.subckt comparator inp inn clk cal calh calhb out icmp vcc vddd gnd

* enable
* Outside calibration the reference is cut from icmp and every fold, tail and base node is
* held at vcc, so the comparator draws nothing and its npn sit at zero bias behind open
* input switches. The amplifier outputs then see only the switches' off capacitance.
xmen nref calhb icmp vcc sg13_hv_pmos w=4u l=0.5u ; passes the 10 uA reference during calibration
xmoff nref calh vcc vcc sg13_hv_pmos w=1u l=0.5u ; turns every source off outside calibration
xmsip bp calhb inp vcc sg13_hv_pmos w=4u l=0.5u ; input switch, 1.5 kohm on, 15 fF off
xmsin bn calhb inn vcc sg13_hv_pmos w=4u l=0.5u ; input switch, matched
xmhbp bp calh vcc vcc sg13_hv_pmos w=1u l=0.5u ; holds the bases at vcc when open
xmhbn bn calh vcc vcc sg13_hv_pmos w=1u l=0.5u ; matched
xmht tail calh vcc vcc sg13_hv_pmos w=1u l=0.5u ; emitters to vcc, so no junction conducts
xmhxp xp calh vcc vcc sg13_hv_pmos w=1u l=0.5u ; collectors to vcc, zero vce
xmhxn xn calh vcc vcc sg13_hv_pmos w=1u l=0.5u ; matched
xmhc casc calh vcc vcc sg13_hv_pmos w=1u l=0.5u ; cascodes off, or xmhxp would feed the loads
xmhn nbias calhb gnd gnd sg13_hv_nmos w=1u l=0.5u ; tail and cascode mirrors held off, no node left floating
xmhk nsink calhb gnd gnd sg13_hv_nmos w=1u l=0.5u ; load sinks held off
xmcbn calb cal gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; logic-rail complement of cal
xmcbp calb cal vddd vddd sg13_lv_pmos w=1u l=0.13u ; logic-rail complement of cal

* reference, two 5 uA units
xrr1 vcc sr1 gnd rppd w=0.5u l=76u b=0 ; 0.19 V degeneration at 5 uA
xrr2 vcc sr2 gnd rppd w=0.5u l=76u b=0 ; 0.19 V degeneration at 5 uA
xmr1 nref nref sr1 vcc sg13_hv_pmos w=5u l=2u ; 5 uA unit, 10 um2 for matching
xmr2 nref nref sr2 vcc sg13_hv_pmos w=5u l=2u ; 5 uA unit, 10 um2 for matching

* fold sources, nine units a side
xrfp1 vcc sfp1 gnd rppd w=0.5u l=76u b=0 ; 0.19 V degeneration at 5 uA
xrfp2 vcc sfp2 gnd rppd w=0.5u l=76u b=0 ; 0.19 V degeneration at 5 uA
xrfp3 vcc sfp3 gnd rppd w=0.5u l=76u b=0 ; 0.19 V degeneration at 5 uA
xrfp4 vcc sfp4 gnd rppd w=0.5u l=76u b=0 ; 0.19 V degeneration at 5 uA
xrfp5 vcc sfp5 gnd rppd w=0.5u l=76u b=0 ; 0.19 V degeneration at 5 uA
xrfp6 vcc sfp6 gnd rppd w=0.5u l=76u b=0 ; 0.19 V degeneration at 5 uA
xrfp7 vcc sfp7 gnd rppd w=0.5u l=76u b=0 ; 0.19 V degeneration at 5 uA
xrfp8 vcc sfp8 gnd rppd w=0.5u l=76u b=0 ; 0.19 V degeneration at 5 uA
xrfp9 vcc sfp9 gnd rppd w=0.5u l=76u b=0 ; 0.19 V degeneration at 5 uA
xmfp1 xp nref sfp1 vcc sg13_hv_pmos w=5u l=2u ; 45 uA a side, more than the whole tail
xmfp2 xp nref sfp2 vcc sg13_hv_pmos w=5u l=2u ; 45 uA a side, more than the whole tail
xmfp3 xp nref sfp3 vcc sg13_hv_pmos w=5u l=2u ; 45 uA a side, more than the whole tail
xmfp4 xp nref sfp4 vcc sg13_hv_pmos w=5u l=2u ; 45 uA a side, more than the whole tail
xmfp5 xp nref sfp5 vcc sg13_hv_pmos w=5u l=2u ; 45 uA a side, more than the whole tail
xmfp6 xp nref sfp6 vcc sg13_hv_pmos w=5u l=2u ; 45 uA a side, more than the whole tail
xmfp7 xp nref sfp7 vcc sg13_hv_pmos w=5u l=2u ; 45 uA a side, more than the whole tail
xmfp8 xp nref sfp8 vcc sg13_hv_pmos w=5u l=2u ; 45 uA a side, more than the whole tail
xmfp9 xp nref sfp9 vcc sg13_hv_pmos w=5u l=2u ; 45 uA a side, more than the whole tail
xrfn1 vcc sfn1 gnd rppd w=0.5u l=76u b=0 ; 0.19 V degeneration at 5 uA
xrfn2 vcc sfn2 gnd rppd w=0.5u l=76u b=0 ; 0.19 V degeneration at 5 uA
xrfn3 vcc sfn3 gnd rppd w=0.5u l=76u b=0 ; 0.19 V degeneration at 5 uA
xrfn4 vcc sfn4 gnd rppd w=0.5u l=76u b=0 ; 0.19 V degeneration at 5 uA
xrfn5 vcc sfn5 gnd rppd w=0.5u l=76u b=0 ; 0.19 V degeneration at 5 uA
xrfn6 vcc sfn6 gnd rppd w=0.5u l=76u b=0 ; 0.19 V degeneration at 5 uA
xrfn7 vcc sfn7 gnd rppd w=0.5u l=76u b=0 ; 0.19 V degeneration at 5 uA
xrfn8 vcc sfn8 gnd rppd w=0.5u l=76u b=0 ; 0.19 V degeneration at 5 uA
xrfn9 vcc sfn9 gnd rppd w=0.5u l=76u b=0 ; 0.19 V degeneration at 5 uA
xmfn1 xn nref sfn1 vcc sg13_hv_pmos w=5u l=2u ; 45 uA a side, more than the whole tail
xmfn2 xn nref sfn2 vcc sg13_hv_pmos w=5u l=2u ; 45 uA a side, more than the whole tail
xmfn3 xn nref sfn3 vcc sg13_hv_pmos w=5u l=2u ; 45 uA a side, more than the whole tail
xmfn4 xn nref sfn4 vcc sg13_hv_pmos w=5u l=2u ; 45 uA a side, more than the whole tail
xmfn5 xn nref sfn5 vcc sg13_hv_pmos w=5u l=2u ; 45 uA a side, more than the whole tail
xmfn6 xn nref sfn6 vcc sg13_hv_pmos w=5u l=2u ; 45 uA a side, more than the whole tail
xmfn7 xn nref sfn7 vcc sg13_hv_pmos w=5u l=2u ; 45 uA a side, more than the whole tail
xmfn8 xn nref sfn8 vcc sg13_hv_pmos w=5u l=2u ; 45 uA a side, more than the whole tail
xmfn9 xn nref sfn9 vcc sg13_hv_pmos w=5u l=2u ; 45 uA a side, more than the whole tail

* tail, eight units
xrtf1 vcc stf1 gnd rppd w=0.5u l=76u b=0 ; 0.19 V degeneration at 5 uA
xrtf2 vcc stf2 gnd rppd w=0.5u l=76u b=0 ; 0.19 V degeneration at 5 uA
xmtf1 nbias nref stf1 vcc sg13_hv_pmos w=5u l=2u ; unit, feeds the tail diode
xmtf2 nbias nref stf2 vcc sg13_hv_pmos w=5u l=2u ; unit, feeds the tail diode
xmd1 nbias nbias gnd gnd sg13_hv_nmos w=2u l=2u ; 5 uA unit, long for ratio accuracy
xmd2 nbias nbias gnd gnd sg13_hv_nmos w=2u l=2u ; 5 uA unit, long for ratio accuracy
xmt1 tail nbias gnd gnd sg13_hv_nmos w=2u l=2u ; one of eight units, 40 uA tail
xmt2 tail nbias gnd gnd sg13_hv_nmos w=2u l=2u ; one of eight units, 40 uA tail
xmt3 tail nbias gnd gnd sg13_hv_nmos w=2u l=2u ; one of eight units, 40 uA tail
xmt4 tail nbias gnd gnd sg13_hv_nmos w=2u l=2u ; one of eight units, 40 uA tail
xmt5 tail nbias gnd gnd sg13_hv_nmos w=2u l=2u ; one of eight units, 40 uA tail
xmt6 tail nbias gnd gnd sg13_hv_nmos w=2u l=2u ; one of eight units, 40 uA tail
xmt7 tail nbias gnd gnd sg13_hv_nmos w=2u l=2u ; one of eight units, 40 uA tail
xmt8 tail nbias gnd gnd sg13_hv_nmos w=2u l=2u ; one of eight units, 40 uA tail
cw_tail tail gnd 20f ; wire load estimate

* cascode gate
* the replica runs at the cascode's own current density, so xp and xn sit one xrb drop below vcc
xrb vcc scas gnd rppd w=0.5u l=72u b=0 ; 0.55 V at 15 uA leaves the fold sources saturated
xmb casc casc scas vcc sg13_hv_pmos w=120u l=0.5u ng=12 ; cascode replica at 15 of its 25 uA
xmbs1 casc nbias gnd gnd sg13_hv_nmos w=2u l=2u ; unit
xmbs2 casc nbias gnd gnd sg13_hv_nmos w=2u l=2u ; unit
xmbs3 casc nbias gnd gnd sg13_hv_nmos w=2u l=2u ; unit
cw_casc casc gnd 5f ; wire load estimate

* folded cascodes
xmcp lp casc xp vcc sg13_hv_pmos w=200u l=0.5u ng=20 ; low impedance at xp for a small miller load
xmcn ln casc xn vcc sg13_hv_pmos w=200u l=0.5u ng=20 ; low impedance at xn for a small miller load
cw_xp xp gnd 10f ; wire load estimate
cw_xn xn gnd 10f ; wire load estimate

* loads, each a resistor and a 12.5 uA sink
xrlp lp gnd gnd rppd w=0.5u l=112u b=0 ; 57 kohm, gain of 45
xrln ln gnd gnd rppd w=0.5u l=112u b=0 ; 57 kohm, gain of 45
xrk1 vcc sk1 gnd rppd w=0.5u l=76u b=0 ; 0.19 V degeneration at 5 uA
xrk2 vcc sk2 gnd rppd w=0.5u l=76u b=0 ; 0.19 V degeneration at 5 uA
xmk1 nsink nref sk1 vcc sg13_hv_pmos w=5u l=2u ; unit, feeds the sink diode
xmk2 nsink nref sk2 vcc sg13_hv_pmos w=5u l=2u ; unit, feeds the sink diode
xrkd nsd gnd gnd rppd w=0.5u l=38u b=0 ; 0.2 V degeneration at 10 uA
xmkd nsink nsink nsd gnd sg13_hv_nmos w=12u l=3u ; sink diode, 10 uA
xrkp skp gnd gnd rppd w=0.5u l=30u b=0 ; 0.2 V degeneration at 12.5 uA
xmkp lp nsink skp gnd sg13_hv_nmos w=15u l=3u ; 45 um2 for 0.1 mV input-referred
xrkn skn gnd gnd rppd w=0.5u l=30u b=0 ; 0.2 V degeneration at 12.5 uA
xmkn ln nsink skn gnd sg13_hv_nmos w=15u l=3u ; 45 um2 for 0.1 mV input-referred
cw_lp lp gnd 10f ; wire load estimate
cw_ln ln gnd 10f ; wire load estimate

* differential clamp
* a large input steers the whole tail and would lift one load node above vddd
xmcl1 lp lp ln gnd sg13_lv_nmos w=1u l=0.13u ; off below 0.3 V of difference
xmcl2 ln ln lp gnd sg13_lv_nmos w=1u l=0.13u ; off below 0.3 V of difference

* input pair
* self-heating is turned off because each device dissipates only 0.2 uW, and the thermal nodes stall the operating point
xqp1 xp bp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp2 xp bp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp3 xp bp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp4 xp bp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp5 xp bp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp6 xp bp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp7 xp bp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp8 xp bp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp9 xp bp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp10 xp bp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp11 xp bp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp12 xp bp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp13 xp bp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp14 xp bp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp15 xp bp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp16 xp bp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp17 xp bp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp18 xp bp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp19 xp bp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp20 xp bp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp21 xp bp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp22 xp bp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp23 xp bp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp24 xp bp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp25 xp bp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp26 xp bp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp27 xp bp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp28 xp bp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp29 xp bp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp30 xp bp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp31 xp bp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp32 xp bp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp33 xp bp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp34 xp bp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp35 xp bp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp36 xp bp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp37 xp bp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp38 xp bp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp39 xp bp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp40 xp bp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn1 xn bn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn2 xn bn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn3 xn bn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn4 xn bn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn5 xn bn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn6 xn bn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn7 xn bn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn8 xn bn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn9 xn bn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn10 xn bn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn11 xn bn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn12 xn bn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn13 xn bn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn14 xn bn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn15 xn bn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn16 xn bn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn17 xn bn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn18 xn bn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn19 xn bn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn20 xn bn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn21 xn bn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn22 xn bn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn23 xn bn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn24 xn bn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn25 xn bn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn26 xn bn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn27 xn bn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn28 xn bn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn29 xn bn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn30 xn bn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn31 xn bn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn32 xn bn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn33 xn bn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn34 xn bn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn35 xn bn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn36 xn bn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn37 xn bn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn38 xn bn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn39 xn bn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn40 xn bn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma

* clock gate
* calb holds clki low, so the latch stays in reset and draws nothing outside calibration
xmck1na clkn clk gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; small input load
xmck1nb clkn calb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; minimum
xmck1pa ck1 clk vddd vddd sg13_lv_pmos w=2u l=0.13u ; two in series, small input load
xmck1pb clkn calb ck1 vddd sg13_lv_pmos w=2u l=0.13u ; two in series
xmck2n clkd clkn gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; minimum, drives the last stage
xmck2p clkd clkn vddd vddd sg13_lv_pmos w=1u l=0.13u ; minimum, drives the last stage
xmck3n clki clkd gnd gnd sg13_lv_nmos w=2u l=0.13u ; drives the latch tail and resets
xmck3p clki clkd vddd vddd sg13_lv_pmos w=4u l=0.13u ; drives the latch tail and resets
cw_clki clki gnd 5f ; wire load estimate
cw_clk clk gnd 30f ; wire load estimate, clock route shared with the logic
cw_cal cal gnd 10f ; wire load estimate

* regenerative latch, evaluates while clki is high (clk low)
* ln rises with inp, so the ln side falls first and sets the output latch
xmlt lt clki gnd gnd sg13_lv_nmos w=4u l=0.13u ; tail switch, wide for a fast decision
xmli1 di1 ln lt gnd sg13_lv_nmos w=4u l=0.3u ; 1.2 um2, offset 0.15 mV input-referred
xmli2 di2 lp lt gnd sg13_lv_nmos w=4u l=0.3u ; 1.2 um2, offset 0.15 mV input-referred
xmln1 sb rb di1 gnd sg13_lv_nmos w=1u l=0.13u ; regenerative pair, minimum for speed
xmln2 rb sb di2 gnd sg13_lv_nmos w=1u l=0.13u ; regenerative pair, minimum for speed
xmlp1 sb rb vddd vddd sg13_lv_pmos w=1u l=0.13u ; regenerative pair, minimum for speed
xmlp2 rb sb vddd vddd sg13_lv_pmos w=1u l=0.13u ; regenerative pair, minimum for speed
xmrs1 sb clki vddd vddd sg13_lv_pmos w=0.5u l=0.13u ; reset, minimum
xmrs2 rb clki vddd vddd sg13_lv_pmos w=0.5u l=0.13u ; reset, minimum
xmrd1 di1 clki vddd vddd sg13_lv_pmos w=0.5u l=0.13u ; reset, minimum
xmrd2 di2 clki vddd vddd sg13_lv_pmos w=0.5u l=0.13u ; reset, minimum
cw_sb sb gnd 3f ; wire load estimate
cw_rb rb gnd 3f ; wire load estimate

* buffers keep the latch load independent of the held state
xmisn s sb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; minimum, light load on the latch
xmisp s sb vddd vddd sg13_lv_pmos w=1u l=0.13u ; minimum, light load on the latch
xmirn r rb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; minimum, light load on the latch
xmirp r rb vddd vddd sg13_lv_pmos w=1u l=0.13u ; minimum, light load on the latch

* output latch, nor pair
* calb clears q, so the latch starts each calibration holding out low instead of balanced at mid-rail
xmsa1 q r ua vddd sg13_lv_pmos w=1u l=0.13u ; three in series
xmsa2 ua qb uc vddd sg13_lv_pmos w=1u l=0.13u ; three in series
xmsa5 uc calb vddd vddd sg13_lv_pmos w=1u l=0.13u ; three in series
xmsa3 q r gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; minimum
xmsa4 q qb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; minimum
xmsa6 q calb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; minimum
xmsb1 qb s ub vddd sg13_lv_pmos w=1u l=0.13u ; two in series
xmsb2 ub q vddd vddd sg13_lv_pmos w=1u l=0.13u ; two in series
xmsb3 qb s gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; minimum
xmsb4 qb q gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; minimum

* output driver, with a matching dummy on q
xmon out qb gnd gnd sg13_lv_nmos w=1u l=0.13u ; drives a logic input and its route
xmop out qb vddd vddd sg13_lv_pmos w=2u l=0.13u ; drives a logic input and its route
xmdn qd q gnd gnd sg13_lv_nmos w=1u l=0.13u ; dummy, balances q and qb
xmdp qd q vddd vddd sg13_lv_pmos w=2u l=0.13u ; dummy, balances q and qb
cw_out out gnd 10f ; wire load estimate

.ends comparator
