ota2 loop gains in p1 and p2, switches frozen
* Written by benches/ota_ac_gen.py; change the generator, not this deck.

* SUPPLY, REFERENCES AND BIAS SUPPLY
vdd vdd 0 {vdd}
vrefp_source refp_source 0 1.4
vrefn_source refn_source 0 0.4
vcm_source cm_source 0 0.9
vbias_supply bias_supply 0 1.8
vboost boost 0 {0.9 + 0.9*vdd} $ held level of the boost capacitors frozen on

* Each setup has its own 50 ohm feeds, so that no AC current passes from one setup to another.
* Held levels (Ci, the control node, the boost capacitors) are fed through 1 GH inductors. A 1 Tohm
* resistor let about 1 pA of gate and junction leakage move the virtual grounds by 0.4 V, while the
* inductor is a short at DC and open from the 100 Hz start of the sweep.

* FEEDBACK NETWORKS
.subckt net2_p2 vgp vgn outp outn vrefp vrefn vcmi vdd vss

* CS2, CD2 AND CR2 ON THE VIRTUAL GROUND
xvirtualp t2p vdd vgp vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsamplep t2p vss vcmi vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcsap1 t2p sap sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcsap2 t2p sap sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcsap3 t2p sap sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcsap4 t2p sap sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcsbp1 t2p sbp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcsbp2 t2p sbp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcsbp3 t2p sbp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcsbp4 t2p sbp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xretsap sap vss vrefp vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xretsbp sbp vdd vrefn vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcdap1 t2p dap sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcdbp1 t2p dbp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xretdap dap vss vrefp vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xretdbp dbp vdd vrefn vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcrap1 t2p rap sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcrap2 t2p rap sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcrbp1 t2p rbp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcrbp2 t2p rbp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xretrap rap vss vrefp vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xretrbp rbp vdd vrefn vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvirtualn t2n vdd vgn vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsamplen t2n vss vcmi vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcsan1 t2n san sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcsan2 t2n san sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcsan3 t2n san sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcsan4 t2n san sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcsbn1 t2n sbn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcsbn2 t2n sbn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcsbn3 t2n sbn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcsbn4 t2n sbn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xretsan san vss vrefp vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xretsbn sbn vdd vrefn vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcdan1 t2n dan sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcdbn1 t2n dbn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xretdan dan vss vrefp vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xretdbn dbn vdd vrefn vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcran1 t2n ran sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcran2 t2n ran sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcrbn1 t2n rbn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcrbn2 t2n rbn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xretran ran vss vrefp vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xretrbn rbn vdd vrefn vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CI2
xcip1 vgp outn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcip2 vgp outn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcip3 vgp outn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcip4 vgp outn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcip5 vgp outn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcip6 vgp outn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcip7 vgp outn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcip8 vgp outn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcip9 vgp outn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcip10 vgp outn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcip11 vgp outn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcip12 vgp outn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcip13 vgp outn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcip14 vgp outn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcip15 vgp outn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcip16 vgp outn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcin1 vgn outp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcin2 vgn outp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcin3 vgn outp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcin4 vgn outp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcin5 vgn outp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcin6 vgn outp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcin7 vgn outp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcin8 vgn outp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcin9 vgn outp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcin10 vgn outp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcin11 vgn outp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcin12 vgn outp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcin13 vgn outp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcin14 vgn outp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcin15 vgn outp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcin16 vgn outp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39

* COMPARATOR, PRECHARGED
xcompare outp outn vss q qb vdd vss comparator

* WIRING
cwoutp outp vss 30f $ bottom plate of Ci2 and wiring
cwoutn outn vss 30f
cwvgp vgp vss 8f
cwvgn vgn vss 8f
cwt2p t2p vss 8f
cwt2n t2n vss 8f
cwsap sap vss 8f
cwdap dap vss 3f
cwrap rap vss 4f
cwsbp sbp vss 8f
cwdbp dbp vss 3f
cwrbp rbp vss 4f
cwsan san vss 8f
cwdan dan vss 3f
cwran ran vss 4f
cwsbn sbn vss 8f
cwdbn dbn vss 3f
cwrbn rbn vss 4f
.ends net2_p2

