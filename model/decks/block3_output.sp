* model block 3: the output section, two-port S-parameters at 2.44 GHz (run by the model bench,
* model/bench.py, at the corner on the extracted core). The block is CD2 and the RO-CO damping
* (inside the core) from d2 to rfout. Port 1 is d2 (50 ohm reference, through a 1 F DC block);
* port 2 is rfout, whose port is the amplifier's 50 ohm load. The bench takes the section's voltage
* transfer V(rfout)/V(d2) = S21/(1 + S11), which does not depend on what else loads d2 (M2's drain
* and LD2, present here as in the circuit). x and rfin are terminated in 50 ohm.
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
