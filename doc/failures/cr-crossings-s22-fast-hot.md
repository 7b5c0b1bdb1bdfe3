# Current-reuse variant: S22 at -9.06 dB at the fast, hot, low-supply crossing

**What failed.** `make crossings-cr` on the variant's schematic read S22 at -9.06 dB over the band
at ff_hot_lv (ff, 1.62 V, 85 C, resistors and capacitors low), against the own row's -10 dB,
which holds at the four corners (-10.9 dB at ff_cold the worst).

**Cause.** As on the cascade, the output L-section of LD2 and CD2 follows the MIM corner, and the
fast devices at low supply and high temperature move d2's capacitance the other way.

**Attempts.** LD2 from 8.40 to 8.55 nH brings ff_hot_lv to -10.17 dB, but puts S21's peak at tt
on the band's edge (2.400 GHz) and S22 at ss_hot to -10.04 dB; 8.5 nH leaves ff_hot_lv at
-9.78 dB; 8.7 nH misses S22 at ss_hot (-9.24 dB). CD2 is shared with the cascade's output cell,
so it was not moved. LD2 stays at 8.40 nH and the miss is listed in signoff/pending.
