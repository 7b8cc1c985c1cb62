.subckt trim_unit drain gate vcc gnd
xr vcc source gnd rhigh w=0.5u l=74u b=0 ; 0.3 V of degeneration at one lsb
xm drain gate source vcc sg13_hv_pmos w=1u l=2u ng=1 ; small gate for a fast wake, 270 Mohm output
.ends trim_unit

.subckt trim_dac t6 t5 t4 t3 t2 t1 t0 tb6 tb5 tb4 tb3 tb2 tb1 tb0 calh nap nan idac vcc gnd

* reference diode
xref1 idac idac vcc gnd trim_unit ; reference unit 1 of 8
xref2 idac idac vcc gnd trim_unit ; reference unit 2 of 8
xref3 idac idac vcc gnd trim_unit ; reference unit 3 of 8
xref4 idac idac vcc gnd trim_unit ; reference unit 4 of 8
xref5 idac idac vcc gnd trim_unit ; reference unit 5 of 8
xref6 idac idac vcc gnd trim_unit ; reference unit 6 of 8
xref7 idac idac vcc gnd trim_unit ; reference unit 7 of 8
xref8 idac idac vcc gnd trim_unit ; reference unit 8 of 8
cw_idac idac gnd 20f ; wire load estimate

* bit 6
xu6_1 bit6 idac vcc gnd trim_unit ; unit 1 of 64
xu6_2 bit6 idac vcc gnd trim_unit ; unit 2 of 64
xu6_3 bit6 idac vcc gnd trim_unit ; unit 3 of 64
xu6_4 bit6 idac vcc gnd trim_unit ; unit 4 of 64
xu6_5 bit6 idac vcc gnd trim_unit ; unit 5 of 64
xu6_6 bit6 idac vcc gnd trim_unit ; unit 6 of 64
xu6_7 bit6 idac vcc gnd trim_unit ; unit 7 of 64
xu6_8 bit6 idac vcc gnd trim_unit ; unit 8 of 64
xu6_9 bit6 idac vcc gnd trim_unit ; unit 9 of 64
xu6_10 bit6 idac vcc gnd trim_unit ; unit 10 of 64
xu6_11 bit6 idac vcc gnd trim_unit ; unit 11 of 64
xu6_12 bit6 idac vcc gnd trim_unit ; unit 12 of 64
xu6_13 bit6 idac vcc gnd trim_unit ; unit 13 of 64
xu6_14 bit6 idac vcc gnd trim_unit ; unit 14 of 64
xu6_15 bit6 idac vcc gnd trim_unit ; unit 15 of 64
xu6_16 bit6 idac vcc gnd trim_unit ; unit 16 of 64
xu6_17 bit6 idac vcc gnd trim_unit ; unit 17 of 64
xu6_18 bit6 idac vcc gnd trim_unit ; unit 18 of 64
xu6_19 bit6 idac vcc gnd trim_unit ; unit 19 of 64
xu6_20 bit6 idac vcc gnd trim_unit ; unit 20 of 64
xu6_21 bit6 idac vcc gnd trim_unit ; unit 21 of 64
xu6_22 bit6 idac vcc gnd trim_unit ; unit 22 of 64
xu6_23 bit6 idac vcc gnd trim_unit ; unit 23 of 64
xu6_24 bit6 idac vcc gnd trim_unit ; unit 24 of 64
xu6_25 bit6 idac vcc gnd trim_unit ; unit 25 of 64
xu6_26 bit6 idac vcc gnd trim_unit ; unit 26 of 64
xu6_27 bit6 idac vcc gnd trim_unit ; unit 27 of 64
xu6_28 bit6 idac vcc gnd trim_unit ; unit 28 of 64
xu6_29 bit6 idac vcc gnd trim_unit ; unit 29 of 64
xu6_30 bit6 idac vcc gnd trim_unit ; unit 30 of 64
xu6_31 bit6 idac vcc gnd trim_unit ; unit 31 of 64
xu6_32 bit6 idac vcc gnd trim_unit ; unit 32 of 64
xu6_33 bit6 idac vcc gnd trim_unit ; unit 33 of 64
xu6_34 bit6 idac vcc gnd trim_unit ; unit 34 of 64
xu6_35 bit6 idac vcc gnd trim_unit ; unit 35 of 64
xu6_36 bit6 idac vcc gnd trim_unit ; unit 36 of 64
xu6_37 bit6 idac vcc gnd trim_unit ; unit 37 of 64
xu6_38 bit6 idac vcc gnd trim_unit ; unit 38 of 64
xu6_39 bit6 idac vcc gnd trim_unit ; unit 39 of 64
xu6_40 bit6 idac vcc gnd trim_unit ; unit 40 of 64
xu6_41 bit6 idac vcc gnd trim_unit ; unit 41 of 64
xu6_42 bit6 idac vcc gnd trim_unit ; unit 42 of 64
xu6_43 bit6 idac vcc gnd trim_unit ; unit 43 of 64
xu6_44 bit6 idac vcc gnd trim_unit ; unit 44 of 64
xu6_45 bit6 idac vcc gnd trim_unit ; unit 45 of 64
xu6_46 bit6 idac vcc gnd trim_unit ; unit 46 of 64
xu6_47 bit6 idac vcc gnd trim_unit ; unit 47 of 64
xu6_48 bit6 idac vcc gnd trim_unit ; unit 48 of 64
xu6_49 bit6 idac vcc gnd trim_unit ; unit 49 of 64
xu6_50 bit6 idac vcc gnd trim_unit ; unit 50 of 64
xu6_51 bit6 idac vcc gnd trim_unit ; unit 51 of 64
xu6_52 bit6 idac vcc gnd trim_unit ; unit 52 of 64
xu6_53 bit6 idac vcc gnd trim_unit ; unit 53 of 64
xu6_54 bit6 idac vcc gnd trim_unit ; unit 54 of 64
xu6_55 bit6 idac vcc gnd trim_unit ; unit 55 of 64
xu6_56 bit6 idac vcc gnd trim_unit ; unit 56 of 64
xu6_57 bit6 idac vcc gnd trim_unit ; unit 57 of 64
xu6_58 bit6 idac vcc gnd trim_unit ; unit 58 of 64
xu6_59 bit6 idac vcc gnd trim_unit ; unit 59 of 64
xu6_60 bit6 idac vcc gnd trim_unit ; unit 60 of 64
xu6_61 bit6 idac vcc gnd trim_unit ; unit 61 of 64
xu6_62 bit6 idac vcc gnd trim_unit ; unit 62 of 64
xu6_63 bit6 idac vcc gnd trim_unit ; unit 63 of 64
xu6_64 bit6 idac vcc gnd trim_unit ; unit 64 of 64
xmp_nap6 nap tb6 bit6 vcc sg13_hv_pmos w=16u l=0.45u ng=1 ; about 60 mV at 88 uA
xmp_nan6 nan t6 bit6 vcc sg13_hv_pmos w=16u l=0.45u ng=1 ; about 60 mV at 88 uA
cw_bit6 bit6 gnd 10f ; wire load estimate

