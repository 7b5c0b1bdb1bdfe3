* lna: the IP. lna_core (drawn: layout/lna_core.py; signoff simulates its extracted netlist) with
* the five external inductors (cells/ind_q8.spice) and the gate resistances RG1 and RG2, which the
* C-only extraction does not give (DR-4). A bench includes cells/ind_q8.spice, cells/lna_core.spice
* and this file.
*
* RG1 (DR-4): the kit's nfet_01v8 has rgatemod = 0, so M1's poly gate resistance is added here as a
* noisy resistor: RG1 = Rsh*Wf/(k*nf*L) = 48.2*2/(12*150*0.15) = 0.357 ohm, for 2 um fingers
* contacted at both ends (k = 12; 3 at one end), 150 fingers, L = 0.15 um.
* RG2 is M2's, by the same estimate (120 fingers: 0.446 ohm). M2's gate is inside the core, so RG2
* sits in series with stage 2's input, between d1 and the core's port i2 (CD1's driven plate):
* like RG1 ahead of LG1 and CIN, it carries the whole signal current into CD1, CEX2 and M2's gate.
* Inductors (Q = 8), from the `make tune` run of 2026-12-22 on the extracted core (build/tune/run-20261222-221717), which weighs NF at tt against S11, S22, ripple,
* K and Av1 at all four corners (sizing/tune.py), LD1 then trimmed by hand from 5.55n to 5.45n to
* move S21's peak from 2.405 to 2.419 GHz at tt, off the band's edge (the same script's evaluation:
* S11 at ff_cold -11.1 to -10.3 dB): LG1 7.85n and LS1 3.15n close the input match on the whole
* chain (DR-7; LG1 + LS1 = 11 nH <= 18 nH); LD1 5.45n tunes d1 with stage 2's input; LS2 1.95n
* degenerates M2 and sets the real part of stage 2's input, which loads d1 (Av1 <= 4 at every
* corner); LD2 7.05n with CD2 is the output L-section. The script's figures at tt after the trim:
* S21 10.57 dB, S11 -14.2 dB, S22 -17.6 dB, NF 3.98 dB, k_min 2.04, Av1 3.05, peak 2.419 GHz; the
* sign-off run gives the benches' figures at every corner.
.subckt lna rfin rfout iref en vdd vss
RG1  rfin ng  2.23
XLG1 ng   in  ind_q8 l=7.85n
XLS1 s1   vss ind_q8 l=3.15n
XLD1 vdd  d1  ind_q8 l=5.45n
XLS2 s2   vss ind_q8 l=1.95n
XLD2 vdd  d2  ind_q8 l=7.05n
RG2  d1   i2  6.38
Xc   in s1 d1 i2 s2 d2 rfout iref en vdd vss lna_core
.ends lna
