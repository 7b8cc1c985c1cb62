.subckt loop_amp nap nan rep gate ibias pdh vcc gnd

* bias
xmpb ibias ibias vcc vcc sg13_hv_pmos w=4u l=2u ; diode for the 10 uA reference
xmpc nb ibias vcc vcc sg13_hv_pmos w=4u l=2u ; copies it to the nmos side
xmnb nb nb gnd gnd sg13_hv_nmos w=2u l=2u ; nmos diode, 10 uA
xmnt st nb gnd gnd sg13_hv_nmos w=2u l=2u ; first-stage tail, 10 uA
xmns gate nb gnd gnd sg13_hv_nmos w=10u l=2u ; second-stage sink, 50 uA

* first stage
xm1a o1 nap st gnd sg13_hv_nmos w=5u l=1u ; half of the sense side, gates on nap and nan average them
xm1b o1 nan st gnd sg13_hv_nmos w=5u l=1u ; other half
xm2 dl rep st gnd sg13_hv_nmos w=10u l=1u ; replica side, as wide as the two halves
xmla dl dl vcc vcc sg13_hv_pmos w=2u l=1u ; mirror load, 5 uA
xmlb o1 dl vcc vcc sg13_hv_pmos w=2u l=1u ; matched

* second stage
xm3 gate o1 vcc vcc sg13_hv_pmos w=20u l=1u ; ten times the load density, so no systematic offset at 50 uA
xcc o1 gc cap_cmim w=11.5u l=11.5u ; 0.2 pF miller capacitor, loop crossing near 3 MHz
xrz gc gate gnd rppd w=1u l=12u b=0 ; nulling resistor, 3 kohm, moves the zero into the left half plane

* power-down
xmip pdl pdh vcc vcc sg13_hv_pmos w=1u l=0.5u ; inverter, no static current
xmin pdl pdh gnd gnd sg13_hv_nmos w=0.5u l=0.5u ; inverter
xmhg gate pdl vcc vcc sg13_hv_pmos w=4u l=0.5u ; holds gate at vcc, so the loop part is off
xmho o1 pdl vcc vcc sg13_hv_pmos w=2u l=0.5u ; resets the miller capacitor with both plates at vcc
xmhs gc pdl vcc vcc sg13_hv_pmos w=1u l=0.5u ; and its resistor end

* wire load estimates
cwo1 o1 gnd 10f
.ends loop_amp
