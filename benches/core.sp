vga_core alone, gain and bandwidth at maximum gain

* supply
vcc vcc 0 {vdd}

* 200 ohm differential source at vcc - 1.3 V
vcm cm 0 {vdd-1.3}
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac -0.5
rsp sp inp 100
rsn sn inn 100

* bias mirror, fed with the PTAT reference's 150 uA copy
iref vcc mirror 150u
xmn_mirror mirror mirror 0 0 sg13_hv_nmos w=45u l=1u ng=6

* tail, replica and fixed-reference sinks as the bias block draws them
xmn_tail tail mirror 0 0 sg13_hv_nmos w=960u l=1u ng=128
xmn_rep rep mirror 0 0 sg13_hv_nmos w=23u l=1u ng=3
xmn_fix ifix mirror 0 0 sg13_hv_nmos w=30.6u l=1u ng=4

* subtractor: reference, fixed sources and loop sources
* The steering gates sit at the reference, so the loop part splits evenly, close to
* the share that the dc loop settles at.
xrfd vcc sfd 0 rppd w=2u l=27.1u b=0
xmfd vgfix vgfix sfd vcc sg13_hv_pmos w=40u l=1u ng=2
xrx vgfix ifix 0 rppd w=2u l=23.2u b=0
xrfp vcc sfp 0 rppd w=10u l=12.1u b=0
xmfp nap vgfix sfp vcc sg13_hv_pmos w=440u l=1u ng=22
xrfn vcc sfn 0 rppd w=10u l=12.1u b=0
xmfn nan vgfix sfn vcc sg13_hv_pmos w=440u l=1u ng=22
xrlp vcc slp 0 rppd w=4u l=15.3u b=0
xmlp loopp vgfix slp vcc sg13_hv_pmos w=140u l=1u ng=7
xmap nap ifix loopp vcc sg13_hv_pmos w=80u l=0.5u ng=8
xmbp 0 ifix loopp vcc sg13_hv_pmos w=80u l=0.5u ng=8
xrln vcc sln 0 rppd w=4u l=15.3u b=0
xmln loopn vgfix sln vcc sg13_hv_pmos w=140u l=1u ng=7
xman nan ifix loopn vcc sg13_hv_pmos w=80u l=0.5u ng=8
xmbn 0 ifix loopn vcc sg13_hv_pmos w=80u l=0.5u ng=8

* quad bases: the gain control's loads and bypass capacitors, and its pair's
* currents at maximum gain (46 uA and 65 uA in the whole circuit at the typical corner)
xrcp vcc ctlp 0 rppd w=1u l=27.1u b=0
xrcn vcc ctln 0 rppd w=1u l=27.1u b=0
xcbp ctlp vcc cap_cmim w=40u l=40u
xcbn ctln vcc cap_cmim w=40u l=40u
xmn_ctlp ctlp mirror 0 0 sg13_hv_nmos w=13.5u l=1u ng=2
xmn_ctln ctln mirror 0 0 sg13_hv_nmos w=19.5u l=1u ng=3

* comparator and output loads
cloadp outp 0 1p
cloadn outn 0 1p

xdut inp inn outp outn ctlp ctln nap nan rep tail vcc 0 vga_core

.control
save outp outn ctlp ctln nap
ac dec 40 1e5 2e9
let gdb = db(v(outp) - v(outn))
meas ac gain_db find gdb at=5e6
let g3 = gain_db - 3
meas ac bw when gdb=g3 fall=1
let bw_mhz = bw / 1e6
echo "bw_mhz = $&bw_mhz"
.endc
.end
