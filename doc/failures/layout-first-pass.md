# Layout: first passes of the drawn core through DRC and LVS

**What failed.** The first GDS of layout/lna_core.py (`signoff run signoff/lna_core.toml --only
drc,lvs`): KLayout li.1, li.6, ct.4 and Magic li.6 on the one-finger switch rows; Magic met1.2 and
KLayout m1.2 where a gate bar stopped 0.04 um short of its feed and where a tap's via pad came
0.105 um from a gate spine; Magic met3.3c at the foot of a source strap of M2; LVS with 26 nets in
the layout against 18, the pfet bodies off vdd and n1, p2, dr unmatched.

**Cause.** A one-finger row's poly bar was 0.15 um long, too short for a contact, so its li was
0.01 um wide. The met1 gaps were drawing offsets. met3.3c: Magic's check grows the met3 wider than
3 um (CEX2's plate) by 0.4 um and compares the pieces that fall in that halo; a 1 um strap landing
on a 2 um spine just over the plate's corner made two pieces 0.4 um apart. LVS: the script kept
only the first met3 stub of each net of a bias row, so a row's second stub on one net (a well
tap beside a bus, or a gate beside a drain) never reached its channel track.

**Fix.** A bar shorter than one contact is widened to 0.33 um; the gate feed meets the bar's met1
and the tap pad moves away from the spine; the S spines of M1 and M2 are 3.2 um high, so the
spine and the CEX plate are one wide plate and only the straps' feet fall in the halo; every stub
of a row is joined. DRC and LVS then passed, and so did the whole configuration (SIGNOFF PASS).
