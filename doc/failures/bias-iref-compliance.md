# Bias: the reference pin fell below 0.3 V at ss_cold

**What failed.** The first cut's reference diode MP0 (pfet_01v8, 4 um x 1 um at 10 uA) needs
|Vgs| 1.26 V at tt (idle bench: v_iref 0.543 V) and 1.35 V at ss_cold, where vdd is 1.62 V: the pin
would sit at 0.27 V, under the sink's 0.3 V compliance (DR-3). Found in a scratch sweep of
diode-connected pfet_01v8 at 10 uA at tt and ss_cold, before any ss_cold run of the first cut.

**Cause.** pfet_01v8's threshold is about 1 V here, and the device was in strong inversion.

**Fix.** MP0 and MP1 at W/L = 20 (50 um x 2.5 um, 5 fingers): |Vgs| 1.13 V at tt, 1.24 V at
ss_cold. Idle bench: v_iref 0.667 V (tt), 0.564 V (ss_hot), 0.377 V (ss_cold), 0.758 V (ff_cold).
The price is gm/Id 13 and step A's mismatch (0.8% measured over 30 samples, MP1's current).
