# Current-reuse variant: the mid node leaves 0.35-0.50 V at three crossings

**What failed.** `make crossings-cr` read V(m) at 0.343 V at ss_cold_low (ss, 1.62 V, -40 C,
passives low), 0.507 V at ff_cold_high (ff, 1.98 V, -40 C, passives high) and 0.524 V at
ff_hot_lv_high (ff, 1.62 V, 85 C, passives high). The four corners read 0.390 to 0.479 V.

**Cause.** m is set by the source of the vb2 diode, which sits on res_high_po carrying a copy of
the 10 uA reference, so V(m) follows the resistor's corner (about +/-12%) while the diode and M2
cancel each other. The corners pair slow devices with high resistors and fast with low, which
hides that; the crossings pair them the other way, and the span over all of them (0.18 V) is
wider than the 0.15 V window, so no centring holds it.

**Fix.** mref now mixes two terms through two res_high_po units of one width: the vb2 diode's
current (25 uA, two M2 fingers) on XRM, which follows the resistor corner, and the gate voltage of
one M1 finger (MV, fed 25 uA of its own) through XRV, which falls with fast devices and heat. A
linear fit of V(m) over the ten runs gave 57 mV for the resistor corner, 20 mV for the process and
15 mV for temperature, so the gate voltage, weighted by XRM/(XRM + XRV), offsets most of the first.
A tap on vb1 itself served as well but pulled its current out of the drain loop, which moved the
stack current by -5.6 to +7.8% over the corners and crossings. In `make crossings-cr` at commit
8ec6fff V(m) reads 0.384 to 0.464 V at the six crossings and 0.400 to 0.448 V at the four corners
in the sign-off run of the same circuit. The power stays 1.64 mW at tt.
