* lna_core: the five blocks wired; everything that is drawn. Ports as in the architecture.
* The leaf blocks (cells/lna_stage1.spice ...) are supplied by the bench's cell list.
.subckt lna_core in s1 d1 s2 d2 out iref en vdd vss
Xs1  in g1 s1 d1 vss               lna_stage1
Xs2  d1 g2 s2 d2 vss               lna_stage2
Xout d2 out                        lna_output
Xb   iref vbias g1 g2 en enb vdd vss lna_bias
Xen  en enb vbias vdd vss          lna_enable
.ends lna_core
