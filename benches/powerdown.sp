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
tran 5n 4.1u
meas tran idd_avg avg i(VDD) from=0.78125u to=3.90625u
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
