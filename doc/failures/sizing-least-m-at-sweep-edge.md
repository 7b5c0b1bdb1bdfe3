# Sizing: least noise measure lands on an unusable device

**What failed.** The first sizing run picked the least M = (Fmin - 1)/(1 - 1/G) over finger
width and count at each stage current, as the specification's section 2 states it. At 450 uA the
pick was 2 fingers x 1 um (225 uA/um, M 0.027), at the densest swept size; extending the density
sweep only moved the pick with it. The input-stage run (NF against CEX1, Q = 8 LG1 and LS1)
found no CEX1 from 0 to 800 fF that matches that device to 50 ohm, and its stage-current sigma
estimate from DR-1's figures is 3.5 %, above the architecture's 3.3 % budget.

**Cause.** The kit's BSIM model has no induced gate noise, so NFmin keeps falling as fT rises with
current density; at 2.44 GHz every swept point has K < 1 and G is MSG = |Y21/Y12|, which also
rises with density. Nothing in M itself pays for a small device's kilo-ohm Zopt (which no Q = 8
network reaches) or for its mismatch. The reference paper ("An Ultra-Low-Power 24 GHz Low-Noise
Amplifier Using 0.13 um CMOS Technology", section II-A) met the same limit and stopped at the
smallest size that stays matchable and stable.

**Fix.** The report keeps the unconstrained least M (marked 'sweep edge') and adds the least M
among sizes whose DR-1 sigma estimate is within 3.3 % at moderate inversion (gm/Id >= 10 1/V),
then runs the input-stage CEX1 curve on the first-cut M1, on that constrained pick, and on the
unconstrained pick, printing the last as unmatched. The recommendation is the constrained pick;
no limit or budget was changed. Run: `python3 -m sizing.run` (doc/sizing.md names its folder).
