# signoff-time: the p1db sweep and the model bench ran out of time under load

**What failed.** On a clean clone on 8 cores with three other simulations beside it, CI took
50 min 42 s and 278 CPU minutes, and ended SIGNOFF FAIL. The p1db deck did not finish in its 30
minutes at tt, ss_hot and ss_cold, and the model bench did not finish in its 40 minutes at ss_cold.

**Cause.** The p1db deck ran up to 30 levels, each a transient of its own on the extracted core
(about 30 s a level alone at tt, 9 minutes a corner). The model bench ran the same deck again at
every corner for its AM-AM table, so eight copies of the longest deck ran at once.

**Fix.** The p1db deck steps coarsely (-50, -40, -30, -26, -22, -20, then 4 dB steps) until the
first level outside +/-1 dB and -20 dBm are both reached, then bisects the bracket down to 0.5 dB.
That is 9 or 10 transients a corner, with the same settling, Fourier window, range checks and
figures. The model bench was split. The bench `model` holds the three block runs, the whole-chain
sp run and the gain testbench (about 35 s a corner). The bench `model_ext` holds noise, settle,
the NF, P1dB and enable testbenches, and takes its AM-AM table from model/decks/amam.sp, at most
seven levels that stop at the first 1 dB crossing (about 4 to 5 minutes a corner).
