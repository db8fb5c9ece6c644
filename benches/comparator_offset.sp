comparator_offset: input-referred offset of the StrongARM by bisection over single decisions
.param vdiff=0

* SUPPLY AND CLOCK
* One 5 ns pulse, as wide as the pc pulse of clkgen, from the precharged state.
VDD vdd 0 {vdd}
VCLK clk_source 0 PWL(0 0 10n 0 10.5n {vdd} 15n {vdd} 15.5n 0)
RCLK clk_source clk 50

* INPUT AT 0.9 V THROUGH 1 KOHM
VINP inp_source 0 {0.9 + vdiff/2}
RINP inp_source inp 1k
VINN inn_source 0 {0.9 - vdiff/2}
RINN inn_source inn 1k
CINP inp 0 1p
CINN inn 0 1p

XDUT inp inn clk q qb vdd 0 comparator
CQ q 0 20f
CQB qb 0 20f

.control
set num_threads=1
let low = -100m
let high = 100m
let step = 0
while step lt 16
  let middle = (low + high)/2
  alterparam vdiff = $&middle
  reset
  tran 20p 30n
  let decided = v(q)[length(v(q)) - 1]
  if decided gt v(vdd)[0]/2
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let comparator_offset_mv = (low + high)/2*1e3
echo "comparator_offset_mv = $&comparator_offset_mv"
.endc
.end
