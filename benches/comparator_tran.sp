comparator decisions, delay and kickback

.param period=390.625n
.param t0=100n

* SUPPLIES
* The clock generator and the comparators it clocks have their own supply, so vsup carries the
* square-wave comparator alone for the power readings.
vsup vdd 0 {vdd}
vsuppulse vddpulse 0 {vdd}
vgnd vss 0 0

* CLOCK
* Rising edges at t0 + k period for k = 1 to 8, then held low for the leakage reading.
vclk clksrc 0 pwl(0 0
+ {t0+1*period-0.5n} 0 {t0+1*period+0.5n} {vdd} {t0+1.5*period-0.5n} {vdd} {t0+1.5*period+0.5n} 0
+ {t0+2*period-0.5n} 0 {t0+2*period+0.5n} {vdd} {t0+2.5*period-0.5n} {vdd} {t0+2.5*period+0.5n} 0
+ {t0+3*period-0.5n} 0 {t0+3*period+0.5n} {vdd} {t0+3.5*period-0.5n} {vdd} {t0+3.5*period+0.5n} 0
+ {t0+4*period-0.5n} 0 {t0+4*period+0.5n} {vdd} {t0+4.5*period-0.5n} {vdd} {t0+4.5*period+0.5n} 0
+ {t0+5*period-0.5n} 0 {t0+5*period+0.5n} {vdd} {t0+5.5*period-0.5n} {vdd} {t0+5.5*period+0.5n} 0
+ {t0+6*period-0.5n} 0 {t0+6*period+0.5n} {vdd} {t0+6.5*period-0.5n} {vdd} {t0+6.5*period+0.5n} 0
+ {t0+7*period-0.5n} 0 {t0+7*period+0.5n} {vdd} {t0+7.5*period-0.5n} {vdd} {t0+7.5*period+0.5n} 0
+ {t0+8*period-0.5n} 0 {t0+8*period+0.5n} {vdd} {t0+8.5*period-0.5n} {vdd} {t0+8.5*period+0.5n} 0)
rclk clksrc clk 50

* DIFFERENTIAL INPUT
* Signs alternate so q toggles at every decision, and each 1 mV decision follows a large one of the other sign.
* Steps fall at the middle of the low half, 100 ns before the next edge.
.param d1=0.6 d2=-1m d3=1m d4=-0.6 d5=1m d6=-1m d7=0.1 d8=-0.1
.param ts={0.75*period}
vinp srcp 0 pwl(0 {0.9+d1/2}
+ {t0+1*period+ts} {0.9+d1/2} {t0+1*period+ts+1n} {0.9+d2/2}
+ {t0+2*period+ts} {0.9+d2/2} {t0+2*period+ts+1n} {0.9+d3/2}
+ {t0+3*period+ts} {0.9+d3/2} {t0+3*period+ts+1n} {0.9+d4/2}
+ {t0+4*period+ts} {0.9+d4/2} {t0+4*period+ts+1n} {0.9+d5/2}
+ {t0+5*period+ts} {0.9+d5/2} {t0+5*period+ts+1n} {0.9+d6/2}
+ {t0+6*period+ts} {0.9+d6/2} {t0+6*period+ts+1n} {0.9+d7/2}
+ {t0+7*period+ts} {0.9+d7/2} {t0+7*period+ts+1n} {0.9+d8/2})
vinn srcn 0 pwl(0 {0.9-d1/2}
+ {t0+1*period+ts} {0.9-d1/2} {t0+1*period+ts+1n} {0.9-d2/2}
+ {t0+2*period+ts} {0.9-d2/2} {t0+2*period+ts+1n} {0.9-d3/2}
+ {t0+3*period+ts} {0.9-d3/2} {t0+3*period+ts+1n} {0.9-d4/2}
+ {t0+4*period+ts} {0.9-d4/2} {t0+4*period+ts+1n} {0.9-d5/2}
+ {t0+5*period+ts} {0.9-d5/2} {t0+5*period+ts+1n} {0.9-d6/2}
+ {t0+6*period+ts} {0.9-d6/2} {t0+6*period+ts+1n} {0.9-d7/2}
+ {t0+7*period+ts} {0.9-d7/2} {t0+7*period+ts+1n} {0.9-d8/2})

* SOURCE IMPEDANCE
* 1 kohm into the 1 pF integrator output stands in for the OTA.
rinp srcp inp 1k
rinn srcn inn 1k
cinp inp vss 1p
cinn inn vss 1p

xdut inp inn clk q qb vdd vss comparator

* LOGIC LOAD
cq q vss 20f
cqb qb vss 20f

* COMPARATOR CLOCK FROM THE CLOCK GENERATOR
* The same clk drives clkgen, whose pc pulse clocks a second pair of comparators as in the
* modulator. The twin sees the input reversed and loads pc like the stage-2 comparator.
vpd pdsrc 0 pwl(0 {vdd} 50n {vdd} 51n 0)
rpd pdsrc pd 1k
xclkgen clk pd p1 p1b p1e p2 p2b p2e pc vddpulse vss clkgen
cp1 p1 vss 0.4p
cp1b p1b vss 0.4p
cp1e p1e vss 0.4p
cp2 p2 vss 0.4p
cp2b p2b vss 0.4p
cp2e p2e vss 0.4p
cwpc pc vss 20f $ route to both comparators

