.subckt lna_stage2 i2 g2 s2 d2 vss
* coupling, top plate on g2
XCD1 g2 i2 sky130_fd_pr__cap_mim_m3_1 w=40.0 l=40.0

* 21 fingers of 5 um at 300 uA, 2.9 uA/um: a third of the old gate on d1
XM2  d2 g2 m2 vss sky130_fd_pr__nfet_01v8 w=105 l=0.15 nf=21 ad=16.3 as=16.3 pd=118 ps=118

* dc degeneration, 700 ohm: seven units of the replica's resistor, 210 mV (gm*r near 4). It
* divides the spread against the small replica and holds the mean current under drive.
XRS2a m2 s2 vss sky130_fd_pr__res_high_po w=1.41 l=20.3
XRS2b m2 s2 vss sky130_fd_pr__res_high_po w=1.41 l=20.3
XRS2c m2 s2 vss sky130_fd_pr__res_high_po w=1.41 l=20.3
XRS2d m2 s2 vss sky130_fd_pr__res_high_po w=1.41 l=20.3
XRS2e m2 s2 vss sky130_fd_pr__res_high_po w=1.41 l=20.3
XRS2f m2 s2 vss sky130_fd_pr__res_high_po w=1.41 l=20.3
XRS2g m2 s2 vss sky130_fd_pr__res_high_po w=1.41 l=20.3
* bypass of rs2 at rf, 5 pF. Stage 1 has none: a capacitive source makes its input negative
* below the series resonance with ls1 (doc/failures/bias-degenerated-input-stage.md).
XCS2 m2 s2 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

XCEX2 g2 s2 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
.ends lna_stage2
