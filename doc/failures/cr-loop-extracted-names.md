# Current-reuse variant: the loop steps read nothing on the extracted core

**What failed.** The first `make crossings-cr` on the extracted core (commit c70234e) printed no
overshoot for the steps into dr and jr at any crossing: the step sizes read 0 uV and the rows
loop_overshoot, loop_dr_overshoot and loop_jr_overshoot had no figure.

**Cause.** benches/cr_loop.sp injected its steps into xdut.xc.xb.dr and xdut.xc.xb.jr, the
schematic's names. The extracted core is flat and names those nets xb_dr and xb_jr, so the
sources went to nets of their own and the loop saw no step. The step into m, a port, worked.

**Fix.** The deck names the nets as the extracted core does, as the cascade's loop deck already
did. At tt the steps into dr and jr then overshoot 5.3% and the step into m 10.5%, and 4.1% and
14.2% at ss_cold.
