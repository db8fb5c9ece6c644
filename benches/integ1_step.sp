integ1_step: first integrator settling after a 0.5 V differential step, stretched p2
.param tclk=390.625n
.param tstep={9.5*tclk}
.param tlong=1.5u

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
VPD pd_source 0 PWL(0 {vdd} {0.75*tclk} {vdd} {0.75*tclk+1n} 0)
RPD pd_source pd 50

* FULL-SCALE INPUT AGAINST V1 LOW GIVES A 0.5 V STEP
VINP inp_source 0 1.4
RINP inp_source vinp 1k
VINN inn_source 0 0.4
RINN inn_source vinn 1k

* V1 LOW FROM CMOS GATES, AS THE COMPARATOR DRIVES IT
XV1 vdd vdd v1 vdd 0 nor2
XV1B 0 0 v1b vdd 0 nand2

* CLOCK: NINE NORMAL PERIODS, THEN ONE P1 AND A LONG P2
* Reset follows power-down as the host drives it, because the reset clamps' boost
* capacitors charge only while rst is low.
VCLK clk_source 0 PULSE(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk} 10)
RCLK clk_source clk 50
VRST rst_source 0 PWL(0 0 {0.75*tclk} 0 {0.75*tclk+1n} {vdd} {tstep+1n} {vdd} {tstep+2n} 0)
RRST rst_source rst 50

* FIRST STAGE WITH ITS REAL LOADS
XBIAS ibias pd vbp vbpc vbnc vbn vcmi vdd 0 bias
XCLK clk pd p1 p1b p1e p2 p2b p2e pc vdd 0 clkgen
XINT1 vinp vinn x1p x1n vrefp vrefn vcm vcmi v1 v1b p1 p1b p1e p2 p2b p2e rst vbp vbpc vbnc vbn vdd 0 integ1
XQ1 x1p x1n pc q1 q1b vdd 0 comparator
XINT2 x1p x1n x2p x2n vrefp vrefn vcm vcmi v1 v1b q2 q2b p1 p1b p1e p2 p2b p2e rst vbp vbpc vbnc vbn vdd 0 integ2
XQ2 x2p x2n pc q2 q2b vdd 0 comparator

* ROUTE TO STAGE 2
CWX1P x1p 0 25f
CWX1N x1n 0 25f

* BLOCKS THAT STAY SCHEMATIC
* signoff supplies the cells that a configuration lists and drops these copies of them, so the
* drawn-integrator configuration, which lists integ1 alone, takes the rest from here.
.include $ROOT/circuit/integ1.sp
.include $ROOT/circuit/integ2.sp
.include $ROOT/circuit/ota2.sp
.include $ROOT/circuit/bootstrap.sp
.include $ROOT/circuit/bootstrap_core.sp
.include $ROOT/circuit/nand2.sp
.include $ROOT/circuit/nor2.sp
.include $ROOT/circuit/comparator.sp
.include $ROOT/circuit/clkgen.sp
.include $ROOT/circuit/bias.sp

.control
set num_threads=1
option reltol=1e-4
save v(clk) v(x1p) v(x1n) v(p2)
tran 2n 5.8u
let x1d = v(x1p) - v(x1n)
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clk) v(p2) x1d

* STEP START AT THE FALLING CLOCK EDGE BEFORE THE LONG P2
meas tran t_start when v(clk)=0.9 fall=10
meas tran x_before find x1d at=3.85u
meas tran x_final avg x1d from=5.6u to=5.7u
let step_v = x_final - x_before
let band = 5e-4*abs(x_final)
let error = abs(x1d - x_final)
meas tran t_settled when error=band cross=last from=3.91u to=5.7u
let settle_ns = (t_settled - t_start)*1e9
echo "step_v = $&step_v"
echo "settle_ns = $&settle_ns"
.endc
.end
