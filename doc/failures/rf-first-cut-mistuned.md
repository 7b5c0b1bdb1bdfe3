# RF chain: the first cut was mistuned (S11 -4 dB, K 0.76)

**What failed.** The first cut (LG1 7.5n, LS1 1.6n, LD1 6n, LS2 0.8n, LD2 6n, CEX1 9.85 x 9.85 um)
gave at tt S21 9.6 dB, S11 -4.0 dB over the band, k_min 0.76 and Av1 1.67
(`signoff sim signoff/nestmatch_lna.toml sp --corner tt --samples 0`); ff_cold gave k_min 0.58.
The gain peaked near 2.8 GHz, and K dipped below 1 near 3.2 GHz.

**Cause.** The passives were first estimates from hand formulas on stage 1 alone: the Miller share
of Cgd1 (DR-7), the wire loads and the second stage's input were not counted, so both tanks and
the input resonance sat above the band, and LS2 was too small to damp stage 2.

**Fix.** The nine passives were tuned on the whole chain at tt in a scratch script (ngspice .sp and
.noise on the same cells, replica-style bias, differential evolution with a fixed seed): least NF
with S11 <= -14 dB, S21 14 to 16 dB, K >= 1.3 and Av1 <= 4 as penalties. Result at tt: S21 15.7 dB,
S11 -14.0 dB, NF 3.21 dB, k_min 1.35, Av1 3.6; the sign-off run of 2026-12-22 on commit 1835016 held every binding
row at the four corners (k_min 1.013 at ff_cold is the smallest margin).
