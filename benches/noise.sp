* noise: nf at 2.44 ghz referred to a 290 k source, with its shares of f - 1
.include cells/ind_q8.spice
.include cells/lna_core.spice
.include cells/lna.spice
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iref iref 0 10u
Vs src 0 dc 0 ac 1
Rs src rfin 50
Rl rfout 0 50 noisy=0
Xdut rfin rfout iref en vdd 0 lna
* circuit temperature
Bt tc 0 v=temper
.control
op
let tk = v(tc) + 273.15
set tk = "$&tk"
noise v(rfout) Vs lin 1 2.44e9 2.44e9 1
setplot noise1
let tkv = $tk
let n_src = onoise_rs^2
let n_src290 = n_src*290/tkv
let n_tot = onoise_spectrum^2
let f1 = (n_tot - n_src)/n_src290
let nf_db = 10*log10(1 + f1)
let f_lg1_ls1 = (onoise_r.xdut.xlg1.r1^2 + onoise_r.xdut.xls1.r1^2)/n_src290
let f_rg1 = onoise_r.xdut.rg1^2/n_src290
let f_rg2 = onoise_r.xdut.rg2^2/n_src290
let f_ld1 = onoise_r.xdut.xld1.r1^2/n_src290
let f_ls2_ld2 = (onoise_r.xdut.xls2.r1^2 + onoise_r.xdut.xld2.r1^2)/n_src290
let f_core = f1 - f_lg1_ls1 - f_rg1 - f_rg2 - f_ld1 - f_ls2_ld2
echo "t_circuit_k = $&tkv"
echo "nf_db = $&nf_db"
echo "f_minus_1 = $&f1"
echo "f_lg1_ls1 = $&f_lg1_ls1"
echo "f_rg1 = $&f_rg1"
echo "f_rg2 = $&f_rg2"
echo "f_ld1 = $&f_ld1"
echo "f_ls2_ld2 = $&f_ls2_ld2"
echo "f_core = $&f_core"
* over the band
* .noise leaves its integrated plot current, so setplot previous selects the spectra
noise v(rfout) Vs lin 31 2.30e9 2.60e9 1
setplot previous
let tkb = $tk
let nb_src = onoise_rs^2
let nf_db = 10*log10(1 + (onoise_spectrum^2 - nb_src)/(nb_src*290/tkb))
set wr_singlescale
set wr_vecnames
wrdata nf_band.txt nf_db
let inb = (frequency ge 2.3995e9)*(frequency le 2.4805e9)
let nf_band_max_db = vecmax(nf_db*inb - 1e3*(1 - inb))
echo "nf_band_max_db = $&nf_band_max_db"
.endc
.end
