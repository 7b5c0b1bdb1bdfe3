* p1db test network (tests/test_p1db_range.py): an expanding network in place of the amplifier, no
* transistors. 50 ohm into rfin; rfout driven through 50 ohm by x = 2*a*sinh(v(rfin)/a), so the gain
* 2*V(rfout)/E is 0 dB at small signal and rises with level (1 dB up near -16 dBm for a = 50 mV).
* The probe nets of the p1db deck sit at DC inside the devices' range.
.subckt lna rfin rfout iref en vdd vss
.param a_lim=0.05
Rin rfin vss 50
Bx x vss V = 2*a_lim*sinh(v(rfin)/a_lim)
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
