wake_cm: common-mode settling of both OTAs over 40 clocks from power-down
.param vin_fs=0.9
.param tclk=390.625n
.param twake={0.75*tclk}
.include $ROOT/benches/modulator_bench.inc
.include $ROOT/benches/step_control.inc

* Same start as the wakeup bench: outputs and virtual grounds where a long power-down leaves them.
.ic v(xdut.x1p)={vdd} v(xdut.x1n)={vdd-1.0} v(xdut.x2p)={vdd} v(xdut.x2n)={vdd-1.0}
+ v(xdut.xint1.vgp)=0 v(xdut.xint1.vgn)=0 v(xdut.xint2.vg2p)=0 v(xdut.xint2.vg2n)=0

.control
set num_threads=1
* trtol 7 in place of the 1 that the combiner's XSPICE devices would set (step_control.inc).
set xtrtol=7
* ngspice takes the 20 ns print step as the largest time step, so the step grows through the
* settled part of each phase, where the common modes are read. The wakeup bench keeps 5 ns
* because a long step can turn a stage-2 decision, which moves no common mode.
save v(clk) v(pd) v(vdd) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
* 40 clocks from the fall of pd
tran 20n 15.95u
let cm1 = (v(xdut.x1p) + v(xdut.x1n))/2
let cm2 = (v(xdut.x2p) + v(xdut.x2n))/2
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clk) v(pd) v(vdd) cm1 cm2
.endc
.end
