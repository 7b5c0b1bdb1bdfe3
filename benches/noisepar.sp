* noisepar: noise parameters of the whole amplifier, referred to a 290 k source
.include cells/ind_q8.spice
.include cells/lna_core.spice
.include cells/lna.spice
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iref iref 0 10u
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50
Xdut rfin rfout iref en vdd 0 lna
* circuit temperature
Bt tc 0 v=temper
.control
op
let tk = v(tc) + 273.15
set tk = "$&tk"

* noise-enabled sp, 2.40-2.48 ghz at 5 mhz, 2.44 ghz at index 8
sp lin 17 2.40e9 2.48e9 1
let tkv = $tk

* ngspice refers nf, nfmin and rn to the circuit temperature, so their noise is scaled to 290 k
let ks = tkv/290
let f_290 = 1 + (10^(real(NF)/10) - 1)*ks
let fmin_290 = 1 + (10^(real(NFmin)/10) - 1)*ks
let nf_290 = 10*log10(f_290)
let nfmin_290 = 10*log10(fmin_290)
let excess = nf_290 - nfmin_290

* at 2.44 ghz
let nf_db = nf_290[8]
let nfmin_db = nfmin_290[8]
let nf_excess_db = excess[8]
let gopt = SOpt[8]
let gamma_opt_mag = mag(gopt)
let gamma_opt_deg = 180/pi*cph(gopt)
let zopt = 50*(1 + gopt)/(1 - gopt)
let r_opt_ohm = real(zopt)
let x_opt_ohm = imag(zopt)
let rn_ohm = real(Rn[8])*ks
let f_mid = real(frequency[8])
echo "t_circuit_k = $&tkv"
echo "f_mid_hz = $&f_mid"
echo "nf_db = $&nf_db"
echo "nfmin_db = $&nfmin_db"
echo "nf_excess_db = $&nf_excess_db"
echo "gamma_opt_mag = $&gamma_opt_mag"
echo "gamma_opt_deg = $&gamma_opt_deg"
echo "r_opt_ohm = $&r_opt_ohm"
echo "x_opt_ohm = $&x_opt_ohm"
echo "rn_ohm = $&rn_ohm"

* over the band
let nf_excess_band_max_db = vecmax(excess)
let nfmin_band_max_db = vecmax(nfmin_290)
echo "nf_excess_band_max_db = $&nf_excess_band_max_db"
echo "nfmin_band_max_db = $&nfmin_band_max_db"
let fw = real(frequency)
let nf_band_db = nf_290
let nfmin_band_db = nfmin_290
let gamma_opt_band_mag = mag(SOpt)
let gamma_opt_band_deg = 180/pi*cph(SOpt)
let rn_band_ohm = real(Rn)*ks
set wr_singlescale
set wr_vecnames
wrdata noisepar_band.txt fw nf_band_db nfmin_band_db gamma_opt_band_mag gamma_opt_band_deg rn_band_ohm
.endc
.end
