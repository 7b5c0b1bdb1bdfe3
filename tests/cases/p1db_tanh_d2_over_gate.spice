* p1db test network (tests/test_p1db_range.py): the limiter of p1db_tanh_in_range.spice, with d2
* swinging 60 times v(rfin) about 1.6 V against g2 at vdd/3 (0.6 V), so that d2's peak less g2
* exceeds 1.98 V (at v(rfin) above 16 mV, about -26 dBm) before the gain falls 1 dB (near -19 dBm)
* while d2 stays above 0 V: the deck must print no ip1db_dbm.
.subckt lna rfin rfout iref en vdd vss
.param a_lim=0.05
Rin rfin vss 50
Bx x vss V = 2*a_lim*tanh(v(rfin)/a_lim)
Rout x rfout 50
Rir iref vdd 10k
Rd1 vdd d1 1k
Rd1l d1 vss 1meg
Bd2 d2 vss V = 1.6 + 60*v(rfin)
Xc vdd vss probe_gates
.ends lna
.subckt probe_gates vdd vss
Rg1a vdd g1 20k
Rg1b g1 vss 10k
Rg2a vdd g2 20k
Rg2b g2 vss 10k
.ends probe_gates
