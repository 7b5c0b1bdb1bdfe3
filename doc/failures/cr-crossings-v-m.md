# Current-reuse variant: the mid node leaves 0.35-0.50 V at three crossings

**What failed.** `make crossings-cr` read V(m) at 0.343 V at ss_cold_low (ss, 1.62 V, -40 C,
passives low), 0.507 V at ff_cold_high (ff, 1.98 V, -40 C, passives high) and 0.524 V at
ff_hot_lv_high (ff, 1.62 V, 85 C, passives high). The four corners read 0.390 to 0.479 V.

**Cause.** m is set by the source of the vb2 diode, which sits on res_high_po carrying a copy of
the 10 uA reference, so V(m) follows the resistor's corner (about +/-12%) while the diode and M2
cancel each other. The corners pair slow devices with high resistors and fast with low, which
hides that; the crossings pair them the other way, and the span over all of them (0.18 V) is
wider than the 0.15 V window, so no centring holds it.

**Fix, not built.** A level that does not scale with one resistor: a ratio of two resistors
from a supply-independent reference, or a current that scales as the inverse of the same
resistor. Listed in signoff/pending.