* bit 5
xu5_1 bit5 idac vcc gnd trim_unit ; unit 1 of 32
xu5_2 bit5 idac vcc gnd trim_unit ; unit 2 of 32
xu5_3 bit5 idac vcc gnd trim_unit ; unit 3 of 32
xu5_4 bit5 idac vcc gnd trim_unit ; unit 4 of 32
xu5_5 bit5 idac vcc gnd trim_unit ; unit 5 of 32
xu5_6 bit5 idac vcc gnd trim_unit ; unit 6 of 32
xu5_7 bit5 idac vcc gnd trim_unit ; unit 7 of 32
xu5_8 bit5 idac vcc gnd trim_unit ; unit 8 of 32
xu5_9 bit5 idac vcc gnd trim_unit ; unit 9 of 32
xu5_10 bit5 idac vcc gnd trim_unit ; unit 10 of 32
xu5_11 bit5 idac vcc gnd trim_unit ; unit 11 of 32
xu5_12 bit5 idac vcc gnd trim_unit ; unit 12 of 32
xu5_13 bit5 idac vcc gnd trim_unit ; unit 13 of 32
xu5_14 bit5 idac vcc gnd trim_unit ; unit 14 of 32
xu5_15 bit5 idac vcc gnd trim_unit ; unit 15 of 32
xu5_16 bit5 idac vcc gnd trim_unit ; unit 16 of 32
xu5_17 bit5 idac vcc gnd trim_unit ; unit 17 of 32
xu5_18 bit5 idac vcc gnd trim_unit ; unit 18 of 32
xu5_19 bit5 idac vcc gnd trim_unit ; unit 19 of 32
xu5_20 bit5 idac vcc gnd trim_unit ; unit 20 of 32
xu5_21 bit5 idac vcc gnd trim_unit ; unit 21 of 32
xu5_22 bit5 idac vcc gnd trim_unit ; unit 22 of 32
xu5_23 bit5 idac vcc gnd trim_unit ; unit 23 of 32
xu5_24 bit5 idac vcc gnd trim_unit ; unit 24 of 32
xu5_25 bit5 idac vcc gnd trim_unit ; unit 25 of 32
xu5_26 bit5 idac vcc gnd trim_unit ; unit 26 of 32
xu5_27 bit5 idac vcc gnd trim_unit ; unit 27 of 32
xu5_28 bit5 idac vcc gnd trim_unit ; unit 28 of 32
xu5_29 bit5 idac vcc gnd trim_unit ; unit 29 of 32
xu5_30 bit5 idac vcc gnd trim_unit ; unit 30 of 32
xu5_31 bit5 idac vcc gnd trim_unit ; unit 31 of 32
xu5_32 bit5 idac vcc gnd trim_unit ; unit 32 of 32
xmp_nap5 nap tb5 bit5 vcc sg13_hv_pmos w=8u l=0.45u ng=1 ; small drop at 44 uA
xmp_nan5 nan t5 bit5 vcc sg13_hv_pmos w=8u l=0.45u ng=1 ; small drop at 44 uA
cw_bit5 bit5 gnd 10f ; wire load estimate

