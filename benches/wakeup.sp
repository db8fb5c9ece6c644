wakeup: whole modulator from power-down with both integrators at their limit on the input side
.param vin_fs=0.9
.param tclk=390.625n
.param twake={0.75*tclk}
.include $ROOT/benches/modulator_bench.inc

* Both integrators start at full scale on the same side as the input, from the
* levels that a long power-down leaves. The powerdown bench finds the outputs at vdd
* and the virtual grounds at 0 V at tt, ss_hot and ff_hot, so the upper output starts
* at vdd and the lower one 1 V below it. At ss_cold the leakage is smaller than
* ngspice's gmin, which then sets the level, so the same start serves there.
.ic v(xdut.x1p)={vdd} v(xdut.x1n)={vdd-1.0} v(xdut.x2p)={vdd} v(xdut.x2n)={vdd-1.0}
+ v(xdut.xint1.vgp)=0 v(xdut.xint1.vgn)=0 v(xdut.xint2.vg2p)=0 v(xdut.xint2.vg2n)=0

.control
set num_threads=1
* Keep trtol at 1, the value the combiner's XSPICE devices set anyway. At 3 the time step grew to
* about 1 ns while pc was high, and regenerated StrongARM latches swapped their outputs in the next
* step (53 decisions in 192 clocks at ss_cold, 25 at trtol 2, none at 1).
set xtrtol=1
save v(clk) v(pd) v(vdd) v(y0) v(y1) v(y2) v(y3) v(rst)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
tran 5n 175.6u
let cm1 = (v(xdut.x1p) + v(xdut.x1n))/2
let cm2 = (v(xdut.x2p) + v(xdut.x2n))/2
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clk) v(pd) v(vdd) v(y0) v(y1) v(y2) v(y3) cm1 cm2

* INTEGRATOR STATE JUST BEFORE RESET RELEASE
let x1d = v(xdut.x1p) - v(xdut.x1n)
let x2d = v(xdut.x2p) - v(xdut.x2n)
meas tran x1_reset find x1d at=3.40u
meas tran x2_reset find x2d at=3.40u
let x_reset_mv = 1e3*max(abs(x1_reset), abs(x2_reset))
echo "x_reset_mv = $&x_reset_mv"
.endc
.end
