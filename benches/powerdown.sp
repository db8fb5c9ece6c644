powerdown: whole modulator entering power-down from a running clock
.param vin_fs=0.25
.param tclk=390.625n
.param twake={0.75*tclk}
.include $ROOT/benches/modulator_bench.inc
.include $ROOT/benches/step_control.inc
.csparam supply_level={vdd}
.csparam clock_period={tclk}
.csparam wake_time={twake}

* LONG POWER-DOWN AT THE START
* The operating point with pd high stands for a long power-down. Left alone, ngspice finds both
* SR latches of the comparators at mid-rail, where they draw 259 uA at ff_hot, so the latch
* nodes are set to one of their held states.
.ic v(xdut.xq1.latq)={vdd} v(xdut.xq1.latqb)=0 v(xdut.xq2.latq)={vdd} v(xdut.xq2.latqb)=0

.control
set num_threads=1
* trtol 7 in place of the 1 that the combiner's XSPICE devices would set (step_control.inc).
set xtrtol=7

* HOST SEQUENCE
* pd falls at twake as in the other decks, reset is held for 8 clocks, the modulator converts
* for 8 more and pd rises again 16 clocks after it fell.
let pd_fall = wake_time
let pd_rise = wake_time + 16*clock_period
let pd_fall_end = pd_fall + 1n
let pd_rise_end = pd_rise + 1n
alter @vpd[pwl] = [ 0 $&supply_level $&pd_fall $&supply_level $&pd_fall_end 0 $&pd_rise 0 $&pd_rise_end $&supply_level ]

save v(clk) v(pd) i(VDD)
+ v(xdut.xq1.latq) v(xdut.xq1.latqb) v(xdut.xq2.latq) v(xdut.xq2.latqb)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
+ v(xdut.xint1.vgp) v(xdut.xint1.vgn) v(xdut.xint2.vg2p) v(xdut.xint2.vg2n)
tran 5n 13.1u

* SUPPLY CURRENT
* Eight whole clocks from the rise of clk 8.75 periods after pd rises. The bias and clock nodes
* have settled by then, and what is left falls slowly as the integrator outputs drift toward vdd.
meas tran idd_avg avg i(VDD) from=9.9609375u to=13.0859375u
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"
let supply_current = i(VDD)
let idd_dc_ua = -1e6*supply_current[0]
echo "idd_dc_ua = $&idd_dc_ua"

* LATCHES HOLD A STATE
* A latch near mid-rail draws a crossbar current, so the figures above are void unless the nodes
* of both latches lie at least 90% of vdd apart at the start and through the window.
let held1 = abs(v(xdut.xq1.latq) - v(xdut.xq1.latqb))
let held2 = abs(v(xdut.xq2.latq) - v(xdut.xq2.latqb))
meas tran held1_min min held1 from=9.9609375u to=13.0859375u
meas tran held2_min min held2 from=9.9609375u to=13.0859375u
let latch_margin = held1_min
let latch_margin = latch_margin + (held2_min - latch_margin) * (held2_min lt latch_margin)
let latch_margin = latch_margin + (held1[0] - latch_margin) * (held1[0] lt latch_margin)
let latch_margin = latch_margin + (held2[0] - latch_margin) * (held2[0] lt latch_margin)
let latch_margin = latch_margin / supply_level
if latch_margin lt 0.9
  echo "Error: the nodes of a comparator latch are only $&latch_margin of vdd apart"
  quit 1
end

* INTEGRATOR NODES LEFT BY POWER-DOWN
* Taken at the start, which stands for a long power-down. wakeup starts its integrators from
* these levels.
let cm1_pd_v = (v(xdut.x1p)[0] + v(xdut.x1n)[0])/2
let cm2_pd_v = (v(xdut.x2p)[0] + v(xdut.x2n)[0])/2
let x1_pd_v = v(xdut.x1p)[0] - v(xdut.x1n)[0]
let x2_pd_v = v(xdut.x2p)[0] - v(xdut.x2n)[0]
let vg1_pd_v = (v(xdut.xint1.vgp)[0] + v(xdut.xint1.vgn)[0])/2
let vg2_pd_v = (v(xdut.xint2.vg2p)[0] + v(xdut.xint2.vg2n)[0])/2
echo "cm1_pd_v = $&cm1_pd_v"
echo "cm2_pd_v = $&cm2_pd_v"
echo "x1_pd_v = $&x1_pd_v"
echo "x2_pd_v = $&x2_pd_v"
echo "vg1_pd_v = $&vg1_pd_v"
echo "vg2_pd_v = $&vg2_pd_v"
.endc
.end
