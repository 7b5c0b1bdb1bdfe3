* sp: S-parameters of the whole amplifier between two 50 ohm ports (the architecture, section
* Benches and figures; DR-5, DR-7). S21 and S11 come from a linear 2.40-2.48 GHz sweep at 5 MHz, with
* 2.44 GHz on the grid (point 8 of 0..16); Rollett K and |Delta| from 0.1 to 20 GHz at 200 points a
* decade. Av1 is stage 1's voltage gain |V(d1)/V(g1)| at 2.44 GHz (DR-7 budget: 4 or less), from an
* ac analysis with the same 50 ohm ports.
.include cells/ind_q8.spice
.include cells/lna_wires.spice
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
sp lin 17 2.40e9 2.48e9
let s11db = db(S_1_1)
let s21db = db(S_2_1)
let s22db = db(S_2_2)
let s21_db = s21db[8]
let s11_band_db = vecmax(s11db)
let s22_db = s22db[8]
let s11_db = s11db[8]
let f_mid = real(frequency[8])
echo "f_mid_hz = $&f_mid"
echo "s21_db = $&s21_db"
echo "s11_db = $&s11_db"
echo "s11_band_db = $&s11_band_db"
echo "s22_db = $&s22_db"
sp dec 200 0.1e9 20e9
let dlt = mag(S_1_1*S_2_2 - S_1_2*S_2_1)
let kk = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + dlt^2)/(2*mag(S_1_2*S_2_1))
let k_min = vecmin(kk)
let delta_max = vecmax(dlt)
let npts = length(kk)
echo "k_min = $&k_min"
echo "delta_max = $&delta_max"
echo "k_points = $&npts"
ac lin 1 2.44e9 2.44e9
let av1 = mag(v(xdut.d1)/v(xdut.xc.g1))
echo "av1 = $&av1"
.endc
.end
