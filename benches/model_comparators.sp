model_comparators: input-referred offsets of the two StrongARMs by bisection over single decisions
.param vdiff1=0 vdiff2=0

* SUPPLY AND CLOCK
* One 5 ns pulse, as wide as the pc pulse of clkgen, from the precharged state. Each comparator
* takes it through its own 50 ohm, so neither kicks back into the other's clock.
VDD vdd 0 {vdd}
VCLK clk_source 0 PWL(0 0 10n 0 10.5n {vdd} 15n {vdd} 15.5n 0)
RCLK1 clk_source clk1 50
RCLK2 clk_source clk2 50

* Q1 INPUT AT 0.9 V THROUGH 1 KOHM
VINP1 inp1_source 0 {0.9 + vdiff1/2}
RINP1 inp1_source inp1 1k
VINN1 inn1_source 0 {0.9 - vdiff1/2}
RINN1 inn1_source inn1 1k
CINP1 inp1 0 1p
CINN1 inn1 0 1p

* Q2 INPUT AT 0.9 V THROUGH 1 KOHM
VINP2 inp2_source 0 {0.9 + vdiff2/2}
RINP2 inp2_source inp2 1k
VINN2 inn2_source 0 {0.9 - vdiff2/2}
RINN2 inn2_source inn2 1k
CINP2 inp2 0 1p
CINN2 inn2 0 1p

* COMPARATORS
XQ1 inp1 inn1 clk1 q1 qb1 vdd 0 comparator
CQ1 q1 0 20f
CQB1 qb1 0 20f
XQ2 inp2 inn2 clk2 q2 qb2 vdd 0 comparator
CQ2 q2 0 20f
CQB2 qb2 0 20f

.control
set num_threads=1
let low1 = -100m
let high1 = 100m
let low2 = -100m
let high2 = 100m
let step = 0
while step lt 16
  let middle1 = (low1 + high1)/2
  let middle2 = (low2 + high2)/2
  alterparam vdiff1 = $&middle1
  alterparam vdiff2 = $&middle2
  reset
  tran 20p 30n
  let last = length(v(q1)) - 1
  if v(q1)[last] gt v(vdd)[0]/2
    let high1 = middle1
  else
    let low1 = middle1
  end
  if v(q2)[last] gt v(vdd)[0]/2
    let high2 = middle2
  else
    let low2 = middle2
  end
  let step = step + 1
end
let comparator1_offset_mv = (low1 + high1)/2*1e3
let comparator2_offset_mv = (low2 + high2)/2*1e3
echo "comparator1_offset_mv = $&comparator1_offset_mv"
echo "comparator2_offset_mv = $&comparator2_offset_mv"
.endc
.end
