* lna_stage1: the input stage of the PCSNIM match (the specification's section 1; "An Ultra-Low-Power
* 24 GHz Low-Noise Amplifier Using 0.13 um CMOS Technology", section II-B). LG1 and LS1 are outside
* the core; RG1 sits in the top cell (DR-4).
* Ports: in (LG1's core end), g1 (M1's gate, biased from vbias through R_b1 in lna_bias), s1 (to LS1),
* d1 (to LD1 and the interstage), vss.
* Diffusion: 2 um fingers, contacted diffusion 0.31 um long, shared between fingers:
* ad = as = 0.31*W/2, pd = ps = W + 0.62*nf (estimate, replaced by extraction).
.subckt lna_stage1 in g1 s1 d1 vss
* M1: 150 fingers of 2 um x 0.15 um (W = 300 um) at 372 uA, 1.24 uA/um: moderate inversion
* (gm/Id about 20), large so that its threshold mismatch against the replica keeps the stage
* current's spread small (DR-1: sigma 3.4% in the sign-off run's 30 samples on the extracted core,
* doc/failures/bias-mismatch-extracted.md); its Cgs is nearly all of Ct (DR-8). Gate contacted at both
* ends of each finger (RG1 in the top cell). The first cut's 81 fingers at 450 uA took more power
* (DR-14); at 372 uA the same density would shrink M1 and the replica and widen the spread.
XM1  d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=150 ad=46.5 as=46.5 pd=393 ps=393
* CEX1: 4.5 x 4.5 um, about 40 fF: Ct = Cgs1 + CEX1. With M1 this large the least NF on the whole
* chain (Miller share of Cgd1 at Av1 3.0, DR-7) lies near the smallest CEX1 of the tuning's range
* (4 um); it is kept because the specification's topology puts a MIM across M1's gate and source
* (`make tune` run of 2026-12-22 on the extracted core (build/tune/run-20261222-221717)).
XCEX1 g1 s1 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
* CIN: DC block from LG1 to the gate, 34.7 x 34.7 um, about 2.4 pF, near the architecture's 2 pF
* (DR-15: half the first cut's plate and a shorter R_b1*CIN at enable) and several times Ct.
* Top plate (first terminal) on g1, the met3 bottom plate and its substrate capacitance on LG1's
* side (DR-15).
XCIN g1 in sky130_fd_pr__cap_mim_m3_1 w=34.7 l=34.7
.ends lna_stage1
