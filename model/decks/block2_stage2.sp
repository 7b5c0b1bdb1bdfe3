* model block 2: stage 2 with the interstage, x to d2, S-parameters at 2.44 GHz
.include cells/ind_q8.spice
.include cells/lna_core.spice
.include lna_cut.spice
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iref iref 0 10u
* the output section stays on d2, and the composition opens port 2
V1 x 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 0 portnum 2 z0 50
Cdc2 p2 d2 1
Rs rfin 0 50
Rl rfout 0 50
Xdut rfin rfout iref en vdd 0 d1 x d2 lna_cut
.control
sp lin 1 2.44e9 2.44e9
print S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
