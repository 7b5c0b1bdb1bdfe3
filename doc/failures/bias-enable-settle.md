# Bias: enable settling misses its design target (the 2 us limit holds)

**What failed.** The first cut's settle bench gave t95_us 1.59 at ss_cold against the
architecture's 0.5 us target (now 1 us). On the present circuit, the sign-off run of commit 5ed3e2f
(.ci/run on a clean clone, extracted core) gives 1.63 us at ss_cold: stage 1 settles in 1.38 us,
stage 2 in 1.63 us (the bench's t1_us and t2_us). The 2 us limit holds.

**Cause.** Not the mirror. Each stage's current is exponential in its gate voltage (gm/Id about
20), so 5% of current is about 2.5 mV of gate, and each gate charges through its R_b (43.8 kohm;
DR-8 wants at least 40 kohm) into the capacitance on it: g1 into CIN (2.4 pF, to the input that the
source holds) and Cgs1 + CEX1, g2 into CD1 (3.2 pF, to d1 and through LD1 to vdd) and Cgs2 + CEX2.
Closing 0.6 V to 2.5 mV takes about 5.5 time constants of 0.12 to 0.16 us.

**Fix.** Partly. CIN went from 4 to 2.4 pF (DR-15), which moved stage 1 from about 1.6 to 1.4 us.
CD1 rose to 3.2 pF in the retune on the extracted core, so stage 2 now sets the figure. Left open:
a smaller CD1 (the tuning's range would need a bound against the enable time), or a timed bypass of
R_b at enable, which would need a delay element that the IP does not have.
