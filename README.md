# nestmatch_lna

nestmatch_lna is a 2.44 GHz low-power low-noise amplifier IP for the Bluetooth LE receiver of a
wireless microcontroller, on SKY130 at 1.8 V, at transistor level: two inductively degenerated
common-source nfet_01v8 stages, the input matched by power-constrained simultaneous noise and input
matching (PCSNIM), a replica bias from a 10 uA reference, and an enable clamp. The core is drawn
(layout/lna_core.py, klayout.db) and passes Magic DRC, netgen LVS and Magic extraction; every row
below is measured on its extracted netlist (capacitance only). The five inductors (Q = 8 at
2.44 GHz) are lumped models outside the core. A real-number SystemVerilog model (model/lna.sv)
takes its parameters from block runs at each corner and runs in Icarus Verilog and Verilator; the
datasheet is doc/datasheet.md. The IP has no clocked logic: the enable inverter is two
transistors drawn in the core, so there is no digital flow (no OpenROAD run).

## Block diagram

```
                                  VDD                               VDD
                                   |                                 |
                                 [LD1] 5.45n                       [LD2] 7.05n
          RG1   LG1        CIN     | d1  RG2  CD1                    | d2     CD2
 RFIN o--[R]--[ L ]--in--||--+ g1  +--[R]--i2--||--+ g2              +-------||----+--o RFOUT
         0.36  7.85n         |     |               |                 |             |
                             +--|| M1              +--||    M2 ------+            RO 130
                             | CEX1| s1            | CEX2   | s2                   |
                             +-----+               +--------+                     CO 0.1p
                             |   [LS1] 3.15n       |      [LS2] 1.95n              |
                           R_b1    |             R_b2       |                     vss
                             |    vss              |       vss
   iref o--[ mirror, 2 steps ]--[ replica, drain loop ]--- vbias -----+
     en o--[ inverter, clamp of vbias ]
```

[L..], RG1 and RG2 are outside the drawn core: the inductors are external parts; RG1 and RG2
model M1's and M2's poly gate resistance, which the kit's model and a C-only extraction lack
(DR-4). RO-CO damps the output above the band (doc/failures/layout-extracted-core-unstable.md).

| block | file | holds |
|---|---|---|
| lna_stage1 | cells/lna_stage1.spice | M1 150 x 2 um x 0.15 um at 372 uA, CEX1, CIN |
| lna_stage2 | cells/lna_stage2.spice | CD1, M2 120 x 2 um x 0.15 um at 300 uA, CEX2 |
| lna_output | cells/lna_output.spice | CD2 (with LD2 the L-section to 50 ohm), the damping RO-CO |
| lna_bias | cells/lna_bias.spice | reference diode, two mirror steps, replica with its drain loop, R_b1, R_b2, decoupling, switches |
| lna_enable | cells/lna_enable.spice | inverter en -> enb, clamp of vbias |
| lna_core, lna | cells/lna_core.spice, cells/lna.spice | the drawn core; the IP with the inductors, RG1 and RG2 |

## Results

All figures come from the sign-off run `signoff run signoff/nestmatch_lna.toml` made by .ci/run on
a clean clone of commit 840f5d8 on 2026-12-23 (its spec/values.csv and each bench's run.log or
command.log), on the extracted core at every corner. The model rows are the real-number model's,
in Icarus Verilog and Verilator. The corners are tt (1.8 V, 27 C), ss_hot (ss, 1.62 V, 85 C, res
and cap high), ss_cold (ss, 1.62 V, -40 C, res and cap high) and ff_cold (ff, 1.98 V, -40 C, res
and cap low). signoff/lna_core.toml ended SIGNOFF PASS and signoff/nestmatch_lna.toml SIGNOFF OPEN:
its one miss, own row power_under_drive at ff_cold, stands in signoff/pending, which lists what is
not met or not built. The datasheet (doc/datasheet.md) holds every figure of that run at every corner,
tagged, with the FoM and the plots.

