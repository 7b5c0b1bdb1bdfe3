# Current-reuse variant: a 10 ohm copy of LS1's drop in the replica came out near 90 ohm

**What failed.** To centre the stack current between the inductors' DC cases, a res_high_po of
w = 5.73 um and l = 0.2 um (about 10 ohm of body) was put under the replica's common source. The
stack rose from 545 to 730 uA at tt against a replica of about 180 uA (idle exploration deck).

**Cause.** The kit's res_high_po carries a head resistance at each end (58.8 ohm at w = 5.73 um,
718 ohm at w = 0.35 um, read from the device's rhead), so no single short device comes near
10 ohm.

**Fix.** The resistor was removed. The designed stack current is stated between the two DC cases
instead, as the cascade does, and the replica keeps M1's finger and density.
