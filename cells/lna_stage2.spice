.subckt lna_stage2 i2 g2 s2 d2 vss
* coupling, top plate on g2
XCD1 g2 i2 sky130_fd_pr__cap_mim_m3_1 w=40.0 l=40.0

* 7 fingers of 5 um at 300 uA, 8.6 uA/um: gm/id near 14.5 for linearity, little gate on d1
XM2  d2 g2 m2 vss sky130_fd_pr__nfet_01v8 w=35 l=0.15 nf=7 ad=5.43 as=5.43 pd=39.3 ps=39.3

* dc degeneration, 700 ohm: seven units of the replica's resistor, 210 mV (gm*r near 4). It
* divides the spread against the small replica and holds the mean current under drive.
XRS2a m2 s2 vss sky130_fd_pr__res_high_po w=1.41 l=29.5
XRS2b m2 s2 vss sky130_fd_pr__res_high_po w=1.41 l=29.5
XRS2c m2 s2 vss sky130_fd_pr__res_high_po w=1.41 l=29.5
XRS2d m2 s2 vss sky130_fd_pr__res_high_po w=1.41 l=29.5
XRS2e m2 s2 vss sky130_fd_pr__res_high_po w=1.41 l=29.5
XRS2f m2 s2 vss sky130_fd_pr__res_high_po w=1.41 l=29.5
XRS2g m2 s2 vss sky130_fd_pr__res_high_po w=1.41 l=29.5
* bypass of rs2 at rf, 5 pF. Stage 1 has none: a capacitive source makes its input negative
* below the series resonance with ls1 (doc/failures/bias-degenerated-input-stage.md).
XCS2 m2 s2 sky130_fd_pr__cap_mim_m3_1 w=70 l=70

XCEX2 g2 s2 sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
.ends lna_stage2
