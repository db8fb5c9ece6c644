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
XBIAS ibias pd vbp vbpc vbnc vbn vcmi vdd 0 bias
XCLK clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb pc vdd 0 clkgen
XINT1 vinp vinn x1p x1n vrefp vrefn vcm vcmi v1 v1b p1 p1b p1e p2 p2b p2e rst vbp vbpc vbnc vbn vdd 0 integ1
XQ1 x1p x1n pc v1 v1b vdd 0 comparator
XINT2 x1p x1n x2p x2n vrefp vrefn vcm vcmi v1 v1b v2 v2b p1 p1b p1e p2 p2b p2e rst vbp vbpc vbnc vbn vdd 0 integ2
XQ2 x2p x2n pc v2 v2b vdd 0 comparator

* ROUTE TO STAGE 2
CWX1P x1p 0 25f
CWX1N x1n 0 25f
.include $ROOT/circuit/integ1.sp
.include $ROOT/circuit/integ2.sp
* At the default trtol of 7 alone a regenerated comparator swapped its held decision across a
* long time step, so the step is held short while pc is high, as in the whole-circuit decks.
.include $ROOT/benches/step_control.inc

.control
set num_threads=1
save v(clk) v(pd) v(rst) v(vdd) v(v1) v(v2) v(x1p) v(x1n) v(x2p) v(x2n)
* ngspice caps the time step at the print step. A 5 ns print step, as in the whole-circuit
* decks, takes a third of the run time of a 1 ns one. At tt the product moves by 0.01%; at the
* crossings 0.5 ns, 1 ns and 5 ns scatter it by up to 0.15% with no trend toward the short step.
tran 5n 9.5u
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clk) v(pd) v(rst) v(vdd) v(v1) v(v2) v(x1p) v(x1n) v(x2p) v(x2n)
.endc
.end
