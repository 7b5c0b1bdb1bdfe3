# tran-ringdown-silent-zero: a failed transient printed ring_decay = 0

**What failed.** On a stand-in network whose operating point failed (scratch run, plain ngspice),
the ringdown deck still printed `ring_decay = 0`: every measure failed, the running maximum kept
its starting value 0, and a lone max of 0.1 would have read as met.

**Cause.** In ngspice a failed `meas` leaves its vector as it was (here, undefined), and the
deck's running maximum started at 0 with no check that any ratio was computed.

**Fix.** Before each window the deck sets the first-window swings to 0 and the last-window swings
to -1; a first window under 1 uV at rfout or 1 V/us at the node (a pulse into no node, or a failed
transient) or a last window left at -1 voids the run: the deck says why and prints no ring_decay,
so the row fails as missing. The p1db, iip3 and tran decks guard their Fourier integrals the same
way (a zero amplitude voids the run and prints no figure).
