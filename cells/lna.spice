.subckt lna rfin rfout iref en vdd vss
* gate resistances, which the kit's model and a c-only extraction lack: rsh*wf/(12*nf*l) for
* fingers contacted at both ends (m1 60 of 5 um, m2 9 of 2 um)
RG1  rfin ng  2.23
* inductors from `make tune`
XLG1 ng   in  ind_q8 l=9.80n
XLS1 s1   vss ind_q8 l=3.10n
XLD1 vdd  d1  ind_q8 l=9.95n
XLS2 s2   vss ind_q8 l=6.00n
XLD2 vdd  d2  ind_q8 l=14.60n
* in series with stage 2's input, between d1 and cd1
RG2  d1   i2  5.95
Xc   in s1 d1 i2 s2 d2 rfout iref en vdd vss lna_core
.ends lna
