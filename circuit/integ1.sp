.subckt integ1 vinp vinn x1p x1n vrefp vrefn vcm vcmi v1 v1b p1 p1b p1e p2 p2b p2e rst vbp vbpc vbnc vbn vdd vss

* INPUT SAMPLING
XSIP vinp bp p1 p1b samplep_gate samplep_top samplep_bottom vdd vss bootstrap_core wsw=6 $ vin spans 0.4 V to 1.4 V, so bootstrapped
XSIN vinn bn p1 p1b samplen_gate samplen_top samplen_bottom vdd vss bootstrap_core wsw=6

* REFERENCE DAC
XGPP p2 v1 gpp vdd vss nand2
XGNP p2b v1 gnp vdd vss nor2
XGPN p2 v1b gpn vdd vss nand2
XGNN p2b v1b gnn vdd vss nor2
XMRPP bp gpp vrefp vdd sky130_fd_pr__pfet_01v8 W=11 L=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58   $ 570 ohm at ss_cold, keeps the p2 path under 2 kohm
XMRNP bp gnp vrefn vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ 530 ohm at ss_hot
XMRPN bn gpn vrefp vdd sky130_fd_pr__pfet_01v8 W=11 L=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMRNN bn gnn vrefn vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TOP-PLATE SWITCHES
XMTCP tp p1e vcmi vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ opens first, sets the sampling instant
XMTCN tn p1e vcmi vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMVGP tp p2e vgn vss sky130_fd_pr__nfet_01v8 W=5.5 L=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58   $ 570 ohm at ss_hot at the 0.5 V level
XMVGN tn p2e vgp vss sky130_fd_pr__nfet_01v8 W=5.5 L=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58

* SAMPLING CAPACITORS CS1, 4 UNITS A SIDE
XCSP1 tp bp sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
XCSP2 tp bp sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
XCSP3 tp bp sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
XCSP4 tp bp sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
XCSN1 tn bn sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
XCSN2 tn bn sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
XCSN3 tn bn sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
XCSN4 tn bn sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4

* INTEGRATING CAPACITORS CI1, 16 UNITS A SIDE
XCIP1 vgn x1p sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
XCIP2 vgn x1p sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
XCIP3 vgn x1p sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
XCIP4 vgn x1p sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
XCIP5 vgn x1p sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
XCIP6 vgn x1p sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
XCIP7 vgn x1p sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
XCIP8 vgn x1p sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
XCIP9 vgn x1p sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
XCIP10 vgn x1p sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
XCIP11 vgn x1p sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
XCIP12 vgn x1p sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
XCIP13 vgn x1p sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
XCIP14 vgn x1p sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
XCIP15 vgn x1p sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
XCIP16 vgn x1p sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
XCIN1 vgp x1n sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
XCIN2 vgp x1n sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
XCIN3 vgp x1n sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
XCIN4 vgp x1n sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
XCIN5 vgp x1n sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
XCIN6 vgp x1n sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
XCIN7 vgp x1n sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
XCIN8 vgp x1n sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
XCIN9 vgp x1n sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
XCIN10 vgp x1n sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
XCIN11 vgp x1n sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
XCIN12 vgp x1n sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
XCIN13 vgp x1n sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
XCIN14 vgp x1n sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
XCIN15 vgp x1n sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
XCIN16 vgp x1n sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4

* AMPLIFIER
XOTA vgp vgn x1p x1n vcm vcmi vrefp vrefn p1 p1b p2 p2b rst vbp vbpc vbnc vbn vdd vss ota1

.ends integ1
