* A netlist written for tests/test_tune.py: an lna_core with four of the five tuned MIMs (no CD2
* from d2 to out), in the form of an extracted core.
.subckt lna_core in s1 d1 i2 s2 d2 out iref en vdd vss
X4 g1 in sky130_fd_pr__cap_mim_m3_1 l=34 w=34
X8 g2 i2 sky130_fd_pr__cap_mim_m3_1 l=40 w=40
X9 g1 s1 sky130_fd_pr__cap_mim_m3_1 l=4.5 w=4.5
X10 g2 s2 sky130_fd_pr__cap_mim_m3_1 l=4.8 w=4.8
.ends lna_core
