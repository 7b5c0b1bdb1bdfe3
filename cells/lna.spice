* lna: the IP. lna_core with the five external inductors (cells/ind_q8.spice), M1's estimated
* gate resistance RG1, and, until the core is drawn, the estimated wire loads (cells/lna_wires.spice).
* A bench includes cells/ind_q8.spice, cells/lna_wires.spice, cells/lna_core.spice and this file.
*
* RG1 (DR-4): the kit's nfet_01v8 has rgatemod = 0, so M1's poly gate resistance is added here as a
* noisy resistor: RG1 = Rsh*Wf/(k*nf*L) = 48.2*2/(3*81*0.15) = 2.6 ohm, for 2 um fingers contacted
* at one end (k = 3), 81 fingers, L = 0.15 um; the sizing report gives its effect on the noise measure.
* RG2 is M2's, by the same estimate (90 fingers: 2.38 ohm). M2's gate is inside the core, so RG2
* sits in series with stage 2's input, between d1 and the core's port i2 (CD1's driven plate):
* like RG1 ahead of LG1 and CIN, it carries the whole signal current into CD1, CEX2 and M2's gate.
* Inductors (Q = 8): LG1 10.6n and LS1 2.15n close the input match on the whole chain (DR-7:
* S11 -13.9 dB, NF 3.19 dB at tt in the sign-off run of commit 81c16e6; LG1 + LS1 = 12.75 nH <= 18 nH); LD1 11.2n tunes d1 with CD1 and
* stage 2's input (Av1 3.6 <= 4); LS2 2.8n degenerates M2 for linearity and stability (K >= 1.01 at
* ff_cold); LD2 9.4n with CD2 is the output L-section. Values from a tuning of the whole chain at tt
* (differential evolution over the nine passives, fixed seed), then checked at every corner by
* the sign-off run.
.subckt lna rfin rfout iref en vdd vss
RG1  rfin ng  2.6
XLG1 ng   in  ind_q8 l=10.6n
XLS1 s1   vss ind_q8 l=2.15n
XLD1 vdd  d1  ind_q8 l=11.2n
XLS2 s2   vss ind_q8 l=2.8n
XLD2 vdd  d2  ind_q8 l=9.4n
RG2  d1   i2  2.38
Xc   in s1 d1 i2 s2 d2 rfout iref en vdd vss lna_core
Xw   in s1 d1 i2 s2 d2 rfout vss lna_wires
.ends lna
