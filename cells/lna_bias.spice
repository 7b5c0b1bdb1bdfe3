* lna_bias: replica bias of both stages from the bench's 10 uA reference (first cut).
* Designed stage currents at tt, 1.8 V, 27 C ("nominal" for the mismatch rows):
*   stage 1 (M1): 450 uA nominal
*   stage 2 (M2): 500 uA nominal
* Reference: 10 uA drawn out of iref by the bench; PMOS diode MP0 takes it. Two steps of ratio 5
* (DR-11): MP0:MP1 = 1:5 (50 uA into MN1), MN1:MN2 = 1:1 (fold), MP2:MP3 = 1:5 (250 uA into the
* replica MR). MR is a diode-connected copy of M1's 2 um x 0.15 um finger; it sets vbias, which
* reaches g1 and g2 through R_b1 and R_b2 (res_high_po, 40 kohm or more: DR-8).
* en = 1: on. en = 0: MSI ties iref to vdd (a DC path with no current: DR-3) and stops MP0/MP1,
* MSN pulls MN1's gate to vss, MSP pulls MP2's gate to vdd; lna_enable clamps vbias.
.subckt lna_bias iref vbias g1 g2 en enb vdd vss
* step 1: PMOS diode on the reference, L = 1 um for matching, ratio 1:5 by separate fingers
XMP0 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1 n1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=3.1 as=3.1 pd=23.1 ps=23.1
* fold: NMOS 1:1 at 50 uA
XMN1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 p2 n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* step 2: PMOS 1:5 to 250 uA
XMP2 p2 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.24 as=1.24 pd=9.24 ps=9.24
XMP3 vbias p2 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=10 ad=6.2 as=6.2 pd=46.2 ps=46.2
* replica: 90 fingers of M1's finger, diode-connected
XMR vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=180 l=0.15 nf=90 ad=27.9 as=27.9 pd=235.8 ps=235.8
* gate feeds, 40 kohm each: 0.35 um wide, 325 ohm/sq
XRB1 vbias g1 vss sky130_fd_pr__res_high_po w=0.35 l=43
XRB2 vbias g2 vss sky130_fd_pr__res_high_po w=0.35 l=43
* switches
XMSI iref en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN n1 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP p2 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* decoupling of vbias (4 pF) and vdd (10 pF)
XCVB vbias vss sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
XCVD vdd vss sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
.ends lna_bias