* bit 4
xu4_1 bit4 idac vcc gnd trim_unit ; unit 1 of 16
xu4_2 bit4 idac vcc gnd trim_unit ; unit 2 of 16
xu4_3 bit4 idac vcc gnd trim_unit ; unit 3 of 16
xu4_4 bit4 idac vcc gnd trim_unit ; unit 4 of 16
xu4_5 bit4 idac vcc gnd trim_unit ; unit 5 of 16
xu4_6 bit4 idac vcc gnd trim_unit ; unit 6 of 16
xu4_7 bit4 idac vcc gnd trim_unit ; unit 7 of 16
xu4_8 bit4 idac vcc gnd trim_unit ; unit 8 of 16
xu4_9 bit4 idac vcc gnd trim_unit ; unit 9 of 16
xu4_10 bit4 idac vcc gnd trim_unit ; unit 10 of 16
xu4_11 bit4 idac vcc gnd trim_unit ; unit 11 of 16
xu4_12 bit4 idac vcc gnd trim_unit ; unit 12 of 16
xu4_13 bit4 idac vcc gnd trim_unit ; unit 13 of 16
xu4_14 bit4 idac vcc gnd trim_unit ; unit 14 of 16
xu4_15 bit4 idac vcc gnd trim_unit ; unit 15 of 16
xu4_16 bit4 idac vcc gnd trim_unit ; unit 16 of 16
xmp_nap4 nap tb4 bit4 vcc sg13_hv_pmos w=4u l=0.45u ng=1 ; small drop at 22 uA
xmp_nan4 nan t4 bit4 vcc sg13_hv_pmos w=4u l=0.45u ng=1 ; small drop at 22 uA
cw_bit4 bit4 gnd 10f ; wire load estimate

* bit 3
xu3_1 bit3 idac vcc gnd trim_unit ; unit 1 of 8
xu3_2 bit3 idac vcc gnd trim_unit ; unit 2 of 8
xu3_3 bit3 idac vcc gnd trim_unit ; unit 3 of 8
xu3_4 bit3 idac vcc gnd trim_unit ; unit 4 of 8
xu3_5 bit3 idac vcc gnd trim_unit ; unit 5 of 8
xu3_6 bit3 idac vcc gnd trim_unit ; unit 6 of 8
xu3_7 bit3 idac vcc gnd trim_unit ; unit 7 of 8
xu3_8 bit3 idac vcc gnd trim_unit ; unit 8 of 8
xmp_nap3 nap tb3 bit3 vcc sg13_hv_pmos w=2u l=0.45u ng=1 ; small drop at 11 uA
xmp_nan3 nan t3 bit3 vcc sg13_hv_pmos w=2u l=0.45u ng=1 ; small drop at 11 uA

* bit 2
xu2_1 bit2 idac vcc gnd trim_unit ; unit 1 of 4
xu2_2 bit2 idac vcc gnd trim_unit ; unit 2 of 4
xu2_3 bit2 idac vcc gnd trim_unit ; unit 3 of 4
xu2_4 bit2 idac vcc gnd trim_unit ; unit 4 of 4
xmp_nap2 nap tb2 bit2 vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; tiny drop
xmp_nan2 nan t2 bit2 vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; tiny drop

* bit 1
xu1_1 bit1 idac vcc gnd trim_unit ; unit 1 of 2
xu1_2 bit1 idac vcc gnd trim_unit ; unit 2 of 2
xmp_nap1 nap tb1 bit1 vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; tiny drop
xmp_nan1 nan t1 bit1 vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; tiny drop

* bit 0
xu0_1 bit0 idac vcc gnd trim_unit ; unit 1 of 1
xmp_nap0 nap tb0 bit0 vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; tiny drop
xmp_nan0 nan t0 bit0 vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; tiny drop

* half lsb, into nan during calibration: a code step moves one unit from nan to nap, so
* one unit on nan alone shifts the output by half a step
xhalf half idac vcc gnd trim_unit ; half lsb at the output
xmp_half_nan nan calh_b half vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; tiny drop
xmp_half_gnd gnd calh half vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; tiny drop
xmn_calh calh_b calh gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ; logic
xmp_calh calh_b calh vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 ; logic

cw_nap nap gnd 20f ; wire load estimate
cw_nan nan gnd 20f ; wire load estimate
.ends trim_dac
