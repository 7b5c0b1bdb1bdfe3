.subckt lna_output d2 out vss
* with ld2 outside the core, the high-pass l-section from d2 to 50 ohm and the dc block
XCD2 d2 out sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7

* damping of the output above the band: about 130 ohm in series with 0.1 pF. The extracted
* core's drain-source capacitance of m2 with ls2 and the gate feed through cd1 and ld1 gave the
* output a negative resistance near 6 to 9 GHz (doc/failures/layout-extracted-core-unstable.md);
* co's 650 ohm at 2.44 GHz keeps the network a light load there
XRO out xo vss sky130_fd_pr__res_high_po w=5.73 l=1
XCO xo vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends lna_output
