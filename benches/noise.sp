* noise: NF at 2.44 GHz from .noise, referred to a 290 K source (the specification's section 3;
* the architecture, section Benches and figures; DR-4, DR-8). The load is noiseless (noisy=0), so
* F counts the amplifier and the source only. The source resistor Rs makes its noise at the circuit
* temperature T (read from the simulator as temper); its 290 K contribution is that noise times 290/T,
* so F = 1 + (total - source)/(source * 290/T). Each contribution is printed as its share of F - 1.
* The core is simulated as its extracted netlist, whose devices are renumbered finger by finger, so
* the parts inside the core are one share; the parts outside it are named:
*   f_lg1_ls1  LG1 and LS1 losses (Q = 8)        f_rg1, f_rg2  M1's and M2's gate resistance (DR-4)
*   f_ld1      LD1's loss                         f_ls2_ld2     LS2 and LD2 losses
*   f_core     the core: M1, M2, the bias resistors R_b1 and R_b2 (DR-8), the output's damping
*              resistor, the mirror and replica (F - 1 less the shares above)
* Then the band: a second .noise, 2.30-2.60 GHz at 10 MHz (31 points, 2.44 GHz on the grid), with
* the same F. It writes nf_band.txt in its run folder (for doc/plots.py; columns frequency in Hz and
* nf_db) and prints nf_band_max_db, the largest NF on the grid's nine points over 2.40-2.48 GHz.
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
* the circuit temperature in C, as a node voltage (no current, no noise)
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
* --- the band, 2.30-2.60 GHz. A .noise leaves its integrated-noise plot current, made just after
* its spectra: `setplot previous` selects the spectra (plot names depend on what ran before).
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
