.subckt subtractor nap nan gate ifix pd pdhb vcc gnd

* fixed part reference
xrfd vcc sfd gnd rppd w=2u l=27.1u b=0 ; 3.5 kohm, 0.35 V at 100 uA like the outputs
xmfd vgfix vgfix sfd vcc sg13_hv_pmos w=40u l=1u ng=2 ; two 20u/1u units, 0.3 V overdrive at 100 uA
xrx vgfix ifix gnd rppd w=2u l=23.2u b=0 ; 3 kohm, puts the steering reference 0.3 V under vgfix

* fixed part, 0.44 of the tail share
xrfp vcc sfp gnd rppd w=14u l=27.1u b=0 ; 500 ohm, seven reference widths at its length, 0.35 V at 0.7 mA
xmfp nap vgfix sfp vcc sg13_hv_pmos w=280u l=1u ng=14 ; 14 units, 7 times the reference, leaves the quad enough for a full-scale input near 0 dB
xrfn vcc sfn gnd rppd w=14u l=27.1u b=0 ; matched
xmfn nan vgfix sfn vcc sg13_hv_pmos w=280u l=1u ng=14 ; matched

* loop part, at most 0.22 of the tail share
xrlp vcc slp gnd rppd w=4u l=15.3u b=0 ; 1 kohm, 0.35 V at 0.35 mA
xmlp sp vgfix slp vcc sg13_hv_pmos w=140u l=1u ng=7 ; 7 units, bounds the loop current at 0.35 mA
xmap nap gate sp vcc sg13_hv_pmos w=80u l=0.5u ng=8 ; wide and short so it steers within 0.2 V and keeps sp low
xmbp gnd ifix sp vcc sg13_hv_pmos w=80u l=0.5u ng=8 ; dump side at the reference
xrln vcc sln gnd rppd w=4u l=15.3u b=0 ; matched
xmln sn vgfix sln vcc sg13_hv_pmos w=140u l=1u ng=7 ; matched
xman nan gate sn vcc sg13_hv_pmos w=80u l=0.5u ng=8 ; matched
xmbn gnd ifix sn vcc sg13_hv_pmos w=80u l=0.5u ng=8 ; matched

* power-down
xmoff vgfix pdhb vcc vcc sg13_hv_pmos w=2u l=0.5u ; pulls every source off at once, before the tail stops
xmbleedp nap pd gnd gnd sg13_hv_nmos w=0.3u l=40u ; long channel, 0.1 to 0.5 uA from the 1.2 V rail
xmbleedn nan pd gnd gnd sg13_hv_nmos w=0.3u l=40u ; matched

* wire load estimates
cwvgfix vgfix gnd 50f
cwgate gate gnd 20f
.ends subtractor
