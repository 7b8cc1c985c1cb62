.subckt comparator inp inn clk pd out icmp vcc vddd gnd

* reference, two 5 uA units
xrr1 vcc sr1 gnd rppd w=0.5u l=76u b=0 ; 0.19 V degeneration at 5 uA
xrr2 vcc sr2 gnd rppd w=0.5u l=76u b=0 ; 0.19 V degeneration at 5 uA
xmr1 icmp icmp sr1 vcc sg13_hv_pmos w=5u l=2u ; 5 uA unit, 10 um2 for matching
xmr2 icmp icmp sr2 vcc sg13_hv_pmos w=5u l=2u ; 5 uA unit, 10 um2 for matching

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
xmfp1 xp icmp sfp1 vcc sg13_hv_pmos w=5u l=2u ; 45 uA a side, more than the whole tail
xmfp2 xp icmp sfp2 vcc sg13_hv_pmos w=5u l=2u ; 45 uA a side, more than the whole tail
xmfp3 xp icmp sfp3 vcc sg13_hv_pmos w=5u l=2u ; 45 uA a side, more than the whole tail
xmfp4 xp icmp sfp4 vcc sg13_hv_pmos w=5u l=2u ; 45 uA a side, more than the whole tail
xmfp5 xp icmp sfp5 vcc sg13_hv_pmos w=5u l=2u ; 45 uA a side, more than the whole tail
xmfp6 xp icmp sfp6 vcc sg13_hv_pmos w=5u l=2u ; 45 uA a side, more than the whole tail
xmfp7 xp icmp sfp7 vcc sg13_hv_pmos w=5u l=2u ; 45 uA a side, more than the whole tail
xmfp8 xp icmp sfp8 vcc sg13_hv_pmos w=5u l=2u ; 45 uA a side, more than the whole tail
xmfp9 xp icmp sfp9 vcc sg13_hv_pmos w=5u l=2u ; 45 uA a side, more than the whole tail
xrfn1 vcc sfn1 gnd rppd w=0.5u l=76u b=0 ; 0.19 V degeneration at 5 uA
xrfn2 vcc sfn2 gnd rppd w=0.5u l=76u b=0 ; 0.19 V degeneration at 5 uA
xrfn3 vcc sfn3 gnd rppd w=0.5u l=76u b=0 ; 0.19 V degeneration at 5 uA
xrfn4 vcc sfn4 gnd rppd w=0.5u l=76u b=0 ; 0.19 V degeneration at 5 uA
xrfn5 vcc sfn5 gnd rppd w=0.5u l=76u b=0 ; 0.19 V degeneration at 5 uA
xrfn6 vcc sfn6 gnd rppd w=0.5u l=76u b=0 ; 0.19 V degeneration at 5 uA
xrfn7 vcc sfn7 gnd rppd w=0.5u l=76u b=0 ; 0.19 V degeneration at 5 uA
xrfn8 vcc sfn8 gnd rppd w=0.5u l=76u b=0 ; 0.19 V degeneration at 5 uA
xrfn9 vcc sfn9 gnd rppd w=0.5u l=76u b=0 ; 0.19 V degeneration at 5 uA
xmfn1 xn icmp sfn1 vcc sg13_hv_pmos w=5u l=2u ; 45 uA a side, more than the whole tail
xmfn2 xn icmp sfn2 vcc sg13_hv_pmos w=5u l=2u ; 45 uA a side, more than the whole tail
xmfn3 xn icmp sfn3 vcc sg13_hv_pmos w=5u l=2u ; 45 uA a side, more than the whole tail
xmfn4 xn icmp sfn4 vcc sg13_hv_pmos w=5u l=2u ; 45 uA a side, more than the whole tail
xmfn5 xn icmp sfn5 vcc sg13_hv_pmos w=5u l=2u ; 45 uA a side, more than the whole tail
xmfn6 xn icmp sfn6 vcc sg13_hv_pmos w=5u l=2u ; 45 uA a side, more than the whole tail
xmfn7 xn icmp sfn7 vcc sg13_hv_pmos w=5u l=2u ; 45 uA a side, more than the whole tail
xmfn8 xn icmp sfn8 vcc sg13_hv_pmos w=5u l=2u ; 45 uA a side, more than the whole tail
xmfn9 xn icmp sfn9 vcc sg13_hv_pmos w=5u l=2u ; 45 uA a side, more than the whole tail

