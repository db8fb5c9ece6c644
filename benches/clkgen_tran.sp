clock generator timing and power-down

.param period=390.625n

* SUPPLIES
vsup vdd 0 {vdd}
vgnd vss 0 0

* CLOCK AND POWER-DOWN
* pd is released before the first clk edge, and asserted again after six clocks with clk still running.
vclk clksrc 0 pulse(0 {vdd} {period} 1n 1n {period/2-1n} {period})
rclk clksrc clk 50
vpd pdsrc 0 pwl(0 {vdd} 200n {vdd} 201n 0 {6.5*period} 0 {6.5*period+1n} {vdd})
rpd pdsrc pd 1k

xdut clk pd p1 p1b p1e p2 p2b p2e pc vdd vss clkgen

* PHASE LOADS
cp1 p1 vss 0.4p
cp1b p1b vss 0.4p
cp1e p1e vss 0.4p
cp2 p2 vss 0.4p
cp2b p2b vss 0.4p
cp2e p2e vss 0.4p
cpc pc vss 0.4p

.control
tran 100p 4296.875n
let supply = v(vdd)
let half = supply[0] / 2
let low = supply[0] / 10
let high = supply[0] * 9 / 10
let period = 390.625n
let missed = 0

* PHASE FAMILIES
* f1 is high while any p1 switch conducts, e1 while an early p1 switch still does, l1 while every late one does.
let f1 = v(p1)
let f1 = f1 + (v(p1e) - f1) * (v(p1e) gt f1)
let f1 = f1 + (supply - v(p1b) - f1) * (supply - v(p1b) gt f1)
let f2 = v(p2)
let f2 = f2 + (v(p2e) - f2) * (v(p2e) gt f2)
let f2 = f2 + (supply - v(p2b) - f2) * (supply - v(p2b) gt f2)
let e1 = v(p1e)
let e2 = v(p2e)
let l1 = v(p1) + (supply - v(p1b) - v(p1)) * (supply - v(p1b) lt v(p1))
let l2 = v(p2) + (supply - v(p2b) - v(p2)) * (supply - v(p2b) lt v(p2))

* EDGE TIMING OVER CLOCKS 2 TO 5
let nonoverlap = 1
let early = 1
let pcdelay = 1
let pcwidth = 1
let pcend = 1
let cycle = 2
while cycle le 5
  let rising = cycle * period
  let falling = rising + period / 2
  let tf2 = -1
  let tf1 = -1
  let tl1 = -1
  let te1 = -1
  let tl2 = -1
  let te2 = -1
  let tp1r = -1
  let tp1f = -1
  let tpcr = -1
  let tpcf = -1
  let tg1 = -1
  let tg2 = -1
  meas tran tf2 when f2=$&half fall=1 td=$&rising
  meas tran tf1 when f1=$&half rise=1 td=$&rising
  meas tran tg1 when f1=$&half fall=1 td=$&falling
  meas tran tg2 when f2=$&half rise=1 td=$&falling
  meas tran te2 when e2=$&half fall=1 td=$&rising
  meas tran tl2 when l2=$&half fall=1 td=$&rising
  meas tran te1 when e1=$&half fall=1 td=$&falling
  meas tran tl1 when l1=$&half fall=1 td=$&falling
  meas tran tp1r when v(p1)=$&half rise=1 td=$&rising
  meas tran tp1f when v(p1)=$&half fall=1 td=$&falling
  meas tran tpcr when v(pc)=$&half rise=1 td=$&rising
  meas tran tpcf when v(pc)=$&half fall=1 td=$&rising
  if tf2 < 0 | tf1 < 0 | tg1 < 0 | tg2 < 0 | te2 < 0 | tl2 < 0 | te1 < 0 | tl1 < 0 | tp1r < 0 | tp1f < 0 | tpcr < 0 | tpcf < 0
    let missed = missed + 1
  end
  let gap = tf1 - tf2
  if gap < nonoverlap
    let nonoverlap = gap
  end
  let gap = tg2 - tg1
  if gap < nonoverlap
    let nonoverlap = gap
  end
  let lead = tl2 - te2
  if lead < early
    let early = lead
  end
  let lead = tl1 - te1
  if lead < early
    let early = lead
  end
  let lead = tpcr - tl2
  if lead < pcdelay
    let pcdelay = lead
  end
  let lead = tpcf - tpcr
  if lead < pcwidth
    let pcwidth = lead
  end
  let lead = tp1r - tpcf
  if lead < pcend
    let pcend = lead
  end
  let cycle = cycle + 1
end
let nonoverlap_ns = nonoverlap * 1e9
let early_ns = early * 1e9
let pc_after_p2_ns = pcdelay * 1e9
let pc_width_ns = pcwidth * 1e9
let pc_before_p1_ns = pcend * 1e9
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "early_ns = $&early_ns"
echo "pc_after_p2_ns = $&pc_after_p2_ns"
echo "pc_width_ns = $&pc_width_ns"
echo "pc_before_p1_ns = $&pc_before_p1_ns"

* OUTPUT EDGES IN CLOCK 3
let edge = 0
let start = 3 * period - 10n
foreach node p1 p1b p1e p2 p2b p2e pc
  let trise = -1
  let tfall = -1
  meas tran trise trig v($node) val=$&low rise=1 td=$&start targ v($node) val=$&high rise=1 td=$&start
  meas tran tfall trig v($node) val=$&high fall=1 td=$&start targ v($node) val=$&low fall=1 td=$&start
  if trise < 0 | tfall < 0
    let missed = missed + 1
  end
  if trise > edge
    let edge = trise
  end
  if tfall > edge
    let edge = tfall
  end
end
let edge_ns = edge * 1e9
echo "edge_ns = $&edge_ns"

* ACTIVE POWER OVER CLOCKS 2 TO 6
let iactive = -1
let from = 2 * period
let to = 6 * period
meas tran iactive avg i(vsup) from=$&from to=$&to
let power_uw = -iactive * supply[0] * 1e6
echo "power_uw = $&power_uw"

* POWER-DOWN WITH CLK RUNNING
let pdstart = 7 * period
let pdend = 11 * period
let ipd = -1
let upper = -1
let lower = -1
meas tran ipd avg i(vsup) from=$&pdstart to=$&pdend
let phases = v(p1)
foreach node p1e p2 p2e pc
  let phases = phases + (v($node) - phases) * (v($node) gt phases)
end
let complements = v(p1b)
foreach node p2b
  let complements = complements + (v($node) - complements) * (v($node) lt complements)
end
meas tran upper max phases from=$&pdstart to=$&pdend
meas tran lower min complements from=$&pdstart to=$&pdend
let pd_leak_ua = -ipd * 1e6
let pd_hold = (upper lt low) * (lower gt high)
echo "pd_leak_ua = $&pd_leak_ua"
echo "pd_hold = $&pd_hold"
echo "missed_measures = $&missed"
.endc

.end
