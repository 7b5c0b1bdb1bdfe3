# RF: the extracted core lost 2.5 dB of gain, and M2 at 260 uA left too little margin

**What failed.** The passives tuned on the schematic (`make tune` run build/tune/run-20261222-203047:
S21 11.08 dB at tt, 9.44 dB at ss_hot) gave, on the extracted core with the output damping RO-CO
and the cut drain-source capacitance, S21 8.41 dB at tt with its peak at 2.268 GHz (the tuning
script's evaluation at the four corners). Re-centred by hand (LD1 6.2n, LD2 7.2n, LS2 2.5n), S21
was 9.67 dB at tt and 8.06 dB at ss_hot, 1 dB over the 7 dB limit; LS2 1.8n gave 10.24 and 8.49 dB
but Av1 4.50 at ff_cold (budget 4, DR-7).

**Cause.** The extracted core, simulated finger by finger with its wiring, loads every node: the
devices alone (every extracted capacitor removed) gave 10.37 dB at tt against the schematic's
11.08 dB, and the wiring (g2-i2 129 fF, g1-in 99 fF, i2 to vss 25 fF, g2 to vss 23 fF and more) the
rest. Stage 1's gain is capped by Av1 <= 4 at ff_cold, so gain has to come from stage 2.

**Fix.** M2 from 104 to 120 fingers at the same density, 260 to 300 uA (1.52 to 1.59 mW at tt,
under the 1.65 mW target), then the passives tuned again on the extracted core (`make tune`, run
build/tune/run-20261222-221717, Nelder-Mead from the hand-centred point) and LD1 trimmed to move
the peak off the band's edge. The script's figures: S21 10.57 dB at tt and 8.87 dB at ss_hot, the
peak at 2.419 GHz. The architecture's budgets of 13 dB at tt and 9 dB at ss_hot are not reached;
the locked limit (7 dB at every corner) holds with 1.8 dB to spare at ss_hot.