.subckt net2_p1 vgp vgn outp outn vrefp vrefn vcmi vdd vss

* INPUT CAPACITORS BEHIND THE OPEN VIRTUAL-GROUND SWITCH
xvirtualp t2p vss vgp vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsamplep t2p vdd vcmi vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvirtualn t2n vss vgn vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsamplen t2n vdd vcmi vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CI2
xcip1 vgp outn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcip2 vgp outn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcip3 vgp outn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcip4 vgp outn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcip5 vgp outn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcip6 vgp outn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcip7 vgp outn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcip8 vgp outn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcip9 vgp outn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcip10 vgp outn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcip11 vgp outn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcip12 vgp outn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcip13 vgp outn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcip14 vgp outn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcip15 vgp outn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcip16 vgp outn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcin1 vgn outp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcin2 vgn outp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcin3 vgn outp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcin4 vgn outp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcin5 vgn outp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcin6 vgn outp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcin7 vgn outp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcin8 vgn outp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcin9 vgn outp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcin10 vgn outp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcin11 vgn outp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcin12 vgn outp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcin13 vgn outp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcin14 vgn outp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcin15 vgn outp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcin16 vgn outp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39

* COMPARATOR, PRECHARGED
xcompare outp outn vss q qb vdd vss comparator

* WIRING
cwoutp outp vss 30f
cwoutn outn vss 30f
cwvgp vgp vss 8f
cwvgn vgn vss 8f
.ends net2_p1

* THE CELL IN P2, OPERATING POINT
rrefp_op refp_source vrefp_op 50
rrefn_op refn_source vrefn_op 50
rcm_op cm_source vcm_op 50
iref_op bias_supply ibias_op 10u
xbias_op ibias_op 0 vbp_op vbpc_op vbnc_op vbn_op vcmi_op vdd 0 bias
vsupply_op vdd vdd_op 0
xdut vgp_op vgn_op outp_op outn_op vcm_op vcmi_op vrefp_op vrefn_op 0 vdd_op vdd_op 0 0 vbp_op vbpc_op vbnc_op vbn_op vdd_op 0 ota2
xnet_op vgp_op vgn_op outp_op outn_op vrefp_op vrefn_op vcmi_op vdd 0 net2_p2
lvgp_op vgp_op vcmi_op 1G
lvgn_op vgn_op vcmi_op 1G
bhold_op hold_op 0 v=0.5*(v(outp_op)+v(outn_op))-v(vcm_op)+v(vbp_op)
lhold_op xdut.ctl hold_op 1G

* P2, VOLTAGE INJECTION
rrefp_v2 refp_source vrefp_v2 50
rrefn_v2 refn_source vrefn_v2 50
rcm_v2 cm_source vcm_v2 50
iref_v2 bias_supply ibias_v2 10u
xbias_v2 ibias_v2 0 vbp_v2 vbpc_v2 vbnc_v2 vbn_v2 vcmi_v2 vdd 0 bias
xamp_v2 gp_v2 gn_v2 outp_v2 outn_v2 ctlb_v2 vcm_v2 vcmi_v2 0 vdd 0 vdd vbp_v2 vbpc_v2 vbnc_v2 vbn_v2 vdd 0 ota2_amp
xcmfb_v2 outp_v2 outn_v2 ctla_v2 vcm_v2 vrefp_v2 vrefn_v2 0 vdd vdd 0 0 vbp_v2 vdd 0 ota2_cmfb
xnet_v2 vgp_v2 vgn_v2 outp_v2 outn_v2 vrefp_v2 vrefn_v2 vcmi_v2 vdd 0 net2_p2
vinjp_v2 gp_v2 vgp_v2 dc 0 ac 0.5
vinjn_v2 gn_v2 vgn_v2 dc 0 ac 0.5 180
vinjc_v2 ctlb_v2 ctla_v2 dc 0 ac 0
lvgp_v2 vgp_v2 vcmi_v2 1G
lvgn_v2 vgn_v2 vcmi_v2 1G
bhold_v2 hold_v2 0 v=0.5*(v(outp_v2)+v(outn_v2))-v(vcm_v2)+v(vbp_v2)
lhold_v2 ctla_v2 hold_v2 1G

