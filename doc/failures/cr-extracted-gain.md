# Current-reuse variant: gain lost and tanks detuned on the extracted core

## What failed

The variant's passives were tuned on its schematic, which carries no wire loads. On the first
extraction of its drawn core (commit bc5ab0e, `signoff sim` of sp, noise and idle at each corner)
S21 at tt fell from 13.63 to 11.61 dB, its peak moved from 2.41 to 2.29 GHz (the own row
f_s21_peak wants 2.40 to 2.48 GHz at tt), and S22 read -8.50 dB at ss_hot and -8.57 dB at ss_cold
against the own row's -10 dB.

## Cause

Extraction adds 59 fF at d1, 91 fF at g2, 68 fF at i2 and 55 fF at d2 (the extracted netlist's
capacitors on each net), which pulls the interstage and output tanks down by 3 to 6%. The mid node
gains 0.95 pF beside CM, which is harmless (|Z(m)| 2.5 to 3.2 ohm, own row z_m).

## Fix

`make tune-cr` with the extracted core (sizing/tune.py, 25 generations and 150 polish steps,
seed 1, S21 targets 13 dB at tt and 12 dB at ss_hot, S21 at ff_cold refused above 15.3 dB, CD1's
side bounded at 25.4 um by the 57.9 fF that extraction puts between g2 and i2). Its result
(LG1 6.55 nH, LS1 2.05 nH, LD1 6.15 nH, LD2 7.35 nH, CEX1 3.9 um, CD1 25.4 um, CEX2 3.1 um) went
through `make tune-cr-p1db` first: input P1dB -28.43 dBm at ff_cold. CD2 is lna_output's, which
the cascade shares, so it stays at 13.7 um; with the redrawn core S22 at ff_cold then read
-9.70 dB, and a grid of LD1 (5.85 to 6.15 nH) against LD2 (7.25 to 7.55 nH) in the tuner's corner
check settled on LD1 6.00 nH and LD2 7.45 nH: the peak at 2.407 GHz at tt, S22 -10.36 dB and
S11 -10.41 dB at ff_cold.

## What stays missed

S21 at tt reads 12.83 dB against the 13 dB target on the extracted core, and 11.82 dB at ss_hot
against 12 dB. Three attempts on the passives, each on the extracted core:

| attempt | S21 at tt (dB) | S21 at ss_hot (dB) | NF at tt (dB) |
|---|---|---|---|
| tuner, evolution and polish, targets 13 and 12 dB | 12.77 | 11.73 | 3.96 |
| LD1 against LD2 grid around the tuner's result, ten points | 12.74 to 12.86 | 11.78 to 11.83 | 3.98 to 4.01 (the four points that printed it) |
| tuner, polish from the trimmed values, targets raised to 13.5 and 12.5 dB | 12.79 | 11.74 | 3.99 |

The gain is held by the current, as on the schematic (doc/failures/cr-targets-gain-noise.md):
each stage gives about 11 mS at the stack's current, and the tanks' parallel resistance is fixed
by Q = 8. The grid's best gain at tt came with the peak at 2.39 GHz, off the band. Both misses
stand in signoff/pending.
