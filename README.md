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

All figures: sign-off run `signoff run signoff/nestmatch_lna.toml` of 2026-12-23, made by .ci/run
on a clean clone of commit 44d342a (build/signoff/nestmatch_lna/spec/values.csv and each bench's
run.log or command.log of that run), on the extracted core at every corner; the model rows are the
real-number model's, in Icarus Verilog and Verilator. tt: 1.8 V, 27 C; ss_hot: ss, 1.62 V,
85 C, res and cap high; ss_cold: ss, 1.62 V, -40 C, res and cap high; ff_cold: ff, 1.98 V, -40 C,
res and cap low. The run ended SIGNOFF PASS, with signoff/pending empty. The datasheet
(doc/datasheet.md) holds every figure of that run at every corner, tagged, with the FoM and the
plots.

| row | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| s21 (dB) | >= 7 | 10.57 | 8.87 | 10.89 | 12.34 | met (extracted) |
| nf (dB) | <= 5.5 | 3.97 | 4.86 | 3.06 | 2.96 | met (extracted) |
| s11 over 2.40-2.48 GHz (dB) | <= -8 | -14.17 | -17.85 | -20.77 | -10.33 | met (extracted) |
| k_min, 0.1-20 GHz | >= 1.001 | 2.004 | 2.473 | 2.193 | 1.638 | met (extracted) |
| delta_max, 0.1-20 GHz | <= 0.999 | 0.9980 | 0.9981 | 0.9980 | 0.9979 | met (extracted) |
| ip1db (dBm) | >= -30 | -22.35 | -19.87 | -18.86 | -25.96 | met (extracted); the first +/-1 dB crossing is expansion at every corner |
| power (mW) | <= 3 at tt | 1.60 | | | | met (extracted) |
| model_s21 (dB) | <= 1 | 0.0002 | 0.0014 | 0.0019 | 0.0009 | met (model against extracted) |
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
| model_nf (dB, own row) | <= 0.3 | 0.019 | 0.020 | 0.018 | 0.018 | met (model): its NF from output SNR against its NF parameter |
| model_p1db (dB, own row) | <= 1 | 0.004 | 0.005 | 0.005 | 0.006 | met (model): its input P1dB against the p1db bench's |
| model_enable (%, own row) | <= 10 | 0.04 | 0.06 | 0.03 | 0.04 | met (model): its enable time against the settle deck's |

The sigmas of the mismatch rows are computed from that run's 30 samples (values.csv).