* P2, CURRENT INJECTION
rrefp_i2 refp_source vrefp_i2 50
rrefn_i2 refn_source vrefn_i2 50
rcm_i2 cm_source vcm_i2 50
iref_i2 bias_supply ibias_i2 10u
xbias_i2 ibias_i2 0 vbp_i2 vbpc_i2 vbnc_i2 vbn_i2 vcmi_i2 vdd 0 bias
xamp_i2 gp_i2 gn_i2 outp_i2 outn_i2 ctlb_i2 vcm_i2 vcmi_i2 0 vdd 0 vdd vbp_i2 vbpc_i2 vbnc_i2 vbn_i2 vdd 0 ota2_amp
xcmfb_i2 outp_i2 outn_i2 ctla_i2 vcm_i2 vrefp_i2 vrefn_i2 0 vdd vdd 0 0 vbp_i2 vdd 0 ota2_cmfb
xnet_i2 vgp_i2 vgn_i2 outp_i2 outn_i2 vrefp_i2 vrefn_i2 vcmi_i2 vdd 0 net2_p2
vdrvp_i2 xp_i2 vgp_i2 0
vloadp_i2 xp_i2 gp_i2 0
vdrvn_i2 xn_i2 vgn_i2 0
vloadn_i2 xn_i2 gn_i2 0
vdrvc_i2 xc_i2 ctla_i2 0
vloadc_i2 xc_i2 ctlb_i2 0
iinjp_i2 0 xp_i2 dc 0 ac 0.5
iinjn_i2 0 xn_i2 dc 0 ac 0.5 180
iinjc_i2 0 xc_i2 dc 0 ac 0
lvgp_i2 vgp_i2 vcmi_i2 1G
lvgn_i2 vgn_i2 vcmi_i2 1G
bhold_i2 hold_i2 0 v=0.5*(v(outp_i2)+v(outn_i2))-v(vcm_i2)+v(vbp_i2)
lhold_i2 ctla_i2 hold_i2 1G

* P1, VOLTAGE INJECTION
rrefp_v1 refp_source vrefp_v1 50
rrefn_v1 refn_source vrefn_v1 50
rcm_v1 cm_source vcm_v1 50
iref_v1 bias_supply ibias_v1 10u
xbias_v1 ibias_v1 0 vbp_v1 vbpc_v1 vbnc_v1 vbn_v1 vcmi_v1 vdd 0 bias
xamp_v1 gp_v1 gn_v1 outp_v1 outn_v1 ctlb_v1 vcm_v1 vcmi_v1 0 vdd 0 vdd vbp_v1 vbpc_v1 vbnc_v1 vbn_v1 vdd 0 ota2_amp
xcmfb_v1 outp_v1 outn_v1 ctla_v1 vcm_v1 vrefp_v1 vrefn_v1 vdd 0 0 vdd 0 vbp_v1 vdd 0 ota2_cmfb
xnet_v1 vgp_v1 vgn_v1 outp_v1 outn_v1 vrefp_v1 vrefn_v1 vcmi_v1 vdd 0 net2_p1
vinjp_v1 gp_v1 vgp_v1 dc 0 ac 0.5
vinjn_v1 gn_v1 vgn_v1 dc 0 ac 0.5 180
vinjc_v1 ctlb_v1 ctla_v1 dc 0 ac 0
lvgp_v1 vgp_v1 vcmi_v1 1G
lvgn_v1 vgn_v1 vcmi_v1 1G
bhold_v1 hold_v1 0 v=0.5*(v(outp_v1)+v(outn_v1))-v(vcm_v1)+v(vbp_v1)
lhold_v1 ctla_v1 hold_v1 1G
lboost_shareoutpa_v1 xcmfb_v1.xshareoutpa.top boost 1G
lboost_shareoutpb_v1 xcmfb_v1.xshareoutpb.top boost 1G
lboost_shareoutna_v1 xcmfb_v1.xshareoutna.top boost 1G
lboost_shareoutnb_v1 xcmfb_v1.xshareoutnb.top boost 1G

