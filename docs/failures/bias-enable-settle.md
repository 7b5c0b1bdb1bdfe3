# Bias: enable settling misses its 0.5 us design target (the 2 us limit holds)

**What failed.** The settle bench (en and the reference stepped on at 0.5 us from the clamped off
state) gives t95_us 1.33 (tt), 1.56 (ss_hot), 1.59 (ss_cold), 1.11 (ff_cold): under the 2 us
limit at ss_cold, over the architecture's 0.5 us design target at every corner. Stage 2 alone
settles in 0.56 to 0.70 us; stage 1 sets the figure.

**Cause.** Not the mirror: vbias is within 2 mV of final 0.35 us after the step (tt). M1's gate g1
charges through R_b1 (43.8 kohm, DR-8: at least 40 kohm) into CIN (4 pF, to the input, which
the source holds) and Cgs1 + CEX1: tau about 0.19 us, read from the gate's waveform. M1's current
is exponential in its gate voltage (gm/Id about 17), so 5% of current is 3 mV of gate: the
gate must close 0.65 V to 3 mV, about 5.4 tau.

**Fix.** Open. Within lna_bias, R_b cannot drop below 40 kohm (DR-8). The remedies are outside
this block: a smaller CIN (it is sized at ten times Ct), or a timed bypass of R_b1 at enable,
which would need a delay element the IP does not yet have. Reported to the lead.
