# Bias: the replica was not a copy of M1 (DIBL)

**What failed.** The first cut's replica was a plain diode of 90 of M1's 2 um x 0.15 um fingers at
250 uA: 2.8 uA a finger against M1's 5.5 uA, so not at M1's current density (the architecture,
section Bias and enable). The second try, a diode whose drain sat a fixed 0.5 V above vbias
(10 uA through 50 kohm, bypassed by 1 pF), put M1 at +33% with 45 fingers; sized to 60 fingers it
met tt (+2.1%) but moved with the corner: M1 -12.4% at ss_hot, -14.6% at ss_cold, +19.6% at
ff_cold (idle bench through signoff sim, --samples 0, one corner at a time).

**Cause.** DIBL at L = 0.15 um. A scratch sweep of one finger at tt: 5.56 uA needs Vgs 0.653 V at
Vds 1.795 V (M1's drain, vdd less LD1's 5 mV), 0.668 V at 1.3 V and 0.693 V at 0.7 V. M1's drain
follows vdd (1.62 to 1.98 V); a diode's drain, or one a fixed step above vbias, does not, so the
ratio of M1's current to the replica's moves with vdd.

**Fix.** The replica's drain dr is held a PMOS gate-voltage difference below vdd: MA (PMOS,
160 um x 0.35 um, own n-well) has its gate on iref (vdd less MP0's |Vgs|) and carries 20 uA from
dr into vbias, closing a loop whose dominant pole is vbias's 16 pF. dr sits 0.19 to 0.27 V below
vdd at the four corners, MR at 47 fingers and 237 uA. Idle bench: M1 -0.2%, +1.4%, -4.8%, -3.7%
and M2 +1.1%, +2.6%, -3.4%, -2.2% at tt, ss_hot, ss_cold, ff_cold. The residual step (5.05 uA a
finger in MR against 5.56 in M1) is Vds 1.55 V against 1.795 V; a drain closer to vdd would
take MP3 out of saturation at ss_cold.
Once the RF chain was tuned (LS1 2.15n, LS2 2.8n, LD1 11.2n, LD2 9.4n), the inductors' series
resistance in the stages' sources and drains left M1 at -1.4% and M2 at -3.1% at tt with 47
fingers; MR is now 46 fingers: +0.6% and -1.1% (idle bench, `signoff sim signoff/nestmatch_lna.toml
idle --corner tt`, 30 samples: sigma 2.8% and 2.9%).
