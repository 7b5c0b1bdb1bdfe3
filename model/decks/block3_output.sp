* model block 3: the output section, d2 to rfout, S-parameters at 2.44 GHz
.include cells/ind_q8.spice
.include cells/lna_core.spice
.include lna_cut.spice
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iref iref 0 10u
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
Cdc1 p1 d2 1
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50
Rs rfin 0 50
Rx x 0 50
Xdut rfin rfout iref en vdd 0 d1 x d2 lna_cut
.control
sp lin 1 2.44e9 2.44e9
print S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
