# Current-reuse variant: the enable took 2.67 us at ss_cold while vb2 slewed

**What failed.** With vb2 from one M2 finger at 15 uA and 16 pF on vb2, the settle deck gave
t95 = 2.67 us at ss_cold, over the 2 us limit, with 1.2% drift still left at 3.5 us.

**Cause.** Until vb2 is up M2 is off, so the drain loop drives vb1 to the rail and the stack
carries nothing. vb2 rises about 1.2 V on 15 uA into 16 pF and the gate network of g2, about
1.3 us, after the 0.4 us that the pmos step needs to slew p2.

**Fix.** Three fingers at 45 uA for the vb2 diode and 8 pF on vb2 (the replica trimmed from 30 to
28 fingers to keep the power): t95 = 1.41 us at ss_cold on the schematic, power 1.61 mW at tt.

**Second occurrence.** The mid node's new reference (doc/failures/cr-crossings-v-m.md) takes the vb2
diode's current from 45 to 20 to 30 uA, and t95 at ss_cold rose to 1.91 and 1.70 us. The slow part
is the same: the drain loop drives vb1 to 1.5 V while vb2 is still low, g1 follows, and the stack
then waits for g1 to fall back through RB1. A low-threshold NMOS from vdd to vb2 with its gate on
vb1 (XMK, nfet_01v8_lvt, 8 fingers of 5 um) now lifts vb2 with vb1 and is off by about 0.5 V once
vb2 is up. With 25 uA in the diode and CVB2 at 11 pF, t95 is 1.50 us at ss_cold and 1.65 us at
ff_cold_high (target 1.5 us at ss_cold, limit 2 us). A follower of standard threshold (1.60 us) or a
diode from vb1 to vb2 (1.61 us), at 30 uA and 8 pF, were not enough.
