modulator_dc: whole modulator on transistors, DC input, 256 clocks from wake-up
.param vin_fs=0.25
.param tclk=390.625n
.param twake={0.75*tclk}
.include $ROOT/benches/modulator_bench.inc
.include $ROOT/benches/step_control.inc

.control
set num_threads=1
* trtol 7 in place of the 1 that the combiner's XSPICE devices would set (step_control.inc).
* ngspice takes the 5 ns print step as the largest time step. With 20 ns, stage-2 decisions on
* x2 up to 48 mV from zero went the wrong way at ss_cold.
set xtrtol=7
save v(clk) v(pd) v(vdd) v(y0) v(y1) v(y2) v(y3) v(v1) v(v2) i(VDD)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.pc) v(xdut.p1e) v(xdut.p2)
tran 5n 100.62u
let x1p = v(xdut.x1p)
let x1n = v(xdut.x1n)
let x2p = v(xdut.x2p)
let x2n = v(xdut.x2n)
let pc = v(xdut.pc)
let p1e = v(xdut.p1e)
let p2 = v(xdut.p2)
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clk) v(pd) v(vdd) v(y0) v(y1) v(y2) v(y3) v(v1) v(v2) x1p x1n x2p x2n pc p1e p2

* ACTIVE POWER OVER THE DECODED CLOCKS
meas tran idd_avg avg i(VDD) from=25.6u to=100.2u
let power_mw = -idd_avg*v(vdd)[0]*1e3
echo "power_mw = $&power_mw"
.endc
.end
