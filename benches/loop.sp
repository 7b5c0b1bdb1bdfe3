* loop: step response of the replica drain loop
.include cells/ind_q8.spice
.include cells/lna_core.spice
.include cells/lna.spice
* a step moves vb1 by a fraction of a millivolt, below the default reltol's, so reltol is tightened
.options reltol=1e-5
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iref iref 0 10u
Rs rfin 0 50
Rl rfout 0 50
Xdut rfin rfout iref en vdd 0 lna

* 1 uA steps, into the replica's drain, then into vb1 and vb2
* xb_dr1 is the replica's drain as the extracted core names it (xb.dr1 in the schematic)
Idr 0 xdut.xc.xb_dr1 PWL(0 0 2u 0 2.005u 1u)
Ivb1 0 xdut.xc.vb1 PWL(0 0 4u 0 4.005u 1u)
Ivb2 0 xdut.xc.vb2 PWL(0 0 6u 0 6.005u 1u)
.save v(xdut.xc.vb1) v(xdut.xc.vb2)

.control
tran 1n 8u

* step into the drain
meas tran va avg v(xdut.xc.vb1) from=1u to=1.5u
meas tran v0 avg v(xdut.xc.vb1) from=1.5u to=2u
meas tran v1 avg v(xdut.xc.vb1) from=3.5u to=4u
let y = (v(xdut.xc.vb1) - v0)/(v1 - v0)
meas tran y_pk max y from=2u to=4u
let e2 = abs(y - 1) - 0.02
meas tran t2 when e2=0 cross=last from=2u to=4u
let loop_overshoot_pct = 100*max(y_pk - 1, 0)
let loop_settle2_ns = (t2 - 2e-6)*1e9
let loop_step_mv = (v1 - v0)*1e3
let loop_drift_pct = 100*(v0 - va)/(v1 - v0)
echo "loop_overshoot_pct = $&loop_overshoot_pct"
echo "loop_settle2_ns = $&loop_settle2_ns"
echo "loop_step_mv = $&loop_step_mv"
echo "loop_drift_pct = $&loop_drift_pct"

* steps into the bias nets: their closed-loop impedance, printed and not judged
meas tran w1 avg v(xdut.xc.vb1) from=5.5u to=6u
let z = (v(xdut.xc.vb1) - v1)/(w1 - v1)
meas tran z_pk max z from=4u to=6u
let vbias1_overshoot_pct = 100*max(z_pk - 1, 0)
let vbias1_step_mv = (w1 - v1)*1e3
echo "vbias1_overshoot_pct = $&vbias1_overshoot_pct"
echo "vbias1_step_mv = $&vbias1_step_mv"
meas tran u0 avg v(xdut.xc.vb2) from=5.5u to=6u
meas tran u1 avg v(xdut.xc.vb2) from=7.5u to=8u
let q = (v(xdut.xc.vb2) - u0)/(u1 - u0)
meas tran q_pk max q from=6u to=8u
let vbias2_overshoot_pct = 100*max(q_pk - 1, 0)
let vbias2_step_mv = (u1 - u0)*1e3
echo "vbias2_overshoot_pct = $&vbias2_overshoot_pct"
echo "vbias2_step_mv = $&vbias2_step_mv"
.endc
.end
