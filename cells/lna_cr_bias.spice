.subckt lna_cr_bias iref vb1 vb2 g1 g2 en enb vdd vss
* designed stack current, the mismatch rows' nominal: 581 uA through m1 and m2, the centre of the four
* corners' nominal currents on the extracted core with the inductors' model resistance (569 to 592 uA);
* with that resistance removed the stack reads 5 to 8% higher

* reference diode and its copy, 10 uA each
XMP0 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2.5 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
XMP1 n1   iref vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2.5 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9

* nmos step 2:5 to 25 uA; mn4 sinks the drain loop's 10 uA
XMN1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=8  l=8 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMN2 p2 n1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 nf=5 ad=2.9  as=2.9  pd=22.9 ps=22.9
XMN4 vb1 n1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* pmos step 5:47 to the replica and the drain loop (235 uA), 5:5 to the vb2 diode and 5:5 to mv
* (25 uA each)
XMP2 p2 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2 nf=5  ad=7.25 as=7.25 pd=52.9 ps=52.9
XMP3 dr p2 vdd vdd sky130_fd_pr__pfet_01v8 w=470 l=2 nf=47 ad=68.15 as=68.15 pd=497.3 ps=497.3
XMP4 vb2 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
XMP5 vv  p2 vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9

* replica of the stack, m2's finger over m1's at each stage's density: 28 fingers of m1 at about
* 225 uA for a stack sigma near 2.5%, each its own device
XMR2 dr vb2 jr vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=12.4 as=12.4 pd=89.92 ps=89.92
XMR1_01 jr vb1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XMR1_02 jr vb1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XMR1_03 jr vb1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XMR1_04 jr vb1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XMR1_05 jr vb1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XMR1_06 jr vb1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XMR1_07 jr vb1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XMR1_08 jr vb1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XMR1_09 jr vb1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XMR1_10 jr vb1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XMR1_11 jr vb1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XMR1_12 jr vb1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XMR1_13 jr vb1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XMR1_14 jr vb1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XMR1_15 jr vb1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XMR1_16 jr vb1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XMR1_17 jr vb1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XMR1_18 jr vb1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XMR1_19 jr vb1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XMR1_20 jr vb1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XMR1_21 jr vb1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XMR1_22 jr vb1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XMR1_23 jr vb1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XMR1_24 jr vb1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XMR1_25 jr vb1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XMR1_26 jr vb1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XMR1_27 jr vb1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XMR1_28 jr vb1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62

* vb2: two m2 fingers near m2's density, their source on mref, the level m takes. mref mixes the
* reference's copy on xrm, which follows the resistor corner, with mv's gate voltage through xrv,
* which falls with fast devices and heat, so the two spreads offset: m 0.38 to 0.47 v over the
* corners and crossings, where xrm alone gave 0.34 to 0.52 v
XMD2 vb2 vb2 mref vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.55 as=1.55 pd=11.24 ps=11.24
XRM mref vss vss sky130_fd_pr__res_high_po w=0.35 l=10.3
* one m1 finger near m1's density; xrv takes about 8 to 18 uA of its 25 uA
XMV vv vv vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XRV vv mref vss sky130_fd_pr__res_high_po w=0.35 l=21.2

* drain loop: dr a pmos gate-voltage difference below vdd, as m2's drain sits near vdd
XMA vb1 iref dr dr sky130_fd_pr__pfet_01v8 w=160 l=0.35 nf=16 ad=23.2 as=23.2 pd=169.3 ps=169.3

* gate feeds; rb2 about 720 ohm so that g2 holds m below the band
XRB1 vb1 g1 vss sky130_fd_pr__res_high_po w=0.35 l=43
XRB2 vb2 g2 vss sky130_fd_pr__res_high_po w=0.69 l=0.7

* enable switches
XMSI iref en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN n1 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP p2 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC2 vb2 enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up: h is high from en's edge, so xmk lifts vb2 while xmh holds vb1 at vss, and xmhs drops h once
* vb2 is up. Without the hold the drain loop drove m1's gate high while the replica's upper finger was
* off, and the stack surged to 8 times its current at ff_cold. xmhl's 1 to 4 uA is the standing cost
XMK vdd h vb2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=6.2 as=6.2 pd=44.96 ps=44.96
XMHS h vb2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHL h enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMHC h enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH vb1 h vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* decoupling; cvb2 11 pf holds g2 against a step at m
XCVB1 vb1 vss sky130_fd_pr__cap_mim_m3_1 w=89.4 l=89.4
XCVB2 vb2 vss sky130_fd_pr__cap_mim_m3_1 w=74.2 l=74.2
XCVD vdd vss sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
.ends lna_cr_bias
