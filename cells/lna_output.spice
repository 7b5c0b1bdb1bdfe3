* lna_output: CD2, with LD2 (outside the core) the high-pass L-section from d2 to 50 ohm, and the
* output's DC block; and the output's damping network RO-CO, which loads the output above the band.
* Ports: d2, out, vss.
.subckt lna_output d2 out vss
* CD2: 13.7 x 13.7 um, about 0.38 pF, with LD2 7.05n: the L-section (DR-18; `make tune` run of 2026-12-22 on the extracted core (build/tune/run-20261222-221717)).
XCD2 d2 out sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
* RO, CO: about 130 ohm in series with about 0.1 pF from out to vss. On the extracted core the drawn
* drain-source capacitance of M2 (about 37 fF in the first drawing, 28 fF now) with LS2 and the inductive gate feed through CD1
* and LD1 gives the output a negative resistance near 6 to 9 GHz (|S22| 1.002, K 0.05 at
* ss_cold; doc/failures/layout-extracted-core-unstable.md). At 2.44 GHz CO's 650 ohm keeps the
* network a light load (S21 -0.1 dB); at 7 GHz and above its 130 ohm damps the output, whatever
* the load beyond rfout: K 2.36 to 3.50 over the four corners on that core (the failure note), and the
* sign-off run's k_min row on the final core. res_high_po 5.73 um wide,
* 1 um long (its heads are most of the 130 ohm); CO 7 x 7 um, top plate on the damped node.
XRO out xo vss sky130_fd_pr__res_high_po w=5.73 l=1
XCO xo vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends lna_output
