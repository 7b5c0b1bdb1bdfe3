# tran-step-error: the time step alone moved the transient gain by 0.05 dB

**What failed.** The tran deck with its time step held at a 64th of a period read the transient
gain 0.049 dB above S21 on the first cut at tt (scratch run, plain ngspice, kit's tt models): a
small share of the row's 1 dB, but a sixth of the architecture's 0.3 dB target, and from the
method, not the circuit.

**Cause.** The integration error of the trapezoidal rule at 64 steps a period; it fell to 0.010 dB
at 256 steps a period (100 ns of settling in place of 30 ns changed it by 0.006 dB).

**Fix.** tran holds the step at a 256th of a period (2.5 s a run). p1db keeps a 64th: its figure is
a difference of gains at one step, in which the offset cancels; iip3 uses a 128th (a 256th with
reltol 1e-4 moved IIP3 by 0.03 dB).
