# Bias: larger pmos mirror units put the enable time at 1.9 us

**What failed.** Units of 15 x 3 um in the last pmos step (p2, 37 units on 10 uA) gave a stage-2
sigma of 1.83% but an enable time of 1.89 us at ss_cold, against 2 us: nothing moved for 1.1 us
after en while p2 slewed (settle bench on the schematic, `signoff sim --schematic`).

**Cause.** Each mirror node slews its gate area on its own current, so at a fixed current the
spread and the delay trade against each other.

**Fix.** 10 x 2 um units at 5 uA with 25 uA into p2 (about 7 pF of gate), as in the landed
cascade: 1.40 us at ss_cold on the schematic. The design point itself was not kept
(doc/failures/bias-stage2-own-replica.md).
