switch on-resistance sweep and bootstrap terminal voltages

.param wrefp=11 wrefn=4 wvg=5.5 wtgn=1 wtgp=2
.param vstep=0.02

* SUPPLIES AND CONTROLS
vsup vdd 0 {vdd}
vgnd vss 0 0
von onsrc 0 pwl(0 0 400n 0 401n {vdd} 2600n {vdd} 2601n 0 2800n 0 2801n {vdd} 3000n {vdd} 3001n 0)
vonb onbsrc 0 pwl(0 {vdd} 400n {vdd} 401n 0 2600n 0 2601n {vdd} 2800n {vdd} 2801n 0 3000n 0 3001n {vdd})
ron onsrc on 50
ronb onbsrc onb 50

* RAMP 0.3 V TO 1.5 V
* Every switch passes the same ramp from 1 kohm on its in side, with its out side held 20 mV higher.
vramp src 0 pwl(0 0.3 500n 0.3 2500n 1.5 3200n 1.5)
vdrive drive 0 pwl(0 {0.3+vstep} 500n {0.3+vstep} 2500n {1.5+vstep} 3200n {1.5+vstep})

* BOOTSTRAPPED NMOS
rboot src inboot 1k
vsboot drive outboot 0
xdut inboot outboot on onb vdd vss bootstrap wsw=2

* VIRTUAL-GROUND NMOS
rvg src invg 1k
vsvg drive outvg 0
xvg outvg vdd invg vss sky130_fd_pr__nfet_01v8 W={wvg} L=0.15 ad={0.29*wvg} as={0.29*wvg} pd={2*wvg+0.58} ps={2*wvg+0.58}

* REFERENCE PMOS
rrefp src inrefp 1k
vsrefp drive outrefp 0
xrefp outrefp vss inrefp vdd sky130_fd_pr__pfet_01v8 W={wrefp} L=0.15 ad={0.29*wrefp} as={0.29*wrefp} pd={2*wrefp+0.58} ps={2*wrefp+0.58}

* REFERENCE NMOS
rrefn src inrefn 1k
vsrefn drive outrefn 0
xrefn outrefn vdd inrefn vss sky130_fd_pr__nfet_01v8 W={wrefn} L=0.15 ad={0.29*wrefn} as={0.29*wrefn} pd={2*wrefn+0.58} ps={2*wrefn+0.58}

* TRANSMISSION GATE
rtg src intg 1k
vstg drive outtg 0
xtgn outtg vdd intg vss sky130_fd_pr__nfet_01v8 W={wtgn} L=0.15 ad={0.29*wtgn} as={0.29*wtgn} pd={2*wtgn+0.58} ps={2*wtgn+0.58}
xtgp outtg vss intg vdd sky130_fd_pr__pfet_01v8 W={wtgp} L=0.15 ad={0.29*wtgp} as={0.29*wtgp} pd={2*wtgp+0.58} ps={2*wtgp+0.58}

* The terminal pairs peak for a few hundred picoseconds at each edge. At the default tolerances
* the 1 ns step missed those peaks and read the boosted pairs 75 mV low at ss_cold. With these
* tolerances every pair figure lies within 3 mV of a run with a 5 ps step limit.
.options reltol=1e-4 trtol=1

.control
tran 1n 3200n

* ON-RESISTANCE
* Each figure is taken where the ramp lies in the range the switch must pass, by masking the others to zero.
let level = v(src)
let rboot = (v(outboot) - v(inboot)) / i(vsboot)
let rvg = (v(outvg) - v(invg)) / i(vsvg)
let rrefp = (v(outrefp) - v(inrefp)) / i(vsrefp)
let rrefn = (v(outrefn) - v(inrefn)) / i(vsrefn)
let rtg = (v(outtg) - v(intg)) / i(vstg)
let ramping = (time ge 500n) and (time le 2500n)
let r_boot_kohm = vecmax(rboot * ramping) / 1k
let r_boot_sig_kohm = vecmax(rboot * ramping * (level ge 0.4) * (level le 1.4)) / 1k
let r_vg_ohm = vecmax(rvg * ramping * (level ge 0.45) * (level le 0.55))
let r_refp_ohm = vecmax(rrefp * ramping * (level ge 1.39) * (level le 1.41))
let r_refn_ohm = vecmax(rrefn * ramping * (level ge 0.39) * (level le 0.41))
let r_tg_kohm = vecmax(rtg * ramping * (level ge 0.85) * (level le 0.95)) / 1k
echo "r_boot_kohm = $&r_boot_kohm"
echo "r_boot_sig_kohm = $&r_boot_sig_kohm"
echo "r_vg_ohm = $&r_vg_ohm"
echo "r_refp_ohm = $&r_refp_ohm"
echo "r_refn_ohm = $&r_refn_ohm"
echo "r_tg_kohm = $&r_tg_kohm"

