Design review
=============

The plan and the design were reviewed in rounds: the plan before any circuit was drawn
(DR-1 to DR-11), the first schematic cut (DR-12 to DR-18), the drawn core with its model and
datasheet (DR-19 to DR-25), the plan of the current-reuse variant (DR-26 to DR-28), its review against the landed cascade
(DR-29 to DR-33), the cascade's noise match and spread (DR-34, DR-35) and the variant's drawing
(DR-36 to DR-41). A
further round read a change of the bias that was then not adopted (BC-1 to BC-4). Each
finding below has its failing case, its severity, the fix or the reason for none, and the test or
run that covers it with the result of that run.

Severity is high where a binding row of the specification fails or a figure is not what it
claims to be, medium where a design target or a part that the specification names is missed
while every binding row still holds, and low for a defect of the documents alone.

Runs cited:

* **sign-off run**: ``signoff run signoff/nestmatch_lna.toml`` of commit 55caeef, made by
  ``.ci/run`` on a clean clone on 2026-12-23, on the extracted netlist of the drawn core at every
  corner, with ``build/signoff/nestmatch_lna/spec/values.csv`` and each bench's ``run.log`` of
  that run.
* **variant run**: ``signoff run signoff/nestmatch_lna_cr.toml`` at commit adcbaf2 (the circuit of
  commit 8ec6fff) on 2026-12-23, outside CI, on the schematic of the variant's leaves at every
  corner, with ``build/signoff/nestmatch_lna_cr/spec/values.csv`` and each bench's ``run.log``.
* **core run**: ``signoff run signoff/lna_core.toml`` of the same ``.ci/run``.
* **drawn variant run**: ``signoff run signoff/nestmatch_lna_cr.toml -j 5`` at commit b8b2736 on
  2026-12-24, outside CI, on the extracted netlist of the drawn lna_cr_core at every corner, with
  its ``spec/values.csv`` and each bench's ``run.log``; ``signoff run signoff/lna_cr_core.toml`` of
  the same commit ended SIGNOFF PASS.
* **variant seeds run**: ``signoff sim signoff/nestmatch_lna_cr.toml idle --corner tt --samples
  120 -j 4`` on the extracted core with the cells of commit c70234e (the locked seed is samples 1
  to 30, and three more seeds are samples 31 to 60, 61 to 90 and 91 to 120), from each sample's
  ``run.log``.
* **crossings run**: ``make crossings`` and ``make crossings-cr`` (doc/crossings.md names their
  runs).