* P1, CURRENT INJECTION
rrefp_i1 refp_source vrefp_i1 50
rrefn_i1 refn_source vrefn_i1 50
rcm_i1 cm_source vcm_i1 50
iref_i1 bias_supply ibias_i1 10u
xbias_i1 ibias_i1 0 vbp_i1 vbpc_i1 vbnc_i1 vbn_i1 vcmi_i1 vdd 0 bias
xamp_i1 gp_i1 gn_i1 outp_i1 outn_i1 ctlb_i1 vcm_i1 vcmi_i1 0 vdd 0 vdd vbp_i1 vbpc_i1 vbnc_i1 vbn_i1 vdd 0 ota2_amp
xcmfb_i1 outp_i1 outn_i1 ctla_i1 vcm_i1 vrefp_i1 vrefn_i1 vdd 0 0 vdd 0 vbp_i1 vdd 0 ota2_cmfb
xnet_i1 vgp_i1 vgn_i1 outp_i1 outn_i1 vrefp_i1 vrefn_i1 vcmi_i1 vdd 0 net2_p1
vdrvp_i1 xp_i1 vgp_i1 0
vloadp_i1 xp_i1 gp_i1 0
vdrvn_i1 xn_i1 vgn_i1 0
vloadn_i1 xn_i1 gn_i1 0
vdrvc_i1 xc_i1 ctla_i1 0
vloadc_i1 xc_i1 ctlb_i1 0
iinjp_i1 0 xp_i1 dc 0 ac 0.5
iinjn_i1 0 xn_i1 dc 0 ac 0.5 180
iinjc_i1 0 xc_i1 dc 0 ac 0
lvgp_i1 vgp_i1 vcmi_i1 1G
lvgn_i1 vgn_i1 vcmi_i1 1G
bhold_i1 hold_i1 0 v=0.5*(v(outp_i1)+v(outn_i1))-v(vcm_i1)+v(vbp_i1)
lhold_i1 ctla_i1 hold_i1 1G
lboost_shareoutpa_i1 xcmfb_i1.xshareoutpa.top boost 1G
lboost_shareoutpb_i1 xcmfb_i1.xshareoutpb.top boost 1G
lboost_shareoutna_i1 xcmfb_i1.xshareoutna.top boost 1G
lboost_shareoutnb_i1 xcmfb_i1.xshareoutnb.top boost 1G

* Five setups in one matrix need more Newton steps than the default to find the operating point.
.option itl1=500

.control
set num_threads=1
op
let cm_out_v = 0.5*(v(outp_op)+v(outn_op))
echo cm_out_v = $&cm_out_v
let ota_ua = i(vsupply_op)*1e6
echo supply current of the cell $&ota_ua uA

