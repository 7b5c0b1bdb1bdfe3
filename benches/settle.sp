* settle: enable to 95% of the final stage currents
.include cells/ind_q8.spice
.include cells/lna_core.spice
.include cells/lna.spice
Vdd vdd 0 {vdd}
Ven en 0 PWL(0 0 0.5u 0 0.501u {vdd})
Iref iref 0 PWL(0 0 0.5u 0 0.501u 10u)
Rs rfin 0 50
Rl rfout 0 50
Xdut rfin rfout iref en vdd 0 lna
.save i(l.xdut.xld1.l1) i(l.xdut.xld2.l1)
.save vdd#branch v(vdd)
.control
tran 2n 5u
meas tran i1f avg i(l.xdut.xld1.l1) from=4u to=5u
meas tran i2f avg i(l.xdut.xld2.l1) from=4u to=5u
meas tran i1d avg i(l.xdut.xld1.l1) from=3.5u to=4u
meas tran i2d avg i(l.xdut.xld2.l1) from=3.5u to=4u
let e1 = abs(i(l.xdut.xld1.l1)/i1f - 1) - 0.05
let e2 = abs(i(l.xdut.xld2.l1)/i2f - 1) - 0.05
meas tran t1 when e1=0 cross=last
meas tran t2 when e2=0 cross=last
let t1_us = (t1 - 0.5e-6)*1e6
let t2_us = (t2 - 0.5e-6)*1e6
let t95_us = max(t1_us, t2_us)
let i1_final_ua = i1f*1e6
let i2_final_ua = i2f*1e6
let drift_pct = 100*max(abs(i1d/i1f - 1), abs(i2d/i2f - 1))
echo "t95_us = $&t95_us"
echo "t1_us = $&t1_us"
echo "t2_us = $&t2_us"
echo "i1_final_ua = $&i1_final_ua"
echo "i2_final_ua = $&i2_final_ua"
echo "drift_pct = $&drift_pct"
let t_en = time - 0.5e-6
let i_ld1 = i(l.xdut.xld1.l1)
let i_ld2 = i(l.xdut.xld2.l1)
set wr_singlescale
set wr_vecnames
wrdata settle.txt t_en i_ld1 i_ld2

* peak supply power after en
let p_sup = -i(Vdd)*v(vdd)
meas tran p_en max p_sup from=0.5u to=5u
let p_peak_en_mw = p_en*1e3
echo "p_peak_en_mw = $&p_peak_en_mw"
set s_pen = "$&p_peak_en_mw"

* the reference arriving with en already high
let v_sup = v(vdd)[0]
alter @Ven[pwl] = [ 0 $&v_sup 5e-6 $&v_sup ]
tran 2n 5u
let p_sup = -i(Vdd)*v(vdd)
meas tran p_ref max p_sup from=0.5u to=5u
let p_peak_ref_mw = p_ref*1e3
let p_peak_mw = max($s_pen, p_peak_ref_mw)
echo "p_peak_ref_mw = $&p_peak_ref_mw"
echo "p_peak_mw = $&p_peak_mw"
.endc
.end
