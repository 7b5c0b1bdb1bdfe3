# Current-reuse variant: the 1 uA step into m overshoots 21.6% at ff_cold_high

**What failed.** The cr_loop bench at ff_cold_high (ff, 1.98 V, -40 C, passives high) read an
overshoot of V(m) of 21.6% after the 1 uA step into m, against 20%; the corners read 14.9 to
18.5%.

**Cause.** The step's overshoot comes from g2 following m through CD1 and LD1 below the band
(doc/failures/cr-mid-node-follower.md). High resistors raise RB2, and high capacitors raise CD1,
so the time constant RB2 C that sets the ringing is longest there, and fast devices raise gm2.

**Fix.** A lower RB2 or a smaller CD1 costs S21 at every corner. CVB2, which holds RB2's far end,
went from 8 to 11 pF instead (4 pF had given 29.7%). The step reads 19.0% at ff_cold_high in
`make crossings-cr` at commit 8ec6fff and 12.1 to 16.4% at the four corners. The larger CVB2 slows
vb2 at enable, which the start-up follower of doc/failures/cr-enable-vb2-slew.md pays back.
