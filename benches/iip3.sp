* iip3: input third-order intercept from a two-tone transient, tones at 2.43 and 2.45 GHz
*
* Gain reference (the architecture, section Benches and figures; DR-6): two sine EMFs in series, equal
* amplitude E each, behind Rs = 50 ohm; the available input power per tone is E^2/(8*50 ohm); the load
* is Rl = 50 ohm and an output tone of amplitude A carries A^2/(2*50 ohm).
*
* Fourier: all four tones (2.41, 2.43, 2.45, 2.47 GHz) are odd multiples of 10 MHz, so a window of
* 100 ns (two 20 MHz beat periods) holds a whole number of periods of each (241, 243, 245, 247) and
* the four lie on bins of one 10 MHz grid: each amplitude is a Fourier integral over that window,
* free of leakage from the others. The window starts after 200 ns of settling: the Q = 8 tanks decay
* in about 1 ns, but the mean of the gates, moved by the drive, returns through R_b (40 kohm) with a
* time constant near 100 ns; on the first cut at tt, IIP3 after 50 ns of settling read 0.16 dB above
* its value after 250 ns. The time step is held at a 128th of a 2.44 GHz period (halving it, with
* reltol 1e-4, moved IIP3 by 0.03 dB on the first cut).
*
* iip3_dbm = Pin + (P_fund - P_im3)/2 at Pin = -40 dBm per tone (about 14 dB below the P1dB budget),
* with P_fund the mean of the two output tones and P_im3 the larger of the two IM3 products (the
* worse side). The same is computed at -45 and -35 dBm per tone (iip3_lo_dbm, iip3_hi_dbm), and
* im3_slope is the growth of the worse IM3 product per dB of input from -45 to -35 dBm: the
* extrapolation holds where the three IIP3 figures agree within about 1 dB and the slope is near 3.
* A tone whose transient or Fourier integral failed voids the run: the deck says so and prints no
* figure.
.include cells/ind_q8.spice
.include cells/lna_wires.spice
.include cells/lna_core.spice
.include cells/lna.spice
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iref iref 0 10u
Vt1 e m dc 0 sin(0 1m 2.43g)
Vt2 m 0 dc 0 sin(0 1m 2.45g)
Rs e rfin 50
Rl rfout 0 50
Xdut rfin rfout iref en vdd 0 lna
.control
let t_set = 200e-9
let t_end = t_set + 100e-9
let dt = 1/(128*2.44e9)
let f_v = vector(4)
let f_v[0] = 2.41e9
let f_v[1] = 2.43e9
let f_v[2] = 2.45e9
let f_v[3] = 2.47e9
* levels per tone, dBm: the first is the reported one
let pin_v = vector(3)
let pin_v[0] = -40
let pin_v[1] = -45
let pin_v[2] = -35
let iip3_v = vector(3)
let im3_v = vector(3)
save rfout
let k = 0
while k < 3
  let pin = pin_v[k]
  let e_amp = sqrt(8*50*1e-3*10^(pin/10))
  alter @vt1[sin] = [ 0 $&e_amp 2.43e9 ]
  alter @vt2[sin] = [ 0 $&e_amp 2.45e9 ]
  tran $&dt $&t_end 0 $&dt
  let p_v = vector(4)
  let j = 0
  while j < 4
    let f = f_v[j]
    let wc = v(rfout)*cos(2*pi*f*time)
    let ws = v(rfout)*sin(2*pi*f*time)
    let ic = 0
    let is = 0
    meas tran ic integ wc from=$&t_set to=$&t_end
    meas tran is integ ws from=$&t_set to=$&t_end
    let a = 2*sqrt(ic^2 + is^2)/(t_end - t_set)
    if a > 0
      let p_v[j] = 10*log10(a^2/(2*50)/1e-3)
    else
      echo "iip3: level $&k, tone $&j: no output measured, the transient failed"
      let p_v[j] = -999
    end
    let j = j + 1
  end
  let p_fund = 10*log10((10^(p_v[1]/10) + 10^(p_v[2]/10))/2)
  let p_im3 = p_v[0]
  if p_v[3] > p_v[0]
    let p_im3 = p_v[3]
  end
  let iip3 = pin + (p_fund - p_im3)/2
  if vecmin(p_v) < -900
    let iip3 = -999
  end
  let p0 = p_v[0]
  let p1 = p_v[1]
  let p2 = p_v[2]
  let p3 = p_v[3]
  echo "level $&k: pin_dbm $&pin per tone; output dBm at 2.41 GHz $&p0, 2.43 GHz $&p1, 2.45 GHz $&p2, 2.47 GHz $&p3; iip3_dbm $&iip3"
  set iip3_str = "$&iip3"
  set im3_str = "$&p_im3"
  set tplot = $curplot
  setplot const
  let iip3_v[k] = $iip3_str
  let im3_v[k] = $im3_str
  destroy $tplot
  let k = k + 1
end
let iip3_void = 0
if vecmin(iip3_v) < -900
  let iip3_void = 1
end
let iip3_dbm = iip3_v[0]
let iip3_lo_dbm = iip3_v[1]
let iip3_hi_dbm = iip3_v[2]
let iip3_spread_db = vecmax(iip3_v) - vecmin(iip3_v)
let im3_slope = (im3_v[2] - im3_v[1])/(pin_v[2] - pin_v[1])
if iip3_void = 1
  echo "iip3: a level was not measured (see above): no figure printed"
else
  echo "iip3_dbm = $&iip3_dbm"
  echo "iip3_lo_dbm = $&iip3_lo_dbm"
  echo "iip3_hi_dbm = $&iip3_hi_dbm"
  echo "iip3_spread_db = $&iip3_spread_db"
  echo "im3_slope = $&im3_slope"
end
.endc
.end
