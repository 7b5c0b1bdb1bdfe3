* model am-am: transient gain at a few input levels up to the first 1 dB crossing, 2.44 GHz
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
let dt = 1/(32*f0)
let vd_min = 0
let vdg_max = 1.98

* levels, dBm, the first one the small-signal reference
compose pin_v values (-50) (-30) (-26) (-23) (-20) (-17) (-14)
let n_lev = length(pin_v)
let g_ref = 0
let done = 0
let k = 0
save rfout xdut.d1 xdut.d2 xdut.xc.g1 xdut.xc.g2

while done = 0
  let pin = pin_v[k]
  let e_amp = sqrt(8*50*1e-3*10^(pin/10))
  alter @vsig[sin] = [ 0 $&e_amp 2.44e9 ]
  tran $&dt $&t_end 0 $&dt

  let wc = v(rfout)*cos(2*pi*f0*time)
  let ws = v(rfout)*sin(2*pi*f0*time)
  let ic = 0
  let is = 0
  let g1dc = -999
  let g2dc = -999
  meas tran ic integ wc from=$&t_set to=$&t_end
  meas tran is integ ws from=$&t_set to=$&t_end
  meas tran g1dc avg v(xdut.xc.g1) from=$&t_set to=$&t_end
  meas tran g2dc avg v(xdut.xc.g2) from=$&t_set to=$&t_end
  let win = time ge t_set
  let d1x = vecmax(v(xdut.d1)*win - 1e3*(1 - win))
  let d1n = vecmin(v(xdut.d1)*win + 1e3*(1 - win))
  let d2x = vecmax(v(xdut.d2)*win - 1e3*(1 - win))
  let d2n = vecmin(v(xdut.d2)*win + 1e3*(1 - win))
  let a_out = 2*sqrt(ic^2 + is^2)/(t_end - t_set)
  let g_db = -999
  if a_out > 0
    let g_db = 20*log10(2*a_out/e_amp)
  end
  let in_range = 1
  if d1n < vd_min
    let in_range = 0
  end
  if d2n < vd_min
    let in_range = 0
  end
  if d1x - g1dc > vdg_max
    let in_range = 0
  end
  if d2x - g2dc > vdg_max
    let in_range = 0
  end
  if g1dc < -900
    let in_range = 0
  end
  if g2dc < -900
    let in_range = 0
  end
  echo "level $&k: pin_dbm $&pin gain_db $&g_db; d1 $&d1n to $&d1x V, d2 $&d2n to $&d2x V; g1 dc $&g1dc V, g2 dc $&g2dc V; in range $&in_range"

* a failed level or the first 1 dB crossing ends the sweep
  set s_g = "$&g_db"
  set tplot = $curplot
  setplot const
  destroy $tplot
  let g_k = $s_g
  if g_k < -900
    echo "amam: level $&k (pin_dbm $&pin): no output measured, the transient failed"
    let done = 1
  end
  if k = 0
    let g_ref = g_k
  end
  if abs(g_k - g_ref) >= 1
    let done = 1
  end
  let k = k + 1
  if k >= n_lev
    let done = 1
  end
end
echo "levels_run = $&k"
.endc
.end