* DIFFERENTIAL LOOP
* Middlebrook: Tv from the voltage-injection setups, Ti from the current-injection ones,
* T = (Tv*Ti - 1)/(Tv + Ti + 2), exact on both sides of a break between two capacitive nodes.
ac dec 40 100 1G
let a2 = (v(outp_v2)-v(outn_v2))/(v(gp_v2)-v(gn_v2))
let tv2 = -(v(vgp_v2)-v(vgn_v2))/(v(gp_v2)-v(gn_v2))
let ti2 = (i(vdrvp_i2)-i(vdrvn_i2))/(i(vloadp_i2)-i(vloadn_i2))
let t2 = (tv2*ti2-1)/(tv2+ti2+2)
let tdb2 = db(t2)
let tph2 = 180/pi*cph(t2)
let adb2 = db(a2)
meas ac dm_loop2 when tdb2=0 fall=1
meas ac dm_phase2 find tph2 at=dm_loop2
meas ac dm_gain2 find adb2 at=100
meas ac dm_unity2 when adb2=0 fall=1
let a1 = (v(outp_v1)-v(outn_v1))/(v(gp_v1)-v(gn_v1))
let tv1 = -(v(vgp_v1)-v(vgn_v1))/(v(gp_v1)-v(gn_v1))
let ti1 = (i(vdrvp_i1)-i(vdrvn_i1))/(i(vloadp_i1)-i(vloadn_i1))
let t1 = (tv1*ti1-1)/(tv1+ti1+2)
let tdb1 = db(t1)
let tph1 = 180/pi*cph(t1)
let adb1 = db(a1)
meas ac dm_loop1 when tdb1=0 fall=1
meas ac dm_phase1 find tph1 at=dm_loop1
meas ac dm_gain1 find adb1 at=100
meas ac dm_unity1 when adb1=0 fall=1
let pm1 = 180+dm_phase1
let pm2 = 180+dm_phase2
let pm_deg = min(pm1, pm2)
let gain_db = min(dm_gain1, dm_gain2)
let ugf_mhz = dm_unity2/1e6
let loop2_mhz = dm_loop2/1e6
let loop1_mhz = dm_loop1/1e6
echo p2 differential margin $&pm2 deg at $&loop2_mhz MHz, p1 $&pm1 deg at $&loop1_mhz MHz
echo gain_db = $&gain_db
echo pm_deg = $&pm_deg
echo ugf_mhz = $&ugf_mhz

* COMMON-MODE LOOP
alter vinjp_v2 acmag=0
alter vinjn_v2 acmag=0
alter vinjc_v2 acmag=1
alter vinjp_v1 acmag=0
alter vinjn_v1 acmag=0
alter vinjc_v1 acmag=1
alter iinjp_i2 acmag=0
alter iinjn_i2 acmag=0
alter iinjc_i2 acmag=1
alter iinjp_i1 acmag=0
alter iinjn_i1 acmag=0
alter iinjc_i1 acmag=1
ac dec 40 100 1G
let tv2 = -v(ctla_v2)/v(ctlb_v2)
let ti2 = i(vdrvc_i2)/i(vloadc_i2)
let t2 = (tv2*ti2-1)/(tv2+ti2+2)
let tdb2 = db(t2)
let tph2 = 180/pi*cph(t2)
meas ac cm_loop2 when tdb2=0 fall=1
meas ac cm_phase2 find tph2 at=cm_loop2
let tv1 = -v(ctla_v1)/v(ctlb_v1)
let ti1 = i(vdrvc_i1)/i(vloadc_i1)
let t1 = (tv1*ti1-1)/(tv1+ti1+2)
let tdb1 = db(t1)
let tph1 = 180/pi*cph(t1)
meas ac cm_loop1 when tdb1=0 fall=1
meas ac cm_phase1 find tph1 at=cm_loop1
let cm1 = 180+cm_phase1
let cm2 = 180+cm_phase2
let cm_pm_deg = min(cm1, cm2)
let loop2_mhz = cm_loop2/1e6
let loop1_mhz = cm_loop1/1e6
echo p2 common-mode margin $&cm2 deg at $&loop2_mhz MHz, p1 $&cm1 deg at $&loop1_mhz MHz
echo cm_pm_deg = $&cm_pm_deg
.endc
.end
