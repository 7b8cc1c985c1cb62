.subckt bias pdh pdhb tail rep ifix iamp ictl idac icmp iclref iclamp ctlen vcc gnd

* ptat core
xmp_core_a ptat_n ptat_p vcc vcc sg13_hv_pmos w=2u l=1u ng=1 ; small gate area for a fast start
xmp_core_b ptat_p ptat_p vcc vcc sg13_hv_pmos w=2u l=1u ng=1 ; matches core_a
xmn_core_a ptat_n ptat_n gnd gnd sg13_hv_nmos w=20u l=2u ng=1 ; wide for weak inversion at 5 uA
xmn_core_b1 ptat_p ptat_n ptat_r gnd sg13_hv_nmos w=20u l=2u ng=1 ; eight units for ln(8)
xmn_core_b2 ptat_p ptat_n ptat_r gnd sg13_hv_nmos w=20u l=2u ng=1 ; eight units for ln(8)
xmn_core_b3 ptat_p ptat_n ptat_r gnd sg13_hv_nmos w=20u l=2u ng=1 ; eight units for ln(8)
xmn_core_b4 ptat_p ptat_n ptat_r gnd sg13_hv_nmos w=20u l=2u ng=1 ; eight units for ln(8)
xmn_core_b5 ptat_p ptat_n ptat_r gnd sg13_hv_nmos w=20u l=2u ng=1 ; eight units for ln(8)
xmn_core_b6 ptat_p ptat_n ptat_r gnd sg13_hv_nmos w=20u l=2u ng=1 ; eight units for ln(8)
xmn_core_b7 ptat_p ptat_n ptat_r gnd sg13_hv_nmos w=20u l=2u ng=1 ; eight units for ln(8)
xmn_core_b8 ptat_p ptat_n ptat_r gnd sg13_hv_nmos w=20u l=2u ng=1 ; eight units for ln(8)
xr_core ptat_r gnd gnd rppd w=1u l=69.5u b=0 ; sets the ptat current, same type as the loads
cw_ptat_p ptat_p gnd 10f ; wire load estimate
cw_ptat_n ptat_n gnd 10f ; wire load estimate

* start-up
xmp_kick kick ref_off vcc vcc sg13_hv_pmos w=0.5u l=60u ng=1 ; weak pull-up, well below the core current
xmn_kick_sense kick ptat_n gnd gnd sg13_hv_nmos w=20u l=2u ng=1 ; core unit, outruns the pull-up
xmn_kick ptat_p kick ptat_n gnd sg13_hv_nmos w=2u l=0.45u ng=1 ; injects until the core runs
xmn_kick_off kick ref_off gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 ; holds the injector off
cw_kick kick gnd 5f ; wire load estimate

* copies of the core current
xmp_mirror mirror ptat_p vcc vcc sg13_hv_pmos w=60u l=1u ng=30 ; thirty core units for 150 uA
xmp_cascode cascode ptat_p vcc vcc sg13_hv_pmos w=4u l=1u ng=2 ; two core units for 10 uA
xmp_clamp iclamp ptat_p vcc vcc sg13_hv_pmos w=4u l=1u ng=2 ; two core units, 10 uA for the clamp thresholds

* nmos mirror
xmn_mirror mirror mirror gnd gnd sg13_hv_nmos w=45u l=1u ng=6 ; six 25 uA fingers
xr_tail_gate mirror tail_gate gnd rppd w=0.5u l=19.3u b=0 ; 10 kohm with the 5 pF gate, a 50 ns ramp
xmn_tail tail tail_gate gnd gnd sg13_hv_nmos w=960u l=1u ng=128 ; 128 fingers for 3.2 mA
cw_tail tail gnd 50f ; wire load estimate
xmn_fix fix_d mirror gnd gnd sg13_hv_nmos w=30.6u l=1u ng=4 ; four fingers for 100 uA
xmn_rep rep mirror gnd gnd sg13_hv_nmos w=38.5u l=1u ng=7 ; 128 uA, with the clamp reference's 20 uA the replica carries 148 uA, a quarter of the quad half
xmn_clref iclref mirror gnd gnd sg13_hv_nmos w=6u l=1u ng=1 ; 20 uA, clamp reference level under rep
xmn_amp amp_d mirror gnd gnd sg13_hv_nmos w=2.9u l=1u ng=1 ; 10 uA
xmn_ctl ictl mirror gnd gnd sg13_hv_nmos w=6u l=1u ng=1 ; 20 uA, uncascoded so it starts with the reference
xmn_dac dac_d mirror gnd gnd sg13_hv_nmos w=3.2u l=1u ng=1 ; 11 uA
xmn_cmp cmp_d mirror gnd gnd sg13_hv_nmos w=2.9u l=1u ng=1 ; 10 uA
cw_mirror mirror gnd 20f ; wire load estimate

