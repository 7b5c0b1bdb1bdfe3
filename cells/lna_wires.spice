* lna_wires: estimated wire loads on the core's ports, until the core is drawn and extracted.
* Two parts on each port, both to vss:
* - a route of about 100 um on met3/met4 (about 0.1 fF/um) plus the terminal for an external
*   inductor or pin: Cw_*;
* - the met3 bottom plate of each MIM that sits on the port (DR-15; the top plates are on the
*   inner nodes g1, g2, d2): its substrate capacitance from Magic's figures, 12 aF/um2 of area and
*   41 aF/um of edge, on the capm square of side a (the met3 plate is 0.14 um larger each side):
*   C = 12e-18*(a+0.28)^2 + 41e-18*4*(a+0.28). Cb_*: CIN on in, CD1 on i2, CEX1 on s1, CEX2 on s2,
*   CD2 on out.
* The inner nets g1, g2 and vbias are inside the core and are counted by the blocks. Removed once
* lna_core is drawn: extraction then gives all of it.
.subckt lna_wires in s1 d1 i2 s2 d2 out vss
Cw_in  in  vss 20f
Cw_s1  s1  vss 15f
Cw_d1  d1  vss 15f
Cw_i2  i2  vss 5f
Cw_s2  s2  vss 15f
Cw_d2  d2  vss 15f
Cw_out out vss 20f
Cb_in  in  vss {12e-18*(34.0+0.28)**2 + 164e-18*(34.0+0.28)}
Cb_i2  i2  vss {12e-18*(38.9+0.28)**2 + 164e-18*(38.9+0.28)}
Cb_s1  s1  vss {12e-18*(4.7+0.28)**2 + 164e-18*(4.7+0.28)}
Cb_s2  s2  vss {12e-18*(4.4+0.28)**2 + 164e-18*(4.4+0.28)}
Cb_out out vss {12e-18*(14.0+0.28)**2 + 164e-18*(14.0+0.28)}
.ends lna_wires
