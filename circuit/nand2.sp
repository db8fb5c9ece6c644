.subckt nand2 a b y vdd vss
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ drives one switch gate, L=0.25 for ff_hot leakage
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA y a mid vss sky130_fd_pr__nfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ stacked pair, twice the single-gate width
XMNB mid b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends nand2
