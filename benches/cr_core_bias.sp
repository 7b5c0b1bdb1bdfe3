* cr_core_bias: stack current and the mid node's impedance of the variant's core alone
.include cells/lna_cr_core.spice
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iref iref 0 10u
LD1 m d1 10n
LD2 vdd d2 10n
LS1 s1 0 2n
LS2 s2 m 2n
RG2 d1 i2 1.0
Rin in 0 50
Rout out 0 50
* 1 A of ac into m, so that v(m) reads |Z(m)| in ohm; no dc, so the transient does not see it
Im 0 m dc 0 ac 1
Xc in s1 d1 i2 m s2 d2 out iref en vdd 0 lna_cr_core
.save i(LS1) i(LD2) v(m) v(iref)
.control
tran 5n 3u
meas tran i1 avg i(LS1) from=2u to=3u
meas tran i2 avg i(LD2) from=2u to=3u
meas tran vm avg v(m) from=2u to=3u
meas tran vi avg v(iref) from=2u to=3u
let i1_ua = i1*1e6
let i2_ua = i2*1e6
echo "i1_ua = $&i1_ua"
echo "i2_ua = $&i2_ua"
echo "v_m = $&vm"
echo "v_iref = $&vi"
ac lin 1 2.44e9 2.44e9
let z_m_ohm = mag(v(m))
echo "z_m_ohm = $&z_m_ohm"
.endc
.end
