# nestmatch_lna

nestmatch_lna is a 2.44 GHz low-power low-noise amplifier IP for the Bluetooth LE receiver of a
wireless microcontroller, on SKY130 at 1.8 V, at transistor level: two inductively degenerated
common-source nfet_01v8 stages, the input matched by power-constrained simultaneous noise and input
matching (PCSNIM), a replica bias from a 10 uA reference, and an enable clamp. The five inductors
(Q = 8 at 2.44 GHz) are lumped models outside the core. This view is the schematic with estimated
wire loads; the drawn core, the SystemVerilog model and the datasheet are not built yet
(signoff/pending).

## Block diagram

```
                                  VDD                               VDD
                                   |                                 |
                                 [LD1] 11.2n                       [LD2] 9.4n
          RG1   LG1        CIN     | d1      CD1                     | d2     CD2
 RFIN o--[R]--[ L ]--in--||--+ g1  +--------||----+ g2               +-------||----o RFOUT
         2.6  10.6n          |     |              |                  |
                             +--|| M1             +--||    M2 -------+
                             | CEX1| s1           | CEX2   | s2
                             +-----+              +--------+
                             |   [LS1] 2.15n      |      [LS2] 2.8n
                           R_b1    |            R_b2       |
                             |    vss             |       vss
   iref o--[ mirror, 2 steps ]--[ replica, drain loop ]--- vbias -----+
     en o--[ inverter, clamp of vbias ]
```

| block | file | holds |
|---|---|---|
| lna_stage1 | cells/lna_stage1.spice | M1 81 x 2 um x 0.15 um at 450 uA, CEX1, CIN |
| lna_stage2 | cells/lna_stage2.spice | CD1, M2 90 x 2 um x 0.15 um at 500 uA, CEX2 |
| lna_output | cells/lna_output.spice | CD2 (with LD2 the L-section to 50 ohm) |
| lna_bias | cells/lna_bias.spice | reference diode, two mirror steps, replica with its drain loop, R_b1, R_b2, decoupling, switches |
| lna_enable | cells/lna_enable.spice | inverter en -> enb, clamp of vbias |
| lna_core, lna | cells/lna_core.spice, cells/lna.spice | the core; the IP with the inductors, RG1 and the wire loads |

## Results

Sign-off run `signoff run signoff/nestmatch_lna.toml` of 2026-12-22, made by .ci/run on a clean
clone of commit 81c16e6 (figures from build/signoff/nestmatch_lna/spec/values.csv of that run), on
the schematic with estimated wire loads at every corner. tt: 1.8 V, 27 C; ss_hot: ss, 1.62 V, 85 C,
res and cap high; ss_cold: ss, 1.62 V, -40 C, res and cap high; ff_cold: ff, 1.98 V, -40 C, res and
cap low.

| row | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| s21 (dB) | >= 7 | 15.84 | 13.80 | 15.37 | 17.92 | met (schematic) |
| nf (dB) | <= 5.5 | 3.19 | 3.95 | 2.58 | 2.41 | met (schematic) |
| s11 over 2.40-2.48 GHz (dB) | <= -8 | -13.94 | -12.62 | -11.74 | -13.42 | met (schematic) |
| k_min, 0.1-20 GHz | >= 1.001 | 1.349 | 1.763 | 1.711 | 1.017 | met (schematic) |
| delta_max, 0.1-20 GHz | <= 0.999 | 0.9978 | 0.9979 | 0.9978 | 0.9975 | met (schematic) |
| ip1db (dBm) | >= -30 | -6.85 | -4.66 | -6.19 | -9.71 | met (schematic); see the note on gain expansion |
| power (mW) | <= 3 at tt | 2.29 | | | | met (schematic) |
| model_s21 (dB) | <= 1 | | | | | pending: the model is not built |
| enable_settle (us) | <= 2 at ss_cold | | | 1.57 | | met (schematic) |
| stage1_current_mismatch (%), 30 samples | -10 to 10 | -4.34 to +5.78 (sigma 2.76) | | | | met (schematic) |
| stage2_current_mismatch (%), 30 samples | -10 to 10 | -6.05 to +5.07 (sigma 2.88) | | | | met (schematic) |
| tran_gain (dB) | <= 1 | 0.0009 | 0.0006 | 0.0009 | 0.0011 | met (schematic) |
| nf_typical (dB, stretch) | <= 4.5 at tt | 3.19 | | | | met (schematic) |
| iip3 (dBm, stretch) | >= -20 at tt | -10.93 | | | | met (schematic) |
| core_area (um2) | reported | | | | | pending: not drawn |
| off_current (uA, own row) | <= 1 | 0.0002 | 0.0014 | 0.00001 | 0.00003 | met (schematic) |
| v_iref (V, own row) | >= 0.3 | 0.667 | 0.564 | 0.377 | 0.758 | met (schematic) |
| ringdown (own row) | <= 0.1 | 5.4e-5 | 3.5e-5 | 3.7e-5 | 8.5e-5 | met (schematic) |

Every binding figure is on the schematic, not yet on the extracted core, so none is signed off.
The sigmas of the mismatch rows are computed from that run's 30 samples.
Gain expansion: in the same run's p1db bench the gain rises 1 dB above its small-signal value at
about -20 dBm at every corner and peaks 1.7 to 2.8 dB above it (at -15 to -12 dBm) before it falls
1 dB below it at the ip1db figure: both stages rectify under drive
(docs/failures/tran-p1db-expansion.md). Power is above the specification's "about 1.5 mW" because
the replica carries about half of M1's current for the mismatch rows (DR-1, DR-2): M1 453 uA, M2
495 uA, bias branches 327 uA at tt (idle bench of the same run). The noise figure comes from
ngspice .noise with the kit's BSIM model, which omits induced gate noise.

## Commands

    make          # every bench at tt through `signoff sim`, then the table (build/signoff/tt/spec/table.md)
    make test     # CI: pytest (tests/), then `signoff run signoff/nestmatch_lna.toml`, then signoff/pending
    make sizing   # the noise-measure sweep: writes docs/sizing.md and docs/sizing_contour.png
    make dr5-grid # DR-5: the sp bench at ten times its K density against the bench itself, at tt

The project needs `signoff`, the machine's sign-off command: `signoff run signoff/nestmatch_lna.toml`
from the project's root judges every row of the specification at its corners. Only its last line
SIGNOFF PASS is a sign-off; SIGNOFF OPEN means that all that fails is listed in signoff/pending,
which `make test` prints. It also needs ngspice, Python 3 with numpy, scipy, scikit-rf, matplotlib
and pytest (.ci/run installs them), and the SKY130 kit under $PDK_ROOT.

## Layout of the project

cells/ (one block a file), benches/ (one deck a measurement), sizing/ (the noise-measure script),
tests/ (pytest), signoff/ (configuration, locked limits' copy, pending), docs/ (sizing report,
review table, failures/), .ci/run. Build products go to build/.
