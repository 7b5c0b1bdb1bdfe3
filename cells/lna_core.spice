.subckt lna_core in s1 d1 i2 s2 d2 out iref en vdd vss
Xs1  in g1 s1 d1 vss               lna_stage1
Xs2  i2 g2 s2 d2 vss               lna_stage2
Xout d2 out vss                    lna_output
Xb   iref vbias g1 g2 en enb vdd vss lna_bias
Xen  en enb vbias vdd vss          lna_enable
.ends lna_core
