* p1db test network (tests/test_p1db_range.py): the limiter of p1db_tanh_in_range.spice, with d1
* swinging 50 times v(rfin) about 1 V, so that d1 falls below 0 V (at v(rfin) above 20 mV, about
* -24 dBm) before the gain falls 1 dB (near -19 dBm): the deck must print no ip1db_dbm.
.subckt lna rfin rfout iref en vdd vss
.param a_lim=0.05
Rin rfin vss 50
Bx x vss V = 2*a_lim*tanh(v(rfin)/a_lim)
Rout x rfout 50
Rir iref vdd 10k
Bd1 d1 vss V = 1.0 + 50*v(rfin)
Rd2 vdd d2 1k
Rd2l d2 vss 1meg
Xc vdd vss probe_gates
.ends lna
.subckt probe_gates vdd vss
Rg1a vdd g1 20k
Rg1b g1 vss 10k
Rg2a vdd g2 20k
Rg2b g2 vss 10k
.ends probe_gates
