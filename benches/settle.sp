* settle: enable settling of the stage currents (the specification's enable row; DR-3, DR-11)
* Defined off state: en = 0 and the ideal 10 uA reference sink off (a bias generator's branch is
* disabled with its block), so ngspice's operating point is the clamped off state: iref tied to
* vdd by MSI, the mirror stopped, vbias and the gates at vss. At 0.5 us en and the reference
* step on (1 ns edges). Stage currents are the currents of LD1 and LD2 (M1's and M2's only DC
* paths). Final = their average over 4 to 5 us. t95_us = time from the step until both stage
* currents have reached, and stay within, 5% of their final values: the later of the two last
* crossings of the +/-5% band. Also prints each stage's time, its final current, and the drift of
* the final value (average over 3.5 to 4 us against 4 to 5 us) as a check that 5 us is settled.
* Writes settle.txt in its run folder (for doc/plots.py): columns time (s), t_en (s, time after the
* en step at 0.5 us), i_ld1 and i_ld2 (A, the two stage currents), one row a time point.
.include cells/ind_q8.spice
.include cells/lna_core.spice
.include cells/lna.spice
Vdd vdd 0 {vdd}
Ven en 0 PWL(0 0 0.5u 0 0.501u {vdd})
Iref iref 0 PWL(0 0 0.5u 0 0.501u 10u)
Rs rfin 0 50
Rl rfout 0 50
Xdut rfin rfout iref en vdd 0 lna
.save i(l.xdut.xld1.l1) i(l.xdut.xld2.l1)
.control
tran 2n 5u
meas tran i1f avg i(l.xdut.xld1.l1) from=4u to=5u
meas tran i2f avg i(l.xdut.xld2.l1) from=4u to=5u
meas tran i1d avg i(l.xdut.xld1.l1) from=3.5u to=4u
meas tran i2d avg i(l.xdut.xld2.l1) from=3.5u to=4u
let e1 = abs(i(l.xdut.xld1.l1)/i1f - 1) - 0.05
let e2 = abs(i(l.xdut.xld2.l1)/i2f - 1) - 0.05
meas tran t1 when e1=0 cross=last
meas tran t2 when e2=0 cross=last
let t1_us = (t1 - 0.5e-6)*1e6
let t2_us = (t2 - 0.5e-6)*1e6
let t95_us = max(t1_us, t2_us)
let i1_final_ua = i1f*1e6
let i2_final_ua = i2f*1e6
let drift_pct = 100*max(abs(i1d/i1f - 1), abs(i2d/i2f - 1))
echo "t95_us = $&t95_us"
echo "t1_us = $&t1_us"
echo "t2_us = $&t2_us"
echo "i1_final_ua = $&i1_final_ua"
echo "i2_final_ua = $&i2_final_ua"
echo "drift_pct = $&drift_pct"
let t_en = time - 0.5e-6
let i_ld1 = i(l.xdut.xld1.l1)
let i_ld2 = i(l.xdut.xld2.l1)
set wr_singlescale
set wr_vecnames
wrdata settle.txt t_en i_ld1 i_ld2
.endc
.end
