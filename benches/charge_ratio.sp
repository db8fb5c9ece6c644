charge_ratio: both stages for seventeen clocks after reset at +0.6 FS, for the coefficient ratios
.param tclk=390.625n
.param twake={0.75*tclk}

* SUPPLY, REFERENCES AND BIAS
VDD vdd 0 {vdd}
VREFP refp_source 0 1.4
RREFP refp_source vrefp 50
VREFN refn_source 0 0.4
RREFN refn_source vrefn 50
VCM vcm_source 0 0.9
RCM vcm_source vcm 50
VBIASSUPPLY bias_supply 0 1.8
IBIAS bias_supply ibias 10u

* INPUT THROUGH 1 KOHM
* At +0.6 FS the two loops step x1, x2, v1 and v2 in a pattern rich enough for the fit within
* sixteen clocks, and both outputs stay bounded whatever the offsets of a mismatch sample.
VINP inp_source 0 1.2
RINP inp_source vinp 1k
VINN inn_source 0 0.6
RINN inn_source vinn 1k

* CLOCK, POWER-DOWN AND SIX RESET CLOCKS
VCLK clk_source 0 PULSE(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
RCLK clk_source clk 50
VPD pd_source 0 PWL(0 {vdd} {twake} {vdd} {twake+1n} 0)
RPD pd_source pd 50
VRST rst_source 0 PWL(0 0 {twake} 0 {twake+1n} {vdd} {twake+6*tclk} {vdd} {twake+6*tclk+1n} 0)
RRST rst_source rst 50

* BOTH STAGES
XDUT vinp vinn vrefp vrefn vcm ibias clk pd rst v1 v2 vdd 0 modulator
.include $ROOT/circuit/integ1.sp
.include $ROOT/circuit/integ2.sp
.include $ROOT/circuit/modulator.sp
* At the default trtol of 7 alone a regenerated comparator swapped its held decision across a
* long time step, so the step is held short while pc is high, as in the whole-circuit decks.
.include $ROOT/benches/step_control.inc

.control
set num_threads=1
save v(clk) v(pd) v(rst) v(vdd) v(v1) v(v2) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
* ngspice caps the time step at the print step, as in the whole-circuit decks.
tran 5n 9.5u
let x1p = v(xdut.x1p)
let x1n = v(xdut.x1n)
let x2p = v(xdut.x2p)
let x2n = v(xdut.x2n)
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clk) v(pd) v(rst) v(vdd) v(v1) v(v2) x1p x1n x2p x2n
.endc
.end
