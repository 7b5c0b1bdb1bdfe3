* model block 2: stage 2 with the interstage, two-port S-parameters at 2.44 GHz
* (run by the model bench, model/bench.py, at the corner on the extracted core). The block is RG2
* (outside the core, from x), CD1, CEX2, R_b2 and M2 (inside), LS2, and LD2 on d2. Port 1 is x,
* RG2's end towards d1 (50 ohm reference); port 2 is d2 (50 ohm reference, through a 1 F DC block).
* The output section stays on d2 with rfout in its 50 ohm load: the bench's composition opens port
* 2 (d2 then carries only what the circuit puts on it) and takes the output section's transfer
* from block 3. Stage 1 is biased as usual, its input in 50 ohm, d1 on LD1 only (RG2 is cut).
.include cells/ind_q8.spice
.include cells/lna_core.spice
.include lna_cut.spice
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iref iref 0 10u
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
