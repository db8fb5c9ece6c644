wakeup: whole modulator from power-down with both integrators at their limit on the input side
.param vin_fs=0.9
.param tclk=390.625n
.param twake={0.75*tclk}
.include $ROOT/benches/modulator_bench.inc
.include $ROOT/benches/step_control.inc

* Both integrators start at full scale on the same side as the input, from the
* levels that a long power-down leaves. The powerdown bench finds the outputs at vdd
* and the virtual grounds at 0 V at tt, ss_hot and ff_hot, so the upper output starts
* at vdd and the lower one 1 V below it. At ss_cold the leakage is smaller than
* ngspice's gmin, which then sets the level, so the same start serves there.
.ic v(xdut.x1p)={vdd} v(xdut.x1n)={vdd-1.0} v(xdut.x2p)={vdd} v(xdut.x2n)={vdd-1.0}
+ v(xdut.xint1.vgp)=0 v(xdut.xint1.vgn)=0 v(xdut.xint2.vg2p)=0 v(xdut.xint2.vg2n)=0

.control
set num_threads=1
* trtol 7 in place of the 1 that the combiner's XSPICE devices would set (step_control.inc).
* ngspice takes the 5 ns print step as the largest time step. With 20 ns, stage-2 decisions on
* x2 up to 48 mV from zero went the wrong way at ss_cold.
set xtrtol=7
save v(clk) v(pd) v(vdd) v(y0) v(y1) v(y2) v(y3) v(rst) v(v1) v(v2)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.pc) v(xdut.p1e) v(xdut.p2)
* 384 clocks from the fall of pd: the 64 wake clocks, then the settled decode of clocks 256 to 383.
tran 5n 150.6u
let cm1 = (v(xdut.x1p) + v(xdut.x1n))/2
let cm2 = (v(xdut.x2p) + v(xdut.x2n))/2
let x1p = v(xdut.x1p)
let x1n = v(xdut.x1n)
let x2p = v(xdut.x2p)
let x2n = v(xdut.x2n)
let pc = v(xdut.pc)
let p1e = v(xdut.p1e)
let p2 = v(xdut.p2)
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clk) v(pd) v(vdd) v(y0) v(y1) v(y2) v(y3) v(v1) v(v2) cm1 cm2 x1p x1n x2p x2n pc p1e p2

* INTEGRATOR STATE JUST BEFORE RESET RELEASE
let x1d = v(xdut.x1p) - v(xdut.x1n)
let x2d = v(xdut.x2p) - v(xdut.x2n)
meas tran x1_reset find x1d at=3.40u
meas tran x2_reset find x2d at=3.40u
let x_reset_mv = 1e3*max(abs(x1_reset), abs(x2_reset))
echo "x_reset_mv = $&x_reset_mv"
.endc
.end
