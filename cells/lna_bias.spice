.subckt lna_bias iref vbias g1 g2 en enb vdd vss
* designed stage currents at tt, the mismatch rows' nominal: m1 372 uA, m2 300 uA, each centred
* between the inductors' full and zero dc resistance

* reference diode and its copy, 10 uA each; w/l = 20 keeps iref 0.3 V above vss
XMP0 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2.5 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
XMP1 n1   iref vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2.5 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9

* nmos step 2:5 to 25 uA, 4 x 8 um units; mn4 sinks the drain loop's 10 uA
XMN1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=8  l=8 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMN2 p2 n1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 nf=5 ad=2.9  as=2.9  pd=22.9 ps=22.9
XMN4 vbias n1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* pmos step 5:38 to 190 uA, 10 x 2 um units: long for matching, and mp3 saturated with dr about
* 0.3 V below vdd
XMP2 p2 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2 nf=5  ad=7.25 as=7.25 pd=52.9 ps=52.9
XMP3 dr p2 vdd vdd sky130_fd_pr__pfet_01v8 w=380 l=2 nf=38 ad=55.1 as=55.1 pd=402.04 ps=402.04

* replica: m1's finger, 80 of them at about 180 uA, half of m1; its finger count also takes out
* the dibl step left between dr and m1's drain
XMR dr vbias vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=80 ad=24.8 as=24.8 pd=209.6 ps=209.6

* drain loop: dr sits a pmos gate-voltage difference below vdd and follows it, as m1's drain
* does (dibl at l = 0.15 um, doc/failures/bias-dibl-replica.md); ma in its own n-well, cvb the
* dominant pole
XMA vbias iref dr dr sky130_fd_pr__pfet_01v8 w=160 l=0.35 nf=16 ad=23.2 as=23.2 pd=169.3 ps=169.3

* gate feeds, 43.8 kohm each
XRB1 vbias g1 vss sky130_fd_pr__res_high_po w=0.35 l=43
XRB2 vbias g2 vss sky130_fd_pr__res_high_po w=0.35 l=43

* enable switches, no current in either state
XMSI iref en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN n1 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP p2 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* decoupling: vbias 16 pF, 4 ohm in the band against 43.8 kohm of r_b; vdd 10 pF
XCVB vbias vss sky130_fd_pr__cap_mim_m3_1 w=89.4 l=89.4
XCVD vdd vss sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
.ends lna_bias
