# Layout: the extracted core makes the amplifier conditionally stable and detunes it

**What failed.** The whole amplifier with the extracted core (a copy of signoff/nestmatch_lna.toml
in build/ with lna_core's layout, parasitics "c"; `signoff sim ... sp --corner tt --samples 0`),
sizes of commit ded7750: k_min -0.19 at 7.4 GHz (schematic 2.04), S21 7.28 dB against 11.08 dB,
the S21 peak at 2.200 GHz against 2.415 GHz, av1 2.55 against 3.20. Without the estimated wire
loads of cells/lna_wires.spice (a second copy that gives lna_wires no load): k_min 0.26,
S21 8.16 dB, peak 2.245 GHz. On the sizes just before ded7750 the first layout gave k_min -2.52
at 10.4 GHz, and -1.97 at 9.3 GHz after the fix below.

**Cause.** Drain-source capacitance of the drawn M1 and M2. Removing single capacitors from the
extracted netlist of that run (ngspice on a copy of its deck): without d2-s2 (36.7 fF) k_min is
2.00; without d1-s1 (53.1 fF) it is -0.10; both halved, 1.11. Stage 2 with LS2 and LD2 turns a few
tens of fF from drain to source into negative resistance near 7 to 10 GHz, where the ind_q8 model's
fixed series resistance gives the inductors a Q of 20 to 30. Most of it was in the devices: side
by side S and D met1 strips over every finger gave 12 fF a row of 26 fingers (Magic, M2's cell
alone). The detuning is the sum of many small loads (d1-g1 15 fF, d2-g2 10 fF, i2-vss 25 fF,
g2-vss 23 fF, g1-s1 21 fF, g2-s2 16 fF): with both d-s capacitors removed S21 is still 7.7 dB.
The extracted devices alone (every parasitic capacitor removed) give S21 10.37 dB, peak 2.365 GHz.

**Fix (partial).** Each S or D met1 strip of M1, M2 and the replica now runs only from the li to its
own met2 bus, so S and D strips no longer lie side by side: 12 to 5.8 fF a row, d1-s1 88.5 to 53.1
fF and d2-s2 61.2 to 36.7 fF. Second step (`signoff extract signoff/lna_core.toml`, with RO and CO
drawn): the met3 straps that join the rows are one S strap at each end of a row and two D straps in
the middle, a few um apart, in place of eight S and D in turn 0.57 um apart; the met2 S and D buses
are 0.4 um wide and 0.8 um apart (were 0.8 and 0.3); the D spine keeps 1.5 um from the S strip and
d2's met4 link crosses the s2 strip 1.5 um wide (was 5.1): d1-s1 53.1 to 33.7 fF, d2-s2 36.7 to 23.6
fF. Most of the rest is in the rows' li strips (M2's array alone in Magic: 4.7 fF a row of 26
fingers, 3.8 fF of it with no met1 or met2). Still open: stage 2 must keep K above 1 with the drawn
drain-source capacitance, and the passives must be retuned on the extracted core.

**Fix (circuit).** The negative resistance is seen at the output port: |S22| reaches 1.002 from
6.7 to 8.4 GHz at tt (sp sweep of the same extracted core, 1-20 GHz). A larger RG2 (10 or 30 ohm:
k_min 0.40 and 0.63 at tt), a larger LS2 (6 nH: 0.76), a smaller LS2 (2 nH: -0.25), a smaller LD2
(5 nH: 0.50) or a 200 ohm + 0.2 pF shunt on d1 did not restore K above 1 at every corner; a
series R-C from the output to vss did, at 0.1 dB of S21: 100 ohm + 0.1 pF gave k_min 2.37 to 3.47
over the four corners, and the drawn form, RO (res_high_po 5.73 x 1 um, about 130 ohm) + CO (7 x 7
um MIM, about 0.1 pF), 2.36 to 3.50 (the tuning script's figures on that core with the two
devices added, `python3 -m sizing.tune --check-only` style evaluations in build/). RO and CO
are in lna_output; the passives were then tuned again on the extracted core (`make tune`).
