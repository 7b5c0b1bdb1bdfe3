.subckt lna_cr_stage2 i2 g2 s2 d2 vss
* coupling, 1.3 pF at most with the 58 fF that extraction adds across it: above it g2 follows m through
* ld1 and m rings (doc/failures/cr-mid-node-follower.md)
XCD1 g2 i2 sky130_fd_pr__cap_mim_m3_1 w=25.4 l=25.4

* 40 fingers of 5 um, about 2.9 uA/um at the stack's current: denser than m1, so less load on d1
XM2_01 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM2_02 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM2_03 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM2_04 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM2_05 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM2_06 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM2_07 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM2_08 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM2_09 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM2_10 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM2_11 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM2_12 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM2_13 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM2_14 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM2_15 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM2_16 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM2_17 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM2_18 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM2_19 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM2_20 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM2_21 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM2_22 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM2_23 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM2_24 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM2_25 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM2_26 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM2_27 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM2_28 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM2_29 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM2_30 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM2_31 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM2_32 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM2_33 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM2_34 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM2_35 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM2_36 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM2_37 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM2_38 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM2_39 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM2_40 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62

XCEX2 g2 s2 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
.ends lna_cr_stage2
