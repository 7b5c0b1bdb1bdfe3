* lna_output: CD2, with LD2 (outside the core) the high-pass L-section from d2 to 50 ohm, and the
* output's DC block. Ports: d2, out.
.subckt lna_output d2 out
* CD2: 14 x 14 um, about 0.39 pF, with LD2 7.6n: S22 -18.7 dB at tt and -11.1 dB or better at the
* other corners (DR-18; `make tune` run of 2026-12-22 (build/tune/run-20261222-203047)).
XCD2 d2 out sky130_fd_pr__cap_mim_m3_1 w=14.0 l=14.0
.ends lna_output
