* p1db: input 1 dB point at 2.44 GHz, from a transient input-level sweep (DR-6, DR-12)
*
* Gain reference (the architecture, section Benches and figures; DR-6): gain = 2*V(rfout)/E and
* available input power Pin = E^2/(8*50 ohm), E the EMF of Vsig behind Rs = 50 ohm; the load is
* Rl = 50 ohm. The DR-6 attenuator test swaps the four .include lines below for a matched 3 dB
* attenuator named lna and expects g_ss_db = -3.0 dB from this deck unchanged.
*
* Levels (Pin, dBm): -50 (the small-signal reference), -40, -34, -30, then -28 to -10 in 1 dB steps,
* then -8 to +4 in 2 dB steps (30 at most). Each level is a transient of its own from the settled
* operating point (no uic). The fundamental of V(rfout) is a Fourier integral over 49 whole periods
* (20.1 ns) after 120 ns of settling; the time step is held at a 32nd of a period. Both are set by
* the run time on the extracted core (finger by finger, about 400 transistors): at a 64th and
* 150 ns a level took about 90 s at tt. The gain is read against the -50 dBm level of the same
* deck and time step, so the step's integration error (doc/failures/tran-step-error.md) falls out
* of the +/-1 dB criterion to first order. Settling: under drive the stages rectify and the means
* of g1 and g2 move, returning through R_b (40 kohm) with a time constant near 100 ns
* (doc/failures/tran-p1db-settle.md: 30 ns read the first cut 0.14 dB
* low). Each level also measures the
* gain over the 49 periods before the window: drift_db (per level) is the window's gain less that
* one, and gain_drift_db the largest |drift_db| of the levels run, so every run shows how far its
* levels were from settled.
*
* Figures. g_ss_db is the gain at -50 dBm. ip1db_dbm is the FIRST Pin at which the gain leaves
* g_ss_db +/- 1 dB, by compression (gain below g_ss_db - 1) or by expansion (above g_ss_db + 1),
* interpolated linearly in dB between the two levels around the crossing; p1db_kind says which
* (1 compression, -1 expansion), and the same Pin is printed as pin_cmp1db_dbm or pin_exp1db_dbm.
* The sweep stops two levels after the level that crosses (never before it). g_max_db is the
* largest gain swept and pin_gmax_dbm its level.
*
* Devices' range (DR-12). Every level prints, over the Fourier window, the maximum and minimum of
* d1 and d2 (xdut.d1, xdut.d2), the mean of each stage's gate (xdut.xc.g1, xdut.xc.g2: the gate's
* DC at that level), each drain's peak less that gate DC, and the mean supply current. A level is
* valid while each drain stays >= 0 V (drain junction off) and each drain's peak less its gate's
* DC is at most 1.98 V (the 1.8 V oxide's +10%). ip1db_dbm is printed only if every level up to and
* including the two around the crossing is valid (an interpolation that uses an out-of-range
* level's gain is not a reading); otherwise the deck says why and prints no ip1db_dbm. pin_range_dbm
* is the first level out of range, where the sweep reached one. The drains, gates and supply of the
* level past the crossing are also printed as figures (suffix _x).
* tests/test_dr12_p1db_range.py runs this deck on networks without transistors whose gain curves
* are known in closed form (tests/cases/p1db_*.spice): a compressing and an expanding one (the
* crossing, its kind and the interpolation) and two whose drains leave the range before the crossing.
* A level whose transient, Fourier integral or averages failed voids the sweep: the deck says so
* and prints no figure.
.include cells/ind_q8.spice
.include cells/lna_core.spice
.include cells/lna.spice
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iref iref 0 10u
Vsig e 0 dc 0 sin(0 1m 2.44g)
Rs e rfin 50
Rl rfout 0 50
Xdut rfin rfout iref en vdd 0 lna
.control
let f0 = 2.44e9
let t_set = 120e-9
let t_end = t_set + 49/f0
let t_pre = t_set - 49/f0
let dt = 1/(32*f0)
let vd_min = 0
let vdg_max = 1.98
* levels in dBm: -50, -40, -34, -30, -28 to -10 in 1 dB steps, -8 to +4 in 2 dB steps
let n_lev = 30
let pin_v = vector(n_lev)
let pin_v[0] = -50
let pin_v[1] = -40
let pin_v[2] = -34
let pin_v[3] = -30
let k = 4
while k < n_lev
  if k < 23
    let pin_v[k] = -28 + (k - 4)
  else
    let pin_v[k] = -8 + 2*(k - 23)
  end
  let k = k + 1
end
let gain_v = vector(n_lev)
let drift_v = vector(n_lev)
let ok_v = vector(n_lev)
let d1x_v = vector(n_lev)
let d1n_v = vector(n_lev)
let d2x_v = vector(n_lev)
let d2n_v = vector(n_lev)
let g1_v = vector(n_lev)
let g2_v = vector(n_lev)
let idd_v = vector(n_lev)
let p1_void = 0
let n_run = 0
let k_cross = -1
let kind = 0
save rfout xdut.d1 xdut.d2 xdut.xc.g1 xdut.xc.g2 vdd#branch
let k = 0
while k < n_lev
  let pin = pin_v[k]
  let e_amp = sqrt(8*50*1e-3*10^(pin/10))
  alter @vsig[sin] = [ 0 $&e_amp 2.44e9 ]
  tran $&dt $&t_end 0 $&dt
  let wc = v(rfout)*cos(2*pi*f0*time)
  let ws = v(rfout)*sin(2*pi*f0*time)
  let ic = 0
  let is = 0
  let ic0 = 0
  let is0 = 0
  let g1dc = -999
  let g2dc = -999
  let iddm = 999
  meas tran ic integ wc from=$&t_set to=$&t_end
  meas tran is integ ws from=$&t_set to=$&t_end
  meas tran ic0 integ wc from=$&t_pre to=$&t_set
  meas tran is0 integ ws from=$&t_pre to=$&t_set
  meas tran g1dc avg v(xdut.xc.g1) from=$&t_set to=$&t_end
  meas tran g2dc avg v(xdut.xc.g2) from=$&t_set to=$&t_end
  meas tran iddm avg vdd#branch from=$&t_set to=$&t_end
  let win = time ge t_set
  let d1x = vecmax(v(xdut.d1)*win - 1e3*(1 - win))
  let d1n = vecmin(v(xdut.d1)*win + 1e3*(1 - win))
  let d2x = vecmax(v(xdut.d2)*win - 1e3*(1 - win))
  let d2n = vecmin(v(xdut.d2)*win + 1e3*(1 - win))
  let a_out = 2*sqrt(ic^2 + is^2)/(t_end - t_set)
  let a_pre = 2*sqrt(ic0^2 + is0^2)/(t_set - t_pre)
  let lev_ok = 1
  if a_out > 0
    let g_db = 20*log10(2*a_out/e_amp)
  else
    echo "p1db: level $&k (pin_dbm $&pin): no output measured, the transient failed"
    let g_db = -999
    let lev_ok = 0
  end
  let drift = 0
  if a_pre > 0
    let drift = g_db - 20*log10(2*a_pre/e_amp)
  else
    let lev_ok = 0
  end
  if g1dc < -900
    let lev_ok = 0
  end
  if g2dc < -900
    let lev_ok = 0
  end
  if iddm > 900
    let lev_ok = 0
  end
  if lev_ok = 0
    echo "p1db: level $&k (pin_dbm $&pin): a measure failed (gain, gate mean or supply current)"
    let p1_void = 1
  end
  let idd_ma = -iddm*1e3
  let vdg1 = d1x - g1dc
  let vdg2 = d2x - g2dc
  let in_range = 1
  if d1n < vd_min
    let in_range = 0
  end
  if d2n < vd_min
    let in_range = 0
  end
  if vdg1 > vdg_max
    let in_range = 0
  end
  if vdg2 > vdg_max
    let in_range = 0
  end
  echo "level $&k: pin_dbm $&pin gain_db $&g_db drift_db $&drift; d1 $&d1n to $&d1x V, d2 $&d2n to $&d2x V; g1 dc $&g1dc V, g2 dc $&g2dc V; d1 peak - g1 $&vdg1 V, d2 peak - g2 $&vdg2 V; supply $&idd_ma mA; in range $&in_range"
  set s_g = "$&g_db"
  set s_dr = "$&drift"
  set s_ok = "$&in_range"
  set s_d1x = "$&d1x"
  set s_d1n = "$&d1n"
  set s_d2x = "$&d2x"
  set s_d2n = "$&d2n"
  set s_g1 = "$&g1dc"
  set s_g2 = "$&g2dc"
  set s_idd = "$&idd_ma"
  set tplot = $curplot
  setplot const
  let gain_v[k] = $s_g
  let drift_v[k] = $s_dr
  let ok_v[k] = $s_ok
  let d1x_v[k] = $s_d1x
  let d1n_v[k] = $s_d1n
  let d2x_v[k] = $s_d2x
  let d2n_v[k] = $s_d2n
  let g1_v[k] = $s_g1
  let g2_v[k] = $s_g2
  let idd_v[k] = $s_idd
  destroy $tplot
  let n_run = k + 1
  if p1_void = 1
    break
  end
* the first level that leaves g_ss_db +/- 1 dB; the sweep then runs two more levels
  if k > 0
    if k_cross < 0
      if gain_v[k] <= gain_v[0] - 1
        let k_cross = k
        let kind = 1
      end
      if gain_v[k] >= gain_v[0] + 1
        let k_cross = k
        let kind = -1
      end
    end
  end
  if k_cross >= 0
    if k >= k_cross + 2
      break
    end
  end
  let k = k + 1
end
if p1_void = 1
  echo "p1db: a level was not measured (see above): no figure printed"
else
  let g_ss_db = gain_v[0]
  echo "g_ss_db = $&g_ss_db"
  let idd_ss_ma = idd_v[0]
  echo "idd_ss_ma = $&idd_ss_ma"
  echo "levels_run = $&n_run"
  let gain_drift_db = 0
  let k = 0
  while k < n_run
    if abs(drift_v[k]) > gain_drift_db
      let gain_drift_db = abs(drift_v[k])
    end
    let k = k + 1
  end
  echo "gain_drift_db = $&gain_drift_db"
* largest gain swept
  let kmax = 0
  let k = 1
  while k < n_run
    if gain_v[k] > gain_v[kmax]
      let kmax = k
    end
    let k = k + 1
  end
  let g_max_db = gain_v[kmax]
  let pin_gmax_dbm = pin_v[kmax]
  echo "g_max_db = $&g_max_db"
  echo "pin_gmax_dbm = $&pin_gmax_dbm"
* first level out of the devices' range
  let k_bad = -1
  let k = 0
  while k < n_run
    if k_bad < 0
      if ok_v[k] = 0
        let k_bad = k
      end
    end
    let k = k + 1
  end
  if k_bad >= 0
    let pin_range_dbm = pin_v[k_bad]
    echo "pin_range_dbm = $&pin_range_dbm"
  end
  if k_cross < 0
    echo "p1db: the gain stayed within 1 dB of g_ss_db up to the sweep's last level: ip1db_dbm not found"
  else
    let ka = k_cross - 1
    let kb = k_cross
    let pa = pin_v[ka]
    let pb = pin_v[kb]
    if kind = 1
      let pin_x = pa + (gain_v[ka] - (g_ss_db - 1))/(gain_v[ka] - gain_v[kb])*(pb - pa)
      echo "p1db: the gain fell 1 dB below g_ss_db (compression) between $&pa and $&pb dBm"
    else
      let pin_x = pa + (g_ss_db + 1 - gain_v[ka])/(gain_v[kb] - gain_v[ka])*(pb - pa)
      echo "p1db: the gain rose 1 dB above g_ss_db (expansion) between $&pa and $&pb dBm"
    end
    echo "p1db_kind = $&kind"
    let d1_max_x_v = d1x_v[kb]
    let d1_min_x_v = d1n_v[kb]
    let d2_max_x_v = d2x_v[kb]
    let d2_min_x_v = d2n_v[kb]
    let g1_dc_x_v = g1_v[kb]
    let g2_dc_x_v = g2_v[kb]
    let idd_x_ma = idd_v[kb]
    echo "d1_max_x_v = $&d1_max_x_v"
    echo "d1_min_x_v = $&d1_min_x_v"
    echo "d2_max_x_v = $&d2_max_x_v"
    echo "d2_min_x_v = $&d2_min_x_v"
    echo "g1_dc_x_v = $&g1_dc_x_v"
    echo "g2_dc_x_v = $&g2_dc_x_v"
    echo "idd_x_ma = $&idd_x_ma"
    if k_bad >= 0
      if k_bad <= kb
        echo "p1db: level $&k_bad ($&pin_range_dbm dBm) is out of the devices' range (a drain below 0 V or a drain peak more than 1.98 V above its gate's DC), at or before the crossing: ip1db_dbm not printed"
      end
    end
    let x_ok = 1
    if k_bad >= 0
      if k_bad <= kb
        let x_ok = 0
      end
    end
    if x_ok = 1
      echo "ip1db_dbm = $&pin_x"
      if kind = 1
        echo "pin_cmp1db_dbm = $&pin_x"
      else
        echo "pin_exp1db_dbm = $&pin_x"
      end
    end
  end
end
.endc
.end
