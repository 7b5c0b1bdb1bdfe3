# tran-iip3-floor: IIP3 from one level, on loose tolerances (DR-17)

**What failed.** The first iip3 deck reported IIP3 at -40 dBm per tone and printed the figures at
-45 and -35 dBm beside it; the design review (DR-17) found -10.93 dBm reported while the deck's own
figures failed its rule (spread 1.43 dB, IM3 slope 2.73). Rewritten to sweep -60 to -30 dBm, the
deck at ngspice's default tolerances (scratch run build/benches/iip3_tol, working-tree cells during
the retune after commit bfde081, tt) moved each level's IIP3 by up to 0.35 dB between two
consecutive 100 ns windows and read the figure 0.9 dB low.

**Cause.** The deck judged one level and printed the others as comments. IM3 at -60 dBm per tone is
about -149 dBm at the load (10 nV), far under the default vntol (1 uV) and reltol (1e-3).

**Fix.** benches/iip3.sp runs at reltol 1e-5, vntol 1e-11, abstol 1e-14 (drift at most 0.008 dB in
the same scratch runs; abstol 1e-13 put -60 dBm on a floor; tighter stopped with a time step too
small) and prints iip3_dbm only as the mean over the longest run of levels whose every step has
an IM3 slope of 3 +/- 0.2, and only if their IIP3 spread is under 1 dB; the slope, spread and drift
are printed with it.
