* lna_wires: estimated wire loads on the core's ports, until the core is drawn and extracted.
* Each is the capacitance to vss of a route of about 100 um on met3/met4 (about 0.1 fF/um) plus
* the pad-side terminal for an external inductor; the inner nets g1, g2 and vbias are inside the
* core and are counted by the blocks. Removed once lna_core is drawn.
.subckt lna_wires in s1 d1 s2 d2 out vss
Cw_in  in  vss 20f
Cw_s1  s1  vss 15f
Cw_d1  d1  vss 15f
Cw_s2  s2  vss 15f
Cw_d2  d2  vss 15f
Cw_out out vss 20f
.ends lna_wires
