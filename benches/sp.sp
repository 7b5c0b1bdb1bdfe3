* sp: s-parameters, gain peak, k and delta of the whole amplifier
.include cells/ind_q8.spice
.include cells/lna_core.spice
.include cells/lna.spice
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iref iref 0 10u
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50
Xdut rfin rfout iref en vdd 0 lna
* no .save here: it would drop the s-parameter vectors
.control
* in band, 2.40-2.48 ghz at 5 mhz
sp lin 17 2.40e9 2.48e9
let s11db = real(db(S_1_1))
let s21db = real(db(S_2_1))
let s22db = real(db(S_2_2))
let s21_db = s21db[8]
let s11_band_db = vecmax(s11db)
let s22_band_db = vecmax(s22db)
let s21_ripple_db = vecmax(s21db) - vecmin(s21db)
let s22_db = s22db[8]
let s11_db = s11db[8]
let f_mid = real(frequency[8])
echo "f_mid_hz = $&f_mid"
echo "s21_db = $&s21_db"
echo "s11_db = $&s11_db"
echo "s11_band_db = $&s11_band_db"
echo "s22_db = $&s22_db"
echo "s22_band_db = $&s22_band_db"
echo "s21_ripple_db = $&s21_ripple_db"
* gain peak and 3 db band, 1-4 ghz
* found by a loop on real vectors, because meas sp ... when on a complex plot crashes ngspice
sp lin 601 1e9 4e9
let g = real(db(S_2_1))
let fw = real(frequency)
let s21db = g
let s11db = real(db(S_1_1))
let s22db = real(db(S_2_2))
set wr_singlescale
set wr_vecnames
wrdata sp_1_4ghz.txt s21db s11db s22db
let nw = length(g)
let ip = 0
let i = 1
while i < nw
  if g[i] > g[ip]
    let ip = i
  end
  let i = i + 1
end
let g_pk = g[ip]
let g_th = g_pk - 3
if ip = 0
  echo "sp: S21 is largest at the sweep's first point (1 GHz): no peak inside 1-4 GHz, f_s21_peak_ghz and bw_ghz not printed"
else
  if ip = nw - 1
    echo "sp: S21 is largest at the sweep's last point (4 GHz): no peak inside 1-4 GHz, f_s21_peak_ghz and bw_ghz not printed"
  else
    let f_s21_peak_ghz = fw[ip]/1e9
    echo "s21_peak_db = $&g_pk"
    echo "f_s21_peak_ghz = $&f_s21_peak_ghz"
*   lower edge
    let lo_found = 0
    let j = ip
    while j > 0
      if lo_found = 0
        if g[j-1] < g_th
          let bw_lo_ghz = (fw[j-1] + (g_th - g[j-1])/(g[j] - g[j-1])*(fw[j] - fw[j-1]))/1e9
          let lo_found = 1
        end
      end
      let j = j - 1
    end
*   upper edge
    let hi_found = 0
    let j = ip
    while j < nw - 1
      if hi_found = 0
        if g[j+1] < g_th
          let bw_hi_ghz = (fw[j] + (g[j] - g_th)/(g[j] - g[j+1])*(fw[j+1] - fw[j]))/1e9
          let hi_found = 1
        end
      end
      let j = j + 1
    end
    if lo_found = 0
      echo "sp: S21 stays within 3 dB of its peak down to 1 GHz, the sweep's edge: the 3 dB band runs off the sweep, bw_ghz not printed"
    end
    if hi_found = 0
      echo "sp: S21 stays within 3 dB of its peak up to 4 GHz, the sweep's edge: the 3 dB band runs off the sweep, bw_ghz not printed"
    end
    if lo_found = 1
      echo "bw_lo_ghz = $&bw_lo_ghz"
    end
    if hi_found = 1
      echo "bw_hi_ghz = $&bw_hi_ghz"
    end
    if lo_found + hi_found = 2
      let bw_ghz = bw_hi_ghz - bw_lo_ghz
      echo "bw_ghz = $&bw_ghz"
    end
  end
end
* stability, 0.1-20 ghz
sp dec 200 0.1e9 20e9
let dlt = mag(S_1_1*S_2_2 - S_1_2*S_2_1)
let kk = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + dlt^2)/(2*mag(S_1_2*S_2_1))
let fk = real(frequency)
let npts = length(kk)
let ik = 0
let id = 0
let i = 1
while i < npts
  if kk[i] < kk[ik]
    let ik = i
  end
  if dlt[i] > dlt[id]
    let id = i
  end
  let i = i + 1
end
let k_min = kk[ik]
let delta_max = dlt[id]
let f_kmin_ghz = fk[ik]/1e9
let f_deltamax_ghz = fk[id]/1e9
echo "k_min = $&k_min"
echo "f_kmin_ghz = $&f_kmin_ghz"
echo "delta_max = $&delta_max"
echo "f_deltamax_ghz = $&f_deltamax_ghz"
echo "k_points = $&npts"
ac lin 1 2.44e9 2.44e9
let av1 = mag(v(xdut.d1)/v(xdut.xc.g1))
echo "av1 = $&av1"
.endc
.end
