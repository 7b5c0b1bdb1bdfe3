# Current-reuse variant: the stack current with the inductors' DC resistance removed reads up to 17.5% high

**What failed.** The idle bench's 30 samples at each corner (schematic of commit 55caeef, every finger of M1 and its
replica a separate device, designed stack current 566 uA) keep the stack within -7.2% to +8.4%
with the inductors' model resistance, but with that resistance removed the same samples run
from 0.0% to +17.5% (tt +4.3 to +16.4%, ss_hot +4.4 to +15.3%, ss_cold 0.0 to +14.7%, ff_cold
+2.7 to +17.5%). Sigma of the stack current is 2.1 to 2.7% over the four corners.

**Cause.** LS1's model resistance (about 4.5 ohm for 2.35 nH) degenerates M1 at DC and not its
replica, and M1 runs near gm/Id = 20, so the two DC cases of the inductors sit 7 to 9% apart at
every corner. An on-chip copy of that drop under the replica only moves both cases together,
because it stays when the inductor's resistance is removed. Centred between the cases, each sits
about 4.5% off, which leaves about 5.5% for the worst of 30 samples, a sigma near 2.4% and less.

**Attempts.**
1. A copy of LS1's drop under the replica's source (doc/failures/cr-replica-source-resistor.md):
   the kit's resistor heads made it nine times too large, and it would not narrow the gap.
2. The designed current centred over the corners with the model resistance (566 uA): the
   locked rows hold at all four corners, the zero-resistance case does not.
3. The tuner's LS1 came down from 3.15 to 2.35 nH, which narrowed the gap from 9.3% to 7 to 9%.

**Status.** The locked mismatch rows are met; the zero-resistance case stays outside +/-10% and
is listed in signoff/pending with these figures. Holding both cases needs the stack to sense its
own source (s1) or a replica of far larger area than 1.65 mW allows.
