.subckt nor2 a b y vdd vss
XMPA mid a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ stacked pair, twice the single-gate width
XMPB y b mid vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNA y a vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ drives one switch gate, L=0.25 for ff_hot leakage
XMNB y b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends nor2
