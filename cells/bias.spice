.subckt bias pdh pdhb tail rep ifix iamp ictl idac icmp vcc gnd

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

* nmos mirror
xmn_mirror mirror mirror gnd gnd sg13_hv_nmos w=45u l=1u ng=6 ; six 25 uA fingers
xr_tail_gate mirror tail_gate gnd rppd w=0.5u l=19.3u b=0 ; 10 kohm with the 5 pF gate, a 50 ns ramp
xmn_tail_off tail_gate late gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 ; holds the tail off until the quad bases have left vcc
xmn_tail tail tail_gate gnd gnd sg13_hv_nmos w=960u l=1u ng=128 ; 128 fingers for 3.2 mA
cw_tail tail gnd 50f ; wire load estimate
xmn_fix fix_d mirror gnd gnd sg13_hv_nmos w=30.6u l=1u ng=4 ; four fingers for 100 uA
xmn_rep rep_d mirror gnd gnd sg13_hv_nmos w=23u l=1u ng=3 ; three fingers for 75 uA
xmn_amp amp_d mirror gnd gnd sg13_hv_nmos w=2.9u l=1u ng=1 ; 10 uA
xmn_ctl ictl mirror gnd gnd sg13_hv_nmos w=6u l=1u ng=1 ; 20 uA, uncascoded so it starts and stops with the tail
xmn_dac dac_d mirror gnd gnd sg13_hv_nmos w=3.2u l=1u ng=1 ; 11 uA
xmn_cmp cmp_d mirror gnd gnd sg13_hv_nmos w=2.9u l=1u ng=1 ; 10 uA
cw_mirror mirror gnd 20f ; wire load estimate

* cascodes
xmn_cascode_top cascode cascode cascode_low gnd sg13_hv_nmos w=12u l=1u ng=1 ; quarter density puts the mirror drains near 0.75 V
xmn_cascode_low cascode_low cascode_low gnd gnd sg13_hv_nmos w=3u l=1u ng=1 ; mirror density
xmn_fix_c ifix cascode fix_d gnd sg13_hv_nmos w=30.6u l=1u ng=4 ; mirror density
xmn_rep_c rep cascode rep_d gnd sg13_hv_nmos w=23u l=1u ng=3 ; mirror density
xmn_amp_c iamp cascode amp_d gnd sg13_hv_nmos w=2.9u l=1u ng=1 ; mirror density
xmn_dac_c idac cascode dac_d gnd sg13_hv_nmos w=3.2u l=1u ng=1 ; mirror density
xmn_cmp_c icmp cascode cmp_d gnd sg13_hv_nmos w=2.9u l=1u ng=1 ; mirror density
cw_cascode cascode gnd 10f ; wire load estimate

* power-down switches
* On wake the reference and ictl start at once, the tail about 100 ns later and the
* other outputs about 100 ns after the tail. The quad bases have then left vcc before
* the pair conducts, so nap is not held near vcc while the pair's emitters fall. On
* entry to power-down ifix and idac stop at once and the tail about 100 ns later.
* ifix and idac are pulled to vcc when the outputs are off, so the pmos
* mirrors they feed are cut before the tail stops.
xmp_core_off ptat_p ref_on vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; small, no current path
xmn_core_off ptat_n ref_off gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ; small, no current path
xmn_mirror_off mirror ref_off gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 ; discharges the tail gate
xmn_cascode_off cascode out_off gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ; overrides 10 uA
xmp_fix_off ifix out_on vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 ; stops the subtractor sources within a nanosecond
xmp_dac_off idac out_on vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 ; stops the trim dac within a nanosecond

* tail delay
xmn_local pd_local pdhb gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ; drives the delay resistor
xmp_local pd_local pdhb vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 ; drives the delay resistor
xr_delay pd_local delay gnd rppd w=0.5u l=144u b=0 ; 75 kohm, 2 pF for about 100 ns
xc_delay delay gnd cap_cmim w=36.5u l=36.5u ; 2 pF
xmn_late_b late_b delay gnd gnd sg13_hv_nmos w=0.5u l=1u ng=1 ; slow input, little crowbar current
xmp_late_b late_b delay vcc vcc sg13_hv_pmos w=1u l=1u ng=1 ; slow input, little crowbar current
xmn_late late late_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ; logic
xmp_late late late_b vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 ; logic

* second delay, for the subtractor and trim sources after the tail
xr_delay2 late delay2 gnd rppd w=0.5u l=144u b=0 ; 75 kohm, 2 pF for about 100 ns more
xc_delay2 delay2 gnd cap_cmim w=36.5u l=36.5u ; 2 pF
xmn_later_b later_b delay2 gnd gnd sg13_hv_nmos w=0.5u l=1u ng=1 ; slow input, little crowbar current
xmp_later_b later_b delay2 vcc vcc sg13_hv_pmos w=1u l=1u ng=1 ; slow input, little crowbar current
xmn_later later later_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ; logic
xmp_later later later_b vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 ; logic

* output enable, nor of pdh and later
xmp_on_a on_mid pdh vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 ; series pair
xmp_on_b out_on later on_mid vcc sg13_hv_pmos w=4u l=0.45u ng=1 ; series pair
xmn_on_a out_on pdh gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ; logic
xmn_on_b out_on later gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ; logic
xmn_out_off out_off out_on gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ; logic
xmp_out_off out_off out_on vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 ; logic

* reference enable, nand of pdh and late
xmn_ref_a ref_mid pdh gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 ; series pair
xmn_ref_b ref_on late ref_mid gnd sg13_hv_nmos w=2u l=0.45u ng=1 ; series pair
xmp_ref_a ref_on pdh vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 ; logic
xmp_ref_b ref_on late vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 ; logic
xmn_ref_off ref_off ref_on gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ; logic
xmp_ref_off ref_off ref_on vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 ; logic
.ends bias
