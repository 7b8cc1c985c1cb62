.subckt trim_dac t6 t5 t4 t3 t2 t1 t0 tb6 tb5 tb4 tb3 tb2 tb1 tb0 calh nap nan idac vcc gnd

* Each source is one PMOS of n unit fingers (1 um by 2 um) over one rhigh of n unit widths.
* The kit's mismatch scales both with area, so a source has the spread of n separate units.
* A resistor's width is n times the unit's effective 0.46 um plus the kit's 0.04 um, so that
* the ratios stay binary.

* reference diode, eight units
xrref vcc sref gnd rhigh w=3.72u l=74u b=0 ; 0.3 V of degeneration at one lsb a unit
xmref idac idac sref vcc sg13_hv_pmos w=8u l=2u ng=8 ; unit fingers, small gate for a fast wake
cw_idac idac gnd 20f ; wire load estimate

* bit 6, 64 units
xr6 vcc s6 gnd rhigh w=29.48u l=74u b=0 ; 64 unit widths
xm6 bit6 idac s6 vcc sg13_hv_pmos w=64u l=2u ng=64 ; 64 unit fingers
xmp_nap6 nap tb6 bit6 vcc sg13_hv_pmos w=16u l=0.45u ng=1 ; about 60 mV at 88 uA
xmp_nan6 nan t6 bit6 vcc sg13_hv_pmos w=16u l=0.45u ng=1 ; about 60 mV at 88 uA
cw_bit6 bit6 gnd 10f ; wire load estimate

* bit 5, 32 units
xr5 vcc s5 gnd rhigh w=14.76u l=74u b=0 ; 32 unit widths
xm5 bit5 idac s5 vcc sg13_hv_pmos w=32u l=2u ng=32 ; 32 unit fingers
xmp_nap5 nap tb5 bit5 vcc sg13_hv_pmos w=8u l=0.45u ng=1 ; small drop at 44 uA
xmp_nan5 nan t5 bit5 vcc sg13_hv_pmos w=8u l=0.45u ng=1 ; small drop at 44 uA
cw_bit5 bit5 gnd 10f ; wire load estimate

* bit 4, 16 units
xr4 vcc s4 gnd rhigh w=7.4u l=74u b=0 ; 16 unit widths
xm4 bit4 idac s4 vcc sg13_hv_pmos w=16u l=2u ng=16 ; 16 unit fingers
xmp_nap4 nap tb4 bit4 vcc sg13_hv_pmos w=4u l=0.45u ng=1 ; small drop at 22 uA
xmp_nan4 nan t4 bit4 vcc sg13_hv_pmos w=4u l=0.45u ng=1 ; small drop at 22 uA
cw_bit4 bit4 gnd 10f ; wire load estimate

* bit 3, 8 units
xr3 vcc s3 gnd rhigh w=3.72u l=74u b=0 ; 8 unit widths
xm3 bit3 idac s3 vcc sg13_hv_pmos w=8u l=2u ng=8 ; 8 unit fingers
xmp_nap3 nap tb3 bit3 vcc sg13_hv_pmos w=2u l=0.45u ng=1 ; small drop at 11 uA
xmp_nan3 nan t3 bit3 vcc sg13_hv_pmos w=2u l=0.45u ng=1 ; small drop at 11 uA

* bit 2, 4 units
xr2 vcc s2 gnd rhigh w=1.88u l=74u b=0 ; 4 unit widths
xm2 bit2 idac s2 vcc sg13_hv_pmos w=4u l=2u ng=4 ; 4 unit fingers
xmp_nap2 nap tb2 bit2 vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; tiny drop
xmp_nan2 nan t2 bit2 vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; tiny drop

* bit 1, 2 units
xr1 vcc s1 gnd rhigh w=0.96u l=74u b=0 ; 2 unit widths
xm1 bit1 idac s1 vcc sg13_hv_pmos w=2u l=2u ng=2 ; 2 unit fingers
xmp_nap1 nap tb1 bit1 vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; tiny drop
xmp_nan1 nan t1 bit1 vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; tiny drop

* bit 0, one unit
xr0 vcc s0 gnd rhigh w=0.5u l=74u b=0 ; 0.3 V of degeneration at one lsb
xm0 bit0 idac s0 vcc sg13_hv_pmos w=1u l=2u ng=1 ; one unit finger, 270 Mohm output
xmp_nap0 nap tb0 bit0 vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; tiny drop
xmp_nan0 nan t0 bit0 vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; tiny drop

* half lsb, into nan during calibration: a code step moves one unit from nan to nap, so
* one unit on nan alone shifts the output by half a step
xrhalf vcc shalf gnd rhigh w=0.5u l=74u b=0 ; one unit
xmhalf half idac shalf vcc sg13_hv_pmos w=1u l=2u ng=1 ; one unit finger
xmp_half_nan nan calh_b half vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; tiny drop
xmp_half_gnd gnd calh half vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; tiny drop
xmn_calh calh_b calh gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ; logic
xmp_calh calh_b calh vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 ; logic

cw_nap nap gnd 20f ; wire load estimate
cw_nan nan gnd 20f ; wire load estimate
.ends trim_dac
