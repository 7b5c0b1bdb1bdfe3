* idle: bias currents and power at steady state, from a transient
.include cells/ind_q8.spice
.include cells/lna_core.spice
.include cells/lna.spice
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iref iref 0 10u
Rs rfin 0 50
Rl rfout 0 50
Xdut rfin rfout iref en vdd 0 lna
.save v(vdd) i(Vdd) v(iref) v(xdut.xc.vbias)
.save i(l.xdut.xld1.l1) i(l.xdut.xld2.l1)
.control
* designed stage currents, as in cells/lna_bias.spice
let i1_nom = 372e-6
let i2_nom = 300e-6
* inductors as designed
tran 5n 3u
meas tran vdd_avg avg v(vdd) from=2u to=3u
meas tran idd avg i(Vdd) from=2u to=3u
meas tran i1 avg i(l.xdut.xld1.l1) from=2u to=3u
meas tran i2 avg i(l.xdut.xld2.l1) from=2u to=3u
meas tran vi avg v(iref) from=2u to=3u
meas tran vb avg v(xdut.xc.vbias) from=2u to=3u
let p_mw = -idd*vdd_avg*1e3
let i_dd_ua = -idd*1e6
let i1_ua = i1*1e6
let i2_ua = i2*1e6
let i1_dev_pct = 100*(i1/i1_nom - 1)
let i2_dev_pct = 100*(i2/i2_nom - 1)
let i_bias_ua = (-idd - i1 - i2)*1e6
echo "p_mw = $&p_mw"
echo "i_dd_ua = $&i_dd_ua"
echo "i1_ua = $&i1_ua"
echo "i2_ua = $&i2_ua"
echo "i1_dev_pct = $&i1_dev_pct"
echo "i2_dev_pct = $&i2_dev_pct"
echo "i_bias_ua = $&i_bias_ua"
echo "v_iref = $&vi"
echo "v_bias = $&vb"
set s_i1 = "$&i1_dev_pct"
set s_i2 = "$&i2_dev_pct"
* inductors without series resistance (DR-16)
alter r.xdut.xlg1.r1 = 1e-6
alter r.xdut.xls1.r1 = 1e-6
alter r.xdut.xld1.r1 = 1e-6
alter r.xdut.xls2.r1 = 1e-6
alter r.xdut.xld2.r1 = 1e-6
tran 5n 3u
meas tran vdd_z avg v(vdd) from=2u to=3u
meas tran idd_z avg i(Vdd) from=2u to=3u
meas tran i1_z avg i(l.xdut.xld1.l1) from=2u to=3u
meas tran i2_z avg i(l.xdut.xld2.l1) from=2u to=3u
let p_dc0_mw = -idd_z*vdd_z*1e3
let i1_dc0_ua = i1_z*1e6
let i2_dc0_ua = i2_z*1e6
let i1_dev_dc0_pct = 100*(i1_z/i1_nom - 1)
let i2_dev_dc0_pct = 100*(i2_z/i2_nom - 1)
let i1_sens_dc0_pct = i1_dev_dc0_pct - $s_i1
let i2_sens_dc0_pct = i2_dev_dc0_pct - $s_i2
echo "p_dc0_mw = $&p_dc0_mw"
echo "i1_dc0_ua = $&i1_dc0_ua"
echo "i2_dc0_ua = $&i2_dc0_ua"
echo "i1_dev_dc0_pct = $&i1_dev_dc0_pct"
echo "i2_dev_dc0_pct = $&i2_dev_dc0_pct"
echo "i1_sens_dc0_pct = $&i1_sens_dc0_pct"
echo "i2_sens_dc0_pct = $&i2_sens_dc0_pct"
.endc
.end
