* tran: single-tone transient gain at 2.44 ghz against s21 in the same deck
.include cells/ind_q8.spice
.include cells/lna_core.spice
.include cells/lna.spice
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iref iref 0 10u
Vs rfin 0 dc 0 sin(0 2m 2.44g) portnum 1 z0 50
Vl rfout 0 dc 0 portnum 2 z0 50
Xdut rfin rfout iref en vdd 0 lna
.control
let f0 = 2.44e9
let e_amp = 2e-3
let t_set = 30e-9
let t_end = t_set + 49/f0
let dt = 1/(256*f0)
let pin_dbm = 10*log10(e_amp^2/(8*50)/1e-3)
* s21 between the same ports
sp lin 1 2.44e9 2.44e9 0
let s21_tran_db = db(s_2_1)
set s21_db_str = "$&s21_tran_db"
* transient
save rfout
tran $&dt $&t_end 0 $&dt
let wc = v(rfout)*cos(2*pi*f0*time)
let ws = v(rfout)*sin(2*pi*f0*time)
let ic = 0
let is = 0
meas tran ic integ wc from=$&t_set to=$&t_end
meas tran is integ ws from=$&t_set to=$&t_end
let a_out = 2*sqrt(ic^2 + is^2)/(t_end - t_set)
if a_out > 0
  let gain_tran_db = 20*log10(2*a_out/e_amp)
else
  echo "tran: no output measured, the transient failed"
  let gain_tran_db = -999
end
let s21_tran_db = $s21_db_str
let gain_err_db = abs(gain_tran_db - s21_tran_db)
echo "pin_dbm = $&pin_dbm"
if gain_tran_db > -900
  echo "gain_tran_db = $&gain_tran_db"
  echo "s21_tran_db = $&s21_tran_db"
  echo "gain_err_db = $&gain_err_db"
else
  echo "tran: no figure printed (see above)"
end
.endc
.end
