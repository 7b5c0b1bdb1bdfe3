* lna_stage2: the tuned interstage and the second common-source stage. LD1 and LS2 are outside the
* core. Ports: i2 (the interstage input, CD1's bottom plate; joined to d1 in the top cell through
* RG2, M2's modelled gate resistance, DR-4), g2 (M2's gate, biased from vbias through R_b2 in
* lna_bias), s2 (to LS2), d2 (to LD2 and the output section), vss.
.subckt lna_stage2 i2 g2 s2 d2 vss
* CD1: 40 x 40 um, about 3.2 pF (the tuning range's top): interstage coupling and DC block, d1 to
* g2; nearly a short at 2.44 GHz, so LD1 tunes d1 with M1's output and stage 2's input (Av1 3.0 at
* tt, 3.7 at ff_cold, DR-7; `make tune` run of 2026-12-22 on the extracted core (build/tune/run-20261222-221717)). Top plate on g2, bottom plate on the driven side i2 (DR-15).
XCD1 g2 i2 sky130_fd_pr__cap_mim_m3_1 w=40.0 l=40.0
* M2: the same 2 um x 0.15 um finger as M1, 120 fingers (W = 240 um) at 300 uA, the same density,
* so one replica serves both stages (DR-9). 300 uA rather than the first cut's 500 holds the
* specification's "about 1.5 mW" (DR-14); 104 fingers (260 uA) gave 9.7 dB of S21 at tt and 8.1 dB
* at ss_hot on the extracted core, too little margin over the 7 dB limit
* (doc/failures/rf-gain-extracted-core.md). Gate contacted at both ends of each finger.
XM2  d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=120 ad=37.2 as=37.2 pd=314.4 ps=314.4
* CEX2: 4.8 x 4.8 um, about 46 fF: with LS2 it sets the real part of stage 2's input, the load
* that keeps Av1 <= 4 at every corner (`make tune` run of 2026-12-22 on the extracted core (build/tune/run-20261222-221717)).
XCEX2 g2 s2 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
.ends lna_stage2
