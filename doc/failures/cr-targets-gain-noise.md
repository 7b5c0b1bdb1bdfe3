# Current-reuse variant: S21, NF and P1dB targets missed at the stack's current

## What failed

On the schematic of commit 8ec6fff the variant holds every row of signoff/nestmatch_lna_cr.toml
at the four corners, but it misses five of the architecture's own targets. The figures below
are from build/try/0 (tt, ff_cold) and from the tuner's check of the same cells
(build/tune_check, ss_hot).

| target | figure | corner |
|---|---|---|
| S21 >= 16 dB | 13.63 dB | tt |
| NF <= 3.3 dB | 3.84 dB | tt |
| NF <= 4.3 dB | 4.64 dB | ss_hot |
| NF - NFmin <= 0.1 dB | 0.107 dB | tt |
| input P1dB >= -28 dBm | -28.90 dBm | ff_cold |

## Cause

The NF targets cannot be reached at 566 uA with the Q = 8 inductors. The input stage alone
(sizing/stage1.py, ideal CEX1 and CIN, a noiseless load for Av1 = 4) has its least NF at
1.25 uA/um, and the same calculation at that density gives the following.

| stack current | M1 | least NF of the input stage | LG1 |
|---|---|---|---|
| 600 uA | 96 x 5 um | 3.47 dB | 6.82 nH |
| 700 uA | 112 x 5 um | 3.31 dB | 5.60 nH |
| 800 uA | 128 x 5 um | 3.19 dB | 4.75 nH |
| 1000 uA | 160 x 5 um | 3.04 dB | 3.67 nH |

The rest of the chain adds about 0.3 dB (3.84 dB for the chain against 3.53 dB for the same M1
alone), so 3.3 dB at tt needs a stack near 1 mA, about 2.4 mW with the present bias branches.
LG1's loss alone is 0.27 of F - 1 at 600 uA. The ss_hot figure stays 0.8 to 0.9 dB above tt's
in every run, so NF <= 4.3 dB at ss_hot fails for the same reason.

The gain is held by the current. Both devices run near gm/Id = 19, so each stage has about
11 mS at 566 uA whatever its size. What is left is the tanks' parallel resistance, which Q = 8
fixes at 8*w*L, and the division at g2 between CD1 (bounded at 1.35 pF by the mid node's
ringing) and RB2 (about 720 ohm) with M2's input. A larger LD2 raises the output's Q, and S22 at
ss_hot already reads -10.1 to -11.3 dB.

The compression starts at M2's gate. At ff_cold's crossing d1 swings about 80 mV peak, Av1 =
3.46 times g1's swing, while M1 and M2 sit at nearly the same gm/Id, so the input P1dB follows
the voltage gain from the input to g2. Attempt 3 raised S21 at ff_cold by 0.8 dB and lowered
its P1dB by 0.5 dB, and ff_cold's S21 stands 1.6 to 1.9 dB above tt's. S21 >= 16 dB at tt and
P1dB >= -28 dBm at ff_cold therefore pull against each other at this current.

## Attempts

Every attempt was run from a copy of the cells with the decks of `make cr-benches`, in scratch
folders under build/try that are not committed. The figures
come from `signoff sim signoff/nestmatch_lna_cr.toml sp noise noisepar p1db idle --corner C
--samples 0 --out build/try/N/C` at tt, ss_hot, ss_cold and ff_cold, and the tuner's log of each
is build/try/N/tune.log.

1. Passives only (build/try/1): `python3 -m sizing.tune --top lna_cr --schematic --s21-tt 16.5
   --s21-ss-hot 12.5 --av1-max 3.3 --seed 1 --maxiter 8 --popsize 6 --polish 80 --workers 2`.
   The evolution found nothing better than the present values in 577 candidates, and the polish
   moved LG1 to 7.50 nH, LD1 to 5.95 nH, CEX1 to 4.3 um, CD1 to 26.0 um, CEX2 to 6.6 um and CD2
   to 13.8 um. Av1 fell from 3.46 to 3.33 at ff_cold and S21 did not rise.
2. M1 at the least-NF density, 96 x 5 um (build/try/2), RG1 1.39 ohm and the replica's copy of
   M1 at 34 fingers instead of 28, which keeps the stack near 579 uA at tt and lowers the
   replica's density from 1.6 to 1.3 uA/um. The passives were retuned with `--s21-tt 16
   --s21-ss-hot 12 --maxiter 0 --polish 200` to LG1 6.25 nH, LS1 2.50 nH, LD1 5.85 nH, LD2
   8.35 nH, CEX1 4.5 um and CD2 13.8 um. The larger Cgs1 lowers the input's Q, which gives the
   best P1dB of the three and the least S21 and the most NF.
3. M2 denser, 24 x 5 um (build/try/3), RG2 5.58 ohm, the replica's copy of M2 at 10 fingers and
   the vb2 diode at one finger, so that both copies stay at M2's new density and m stays at
   0.41 to 0.46 V. The passives were retuned with `--s21-tt 16.5 --s21-ss-hot 12.5 --av1-max 3.3
   --maxiter 0 --polish 150` to LS1 2.40 nH, LD1 7.05 nH, LD2 9.05 nH, CEX1 4.3 um, CIN 35.3 um,
   CEX2 6.3 um and CD2 14.1 um. M2's smaller input capacitance loses less across CD1, so S21
   rises by 0.6 dB at tt, and the gain at ff_cold takes the P1dB down with it.

| run | S21 tt (dB) | S21 ss_hot (dB) | NF tt (dB) | NF ss_hot (dB) | NF - NFmin tt (dB) | P1dB ff_cold (dBm) | power tt (mW) |
|---|---|---|---|---|---|---|---|
| present cells (build/try/0) | 13.63 | 12.47 | 3.84 | 4.64 | 0.107 | -28.90 | 1.635 |
| 1 (build/try/1) | 13.58 | 12.39 | 3.85 | 4.65 | 0.106 | -28.68 | 1.635 |
| 2 (build/try/2) | 12.49 | 11.31 | 4.08 | 4.94 | 0.085 | -27.91 | 1.620 |
| 3 (build/try/3) | 14.22 | 13.12 | 3.81 | 4.61 | 0.113 | -29.38 | 1.630 |

The rows of the configuration that these benches judge held at all four corners in every run.
The tuner's search was cut short by the time given to it, so the passives of attempts 2 and 3
may lie short of their own optimum by a few tenths of a dB.

## Status

The cells are unchanged. None of the attempts meets the five targets. Attempt 3 gives the most
S21 and the least NF, and it misses P1dB at ff_cold by more than the present cells. NF <= 3.3 dB
at tt needs a stack near 1 mA or input inductors of lower loss than Q = 8, and either lies
outside the variant's 1.65 mW and its external parts. Each target stands in signoff/pending with
the present figure and the best of the three attempts.
