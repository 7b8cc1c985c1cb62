.subckt gain_control vgc calh calhb ctlp ctln ibias enable vcc gnd

* bias
xmpb ibias ibias vcc vcc sg13_hv_pmos w=4u l=2u ; diode for the 20 uA reference
xmpf nf ibias vcc vcc sg13_hv_pmos w=4u l=2u ; follower pull-up, 20 uA
xmpr nr ibias vcc vcc sg13_hv_pmos w=4u l=2u ; reference follower pull-up, 20 uA
xmps vovr ibias vcc vcc sg13_hv_pmos w=4u l=2u ; 20 uA into the level string
xmpc nb ibias vcc vcc sg13_hv_pmos w=4u l=2u ; copy for the nmos side
xmnb nb nb gnd gnd sg13_hv_nmos w=2u l=2u ; nmos diode, 20 uA
xmnt tgc nb gnd gnd sg13_hv_nmos w=10u l=2u ; pair tail, 100 uA

* override and mid levels
xrs1 vovr vmid gnd rppd w=0.5u l=29.1u b=0 ; 15 kohm, vovr is 0.9 V, the vgc = 0.9 V level
xrs2 vmid gnd gnd rppd w=0.5u l=58.5u b=0 ; 30 kohm, vmid at 0.6 V keeps vgc = 0.9 V short of full steering, so gain still rises there

* level shift, so the converter conducts from vgc = 0.1 V
xmf1 d1 vgc nf nf sg13_hv_pmos w=10u l=1u ; follower lifts vgc by about the converter's own vgs
xms1 d1 calhb gnd gnd sg13_hv_nmos w=2u l=0.5u ; follower on outside calibration
xmf2 d2 vovr nf nf sg13_hv_pmos w=10u l=1u ; override follower, matched
xms2 d2 calh gnd gnd sg13_hv_nmos w=2u l=0.5u ; on during calibration, so the override stops at the 0.9 V level
xmh2 d2 calh nf nf sg13_hv_pmos w=1u l=0.5u ; ties d2 to nf outside calibration, where it would float on leakage
xmf3 gnd vmid nr nr sg13_hv_pmos w=10u l=1u ; reference follower, matched

* converters
xmc1 a nf sc1 gnd sg13_hv_nmos w=10u l=1u ; vgs near the follower's vsg at 12 to 53 uA
xrd1 sc1 g1 gnd rppd w=1u l=78u b=0 ; 20 kohm, sets 40 uA across the vgc range
xmg1 g1 enable gnd gnd sg13_hv_nmos w=4u l=0.5u ; opens the ground path in power-down
xmc3 b nr sc3 gnd sg13_hv_nmos w=10u l=1u ; matched
xrd3 sc3 g3 gnd rppd w=1u l=78u b=0 ; matched
xmg3 g3 enable gnd gnd sg13_hv_nmos w=4u l=0.5u ; matched
xrt vcc top gnd rppd w=1u l=12.6u b=0 ; 3.3 kohm, drops the pair's bases to vcc - 0.4 V at mid range
xra top a gnd rppd w=1u l=22u b=0 ; 5.7 kohm, a - b spans 75 mV each way
xrb top b gnd rppd w=1u l=22u b=0 ; matched

* control pair
* self-heating is off here, because its thermal node stalled the operating point
xqa ctlp a ea gnd npn13G2 Nx=1 selft=0 ; 50 uA a side
xqb ctln b eb gnd npn13G2 Nx=1 selft=0 ; matched
xrea ea tgc gnd rppd w=1u l=7.5u b=0 ; 2 kohm degeneration, linear over 65 mV
xreb eb tgc gnd rppd w=1u l=7.5u b=0 ; matched
xrcp vcc ctlp gnd rppd w=1u l=27.1u b=0 ; 7 kohm, quad bases at vcc - 0.35 V, 90 mV each way
xrcn vcc ctln gnd rppd w=1u l=27.1u b=0 ; matched
xcbp ctlp vcc cap_cmim w=80u l=80u ; 9.6 pF, 1.1 kohm at 15 MHz, where the quad's base currents carry its third harmonic
xcbn ctln vcc cap_cmim w=80u l=80u ; matched

* wire load estimates
cwctlp ctlp gnd 20f
cwctln ctln gnd 20f
.ends gain_control
