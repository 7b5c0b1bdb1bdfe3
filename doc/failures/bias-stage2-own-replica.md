# Bias and RF: M2 on a replica of its own, three attempts

Issue 11 asked for M2 at a higher density than M1 on a replica branch of its own (DR-22), bias
branches of at most 120 uA with a stage-current sigma of at most 2.5% (DR-20, DR-21), and the supply
at -20 dBm of available input at most 3 mW at every corner (DR-23), all within 1.65 mW at tt. Three
design points were built and measured, each in a note of its own, and a fourth was simulated. None
holds every row, so the landed circuit (commit 7e9320f) stays. Every figure below comes from
`signoff sim` runs during the design, one bench or scratch deck at one corner, on the schematic
unless the extracted core is named. The scratch decks (each stage's mean current and gain under
drive, K from 50 MHz) were not kept.

**Attempt 1: a plain replica for a denser M2.** doc/failures/bias-stage2-plain-replica.md

**Attempt 2: stage 2 degenerated at DC.** doc/failures/bias-stage2-dc-degenerated.md

**Attempt 3: M2 dense on a diode replica, on the extracted core.**
doc/failures/bias-stage2-diode-replica.md

**A fourth point: the landed stage 2 with soft degeneration.** The landed M2 (120 fingers of 2 um)
over 300 ohm bypassed by 10 pF on a diode replica of 12 fingers, the rest as landed: 1.80 mW at tt,
and at ff_cold a gain already 2.1 dB down at -28 dBm and a supply of 3.29 mW at -20 dBm, since stage
1 also rectifies (350 to 729 uA on the schematic). With 100 ohm instead (M1's replica cut to 70
fingers to pay for M2's, 1.65 mW), the gain at ff_cold was 0.76 dB down at -28 dBm and the supply
about 3.8 mW at -20 dBm, and M2's diode replica, no longer divided by gm*R, put M2 about 60% over
its replica's ratio through DIBL. Neither was drawn. A plain 25 ohm in series with LS2, no bypass,
on the landed extracted core (a scratch top cell): S21 7.06 dB at ss_hot and S11 -7.7 dB at ff_cold
before any re-tune, and still 3.34 mW at -20 dBm at ff_cold.

**Cause.** Class-A output power is about I2^2*R_d2/2, so with the mean current held, the input P1dB
falls with stage 1's gain and with gm2/I2, and a linear M2 gives about 4 dB less gain than M1's
density at the same current. A small M2 also leaves d2 little capacitance of its own: LD2 grows to
11 to 15 nH, the output L-section's ratio rises, and its match, set by the MIMs, moves up by about
8% from tt to ff_cold (MIM capacitance is 11.5% low there), so S22 fails at one end. Stage 1's
replica (155 uA for a sigma near 2.1%) leaves no current to buy the gain back within 1.65 mW. A
shunt MIM at d2 (CP2) was tuned to its least size.

**Fix.** Open. The landed circuit stays, with its figures. The output match exists only on the
extracted core: the landed circuit's S22 on the schematic is -4.7 dB at 2.40 GHz at tt, so S22 is
judged after extraction. The drawing of attempt 3 (DRC, LVS and extraction clean, with one-finger
arrays and 0.69 um resistor units) is layout/lna_core.py of commit 73d3948. The own row
power_under_drive is added and stays in signoff/pending with its figure.
