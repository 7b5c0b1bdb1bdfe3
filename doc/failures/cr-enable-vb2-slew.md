# Current-reuse variant: the enable took 2.67 us at ss_cold while vb2 slewed

**What failed.** With vb2 from one M2 finger at 15 uA and 16 pF on vb2, the settle deck gave
t95 = 2.67 us at ss_cold, over the 2 us limit, with 1.2% drift still left at 3.5 us.

**Cause.** Until vb2 is up M2 is off, so the drain loop drives vb1 to the rail and the stack
carries nothing. vb2 rises about 1.2 V on 15 uA into 16 pF and the gate network of g2, about
1.3 us, after the 0.4 us that the pmos step needs to slew p2.

**Fix.** Three fingers at 45 uA for the vb2 diode and 8 pF on vb2 (the replica trimmed from 30 to
28 fingers to keep the power): t95 = 1.41 us at ss_cold on the schematic, power 1.61 mW at tt.