rpulsep srcp pulsep 1k
rpulsen srcn pulsen 1k
cpulsep pulsep vss 1p
cpulsen pulsen vss 1p
xpulse pulsep pulsen pc qpulse qbpulse vddpulse vss comparator
xtwin pulsen pulsep pc qtwin qbtwin vddpulse vss comparator
cqpulse qpulse vss 20f
cqbpulse qbpulse vss 20f
cqtwin qtwin vss 20f
cqbtwin qbtwin vss 20f

.control
tran 20p 3700n
let period = 390.625n
let t0 = 100n
let supply = v(vdd)
let half = supply[0] / 2
let missed = 0
let wrong = 0
let tdec = 0
let kick = 0
let settle = 0
let pulsedec = 0
let signs = vector(8)
let signs[0] = 1
let signs[1] = -1
let signs[2] = 1
let signs[3] = -1
let signs[4] = 1
let signs[5] = -1
let signs[6] = 1
let signs[7] = -1
let small = vector(8)
let small[1] = 1
let small[2] = 1
let small[4] = 1
let small[5] = 1
let kickp = abs(v(inp) - v(srcp))
let kickn = abs(v(inn) - v(srcn))
let kickboth = kickp + (kickn - kickp) * (kickn gt kickp)

* DECISIONS
let cycle = 1
while cycle le 8
  let edge = t0 + cycle * period
  let look = edge + 50n
  let later = edge + period / 2 - 5n
  let held = edge + period - 1n
  * A measure that fails keeps the -1 set here. A low output can read a few nV below zero, so
  * only a value below -0.5 counts as missed.
  let tq = -1
  let qlevel = -1
  let kickpeak = -1
  let tquiet = -1
  let tpc = -1
  let tqpulse = -1
  let pulselevel = -1
  let pulseheld = -1
  let twinlevel = -1
  let twinheld = -1
  meas tran tq when v(q)=$&half cross=1 td=$&edge
  meas tran qlevel find v(q) at=$&look
  meas tran kickpeak max kickboth from=$&edge to=$&later
  meas tran tquiet when kickboth=1e-4 fall=last from=$&edge to=$&later
  meas tran tpc when v(pc)=$&half rise=1 td=$&edge
  meas tran tqpulse when v(qpulse)=$&half cross=1 td=$&edge
  meas tran pulselevel find v(qpulse) at=$&look
  meas tran pulseheld find v(qpulse) at=$&held
  meas tran twinlevel find v(qtwin) at=$&look
  meas tran twinheld find v(qtwin) at=$&held
  if tq < -0.5 | qlevel < -0.5 | kickpeak < -0.5
    let missed = missed + 1
  end
  if tpc < -0.5 | tqpulse < -0.5 | pulselevel < -0.5 | pulseheld < -0.5 | twinlevel < -0.5 | twinheld < -0.5
    let missed = missed + 1
  end
  let index = cycle - 1
  let decided = 2 * (qlevel gt half) - 1
  if decided ne signs[index]
    let wrong = wrong + 1
  end

  * PC PULSE DECISIONS, READ AFTER THE PULSE AND AGAIN BEFORE THE NEXT EDGE
  let decided = 2 * (pulselevel gt half) - 1
  let kept = 2 * (pulseheld gt half) - 1
  if decided ne signs[index] | kept ne signs[index]
    let wrong = wrong + 1
  end
  let decided = 2 * (twinlevel gt half) - 1
  let kept = 2 * (twinheld gt half) - 1
  if decided ne -signs[index] | kept ne -signs[index]
    let wrong = wrong + 1
  end
  if small[index] > 0
    let delay = tq - edge
    if delay > tdec
      let tdec = delay
    end
    let delay = tqpulse - tpc
    if delay > pulsedec
      let pulsedec = delay
    end
  end
  if kickpeak > kick
    let kick = kickpeak
  end
  if tquiet > 0
    let quiet = tquiet - edge
    if quiet > settle
      let settle = quiet
    end
  end
  let cycle = cycle + 1
end
let tdec_ns = tdec * 1e9
let pulse_tdec_ns = pulsedec * 1e9
let kick_mv = kick * 1e3
let kick_settle_ns = settle * 1e9
echo "wrong_decisions = $&wrong"
echo "tdec_ns = $&tdec_ns"
echo "pulse_tdec_ns = $&pulse_tdec_ns"
echo "kick_mv = $&kick_mv"
echo "kick_settle_ns = $&kick_settle_ns"

* POWER
let iactive = -1
let ihold = -1
let from = t0 + period
let to = t0 + 9 * period
meas tran iactive avg i(vsup) from=$&from to=$&to
let from = t0 + 9 * period
meas tran ihold avg i(vsup) from=$&from to=3700n
let power_uw = -iactive * supply[0] * 1e6
let idle_na = -ihold * 1e9
echo "power_uw = $&power_uw"
echo "idle_na = $&idle_na"
echo "missed_measures = $&missed"
.endc

.end
