* lna_stage2: the tuned interstage and the second common-source stage. LD1 and LS2 are outside the
* core. Ports: i2 (the interstage input, CD1's bottom plate; joined to d1 in the top cell through
* RG2, M2's modelled gate resistance, DR-4), g2 (M2's gate, biased from vbias through R_b2 in
* lna_bias), s2 (to LS2), d2 (to LD2 and the output section), vss.
.subckt lna_stage2 i2 g2 s2 d2 vss
* CD1: 24 x 24 um, about 1.2 pF: interstage coupling and DC block, d1 to g2; with LD1 it sets d1's
* load (Av1 3.6, DR-7), from the tuning of the whole chain at tt. Top plate on g2, bottom plate
* on the driven side i2 (DR-15).
XCD1 g2 i2 sky130_fd_pr__cap_mim_m3_1 w=24 l=24
* M2: the same 2 um x 0.15 um finger as M1, 90 fingers (W = 180 um) at 500 uA, the same density,
* so one replica serves both stages (DR-9).
XM2  d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=180 l=0.15 nf=90 ad=27.9 as=27.9 pd=235.8 ps=235.8
* CEX2: 6.2 x 6.2 um, about 80 fF: sets Re of the second stage's input with LS2 (tuning of the whole
* chain at tt).
XCEX2 g2 s2 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
.ends lna_stage2
