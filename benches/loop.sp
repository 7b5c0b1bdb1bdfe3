* loop: step response of the replica drain loop
.include cells/ind_q8.spice
.include cells/lna_core.spice
.include cells/lna.spice
* the step moves vbias by about 0.3 mV, below the default reltol's 0.6 mV, so reltol is tightened
.options reltol=1e-5
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iref iref 0 10u
Rs rfin 0 50
Rl rfout 0 50
Xdut rfin rfout iref en vdd 0 lna

* 1 uA steps, first into the drain, then into vbias
* xb_dr is the replica's drain as the extracted core names it (xb.dr in the schematic).
Idr 0 xdut.xc.xb_dr PWL(0 0 2u 0 2.005u 1u)
Ivb 0 xdut.xc.vbias PWL(0 0 4u 0 4.005u 1u)
.save v(xdut.xc.vbias)

.control
tran 1n 6u

* step into the drain
meas tran va avg v(xdut.xc.vbias) from=1u to=1.5u
meas tran v0 avg v(xdut.xc.vbias) from=1.5u to=2u
meas tran v1 avg v(xdut.xc.vbias) from=3.5u to=4u
let y = (v(xdut.xc.vbias) - v0)/(v1 - v0)
meas tran y_pk max y from=2u to=4u
let e1 = abs(y - 1) - 0.01
let e2 = abs(y - 1) - 0.02
meas tran t1 when e1=0 cross=last from=2u to=4u
meas tran t2 when e2=0 cross=last from=2u to=4u
let loop_overshoot_pct = 100*max(y_pk - 1, 0)
let loop_settle1_ns = (t1 - 2e-6)*1e9
let loop_settle2_ns = (t2 - 2e-6)*1e9
let loop_step_mv = (v1 - v0)*1e3
let loop_drift_pct = 100*(v0 - va)/(v1 - v0)
echo "loop_overshoot_pct = $&loop_overshoot_pct"
echo "loop_settle1_ns = $&loop_settle1_ns"
echo "loop_settle2_ns = $&loop_settle2_ns"
echo "loop_step_mv = $&loop_step_mv"
echo "loop_drift_pct = $&loop_drift_pct"

* step into vbias
meas tran v2 avg v(xdut.xc.vbias) from=5.5u to=6u
let z = (v(xdut.xc.vbias) - v1)/(v2 - v1)
meas tran z_pk max z from=4u to=6u
let f1 = abs(z - 1) - 0.01
let f2 = abs(z - 1) - 0.02
meas tran t3 when f1=0 cross=last from=4u to=6u
meas tran t4 when f2=0 cross=last from=4u to=6u
let vbias_overshoot_pct = 100*max(z_pk - 1, 0)
let vbias_settle1_ns = (t3 - 4e-6)*1e9
let vbias_settle2_ns = (t4 - 4e-6)*1e9
let vbias_step_mv = (v2 - v1)*1e3
echo "vbias_overshoot_pct = $&vbias_overshoot_pct"
echo "vbias_settle1_ns = $&vbias_settle1_ns"
echo "vbias_settle2_ns = $&vbias_settle2_ns"
echo "vbias_step_mv = $&vbias_step_mv"
.endc
.end
