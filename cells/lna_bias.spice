* lna_bias: replica bias of both stages from the bench's 10 uA reference (the architecture, section
* Bias and enable; DR-1, DR-3, DR-8, DR-9, DR-11, DR-14, DR-16).
* Designed stage currents at tt, 1.8 V, 27 C ("nominal" for the mismatch rows):
*   stage 1 (M1): 372 uA nominal
*   stage 2 (M2): 300 uA nominal
* Each is centred between the inductors' two DC cases (DR-16): the idle bench reads 361.4 and
* 291.9 uA with the inductor model's full series resistance in the stages' sources and drains, and
* 383.1 and 306.5 uA with none (its i1_dc0/i2_dc0 run), so -2.9/+3.0% and -2.7/+2.2% about the
* nominal values (idle bench on the extracted core at tt, `signoff sim signoff/nestmatch_lna.toml
* idle --corner tt`; the sign-off run repeats it).
*
* Chain: the 10 uA drawn out of iref flows through the PMOS diode MP0. Three mirrors, two of them
* with gain (DR-11: no step above 10): MP0:MP1 = 1:1 (10 uA), MN1:MN2 = 2:5 (25 uA),
* MP2:MP3 = 5:38 (190 uA). MP3 feeds the replica's drain dr; MN4 (as MN1) sinks 10 uA out of vbias,
* which the loop device MA carries, so the replica MR carries about 180 uA, half of M1's (DR-1).
* Bias branches: 10 + 10 + 25 + 190 uA beside the two stages (DR-14: 1.59 mW in all at tt).
*
* Replica with its drain held near vdd (DIBL). At L = 0.15 um a finger's current at a given Vgs
* falls as its drain falls from M1's (vdd less LD1's few mV) to a diode's 0.7 V, and M1's drain
* moves with vdd (1.62 to 1.98 V), a diode's does not (doc/failures/bias-dibl-replica.md). Here
* MR's drain dr is held a PMOS source-gate voltage difference below vdd: MA, a wide short PMOS in
* its own n-well (body = source = dr), has its gate on iref (vdd less MP0's |Vgs|) and carries
* 10 uA from dr to vbias, so dr = vdd - (|Vgs(MP0)| - |Vgs(MA)|), about 0.3 V below vdd, whatever
* vdd. MA is a common-gate stage from dr into vbias, the loop's only high-impedance node: dr up ->
* MA's current up -> vbias up -> MR sinks more -> dr down. CVB on vbias is the dominant pole. MR's
* finger count (80 against M1's 150, for 180 uA against 372) takes out the residual DIBL step and
* the centring of DR-16; it is set from the stage currents that the idle bench measures at tt.
*
* en = 1: on. en = 0: MSI ties iref to vdd, so a reference current would be steered past MP0 and
* the pin keeps a DC path at vdd (DR-3); MP0, MP1 and MA are then off. MSN pulls MN1's gate (n1) to
* vss: MN2 and MN4 stop. MSP pulls MP2's gate (p2) to vdd: MP3 stops. lna_enable clamps vbias; the
* gates fall through R_b1 and R_b2.
*
* Mismatch (DR-1): the idle bench's 30 samples at tt (sign-off run) give each stage's spread;
* the mirror's share is its three steps, each sized below.
* Diffusion: contacted drain/source 0.29 um long, shared between fingers; ad = as = 0.29*W/2 and
* pd = ps = W + 0.58*nf for multi-finger devices, W*0.29 and 2*(W+0.29) for one finger
* (estimate, replaced by extraction). No device uses m: matched devices are fingers.
.subckt lna_bias iref vbias g1 g2 en enb vdd vss
* --- step A, 1:1 at 10 uA. pfet_01v8's |Vt| is about 1 V: W/L = 20 keeps |Vgs| near 1.13 V (tt),
* so iref stays >= 0.3 V above vss at every corner (DR-3). 125 um2 each; the pair's 2.2 pF of gate
* slews in about 0.25 us on 10 uA (DR-11).
XMP0 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2.5 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
XMP1 n1   iref vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2.5 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
* --- step B, NMOS 2:5 from 10 uA to 25 uA; unit finger 4 um x 8 um (long: area for matching, and
* strong inversion). MN4, two more units, sinks MA's 10 uA (its error reaches MR's 180 uA divided
* by 18).
XMN1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=8  l=8 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMN2 p2 n1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 nf=5 ad=2.9  as=2.9  pd=22.9 ps=22.9
XMN4 vbias n1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
* --- step C, PMOS 5:38 from 25 uA to 190 uA; unit finger 10 um x 2 um at 5 uA: long for matching
* (30 samples of the idle bench at tt on the schematic during the design, with device probes since
* removed: L = 1 um gave MP3's current a sigma of 1.75%, L = 2 um 1.2%), and MP3 keeps saturation with dr about 0.3 V below vdd. 43 fingers of gate, about 7 pF,
* slew in about 0.3 us on 25 uA.
XMP2 p2 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2 nf=5  ad=7.25 as=7.25 pd=52.9 ps=52.9
XMP3 dr p2 vdd vdd sky130_fd_pr__pfet_01v8 w=380 l=2 nf=38 ad=55.1 as=55.1 pd=402.04 ps=402.04
* --- replica: M1's finger (2 um x 0.15 um), 80 fingers, gate vbias, drain dr, about 180 uA.
XMR dr vbias vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=80 ad=24.8 as=24.8 pd=209.6 ps=209.6
* --- drain loop: MA, 160 um x 0.35 um (16 fingers of 10 um), 10 uA in weak inversion, body tied
* to source. Its threshold mismatch moves dr by as much: no visible current.
XMA vbias iref dr dr sky130_fd_pr__pfet_01v8 w=160 l=0.35 nf=16 ad=23.2 as=23.2 pd=169.3 ps=169.3
* --- gate feeds (DR-8): 0.35 um wide, 43 um long: 43.8 kohm each with the heads (>= 40 kohm).
XRB1 vbias g1 vss sky130_fd_pr__res_high_po w=0.35 l=43
XRB2 vbias g2 vss sky130_fd_pr__res_high_po w=0.35 l=43
* --- switches: minimum length; each carries no current in either state (a gate or a tie).
XMSI iref en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN n1 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP p2 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- decoupling: vbias 16 pF, the loop's dominant pole (4 ohm at 2.44 GHz against 43.8 kohm of
* R_b); vdd 10 pF. Total 26 pF (<= 60 pF).
XCVB vbias vss sky130_fd_pr__cap_mim_m3_1 w=89.4 l=89.4
XCVD vdd vss sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
.ends lna_bias