* cascodes
xmn_cascode_top cascode cascode cascode_low gnd sg13_hv_nmos w=12u l=1u ng=1 ; quarter density puts the mirror drains near 0.75 V
xmn_cascode_low cascode_low cascode_low gnd gnd sg13_hv_nmos w=3u l=1u ng=1 ; mirror density
xmn_fix_c ifix cascode fix_d gnd sg13_hv_nmos w=30.6u l=1u ng=4 ; mirror density
xmn_amp_c iamp cascode amp_d gnd sg13_hv_nmos w=2.9u l=1u ng=1 ; mirror density
xmn_dac_c idac cascode dac_d gnd sg13_hv_nmos w=3.2u l=1u ng=1 ; mirror density
xmn_cmp_c icmp cascode cmp_d gnd sg13_hv_nmos w=2.9u l=1u ng=1 ; mirror density
cw_cascode cascode gnd 10f ; wire load estimate

* power-down switches
* On wake the reference, ictl, rep, the clamp currents and the gain control start at
* once. The tail waits until a copy of the reference current has charged a capacitor,
* so it cannot start before the reference and the quad bases have. The subtractor and
* trim sources wait for a second capacitor, which charges only once the tail is on.
* On entry ifix and idac stop at once, the tail about 10 ns later, and the reference and
* gain control only when the tail is off. A pd pulse long enough to stop the tail
* restarts the whole order, and a shorter one leaves the tail and the quad bases running.
xmp_core_off ptat_p ref_on vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; small, no current path
xmn_core_off ptat_n ref_off gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ; small, no current path
xmn_mirror_off mirror ref_off gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 ; discharges the tail gate
xmn_cascode_off cascode out_off gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ; overrides 10 uA
xmp_fix_off ifix out_on vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 ; stops the subtractor sources within a nanosecond
xmp_dac_off idac out_on vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 ; stops the trim dac within a nanosecond

* tail delay, charged by the reference
xmp_charge delay ptat_p vcc vcc sg13_hv_pmos w=2u l=1u ng=1 ; one core unit, 5 uA
xc_delay delay gnd cap_cmim w=15u l=15u ; 0.34 pF, about 100 ns to mid-rail at the full reference current
xmn_reset delay pdh gnd gnd sg13_hv_nmos w=0.5u l=4u ng=1 ; weak, so the tail stops about 10 ns after pd, once the sources are off
xmn_late late delay gnd gnd sg13_hv_nmos w=0.5u l=1u ng=1 ; slow input, little crowbar current
xmp_late late delay vcc vcc sg13_hv_pmos w=1u l=1u ng=1 ; slow input, little crowbar current
xmn_tail_off tail_gate late gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 ; holds the tail off until the quad bases have left vcc

* source delay, charged only once the tail is on
xmp_charge2 delay2 ptat_p vcc vcc sg13_hv_pmos w=2u l=1u ng=1 ; one core unit, 5 uA
xc_delay2 delay2 gnd cap_cmim w=15u l=15u ; 0.34 pF, about 100 ns more
xmn_reset2 delay2 late gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 ; held empty while the tail is off
xmn_reset3 delay2 pdh gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 ; emptied by pd at once
xmn_later later delay2 gnd gnd sg13_hv_nmos w=0.5u l=1u ng=1 ; slow input, little crowbar current
xmp_later later delay2 vcc vcc sg13_hv_pmos w=1u l=1u ng=1 ; slow input, little crowbar current

* output enable, nor of pdh and later
xmp_on_a on_mid pdh vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 ; series pair
xmp_on_b out_on later on_mid vcc sg13_hv_pmos w=4u l=0.45u ng=1 ; series pair
xmn_on_a out_on pdh gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ; logic
xmn_on_b out_on later gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ; logic
xmn_out_off out_off out_on gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ; logic
xmp_out_off out_off out_on vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 ; logic

* tail stopped, sensed on its gate
xmn_sense tail_off tail_gate gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 ; trips once the tail gate passes about 0.5 V
xmp_sense tail_off gnd vcc vcc sg13_hv_pmos w=0.5u l=8u ng=1 ; weak pull-up, a few uA only while the tail runs

* reference and gain-control enable, nand of pdh, late and the stopped tail
* The reference feeds ictl, so it must outlast the tail on entry, or the quad bases
* would return to vcc while the pair still conducts.
xmn_ref_a ref_mid pdh gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 ; series stack
xmn_ref_b ref_mid2 late ref_mid gnd sg13_hv_nmos w=2u l=0.45u ng=1 ; series stack
xmn_ref_c ref_on tail_off ref_mid2 gnd sg13_hv_nmos w=2u l=0.45u ng=1 ; series stack
xmp_ref_a ref_on pdh vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 ; logic
xmp_ref_b ref_on late vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 ; logic
xmp_ref_c ref_on tail_off vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 ; logic
xmn_ref_off ref_off ref_on gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ; logic
xmp_ref_off ref_off ref_on vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 ; logic
xmn_ctlen ctlen ref_off gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ; drives the gain control's two ground switches and the clamp enable
xmp_ctlen ctlen ref_off vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 ; drives the gain control's two ground switches and the clamp enable
.ends bias
