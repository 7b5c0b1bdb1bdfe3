# tran-ringdown-tail: a non-oscillating bias tail read as ringing

**What failed.** A first ringdown probe (1 ns, 100 uA pulses into g1, d1, g2, d2 of the first cut
at tt; peak-to-peak of each node's voltage in the first and the last 2 ns of a 20 ns window) gave
0.24 at g2, where V(rfout) for the same pulse gave 4e-5: a decaying circuit came close to the
row's 0.1.

**Cause.** The pulse's 100 fC moves the mean of g2 (and g1) by tens of mV; it returns through R_b
(40 kohm) with a time constant near 100 ns. That tail is no ringing, but its slope over 2 ns is
comparable to the RF swing left at the node.

**Fix.** At the pulsed node the deck measures the peak-to-peak of the voltage's time derivative,
which a slow tail hardly moves and a ringing at 2.44 GHz keeps in full (g2: 1e-4); at rfout, AC
coupled, the voltage itself. Checked on stand-in networks of parallel tanks at 2.44 GHz in place
of the amplifier (scratch runs, plain ngspice): Q = 8 read 3.5e-8, Q = 100 read 0.25, a lossless
tank 1.0, and a pulse into a net that does not exist printed no ring_decay.
