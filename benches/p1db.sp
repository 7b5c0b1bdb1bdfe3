* p1db: input 1 dB compression point at 2.44 GHz, from a transient input-level sweep
*
* Gain reference (the architecture, section Benches and figures; DR-6): gain = 2*V(rfout)/E and
* available input power Pin = E^2/(8*50 ohm), E the EMF of Vsig behind Rs = 50 ohm; the load is
* Rl = 50 ohm. The DR-6 attenuator test swaps the four .include lines below for a matched 3 dB
* attenuator named lna and expects g_ss_db = -3.0 dB from this deck unchanged.
*
* Sweep: Pin at -45, then -40 to -32 dBm in 2 dB steps, -31 to -11 dBm in 1 dB steps and -9 to
* +5 dBm in 2 dB steps (35 levels, about 1.5 to 2 minutes at tt), each level a transient of its own
* from the settled operating point (no uic). The fundamental of V(rfout) is a Fourier integral over
* 49 whole periods (20.1 ns) after 150 ns of settling; the time step is held at a 64th of a period.
* Settling: under drive the stages rectify (their mean currents rise) and the nonlinear gate
* capacitance moves the mean of g1 and g2, which return through R_b (40 kohm) with a time constant
* near 100 ns; at -20 dBm on the first cut the output amplitude after 30 ns was 0.14 dB below its
* value at 380 ns, after 100 ns 0.04 dB, after 200 ns 0.01 dB.
* g_ss_db is the gain at the lowest level (about 20 dB below the P1dB budget); ip1db_dbm is the
* first Pin at which the gain falls 1 dB below g_ss_db, interpolated linearly in dB between the two
* levels around the crossing. If the sweep never reaches it, ip1db_dbm is not printed (the row then
* fails as missing) and the deck says so. Also printed, for the designer: g_max_db, the largest gain
* of the sweep, pin_gmax_dbm, its level, and pin_exp1db_dbm, the first Pin at which the gain rises
* 1 dB above g_ss_db (gain expansion), where the sweep reaches it. The sweep runs to +5 dBm because
* the first cut's gain expands by 8 dB (peak at -13 dBm) before it compresses: its gain fell 1 dB
* below g_ss_db only near 0 dBm. A level whose transient or Fourier integral failed voids the sweep:
* the deck says so and prints no figure.
.include cells/ind_q8.spice
.include cells/lna_wires.spice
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
let t_set = 150e-9
let t_end = t_set + 49/f0
let dt = 1/(64*f0)
* levels in dBm: -45, -40, -38, -36, -34, -32, -31 to -11 in 1 dB steps, -9 to +5 in 2 dB steps
let pin_v = vector(35)
let pin_v[0] = -45
let pin_v[1] = -40
let pin_v[2] = -38
let pin_v[3] = -36
let pin_v[4] = -34
let pin_v[5] = -32
let k = 6
while k < 35
  if k < 27
    let pin_v[k] = -31 + (k - 6)
  else
    let pin_v[k] = -9 + 2*(k - 27)
  end
  let k = k + 1
end
let n_lev = length(pin_v)
let gain_v = vector(n_lev)
save rfout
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
  meas tran ic integ wc from=$&t_set to=$&t_end
  meas tran is integ ws from=$&t_set to=$&t_end
  let a_out = 2*sqrt(ic^2 + is^2)/(t_end - t_set)
  if a_out > 0
    let g_db = 20*log10(2*a_out/e_amp)
  else
    echo "p1db: level $&k (pin_dbm $&pin): no output measured, the transient failed"
    let g_db = -999
  end
  set g_str = "$&g_db"
  set tplot = $curplot
  setplot const
  let gain_v[k] = $g_str
  destroy $tplot
  echo "level $&k: pin_dbm $&pin gain_db $g_str"
  let k = k + 1
end
let p1_void = 0
if vecmin(gain_v) < -900
  let p1_void = 1
end
let g_ss_db = gain_v[0]
if p1_void = 0
  echo "g_ss_db = $&g_ss_db"
end
let g_max_db = vecmax(gain_v)
let found = 0
let found_x = 0
let k = 1
while k < n_lev
  if gain_v[k] = g_max_db
    let pin_gmax_dbm = pin_v[k]
  end
  if found_x = 0
    if gain_v[k] >= g_ss_db + 1
      let pin_exp1db_dbm = pin_v[k-1] + (g_ss_db + 1 - gain_v[k-1])/(gain_v[k] - gain_v[k-1])*(pin_v[k] - pin_v[k-1])
      let found_x = 1
    end
  end
  if found = 0
    if gain_v[k] <= g_ss_db - 1
      let ip1db_dbm = pin_v[k-1] + (gain_v[k-1] - (g_ss_db - 1))/(gain_v[k-1] - gain_v[k])*(pin_v[k] - pin_v[k-1])
      let found = 1
    end
  end
  let k = k + 1
end
if p1_void = 1
  echo "p1db: a level was not measured (see above): no figure printed"
else
  echo "g_max_db = $&g_max_db"
  if g_max_db > g_ss_db
    echo "pin_gmax_dbm = $&pin_gmax_dbm"
  end
  if found_x = 1
    echo "pin_exp1db_dbm = $&pin_exp1db_dbm"
  end
  if found = 1
    echo "ip1db_dbm = $&ip1db_dbm"
  else
    echo "p1db: the gain never fell 1 dB below g_ss_db up to the sweep's last level: ip1db_dbm not found"
  end
end
.endc
.end
