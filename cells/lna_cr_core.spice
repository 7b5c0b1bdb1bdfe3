.subckt lna_cr_core in s1 d1 i2 m s2 d2 out iref en vdd vss
Xs1  in g1 s1 d1 vss                   lna_cr_stage1
Xs2  i2 g2 s2 d2 vss                   lna_cr_stage2
Xout d2 out vss                        lna_output
Xb   iref vb1 vb2 g1 g2 en enb vdd vss lna_cr_bias
Xen  en enb vb1 vdd vss                lna_enable

* mid node's ac ground, 22 pf, about 3 ohm in the band
XCM m vss sky130_fd_pr__cap_mim_m3_1 w=105 l=105
.ends lna_cr_core
