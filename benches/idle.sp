* idle: currents from a transient to steady state (never an operating point)
.include cells/ind_q8.spice
.include cells/lna_wires.spice
.include cells/lna_core.spice
.include cells/lna.spice
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iref iref 0 10u
Rs rfin 0 50
Rl rfout 0 50
Xdut rfin rfout iref en vdd 0 lna
.control
tran 1n 5u
meas tran vi avg v(iref) from=4u to=5u
meas tran idd avg i(Vdd) from=4u to=5u
let p = -idd*1.8
echo "p_test = $&p"
print vi
.endc
.end
