.subckt vga_core inp inn outp outn ctlp ctln nap nan rep tail vcc gnd

* input pair
xq1p0 nap inp e1p gnd npn13G2 Nx=1 ; 8 repeated instances a side for 1.3 mV of vbe sigma, 200 uA each
xq1p1 nap inp e1p gnd npn13G2 Nx=1 ; repeated instance of the pair
xq1p2 nap inp e1p gnd npn13G2 Nx=1 ; repeated instance of the pair
xq1p3 nap inp e1p gnd npn13G2 Nx=1 ; repeated instance of the pair
xq1p4 nap inp e1p gnd npn13G2 Nx=1 ; repeated instance of the pair
xq1p5 nap inp e1p gnd npn13G2 Nx=1 ; repeated instance of the pair
xq1p6 nap inp e1p gnd npn13G2 Nx=1 ; repeated instance of the pair
xq1p7 nap inp e1p gnd npn13G2 Nx=1 ; repeated instance of the pair
xq1n0 nan inn e1n gnd npn13G2 Nx=1 ; 8 repeated instances a side for 1.3 mV of vbe sigma, 200 uA each
xq1n1 nan inn e1n gnd npn13G2 Nx=1 ; repeated instance of the pair
xq1n2 nan inn e1n gnd npn13G2 Nx=1 ; repeated instance of the pair
xq1n3 nan inn e1n gnd npn13G2 Nx=1 ; repeated instance of the pair
xq1n4 nan inn e1n gnd npn13G2 Nx=1 ; repeated instance of the pair
xq1n5 nan inn e1n gnd npn13G2 Nx=1 ; repeated instance of the pair
xq1n6 nan inn e1n gnd npn13G2 Nx=1 ; repeated instance of the pair
xq1n7 nan inn e1n gnd npn13G2 Nx=1 ; repeated instance of the pair
xrep e1p tail gnd rppd w=10u l=2.8u b=0 ; re of 80 ohm, 10 um wide for 1.6 mA
xren e1n tail gnd rppd w=10u l=2.8u b=0 ; matched leg

* quad
xqlp0 outp ctlp nap gnd npn13G2 Nx=1 ; four instances a device, so the replica's one instance sees the same density at 1/4 current
xqlp1 outp ctlp nap gnd npn13G2 Nx=1 ; repeated instance, four a device
xqlp2 outp ctlp nap gnd npn13G2 Nx=1 ; repeated instance, four a device
xqlp3 outp ctlp nap gnd npn13G2 Nx=1 ; repeated instance, four a device
xqdp0 vcc ctln nap gnd npn13G2 Nx=1 ; repeated instance, four a device
xqdp1 vcc ctln nap gnd npn13G2 Nx=1 ; repeated instance, four a device
xqdp2 vcc ctln nap gnd npn13G2 Nx=1 ; repeated instance, four a device
xqdp3 vcc ctln nap gnd npn13G2 Nx=1 ; repeated instance, four a device
xqln0 outn ctlp nan gnd npn13G2 Nx=1 ; repeated instance, four a device
xqln1 outn ctlp nan gnd npn13G2 Nx=1 ; repeated instance, four a device
xqln2 outn ctlp nan gnd npn13G2 Nx=1 ; repeated instance, four a device
xqln3 outn ctlp nan gnd npn13G2 Nx=1 ; repeated instance, four a device
xqdn0 vcc ctln nan gnd npn13G2 Nx=1 ; repeated instance, four a device
xqdn1 vcc ctln nan gnd npn13G2 Nx=1 ; repeated instance, four a device
xqdn2 vcc ctln nan gnd npn13G2 Nx=1 ; repeated instance, four a device
xqdn3 vcc ctln nan gnd npn13G2 Nx=1 ; repeated instance, four a device

* replica half quad
xqrl vcc ctlp rep gnd npn13G2 Nx=1 ; one instance, 148 uA from the reference sink
xqrd vcc ctln rep gnd npn13G2 Nx=1 ; dump-side twin

* loads
xrlp vcc outp gnd rppd w=2u l=5.93u b=0 ; rl of 800 ohm, rppd like the bias reference so the trim span tracks
xrln vcc outn gnd rppd w=2u l=5.93u b=0 ; matched load
.ends vga_core
