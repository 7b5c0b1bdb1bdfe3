.subckt lna_cr_stage1 in g1 s1 d1 vss
* 80 fingers of 5 um at the stack's current, about 1.4 uA/um, each its own device as extraction
* gives them, so the mismatch rows read the drawn spread; 5 um fingers spread less than 2 um
XM1_01 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_02 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_03 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_04 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_05 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_06 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_07 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_08 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_09 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_10 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_11 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_12 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_13 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_14 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_15 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_16 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_17 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_18 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_19 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_20 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_21 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_22 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_23 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_24 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_25 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_26 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_27 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_28 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_29 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_30 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_31 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_32 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_33 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_34 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_35 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_36 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_37 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_38 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_39 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_40 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_41 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_42 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_43 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_44 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_45 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_46 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_47 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_48 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_49 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_50 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_51 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_52 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_53 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_54 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_55 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_56 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_57 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_58 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_59 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_60 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_61 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_62 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_63 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_64 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_65 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_66 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_67 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_68 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_69 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_70 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_71 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_72 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_73 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_74 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_75 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_76 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_77 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_78 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_79 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62
XM1_80 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.775 as=0.775 pd=5.62 ps=5.62

* with lg1 and ls1 tuned so that zopt and zin's conjugate meet near 50 ohm
XCEX1 g1 s1 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9

* dc block, about ten times ct; top plate on g1
XCIN g1 in sky130_fd_pr__cap_mim_m3_1 w=36.0 l=36.0
.ends lna_cr_stage1
