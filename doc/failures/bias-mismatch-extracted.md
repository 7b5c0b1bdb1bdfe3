# Bias: the extracted core's stage-current spread is wider than the schematic's

**What failed.** The idle bench's 30 fixed-seed mismatch samples at tt gave a stage-current sigma
of 2.35% (stage 1) and 2.67% (stage 2) on the schematic with M2 at 104 fingers (a `signoff sim
... idle --corner tt` run during the design, before commit ded7750; not kept), and 3.39% and 3.29% on the extracted core in the sign-off run of
commit 5ed3e2f (worst samples -7.35% and +7.69%). Stage 1 is above the architecture's 3.3% sigma
budget; both rows stay inside +/-10% and the worst sample inside the 8% target.

**Cause.** Not found by a run. The extracted netlist gives every finger of M1, M2 and the replica
as a device of its own (w = 2 um, nf = 1), each with its own mismatch draw from the kit's model,
where the schematic has one device of nf fingers; averaged over 80 to 150 fingers the threshold
spread should come out the same, so the kit's mismatch model scales some other term with the
single device's size. This was not traced in the model files.

**Fix.** Open. Larger devices at lower density (more fingers for M1, M2 and the replica) would cut
the spread at more Cgs and Cds, which the retune would have to absorb; no attempt is recorded.
