.subckt ind_q8 a b l=1n
* an external part: q = 8 at 2.44 GHz, its loss noisy
L1 a m {l}
R1 m b {2*3.141592653589793*2.44e9*l/8}
.ends ind_q8
