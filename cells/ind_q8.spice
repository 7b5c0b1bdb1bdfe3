* ind_q8: lumped model of an external inductor, an ideal L in series with the loss that gives
* a Q of 8 at 2.44 GHz: R = 2*pi*2.44e9*L/8 (the specification's section 1). It sits outside the
* drawn core; Magic extracts no inductance. Its resistor is noisy, so its loss counts in NF.
.subckt ind_q8 a b l=1n
L1 a m {l}
R1 m b {2*3.141592653589793*2.44e9*l/8}
.ends ind_q8
