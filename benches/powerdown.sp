powerdown: whole modulator held in power-down with the clock running
.param vin_fs=0.25
.param tclk=390.625n
.param twake=1
.include $ROOT/benches/modulator_bench.inc

.control
set num_threads=1
* Keep trtol at 1, the value the combiner's XSPICE devices set anyway. At 3 the time step grew to
* about 1 ns while pc was high, and regenerated StrongARM latches swapped their outputs in the next
* step (53 decisions in 192 clocks at ss_cold, 25 at trtol 2, none at 1).
set xtrtol=1
save v(clk) i(VDD)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
+ v(xdut.xint1.vgp) v(xdut.xint1.vgn) v(xdut.xint2.vg2p) v(xdut.xint2.vg2n)
tran 5n 4.1u
meas tran idd_avg avg i(VDD) from=0.78125u to=3.90625u
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"

* INTEGRATOR NODES LEFT BY POWER-DOWN
* The run starts from the operating point with pd high, which is where leakage
* takes the nodes in a long power-down; wakeup starts its integrators there.
let cm1 = (v(xdut.x1p) + v(xdut.x1n))/2
let cm2 = (v(xdut.x2p) + v(xdut.x2n))/2
let x1d = v(xdut.x1p) - v(xdut.x1n)
let x2d = v(xdut.x2p) - v(xdut.x2n)
let vg1 = (v(xdut.xint1.vgp) + v(xdut.xint1.vgn))/2
let vg2 = (v(xdut.xint2.vg2p) + v(xdut.xint2.vg2n))/2
meas tran cm1_pd_v find cm1 at=4.1u
meas tran cm2_pd_v find cm2 at=4.1u
meas tran x1_pd_v find x1d at=4.1u
meas tran x2_pd_v find x2d at=4.1u
meas tran vg1_pd_v find vg1 at=4.1u
meas tran vg2_pd_v find vg2 at=4.1u
.endc
.end
