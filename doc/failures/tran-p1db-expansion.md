# tran-p1db-expansion: the first cut expands by 8 dB before it compresses

**What failed.** The first p1db sweep (-45 to -5 dBm, scratch ngspice run on the kit's tt models)
never found the gain 1 dB below its small-signal value, and printed no ip1db_dbm: the gain rose
from 9.7 dB to 17.7 dB at -13 dBm and was still 12.9 dB at -5 dBm. On the first cut (M1 81 x 2 um
at 450 uA, M2 90 x 2 um at 500 uA, LG1 7.5n, LS1 1.6n, LD1 6n, LS2 0.8n, LD2 6n) the deck as it
now stands, run by `signoff sim signoff/nestmatch_lna.toml p1db --corner tt --samples 0`, gives
g_ss_db 9.75 dB at -45 dBm, 1 dB above that at -27.2 dBm, 17.9 dB at -13 dBm, and back through
8.75 dB only at -0.41 dBm (ip1db_dbm).

**Cause.** Both stages sit at 2.8 uA/um, near weak inversion, where the drain current grows
faster than linearly with gate swing: the stages rectify (at -20 dBm the mean currents rose from
442 and 498 uA to 793 uA and 1.2 mA) and their gm rises with level. The reference holds the gate
voltage (through the replica), not the stage current, so nothing pulls the current back.

**Fix of the bench.** The sweep runs to +5 dBm, and the deck also prints g_max_db, pin_gmax_dbm and
pin_exp1db_dbm (the level of +1 dB expansion), so that a P1dB met only past a large expansion is
visible. ip1db_dbm keeps the definition of the architecture (first level 1 dB below the
small-signal gain). **Open for the design:** the expansion is the circuit's, and a strongly
expanding amplifier is a nonlinearity that the P1dB row alone does not show; the designers'
choice of bias density (or a current-regulated bias) decides it.
