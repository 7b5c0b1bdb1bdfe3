# Sign-off: bench time-outs under three times the bench time on a slower machine

**What failed.** The clean-clone `.ci/run` of commit 4ae960d took 20 min 46 s and 105.9 CPU minutes,
against 12 min 35 s and 65.6 CPU minutes for commit 55caeef, with the cascade's circuit unchanged.
Under that load the cascade's iip3 bench took 13.6 minutes against its 25-minute time-out and its
p1db bench up to 10.8 minutes against 20, and the variant's iip3 3.4 against 8 and tran 0.8 against
2. The run was green, but each of these time-outs was under three times its bench's time.

**Cause.** The CPU time grew by 60% with the cascade's circuit unchanged, so this machine runs
slower than the one of the earlier runs, and the time-outs had been set at three times the earlier
times, with little margin for the iip3 benches.

**Fix.** Time-outs at three times or more the times of the slower run: the cascade's iip3 45
minutes, p1db 35 and model_ext 20, the variant's iip3 12, p1db 10 and tran 3. The clean-clone run of
commit 16deefd took 19 min 32 s and 107.1 CPU minutes, with iip3 at 11.5 minutes and p1db at 11.2 at
most, within the 30 minutes and 200 CPU minutes that the architecture allows.
