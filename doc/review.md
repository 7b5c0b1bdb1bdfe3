# Review table: the design review's findings and what covers each

Each line names the test or run that covers a finding of the design review (DR-1 to DR-18) and
what it shows now. "Sign-off run" is `signoff run signoff/nestmatch_lna.toml` of 2026-12-22, made
by .ci/run on a clean clone of commit 5ed3e2f, on the extracted netlist of the drawn core at every
corner (values.csv and each bench's run.log of that run); "core run" is `signoff run
signoff/lna_core.toml` of the same .ci/run.

| finding | test or run | what it shows now |
|---|---|---|
| DR-1 stage-current mismatch | idle bench, rows stage1_current_mismatch and stage2_current_mismatch, 30 fixed-seed samples at tt (sign-off run); fault dr1_small_replica (tests/faults/dr1_small_replica.patch: the replica at a fifth of M1's fingers) | met: stage 1 -7.35 to +7.01 % (sigma 3.39 %), stage 2 -6.54 to +7.69 % (sigma 3.29 %), sigma computed from the run's 30 samples; stage 1's sigma is over the 3.3 % budget (doc/failures/bias-mismatch-extracted.md). The fault turns stage1_current_mismatch from met to missed (faults check: 2 of 2 passed) |
| DR-2 power target | superseded by DR-14 | see DR-14 |
| DR-3 reference pin | idle bench, row v_iref, and off bench, row off_current, every corner (sign-off run); the reference is an ideal 10 uA sink switched with en, no shunt | met: v_iref 0.376 V at least (ss_cold); off current 0.0026 uA at most (ss_hot) |
| DR-4 no gate resistance | RG1 = 0.357 ohm and RG2 = 0.446 ohm in cells/lna.spice (gates contacted at both ends in layout/lna_core.py); noise bench prints f_rg1, f_rg2; tests/test_sizing.py (M rises with finger width at fixed total width with RG, not without) | f_rg1 + f_rg2 = 0.011 of F - 1 at tt (sign-off run); the sizing tests pass |
| DR-5 frequency grid | sp bench: linear 2.40-2.48 GHz at 5 MHz with 2.44 GHz on the grid, 200 points a decade for K and Delta; `make dr5-grid` at tt on the extracted core | k_min 2.00439 at 200 a decade and 2.00428 at 2000 a decade (commit 5ed3e2f's circuit, `make dr5-grid` in the working tree): within 0.01 |
| DR-6 gain reference | tests/test_dr6_attenuator.py: the tran and p1db decks with a matched 3 dB attenuator in place of the amplifier, and a mismatched case | passes in the .ci/run of 5ed3e2f (21 tests passed). iip3's gain reference is not covered by this test |
| DR-7 Miller capacitance | sp bench prints av1; s11 and nf rows on the whole amplifier; `make tune` closes the match on the whole chain with Av1 <= 3.9 at every corner in its objective | av1 3.05 (tt), 2.58, 2.88, 3.69 (ff_cold), all <= 4; S11 -14.17 dB, NF 3.97 dB at tt (sign-off run) |
| DR-8 NF budget and PCSNIM | noise bench breakdown at each corner; sizing report's NF-against-CEX1 curve (doc/sizing.md); R_b1, R_b2 43.8 kohm | NF 2.96 (ff_cold) to 4.86 dB (ss_hot); at tt F - 1 = 1.50: LG1 and LS1 0.39, LD1 0.25, LS2 and LD2 0.09, RG1 and RG2 0.011, the core (M1, M2, R_b, RO, bias) 0.77. The core's devices are one share on the extracted netlist (its devices are renumbered) |
| DR-9 gain spread against P1dB | rows s21 and ip1db at all four corners (sign-off run) | S21 8.87 dB (ss_hot) to 12.34 dB (ff_cold); input P1dB -25.96 dBm at worst (ff_cold), by expansion |
| DR-10 stability beyond the ports | ringdown bench, own row ringdown, every corner (sign-off run) | met: ring_decay 1.5e-5 at most (ff_cold); k_min 1.638 at ff_cold |
| DR-11 mirror ratio against enable time | settle bench, row enable_settle at ss_cold | met: 1.63 us (limit 2 us); over the 1 us target, set by stage 2's gate (doc/failures/bias-enable-settle.md) |
| DR-12 P1dB read past the supply | p1db bench: ip1db is the first level at which the gain leaves +/-1 dB of small-signal, either way; every level prints the drains' peaks, the gates' DC and the supply current, and a level with a drain below 0 V or more than 1.98 V above its gate voids the figure; tests/test_dr12_p1db_range.py (closed-form networks that compress, expand or leave the range) | expansion first at every corner: -22.35 (tt), -19.87, -18.86, -25.96 dBm (ff_cold). At the level past the crossing d2 swings 1.45-2.13 V at tt and 1.65-2.32 V at ff_cold, inside the range (sign-off run); the test passes. The model's AM-AM table (model/bench.py) takes the p1db deck's levels only up to the first one out of range, so the model's P1dB rests on in-range levels: model_p1db 0.004 to 0.006 dB from the bench's at the four corners (sign-off run of 44d342a); tests/test_model_bench.py checks that the table stops there |
| DR-13 gain peak below the band | sp bench prints f_s21_peak_ghz, bw_ghz, s21_ripple_db, f_kmin_ghz; own rows f_s21_peak (tt) and s21_ripple (every corner) | met: peak at 2.420 GHz at tt (2.355 to 2.445 GHz over the corners), 3 dB band 2.243-2.740 GHz at tt, ripple 0.21 to 0.64 dB; k_min lies at 2.37 to 2.43 GHz with values 1.64 to 2.47 |
| DR-14 power held by M2 | idle bench, rows power and power_target (own row, <= 1.65 mW at tt) | met: 1.60 mW at tt; M2 at 300 uA (first cut 500), M1 362 uA, bias branches 230 uA. M2 went from 260 to 300 uA for gain on the extracted core (doc/failures/rf-gain-extracted-core.md) |
| DR-15 MIM bottom plates on the gates | cells: CIN and CD1 with the top plate (first terminal) on g1 and g2; the core run's LVS matches each MIM's plates in the schematic's order; s11 and nf rows on the extracted core | LVS passed (core run); the bottom plates' substrate capacitance lands on in and i2 (`signoff extract signoff/lna_core.toml` of the same layout: in to vss 20 fF, i2 to vss 26 fF); S11 -10.33 dB at worst (ff_cold); CIN 2.4 pF |
| DR-16 bias calibrated to the inductors' DC resistance | idle bench: a second transient with the inductors' series resistance removed prints i1_dev_dc0_pct, i2_dev_dc0_pct; the nominal currents in lna_bias's header are centred between the two | at tt -2.57 / +2.99 % (stage 1) and -0.77 / +2.17 % (stage 2) with full and no DC resistance (sign-off run) |
| DR-17 figures that no committed run makes | this table, the README and the cells cite the sign-off run or the `make tune` run by folder; the iip3 bench prints its slope and spread and no figure off the 3:1 slope | iip3 -15.60 dBm from -45 to -35 dBm, IM3 slope 2.93 (steps 2.85 and 3.00), spread 0.49 dB (sign-off run). The datasheet's tables and plots are written by committed scripts (doc/datasheet_tables.py, doc/plots.py) from the sign-off run of 44d342a, which each names; a figure the run did not print stops the script |
| DR-18 output not matched | sp bench prints s22_band_db; own row s22 (every corner); fault dr18_output_unmatched (LD2 back to the first cut's 9.4 nH) | met: S22 -17.56 (tt), -12.17, -11.57, -12.00 dB; the fault turns s22 from met to missed (faults check of the sign-off run) |
