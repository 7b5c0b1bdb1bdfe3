# tran-p1db-settle: 30 ns of settling read the driven gain low

**What failed.** The first p1db deck settled each level for 30 ns before its Fourier window. A
400 ns transient at -20 dBm available (first cut: M1 81 x 2 um at 450 uA, M2 90 x 2 um at 500 uA,
tt, plain ngspice on the kit's tt models) showed the output amplitude still rising after 30 ns:
over a 49-period window it stood 0.14 dB below its value at 380 ns after 20 ns, 0.09 dB after
50 ns, 0.04 dB after 100 ns, 0.01 dB after 200 ns. The two-tone deck at -40 dBm per tone read IIP3
0.16 dB higher after 50 ns of settling than after 250 ns.

**Cause.** Under drive both stages rectify (their mean currents rose from 442 and 498 uA to 793 uA
and 1.2 mA at -20 dBm) and the gates' nonlinear capacitance moves the mean of g1 and g2; those
return to vbias only through R_b (40 kohm) on the gate capacitance, a time constant near 100 ns,
far slower than the Q = 8 tanks (about 1 ns).

**Fix.** p1db settles 150 ns per level (between the 0.04 dB at 100 ns and the 0.01 dB at 200 ns), iip3 settles 200 ns;
the README, section Benches, gives the reason.
