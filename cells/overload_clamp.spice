.subckt overload_clamp nap nan rep iclref iclamp enable vcc gnd

* reference level, one source-gate drop under rep
xmref iclref iclref rep vcc sg13_hv_pmos w=100u l=1u ng=10 ; 20 uA in weak inversion, large for low offset against the sense devices

* sense, a tenth of the reference density
* The sense current is 2 uA with nap at rep, small enough that its source conductance
* takes under 0.03 dB from the gain. It passes the 5 uA threshold once nap is about
* 35 mV above rep and grows tenfold for each further 80 mV.
xmsp gp iclref nap vcc sg13_hv_pmos w=10u l=1u ng=1 ; a tenth of the reference density
xmsn gn iclref nan vcc sg13_hv_pmos w=10u l=1u ng=1 ; matched

* thresholds
xmkd iclamp iclamp gnd gnd sg13_hv_nmos w=4u l=2u ng=1 ; diode for the 10 uA from the bias
xmkp gp iclamp gnd gnd sg13_hv_nmos w=2u l=2u ng=1 ; 5 uA, 2.5 times the sense current at rest
xmkn gn iclamp gnd gnd sg13_hv_nmos w=2u l=2u ng=1 ; matched

* clamps, mirroring what the sense current has above the threshold
xmdp gp gp gnd gnd sg13_hv_nmos w=1u l=1u ng=1 ; diode keeps gp low-impedance, so the clamp loop has one slow pole at nap
xmdn gn gn gnd gnd sg13_hv_nmos w=1u l=1u ng=1 ; matched
xmcp nap gp gnd gnd sg13_hv_nmos w=40u l=0.5u ng=4 ; about 80 times the diode, so it can take the whole subtractor current while the pair cannot conduct
xmcn nan gn gnd gnd sg13_hv_nmos w=40u l=0.5u ng=4 ; matched

* power-down
* enable follows the reference, so the clamp still holds nap while the tail stops on entry
xmio off enable gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 ; inverter, no static current
xmip off enable vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; inverter, no static current
xmop gp off gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ; holds the clamp off
xmor iclref enable vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ; holds the sense devices off, so no node floats
xmon gn off gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ; holds the clamp off
.ends overload_clamp
