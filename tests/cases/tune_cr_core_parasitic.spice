* A netlist written for tests/test_tune.py: an lna_cr_core in the form of an extracted core, with
* 120 fF and 15 fF from g2 to i2 written in both net orders, and 40 fF from g2 to vss, which the
* bound on CD1 must not count.
.subckt lna_cr_core in s1 d1 i2 m s2 d2 out iref en vdd vss
X1 g1 in sky130_fd_pr__cap_mim_m3_1 l=36 w=36
X2 g1 s1 sky130_fd_pr__cap_mim_m3_1 l=4.4 w=4.4
X3 g2 i2 sky130_fd_pr__cap_mim_m3_1 l=25.9 w=25.9
X4 g2 s2 sky130_fd_pr__cap_mim_m3_1 l=6.5 w=6.5
X5 d2 out sky130_fd_pr__cap_mim_m3_1 l=13.7 w=13.7
X6 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.15
Cw0 g2 i2 1.2e-13
Cw1 i2 g2 15f
Cw2 g2 vss 4e-14
.ends lna_cr_core
