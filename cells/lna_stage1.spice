.subckt lna_stage1 in g1 s1 d1 vss
* 60 fingers of 5 um at 337 uA, 1.1 uA/um: gm/id near 20, its cgs most of ct; 5 um fingers
* spread less against the replica than 2 um ones
XM1  d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=46.5 as=46.5 pd=337.2 ps=337.2
XCEX1 g1 s1 sky130_fd_pr__cap_mim_m3_1 w=4.0 l=4.0
* dc block, top plate on g1
XCIN g1 in sky130_fd_pr__cap_mim_m3_1 w=33.5 l=33.5
.ends lna_stage1
