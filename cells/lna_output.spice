* lna_output: CD2, with LD2 (outside the core) the high-pass L-section from d2 to 50 ohm, and the
* output's DC block; and the output's damping network RO-CO, which loads the output above the band.
* Ports: d2, out, vss.
.subckt lna_output d2 out vss
* CD2: 14 x 14 um, about 0.39 pF, with LD2: the L-section (DR-18; value from `make tune`, see
* cells/lna.spice).
XCD2 d2 out sky130_fd_pr__cap_mim_m3_1 w=14.0 l=14.0
* RO, CO: about 130 ohm in series with about 0.1 pF from out to vss. On the extracted core the drawn
* drain-source capacitance of M2 (about 37 fF) with LS2 and the inductive gate feed through CD1
* and LD1 gives the output a negative resistance near 6 to 9 GHz (|S22| 1.002, K 0.05 at
* ss_cold; docs/failures/layout-extracted-core-unstable.md). At 2.44 GHz CO's 650 ohm keeps the
* network a light load (S21 -0.1 dB); at 7 GHz and above its 130 ohm damps the output, whatever
* the load beyond rfout: K >= 2.3 at the four corners on the same core. res_high_po 5.73 um wide,
* 1 um long (its heads are most of the 130 ohm); CO 7 x 7 um, top plate on the damped node.
XRO out xo vss sky130_fd_pr__res_high_po w=5.73 l=1
XCO xo vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends lna_output