Figures of the same run that gate nothing (each bench's run.log):

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| S21's peak (GHz) and 3 dB band (GHz), sp | 2.420, 2.243-2.740 | 2.390, 2.201-2.721 | 2.355, 2.169-2.682 | 2.445, 2.279-2.755 |
| Av1 = V(d1)/V(g1) at 2.44 GHz, sp (budget 4) | 3.05 | 2.58 | 2.88 | 3.69 |
| where k_min lies (GHz), sp | 2.43 | 2.40 | 2.37 | 2.43 |
| F - 1: LG1 + LS1 / LD1 / LS2 + LD2 / RG1 + RG2 / core, noise | 0.39 / 0.25 / 0.09 / 0.011 / 0.77 | 0.46 / 0.35 / 0.13 / 0.014 / 1.11 | 0.30 / 0.17 / 0.05 / 0.008 / 0.49 | 0.30 / 0.16 / 0.05 / 0.008 / 0.47 |
| small-signal gain and largest gain of the p1db sweep (dB) | 10.57, 11.96 at -20 dBm | 8.84, 10.37 at -17 dBm | 10.85, 12.32 at -16 dBm | 12.38, 13.90 at -23 dBm |
| drains at the level past the ip1db crossing (V), p1db | d1 1.65-1.97, d2 1.45-2.13 | d1 1.44-1.82, d2 1.23-1.96 | d1 1.42-1.86, d2 1.08-2.11 | d1 1.84-2.13, d2 1.65-2.32 |
| stage currents, full DC resistance / none (uA), idle | 362.5, 297.7 / 383.1, 306.5 | 368.0, 301.4 / 386.8, 309.5 | 343.1, 282.8 / 365.4, 292.3 | 350.7, 289.2 / 373.9, 299.2 |

Power at tt: 1.60 mW from 890 uA (idle bench of the run): M1 362 uA, M2 298 uA, and 230 uA in the
bias branches. Those are, by design, the reference's 10 uA through MP0, its 10 uA copy, the 25 uA
step and MP3's 190 uA (the replica's 180 and the drain loop's 10), 235 uA in all; the extracted
netlist names no device, so only the branches' total is measured. The
designed stage currents, 372 and 300 uA, sit between the inductor model's full series resistance
and none at DC (DR-16): -2.6/+3.0% and -0.8/+2.2% at tt.

Design targets of the architecture that this run does not reach (no limit is missed):
- S21 13 dB at tt and 9 dB at ss_hot: 10.57 and 8.87 dB. The extracted core's capacitance cost
  about 2.5 dB, and stage 1's gain is held by Av1 <= 4 at ff_cold (doc/failures/rf-gain-extracted-core.md).
- enable settling 1 us: 1.63 us at ss_cold; stage 2's gate, R_b2 (43.8 kohm, DR-8) into CD1
  (3.2 pF), is the slower of the two (doc/failures/bias-enable-settle.md).
- input P1dB -25 dBm at every corner: -25.96 dBm at ff_cold.
- mismatch sigma 3.3%: 3.39% for stage 1 on the extracted core (2.35% on the schematic), worst
  sample 7.7%, inside the 8% target (doc/failures/bias-mismatch-extracted.md).

The model (model/lna.sv) is the amplifier's complex envelope at 2.44 GHz: a gain composed from
three block runs on the extracted core at the corner (stage 1 with its input network, stage 2 with
the interstage, the output section: model/decks/, composed as two-ports in model/bench.py), noise
from the noise bench's NF, AM-AM compression with the transistors' expansion from the p1db bench's
levels, enable settling from the settle deck (a dead time and a first-order rise a stage), and a
power-down state. The command bench `model` writes its parameter file at each corner, runs the
model's four testbenches in both simulators and prints the model rows above.

The noise figure comes from ngspice .noise with the kit's BSIM model, which omits induced gate
noise. The layout is doc/layout.png (drawn by layout/png.py from build/gds/lna_core.gds).

## Commands

    make          # the drawn core (make gds), then every bench at tt through `signoff sim`, then the table
    make test     # CI: pytest (tests/), make gds, `signoff run signoff/lna_core.toml`, then
                  # `signoff run signoff/nestmatch_lna.toml`, then signoff/pending
    make gds      # layout/lna_core.py writes build/gds/lna_core.gds
    make layout-png  # doc/layout.png from that GDS
    make tune     # the passives tuned on the extracted core over the four corners (sizing/tune.py)
    make sizing   # the noise-measure sweep: writes doc/sizing.md and doc/sizing_contour.png
    make dr5-grid # DR-5: the sp bench at ten times its K density against the bench itself, at tt
    make model    # the model's four testbenches in Icarus and Verilator on PARAMS (default: the tt case)
    make plots LABEL="..."            # doc/plots/*.png from a sign-off run folder (RUN)
    make datasheet-tables LABEL="..." # the datasheet's tables from the same run

The project needs `signoff`, the machine's sign-off command. `signoff run signoff/lna_core.toml`
checks the drawn core (DRC in KLayout and Magic, netgen LVS, Magic extraction, and one row on the
core alone); `signoff run signoff/nestmatch_lna.toml` from the project's root judges every row of
the specification at its corners on the extracted core, and runs the planted faults. Only the
last line SIGNOFF PASS is a sign-off; SIGNOFF OPEN means that all that fails is listed in
signoff/pending, which `make test` prints. It also needs ngspice, Magic, netgen, KLayout's Python
module, Icarus Verilog (iverilog, vvp) and Verilator for the model, Python 3 with numpy, scipy, scikit-rf, matplotlib and pytest (.ci/run installs the Python
packages), and the SKY130 kit under $PDK_ROOT.

## Layout of the project

cells/ (one block a file), benches/ (one deck a measurement), model/ (the SystemVerilog model,
its testbenches, its driver run.py, and the model bench bench.py with its block decks in
model/decks/), layout/ (the core's klayout.db script and its picture), sizing/ (the noise-measure script and the tuning), tests/ (pytest, and
faults/ for planted bugs), signoff/ (configurations, locked limits' copy, pending), doc/
(datasheet and its plots with their scripts, sizing report, review table, layout picture,
failures/), .ci/run. Build products go to build/.
