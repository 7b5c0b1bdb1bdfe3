.subckt lna_stage1 in g1 s1 d1 vss
* 150 fingers of 2 um at 372 uA, 1.24 uA/um: gm/id near 20, its cgs nearly all of ct, and large
* against its replica for the spread
XM1  d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=150 ad=46.5 as=46.5 pd=393 ps=393

* kept small: a larger ct pulls zopt's reactance down but raises nfmin faster, so lg1 does the
* noise match and cex1 only trims it
XCEX1 g1 s1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* dc block, 2.4 pF, ten times ct; top plate on g1, the bottom plate's substrate capacitance on in
XCIN g1 in sky130_fd_pr__cap_mim_m3_1 w=34.7 l=34.7
.ends lna_stage1
