.subckt lna_bias iref vb1 vb2 g1 g2 en enb vdd vss
* designed stage currents at tt, the mismatch rows' nominal: m1 345 uA, m2 318 uA, each centred
* between the inductors' full and zero dc resistance

* reference diode and its copy, 10 uA each; w/l near 20 keeps iref 0.3 V above vss
XMP0 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2.5 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
XMP1 n1   iref vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2.5 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32

* nmos step, 4 x 8 um units at 5 uA: 25 uA into p2
XMN1  n1  n1 vss vss sky130_fd_pr__nfet_01v8 w=8  l=8 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMN2  p2  n1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 nf=5 ad=2.9  as=2.9  pd=22.9 ps=22.9
* sink of the drain loop, 10 uA
XMN4A vb1 n1 vss vss sky130_fd_pr__nfet_01v8 w=8  l=8 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* pmos step, 10 x 2 um units at 5 uA: 5:33 and 5:7, p2's 7 pF slews on 25 uA
XMP2 p2  p2 vdd vdd sky130_fd_pr__pfet_01v8 w=50  l=2 nf=5  ad=7.25  as=7.25  pd=52.9   ps=52.9
XMP3 dr1 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=330 l=2 nf=33 ad=47.85 as=47.85 pd=349.14 ps=349.14
XMP4 vb2 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=70  l=2 nf=7  ad=10.15 as=10.15 pd=74.06  ps=74.06

* replica of stage 1: half of m1, 155 uA; its spread against m1 sets stage 1's
XMR1 dr1 vb1 vss vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=21.75 pd=167.4 ps=167.4
* replica of stage 2: one of m2's nine fingers over one unit of rs2, 35 uA. A diode: the degeneration
* divides its dibl error against m2's drain by gm*r, and vb2 leaves mp4 no room for a drain loop
XMR2 vb2 vb2 r2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRR2 r2 vss vss sky130_fd_pr__res_high_po w=0.69 l=30.7

* drain loop: dr1 sits about 0.3 V below vdd and follows it, as m1's drain does (dibl at
* l = 0.15 um); ma1 in its own n-well
XMA1 vb1 iref dr1 dr1 sky130_fd_pr__pfet_01v8 w=160 l=0.35 nf=16 ad=23.2 as=23.2 pd=169.3 ps=169.3

* gate feeds, 43.8 kohm each
XRB1 vb1 g1 vss sky130_fd_pr__res_high_po w=0.35 l=43
XRB2 vb2 g2 vss sky130_fd_pr__res_high_po w=0.35 l=43

* enable switches, no current in either state
XMSI iref en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN n1 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP p2 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* decoupling: the loop's dominant pole on vb1, vb2 and vdd
XCVB1 vb1 vss sky130_fd_pr__cap_mim_m3_1 w=89.4 l=89.4
XCVB2 vb2 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCVD  vdd vss sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
.ends lna_bias
