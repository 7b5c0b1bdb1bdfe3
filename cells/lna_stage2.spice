.subckt lna_stage2 i2 g2 s2 d2 vss
* coupling, top plate on g2
XCD1 g2 i2 sky130_fd_pr__cap_mim_m3_1 w=37.0 l=37.0

* 9 fingers of 2 um at 318 uA, 17.5 uA/um: gm/id near 12, so stage 2 compresses late, and
* little gate on d1
XM2  d2 g2 m2 vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=9 ad=2.79 as=2.79 pd=23.6 ps=23.6

* dc degeneration, 1.7 kohm: nine units of the replica's resistor, 0.53 V (gm*r near 6). It
* divides the spread against the one-finger replica and holds the mean current under drive.
XRS2a m2 s2 vss sky130_fd_pr__res_high_po w=0.69 l=30.7
XRS2b m2 s2 vss sky130_fd_pr__res_high_po w=0.69 l=30.7
XRS2c m2 s2 vss sky130_fd_pr__res_high_po w=0.69 l=30.7
XRS2d m2 s2 vss sky130_fd_pr__res_high_po w=0.69 l=30.7
XRS2e m2 s2 vss sky130_fd_pr__res_high_po w=0.69 l=30.7
XRS2f m2 s2 vss sky130_fd_pr__res_high_po w=0.69 l=30.7
XRS2g m2 s2 vss sky130_fd_pr__res_high_po w=0.69 l=30.7
XRS2h m2 s2 vss sky130_fd_pr__res_high_po w=0.69 l=30.7
XRS2i m2 s2 vss sky130_fd_pr__res_high_po w=0.69 l=30.7
* bypass of rs2 at rf, 10 pF: 5 pF left m2's gate input negative in the band at ff_cold. Stage 1
* has none, since a capacitive source makes its input negative below the series resonance with
* ls1 (doc/failures/bias-degenerated-input-stage.md)
XCS2 m2 s2 sky130_fd_pr__cap_mim_m3_1 w=70 l=70

XCEX2 g2 s2 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8
.ends lna_stage2
