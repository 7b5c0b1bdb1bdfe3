* lna_stage1: the input stage of the PCSNIM match (the specification's section 1; "An Ultra-Low-Power
* 24 GHz Low-Noise Amplifier Using 0.13 um CMOS Technology", section II-B). LG1 and LS1 are outside
* the core; RG1 sits in the top cell (DR-4).
* Ports: in (LG1's core end), g1 (M1's gate, biased from vbias through R_b1 in lna_bias), s1 (to LS1),
* d1 (to LD1 and the interstage), vss.
* Diffusion: 2 um fingers, contacted diffusion 0.31 um long, shared between fingers:
* ad = as = 0.31*W/2, pd = ps = W + 0.62*nf (first-cut estimate, replaced by extraction).
.subckt lna_stage1 in g1 s1 d1 vss
* M1: 81 fingers of 2 um x 0.15 um (W = 162 um) at 450 uA, 2.8 uA/um: moderate inversion (gm/Id
* 18.7, sizing report), large enough for the stage-current mismatch row (DR-1); Cgs1 139 fF is
* most of Ct (DR-8). The sizing report's least M within DR-1 is 150 x 1 um (M 0.096 against 0.148
* here, input-stage NF 2.99 against 3.11 dB); the 2 um finger is kept in this cut because the
* replica and mirror are built on it, and the choice is reopened with the layout.
XM1  d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=162 l=0.15 nf=81 ad=25.11 as=25.11 pd=212.22 ps=212.22
* CEX1: 8 x 8 um, about 0.14 pF: Ct = Cgs1 + CEX1 near 0.28 pF. The sizing report's NF-against-CEX1
* curve is flat from 150 to 250 fF on the stage alone; the whole chain (Miller share of Cgd1 at
* Av1 3.6, DR-7) put the least NF with S11 near -14 dB here (tuning run on the whole amplifier, tt).
XCEX1 g1 s1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* CIN: DC block from LG1 to the gate, at least ten times Ct (DR-8): 4 pF. Top plate (first
* terminal) on g1, the met3 bottom plate and its substrate capacitance on LG1's side (DR-15).
XCIN g1 in sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
.ends lna_stage1
