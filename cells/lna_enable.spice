.subckt lna_enable en enb vbias vdd vss
* inverter, minimum devices: enb drives two gates
XMIP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* clamp of the quiet vbias, not of the rf gates: about 300 ohm on, so vbias's 16 pF falls in a
* few ns, and little drain on vbias while off
XMCL vbias enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends lna_enable
