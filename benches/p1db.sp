* p1db: input 1 dB point at 2.44 GHz, coarse levels then bisection of the first crossing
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

* levels, dBm
* the first coarse level is the small-signal reference, and -20 is always run
compose coarse values (-50) (-40) (-30) (-26) (-22) (-20) (-16) (-12) (-8) (-4) 0 4
let n_coarse = length(coarse)
let pin_last = -20
let bracket_db = 0.5
let n_max = 24

let pin_v = vector(n_max)
let gain_v = vector(n_max)
let drift_v = vector(n_max)
let ok_v = vector(n_max)
let d1x_v = vector(n_max)
let d1n_v = vector(n_max)
let d2x_v = vector(n_max)
let d2n_v = vector(n_max)
let g1_v = vector(n_max)
let g2_v = vector(n_max)
let idd_v = vector(n_max)
let p1_void = 0
let n_run = 0
let k_coarse = 0
let bisecting = 0
let done = 0
let k_lo = -1
let k_hi = -1
let kind = 0
save rfout xdut.d1 xdut.d2 xdut.xc.g1 xdut.xc.g2 vdd#branch

while done = 0
  let k = n_run
  if bisecting = 0
    let pin = coarse[k_coarse]
  else
    let pin = (pin_v[k_lo] + pin_v[k_hi])/2
  end
  let pin_v[k] = pin
  let e_amp = sqrt(8*50*1e-3*10^(pin/10))
  alter @vsig[sin] = [ 0 $&e_amp 2.44e9 ]
  tran $&dt $&t_end 0 $&dt

* fourier integrals, window and the periods before it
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

* gain and drift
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
  end

* devices' range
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

* the transient's plot is dropped, so its results move to the const plot as strings first
  set s_ok = "$&lev_ok"
  set s_g = "$&g_db"
  set s_dr = "$&drift"
  set s_in = "$&in_range"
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
  let ok_v[k] = $s_in
  let d1x_v[k] = $s_d1x
  let d1n_v[k] = $s_d1n
  let d2x_v[k] = $s_d2x
  let d2n_v[k] = $s_d2n
  let g1_v[k] = $s_g1
  let g2_v[k] = $s_g2
  let idd_v[k] = $s_idd
  destroy $tplot
  let n_run = k + 1
  if $s_ok = 0
    let p1_void = 1
    let done = 1
  end

* the level's side of g_ss_db +/- 1 dB
  let cross = 0
  if k > 0
    if gain_v[k] <= gain_v[0] - 1
      let cross = 1
    end
    if gain_v[k] >= gain_v[0] + 1
      let cross = -1
    end
  end

* next level
  if bisecting = 0
    if abs(cross) > 0
      if k_hi < 0
        let k_hi = k
        let k_lo = k - 1
        let kind = cross
      end
    end
    let k_coarse = k_coarse + 1
    if k_hi >= 0
      if pin >= pin_last
        let bisecting = 1
      end
    end
    if k_coarse >= n_coarse
      let bisecting = 1
    end
  else
    if abs(cross) > 0
      let k_hi = k
      let kind = cross
    else
      let k_lo = k
    end
  end
  if bisecting = 1
    if k_hi < 0
      let done = 1
    else
      if pin_v[k_hi] - pin_v[k_lo] <= bracket_db + 1e-6
        let done = 1
      end
    end
  end
  if n_run >= n_max
    let done = 1
  end
end

if p1_void = 1
  echo "p1db: a level was not measured (see above): no figure printed"
else
  let g_ss_db = gain_v[0]
  echo "g_ss_db = $&g_ss_db"
  let idd_ss_ma = idd_v[0]
  echo "idd_ss_ma = $&idd_ss_ma"
  echo "levels_run = $&n_run"

* supply power at -20 dBm, a level that every sweep runs
  let v_sup = @Vdd[dc]
  let k20 = -1
  let k = 0
  while k < n_run
    if abs(pin_v[k] + 20) < 1e-6
      let k20 = k
    end
    let k = k + 1
  end
  if k20 < 0
    echo "p1db: the sweep ran no level at -20 dBm: p_m20_mw not printed"
  else
    let p_m20_mw = idd_v[k20]*v_sup
    let m20_in_range = ok_v[k20]
    echo "p_m20_mw = $&p_m20_mw"
    echo "m20_in_range = $&m20_in_range"
  end

  let gain_drift_db = 0
  let k = 0
  while k < n_run
    if abs(drift_v[k]) > gain_drift_db
      let gain_drift_db = abs(drift_v[k])
    end
    let k = k + 1
  end
  echo "gain_drift_db = $&gain_drift_db"

* largest gain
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

* lowest level out of range
  let k_bad = -1
  let k = 0
  while k < n_run
    if ok_v[k] = 0
      if k_bad < 0
        let k_bad = k
      else
        if pin_v[k] < pin_v[k_bad]
          let k_bad = k
        end
      end
    end
    let k = k + 1
  end
  if k_bad >= 0
    let pin_range_dbm = pin_v[k_bad]
    echo "pin_range_dbm = $&pin_range_dbm"
  end

  if k_hi < 0
    echo "p1db: the gain stayed within 1 dB of g_ss_db up to the sweep's last level: ip1db_dbm not found"
  else
    let pa = pin_v[k_lo]
    let pb = pin_v[k_hi]
    let ga = gain_v[k_lo]
    let gb = gain_v[k_hi]
    if kind = 1
      let pin_x = pa + (ga - (g_ss_db - 1))/(ga - gb)*(pb - pa)
      echo "p1db: the gain fell 1 dB below g_ss_db (compression) between $&pa and $&pb dBm"
    else
      let pin_x = pa + (g_ss_db + 1 - ga)/(gb - ga)*(pb - pa)
      echo "p1db: the gain rose 1 dB above g_ss_db (expansion) between $&pa and $&pb dBm"
    end
    echo "p1db_kind = $&kind"
    let d1_max_x_v = d1x_v[k_hi]
    let d1_min_x_v = d1n_v[k_hi]
    let d2_max_x_v = d2x_v[k_hi]
    let d2_min_x_v = d2n_v[k_hi]
    let g1_dc_x_v = g1_v[k_hi]
    let g2_dc_x_v = g2_v[k_hi]
    let idd_x_ma = idd_v[k_hi]
    echo "d1_max_x_v = $&d1_max_x_v"
    echo "d1_min_x_v = $&d1_min_x_v"
    echo "d2_max_x_v = $&d2_max_x_v"
    echo "d2_min_x_v = $&d2_min_x_v"
    echo "g1_dc_x_v = $&g1_dc_x_v"
    echo "g2_dc_x_v = $&g2_dc_x_v"
    echo "idd_x_ma = $&idd_x_ma"
    let x_ok = 1
    if k_bad >= 0
      if pin_range_dbm <= pb
        let x_ok = 0
        echo "p1db: $&pin_range_dbm dBm is out of the devices' range (a drain below 0 V or a drain peak more than 1.98 V above its gate's DC), at or below the crossing's bracket: ip1db_dbm not printed"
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