* tail, eight units
xrtf1 vcc stf1 gnd rppd w=0.5u l=76u b=0 ; 0.19 V degeneration at 5 uA
xrtf2 vcc stf2 gnd rppd w=0.5u l=76u b=0 ; 0.19 V degeneration at 5 uA
xmtf1 nbias icmp stf1 vcc sg13_hv_pmos w=5u l=2u ; unit, feeds the tail diode
xmtf2 nbias icmp stf2 vcc sg13_hv_pmos w=5u l=2u ; unit, feeds the tail diode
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
xmk1 nsink icmp sk1 vcc sg13_hv_pmos w=5u l=2u ; unit, feeds the sink diode
xmk2 nsink icmp sk2 vcc sg13_hv_pmos w=5u l=2u ; unit, feeds the sink diode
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
xqp1 xp inp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp2 xp inp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp3 xp inp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp4 xp inp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp5 xp inp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp6 xp inp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp7 xp inp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp8 xp inp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp9 xp inp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp10 xp inp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp11 xp inp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp12 xp inp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp13 xp inp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp14 xp inp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp15 xp inp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp16 xp inp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp17 xp inp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp18 xp inp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp19 xp inp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp20 xp inp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp21 xp inp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp22 xp inp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp23 xp inp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp24 xp inp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp25 xp inp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp26 xp inp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp27 xp inp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp28 xp inp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp29 xp inp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp30 xp inp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp31 xp inp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp32 xp inp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp33 xp inp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp34 xp inp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp35 xp inp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp36 xp inp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp37 xp inp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp38 xp inp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp39 xp inp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqp40 xp inp tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn1 xn inn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn2 xn inn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn3 xn inn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn4 xn inn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn5 xn inn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn6 xn inn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn7 xn inn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn8 xn inn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn9 xn inn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn10 xn inn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn11 xn inn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn12 xn inn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn13 xn inn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn14 xn inn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn15 xn inn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn16 xn inn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn17 xn inn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn18 xn inn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn19 xn inn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn20 xn inn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn21 xn inn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn22 xn inn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn23 xn inn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn24 xn inn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn25 xn inn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn26 xn inn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn27 xn inn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn28 xn inn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn29 xn inn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn30 xn inn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn31 xn inn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn32 xn inn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn33 xn inn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn34 xn inn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn35 xn inn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn36 xn inn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn37 xn inn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn38 xn inn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn39 xn inn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma
xqn40 xn inn tail gnd npn13G2 Nx=1 selft=0 ; one of 40 a side for 0.58 mV sigma

* power-down clamps
* with icmp off, leakage can lift xp and xn to vcc while the emitters follow the inputs down to
* vcc - 1.4 V, so a diode from each fold node to the tail holds the pair's vce under 1.3 V
xmqp xp xp tail gnd sg13_hv_nmos w=5u l=1u ; body effect keeps it off below 0.8 V
xmqn xn xn tail gnd sg13_hv_nmos w=5u l=1u ; body effect keeps it off below 0.8 V

* clock gate
* pd holds clki low, so the latch stays in reset and draws nothing in power-down
xmck1na clkn clk gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; small input load
xmck1nb clkn pd gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; minimum
xmck1pa ck1 clk vddd vddd sg13_lv_pmos w=2u l=0.13u ; two in series, small input load
xmck1pb clkn pd ck1 vddd sg13_lv_pmos w=2u l=0.13u ; two in series
xmck2n clkd clkn gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; minimum, drives the last stage
xmck2p clkd clkn vddd vddd sg13_lv_pmos w=1u l=0.13u ; minimum, drives the last stage
xmck3n clki clkd gnd gnd sg13_lv_nmos w=2u l=0.13u ; drives the latch tail and resets
xmck3p clki clkd vddd vddd sg13_lv_pmos w=4u l=0.13u ; drives the latch tail and resets
cw_clki clki gnd 5f ; wire load estimate
cw_clk clk gnd 30f ; wire load estimate, clock route shared with the logic
cw_pd pd gnd 10f ; wire load estimate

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
* pd clears q, so the latch wakes holding out low instead of balanced at mid-rail
xmsa1 q r ua vddd sg13_lv_pmos w=1u l=0.13u ; three in series
xmsa2 ua qb uc vddd sg13_lv_pmos w=1u l=0.13u ; three in series
xmsa5 uc pd vddd vddd sg13_lv_pmos w=1u l=0.13u ; three in series
xmsa3 q r gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; minimum
xmsa4 q qb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; minimum
xmsa6 q pd gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; minimum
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
