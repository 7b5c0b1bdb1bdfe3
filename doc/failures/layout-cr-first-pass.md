# Layout: first pass of the variant's drawn core through DRC and LVS

**What failed.** The first GDS of layout/lna_cr_core.py (`signoff run --only drc,lvs` on a copy of
signoff/lna_cr_core.toml under another name): KLayout via.4a and via.5a (164 each) and Magic
via.5a (736) on the source and drain strips of the 5 um fingers; KLayout m1.5 and Magic met1.5 on
the left tap column of M1's array; KLayout and Magic poly.2 at MV, the one-finger row between
dummies; KLayout m3.3cd and Magic met3.3d between the replica's straps and the D and S spines;
LVS with vb1 joined to vss (one net fewer, CVB1's bottom plate missing from vss).

**Cause.** A strip ended at its li, which on a 5 um finger stops 0.125 um inside the diffusion, so
the vias of the outer buses lay 0.05 um from the strip's end (on the cascade's 2 um fingers the li
runs past the diffusion and hid this). The tap column's met1 pieces enclosed their mcons by
0.045 um. A single finger's gate bar is widened to 0.33 um to hold a contact, which brought it
0.13 to 0.14 um from the dummies' gate ties in the same band. The straps ended 0.3 um from the
spines, which are wider than 3 um and need 0.4 um. The decoupling plate's vss tab ran up through
the met3 of CVB1's top-plate stack at the vb1 track.

**Fix.** Strips reach 0.06 um past their bus either way; the tap pieces are 0.3 um wide; a row
of one finger between dummies ties the dummies over the row and keeps its bar at 0.27 um; the
straps stop 0.5 um from the spines; the vss tab moved to the plate's right end, clear of every
top-plate stack. DRC and LVS then passed, and the whole configuration passed with its planted
fault caught.
