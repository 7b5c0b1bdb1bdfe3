* iip3: input intercept from a two-tone transient at 2.43 and 2.45 ghz
.include cells/ind_q8.spice
.include cells/lna_core.spice
.include cells/lna.spice
.options reltol=1e-5 vntol=1e-11 abstol=1e-14
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iref iref 0 10u
Vt1 e m dc 0 sin(0 1m 2.43g)
Vt2 m 0 dc 0 sin(0 1m 2.45g)
Rs e rfin 50
Rl rfout 0 50
Xdut rfin rfout iref en vdd 0 lna
.control
let t_pre = 50e-9
let t_set = 150e-9
let t_end = t_set + 100e-9
let dt = 1/(64*2.44e9)
let f_v = vector(4)
let f_v[0] = 2.41e9
let f_v[1] = 2.43e9
let f_v[2] = 2.45e9
let f_v[3] = 2.47e9
let n_lev = 3
let pin_v = vector(n_lev)
let k = 0
while k < n_lev
  let pin_v[k] = -45 + 5*k
  let k = k + 1
end
let iip3_v = vector(n_lev)
let im3_v = vector(n_lev)
let fund_v = vector(n_lev)
let drift_v = vector(n_lev)
let void = 0
save rfout
let k = 0
while k < n_lev
  let pin = pin_v[k]
  let e_amp = sqrt(8*50*1e-3*10^(pin/10))
  alter @vt1[sin] = [ 0 $&e_amp 2.43e9 ]
  alter @vt2[sin] = [ 0 $&e_amp 2.45e9 ]
  tran $&dt $&t_end 0 $&dt
* output tones, this window and the one before
  let p_v = vector(4)
  let q_v = vector(4)
  let j = 0
  while j < 4
    let f = f_v[j]
    let wc = v(rfout)*cos(2*pi*f*time)
    let ws = v(rfout)*sin(2*pi*f*time)
    let ic = 0
    let is = 0
    let ic0 = 0
    let is0 = 0
    meas tran ic integ wc from=$&t_set to=$&t_end
    meas tran is integ ws from=$&t_set to=$&t_end
    meas tran ic0 integ wc from=$&t_pre to=$&t_set
    meas tran is0 integ ws from=$&t_pre to=$&t_set
    let a = 2*sqrt(ic^2 + is^2)/(t_end - t_set)
    let a0 = 2*sqrt(ic0^2 + is0^2)/(t_set - t_pre)
    if a > 0
      let p_v[j] = 10*log10(a^2/(2*50)/1e-3)
    else
      echo "iip3: level $&k, tone $&j: no output measured, the transient failed"
      let p_v[j] = -999
      let void = 1
    end
    if a0 > 0
      let q_v[j] = 10*log10(a0^2/(2*50)/1e-3)
    else
      echo "iip3: level $&k, tone $&j: no output measured before the window, the transient failed"
      let q_v[j] = -999
      let void = 1
    end
    let j = j + 1
  end
  let p_fund = 10*log10((10^(p_v[1]/10) + 10^(p_v[2]/10))/2)
  let p_im3 = p_v[0]
  if p_v[3] > p_v[0]
    let p_im3 = p_v[3]
  end
  let q_fund = 10*log10((10^(q_v[1]/10) + 10^(q_v[2]/10))/2)
  let q_im3 = q_v[0]
  if q_v[3] > q_v[0]
    let q_im3 = q_v[3]
  end
  let iip3 = pin + (p_fund - p_im3)/2
  let drift = iip3 - (pin + (q_fund - q_im3)/2)
  let p0 = p_v[0]
  let p1 = p_v[1]
  let p2 = p_v[2]
  let p3 = p_v[3]
  let g_db = p_fund - pin
  echo "level $&k: pin_dbm $&pin per tone; output dBm at 2.41 GHz $&p0, 2.43 GHz $&p1, 2.45 GHz $&p2, 2.47 GHz $&p3; gain_db $&g_db; iip3_dbm $&iip3, drift_db $&drift"
  set s_iip3 = "$&iip3"
  set s_im3 = "$&p_im3"
  set s_fund = "$&p_fund"
  set s_drift = "$&drift"
  set tplot = $curplot
  setplot const
  let iip3_v[k] = $s_iip3
  let im3_v[k] = $s_im3
  let fund_v[k] = $s_fund
  let drift_v[k] = $s_drift
  destroy $tplot
  if void = 1
    break
  end
  let k = k + 1
