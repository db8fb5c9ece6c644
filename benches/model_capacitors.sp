model_capacitors: charge of the sampling capacitors Cs1 and Cs2, one side each, for kT/C
VSTEP bottom 0 PWL(0 0 1n 0 2n 1)

* CS1, FOUR 8.4 UM UNITS
VTOP1 top1 0 0
XC11 top1 bottom sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
XC12 top1 bottom sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
XC13 top1 bottom sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
XC14 top1 bottom sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4

* CS2, EIGHT 3.39 UM UNITS
VTOP2 top2 0 0
XC21 top2 bottom sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XC22 top2 bottom sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XC23 top2 bottom sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XC24 top2 bottom sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XC25 top2 bottom sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XC26 top2 bottom sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XC27 top2 bottom sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XC28 top2 bottom sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39

.control
set num_threads=1
tran 10p 4n
meas tran charge1 integ i(VTOP1) from=0 to=4n
meas tran charge2 integ i(VTOP2) from=0 to=4n
let cs1_pf = abs(charge1)*1e12
let cs2_pf = abs(charge2)*1e12
echo "cs1_pf = $&cs1_pf"
echo "cs2_pf = $&cs2_pf"
.endc
.end
