# Supply under drive, attempt 3: M2 dense on a diode replica, on the extracted core

This is one of three recorded attempts on the own row power_under_drive, the supply at -20 dBm of
available input at most 3 mW at every corner (DR-23), with M2 on a replica of its own (DR-22) and
the power within 1.65 mW at tt. The three and their common cause are summed up in
doc/failures/bias-stage2-own-replica.md. Figures come from `signoff sim` runs during the design, one
bench or scratch deck at one corner, on the schematic unless the extracted core is named.

**What was built and measured.** M2 of 9 fingers of 2 um at 318 uA over 1.7 kohm bypassed by 10 pF,
a diode replica of one finger over one resistor unit (a degenerated replica needs no drain loop),
stage 1 on a half-size replica, bias branches 240 uA, 1.61 mW. On the schematic: ip1db -27.9 dBm at
ff_cold (compression), 2.67 mW at -20 dBm, and on the extracted core, 30 samples at tt, sigma 2.12%
and 1.92%. The drawn core passed DRC, LVS and extraction. But the tuner on the extracted core
(`sizing/tune.py --av1-max 3.0`) reached only S21 9.14 dB at tt and 6.88 dB at ss_hot (against 7
dB), NF 5.30 dB at ss_hot, and S22 -5.55 dB at ff_cold (against -10 dB), with S22 at or under -11.2
dB at the other three corners.
