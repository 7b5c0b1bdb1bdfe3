# Supply under drive, attempt 2: stage 2 degenerated at DC

This is one of three recorded attempts on the own row power_under_drive, the supply at -20 dBm of
available input at most 3 mW at every corner (DR-23), with M2 on a replica of its own (DR-22) and
the power within 1.65 mW at tt. The three and their common cause are summed up in
doc/failures/bias-stage2-own-replica.md. Figures come from `signoff sim` runs during the design, one
bench or scratch deck at one corner, on the schematic unless the extracted core is named.

**What was built and measured.** M2 of 7 fingers of 5 um at 300 uA over 1 kohm (seven units of its
replica's resistor) bypassed by 10 pF, a one-finger replica in a drain loop, stage 1 on a replica of
half its size (5 um fingers). The stage-2 sigma fell to 2.34%, but the mean current held by the DC
feedback turns stage 2's weak-inversion expansion into compression near a gate swing of I2/gm2:
ip1db -31.87 dBm at ff_cold with 15.3 dB of S21 (compression, against -30 dBm), the supply at -20
dBm 2.53 mW. With stage 1's gain bounded (Av1 <= 2.6), ip1db came to -30.44 dBm. vb2 then sat 0.15 V
under the drain loop's node at ss_hot, so M2 could not go denser with that loop.
