* loop: step responses of the two replica drain loops
.include cells/ind_q8.spice
.include cells/lna_core.spice
.include cells/lna.spice
* a step moves vb1 or vb2 by a fraction of a millivolt, below the default reltol's, so reltol is tightened
.options reltol=1e-5
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iref iref 0 10u
Rs rfin 0 50
Rl rfout 0 50
Xdut rfin rfout iref en vdd 0 lna

* 1 uA steps into each replica's drain, then into each bias net
* xb_dr1 and xb_dr2 are the replicas' drains as the extracted core names them (xb.dr1 in the schematic)
Idr1 0 xdut.xc.xb_dr1 PWL(0 0 2u 0 2.005u 1u)
Idr2 0 xdut.xc.xb_dr2 PWL(0 0 4u 0 4.005u 1u)
Ivb1 0 xdut.xc.vb1 PWL(0 0 6u 0 6.005u 1u)
Ivb2 0 xdut.xc.vb2 PWL(0 0 8u 0 8.005u 1u)
.save v(xdut.xc.vb1) v(xdut.xc.vb2)

.control
tran 1n 10u
let loop_overshoot_pct = 0
let vbias_overshoot_pct = 0

* drain steps at 2 and 4 us, bias steps at 6 and 8 us
foreach k 1 2
  if $k = 1
    let ts = 2e-6
  else
    let ts = 4e-6
  end
  let ta = ts - 1e-6
  let tm = ts - 0.5e-6
  let tb = ts + 4e-6
  let tn = tb - 0.5e-6
  meas tran va avg v(xdut.xc.vb$k) from=$&ta to=$&tm
  meas tran v0 avg v(xdut.xc.vb$k) from=$&tm to=$&ts
  meas tran v1 avg v(xdut.xc.vb$k) from=$&tn to=$&tb
  let y = (v(xdut.xc.vb$k) - v0)/(v1 - v0)
  meas tran y_pk max y from=$&ts to=$&tb
  let e2 = abs(y - 1) - 0.02
  meas tran t2 when e2=0 cross=last from=$&ts to=$&tb
  let ov = 100*max(y_pk - 1, 0)
  let st2 = (t2 - ts)*1e9
  let stp = (v1 - v0)*1e3
  let drift = 100*(v0 - va)/(v1 - v0)
  echo "loop_overshoot_pct$k = $&ov"
  echo "loop_settle2_ns$k = $&st2"
  echo "loop_step_mv$k = $&stp"
  echo "loop_drift_pct$k = $&drift"
  let loop_overshoot_pct = max(loop_overshoot_pct, ov)

  let tv = ts + 4e-6
  let tw = tv + 2e-6
  let tu = tv - 0.5e-6
  let tx = tw - 0.5e-6
  meas tran w1 avg v(xdut.xc.vb$k) from=$&tu to=$&tv
  meas tran w2 avg v(xdut.xc.vb$k) from=$&tx to=$&tw
  let z = (v(xdut.xc.vb$k) - w1)/(w2 - w1)
  meas tran z_pk max z from=$&tv to=$&tw
  let zv = 100*max(z_pk - 1, 0)
  echo "vbias_overshoot_pct$k = $&zv"
  let vbias_overshoot_pct = max(vbias_overshoot_pct, zv)
end
echo "loop_overshoot_pct = $&loop_overshoot_pct"
echo "vbias_overshoot_pct = $&vbias_overshoot_pct"
.endc
.end