end
if void = 1
  echo "iip3: a level was not measured (see above): no figure printed"
else
* im3 slope of each step
  let n_st = n_lev - 1
  let sl_v = vector(n_st)
  let sok_v = vector(n_st)
  let k = 0
  while k < n_st
    let sl_v[k] = (im3_v[k+1] - im3_v[k])/(pin_v[k+1] - pin_v[k])
    let fs = (fund_v[k+1] - fund_v[k])/(pin_v[k+1] - pin_v[k])
    let sok_v[k] = 0
    if abs(sl_v[k] - 3) <= 0.2
      let sok_v[k] = 1
    end
    let pa = pin_v[k]
    let pb = pin_v[k+1]
    let sl = sl_v[k]
    let ok = sok_v[k]
    echo "step $&pa to $&pb dBm: im3 slope $&sl, fundamental slope $&fs, slope 3 +/- 0.2: $&ok"
    let k = k + 1
  end
* longest run on the 3:1 slope, lowest first
  let best_a = -1
  let best_n = 0
  let run_a = -1
  let run_n = 0
  let k = 0
  while k < n_st
    if sok_v[k] = 1
      if run_n = 0
        let run_a = k
      end
      let run_n = run_n + 1
      if run_n > best_n
        let best_n = run_n
        let best_a = run_a
      end
    else
      let run_n = 0
    end
    let k = k + 1
  end
  if best_n = 0
    echo "iip3: no step between adjacent levels has an IM3 slope of 3 within 0.2: iip3_dbm not printed"
  else
    let ka = best_a
    let kb = best_a + best_n
    let im3_slope = (im3_v[kb] - im3_v[ka])/(pin_v[kb] - pin_v[ka])
    let im3_slope_min = sl_v[ka]
    let im3_slope_max = sl_v[ka]
    let i_max = iip3_v[ka]
    let i_min = iip3_v[ka]
    let i_sum = 0
    let d_max = 0
    let k = ka
    while k <= kb
      if k < kb
        if sl_v[k] < im3_slope_min
          let im3_slope_min = sl_v[k]
        end
        if sl_v[k] > im3_slope_max
          let im3_slope_max = sl_v[k]
        end
      end
      if iip3_v[k] > i_max
        let i_max = iip3_v[k]
      end
      if iip3_v[k] < i_min
        let i_min = iip3_v[k]
      end
      if abs(drift_v[k]) > d_max
        let d_max = abs(drift_v[k])
      end
      let i_sum = i_sum + iip3_v[k]
      let k = k + 1
    end
    let iip3_spread_db = i_max - i_min
    let pin_lo_dbm = pin_v[ka]
    let pin_hi_dbm = pin_v[kb]
    let n_used = kb - ka + 1
    let iip3_drift_db = d_max
    echo "pin_lo_dbm = $&pin_lo_dbm"
    echo "pin_hi_dbm = $&pin_hi_dbm"
    echo "levels_used = $&n_used"
    echo "im3_slope = $&im3_slope"
    echo "im3_slope_min = $&im3_slope_min"
    echo "im3_slope_max = $&im3_slope_max"
    echo "iip3_spread_db = $&iip3_spread_db"
    echo "iip3_drift_db = $&iip3_drift_db"
    if iip3_spread_db < 1
      let iip3_dbm = i_sum/n_used
      echo "iip3_dbm = $&iip3_dbm"
    else
      echo "iip3: the IIP3 of the levels with an IM3 slope of 3 +/- 0.2 spread by $&iip3_spread_db dB, not under 1 dB: iip3_dbm not printed"
    end
  end
end
.endc
.end
