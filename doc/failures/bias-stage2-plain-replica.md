# Supply under drive, attempt 1: a plain replica for a denser M2

This is one of three recorded attempts on the own row power_under_drive, the supply at -20 dBm of
available input at most 3 mW at every corner (DR-23), with M2 on a replica of its own (DR-22) and
the power within 1.65 mW at tt. The three and their common cause are summed up in
doc/failures/bias-stage2-own-replica.md. Figures come from `signoff sim` runs during the design, one
bench or scratch deck at one corner, on the schematic unless the extracted core is named.

**What was built and measured.** M2 of 21 fingers of 5 um at 2.9 uA/um on a replica of 3 fingers,
sources at ground, gave a stage-2 sigma of 6.48% in 30 samples at tt. A stage's current follows
gm/Id times its threshold difference against the replica, and at a fixed current that spread grows
as gm/Id*sqrt(J). A plain replica that keeps sigma near 3% at 2.5 uA/um needs about 300 uA.
