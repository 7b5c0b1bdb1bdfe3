# Bias: DC degeneration of the input stage made its input negative below the band

**What failed.** A lean bias was tried that degenerated both stages at DC. M1's source reached
s1 through 600 ohm of res_high_po (ten units of its replica's resistor) bypassed by a 10 pF MIM,
and M2's through 700 ohm and 5 pF. Each stage's spread against a replica of a tenth of its size
was then divided by 1 + gm*R, and the bias branches fell to 132 uA (sigma 1.49% and 1.48% in the
idle bench's 30 samples on the schematic, 1.60 mW). With the passives of the landed cascade, an
S-parameter sweep from 50 MHz on the schematic showed |S11| above 1 from 75 MHz to 700 MHz at tt
(1.0067 at 345 MHz) and K down to -3.6e6, so the amplifier was no longer unconditionally stable
(a scratch deck of `sp dec 50 0.05e9 20e9` beside the sp bench, `signoff sim --schematic`).

**Cause.** Below the series resonance of LS1 with the bypass (3.15 nH with 10 pF, about 0.9 GHz)
the source impedance is capacitive, and a capacitive source under a transconductor gives the
gate a negative resistance of about -gm/(w^2*Cgs*Cs), near -600 ohm at 300 MHz for M1. The R
across the bypass cannot damp it unless R*Cs stays below 1/wT, which leaves no bypass at all.

**Fix.** None for stage 1: its replica stays a plain copy at its own density, and its area sets
stage 1's spread and most of the bias current. Stage 2 alone can be degenerated (no K below 1.05
from 50 MHz to 20 GHz at tt, ss_cold and ff_cold), which the next attempts used
(doc/failures/bias-stage2-own-replica.md).
