* idle: bias currents and power at steady state, from a transient (never an operating point alone)
* The architecture, sections Bias and enable and Budgets; DR-1, DR-2, DR-3. The amplifier is fed
* from {vdd}, en high, the ideal 10 uA reference drawn out of iref (no shunt), both RF ports on
* 50 ohm with no signal. The transient starts from ngspice's operating point and runs 3 us, so a
* bias that fell into a wrong state would move; every current is the average over 2 to 3 us.
* Stage currents are the currents of LD1 and LD2 (the only DC paths of M1 and M2's drains: CD1 and
* CD2 block DC). Inner branch currents are read from the devices of lna_bias by name.
* Prints:
*   p_mw        vdd times the supply current, in mW (the 10 uA reference flows from vdd through
*               MP0, so it is counted)
*   i1_ua, i2_ua, i1_dev_pct, i2_dev_pct: stage currents and their deviation from the designed
*               ("nominal") currents stated in the header of lna_bias: 450 uA and 500 uA
*   i_bias_ua   supply current less the two stages: every bias branch, the reference included
*   i_ref_ua, i_a_ua, i_b_ua, i_c_ua, i_loop_ua, i_replica_ua: MP0, MP1, MN2, MP3, MN4 (the drain loop), MR
*   v_iref      the reference pin above vss (DR-3: >= 0.3 V), v_bias, v_dr (the replica's drain)
.include cells/ind_q8.spice
.include cells/lna_wires.spice
.include cells/lna_core.spice
.include cells/lna.spice
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iref iref 0 10u
Rs rfin 0 50
Rl rfout 0 50
Xdut rfin rfout iref en vdd 0 lna
.save v(vdd) i(Vdd) v(iref) v(xdut.xc.vbias) v(xdut.xc.xb.dr)
.save i(l.xdut.xld1.l1) i(l.xdut.xld2.l1)
.save @m.xdut.xc.xb.xmp0.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xc.xb.xmp1.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xc.xb.xmn2.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xc.xb.xmp3.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xc.xb.xmn4.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xc.xb.xmr.msky130_fd_pr__nfet_01v8[id]
.control
tran 5n 3u
meas tran vdd_avg avg v(vdd) from=2u to=3u
meas tran idd avg i(Vdd) from=2u to=3u
meas tran i1 avg i(l.xdut.xld1.l1) from=2u to=3u
meas tran i2 avg i(l.xdut.xld2.l1) from=2u to=3u
meas tran vi avg v(iref) from=2u to=3u
meas tran vb avg v(xdut.xc.vbias) from=2u to=3u
meas tran vdr avg v(xdut.xc.xb.dr) from=2u to=3u
meas tran iref0 avg @m.xdut.xc.xb.xmp0.msky130_fd_pr__pfet_01v8[id] from=2u to=3u
meas tran ia avg @m.xdut.xc.xb.xmp1.msky130_fd_pr__pfet_01v8[id] from=2u to=3u
meas tran ib avg @m.xdut.xc.xb.xmn2.msky130_fd_pr__nfet_01v8[id] from=2u to=3u
meas tran ic avg @m.xdut.xc.xb.xmp3.msky130_fd_pr__pfet_01v8[id] from=2u to=3u
meas tran ish avg @m.xdut.xc.xb.xmn4.msky130_fd_pr__nfet_01v8[id] from=2u to=3u
meas tran ir avg @m.xdut.xc.xb.xmr.msky130_fd_pr__nfet_01v8[id] from=2u to=3u
* designed ("nominal") stage currents: the header of lna_bias
let i1_nom = 450e-6
let i2_nom = 500e-6
let p_mw = -idd*vdd_avg*1e3
let i1_ua = i1*1e6
let i2_ua = i2*1e6
let i1_dev_pct = 100*(i1/i1_nom - 1)
let i2_dev_pct = 100*(i2/i2_nom - 1)
let i_bias_ua = (-idd - i1 - i2)*1e6
let i_ref_ua = abs(iref0)*1e6
let i_a_ua = abs(ia)*1e6
let i_b_ua = abs(ib)*1e6
let i_c_ua = abs(ic)*1e6
let i_loop_ua = abs(ish)*1e6
let i_replica_ua = abs(ir)*1e6
echo "p_mw = $&p_mw"
echo "i1_ua = $&i1_ua"
echo "i2_ua = $&i2_ua"
echo "i1_dev_pct = $&i1_dev_pct"
echo "i2_dev_pct = $&i2_dev_pct"
echo "i_bias_ua = $&i_bias_ua"
echo "i_ref_ua = $&i_ref_ua"
echo "i_a_ua = $&i_a_ua"
echo "i_b_ua = $&i_b_ua"
echo "i_c_ua = $&i_c_ua"
echo "i_loop_ua = $&i_loop_ua"
echo "i_replica_ua = $&i_replica_ua"
echo "v_iref = $&vi"
echo "v_bias = $&vb"
echo "v_dr = $&vdr"
.endc
.end
