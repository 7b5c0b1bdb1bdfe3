* sp: S-parameters of the whole amplifier between two 50 ohm ports (the architecture, section
* Benches and figures; DR-5, DR-7, DR-13, DR-18). Three sweeps and one ac analysis:
* - in band, linear 2.40-2.48 GHz at 5 MHz (17 points, 2.44 GHz on the grid, point 8 of 0..16):
*   s21_db, s11_db and s22_db at 2.44 GHz; s11_band_db and s22_band_db, the worst (largest) S11 and
*   S22 over the band; s21_ripple_db, the largest less the smallest S21 in dB over the band.
* - wide, linear 1-4 GHz at 5 MHz (601 points): f_s21_peak_ghz, the grid frequency of S21's largest
*   value (5 MHz resolution); bw_ghz, the width of the band around that peak where S21 stays within
*   3 dB of it, each edge interpolated linearly in dB between the two grid points around it
*   (bw_lo_ghz and bw_hi_ghz are the edges). A peak on the sweep's first or last point is not a
*   peak: the deck says so and prints neither figure. An edge that runs off the sweep prints no
*   bw_ghz, and the deck says which. Peak and edges are found on real vectors (g = real(db(S_2_1)))
*   by a loop: `meas sp ... when` on the complex S-parameter plot ends ngspice (known-here).
* - stability, 0.1-20 GHz at 200 points a decade: Rollett k_min and delta_max, with f_kmin_ghz and
*   f_deltamax_ghz, the grid frequencies where they occur (DR-13: K least at the gain peak).
* - Av1 is stage 1's voltage gain |V(d1)/V(g1)| at 2.44 GHz (DR-7 budget: 4 or less), from an ac
*   analysis with the same 50 ohm ports.
* Writes sp_1_4ghz.txt in its run folder (for doc/plots.py): the wide sweep as a table, columns
* frequency (Hz), s21db, s11db, s22db (dB), one row a grid point (writing it prints nothing).
.include cells/ind_q8.spice
.include cells/lna_core.spice
.include cells/lna.spice
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iref iref 0 10u
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50
Xdut rfin rfout iref en vdd 0 lna
* .sp and .ac keep a few hundred complex points; nothing is large enough to need a .save list, which here
* would also drop the S-parameter vectors.
.control
* --- in band: 2.40-2.48 GHz at 5 MHz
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
* --- wide: 1-4 GHz at 5 MHz, S21's peak and its 3 dB band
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
*   lower edge: walk down from the peak to the first point below g_th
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
*   upper edge: walk up from the peak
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
* --- stability: 0.1-20 GHz at 200 points a decade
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
