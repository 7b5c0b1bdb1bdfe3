# nestmatch_lna

nestmatch_lna is a 2.44 GHz low-power low-noise amplifier IP for the Bluetooth LE receiver of a
wireless microcontroller, on SKY130 at 1.8 V, at transistor level: two inductively degenerated
common-source nfet_01v8 stages, the input matched by power-constrained simultaneous noise and input
matching (PCSNIM), a replica bias from a 10 uA reference, and an enable clamp. The core is drawn
(layout/lna_core.py, klayout.db) and passes Magic DRC, netgen LVS and Magic extraction; every row
of the cascade's results is measured on its extracted netlist (capacitance only). The five inductors (Q = 8 at
2.44 GHz) are lumped models outside the core. A real-number SystemVerilog model (model/lna.sv)
takes its parameters from block runs at each corner and runs in Icarus Verilog and Verilator; the
datasheet is doc/datasheet.md. The IP has no clocked logic: the enable inverter is two
transistors drawn in the core, so there is no digital flow (no OpenROAD run). A second top, the
current-reuse variant lna_cr, stacks both stages on one current and is judged by the same limits
on its own drawn and extracted core (section Current-reuse variant).

## Block diagram

```
                                  VDD                               VDD
                                   |                                 |
                                 [LD1] 5.35n                       [LD2] 7.15n
          RG1   LG1        CIN     | d1  RG2  CD1                    | d2     CD2
 RFIN o--[R]--[ L ]--in--||--+ g1  +--[R]--i2--||--+ g2              +-------||----+--o RFOUT
         0.36  8.9n          |     |               |                 |             |
                             +--|| M1              +--||    M2 ------+            RO 130
                             | CEX1| s1            | CEX2   | s2                   |
                             | 27f |               | 50f    |                      |
                             +-----+               +--------+                     CO 0.1p
                             |   [LS1] 3.2n        |      [LS2] 1.8n               |
                           R_b1    |             R_b2       |                     vss
                             |    vss              |       vss
   iref o--[ mirror, 2 steps ]--[ replica, drain loop ]--- vbias -----+
     en o--[ inverter, clamp of vbias ]
```

[L..], RG1 and RG2 are outside the drawn core: the inductors are external parts; RG1 and RG2
model M1's and M2's poly gate resistance, which the kit's model and a C-only extraction lack
(DR-4). RO-CO damps the output above the band (doc/failures/layout-extracted-core-unstable.md).
The MIM values are the kit's nominal area and perimeter capacitance of the drawn squares.

| block | file | holds |
|---|---|---|
| lna_stage1 | cells/lna_stage1.spice | M1 150 x 2 um x 0.15 um at 372 uA, CEX1 (3.5 um square), CIN |
| lna_stage2 | cells/lna_stage2.spice | CD1, M2 120 x 2 um x 0.15 um at 300 uA, CEX2 |
| lna_output | cells/lna_output.spice | CD2 (with LD2 the L-section to 50 ohm), the damping RO-CO |
| lna_bias | cells/lna_bias.spice | reference diode, two mirror steps, replica with its drain loop, R_b1, R_b2, decoupling, switches |
| lna_enable | cells/lna_enable.spice | inverter en -> enb, clamp of vbias |
| lna_core, lna | cells/lna_core.spice, cells/lna.spice | the drawn core; the IP with the inductors, RG1 and RG2 |

## Results

