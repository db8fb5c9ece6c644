overload: whole modulator at +0.5 FS, 32 clocks at +1.2 FS, then back, 120 clocks from wake-up
.param vin_fs=0.5
.param vin_over=1.2
.param tclk=390.625n
.param twake={0.75*tclk}
* The input moves a quarter clock before clocks 40 and 72 rise, in p2 while Cs1 is off.
.param tover={twake + 40*tclk + 0.5*tclk}
.param tback={twake + 72*tclk + 0.5*tclk}
.include $ROOT/benches/modulator_bench.inc
.include $ROOT/benches/step_control.inc

* 1.2 FS puts vinp at 1.5 V and vinn at 0.3 V, the ends of the range over which the
* bootstrapped switches are checked.
.csparam vin_low={0.9 + 0.5*vin_fs}
.csparam vin_high={0.9 + 0.5*vin_over}
.csparam vin_low_n={0.9 - 0.5*vin_fs}
.csparam vin_high_n={0.9 - 0.5*vin_over}
.csparam over_start={tover}
.csparam over_end={tback}

* Same start as the wakeup bench, and the comparator latches held as in the powerdown bench.
.ic v(xdut.x1p)={vdd} v(xdut.x1n)={vdd-1.0} v(xdut.x2p)={vdd} v(xdut.x2n)={vdd-1.0}
+ v(xdut.xint1.vgp)=0 v(xdut.xint1.vgn)=0 v(xdut.xint2.vg2p)=0 v(xdut.xint2.vg2n)=0
+ v(xdut.xq1.latq)={vdd} v(xdut.xq1.latqb)=0 v(xdut.xq2.latq)={vdd} v(xdut.xq2.latqb)=0

.control
set num_threads=1
* trtol 7 in place of the 1 that the combiner's XSPICE devices would set (step_control.inc).
set xtrtol=7

* INPUT SEQUENCE
let over_ramp = over_start + 10n
let back_ramp = over_end + 10n
alter @vinp[pwl] = [ 0 $&vin_low $&over_start $&vin_low $&over_ramp $&vin_high $&over_end $&vin_high $&back_ramp $&vin_low ]
alter @vinn[pwl] = [ 0 $&vin_low_n $&over_start $&vin_low_n $&over_ramp $&vin_high_n $&over_end $&vin_high_n $&back_ramp $&vin_low_n ]

save v(clk) v(pd) v(vdd) v(y0) v(y1) v(y2) v(y3) v(v1) v(v2) v(vinp) v(vinn)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.pc) v(xdut.p1e) v(xdut.p2)
+ v(xdut.xint1.bp) v(xdut.xint1.bn) i(VINP) i(VINN)
* 120 clocks from the fall of pd and the rise that closes the last one
tran 5n 47.5u
let x1p = v(xdut.x1p)
let x1n = v(xdut.x1n)
let x2p = v(xdut.x2p)
let x2n = v(xdut.x2n)
let pc = v(xdut.pc)
let p1e = v(xdut.p1e)
let p2 = v(xdut.p2)
let bp = v(xdut.xint1.bp)
let bn = v(xdut.xint1.bn)
let inp = -i(VINP)
let inn = -i(VINN)
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clk) v(pd) v(vdd) v(y0) v(y1) v(y2) v(y3) v(v1) v(v2) v(vinp) v(vinn)
+ x1p x1n x2p x2n pc p1e p2 bp bn inp inn
.endc
.end
