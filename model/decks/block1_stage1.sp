* model block 1: stage 1 with its input network, two-port S-parameters at 2.44 GHz
* (the model bench, model/bench.py, runs this deck at the corner through the sign-off header and
* the extracted core). The block is RG1, LG1 and LS1 (outside the core), CIN, CEX1, R_b1 and M1
* (inside), and LD1 on d1: the amplifier up to stage 1's drain. Port 1 is the source (rfin, 50 ohm);
* port 2 is d1 (50 ohm reference, through a 1 F DC block). lna_cut is the amplifier with RG2 cut
* from d1 (model/bench.py writes it from cells/lna.spice): RG2 starts at x, which belongs to block
* 2 and is terminated here in 50 ohm; rfout has its 50 ohm load. The operating point is the
* whole core's (en = 1, 10 uA reference).
.include cells/ind_q8.spice
.include cells/lna_core.spice
.include lna_cut.spice
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iref iref 0 10u
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 0 portnum 2 z0 50
Cdc2 p2 d1 1
Rx x 0 50
Rl rfout 0 50
Xdut rfin rfout iref en vdd 0 d1 x d2 lna_cut
.control
sp lin 1 2.44e9 2.44e9
print S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