All figures come from the sign-off run `signoff run signoff/nestmatch_lna.toml` made by .ci/run on
a clean clone of commit 55caeef on 2026-12-23 (its spec/values.csv and each bench's run.log or
command.log), on the extracted core at every corner. The model rows are the real-number model's,
in Icarus Verilog and Verilator. The corners are tt (1.8 V, 27 C), ss_hot (ss, 1.62 V, 85 C, res
and cap high), ss_cold (ss, 1.62 V, -40 C, res and cap high) and ff_cold (ff, 1.98 V, -40 C, res
and cap low). In that run signoff/lna_core.toml ended SIGNOFF PASS and signoff/nestmatch_lna.toml
ended SIGNOFF OPEN. Its one miss is the own row power_under_drive, 3.88 mW at -20 dBm at ff_cold
and met at -20 dBm at the other three corners; at higher levels the supply exceeds 3 mW at every
corner (the datasheet's operating conditions give the largest input). The row is out of reach
after three recorded attempts (the row's out_of_reach, doc/failures/bias-stage2-own-replica.md),
and stands in signoff/pending with everything else that is not met or not built. The datasheet
(doc/datasheet.md) holds every figure of that run at every corner, tagged, with the FoM and the
plots.

| row | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| s21 (dB) | >= 7 | 10.54 | 8.83 | 10.86 | 12.33 | met (extracted) |
| nf (dB) | <= 5.5 | 3.95 | 4.84 | 3.06 | 2.93 | met (extracted) |
| s11 over 2.40-2.48 GHz (dB) | <= -8 | -13.52 | -15.50 | -14.26 | -10.30 | met (extracted) |
| k_min, 0.1-20 GHz | >= 1.001 | 1.923 | 2.358 | 2.084 | 1.577 | met (extracted) |
| delta_max, 0.1-20 GHz | <= 0.999 | 0.9980 | 0.9981 | 0.9980 | 0.9978 | met (extracted) |
| ip1db (dBm) | >= -30 | -22.96 | -20.62 | -19.68 | -26.41 | met (extracted); the first +/-1 dB crossing is expansion at every corner |
| power (mW) | <= 3 at tt | 1.60 | | | | met (extracted) |
| model_s21 (dB) | <= 1 | 0.0008 | 0.0021 | 0.0023 | 0.0000 | met (model against extracted) |
| enable_settle (us) | <= 2 at ss_cold | | | 1.63 | | met (extracted) |
| stage1_current_mismatch (%), 30 samples | -10 to 10 | -5.63 to +6.32 (sigma 3.10) | | | | met (extracted) |
| stage2_current_mismatch (%), 30 samples | -10 to 10 | -4.71 to +7.78 (sigma 2.85) | | | | met (extracted) |
| tran_gain (dB) | <= 1 | 0.0040 | 0.0017 | 0.0019 | 0.0095 | met (extracted) |
| nf_typical (dB, stretch) | <= 4.5 at tt | 3.95 | | | | met (extracted) |
| iip3 (dBm, stretch) | >= -20 at tt | -15.96 | | | | met (extracted), IM3 slope 2.92 from -45 to -35 dBm, spread 0.54 dB |
| core_area (um2) | reported | 37765 (173.3 x 217.9 um) | | | | measured (drawn core's bounding box) |
| s21_ripple (dB, own row) | <= 1 | 0.36 | 0.51 | 0.72 | 0.19 | met (extracted) |
| s22 over the band (dB, own row) | <= -10 | -16.71 | -11.51 | -11.06 | -13.13 | met (extracted) |
| f_s21_peak (GHz, own row) | 2.40 to 2.48 at tt | 2.405 | | | | met (extracted) |
| nf_excess (dB, own row) | <= 0.2 | 0.098 | 0.054 | 0.090 | 0.144 | met (extracted): NF - NFmin at 2.44 GHz |
| power_target (mW, own row) | <= 1.65 at tt | 1.60 | | | | met (extracted) |
| off_current (uA, own row) | <= 1 | 0.0009 | 0.0026 | 0.0005 | 0.0007 | met (extracted) |
| v_iref (V, own row) | >= 0.3 | 0.667 | 0.564 | 0.376 | 0.759 | met (extracted) |
| ringdown (own row) | <= 0.1 | 8.8e-6 | 5.4e-6 | 5.8e-6 | 1.5e-5 | met (extracted) |
| power_under_drive (mW, own row) | <= 3 | 2.78 | 2.20 | 2.41 | 3.88 | not met at ff_cold, a level past the devices' range (3.23 mW at -22 dBm); met at -20 dBm at the other three corners; at higher levels the supply exceeds 3 mW at every corner; out of reach after three recorded attempts, listed in signoff/pending |
| enable_power_peak (mW, own row), supply's peak after en and after a late reference | <= 3 | 1.60 | 1.46 | 1.38 | 1.73 | met (extracted); added after that run, figures from the settle deck (`signoff sim signoff/nestmatch_lna.toml settle` at commit 236e912, whose cascade circuit is that run's) |
| loop_overshoot (%, own row) | <= 20 | 0.85 | 0.74 | 1.35 | 0.99 | met (extracted) |
| model_nf (dB, own row) | <= 0.3 | 0.019 | 0.020 | 0.018 | 0.018 | met (model): its NF from output SNR against its NF parameter |
| model_gain (dB, own row) | >= 7 | 10.54 | 8.82 | 10.86 | 12.33 | met (model): its gain testbench on the composed gain |
| model_p1db (dB, own row) | <= 1 | 0.0001 | 0.0011 | 0.0023 | 0.0018 | met (model): its input P1dB against the transistors' from the AM-AM deck |
| model_enable (%, own row) | <= 10 | 0.06 | 0.02 | 0.05 | 0.06 | met (model): its enable time against the settle deck's |

The sigmas of the mismatch rows are computed from that run's 30 samples (values.csv).

Figures of the same run that gate nothing (each bench's run.log):

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| S21's peak (GHz) and 3 dB band (GHz), sp | 2.405, 2.228-2.719 | 2.375, 2.188-2.701 | 2.340, 2.156-2.658 | 2.430, 2.262-2.737 |
| Av1 = V(d1)/V(g1) at 2.44 GHz, sp (budget 4) | 2.90 | 2.46 | 2.77 | 3.53 |
| where k_min lies (GHz), sp | 2.45 | 2.43 | 2.40 | 2.45 |
| F - 1: LG1 + LS1 / LD1 / LS2 + LD2 / RG1 + RG2 / core, noise | 0.42 / 0.23 / 0.08 / 0.011 / 0.74 | 0.50 / 0.32 / 0.13 / 0.014 / 1.09 | 0.33 / 0.16 / 0.05 / 0.008 / 0.48 | 0.32 / 0.14 / 0.05 / 0.008 / 0.44 |
| NFmin (dB), Zopt (ohm) and Rn (ohm) at 2.44 GHz, noisepar | 3.83, 59.6 + 15.5j, 31.3 | 4.77, 56.8 + 10.6j, 39.6 | 2.95, 66.7 + 11.1j, 23.5 | 2.76, 65.3 + 20.3j, 23.0 |
| small-signal gain and largest gain of the p1db sweep (dB) | 10.53, 12.04 at -20 dBm | 8.79, 9.89 at -20 dBm | 10.81, 12.42 at -16 dBm | 12.34, 14.54 at -20 dBm |
| drains at the upper level of the ip1db bracket (V), p1db | d1 1.65-1.95, d2 1.46-2.11 | d1 1.47-1.78, d2 1.30-1.90 | d1 1.45-1.81, d2 1.17-2.02 | d1 1.86-2.11, d2 1.69-2.28 |
| stage currents, full DC resistance / none (uA), idle | 362.2, 298.3 / 383.1, 306.5 | 367.8, 302.0 / 386.8, 309.5 | 342.8, 283.4 / 365.4, 292.3 | 350.4, 289.9 / 373.9, 299.2 |

Power at tt is 1.60 mW from 890 uA (idle bench): M1 362 uA, M2 298 uA, and 230 uA in the bias
branches. By design those are the reference's 10 uA through MP0, its 10 uA copy, the 25 uA step
and MP3's 190 uA (the replica's 180 and the drain loop's 10), 235 uA in all. The extracted netlist
names no device, so only the branches' total is measured. The designed stage currents, 372 and
300 uA, sit between the inductor model's full series resistance and none at DC (DR-16), at
-2.6/+3.0% and -0.6/+2.2% at tt.

The architecture's design targets that this run misses are listed below. Every locked limit
holds, and the one own row that misses (power_under_drive) is in the table above.

| target | figure | note |
|---|---|---|
| S21 >= 13.5 dB at tt, >= 11.5 dB at ss_hot | 10.54, 8.83 dB | M2 at M1's density loads d1 (DR-22); doc/failures/rf-gain-extracted-core.md; a denser M2 gave less gain at its current (doc/failures/bias-stage2-own-replica.md) |
| NF <= 3.5 dB at tt, <= 4.3 dB at ss_hot | 3.95, 4.84 dB | LD1 and M2 make a third of F - 1 (DR-22) |
| input P1dB >= -25 dBm at every corner | -26.41 dBm at ff_cold | expansion first at every corner (DR-23) |
| M2 at a higher density on a replica of its own | not built | every design point tried missed a row on the extracted core or at ff_cold (DR-22, doc/failures/bias-stage2-own-replica.md) |
| enable settling <= 1 us | 1.63 us at ss_cold | stage 2's gate, R_b2 into CD1 (doc/failures/bias-enable-settle.md) |
| mismatch sigma <= 3.0% on the extracted core | 3.10% at stage 1 (2.85% at stage 2) | 2 um fingers (DR-20); doc/failures/bias-mismatch-extracted.md |
| the locked seed and three more inside +/-10% in both DC cases of the inductors | with the DC resistance removed the locked seed reaches +12.97% at stage 1 and +10.96% at stage 2, and seeds 91 to 120 reach -11.05% with it | the other seeds were run on the circuit of commit 840f5d8, before the retune of DR-34 (doc/design_review.rst, DR-20) |
| bias branches as low as sigma <= 3.0% allows | 230 uA | the replica at half of M1's current (DR-21); an undegenerated stage 1 needs about 155 uA of replica for a sigma near 2.1% (doc/failures/bias-degenerated-input-stage.md) |
| S11 <= -10 dB and S22 <= -10 dB at the crossings | S11 -9.79 dB at ff_hot_lv | every S22 is met, -10.36 dB at worst (ff_hot_lv), in doc/crossings.md (`make crossings` at commit 8328960, whose circuits are this run's) |

A design point with M2 at a higher density on a replica of its own, degenerated at DC through a
bypassed resistor, was drawn and tuned on its extracted core and not kept. It held the supply
under drive on the schematic and a stage-current sigma near 2% on its extracted core, but missed
S21 at ss_hot and S22 at ff_cold there.
doc/failures/bias-stage2-own-replica.md gives its figures and those of the other points tried.
The 300 seeds of the mismatch rows are recorded in doc/design_review.rst under DR-20.

The noise figure comes from ngspice .noise with the kit's BSIM model, which omits induced gate
noise. The layout is doc/layout.png (drawn by layout/png.py from build/gds/lna_core.gds). The
model is described in the datasheet, section Model.

## Current-reuse variant

lna_cr stacks M2 on M1, so that one current I flows from vdd through LD2, M2, LS2, the mid node m,
LD1, M1 and LS1 to vss, and each stage carries the whole stack current instead of a share of it.
M1's gate sets I from a replica of the stack, and M2's gate (vb2) sets m. CM holds m at AC ground.
The variant reuses the cascade's lna_output and lna_enable and has a file of its own for every
changed block. Its core lna_cr_core is drawn (layout/lna_cr_core.py, doc/layout_cr.png) and passes
Magic DRC, netgen LVS and Magic extraction in signoff/lna_cr_core.toml, and every row of
signoff/nestmatch_lna_cr.toml runs on its extracted netlist (capacitance only). Its schematic
carries no wire loads, so no figure of the variant is taken from it any more.

```
 VDD --[LD2 7.45n]-- d2 --CD2--+--o RFOUT     (L-section with LD2, RO-CO as in lna_output)
                      |
                     M2 <- g2 <-CD1 1.31p-- i2 <-RG2 3.35-- d1   (g2 at vb2 through RB2)
                      | s2
                 [LS2 1.20n]
                      |
                      m ---- CM 22p to vss     (on-chip MIM, stage 2's AC ground)
                      |
                 [LD1 6.00n]                   (interstage tank from d1 to m)
                      |
                      d1
                     M1 <- g1 <- CIN <- LG1 6.55n <- RG1 1.67 <- RFIN   (CEX1 33f from g1 to s1, RB1 from vb1)
                      | s1
                 [LS1 2.05n]
                      |
                     VSS
```

| block | file | holds |
|---|---|---|
| lna_cr_stage1 | cells/lna_cr_stage1.spice | M1 80 x 5 um x 0.15 um, each finger a device of its own, CEX1 (3.9 um square), CIN (36 um square) |
| lna_cr_stage2 | cells/lna_cr_stage2.spice | CD1 (25.4 um square), M2 40 x 5 um x 0.15 um, each finger a device of its own, CEX2 (3.1 um square) |
| lna_output | cells/lna_output.spice | the cascade's, unchanged |
| lna_cr_bias | cells/lna_cr_bias.spice | reference diode and its copy, two mirror steps, the stacked replica (16 M2 fingers over 28 separate M1 fingers, about 225 uA) with its drain loop, the vb2 diode (two M2 fingers at 25 uA) on mref, which mixes a resistor's drop with an M1 finger's gate voltage, the start-up hold (XMK lifts vb2 and XMH holds vb1 from en's edge until vb2 is up), RB1, RB2 (about 720 ohm), decoupling of vb1, vb2 (11 pF) and vdd, switches |
| lna_enable | cells/lna_enable.spice | the cascade's, unchanged (clamp of vb1; the bias cell clamps vb2) |
| lna_cr_core, lna_cr | cells/lna_cr_core.spice, cells/lna_cr.spice | the drawn core, with CM; the IP with the inductors, RG1 and RG2 |

The drawn core is 269.1 x 255.6 um (68,781 um2). M1's fingers and the replica's M1 fingers are
one array of four rows of 20 and 7 fingers in one orientation, the replica's placed symmetrically
in each row, with dummies at the row ends; M2 and the replica's M2 fingers likewise (rows of 10 and 4). MV
and MD2 sit beside their stages, the PMOS mirror's copies share one row about its centre, and XMK
is drawn with its low-threshold implant, which LVS sees. CM is at m's pin. The layout fault
cr_xmk_without_lvt (XMK drawn without its implant) is caught by LVS.

The designed stack current is 581 uA, the centre of the four corners' nominal currents on the
extracted core (569 to 592 uA) with the inductors' model resistance. With that resistance removed
the stack reads 5 to 8% higher over the corners, because LS1's drop degenerates M1 at DC and not
its replica (doc/failures/cr-inductor-dc-cases.md).

### Results of the variant

All figures come from the drawn variant run, `signoff run signoff/nestmatch_lna_cr.toml -j 5` at
commit b8b2736 on 2026-12-24 (its spec/values.csv and each bench's run.log), outside CI, on the
extracted core at every corner. It ended SIGNOFF OPEN. Its five misses are the model rows, whose
benches are not built, and they stand in signoff/pending. `signoff run signoff/lna_cr_core.toml`
at the same commit ended SIGNOFF PASS. The .ci/run of commit a390133 gave the same values.csv.
The two mismatch rows read the same stack current, at LS1 and at LD2.

| row | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| s21 (dB) | >= 7 | 12.83 | 11.82 | 13.98 | 14.34 | met (extracted) |
| nf (dB) | <= 5.5 | 3.98 | 4.82 | 3.04 | 2.95 | met (extracted) |
| s11 over 2.40-2.48 GHz (dB) | <= -8 | -12.16 | -14.19 | -15.51 | -10.41 | met (extracted) |
| k_min, 0.1-20 GHz | >= 1.001 | 2.741 | 2.956 | 2.710 | 2.388 | met (extracted) |
| delta_max, 0.1-20 GHz | <= 0.999 | 0.9955 | 0.9956 | 0.9951 | 0.9959 | met (extracted) |
| ip1db (dBm) | >= -30 | -24.85 | -22.75 | -25.73 | -28.53 | met (extracted), compression first at every corner |
| power (mW) | <= 3 at tt | 1.647 | | | | met (extracted) |
| model_s21 (dB) | <= 1 | | | | | not built, listed in signoff/pending |
| enable_settle (us) | <= 2 at ss_cold | | | 1.46 | | met (extracted) |
| stage1_current_mismatch (%), 30 samples | -10 to 10 | -5.12 to +5.49 (sigma 2.32) | | | | met (extracted) |
| stage2_current_mismatch (%), 30 samples | -10 to 10 | -5.12 to +5.49 (sigma 2.32) | | | | met (extracted) |
| tran_gain (dB) | <= 1 | 0.0034 | 0.0028 | 0.0045 | 0.0069 | met (extracted) |
| nf_typical (dB, stretch) | <= 4.5 at tt | 3.98 | | | | met (extracted) |
| iip3 (dBm, stretch) | >= -20 at tt | -16.13 | | | | met (extracted) |
| core_area (um2) | reported | 68,781 (269.1 x 255.6 um) | | | | measured by signoff/lna_cr_core.toml (lna_cr_core.area_um2); the locked row names lna_core |
| s21_ripple (dB, own row) | <= 1 | 0.20 | 0.46 | 0.58 | 0.13 | met (extracted) |
| s22 over the band (dB, own row) | <= -10 | -20.73 | -13.14 | -13.03 | -10.36 | met (extracted) |
| f_s21_peak (GHz, own row) | 2.40 to 2.48 at tt | 2.405 | | | | met (extracted) |
| nf_excess (dB, own row) | <= 0.2 | 0.115 | 0.091 | 0.056 | 0.148 | met (extracted) |
| power_target (mW, own row) | <= 1.65 at tt | 1.647 | | | | met (extracted) |
| off_current (uA, own row) | <= 1 | 0.00047 | 0.0020 | 0.00016 | 0.00025 | met (extracted) |
| v_iref (V, own row) | >= 0.3 | 0.667 | 0.564 | 0.376 | 0.759 | met (extracted) |
| ringdown (own row), a fifth pulse into m | <= 0.1 | 1.7e-3 | 4.0e-4 | 1.2e-3 | 6.1e-4 | met (extracted) |
| power_under_drive (mW, own row) | <= 3 | 1.84 | 1.64 | 1.64 | 2.05 | met (extracted) |
| enable_power_peak (mW, own row), supply's peak after en and after a late reference | <= 3 | 1.65 | 1.48 | 1.44 | 1.79 | met (extracted), each its final value |
| loop_overshoot (%, own row), worst of the three steps | <= 20 | 10.49 | 10.94 | 14.17 | 10.51 | met (extracted) |
| v_m (V, own row) | 0.35 to 0.50 | 0.427 | 0.442 | 0.448 | 0.399 | met (extracted) |
| v_m_startup (V, own row), 4 to 5 us after en | 0.35 to 0.50 | 0.427 | 0.442 | 0.448 | 0.399 | met (extracted) |
| headroom_stack (%, own row), vdd 100 mV low | -3 to 3 | -0.33 | -0.71 | -2.01 | -0.30 | met (extracted) |
| headroom_v_m (mV, own row), vdd 100 mV low | -30 to 30 | -4.5 | -6.1 | -8.9 | -3.4 | met (extracted) |
| loop_dr_overshoot (%, own row) | <= 20 | 5.29 | 3.79 | 4.08 | 7.33 | met (extracted) |
| loop_jr_overshoot (%, own row) | <= 20 | 5.35 | 3.82 | 4.11 | 7.32 | met (extracted) |
| loop_m_overshoot (%, own row) | <= 20 | 10.49 | 10.94 | 14.17 | 10.51 | met (extracted) |
| model_gain, model_nf, model_p1db, model_enable (own rows) | as the cascade's | | | | | not built, listed in signoff/pending |

The core's own rows (`signoff run signoff/lna_cr_core.toml` of the same circuit, the core alone
with ideal inductors): stack current 610.9 to 627.8 uA over tt, ss_cold and ff_cold (436 to 726 uA
allowed) and |Z(m)| at 2.44 GHz 2.52 to 3.18 ohm over tt,
ss_cold and ff_cold (at most 5 ohm).

Figures of the drawn variant run that gate nothing:

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| S21's peak (GHz) and 3 dB band (GHz), sp | 2.405, 2.172-2.795 | 2.360, 2.131-2.730 | 2.325, 2.093-2.701 | 2.455, 2.209-2.870 |
| Av1 = V(d1)/V(g1) at 2.44 GHz, sp | 3.42 | 3.16 | 3.61 | 3.69 |
| F - 1: LG1 + LS1 / LD1 / LS2 + LD2 / RG1 + RG2 / core, noise | 0.32 / 0.14 / 0.04 / 0.047 / 0.95 | 0.38 / 0.20 / 0.06 / 0.056 / 1.34 | 0.25 / 0.09 / 0.02 / 0.034 / 0.61 | 0.25 / 0.09 / 0.02 / 0.035 / 0.58 |
| NFmin (dB), Zopt (ohm) and Rn (ohm) at 2.44 GHz, noisepar | 3.83, 49.3 + 18.0j, 27.5 | 4.70, 47.0 + 14.6j, 34.1 | 2.95, 54.3 + 13.6j, 19.8 | 2.76, 54.4 + 23.2j, 20.5 |
| d1, d2 and the lowest V(m) at the upper level of the ip1db bracket (V), p1db | 0.32-0.55, 1.53-2.05, 0.44 | 0.32-0.59, 1.34-1.86, 0.46 | 0.36-0.56, 1.36-1.84, 0.46 | 0.32-0.48, 1.76-2.20, 0.41 |
| stack current, full DC resistance / none (uA), idle | 589.6 / 627.8 | 592.1 / 624.8 | 569.1 / 610.9 | 578.0 / 626.1 |
| bias branches (uA) and vb2 (V), idle | 325.4, 1.150 | 323.3, 1.193 | 317.5, 1.268 | 327.1, 1.089 |
| t95 (us) and V(m) inside 0.35-0.50 V after en rises (us), settle | 1.21, 0.61 | 1.39, 0.67 | 1.46, 0.70 | 1.07, 0.61 |

Power at tt is 1.647 mW from 915 uA, of which the stack takes 590 uA and the bias branches 325 uA.
By design the branches are the reference's 10 uA and its copy, the 25 uA step, MP3's 235 uA (the
replica's 225 and the drain loop's 10), the vb2 diode's 25 uA, the 25 uA of MV, the finger whose
gate voltage mref takes in, and the hold's 2 uA pull-up, 332 uA in all.

The targets that the issue of the drawn variant sets on the extracted core, against the drawn
variant run (the seeds from the variant seeds run of doc/design_review.rst, DR-41):

| target on the extracted core | figure | status |
|---|---|---|
| S21 >= 13 dB at tt | 12.83 dB | missed, 12.86 dB at best in three attempts (doc/failures/cr-extracted-gain.md) |
| S21 >= 12 dB at ss_hot | 11.82 dB | missed, 11.83 dB at best in the same attempts |
| NF <= 4.0 dB at tt | 3.98 dB | met |
| S11 and S22 <= -10 dB at every corner | S11 -10.41 dB, S22 -10.36 dB at worst (ff_cold) | met |
| input P1dB >= -29 dBm at ff_cold | -28.53 dBm | met |
| sigma <= 3.0% | 2.32% (locked seed), 2.46, 2.55 and 2.45% (three more seeds) | met |
| the locked seed and three more inside +/-10% | -5.12 to +9.30% over the 120 samples | met; with the inductors' DC resistance removed up to +16.9%, listed in signoff/pending |
| t95 <= 1.5 us at ss_cold | 1.46 us | met |
| supply's peak after en <= 3 mW at every corner | 1.79 mW at worst (ff_cold) | met |

The architecture's own targets for the variant, against the same run:

| target | figure | status |
|---|---|---|
| total power <= 1.65 mW at tt | 1.647 mW | met |
| S21 >= 16 dB at tt | 12.83 dB | missed (doc/failures/cr-targets-gain-noise.md) |
| S21's peak in 2.40-2.48 GHz at tt, ripple <= 1 dB | 2.405 GHz, 0.58 dB at worst | met |
| NF <= 3.3 dB at tt, <= 4.3 dB at ss_hot | 3.98, 4.82 dB | missed (doc/failures/cr-targets-gain-noise.md) |
| NF - NFmin <= 0.1 dB at tt, <= 0.2 dB at every corner | 0.115 dB at tt, 0.148 dB at worst (ff_cold) | missed at tt |
| K >= 1.05, ringdown with a pulse into m, each loop's overshoot <= 20% | K 2.388, ringdown 1.7e-3, overshoot 14.17% at worst | met |
| input P1dB >= -28 dBm at every corner | -28.53 dBm at ff_cold | missed |
| headroom, stack <= 3% and V(m) <= 30 mV with vdd 100 mV low, m within 0.35-0.50 V | -2.01% and -8.9 mV at ss_cold, m 0.399 to 0.448 V | met |
| enable settling <= 1.5 us | 1.46 us at ss_cold | met |
| FoM >= 2x the cascade's at the same power | 4.84 against 2.34, 2.07 times | met, both extracted |

The FoM is S21*BW/((F - 1)*PDC) at tt, computed as the datasheet computes it. S21 is taken as the
linear power gain G = 10^(S21/10) and F = 10^(NF/10), from the sp and noise benches. BW is the sp
bench's 3 dB band in GHz and PDC the idle bench's total power in mW. Both rows are on extracted
cores. The two tops run at nearly the same power, the variant 2.8% above the cascade.

| top | S21 (dB) | G | NF (dB) | F - 1 | BW (GHz) | PDC (mW) | FoM |
|---|---|---|---|---|---|---|---|
| lna (sign-off run of commit 55caeef) | 10.54 | 11.32 | 3.95 | 1.481 | 0.491 | 1.602 | 2.34 |
| lna_cr (drawn variant run) | 12.83 | 19.19 | 3.98 | 1.500 | 0.623 | 1.647 | 4.84 |

The variant's model and model rows, its datasheet section, the stack current with the inductors'
DC resistance removed, the missed targets, its one miss at the crossings (S22 at ff_hot_lv,
-9.02 dB in `make crossings-cr` at commit b8b2736 on the extracted core, doc/crossings.md) and the
low-gain mode are listed in signoff/pending, each miss with its failure note. The variant's sizing
by noise measure is doc/sizing_cr.md.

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
| noisepar | noise-enabled .sp between two 50 ohm ports, 2.40-2.48 GHz at 5 MHz, noise referred to 290 K | nf_excess_db = NF - NFmin at 2.44 GHz, nfmin_db, gamma_opt and Zopt (r_opt_ohm, x_opt_ohm), rn_ohm; nf_excess_band_max_db |
| p1db | transients at 2.44 GHz, one for each available input level: -50, -40, -30, -26, -22, -20, -16 dBm and on in 4 dB steps until the first +/-1 dB crossing and -20 dBm are both passed, then a bisection of the crossing to 0.5 dB (8 to 10 transients a corner) | ip1db_dbm and p1db_kind (1 compression, -1 expansion), g_ss_db, g_max_db, the drains, gates and supply of each level and of the level past the crossing, pin_range_dbm; p_m20_mw, the supply power at -20 dBm, and m20_in_range |
| iip3 | two-tone transients at 2.43 and 2.45 GHz, -45, -40 and -35 dBm a tone | iip3_dbm, with the IM3 slope and the spread of the levels used |
| tran | one -50 dBm tone and .sp between the same ports | gain_err_db = gain against S21 at 2.44 GHz |
| idle | 3 us transient, averages over the last 1 us | p_mw, stage currents i1_ua and i2_ua and their deviation from the designed values, i_bias_ua, v_iref; the same with the inductors' series resistance removed (DR-16) |
| settle | en and the reference stepped on at 0.5 us; then en high from the start and the reference stepped on | t95_us, the later of the two stage currents' last entry into 5% of final; p_peak_mw, the supply's peak power after each step (p_peak_en_mw, p_peak_ref_mw), the larger of the two |
| off | en = 0 and the reference off, 2 us | i_off_ua, supply and reference current |
| ringdown | 100 uA, 1 ns pulses into g1, d1, g2 and d2, no input | ring_decay, the largest ratio of the ringing's envelope 18 ns after a pulse to that just after it |
| loop | 1 uA steps into the replica's drain at 2 us and into vbias at 4 us | loop_overshoot_pct and loop_settle2_ns of vbias after the drain step; vbias_overshoot_pct after the vbias step |
| model | three two-port block runs at 2.44 GHz, composed into S21; the sp deck; the model's gain testbench in Icarus Verilog and Verilator | gain_db, the model's gain (the lower of the two simulators); s21_err_db against the transistors' S21 |
| model_ext | the noise and settle decks, an AM-AM deck of a few levels (model/decks/amam.sp), then the model's NF, P1dB and enable testbenches in both simulators | nf_err_db, p1db_err_db, t95_err_pct |
| core_bias | the extracted core alone with ideal inductors (signoff/lna_core.toml) | i1_ua, i2_ua |
| cr_core_bias (variant) | the variant's extracted core alone with ideal inductors, and an .ac current into m (signoff/lna_cr_core.toml) | i1_ua, i2_ua, z_m_ohm = \|Z(m)\| at 2.44 GHz |
| cr_loop (variant) | 1 uA steps into the replica's upper drain dr, its joint node jr and m | the overshoot of vb1, vb2 and V(m) after each step, and loop_overshoot_pct, the worst of them |

The variant's decks that read ports are written by `make cr-benches` (benches/generate_cr.py)
from the cascade's into build/cr/benches, with the top, the designed stack current stated in
cells/lna_cr_bias.spice and the probes substituted. None is copied by hand. In the variant's idle
deck the stack is probed at LS1 and at LD2, the bias branches are the supply less the stack, and
the run is repeated with vdd and en 100 mV lower for the headroom rows. Its settle deck also reads
V(m) after en rises, and its ringdown deck adds a fifth pulse into m. loop is replaced by cr_loop.

A few choices need their reason:
- ip1db is the first level at which the gain leaves the small-signal gain by 1 dB either way, so
  an expansion counts (DR-12). It is interpolated in dB between the two closest levels around the
  crossing. A level is valid while each drain stays above 0 V and each drain's peak stays within
  1.98 V of its gate's DC, and no figure is read from an invalid level at or below the crossing.
  The variant's M2 has its source at m, so its d2 is judged against the lowest V(m) of the window
  instead of 0 V. Each level settles for 120 ns before its 49-period window, because the stages
  rectify under drive and the gates' mean returns through R_b with a time constant near 100 ns.
  The drift against the 49 periods before the window is printed for every level.
- The model's P1dB (model_ext) is compared with the crossing of the AM-AM deck's own levels,
  found by the p1db bench's rule, because benches share no results. That deck runs 3 to 6 levels,
  and in the sign-off run its crossing (amam_ip1db_dbm) lies within 0.09 dB of the p1db bench's
  ip1db_dbm at every corner: -22.96 against -22.96 dBm at tt, -20.70 against -20.62 at ss_hot,
  -19.71 against -19.68 at ss_cold and -26.50 against -26.41 at ff_cold.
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
  renumbered. ngspice refers the noise-enabled .sp's NF, NFmin and Rn to the circuit temperature,
  so noisepar scales their noise to a 290 K source in the same way.

## Sign-off time

.ci/run of commit a390133 on a clean clone took 18 min 44 s on 8 cores and 106.8 CPU minutes
(104.8 user and 2.0 system, printed by .ci/run). The architecture allows 30 minutes on 8 cores and
200 CPU minutes with both tops. On a 2-core machine that is about 53 minutes of work a core (an
estimate, not run there), within CI's 120. `make test` runs pytest (67 s), the two drawn cores'
sign-offs, and then the two tops' sign-offs side by side, the variant's held to three cores
(CR_JOBS). The cascade's spec check took 838 s and its three faults 64 s. The variant's spec check,
now on its extracted core, took 894 s and its fault 48 s. signoff/lna_core.toml's spec check took
16 s and signoff/lna_cr_core.toml's 39 s, with its fault 40 s.

The longer benches' times in that run, each under the load of all the others, and their time-outs
(signoff/nestmatch_lna.toml and signoff/nestmatch_lna_cr.toml), each at least three times its time:

| bench | cascade, time under load (min) | cascade time-out (min) | variant, time under load (min) | variant time-out (min) |
|---|---|---|---|---|
| iip3 | 10.3 (tt) | 45 | 4.7 (tt) | 30, signoff's default |
| p1db | 8.2 to 9.7 a corner | 35 | 5.1 to 5.3 a corner | 30, signoff's default |
| model_ext | 2.9 to 5.5 a corner | 20 | not built | |
| tran | 2.1 to 2.4 a corner | 30, signoff's default | 1.0 to 1.5 a corner | 30, signoff's default |
| ringdown | 0.8 to 1.2 a corner | 30, signoff's default | 0.5 a corner | 30, signoff's default |
| loop, cr_loop | 0.3 to 0.6 a corner | 30, signoff's default | 0.3 to 0.4 a corner | 30, signoff's default |
| model | 0.3 a corner | 4 | not built | |

Every other bench takes 0.3 minutes a run or less. Each bench time runs from the writing of the
run's deck to the last write of its log (for model and model_ext, from the first to the last file
written in the bench's folder).

## Commands

    make          # the drawn core (make gds), then every bench at tt through `signoff sim`, then the table
    make test     # CI: pytest (tests/), make gds, make gds-cr, make cr-benches, `signoff run` of
                  # signoff/lna_core.toml and signoff/lna_cr_core.toml, then both tops' side by side,
                  # then signoff/pending
    make gds      # layout/lna_core.py writes build/gds/lna_core.gds
    make layout-png  # doc/layout.png from that GDS
    make gds-cr   # layout/lna_cr_core.py writes build/gds/lna_cr_core.gds
    make layout-png-cr  # doc/layout_cr.png from that GDS
    make tune     # the passives tuned on the extracted core over the four corners (sizing/tune.py)
    make crossings   # the short benches at six crossings of the ranges, outside CI: doc/crossings.md
    make sizing   # the noise-measure sweep: writes doc/sizing.md and doc/sizing_contour.png
    make cr-benches  # the variant's decks from the cascade's, into build/cr/benches
    make tune-cr     # the variant's passives tuned on its extracted core (S21 targets 13 and 12 dB)
    make tune-cr-p1db  # the p1db bench at ff_cold on a tune-cr run's values (TUNE_CR_RUN, default the latest)
    make sizing-cr   # the noise-measure sweep at the stack's current: doc/sizing_cr.md
    make crossings-cr  # the variant's short benches at the six crossings: its section of doc/crossings.md
    make dr5-grid # DR-5: the sp bench at ten times its K density against the bench itself, at tt
    make model    # the model's four testbenches in Icarus and Verilator on PARAMS (default: the tt case)
    make plots LABEL="..."            # doc/plots/*.png from a sign-off run folder (RUN)
    make datasheet-tables LABEL="..." # the datasheet's tables from the same run

The project needs `signoff`, the machine's sign-off command. `signoff run signoff/lna_core.toml`
checks the drawn core (DRC in KLayout and Magic, netgen LVS, Magic extraction, one row on the core
alone, and the layout fault). `signoff run signoff/nestmatch_lna.toml`, from the project's root,
judges every row of the specification at its corners on the extracted core and runs the other
three planted faults. `signoff run signoff/lna_cr_core.toml` checks the variant's drawn core in the same way, with its
stack current and |Z(m)| rows and its layout fault. `signoff run signoff/nestmatch_lna_cr.toml`
judges the same rows and the variant's own on the variant's extracted core and runs its planted
fault (cr_ls2_to_vss). Only a last line that
reads SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that all that fails is listed in
signoff/pending, which `make test` prints. The project also needs ngspice, Magic, netgen,
KLayout's Python module, Icarus Verilog (iverilog, vvp) and Verilator for the model, Python 3 with
numpy, scipy, scikit-rf, matplotlib and pytest (.ci/run installs the Python packages), and the
SKY130 kit under $PDK_ROOT.

## Tuning

sizing/tune.py (`make tune`) sets only the passives of the signal path on the extracted core:
LG1, LS1, LD1, LS2 and LD2 (Q = 8) and the sides of CEX1, CIN, CD1, CEX2 and CD2. Each corner is
measured by a noise-enabled .sp sweep over the band at 5 MHz, one over 1 to 4 GHz at 20 MHz for
the gain peak and its 3 dB band, one over 0.1 to 20 GHz at 40 points a decade for K and |Delta|,
an .ac run for Av1 and a .noise run referred to 290 K. The cost is NF at tt plus penalties:
2*max(0, S11 - g11) with g11 = -13 dB at tt and -11 dB elsewhere, 2*max(0, S22 + 11),
4*max(0, ripple - 0.8), 20*max(0, 1.1 - K), 4*max(0, Av1 - 3.9), 10*max(0, NF - NFmin - e) with
e = 0.08 dB at tt and 0.15 dB elsewhere, 2*max(0, 13 - S21) at tt and 2*max(0, 9.5 - S21) at
ss_hot, 0.5*max(0, NF - 5) at ss_hot, 40*max(0, |f_peak - 2.44 GHz| - 0.015 GHz) at tt,
2*max(0, LG1 + LS1 - 18 nH), and 1e3 for a candidate whose run failed. The search is differential
evolution (seed 1, with the present values in the first population) and then Nelder-Mead. The
result is rounded to 0.05 nH and 0.1 um and checked at the four corners. Every simulation runs in
a folder of its own with its simulator settings written once, and a run whose log lacks the kit's
compatibility mode is rejected with the run named (DR-24). The bound on Av1, the two S21 targets
and the two NF - NFmin bounds are options (--av1-max, --s21-tt, --s21-ss-hot, --nf-excess-tt,
--nf-excess-max). A lower Av1 bound leaves stage 2 less swing and raises the input P1dB of a stage
2 whose mean current is held. --top names the top (lna or lna_cr) and refuses any other, and
--schematic tunes the core's cells instead of the extracted core, as `make tune-cr` did for the
variant before its core was drawn.

The variant's P1dB at ff_cold falls with the gain there, so its candidates are refused when S21
at ff_cold exceeds a ceiling (--s21-ff-cold-max, 15.3 dB by default for lna_cr, none for the
cascade). A refused candidate costs more than any other and is reported as a miss by the corner
check. On the variant's extracted core, CD1's side is bounded so that the MIM at its nominal and
the parasitic capacitance that extraction puts between g2 and i2 stay under 1.368 pF, the MIM
alone at 26 um. The tuner prints that parasitic and the bound it leaves. Every run writes its
result to result.txt, and `make tune-cr-p1db` writes the cells with those values into
build/tune_cr_p1db, with the variant's p1db deck and a configuration around them, and runs
`signoff sim` there at ff_cold, so that P1dB is read before the values are written into cells/.

## Layout of the project

cells/ (one block a file, both tops), benches/ (one deck a measurement, and generate_cr.py, which
writes the variant's decks), model/ (the SystemVerilog model, its testbenches, its driver run.py,
and the model benches' bench.py with its decks in model/decks/), layout/ (each core's klayout.db
script, primitives.py with the kit's primitives that both share, and png.py for the pictures), sizing/ (the noise-measure script and the tuner), tests/ (pytest,
cases/ for the project's own test inputs, and faults/ for planted bugs), signoff/ (configurations,
the locked limits' copy, pending), doc/ (datasheet with its plots and their scripts, sizing
reports, the review table design_review.rst, the crossings record, both layout pictures, failures/),
.ci/run. Build products go to build/.
