# Review table: the design review's findings and what covers each

Each line names the test or run that covers a finding of the design review (DR-1 to DR-11) and
what it shows now. "Sign-off run" is `signoff run signoff/nestmatch_lna.toml` of 2026-12-22 on
made by .ci/run on a clean clone of commit 81c16e6, on the schematic with estimated wire loads (the
core is not drawn).

| finding | test or run | what it shows now |
|---|---|---|
| DR-1 stage-current mismatch | idle bench, rows stage1_current_mismatch and stage2_current_mismatch, 30 fixed-seed samples at tt (sign-off run) | met: stage 1 -4.34 to +5.78 % (sigma 2.76 %), stage 2 -6.05 to +5.07 % (sigma 2.88 %), sigma computed from the run's 30 samples (values.csv); the replica carries 237 uA, about half of M1 (docs/failures/bias-dibl-replica.md) |
| DR-2 power target | idle bench, row power, and its branch currents (sign-off run) | met: 2.29 mW at tt; M1 453 uA, M2 495 uA, bias branches 327 uA; the README says why power is above 1.5 mW |
| DR-3 reference pin | idle bench, row v_iref, and off bench, row off_current, every corner (sign-off run); the reference is an ideal 10 uA sink switched with en, no shunt | met: v_iref 0.377 V at least (ss_cold); off current 0.0014 uA at most (ss_hot) |
| DR-4 no gate resistance | RG1 = 2.6 ohm in cells/lna.spice; noise bench prints f_rg1; tests/test_sizing.py (M rises with finger width at fixed total width with RG, not without) | f_rg1 = 0.054 of F - 1 at tt (noise bench of the sign-off run); the sizing tests pass. M2's gate resistance is not modelled yet (datasheet, pending) |
| DR-5 frequency grid | sp bench: linear 2.40-2.48 GHz at 5 MHz with 2.44 GHz on the grid, 200 points a decade for K and Delta; `make dr5-grid`: the same deck at 2000 points a decade and at 200, `signoff sim` at tt | k_min 1.3488 at 200 a decade and 1.3484 at 2000 a decade (commit 81c16e6's circuit): within 0.01 |
| DR-6 gain reference | tests/test_dr6_attenuator.py: the tran and p1db decks with a matched 3 dB attenuator in place of the amplifier, and a mismatched case | matched: 3.0000 dB of loss from both decks (within 0.1 dB); the mismatched case reads S21, not the pin gain. iip3's gain reference is not covered by this test |
| DR-7 Miller capacitance | sp bench prints av1; s11 and nf rows on the whole amplifier (sign-off run) | av1 = 3.62 at tt (budget 4); the match was closed on the whole chain: S11 -13.94 dB, NF 3.19 dB at tt |
| DR-8 NF budget and PCSNIM | noise bench breakdown at each corner; sizing report's NF-against-CEX1 curve (docs/sizing.md); R_b1, R_b2 about 44 kohm | NF 3.19 dB (tt) to 3.95 dB (ss_hot); at tt F - 1 about 1.08: LG1 and LS1 0.48, M1 0.41, LD1 0.08, RG1 0.05, stage 2 0.05, R_b 0.015 |
| DR-9 gain spread against P1dB | rows s21 and ip1db at all four corners (sign-off run) | S21 13.80 dB (ss_hot) to 17.92 dB (ff_cold); input P1dB -9.71 dBm at worst (ff_cold), after a gain expansion (docs/failures/tran-p1db-expansion.md) |
| DR-10 stability beyond the ports | ringdown bench, own row ringdown, every corner (sign-off run) | met: ring_decay 8.5e-5 at most (ff_cold); k_min 1.017 at ff_cold is the smallest margin |
| DR-11 mirror ratio against enable time | settle bench, row enable_settle at ss_cold, t95_us at every corner | met: 1.57 us at ss_cold (limit 2 us); above the 0.5 us design target, set by R_b1 into CIN (docs/failures/bias-enable-settle.md) |