* BOOTSTRAP TERMINAL VOLTAGES
* Channel pairs (gs, gd, ds) of every device, over the whole run including both switching events.
let vin = v(inboot)
let vout = v(outboot)
let vgate = v(xdut.gate)
let vtop = v(xdut.top)
let vbottom = v(xdut.bottom)
let vpgate = v(xdut.xswitch.pgate)
let vguard = v(xdut.xswitch.guard)
let von = v(on)
let vonb = v(onb)
let vsup = v(vdd)
let pair = abs(vgate - vin)
let pair = pair + (abs(vgate - vout) - pair) * (abs(vgate - vout) gt pair)
let pair = pair + (abs(vout - vin) - pair) * (abs(vout - vin) gt pair)
let pair = pair + (abs(vgate - vsup) - pair) * (abs(vgate - vsup) gt pair)
let pair = pair + (abs(vgate - vtop) - pair) * (abs(vgate - vtop) gt pair)
let pair = pair + (abs(vtop - vsup) - pair) * (abs(vtop - vsup) gt pair)
let pair = pair + (abs(vonb) - pair) * (abs(vonb) gt pair)
let pair = pair + (abs(vonb - vbottom) - pair) * (abs(vonb - vbottom) gt pair)
let pair = pair + (abs(vbottom) - pair) * (abs(vbottom) gt pair)
let pair = pair + (abs(vpgate - vtop) - pair) * (abs(vpgate - vtop) gt pair)
let pair = pair + (abs(vpgate - vgate) - pair) * (abs(vpgate - vgate) gt pair)
let pair = pair + (abs(vgate - vbottom) - pair) * (abs(vgate - vbottom) gt pair)
let pair = pair + (abs(vbottom - vin) - pair) * (abs(vbottom - vin) gt pair)
let pair = pair + (abs(von - vbottom) - pair) * (abs(von - vbottom) gt pair)
let pair = pair + (abs(von - vpgate) - pair) * (abs(von - vpgate) gt pair)
let pair = pair + (abs(vpgate - vbottom) - pair) * (abs(vpgate - vbottom) gt pair)
let pair = pair + (abs(vsup - vguard) - pair) * (abs(vsup - vguard) gt pair)
let pair = pair + (abs(vgate - vguard) - pair) * (abs(vgate - vguard) gt pair)
let pair = pair + (abs(vonb - vguard) - pair) * (abs(vonb - vguard) gt pair)
let pair = pair + (abs(vguard - vbottom) - pair) * (abs(vguard - vbottom) gt pair)
let pair = pair + (abs(vonb - vsup) - pair) * (abs(vonb - vsup) gt pair)
let vmax_pair_v = vecmax(pair)
echo "vmax_pair_v = $&vmax_pair_v"

* BOOSTED PAIRS AGAINST VDD
* Pairs that carry the boost voltage or the input level rather than a logic level. The figure is
* the largest of them less the corner's vdd, so it is negative where the row is met.
let boosted = abs(vgate - vin)
let boosted = boosted + (abs(vgate - vout) - boosted) * (abs(vgate - vout) gt boosted)
let boosted = boosted + (abs(vgate - vbottom) - boosted) * (abs(vgate - vbottom) gt boosted)
let boosted = boosted + (abs(vtop - vsup) - boosted) * (abs(vtop - vsup) gt boosted)
let boosted = boosted + (abs(vpgate - vtop) - boosted) * (abs(vpgate - vtop) gt boosted)
let boosted_pair_over_vdd_v = vecmax(boosted - vsup)
echo "boosted_pair_over_vdd_v = $&boosted_pair_over_vdd_v"

* Gate and drains to bulk. The boosted gate lies above vdd over an inverted channel, and the
* discharge drain junction is reverse biased by the same amount.
let bulk = abs(vgate)
let bulk = bulk + (abs(vpgate) - bulk) * (abs(vpgate) gt bulk)
let bulk = bulk + (abs(vguard) - bulk) * (abs(vguard) gt bulk)
let bulk = bulk + (abs(vtop) - bulk) * (abs(vtop) gt bulk)
let vmax_bulk_v = vecmax(bulk)
echo "vmax_bulk_v = $&vmax_bulk_v"
.endc

.end
