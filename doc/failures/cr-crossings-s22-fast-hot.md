# Current-reuse variant: S22 at -9.06 dB at the fast, hot, low-supply crossing

**What failed.** `make crossings-cr` on the variant's schematic read S22 at -9.06 dB over the band
at ff_hot_lv (ff, 1.62 V, 85 C, resistors and capacitors low), against the own row's -10 dB,
which holds at the four corners (-10.9 dB at ff_cold the worst).

**Cause.** As on the cascade, the output L-section of LD2 and CD2 follows the MIM corner, and the
fast devices at low supply and high temperature move d2's capacitance the other way.

**Attempts.** LD2 from 8.40 to 8.55 nH brings ff_hot_lv to -10.17 dB, but puts S21's peak at tt
on the band's edge (2.400 GHz) and S22 at ss_hot to -10.04 dB; 8.5 nH leaves ff_hot_lv at
-9.78 dB; 8.7 nH misses S22 at ss_hot (-9.24 dB). A grid of LD2 (7.4 to 8.8 nH) against CD2 (12.5 to 15.5 um
square, as a variant's own output cell would take it) over the four corners and six crossings,
from the sp decks of commit 8ec6fff, found no point under -10 dB everywhere. The best, LD2 7.8 nH
with CD2 14.6 um, reads -9.86 dB at ff_hot_lv and costs 0.25 dB of S21 at tt and 0.3 dB at ss_hot,
because the MIM corner moves the L-section's match one way and the fast, hot, low-supply devices
move d2 the other. LD2 stays at 8.40 nH with the shared CD2 and the miss is listed in
signoff/pending with -9.05 dB.
