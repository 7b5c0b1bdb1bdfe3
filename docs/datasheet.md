# nestmatch_lna datasheet

A 2.44 GHz low-power low-noise amplifier IP for the Bluetooth LE receiver of a wireless
microcontroller, on SKY130 (sky130A, nfet_01v8, cap_mim_m3_1, res_high_po) at 1.8 V. Two
inductively degenerated common-source stages; the input is matched by power-constrained
simultaneous noise and input matching (PCSNIM); a replica bias sets both stage currents from a
10 uA reference; en powers it down. The core (transistors, MIM capacitors, bias, enable) is drawn
and delivered as layout; the five inductors are parts outside it. The IP has no clocked logic:
the enable inverter is two transistors drawn in the core, so there is no digital flow (no
OpenROAD run) and no configuration of kind block.

Every figure below carries a tag: **extracted** (transistors, on the extracted netlist of the
drawn core, capacitance only, with the inductors and gate resistances outside it), **model** (the
real-number SystemVerilog model, model/lna.sv, in Icarus Verilog and Verilator) or **schematic**
(the cells before layout). The run that made each figure is named beside it. There is no trim:
every figure is untrimmed.

## Pins

The IP, `lna` (cells/lna.spice: the core and the parts outside it):

| Pin | Direction | Level or impedance | Driven by |
|---|---|---|---|
| rfin | input | 50 ohm (S11 in the table below); DC-blocked inside the core by CIN (2.4 pF), so no DC may be assumed on it | the antenna side: filter or balun, 50 ohm |
| rfout | output | 50 ohm (S22 in the table below); DC-blocked by CD2; RO-CO (about 130 ohm and 0.1 pF) to vss damps it above the band | the amplifier; loaded by the 50 ohm mixer or balun input |
| iref | input, current | 10 uA drawn out of the pin by the reference sink while en = 1; the pin then sits at v_iref above vss (table below: at least 0.3 V at every corner); with en = 0 the core ties it to vdd | the chip's bias generator (a 10 uA sink, switched off with the block) |
| en | input, CMOS | 0 or vdd; 1 = on; two small gates (a few fF) | the microcontroller's power control |
| vdd | supply | 1.62 to 1.98 V | the chip's 1.8 V supply |
| vss | ground | 0 V | |

The drawn core, `lna_core` (layout/lna_core.py; ports in s1 d1 i2 s2 d2 out iref en vdd vss),
has these terminals for the parts outside it (cells/lna.spice):

| Terminal | Part outside the core | Value |
|---|---|---|
| in | LG1 from rfin (through RG1, M1's gate resistance estimate, 0.357 ohm) | 7.85 nH |
| s1 | LS1 to vss | 3.15 nH |
| d1 | LD1 to vdd; RG2 (M2's gate resistance estimate, 0.446 ohm) to i2 | 5.45 nH |
| i2 | RG2 from d1 (CD1's driven plate) | |
| s2 | LS2 to vss | 1.95 nH |
| d2 | LD2 to vdd | 7.05 nH |

## Operating conditions

| Condition | Range |
|---|---|
| Supply vdd | 1.62 to 1.98 V (1.8 V +/-10%) |
| Temperature | -40 to 85 C |
| Reference | 10 uA sink on iref; compliance: the sink must hold its current with the pin at 0.3 V above vss or more (the pin sits at v_iref, least 0.376 V at ss_cold in the table) |
| Inductors | LG1 7.85 nH, LS1 3.15 nH, LD1 5.45 nH, LS2 1.95 nH, LD2 7.05 nH, each Q = 8 at 2.44 GHz: a series resistance of 15.04, 6.04, 10.44, 3.74 and 13.51 ohm (cells/ind_q8.spice, R = 2*pi*2.44 GHz*L/8) |
| Source and load | 50 ohm |

The corners of every table: tt (tt, 1.8 V, 27 C), ss_hot (ss, 1.62 V, 85 C, resistors and
capacitors high), ss_cold (ss, 1.62 V, -40 C, high) and ff_cold (ff, 1.98 V, -40 C, low).

## Results

<!-- results: begin -->
<!-- results: end -->

## Noise

NF comes from ngspice .noise with the kit's BSIM model, which omits induced gate noise: the
figures are those of that model, referred to a 50 ohm source at 290 K with a noiseless load. The
gate resistances RG1 and RG2 (the kit's nfet_01v8 has none, rgatemod = 0) are added outside the
core as noisy resistors.

## Power-down and enable

With en = 0 the reference path is opened (iref tied to vdd), the mirrors stop and vbias, and with
it both gates, is clamped to vss: the off_current row of the table is the supply and reference
current then. When en rises (with the reference), the stage currents reach 95% of their final
values in the settle bench's t95_us (the enable_settle row is judged at ss_cold).

## Model

model/lna.sv is a real-number model of the amplifier's complex envelope at 2.44 GHz: its gain is
composed from three block runs at the corner (stage 1 with its input network, stage 2 with the
interstage, the output section), its added noise from the noise bench's NF, its AM-AM curve (with
the expansion that the transistors show) from the p1db bench's levels, its enable settling from
the settle bench. The command bench `model` (model/bench.py) extracts the parameters at each
corner, runs the model in both simulators and compares it with the extracted transistors; the
model rows of the table are its figures. Its equations and the parameter file are described in
model/lna.sv's header.

## Plots

Drawn by docs/plots.py from the sign-off run named in docs/plots/README.md:

- S-parameters over 1-4 GHz: ![S-parameters](plots/sparams.png)
- NF over the band: ![NF](plots/nf.png)
- Gain against available input power, with expansion: ![gain against input level](plots/gain_vs_pin.png)
- Enable settling of the stage currents: ![enable](plots/enable.png)
- The drawn core (layout/png.py from build/gds/lna_core.gds): ![layout](layout.png)
