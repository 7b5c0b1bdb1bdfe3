# tran-p1db-past-range: ip1db read past the supply, expansion ignored (DR-12)

**What failed.** The design review (DR-12) ran the first cut's p1db deck at tt: the gain rose from
15.85 dB to 18.10 dB (-13 dBm) and was 1 dB up at -19.9 dBm, yet the deck reported ip1db -6.85
dBm, where the gain fell back, with d2 swinging -0.67 to 3.82 V and d1 0.12 to 3.66 V: a 1.8 V
device at twice its supply, its drain junction forward.

**Cause.** The deck looked only for the gain 1 dB below small-signal and never looked at the
drains, so a reading far past the devices' voltage range counted as a P1dB.

**Fix.** benches/p1db.sp now reports the first level at which the gain leaves +/-1 dB of the -50 dBm
gain, by compression or expansion (p1db_kind), and prints each level's drain peaks, gate DC and
supply current. A level is valid while both drains stay >= 0 V and each drain's peak is at most
1.98 V above its gate's DC; ip1db_dbm is printed only if every level up to the two around the
crossing is valid. The sweep stops two levels past the crossing. tests/test_dr12_p1db_range.py
checks the crossing against closed-form tanh and sinh networks (within 0.02 dB in its first run)
and the range rule on two networks whose drains leave the range first. On the working-tree cells
during the retune after commit bfde081 (run build/benches/p1db, tt), the first crossing was
expansion at -20.43 dBm, d2 up to 2.00 V, 1.39 V above g2.
