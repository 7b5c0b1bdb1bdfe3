.subckt lna_cr rfin rfout iref en vdd vss
* gate resistances rsh*wf/(12*nf*l), 5 um fingers contacted at both ends (m1 80, m2 40)
RG1  rfin ng  1.67

* inductors from sizing/tune.py on the extracted core, cd1 bounded by the g2-i2 total; ld1 and ld2 then
* trimmed by 0.1 to 0.15 nh for the gain peak at tt and s22 at ff_cold
XLG1 ng   in  ind_q8 l=6.55n
XLS1 s1   vss ind_q8 l=2.05n
XLD1 m    d1  ind_q8 l=6.00n
XLS2 s2   m   ind_q8 l=1.20n
XLD2 vdd  d2  ind_q8 l=7.45n

RG2  d1   i2  3.35
Xc   in s1 d1 i2 m s2 d2 rfout iref en vdd vss lna_cr_core
.ends lna_cr
