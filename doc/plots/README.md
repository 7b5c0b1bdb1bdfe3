# The datasheet's plots

Drawn by doc/plots.py from the run folder `build/ci_55caeef/nestmatch_lna`, labelled: the sign-off run of commit 55caeef, made by .ci/run on a clean clone on 2026-12-23

| PNG | shows | corners drawn | files read (under the run folder) |
|---|---|---|---|
| sparams.png | S21, S11 and S22 in dB over 1-4 GHz | tt, ss_hot, ss_cold, ff_cold | spec/sp/tt/sp_1_4ghz.txt<br>spec/sp/ss_hot/sp_1_4ghz.txt<br>spec/sp/ss_cold/sp_1_4ghz.txt<br>spec/sp/ff_cold/sp_1_4ghz.txt |
| nf.png | NF over 2.30-2.60 GHz | tt, ss_hot, ss_cold, ff_cold | spec/noise/tt/nf_band.txt<br>spec/noise/ss_hot/nf_band.txt<br>spec/noise/ss_cold/nf_band.txt<br>spec/noise/ff_cold/nf_band.txt |
| gain_vs_pin.png | gain against available input power at 2.44 GHz, +/-1 dB about the -50 dBm gain | tt, ss_hot, ss_cold, ff_cold | spec/p1db/tt/run.log<br>spec/p1db/ss_hot/run.log<br>spec/p1db/ss_cold/run.log<br>spec/p1db/ff_cold/run.log |
| enable.png | stage currents over their final values after the en step, the 95% line | tt, ss_hot, ss_cold, ff_cold | spec/model_ext/tt/settle/settle.txt<br>spec/model_ext/tt/settle/run.log<br>spec/model_ext/ss_hot/settle/settle.txt<br>spec/model_ext/ss_hot/settle/run.log<br>spec/settle/ss_cold/settle.txt<br>spec/settle/ss_cold/run.log<br>spec/model_ext/ff_cold/settle/settle.txt<br>spec/model_ext/ff_cold/settle/run.log |

Corners not in the run folder are not drawn. The tables are written by benches/sp.sp, noise.sp and settle.sp in their run folders; gain_vs_pin.png is read from the p1db deck's per-level lines. enable.png reads the settle bench's run where signoff ran it and, at the other corners, the run of the same deck (benches/settle.sp) inside the model_ext bench (spec/model_ext/<corner>/settle/).
