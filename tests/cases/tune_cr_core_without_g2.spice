* A netlist written for tests/test_tune.py: an lna_cr_core in the form of an extracted core in
* which g2 is named xs2_g2, so no net g2 is there.
.subckt lna_cr_core in s1 d1 i2 m s2 d2 out iref en vdd vss
X1 g1 in sky130_fd_pr__cap_mim_m3_1 l=36 w=36
X3 xs2_g2 i2 sky130_fd_pr__cap_mim_m3_1 l=25.9 w=25.9
Cw0 xs2_g2 i2 1.2e-13
.ends lna_cr_core
