* tran: single-tone transient gain at 2.44 GHz against S21 from .sp in the same deck
*
* Gain reference (the architecture, section Benches and figures; DR-6): gain = 2*V(rfout)/E and
* available input power E^2/(8*50 ohm), E the EMF of the source behind its 50 ohm, the load 50 ohm.
* One vsource is both the transient's sine and port 1 of the .sp analysis (z0 = 50): ngspice keeps a
* port's z0 in series with its EMF in a transient too, so Vs is E behind 50 ohm. Vl is port 2, a
* 0 V source behind 50 ohm: the load. The DR-6 attenuator test swaps the four .include lines below for
* a matched 3 dB attenuator named lna and expects -3.0 dB from this deck unchanged.
*
* Tone: -50 dBm available, E = sqrt(8*50*1e-8) = 2 mV amplitude, 24 dB below the P1dB budget; on
* the first cut the gain rose 0.1 dB from -45 to -40 dBm (expansion, growing with input power), so
* the tone's own level moves it by about 0.01 dB. Fundamental of V(rfout) by a Fourier integral over 49 whole
* periods (20.1 ns) after 30 ns of settling (the Q = 8 tanks decay with a time constant of about
* 1 ns; 100 ns of settling moved the gain by 0.006 dB on the first cut). The time step is held at
* a 256th of a period: on the first cut at tt the transient gain stood 0.049 dB above S21 at a 64th
* and 0.010 dB at a 256th, the integration error of the time step. If the .sp analysis fails,
* s21_tran_db and gain_err_db print no number, and the row fails as unparsed.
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
* S21 at 2.44 GHz between the same two ports
sp lin 1 2.44e9 2.44e9 0
let s21_tran_db = db(s_2_1)
set s21_db_str = "$&s21_tran_db"
* the transient: only V(rfout) is kept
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
