# Current-reuse variant: the mid node rang for 1 uA because g2 followed it

**What failed.** With the cascade's gate feed (RB2 = 43.8 kohm to vb2) and CD1 = 3.2 pF, a 1 uA
step into m peaked at 3.36 times its final step at tt (exploration deck on the schematic, 5 ns
edge), and |Z(m)| rose from 84 ohm at DC to 328 ohm near 10 MHz.

**Cause.** d1 sits at m's level through LD1, so at any frequency above 1/(2 pi RB2 C) the gate of
M2 moves with m through CD1 and CEX2. M2 then stops holding m as a follower, and CM (20 pF) is
left alone with what acts as an inductor of RB2 C/gm2 in series with 1/gm2. With RB2 C near 150 ns
that tank has a Q of about 4.

**Fix.** The time constant was cut at both ends: RB2 of about 720 ohm (res_high_po, w = 0.69 um,
l = 0.7 um), CD1 near 1.3 pF, and vb2 held by a diode of 45 uA with 8 pF of decoupling. The
same step then peaked at 1.12 times its final step at tt. After the retune (CD1 1.34 pF) it
overshoots 14.9 to 18.5% over the corners (cr_loop bench, under the 20% row). The shunt of RB2
on g2 cost about 0.8 dB of S21 before the retune; the retuned chain reads 13.6 dB at tt. A series RC from m to
vss (10 pF with 30 to 200 ohm) changed the peak by less than 2%, because that tank's impedance is
about 765 ohm and would need more than 60 pF.
