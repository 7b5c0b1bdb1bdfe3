* lna_stage2: the tuned interstage and the second common-source stage. LD1 and LS2 are outside the
* core. Ports: i2 (the interstage input, CD1's bottom plate; joined to d1 in the top cell through
* RG2, M2's modelled gate resistance, DR-4), g2 (M2's gate, biased from vbias through R_b2 in
* lna_bias), s2 (to LS2), d2 (to LD2 and the output section), vss.
.subckt lna_stage2 i2 g2 s2 d2 vss
* CD1: 38.9 x 38.9 um, about 3 pF: interstage coupling and DC block, d1 to g2; nearly a short at
* 2.44 GHz, so LD1 tunes d1 with M1's output and stage 2's input (Av1 3.2 at tt, 3.9 at ff_cold,
* DR-7; `make tune` run of 2026-12-22 (build/tune/run-20261222-203047)). Top plate on g2, bottom plate on the driven side i2 (DR-15).
XCD1 g2 i2 sky130_fd_pr__cap_mim_m3_1 w=38.9 l=38.9
* M2: the same 2 um x 0.15 um finger as M1, 104 fingers (W = 208 um) at 260 uA, the same density,
* so one replica serves both stages (DR-9); 260 uA rather than the first cut's 500 holds the
* specification's "about 1.5 mW" (DR-14). Gate contacted at both ends of each finger.
XM2  d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=208 l=0.15 nf=104 ad=32.24 as=32.24 pd=272.48 ps=272.48
* CEX2: 4.4 x 4.4 um, about 40 fF: with LS2 it sets the real part of stage 2's input, the load
* that keeps Av1 <= 4 at every corner (`make tune` run of 2026-12-22 (build/tune/run-20261222-203047)).
XCEX2 g2 s2 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
.ends lna_stage2
