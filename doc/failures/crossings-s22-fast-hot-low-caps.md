# RF: S22 misses at the fast, hot crossing with low capacitors

**What failed.** In the crossings run (`make crossings`, folder build/crossings/run, started
2026-12-23 04:10 UTC) the s22 row missed at ff_hot_lv (ff, 1.62 V, 85 C, resistors and capacitors
low): S22 over 2.40 to 2.48 GHz was -9.59 dB against -10 dB. At the same crossing S11 met its row
at -8.81 dB, 0.8 dB inside the -8 dB limit. Every other row that holds at every corner was met at
all six crossings.

**Cause.** The output L-section (LD2 with CD2) and M2's drain capacitance set where S22 is least.
With the MIMs at their low corner and M2 fast and hot, that minimum moves up to 2.510 GHz, and the
stretch of S22 at or below -10 dB starts at 2.405 GHz, just above the band's low edge. The same
devices with high capacitors (ff_hot_lv_high) put the minimum at 2.390 GHz and meet the row at
-12.68 dB. The sign-off corners pair fast devices with low capacitors only when cold (ff_cold),
so the passives were tuned without this case. Over the six crossings the -10 dB stretch of S22
begins between 2.255 and 2.405 GHz and ends between 2.555 and 2.810 GHz (the sp testbench's
sp_1_4ghz.txt at each crossing). S11's -8 dB stretch at ff_hot_lv begins at 2.390 GHz, so the
input match moves the same way.

**Fix.** LD2 from 7.05 nH to 7.15 nH, which moves the output match down. The sp bench on the
extracted core at LD2 7.05, 7.10 and 7.15 nH put the worst S22 at the six crossings at -9.59,
-10.14 and -10.64 dB, and at the four corners at -11.57, about -11.1 and -10.70 dB (ss_cold), so
7.15 nH holds the most margin at the worst case. `make crossings` at commit d67fa03 reads
-10.73 dB at ff_hot_lv and -10.64 dB at ss_cold_hv, and meets every row that holds at every
corner at all six crossings (doc/crossings.md). S11 at ff_hot_lv read -9.07 dB there, inside its
-8 dB limit and short of the -10 dB target; after the noise-match retune of commit 8328960 `make
crossings` reads -9.79 dB at ff_hot_lv and every S22 met (worst -10.36 dB).
