ota_offset: input-referred offset of OTA1 and OTA2 in unity differential feedback

* SUPPLY, REFERENCES AND BIAS
VDD vdd 0 {vdd}
VREFP vrefp 0 1.4
VREFN vrefn 0 0.4
VCM vcm_source 0 0.9
RCM vcm_source vcm 50
VBIASSUPPLY bias_supply 0 1.8
IBIAS bias_supply ibias 10u
XBIAS ibias 0 vbp vbpc vbnc vbn vcmi vdd 0 bias

* SWITCHES HELD IN P2
VP1 p1 0 0
VP1B p1b 0 {vdd}
VP2 p2 0 {vdd}
VP2B p2b 0 0

* OTA1
* The inputs take minus the differential output about vcmi, so the output settles at the
* offset within one part in the DC gain. The control node follows the output common-mode
* error from its resting level at vbp, standing in for the switched-capacitor loop at DC.
E1P in1p vcmi out1p out1n -0.5
E1N in1n vcmi out1p out1n 0.5
XOTA1 in1p in1n out1p out1n vcm vcmi vrefp vrefn p1 p1b p2 p2b 0 vbp vbpc vbnc vbn vdd 0 ota1
B1 xota1.ctl 0 v = v(vbp) + 0.5*(v(out1p) + v(out1n)) - v(vcm)

* OTA2
E2P in2p vcmi out2p out2n -0.5
E2N in2n vcmi out2p out2n 0.5
XOTA2 in2p in2n out2p out2n vcm vcmi vrefp vrefn p1 p1b p2 p2b 0 vbp vbpc vbnc vbn vdd 0 ota2
B2 xota2.ctl 0 v = v(vbp) + 0.5*(v(out2p) + v(out2n)) - v(vcm)

.control
set num_threads=1
op
let ota1_offset_mv = (v(out1p) - v(out1n))*1e3
let ota2_offset_mv = (v(out2p) - v(out2n))*1e3
let cm1 = (v(out1p) + v(out1n))/2
let cm2 = (v(out2p) + v(out2n))/2
echo output common modes $&cm1 V and $&cm2 V
echo "ota1_offset_mv = $&ota1_offset_mv"
echo "ota2_offset_mv = $&ota2_offset_mv"
.endc
.end
