power: supply current of each block, reference and input currents, 64 clocks from wake-up at a DC input
.param vin_fs=0.25
.param tclk=390.625n
.param twake={0.75*tclk}
.include $ROOT/benches/step_control.inc

* SUPPLIES, ONE A BLOCK
* Each block has a source of its own. Zero-volt ammeters in series with one supply made
* ngspice take over ten times as long a clock.
VDD vdd 0 {vdd}   $ combiner bridges alone
VBIAS vdd_bias 0 {vdd}
VCLOCK vdd_clock 0 {vdd}
VINTEG1 vdd_integ1 0 {vdd}
VQUANTIZER1 vdd_quantizer1 0 {vdd}
VINTEG2 vdd_integ2 0 {vdd}
VQUANTIZER2 vdd_quantizer2 0 {vdd}

* REFERENCES AND COMMON MODE THROUGH 50 OHM
VREFP refp_source 0 1.4
RREFP refp_source vrefp 50
VREFN refn_source 0 0.4
RREFN refn_source vrefn 50
VCM vcm_source 0 0.9
RCM vcm_source vcm 50

* BIAS CURRENT FROM ITS OWN SUPPLY
VBIASSUPPLY bias_supply 0 1.8
IBIAS bias_supply ibias 10u

* INPUT THROUGH 1 KOHM
VINP inp_source 0 {0.9 + 0.5*vin_fs}
RINP inp_source vinp 1k
VINN inn_source 0 {0.9 - 0.5*vin_fs}
RINN inn_source vinn 1k

* CLOCK, POWER-DOWN AND RESET THROUGH 50 OHM
VCLK clk_source 0 PULSE(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
RCLK clk_source clk 50
VPD pd_source 0 PWL(0 {vdd} {twake} {vdd} {twake+1n} 0)
RPD pd_source pd 50
VRST rst_source 0 PWL(0 0 {twake} 0 {twake+1n} {vdd} {twake+8*tclk} {vdd} {twake+8*tclk+1n} 0)
RRST rst_source rst 50
VRSTN rst_n 0 PWL(0 {vdd} {twake} {vdd} {twake+1n} 0 {twake+8*tclk} 0 {twake+8*tclk+1n} {vdd})

* MODULATOR BLOCKS
* These lines must follow the instance lines of circuit/modulator.sp, with each block's
* supply pin moved to a source of its own.
XBIAS ibias pd vbp vbpc vbnc vbn vcmi vdd_bias 0 bias
XCLK clk pd p1 p1b p1e p2 p2b p2e pc vdd_clock 0 clkgen
XINT1 vinp vinn x1p x1n vrefp vrefn vcm vcmi v1 v1b p1 p1b p1e p2 p2b p2e rst vbp vbpc vbnc vbn vdd_integ1 0 integ1
XQ1 x1p x1n pc v1 v1b vdd_quantizer1 0 comparator
XINT2 x1p x1n x2p x2n vrefp vrefn vcm vcmi v1 v1b v2 v2b p1 p1b p1e p2 p2b p2e rst vbp vbpc vbnc vbn vdd_integ2 0 integ2
XQ2 x2p x2n pc v2 v2b vdd_quantizer2 0 comparator
CWX1P x1p 0 25f
CWX1N x1n 0 25f

* COMBINER
XCOMB clk rst_n v1 v2 y0 y1 y2 y3 vdd 0 combiner_cosim
.include $ROOT/benches/combiner.inc
.include $ROOT/circuit/integ1.sp
.include $ROOT/circuit/integ2.sp

* START FROM A LONG POWER-DOWN
* As in the wakeup bench, with the comparator latches in a held state as in the powerdown
* bench. Left to the operating point, both latches sit at mid-rail and draw a crossbar current.
.ic v(x1p)={vdd} v(x1n)={vdd-1.0} v(x2p)={vdd} v(x2n)={vdd-1.0}
+ v(xint1.vgp)=0 v(xint1.vgn)=0 v(xint2.vg2p)=0 v(xint2.vg2n)=0
+ v(xq1.latq)={vdd} v(xq1.latqb)=0 v(xq2.latq)={vdd} v(xq2.latqb)=0

.control
set num_threads=1
* trtol 7 in place of the 1 that the combiner's XSPICE devices would set (step_control.inc).
set xtrtol=7
save v(clk) v(pd) v(rst) v(vdd) v(y0) v(y1) v(y2) v(y3) v(v1) v(v2)
+ v(x1p) v(x1n) v(x2p) v(x2n) v(pc) v(p1e) v(p2) v(vinp) v(vinn) v(xint1.bp) v(xint1.bn)
+ i(VBIAS) i(VCLOCK) i(VINTEG1) i(VQUANTIZER1) i(VINTEG2) i(VQUANTIZER2) i(VREFP) i(VREFN) i(VCM) i(VINP) i(VINN)
* 64 clocks from the fall of pd and the rise that closes the last one
tran 5n 25.7u

* CURRENTS DRAWN FROM EACH SOURCE
let x1p = v(x1p)
let x1n = v(x1n)
let x2p = v(x2p)
let x2n = v(x2n)
let pc = v(pc)
let p1e = v(p1e)
let p2 = v(p2)
let bp = v(xint1.bp)
let bn = v(xint1.bn)
let bias = -i(VBIAS)
let clock = -i(VCLOCK)
let integ1 = -i(VINTEG1)
let quantizer1 = -i(VQUANTIZER1)
let integ2 = -i(VINTEG2)
let quantizer2 = -i(VQUANTIZER2)
let refp = -i(VREFP)
let refn = -i(VREFN)
let cm = -i(VCM)
let inp = -i(VINP)
let inn = -i(VINN)
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clk) v(pd) v(rst) v(vdd) v(y0) v(y1) v(y2) v(y3) v(v1) v(v2)
+ x1p x1n x2p x2n pc p1e p2 v(vinp) v(vinn) bp bn
+ bias clock integ1 quantizer1 integ2 quantizer2 refp refn cm inp inn
.endc
.end
