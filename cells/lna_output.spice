* lna_output: CD2, with LD2 (outside the core) the high-pass L-section from d2 to 50 ohm, and the
* output's DC block. Ports: d2, out.
.subckt lna_output d2 out
* CD2: 15.3 x 15.3 um, about 0.47 pF, with LD2 9.4n: S22 -6.2 dB at tt (tuning of the whole chain).
XCD2 d2 out sky130_fd_pr__cap_mim_m3_1 w=15.3 l=15.3
.ends lna_output
