# Current-reuse variant: every enable drew a surge through the stack

**What failed.** In the CI run of commit 7f63efb the settle deck's stack current peaked 0.7 us after
en at 1.86 mA (tt), 2.89 mA (ss_cold) and 4.74 mA (ff_cold) against about 575 uA final, and the
supply at 5.09 mA at ff_cold (10.1 mW). The same surge came when the reference arrived after en.

**Cause.** Traced node by node at ff_cold (a scratch deck saving vb1, vb2, g1, m, dr, jr and the
supply): the pmos step slews p2 for 0.3 us, then XMP3's 235 uA reaches dr. The replica's upper
finger is still off because vb2 rises on 25 uA into 11 pF, so none of it flows in the replica and
the drain loop pours all of it into vb1, which reached 0.96 V at 0.5 us (0.66 V final). g1
followed through RB1. When vb2 came up (0.87 V at 0.6 us) the replica and the stack conducted
together, the replica pulled dr to 20 mV and stopped the loop, and only XMN4's 10 uA was left to
bring vb1 down, so the stack ran with M1 overdriven until about 1.1 us.

**Tried.** XMK's drain moved from vdd to vb1, so that vb1's excess charged vb2: vb1 still led vb2
by a threshold with body effect (0.6 V at 235 uA) and the peak grew to 6.1 mA at ff_cold.

**Fix.** A hold at the source. A node h rises at en's edge (XMHL, a long pmos from vdd, on while enb
is low; XMHC keeps h at vss while disabled). h holds vb1 at vss through XMH and drives XMK's gate,
so vb2 is lifted from en's edge rather than from vb1. XMHS drops h once vb2 is above an nmos
threshold, which releases vb1 and turns XMK off; vb1 then rises with the replica able to conduct,
as in a small-signal step of the loop. Settle deck on the schematic, both the en step and the
reference arriving with en high: the supply peaks at 1.64 mW (tt), 1.48 mW (ss_hot), 1.43 mW
(ss_cold) and 1.78 mW (ff_cold), equal to the final values, and t95 fell from 1.50 to 1.34 us at
ss_cold. The standing cost is XMHL's 0.3 to 1 uA. The new own row enable_power_peak (at most 3 mW
at every corner) holds it on both tops.

**On the extracted core.** The settle deck gave t95 = 1.64 us at ss_cold (target 1.5 us). h carries
about 100 fF of wiring beside XMK's gate, and XMHL's 0.3 uA at l = 20 um took 0.6 us to raise it,
so vb2 and then vb1 started late. XMHL at l = 5 um (1.2 to 3.9 uA over the corners, standing while enabled) and XMHS at 2 um, which
drops h at a lower vb2, give t95 = 1.46 us at ss_cold, 1.21 us at tt, 1.39 us at ss_hot and
1.07 us at ff_cold, with the supply's peak still at its final value. What remains is the mirror's
start (p2 falls about 0.45 us after en at ss_cold) and g1's rise through RB1.