* **seeds run**: ``signoff sim signoff/nestmatch_lna.toml idle --corner tt --samples 300 -j 8`` on
  the extracted core of commit 840f5d8, before DR-34 retuned CEX1 and the inductors, seeds 1 to
  300 (seed k is sample k, and the rows' 30 samples are seeds 1 to 30), from each sample's
  ``run.log``.

.. list-table::
   :header-rows: 1
   :widths: 8 30 6 28 28

   * - finding
     - failing case
     - severity
     - fix
     - test or run, and its result
   * - DR-1
     - 30 mismatch samples with a replica at a fifth of M1 give a stage-current sigma of 5 to 7%,
       so the largest of 30 lands at 10 to 16%.
     - high
     - Large M1 and M2 at moderate inversion, a replica carrying about half of M1's current, long
       mirror devices.
     - Rows stage1_current_mismatch and stage2_current_mismatch, 30 samples at tt (sign-off run):
       stage 1 -5.63 to +6.32% (sigma 3.10%), stage 2 -4.71 to +7.78% (sigma 2.85%), both met.
       Stage 1's sigma is over the 3.0% target (DR-35) and both are over the 2.5% of DR-20. Fault
       dr1_small_replica (replica at a fifth of M1) turns stage1_current_mismatch from met to
       missed (sign-off run, faults check).
   * - DR-2
     - The replica current of DR-1 and the second stage cannot fit about 1.5 mW.
     - medium
     - Superseded by DR-14, which sets the power point.
     - See DR-14.
   * - DR-3
     - A 1 Mohm compliance shunt on iref adds 3 to 13% to every current, and with en = 0 the ideal
       sink drives the pin to about -10 V.
     - high
     - An ideal 10 uA sink without shunt, switched with en; a DC path for iref in both states.
     - Own rows v_iref (>= 0.3 V) and off_current (<= 1 uA) at every corner (sign-off run):
       v_iref 0.376 V at least (ss_cold) and off current 0.0026 uA at most (ss_hot), both met.
   * - DR-4
     - The kit's nfet_01v8 has no gate resistance and extraction is capacitance only, so wide
       fingers cost nothing in NF.
     - medium
     - RG1 and RG2 from the finger geometry as noisy resistors outside the core, and the same
       estimate in the sizing script.
     - The noise bench prints f_rg1 and f_rg2: f_rg1 + f_rg2 = 0.011 of F - 1 at tt (sign-off run).
       tests/test_sizing.py shows M rising with finger width at fixed total width with RG and
       not without (passes in .ci/run).
   * - DR-5
     - A 20 points a decade grid has no point in 2.40 to 2.48 GHz and can miss a K dip.
     - medium
     - A linear 2.40 to 2.48 GHz sweep at 5 MHz with 2.44 GHz on the grid, and 200 points a
       decade for K and Delta.
     - ``make dr5-grid`` at tt on the extracted core: k_min 2.00439 at 200 points a decade and
       2.00428 at 2000, within 0.01 (run at commit 5ed3e2f). It was not repeated after DR-34
       retuned CEX1 and the inductors, and the sign-off run reads k_min 1.923 at tt.
   * - DR-6
     - V(rfout)/V(rfin) is S21/(1 + S11), up to 4.4 dB off at S11 = -8 dB.
     - high
     - Gain 2*V(rfout)/E and available input power E^2/(8*50 ohm), E the source's EMF.
     - tests/test_dr6_attenuator.py: the tran and p1db decks on a matched 3 dB attenuator read
       3.00 dB of loss (passes in .ci/run). The iip3 deck uses the same reference and is not
       covered by this test.
   * - DR-7
     - M1's Cgd multiplied by (1 + Av1) adds 60 to 300 fF at g1 and moves Zin but not Zopt.
     - high
     - Av1 budgeted at 4 and the match closed with the whole amplifier attached.
     - The sp bench prints av1 (sign-off run): 2.90 at tt, 2.46 at ss_hot, 2.77 at ss_cold and
       3.53 at ff_cold, every corner within 4. Rows s11 and nf on the whole amplifier.
   * - DR-8
     - With 13 ohm of input loss, Ct must be at least 0.63 pF, and the plan's point exceeds
       5.5 dB of NF at ss_hot.
     - high
     - LG1 cancels the imaginary parts of Zin and Zopt, LS1 sets Re(Zin), CEX1 for least NF at
       50 ohm with the Q = 8 losses counted; CIN >= 10*Ct; R_b >= 40 kohm.
     - Row nf at every corner (sign-off run): met, from 2.93 dB (ff_cold) to 4.84 dB (ss_hot) and
       3.95 dB at tt. At tt F - 1 = 1.48, of which LG1 and LS1 give 0.42, LD1 0.23, LS2 and LD2
       0.08, RG1 and RG2 0.011 and the core 0.74. The noise bench prints each share of F - 1, and
       doc/sizing.md has the NF against CEX1 curve.
   * - DR-9
     - With the currents held by the reference, S21 falls about 5 to 6 dB from tt to ss_hot and
       a 300 uA second stage caps P1dB near -30 dBm at ff_cold.
     - high
     - Gain at tt with margin for ss_hot, M2 current for P1dB at ff_cold.
     - Rows s21 and ip1db at every corner (sign-off run): S21 from 8.83 dB (ss_hot) to 12.33 dB
       (ff_cold) and 10.54 dB at tt, met. Input P1dB from -26.41 dBm (ff_cold) to -19.68 dBm
       (ss_cold), met, by expansion at every corner.
   * - DR-10
     - K and Delta from the ports cannot see an internal mode, and an AC run of an unstable
       circuit still returns finite numbers.
     - high
     - A ring-down run at each corner: a current pulse into g1, d1, g2 and d2, no input.
     - Own row ringdown (<= 0.1) at every corner (sign-off run): from 5.4e-6 (ss_hot) to 1.5e-5 (ff_cold), met.
   * - DR-11
     - One mirror step of 45 puts about 20 pF of PMOS gate on the 10 uA reference, which slews
       for about 2 us at ss_cold.
     - medium
     - Two mirror steps of ratio 10 or less.
     - Row enable_settle at ss_cold (sign-off run): 1.63 us, met. The 1 us design target is missed
       (doc/failures/bias-enable-settle.md).
   * - DR-12
     - The first cut's P1dB was read where the gain fell back after 2.3 dB of expansion, with
       the drains swinging to twice the supply.
     - high
     - ip1db is the first level at which the gain leaves +/-1 dB of small-signal, expansion or
       compression; every level prints the drains' peaks, the gates' DC and the supply current,
       and no figure is read past the devices' range.
     - The p1db bench at every corner (sign-off run): expansion first at every corner, -22.96 dBm
       (tt), -20.62 (ss_hot), -19.68 (ss_cold) and -26.41 (ff_cold), each from 8 to 10 transients
       with a final bracket of 0.5 dB. At the bracket's upper level d2 swings 1.46 to 2.11 V at tt
       and 1.69 to 2.28 V at ff_cold, inside the range. At ff_cold the -20 dBm level is out of
       range (pin_range_dbm), above the crossing, so the figure stands.
       tests/test_dr12_p1db_range.py
       runs the deck on closed-form networks that compress, expand or leave the range (passes
       in .ci/run).
   * - DR-13
     - S21 peaked at 2.16 GHz, below the band, and k_min sat at that peak.
     - medium
     - The interstage and output tanks tuned with the real M2 input, gain set by current.
     - Own rows f_s21_peak (tt) and s21_ripple (every corner) (sign-off run): peak at 2.405 GHz at
       tt and ripple 0.19 to 0.72 dB, both met. k_min lies at 2.40 to 2.45 GHz, with values from
       1.58 (ff_cold) to 2.36.
   * - DR-14
     - The first cut drew 2.29 mW, 53% over about 1.5 mW, held by M2.
     - medium
     - M2 near 300 uA, the match closed again.
     - Rows power and power_target (<= 1.65 mW at tt) (sign-off run): 1.60 mW at tt, met against 3 mW and 1.65 mW.
   * - DR-15
     - The MIM bottom plates on g1 and g2 moved S11 from -13.9 to -9.4 dB at ss_cold.
     - high
     - Each MIM's top plate on the gate, its bottom plate on the quieter node, and the match
       closed on the extracted core.
     - LVS of the core run matches each MIM's plates in the schematic's order (passed); row s11
       at every corner on the extracted core (sign-off run): -10.30 dB at worst (ff_cold), met. The layout fault
       dr15_cin_plates_swapped (CIN's bottom plate drawn on M1's gate) is caught by the core run.
   * - DR-16
     - The replica was trimmed against the inductor model's DC resistance, which a real inductor
       mostly lacks; without it both stages moved +5.1%.
     - medium
     - Nominal stage currents centred between the inductors' full and zero DC resistance.
     - The idle bench prints both cases at tt (sign-off run): stage 1 -2.64% and +2.99%, stage 2
       -0.57% and +2.17%, with the full and with no DC resistance.
   * - DR-17
     - Documents quoted figures that no committed run made, and an IIP3 off its 3:1 slope.
     - medium
     - Every figure names its run; IIP3 only from levels on the 3:1 slope within 0.2 and a spread
       under 1 dB.
     - The iip3 bench prints its slope and spread (sign-off run): -15.96 dBm from -45 to -35 dBm
       of input a tone, IM3 slope 2.92 (steps 2.83 and 3.00), spread 0.54 dB. The README, the
       datasheet and this table name their runs.
   * - DR-18
     - S22 was -6.2 dB at every corner.
     - medium
     - LD2 and CD2 set for S22 <= -10 dB over the band.
     - Own row s22 at every corner (sign-off run): from -16.71 dB (tt) to -11.06 dB (ss_cold),
       met. Fault dr18_output_unmatched (LD2
       back to the first cut's value) turns s22 from met to missed (faults check).
   * - DR-19
     - .ci/run took 50 min 42 s on 8 cores beside three other simulations and ended SIGNOFF
       FAIL, because p1db and the model bench ran out of time; it used 278 CPU minutes.
     - high
     - p1db by coarse steps and a bisection of the first +/-1 dB crossing; the model's AM-AM
       from a short deck of its own; the model bench split into a short gain bench and a longer
       one; each bench's time-out three times its time under a full CI load.
     - .ci/run on a clean clone (sign-off run): 12 min 35 s on 8 cores and 65.6 CPU minutes
       (64.1 user and 1.5 system) with the variant's sign-off beside the amplifier's. The core's
       configuration ended SIGNOFF PASS and the amplifier's SIGNOFF OPEN on power_under_drive
       (DR-23) alone. Under that load p1db took 5.0 to 6.3 minutes a corner, iip3 7.4, model_ext
       2.1 to 3.7 and model 0.3 minutes, and every time-out of the amplifier is at least three
       times its bench's time. The variant's iip3 took 2.1 minutes against a 6 minute time-out,
       2.8 times. A run beside three other simulations was not repeated.
   * - DR-20
     - The extracted core's 2 um fingers carry about 1.3 times the schematic's threshold spread,
       sigma 3.39%, so a fresh 30-sample draw fails a mismatch row with a probability near 0.4.
     - high
     - Sigma <= 2.5% on the extracted core by design, so that +/-10% is four sigma.
     - Open. Rows stage1_current_mismatch and stage2_current_mismatch at the locked seed
       (sign-off run): stage 1 -5.63 to +6.32% (sigma 3.10%), stage 2 -4.71 to +7.78% (sigma
       2.85%), both met, with sigma over the 2.5% target. With the inductors' DC resistance
       removed the same samples reach +12.97% at stage 1 and +10.96% at stage 2. The seeds run
       was made on the circuit of commit 840f5d8. **seeds run**: seeds 31 to 60, 61 to 90
       and 91 to 120 give stage-1 sigmas of 2.58, 2.51 and 3.58% and stage-2 sigmas of 3.47, 2.72
       and 3.67%, and the third set reaches -11.05% at stage 1, outside the row. Over all 300
       seeds the sigmas are 3.02% and 3.36%, with 3 and 1 samples outside +/-10% as designed and
       7 and 3 with the inductors' DC resistance removed. Three design points that reached 2.12%
       and 1.92% on the extracted core each missed another row
       (doc/failures/bias-stage2-own-replica.md), so the circuit stays.
   * - DR-21
     - The bias branches take 230 of 890 uA at tt.
     - medium
     - Bias branches <= 120 uA and the freed current given to the stages.
     - Open. The idle bench prints i_bias_ua (sign-off run): 229.8 uA of 890 uA at tt. With
       stage 1 undegenerated (doc/failures/bias-degenerated-input-stage.md), its replica alone
       needs about 155 uA for a sigma near 2.1%, so 120 uA was not reached by any design point
       tried (doc/failures/bias-stage2-own-replica.md).
   * - DR-22
     - M2 at M1's density loads d1 with about 0.5 pF, so S21 is 10.6 dB at tt and LD1 and M2
       make a third of F - 1.
     - medium
     - M2 at a higher density on a replica of its own, the match closed again with Av1 <= 4.
     - Open. Rows s21 and nf (sign-off run): see DR-8 and DR-9. M2 at 8.6 and 17.5 uA/um on a
       replica of its own was built (doc/failures/bias-stage2-own-replica.md): a linear M2 gave
       about 4 dB less gain at its current, and on the extracted core S21 reached 6.88 dB at
       ss_hot, under the 7 dB limit, so the circuit stays.
   * - DR-23
     - In weak inversion the stages rectify: at ff_cold the supply reaches 3.03 mW at -23 dBm,
       over the specification's never above 3 mW, and P1dB reads an expansion point at every
       corner.
     - high
     - Stages at a higher density, and an own row on the supply power at -20 dBm of input at
       every corner.
     - Open and listed in signoff/pending. Own row power_under_drive, the p1db bench's
       p_m20_mw at every corner (sign-off run): 2.78 mW at tt, 2.20 mW at ss_hot, 2.41 mW at
       ss_cold and 3.88 mW at ff_cold, where the level is past the devices' range (3.23 mW at
       -22 dBm, the highest level in range). Design points that held it (2.53 to 2.67 mW at
       ff_cold on the schematic) compressed early or lost gain
       (doc/failures/bias-stage2-own-replica.md). tests/test_dr12_p1db_range.py checks p_m20_mw
       against a network of known supply current (passes in .ci/run).
   * - DR-24
     - The tuner ran four corners at once in one folder and rewrote its simulator settings
       before each run, so one deck gave S21 10.71 dB with the kit's compatibility mode and
       11.17 dB without.
     - medium
     - One folder a run, the settings written once, a log without the compatibility mode
       rejected with the run named. The passives are re-tuned with the design point.
     - tests/test_tune.py runs tt and ss_hot at once through the tuner's evaluator and checks that
       every run has a folder of its own and a log with the kit's compatibility mode (ngspice's
       "Compatibility modes selected: hs a"); a run whose settings lack the mode, a garbled log and
       a folder in use are rejected naming the run (passes in .ci/run). The model bench's runs
       make the same check. Twenty two-corner evaluations with the old runner on the schematic
       did not show the race, so the test guards the structure and the mode rather than
       reproducing the race. The re-tune of the passives is open with the design point.
   * - DR-25
     - Two planted faults, neither in the layout nor on a model figure; the review table under
       another name; no record of the crossings; no bench on the replica's drain loop.
     - medium
     - A layout fault caught by the core run, a circuit fault caught by a row on the model's
       gain, this table, ``make crossings`` with doc/crossings.md, and a loop bench with an
       overshoot row.
     - Faults (sign-off run and core run): dr15_cin_plates_swapped caught by the core run's
       LVS; model_gain_rg2_unit (RG2 entered as 446 ohm for 0.446 ohm) turns the own row
       model_gain from met to missed. The faults check of the sign-off run caught its three
       faults and that of the core run its one. ``make crossings`` (doc/crossings.md, run at
       commit 8328960, the circuits of the sign-off run): every row that holds at every corner is
       met at the six crossings, s22 at -10.36 dB at worst (ff_hot_lv) after LD2 went to 7.15 nH
       (doc/failures/crossings-s22-fast-hot-low-caps.md). S11 there reads -9.79 dB, inside the
       -8 dB limit and short of the -10 dB target. The loop bench's own row loop_overshoot
       (<= 20%) at every corner (sign-off run): 0.85% (tt), 0.74% (ss_hot), 1.35% (ss_cold) and
       0.99% (ff_cold), met, and 0.35 to 1.55% at the crossings.
   * - DR-26
     - In the current-reuse variant two stacked diode replicas put M2's gate at 1.57 V at
       ss_cold, 1.62 V, and starve the PMOS mirror.
     - high
     - The mid node held near 0.43 V by a vb2 diode of two M2 fingers whose source sits on mref,
       which mixes a resistor's drop with an M1 finger's gate voltage so that the resistor corner
       and the devices' corner offset (doc/failures/cr-crossings-v-m.md); a stacked replica (M2's
       finger over M1's) whose joint node follows vb2 as m does, and whose upper drain the drain
       loop holds near vdd.
     - Variant run: v_m 0.400 to 0.448 V over the four corners, the same 4 to 5 us after en
       rises; with vdd 100 mV low the stack moves at most -2.0% and V(m) -8.9 mV (ss_cold, 1.52
       V). ``make crossings-cr`` at commit 8ec6fff: 0.384 to 0.464 V at the six crossings.
   * - DR-27
     - In the variant both stage currents are one current, with LS1's DC drop lowering it by
       7.2% at tt, so the worst of 30 samples lands near -10.7%.
     - high
     - The designed current centred over the corners, 28 separate 5 um fingers of replica at
       about 225 uA; a copy of LS1's drop under the replica was tried and cannot narrow the gap
       between the DC cases (doc/failures/cr-replica-source-resistor.md,
       doc/failures/cr-inductor-dc-cases.md).
     - Variant run: both mismatch rows met at tt, -2.36 to +8.28% with sigma 2.31%. With the
       inductors' resistance removed the same samples read +4.36 to +16.47%, not met and listed
       in signoff/pending. The variant run samples tt alone. 30 samples of the idle bench at each
       corner (``signoff sim signoff/nestmatch_lna_cr.toml idle --corner C``, same seed, circuit
       of commit 55caeef) read -7.16 to +8.38% with sigma 2.11 to 2.72%, and 0.02 to +17.51%
       without the resistance (+17.51% at ff_cold).
   * - DR-28
     - A resistive damper at the variant's mid node either steals the stack's current or lifts
       the node's impedance in the band.
     - medium
     - No damper: CM of 22 pF alone. The mid node's low-frequency ringing came from g2 following
       m through CD1 and LD1, and was cut with RB2 near 720 ohm, CD1 at most 1.3 pF and a
       decoupling of vb2 raised from 8 to 11 pF for the fast, cold crossing
       (doc/failures/cr-mid-node-follower.md, doc/failures/cr-crossings-mid-node-step.md); a
       series RC changed it by less than 2%.
     - Variant run: k_min 2.07 to 2.68 from 0.1 GHz, ringdown with a fifth pulse into m at most
       0.0018, the 1 uA step into m overshoots 12.1 to 16.4%, and 19.0% at ff_cold_high.
   * - DR-29
     - The model's two-port cut between the stages misses the coupling through m.
     - medium
     - The variant's model is cut with m inside one block or as a third port.
     - Open: the variant's model is not built; its model rows are listed in signoff/pending.
   * - DR-30
     - The cascade's bias decks know two currents and the cascade's names.
     - high
     - The variant's port-reading decks are generated from the cascade's by ``make cr-benches``
       (benches/generate_cr.py), with the top, the stated stack current and the probes
       substituted; the stack probed at LS1 and LD2; bias = supply less stack; the tuner takes
       the top and refuses an unknown one.
     - tests/test_generate_cr.py and tests/test_tune.py; variant run: the stack at LS1 and LD2
       differs by 0.02 uA at tt, and the supply equals bias plus stack.
   * - DR-31
     - Headroom read from operating points cannot be judged on an extracted core.
     - medium
     - The idle deck reruns with vdd and en 100 mV lower and prints the change of the stack
       current and of V(m); own rows on both and on V(m).
     - Variant run: -0.3 to -2.0% and -3.4 to -8.9 mV, met at every corner.
   * - DR-32
     - Sigma and 1.65 mW together fix the replica's current first.
     - high
     - One stacked replica at about 225 uA, sized before the passives were tuned; the stack
       takes what is left (about 575 uA at tt).
     - Variant run: power 1.64 mW at tt; sigma as under DR-27.
   * - DR-33
     - The variant's bias loops need their own stability rows.
     - medium
     - benches/cr_loop.sp steps 1 uA into dr, jr and m and reads vb1, vb2 and V(m); the settle
       deck reads V(m) after en rises.
     - Variant run: dr and jr steps overshoot 2.1 to 3.6%, the m step 12.1 to 16.4%, all
       under 20%; enable 1.50 us at ss_cold, with a start-up follower that lifts vb2 with vb1
       (doc/failures/cr-enable-vb2-slew.md).
   * - DR-34
     - The input is matched for power, not for noise as well.
     - medium
     - benches/noisepar.sp and the own row nf_excess on both tops; the tuner holds NF - NFmin
       with S11. The cascade's CEX1 went from 4.5 to 3.5 um square with LG1 7.85 to 8.9 nH, LS1
       3.2 nH, LD1 5.35 nH and LS2 1.8 nH, redrawn and extracted.
     - Own row nf_excess (<= 0.2 dB) at every corner (sign-off run): 0.098 dB (tt), 0.054
       (ss_hot), 0.090 (ss_cold) and 0.144 (ff_cold), met, and within the 0.1 dB target at tt.
       Zopt at tt is 59.6 + 15.5j ohm. Variant run: 0.065 to 0.170 dB, met, with 0.107 dB at tt
       over the 0.1 dB target.
   * - DR-35
     - Sigma <= 2.5% and a bias of 120 uA cannot both hold with a replica bias.
     - medium
     - The variant's fingers are 5 um on M1, M2 and the replica, each a separate device in the
       schematic as extraction gives them; the target is sigma <= 3.0%.
     - Variant run: sigma 2.30% at tt; the idle bench's 30 samples at each corner on the same
       circuit: sigma 2.11 to 2.72%.
   * - DR-36
     - The variant's figures carried no wire loads, while the documents said they did, and CD1's
       bound counted none of the capacitance that extraction puts across it.
     - high
     - The variant's core is drawn (layout/lna_cr_core.py) and every row of its configuration
       runs on the extracted core; the tuner bounds CD1 by the total g2-i2 capacitance (57.9 fF of
       wiring left a side of 25.4 um); the passives were re-tuned there
       (doc/failures/cr-extracted-gain.md); the wording of the README and doc/crossings.md follows
       the runs.
     - Drawn variant run: SIGNOFF OPEN, every row met at every corner on the extracted core but the
       model rows, which are not built. S21 12.83 dB at tt (13.63 dB on the schematic), NF 3.98
       dB. The FoM from extracted runs of both tops is 4.84 against 2.34, 2.07 times.
       ``make crossings-cr`` on the extracted core misses S22 at ff_hot_lv alone (-9.02 dB).
   * - DR-37
     - Every enable of the variant drew a surge through the stack: 4.74 mA at ff_cold against
       about 575 uA final, 10.1 mW from the supply.
     - high
     - Traced node by node at ff_cold: the drain loop drove vb1 high while the replica's upper
       finger was off. A hold from en's edge lifts vb2 and keeps vb1 at vss until vb2 is up
       (doc/failures/cr-enable-surge.md). The settle deck prints the supply's peak after en and
       after a late reference; own row enable_power_peak on both tops.
     - Drawn variant run: 1.65, 1.48, 1.44 and 1.79 mW at tt, ss_hot, ss_cold and ff_cold, each its
       final value, and t95 1.46 us at ss_cold. The cascade's settle deck (``signoff sim`` at commit
       236e912, extracted): 1.60, 1.46, 1.38 and 1.73 mW.
   * - DR-38
     - Nothing bounds the high-gain state at Bluetooth LE's -10 dBm maximum input.
     - high
     - The low-gain mode of the architecture's section Low-gain mode.
     - Open: not built, listed in signoff/pending (lna_cr_low_gain). The high-gain state fails at
       -10 dBm: both tops draw more than 3 mW and drive M2's drain-source voltage past 1.98 V (the
       variant at tt and ff_cold).
   * - DR-39
     - The low-gain window of -6 to +2 dB is empty over the corners.
     - medium
     - The window is -14 to 0 dB with a step of at least 12 dB, and the model carries the mode.
     - Open with DR-38.
   * - DR-40
     - Re-tuning the drawn variant would spend its P1dB margin: the tuner aimed at an S21 no
       attempt reached and held no term for P1dB.
     - medium
     - The tuner's S21 targets are 13 dB at tt and 12 dB at ss_hot, and a candidate whose S21 at
       ff_cold exceeds 15.3 dB is refused; ``make tune-cr-p1db`` reads P1dB at ff_cold on a tune
       run's values before they are written into the cells.
     - tests/test_tune.py refuses a candidate past the ceiling and keeps the same one under it.
       ``make tune-cr-p1db`` on the extracted core's re-tune: -28.43 dBm at ff_cold. Drawn
       variant run: ip1db -28.53 dBm at ff_cold with S21 14.34 dB there.
   * - DR-41
     - The variant's designed stack current sat at the low end of its corners, so the positive
       samples carried the corner offset.
     - medium
     - The designed current is the centre of the four corners' nominal currents on the extracted
       core: 581 uA (569 to 592 uA).
     - Variant seeds run, stage current against 581 uA: -5.12 to +5.49% (sigma 2.32%) for the
       locked seed, -2.35 to +9.30% (2.46%), -4.40 to +9.16% (2.55%) and -4.73 to +4.75% (2.45%)
       for the three more, all inside +/-10%. With the inductors' DC resistance removed they reach
       +16.9%, listed in signoff/pending (lna_cr_dc0_case).
   * - BC-1
     - A plan that degenerates stage 2 at DC through 700 ohm bypassed by 5 pF: below the series
       resonance of LS2 and the bypass (1.61 GHz) M2's gate input is negative, -57 ohm at 1 GHz
       and -25 ohm at 2.44 GHz at ff_cold, and with a rough re-tune K fell to 1.108 and Av1 rose
       to 4.14 at ff_cold.
     - medium
     - A 10 pF bypass (K 1.235 and Av1 3.99 at ff_cold in that re-tune).
     - Not adopted: the change was given up (doc/failures/bias-stage2-own-replica.md). The
       design points built after this finding used 10 pF.
   * - BC-2
     - The plan's spread of 1.62% and 1.84% came from one instance with nf; with every finger
       a device of its own, as extraction gives them, 150 seeds read 2.69% and 1.70%.
     - low
     - Judge mismatch on the extracted core.
     - Not adopted. The last design point read 2.12% and 1.92% on its extracted core (30 samples
       at tt, during the design).
   * - BC-3
     - The plan's enable time was 1.41 us at ss_cold, over the architecture's 1 us target.
     - low
     - A settling budget term by term.
     - Not adopted. The landed circuit's enable_settle row reads 1.63 us at ss_cold (sign-off
       run), and the target stays listed as missed in the README.
   * - BC-4
     - The plan's bias branches took 249 uA, more than the 230 uA it set out to cut.
     - low
     - State the floor that the spread allows, or cut the mirror's overhead.
     - Not adopted. See DR-21.
