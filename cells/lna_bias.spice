* lna_bias: replica bias of both stages from the bench's 10 uA reference (the architecture, section
* Bias and enable; DR-1, DR-3, DR-8, DR-9, DR-11).
* Designed stage currents at tt, 1.8 V, 27 C ("nominal" for the mismatch rows):
*   stage 1 (M1): 450 uA nominal
*   stage 2 (M2): 500 uA nominal
*
* Chain: the 10 uA drawn out of iref flows through the PMOS diode MP0. Three mirrors, two of them
* with gain (DR-11: no step above 10): MP0:MP1 = 1:1 (10 uA), MN1:MN2 = 1:5 (50 uA),
* MP2:MP3 = 5:27 (257 uA measured: MP3 works at |Vds| 0.25 V, MP2 at 1.1 V). MP3 feeds the
* replica's drain dr; MN4 (2 units off MN1) sinks 20 uA out of vbias, which the loop device MA
* carries, so the replica MR carries 237 uA, more than half of M1's 450 uA (DR-1). Bias branches:
* 10 + 10 + 50 + 257 uA = 327 uA beside the two stages (idle bench, tt: 2.29 mW in all).
*
* Replica with its drain held near vdd (DIBL). At L = 0.15 um one 2 um finger carries 5.56 uA (M1's
* and M2's density) at Vgs 0.653 V with Vds 1.795 V (M1's drain: vdd less LD1's 5 mV), but needs
* 0.693 V at Vds 0.7 V, a plain diode's drain; and M1's drain moves with vdd (1.62 to 1.98 V), a
* diode's does not. A replica whose drain sat a fixed 0.5 V above vbias (first try, see the note
* bias-dibl-replica under docs/failures) left M1 -15% at ss_cold and +20% at ff_cold. Here MR's drain
* dr is held a PMOS source-gate voltage difference below vdd: MA, a wide short PMOS in its own
* n-well (body = source = dr), has its gate on iref (vdd less MP0's |Vgs|) and carries 20 uA from
* dr to vbias, so dr = vdd - (|Vgs(MP0)| - |Vgs(MA)|) = vdd - 0.19 to 0.27 V at the four corners
* (MP3 stays saturated), whatever vdd. MA is a common-gate stage from dr into vbias, the loop's
* only high-impedance node: dr up -> MA's current up -> vbias up -> MR sinks more -> dr down. CVB
* on vbias is the dominant pole (estimated gm(MR)/CVB about 0.25 Grad/s), MA's 1/gm at dr the
* second (estimated 0.6 Grad/s); no loop AC analysis was run: the settle bench's vbias rises
* without ringing (within 2 mV of final 60 ns after it arrives, tt). MR's finger count takes out the residual DIBL step (Vds 1.55 against 1.795 V);
* it is set from the stage currents that the idle bench measures at tt.
*
* en = 1: on. en = 0: MSI ties iref to vdd, so a reference current would be steered past MP0 and
* the pin keeps a DC path at vdd (DR-3); MP0, MP1 and MA are then off. MSN pulls MN1's gate (n1) to
* vss: MN2 and MN4 stop. MSP pulls MP2's gate (p2) to vdd: MP3 stops. lna_enable clamps vbias; the
* gates fall through R_b1 and R_b2.
*
* Diffusion: contacted drain/source 0.29 um long, shared between fingers; ad = as = 0.29*W/2 and
* pd = ps = W + 0.58*nf for multi-finger devices, W*0.29 and 2*(W+0.29) for one finger
* (first-cut estimate, replaced by extraction). No device uses m: matched devices are fingers.
.subckt lna_bias iref vbias g1 g2 en enb vdd vss
* --- step A, 1:1 at 10 uA. pfet_01v8's |Vt| is about 1 V: W/L = 20 keeps |Vgs| at 1.13 V (tt),
* 1.25 V (ss_cold), so iref stays >= 0.37 V above vss (DR-3). 125 um2 each: sigma(dVt) 0.74 mV,
* gm/Id 13: 1.0% for the step; the pair's 2.2 pF of gate slews in 0.25 us on 10 uA (DR-11).
XMP0 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2.5 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
XMP1 n1   iref vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2.5 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
* --- step B, NMOS 1:5 from 10 uA to 50 uA; unit 4 um x 4 um (gm/Id about 6.5, strong inversion):
* sigma(dVt) 0.92 mV, 0.6% for the step. MN4, two more units, sinks MA's 20 uA (its error
* reaches MR's 240 uA divided by 12).
XMN1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=4  l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 p2 n1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=5 ad=2.9  as=2.9  pd=22.9 ps=22.9
XMN4 vbias n1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
* --- step C, PMOS 5:27 from 50 uA to 257 uA; unit finger 20 um x 1 um at 10 uA: |Vgs| 1.11 V,
* Vdsat 0.12 V (MP3 keeps saturation with dr 0.25 V below vdd at ss_cold); sigma(dVt) 0.64 mV,
* gm/Id 13: 0.8% for the step. 32 fingers of gate, 5.4 pF, slew in 0.12 us on 50 uA.
XMP2 p2 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=5  ad=14.5 as=14.5 pd=102.9 ps=102.9
XMP3 dr p2 vdd vdd sky130_fd_pr__pfet_01v8 w=540 l=1 nf=27 ad=78.3 as=78.3 pd=555.66 ps=555.66
* --- replica: M1's finger (2 um x 0.15 um), 46 fingers, gate vbias, drain dr, 237 uA (5.16 uA a
* finger against M1's 5.56: the residual DIBL step, and the inductors' series loss in the stages'
* sources). 46 from the idle bench at tt with the tuned inductors: M1 453 uA (+0.6%), M2 495 uA
* (-1.1%); 47 left them at -1.4% and -3.1%. Area 13.8 um2 against M1's 24.3: DR-1's spread is in
* the idle bench's 30 samples (sigma 2.8% and 2.9% at tt).
XMR dr vbias vss vss sky130_fd_pr__nfet_01v8 w=92 l=0.15 nf=46 ad=13.34 as=13.34 pd=118.68 ps=118.68
* --- drain loop: MA, 160 um x 0.35 um (16 fingers of 10 um), 20 uA in weak inversion: |Vgs| 0.89 V
* at tt against MP0's 1.13 V (body tied to source, read in a scratch sweep at the four corners);
* gm about 0.55 mS. Its threshold mismatch (0.8 mV) moves dr by as much: no visible current.
XMA vbias iref dr dr sky130_fd_pr__pfet_01v8 w=160 l=0.35 nf=16 ad=23.2 as=23.2 pd=169.3 ps=169.3
* --- gate feeds (DR-8): 0.35 um wide, 43 um long: 43.8 kohm each with the heads (>= 40 kohm).
XRB1 vbias g1 vss sky130_fd_pr__res_high_po w=0.35 l=43
XRB2 vbias g2 vss sky130_fd_pr__res_high_po w=0.35 l=43
* --- switches: minimum length; each carries no current in either state (a gate or a tie).
XMSI iref en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN n1 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP p2 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- decoupling: vbias 16 pF, the loop's dominant pole (about 60 degrees estimated; 4 ohm
* at 2.44 GHz against 43.8 kohm of R_b); vdd 10 pF. Total 26 pF (<= 60 pF).
XCVB vbias vss sky130_fd_pr__cap_mim_m3_1 w=89.4 l=89.4
XCVD vdd vss sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
.ends lna_bias
