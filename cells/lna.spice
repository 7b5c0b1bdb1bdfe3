.subckt lna rfin rfout iref en vdd vss
* gate resistances, which the kit's model and a c-only extraction lack: rsh*wf/(12*nf*l) for
* 2 um fingers contacted at both ends (m1 150 fingers, m2 120)
RG1  rfin ng  0.357

* inductors from `make tune` on the extracted core, and ld2 from 7.05n to hold s22 at the
* crossings. lg1 then rose with a smaller cex1 until zopt and zin's conjugate met near 50 ohm, and
* ls1, ld1 and ls2 moved to keep s11, s21 and its peak in the band
XLG1 ng   in  ind_q8 l=8.9n
XLS1 s1   vss ind_q8 l=3.2n
XLD1 vdd  d1  ind_q8 l=5.35n
XLS2 s2   vss ind_q8 l=1.8n
XLD2 vdd  d2  ind_q8 l=7.15n

* in series with stage 2's input, between d1 and cd1
RG2  d1   i2  0.446
Xc   in s1 d1 i2 s2 d2 rfout iref en vdd vss lna_core
.ends lna
