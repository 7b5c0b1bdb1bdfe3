.subckt lna_stage2 i2 g2 s2 d2 vss
* coupling, 3.2 pF, nearly a short in the band; top plate on g2, bottom plate on the driven i2
XCD1 g2 i2 sky130_fd_pr__cap_mim_m3_1 w=40.0 l=40.0

* m1's finger, 120 of them at 300 uA, the same density, so one replica serves both stages; 104
* fingers left too little s21 over 7 dB at ss_hot on the extracted core
XM2  d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=120 ad=37.2 as=37.2 pd=314.4 ps=314.4

* with ls2, the real part of stage 2's input, the load that keeps av1 <= 4
XCEX2 g2 s2 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
.ends lna_stage2
