* p1db test network: the limiter of p1db_tanh_in_range.spice with a = 20 mV, so that the gain
* falls 1 dB near -27 dBm, below the -20 dBm level that the deck always runs.
.subckt lna rfin rfout iref en vdd vss
.param a_lim=0.02
Rin rfin vss 50
Bx x vss V = 2*a_lim*tanh(v(rfin)/a_lim)
Rout x rfout 50
Rir iref vdd 10k
Rd1 vdd d1 1k
Rd1l d1 vss 1meg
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
