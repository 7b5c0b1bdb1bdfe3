* off: current drawn with the amplifier disabled
.include cells/ind_q8.spice
.include cells/lna_core.spice
.include cells/lna.spice
Vdd vdd 0 {vdd}
Ven en 0 0
Iref iref 0 0
Rs rfin 0 50
Rl rfout 0 50
Xdut rfin rfout iref en vdd 0 lna
.save i(Vdd) v(iref) v(xdut.xc.vbias) @Iref[c]
.control
tran 10n 2u
meas tran idd avg i(Vdd) from=1u to=2u
meas tran iref_avg avg @Iref[c] from=1u to=2u
meas tran vi avg v(iref) from=1u to=2u
meas tran vb avg v(xdut.xc.vbias) from=1u to=2u
let i_vdd_ua = -idd*1e6
let i_ref_ua = abs(iref_avg)*1e6
let i_off_ua = i_vdd_ua + i_ref_ua
echo "i_off_ua = $&i_off_ua"
echo "i_vdd_ua = $&i_vdd_ua"
echo "i_ref_ua = $&i_ref_ua"
echo "v_iref_off = $&vi"
echo "v_bias_off = $&vb"
.endc
.end