| row | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| s21 (dB) | >= 7 | 10.57 | 8.87 | 10.89 | 12.34 | met (extracted) |
| nf (dB) | <= 5.5 | 3.97 | 4.86 | 3.06 | 2.96 | met (extracted) |
| s11 over 2.40-2.48 GHz (dB) | <= -8 | -14.17 | -17.85 | -20.77 | -10.33 | met (extracted) |
| k_min, 0.1-20 GHz | >= 1.001 | 2.004 | 2.473 | 2.193 | 1.638 | met (extracted) |
| delta_max, 0.1-20 GHz | <= 0.999 | 0.9980 | 0.9981 | 0.9980 | 0.9979 | met (extracted) |
| ip1db (dBm) | >= -30 | -22.34 | -19.87 | -18.86 | -25.96 | met (extracted); the first +/-1 dB crossing is expansion at every corner |
| power (mW) | <= 3 at tt | 1.60 | | | | met (extracted) |
| model_s21 (dB) | <= 1 | 0.0007 | 0.0021 | 0.0023 | 0.0004 | met (model against extracted) |
| enable_settle (us) | <= 2 at ss_cold | | | 1.63 | | met (extracted) |
| stage1_current_mismatch (%), 30 samples | -10 to 10 | -7.35 to +7.01 (sigma 3.39) | | | | met (extracted) |
| stage2_current_mismatch (%), 30 samples | -10 to 10 | -6.54 to +7.69 (sigma 3.29) | | | | met (extracted) |
| tran_gain (dB) | <= 1 | 0.0038 | 0.0016 | 0.0015 | 0.0095 | met (extracted) |
| nf_typical (dB, stretch) | <= 4.5 at tt | 3.97 | | | | met (extracted) |
| iip3 (dBm, stretch) | >= -20 at tt | -15.60 | | | | met (extracted): IM3 slope 2.93 from -45 to -35 dBm, spread 0.49 dB |
| core_area (um2) | reported | 37765 (173.3 x 217.9 um) | | | | measured (drawn core's bounding box) |
| s21_ripple (dB, own row) | <= 1 | 0.24 | 0.42 | 0.64 | 0.21 | met (extracted) |
| s22 over the band (dB, own row) | <= -10 | -17.56 | -12.17 | -11.57 | -12.00 | met (extracted) |
| f_s21_peak (GHz, own row) | 2.40 to 2.48 at tt | 2.420 | | | | met (extracted) |
| power_target (mW, own row) | <= 1.65 at tt | 1.60 | | | | met (extracted) |
| off_current (uA, own row) | <= 1 | 0.0009 | 0.0026 | 0.0005 | 0.0007 | met (extracted) |
| v_iref (V, own row) | >= 0.3 | 0.667 | 0.564 | 0.376 | 0.759 | met (extracted) |
| ringdown (own row) | <= 0.1 | 8.7e-6 | 5.4e-6 | 5.8e-6 | 1.5e-5 | met (extracted) |
| power_under_drive (mW, own row) | <= 3 | 2.81 | 2.21 | 2.43 | 3.96 | not met at ff_cold, a level past the devices' range (3.29 mW at -22 dBm); listed in signoff/pending |
| loop_overshoot (%, own row) | <= 20 | 0.85 | 0.73 | 1.35 | 0.98 | met (extracted) |
| model_nf (dB, own row) | <= 0.3 | 0.019 | 0.020 | 0.018 | 0.018 | met (model): its NF from output SNR against its NF parameter |
| model_gain (dB, own row) | >= 7 | 10.57 | 8.87 | 10.89 | 12.34 | met (model): its gain testbench on the composed gain |
| model_p1db (dB, own row) | <= 1 | 0.0002 | 0.0035 | 0.0038 | 0.0002 | met (model): its input P1dB against the transistors' from the AM-AM deck |
| model_enable (%, own row) | <= 10 | 0.04 | 0.06 | 0.03 | 0.04 | met (model): its enable time against the settle deck's |

The sigmas of the mismatch rows are computed from that run's 30 samples (values.csv).

Figures of the same run that gate nothing (each bench's run.log):

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| S21's peak (GHz) and 3 dB band (GHz), sp | 2.420, 2.243-2.740 | 2.390, 2.201-2.721 | 2.355, 2.169-2.682 | 2.445, 2.279-2.755 |
| Av1 = V(d1)/V(g1) at 2.44 GHz, sp (budget 4) | 3.05 | 2.58 | 2.88 | 3.69 |
| where k_min lies (GHz), sp | 2.43 | 2.40 | 2.37 | 2.43 |
| F - 1: LG1 + LS1 / LD1 / LS2 + LD2 / RG1 + RG2 / core, noise | 0.39 / 0.25 / 0.09 / 0.011 / 0.77 | 0.46 / 0.35 / 0.13 / 0.014 / 1.11 | 0.30 / 0.17 / 0.05 / 0.008 / 0.49 | 0.30 / 0.16 / 0.05 / 0.008 / 0.47 |
| small-signal gain and largest gain of the p1db sweep (dB) | 10.57, 11.96 at -20 dBm | 8.84, 10.59 at -16 dBm | 10.85, 12.32 at -16 dBm | 12.38, 14.46 at -20 dBm |
| drains at the upper level of the ip1db bracket (V), p1db | d1 1.65-1.97, d2 1.45-2.13 | d1 1.45-1.81, d2 1.26-1.94 | d1 1.43-1.85, d2 1.11-2.08 | d1 1.85-2.12, d2 1.67-2.30 |
| stage currents, full DC resistance / none (uA), idle | 362.5, 297.7 / 383.1, 306.5 | 368.0, 301.4 / 386.8, 309.5 | 343.1, 282.8 / 365.4, 292.3 | 350.7, 289.2 / 373.9, 299.2 |

Power at tt is 1.60 mW from 890 uA (idle bench): M1 362 uA, M2 298 uA, and 230 uA in the bias
branches. By design those are the reference's 10 uA through MP0, its 10 uA copy, the 25 uA step
and MP3's 190 uA (the replica's 180 and the drain loop's 10), 235 uA in all. The extracted netlist
names no device, so only the branches' total is measured. The designed stage currents, 372 and
300 uA, sit between the inductor model's full series resistance and none at DC (DR-16), at
-2.6/+3.0% and -0.8/+2.2% at tt.

The architecture's design targets that this run misses (no limit of the specification is missed):

| target | figure | note |
|---|---|---|
| S21 >= 13.5 dB at tt, >= 11.5 dB at ss_hot | 10.57, 8.87 dB | M2 at M1's density loads d1 (DR-22); doc/failures/rf-gain-extracted-core.md; a denser M2 gave less gain at its current (doc/failures/bias-stage2-own-replica.md) |
| NF <= 3.5 dB at tt, <= 4.3 dB at ss_hot | 3.97, 4.86 dB | LD1 and M2 make a third of F - 1 (DR-22) |
| input P1dB >= -25 dBm at every corner | -25.96 dBm at ff_cold | expansion first at every corner (DR-23) |
| M2 at a higher density on a replica of its own | not built | every design point tried missed a row on the extracted core or at ff_cold (DR-22, doc/failures/bias-stage2-own-replica.md) |
| enable settling <= 1 us | 1.63 us at ss_cold | stage 2's gate, R_b2 into CD1 (doc/failures/bias-enable-settle.md) |
| mismatch sigma <= 2.5% on the extracted core, and three more seeds inside +/-10% | 3.39% and 3.29%; seeds 91 to 120 reach -11.05% | 2 um fingers (DR-20); doc/failures/bias-mismatch-extracted.md; 300 seeds in doc/design_review.rst, DR-20 |
| bias branches <= 120 uA | 230 uA | the replica at half of M1's current (DR-21); an undegenerated stage 1 needs about 155 uA of replica (doc/failures/bias-degenerated-input-stage.md) |
| S11 <= -10 dB and S22 <= -10 dB at the crossings | S11 -8.81 dB, S22 -9.59 dB at ff_hot_lv | doc/crossings.md; doc/failures/crossings-s22-fast-hot-low-caps.md; S22 listed in signoff/pending |

A design point with M2 at a higher density on a replica of its own, degenerated at DC through a
bypassed resistor, was drawn and tuned on its extracted core and not kept: it held the supply
under drive on the schematic and a stage-current sigma near 2% on its extracted core, but missed
S21 at ss_hot and S22 at ff_cold there.
doc/failures/bias-stage2-own-replica.md gives its figures and those of the other points tried.
The 300 seeds of the mismatch rows are recorded in doc/design_review.rst under DR-20.

The noise figure comes from ngspice .noise with the kit's BSIM model, which omits induced gate
noise. The layout is doc/layout.png (drawn by layout/png.py from build/gds/lna_core.gds). The
model is described in the datasheet, section Model.

## Benches

Every bench is a plain ngspice deck in benches/ that includes cells/lna.spice, feeds the amplifier
from {vdd} with the bench's ideal 10 uA drawn out of iref, and starts from a settled bias (no uic).
signoff supplies the models, the corner and the extracted core. Gain in the transient benches is
2*V(rfout)/E and input power the available E^2/(8*50 ohm), where E is the EMF of the source
behind its 50 ohm, so that the input match does not enter the figure (DR-6). Fundamentals and
tones are Fourier integrals over whole periods of every tone.

| bench | analysis | main figures |
|---|---|---|
| sp | .sp between two 50 ohm ports: 2.40-2.48 GHz at 5 MHz, 1-4 GHz at 5 MHz, 0.1-20 GHz at 200 points a decade; one .ac for Av1 | s21_db, s11_band_db, s22_band_db and s21_ripple_db over the band; f_s21_peak_ghz and bw_ghz; k_min, delta_max and where they lie; av1 = V(d1)/V(g1) |
| noise | .noise at 2.44 GHz, then 2.30-2.60 GHz at 10 MHz, load noisy=0 | nf_db referred to 290 K, the shares of F - 1 of LG1 and LS1, RG1, RG2, LD1, LS2 and LD2, and the core; nf_band_max_db |
| p1db | transients at 2.44 GHz, one for each available input level: -50, -40, -30, -26, -22, -20, -16 dBm and on in 4 dB steps until the first +/-1 dB crossing and -20 dBm are both passed, then a bisection of the crossing to 0.5 dB (9 or 10 transients a corner) | ip1db_dbm and p1db_kind (1 compression, -1 expansion), g_ss_db, g_max_db, the drains, gates and supply of each level and of the level past the crossing, pin_range_dbm; p_m20_mw, the supply power at -20 dBm, and m20_in_range |
| iip3 | two-tone transients at 2.43 and 2.45 GHz, -45, -40 and -35 dBm a tone | iip3_dbm, with the IM3 slope and the spread of the levels used |
| tran | one -50 dBm tone and .sp between the same ports | gain_err_db = gain against S21 at 2.44 GHz |
| idle | 3 us transient, averages over the last 1 us | p_mw, stage currents i1_ua and i2_ua and their deviation from the designed values, i_bias_ua, v_iref; the same with the inductors' series resistance removed (DR-16) |
| settle | en and the reference stepped on at 0.5 us | t95_us, the later of the two stage currents' last entry into 5% of final |
| off | en = 0 and the reference off, 2 us | i_off_ua, supply and reference current |
| ringdown | 100 uA, 1 ns pulses into g1, d1, g2 and d2, no input | ring_decay, the largest ratio of the ringing's envelope 18 ns after a pulse to that just after it |
| loop | 1 uA steps into the replica's drain at 2 us and into vbias at 4 us | loop_overshoot_pct and loop_settle2_ns of vbias after the drain step; vbias_overshoot_pct after the vbias step |
| model | three two-port block runs at 2.44 GHz, composed into S21; the sp deck; the model's gain testbench in Icarus Verilog and Verilator | gain_db, the model's gain (the lower of the two simulators); s21_err_db against the transistors' S21 |
| model_ext | the noise and settle decks, an AM-AM deck of a few levels (model/decks/amam.sp), then the model's NF, P1dB and enable testbenches in both simulators | nf_err_db, p1db_err_db, t95_err_pct |
| core_bias | the extracted core alone with ideal inductors (signoff/lna_core.toml) | i1_ua, i2_ua |

A few choices need their reason:
- ip1db is the first level at which the gain leaves the small-signal gain by 1 dB either way, so
  an expansion counts (DR-12). It is interpolated in dB between the two closest levels around the
  crossing. A level is valid while each drain stays above 0 V and each drain's peak stays within
  1.98 V of its gate's DC, and no figure is read from an invalid level at or below the crossing.
  Each level settles for 120 ns before its 49-period window, because the stages rectify under
  drive and the gates' mean returns through R_b with a time constant near 100 ns. The drift
  against the 49 periods before the window is printed for every level.
- The model's P1dB (model_ext) is compared with the crossing of the AM-AM deck's own levels,
  found by the p1db bench's rule, because benches share no results. That deck runs 4 to 6 levels,
  and in the sign-off run its crossing (amam_ip1db_dbm) lies within 0.09 dB of the p1db bench's
  ip1db_dbm at every corner: -22.40 against -22.34 dBm at tt, -19.88 against -19.87 at ss_hot,
  -18.94 against -18.86 at ss_cold and -25.96 against -25.96 at ff_cold.
- The loop bench's row reads the step into the replica's drain, whose response at vbias is the
  loop's closed-loop transfer, so its overshoot follows the phase margin. A step into vbias itself
  reads the closed-loop impedance of vbias instead, which has a zero of its own, so its overshoot
  is printed and not judged.
- IIP3 is read only where the IM3 product grows 3 dB per dB within 0.2 and the levels' IIP3
  spread is under 1 dB (DR-17). The deck tightens the simulator's tolerances (reltol 1e-5, vntol
  1e-11 V) because IM3 near 95 dB under the tones sat on the default ones' floor.
- ringdown compares the time derivative at the pulsed node, because the pulse's charge moves the
  gates' mean, which returns through R_b with a time constant near 100 ns and is no ringing. A
  Q = 8 tank decays by about 3e-8 between the two windows; a sustained oscillation reads near 1.
- The noise bench holds the source at 290 K by scaling the source resistor's noise from the
  circuit temperature, and names only the parts outside the core, whose extracted devices are
  renumbered.

## Sign-off time

.ci/run of commit 840f5d8 took 12 min 50 s on 8 cores with no other work beside it, and 63 CPU
minutes (61.6 user and 1.5 system, printed by .ci/run). On a 2-core machine that is about 32
minutes of work a core (an estimate, not run there), within CI's 120. The longer benches' times in
that run, each under the load of all the others, and their time-outs:

| bench | time under load (min) | time-out (min) |
|---|---|---|
| iip3 | 7.6 (tt) | 25 |
| p1db | 5.0 to 5.7 a corner | 20 |
| model_ext | 3.0 to 4.4 a corner | 15 |
| tran | 1.2 a corner | 30, signoff's default |
| ringdown | 0.6 a corner | 30, signoff's default |
| model | 0.3 a corner | 4 |

Every other bench takes under 0.3 minutes a run, and the 30 idle samples of the mismatch rows
take about 4 s each. The spec check took 601 s of the run, the four faults 88 s (72 s for the
whole amplifier's three, 16 s for the core's one), and pytest about 62 s.

## Commands

    make          # the drawn core (make gds), then every bench at tt through `signoff sim`, then the table
    make test     # CI: pytest (tests/), make gds, `signoff run signoff/lna_core.toml`, then
                  # `signoff run signoff/nestmatch_lna.toml`, then signoff/pending
    make gds      # layout/lna_core.py writes build/gds/lna_core.gds
    make layout-png  # doc/layout.png from that GDS
    make tune     # the passives tuned on the extracted core over the four corners (sizing/tune.py)
    make crossings   # the short benches at six crossings of the ranges, outside CI: doc/crossings.md
    make sizing   # the noise-measure sweep: writes doc/sizing.md and doc/sizing_contour.png
    make dr5-grid # DR-5: the sp bench at ten times its K density against the bench itself, at tt
    make model    # the model's four testbenches in Icarus and Verilator on PARAMS (default: the tt case)
    make plots LABEL="..."            # doc/plots/*.png from a sign-off run folder (RUN)
    make datasheet-tables LABEL="..." # the datasheet's tables from the same run

The project needs `signoff`, the machine's sign-off command. `signoff run signoff/lna_core.toml`
checks the drawn core (DRC in KLayout and Magic, netgen LVS, Magic extraction, one row on the core
alone, and the layout fault). `signoff run signoff/nestmatch_lna.toml`, from the project's root,
judges every row of the specification at its corners on the extracted core and runs the other
three planted faults. Only a last line that reads SIGNOFF PASS is a sign-off. SIGNOFF OPEN means
that all that fails is listed in signoff/pending, which `make test` prints. The project also needs
ngspice, Magic, netgen, KLayout's Python module, Icarus Verilog (iverilog, vvp) and Verilator for
the model, Python 3 with numpy, scipy, scikit-rf, matplotlib and pytest (.ci/run installs the
Python packages), and the SKY130 kit under $PDK_ROOT.

## Tuning

sizing/tune.py (`make tune`) sets only the passives of the signal path on the extracted core:
LG1, LS1, LD1, LS2 and LD2 (Q = 8) and the sides of CEX1, CIN, CD1, CEX2 and CD2. Each corner is
measured by an .sp sweep over the band at 5 MHz, one over 1 to 4 GHz at 20 MHz for the gain peak
and its 3 dB band, one over 0.1 to 20 GHz at 40 points a decade for K and |Delta|, an .ac run for
Av1 and a .noise run referred to 290 K. The cost is NF at tt plus penalties: 2*max(0, S11 - g11)
with g11 = -13 dB at tt and -11 dB elsewhere, 2*max(0, S22 + 11), 4*max(0, ripple - 0.8),
20*max(0, 1.1 - K), 4*max(0, Av1 - 3.9), 2*max(0, 13 - S21) at tt and 2*max(0, 9.5 - S21) at
ss_hot, 0.5*max(0, NF - 5) at ss_hot, 40*max(0, |f_peak - 2.44 GHz| - 0.015 GHz) at tt,
2*max(0, LG1 + LS1 - 18 nH), and 1e3 for a candidate whose run failed. The search is differential
evolution (seed 1, with the present values in the first population) and then Nelder-Mead. The
result is rounded to 0.05 nH and 0.1 um and checked at the four corners. Every simulation runs in
a folder of its own with its simulator settings written once, and a run whose log lacks the kit's
compatibility mode is rejected with the run named (DR-24). The bound on Av1 and the two S21 targets
are options (--av1-max, --s21-tt, --s21-ss-hot); a lower Av1 bound leaves stage 2 less swing and
raises the input P1dB of a stage 2 whose mean current is held.

## Layout of the project

cells/ (one block a file), benches/ (one deck a measurement), model/ (the SystemVerilog model,
its testbenches, its driver run.py, and the model benches' bench.py with its decks in
model/decks/), layout/ (the core's klayout.db script and its picture), sizing/ (the noise-measure
script and the tuner), tests/ (pytest, cases/ for the project's own test inputs, and faults/ for
planted bugs), signoff/ (configurations, the locked limits' copy, pending), doc/ (datasheet with
its plots and their scripts, sizing report, the review table design_review.rst, the crossings
record, layout picture, failures/), .ci/run. Build products go to build/.
