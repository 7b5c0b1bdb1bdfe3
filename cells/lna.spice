.subckt lna rfin rfout iref en vdd vss
* gate resistances, which the kit's model and a c-only extraction lack: rsh*wf/(12*nf*l) for
* 2 um fingers contacted at both ends (m1 150 fingers, m2 120)
RG1  rfin ng  0.357

* inductors from `make tune` on the extracted core, ld1 trimmed from 5.55n to move s21's peak
* off the band's edge, ld2 from 7.05n to hold s22 at the crossings
XLG1 ng   in  ind_q8 l=7.85n
XLS1 s1   vss ind_q8 l=3.15n
XLD1 vdd  d1  ind_q8 l=5.45n
XLS2 s2   vss ind_q8 l=1.95n
XLD2 vdd  d2  ind_q8 l=7.15n

* in series with stage 2's input, between d1 and cd1
RG2  d1   i2  0.446
Xc   in s1 d1 i2 s2 d2 rfout iref en vdd vss lna_core
.ends lna
