# Benches: p1db and iip3 ran out of time on the extracted core

**What failed.** With lna_core extracted (commit b177904), the p1db bench at tt stopped at
signoff's 5-minute limit after 3 of its levels (`signoff sim signoff/nestmatch_lna.toml p1db
--corner tt`: "ngspice had not finished after 5 minutes"); a single 30 ns transient of that deck
took 16.7 s, with or without ngspice's KLU solver. iip3, at a 128th of a period and 300 ns a
level over 7 levels, would have taken far longer.

**Cause.** The extracted netlist gives each finger of M1, M2 and the replica as a transistor of
its own (about 400 BSIM devices against about 20 in the schematic), so each time step costs about
3.5 ms.

**Fix.** p1db: a 32nd of a period, 120 ns of settling, and levels -50, -40, -34, -30, then 1 dB
steps from -28 dBm (the sweep still stops two levels past the crossing): 8.6 minutes at tt, and in
the sign-off run of commit 5ed3e2f its small-signal gain read 10.566 dB against the sp bench's
10.568 dB, each level's drift under 0.01 dB. iip3: a 64th of a period, 150 ns of settling, levels
-45, -40 and -35 dBm: IM3 slope 2.93, spread 0.49 dB in that run. Both benches' time limits went to
30 and 40 minutes.
