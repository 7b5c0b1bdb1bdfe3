# Bias: M2 on a small plain replica of its own spread 6.5%

**What failed.** M2 at a higher density than M1 on a replica branch of its own, 21 fingers of
5 um against a replica of 3, both with their sources at ground, gave a stage-2 sigma of 6.48% in
the idle bench's 30 samples at tt on the schematic (1.59 mW), against 1.84% for the same replica
ratio with DC degeneration (a `signoff sim --schematic` run of each during the design).

**Cause.** A stage's current follows gm/Id times its threshold difference against the replica,
and at a fixed current that spread grows as gm/Id*sqrt(J): a plain replica that keeps sigma
near 3% at 2.5 uA/um would need about 300 uA, at 6 uA/um more than the whole supply.

**Fix.** Stage 2's source goes to s2 through 1 kohm (seven units of the replica's resistor) bypassed
by 10 pF, so its spread is divided by 1 + gm*R, about 5, and its replica can be one finger of
M2's seven at 43 uA.
