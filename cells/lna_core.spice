* lna_core: the five blocks wired; everything that is drawn. Ports as in the architecture, with
* one more, i2: stage 2's input (CD1's driven plate), which the top cell joins to d1 through RG2,
* the model of M2's gate resistance (DR-4); M2's gate is inside the core.
* The leaf blocks (cells/lna_stage1.spice ...) are supplied by the bench's cell list.
.subckt lna_core in s1 d1 i2 s2 d2 out iref en vdd vss
Xs1  in g1 s1 d1 vss               lna_stage1
Xs2  i2 g2 s2 d2 vss               lna_stage2
Xout d2 out vss                    lna_output
Xb   iref vbias g1 g2 en enb vdd vss lna_bias
Xen  en enb vbias vdd vss          lna_enable
.ends lna_core
