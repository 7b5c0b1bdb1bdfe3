* lna_enable: the enable inverter en -> enb and the clamp of vbias to vss (the architecture, section
* Bias and enable). No clocked logic: two transistors make enb, one clamps.
* en = 1: enb = 0, the clamp is off (its leakage at vbias 0.65 V is pA to nA).
* en = 0: enb = vdd, the clamp holds vbias, and through R_b1 and R_b2 the gates g1 and g2, at vss;
* the clamp sits on the quiet vbias, not on the RF gates.
* enb drives two gates only (MSN in lna_bias and MCL here), a few fF: minimum devices switch it in
* well under a nanosecond, far inside the enable budget.
* Diffusion: one finger, contacted length 0.29 um: ad = as = 0.29*W, pd = ps = 2*(W + 0.29).
.subckt lna_enable en enb vbias vdd vss
* inverter: PMOS twice the NMOS width to balance the edges (pfet_01v8's weaker mobility)
XMIP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* clamp: 2 um x 0.15 um, about 300 ohm on: takes vbias's 16 pF (and MA's 20 uA while the mirror
* stops) to vss in a few ns; small, so its drain adds little to vbias in the on state.
XMCL vbias enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends lna_enable
