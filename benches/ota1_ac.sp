ota1 loop gains in p1 and p2, switches frozen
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
.subckt net1_p2 vgp vgn outp outn vrefp vrefn vcmi vdd vss

* CS1 ON THE VIRTUAL GROUND, DAC AT +1
xvirtualp topp vdd vgp vss sky130_fd_pr__nfet_01v8 W=5.5 L=0.15 ad=1.59 as=1.59 pd=11.6 ps=11.6
xsamplep topp vss vcmi vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcsp1 topp platep sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcsp2 topp platep sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcsp3 topp platep sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcsp4 topp platep sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xrefpp platep vss vrefp vdd sky130_fd_pr__pfet_01v8 W=11 L=0.15 ad=3.19 as=3.19 pd=22.6 ps=22.6
xrefnp platep vss vrefn vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinputp vcm_in platep vss vdd vdd vss bootstrap wsw=6
xvirtualn topn vdd vgn vss sky130_fd_pr__nfet_01v8 W=5.5 L=0.15 ad=1.59 as=1.59 pd=11.6 ps=11.6
xsamplen topn vss vcmi vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcsn1 topn platen sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcsn2 topn platen sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcsn3 topn platen sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcsn4 topn platen sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xrefpn platen vdd vrefp vdd sky130_fd_pr__pfet_01v8 W=11 L=0.15 ad=3.19 as=3.19 pd=22.6 ps=22.6
xrefnn platen vdd vrefn vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinputn vcm_in platen vss vdd vdd vss bootstrap wsw=6

* CI1
xcip1 vgp outn sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcip2 vgp outn sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcip3 vgp outn sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcip4 vgp outn sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcip5 vgp outn sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcip6 vgp outn sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcip7 vgp outn sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcip8 vgp outn sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcip9 vgp outn sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcip10 vgp outn sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcip11 vgp outn sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcip12 vgp outn sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcip13 vgp outn sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcip14 vgp outn sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcip15 vgp outn sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcip16 vgp outn sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcin1 vgn outp sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcin2 vgn outp sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcin3 vgn outp sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcin4 vgn outp sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcin5 vgn outp sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcin6 vgn outp sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcin7 vgn outp sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcin8 vgn outp sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcin9 vgn outp sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcin10 vgn outp sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcin11 vgn outp sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcin12 vgn outp sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcin13 vgn outp sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcin14 vgn outp sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcin15 vgn outp sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcin16 vgn outp sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4

* STAGE-2 SAMPLING SWITCHES, OPEN
xsample2ap outp s2ap vss vdd vdd vss bootstrap wsw=2
xsample2bp outp s2bp vss vdd vdd vss bootstrap wsw=2
xreturn2ap s2ap vss vrefp vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreturn2bp s2bp vdd vrefn vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsample2an outn s2an vss vdd vdd vss bootstrap wsw=2
xsample2bn outn s2bn vss vdd vdd vss bootstrap wsw=2
xreturn2an s2an vss vrefp vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreturn2bn s2bn vdd vrefn vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COMPARATOR, PRECHARGED
xcompare outp outn vss q qb vdd vss comparator

* WIRING
cwoutp outp vss 140f $ bottom plate of Ci1 and the route to stage 2
cwoutn outn vss 140f
cwvgp vgp vss 15f
cwvgn vgn vss 15f
cwplatep platep vss 40f
cwplaten platen vss 40f
cwtopp topp vss 10f
cwtopn topn vss 10f
vvcmin vcm_in vss 0.9
.ends net1_p2

.subckt net1_p1 vgp vgn outp outn vrefp vrefn vcmi vdd vss

* CS1 SAMPLING, BEHIND THE OPEN VIRTUAL-GROUND SWITCH
xvirtualp topp vss vgp vss sky130_fd_pr__nfet_01v8 W=5.5 L=0.15 ad=1.59 as=1.59 pd=11.6 ps=11.6
xsamplep topp vdd vcmi vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvirtualn topn vss vgn vss sky130_fd_pr__nfet_01v8 W=5.5 L=0.15 ad=1.59 as=1.59 pd=11.6 ps=11.6
xsamplen topn vdd vcmi vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CI1
xcip1 vgp outn sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcip2 vgp outn sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcip3 vgp outn sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcip4 vgp outn sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcip5 vgp outn sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcip6 vgp outn sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcip7 vgp outn sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcip8 vgp outn sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcip9 vgp outn sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcip10 vgp outn sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcip11 vgp outn sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcip12 vgp outn sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcip13 vgp outn sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcip14 vgp outn sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcip15 vgp outn sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcip16 vgp outn sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcin1 vgn outp sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcin2 vgn outp sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcin3 vgn outp sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcin4 vgn outp sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcin5 vgn outp sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcin6 vgn outp sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcin7 vgn outp sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcin8 vgn outp sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcin9 vgn outp sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcin10 vgn outp sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcin11 vgn outp sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcin12 vgn outp sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcin13 vgn outp sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcin14 vgn outp sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcin15 vgn outp sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4
xcin16 vgn outp sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4

* STAGE-2 SAMPLING CS2, 8 UNITS A SIDE
xsample2ap outp s2ap vdd vss vdd vss bootstrap wsw=2
xcs2ap1 t2p s2ap sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcs2ap2 t2p s2ap sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcs2ap3 t2p s2ap sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcs2ap4 t2p s2ap sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xsample2bp outp s2bp vdd vss vdd vss bootstrap wsw=2
xcs2bp1 t2p s2bp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcs2bp2 t2p s2bp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcs2bp3 t2p s2bp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcs2bp4 t2p s2bp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xtop2p t2p vdd vcmi vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsample2an outn s2an vdd vss vdd vss bootstrap wsw=2
xcs2an1 t2n s2an sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcs2an2 t2n s2an sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcs2an3 t2n s2an sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcs2an4 t2n s2an sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xsample2bn outn s2bn vdd vss vdd vss bootstrap wsw=2
xcs2bn1 t2n s2bn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcs2bn2 t2n s2bn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcs2bn3 t2n s2bn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xcs2bn4 t2n s2bn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xtop2n t2n vdd vcmi vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COMPARATOR, PRECHARGED
xcompare outp outn vss q qb vdd vss comparator

* WIRING
cwoutp outp vss 140f
cwoutn outn vss 140f
cwvgp vgp vss 15f
cwvgn vgn vss 15f
cws2ap s2ap vss 8f
cws2bp s2bp vss 8f
cws2an s2an vss 8f
cws2bn s2bn vss 8f
cwt2p t2p vss 8f
cwt2n t2n vss 8f
.ends net1_p1

* THE CELL IN P2, OPERATING POINT
rrefp_op refp_source vrefp_op 50
rrefn_op refn_source vrefn_op 50
rcm_op cm_source vcm_op 50
iref_op bias_supply ibias_op 10u
xbias_op ibias_op 0 vbp_op vbpc_op vbnc_op vbn_op vcmi_op vdd 0 bias
vsupply_op vdd vdd_op 0
xdut vgp_op vgn_op outp_op outn_op vcm_op vcmi_op vrefp_op vrefn_op 0 vdd_op vdd_op 0 0 vbp_op vbpc_op vbnc_op vbn_op vdd_op 0 ota1
xnet_op vgp_op vgn_op outp_op outn_op vrefp_op vrefn_op vcmi_op vdd 0 net1_p2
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
xamp_v2 gp_v2 gn_v2 outp_v2 outn_v2 ctlb_v2 vcm_v2 vcmi_v2 0 vdd 0 vdd vbp_v2 vbpc_v2 vbnc_v2 vbn_v2 vdd 0 ota1_amp
xcmfb_v2 outp_v2 outn_v2 ctla_v2 vcm_v2 vrefp_v2 vrefn_v2 0 vdd vdd 0 0 vbp_v2 vdd 0 ota1_cmfb
xnet_v2 vgp_v2 vgn_v2 outp_v2 outn_v2 vrefp_v2 vrefn_v2 vcmi_v2 vdd 0 net1_p2
cwrefr_v2 xcmfb_v2.refr 0 25f
cwrpa_v2 xcmfb_v2.rpa 0 18f
cwrpb_v2 xcmfb_v2.rpb 0 22f
cwrna_v2 xcmfb_v2.rna 0 19f
cwrnb_v2 xcmfb_v2.rnb 0 22f
cwctl_v2 ctla_v2 0 54f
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
xamp_i2 gp_i2 gn_i2 outp_i2 outn_i2 ctlb_i2 vcm_i2 vcmi_i2 0 vdd 0 vdd vbp_i2 vbpc_i2 vbnc_i2 vbn_i2 vdd 0 ota1_amp
xcmfb_i2 outp_i2 outn_i2 ctla_i2 vcm_i2 vrefp_i2 vrefn_i2 0 vdd vdd 0 0 vbp_i2 vdd 0 ota1_cmfb
xnet_i2 vgp_i2 vgn_i2 outp_i2 outn_i2 vrefp_i2 vrefn_i2 vcmi_i2 vdd 0 net1_p2
cwrefr_i2 xcmfb_i2.refr 0 25f
cwrpa_i2 xcmfb_i2.rpa 0 18f
cwrpb_i2 xcmfb_i2.rpb 0 22f
cwrna_i2 xcmfb_i2.rna 0 19f
cwrnb_i2 xcmfb_i2.rnb 0 22f
cwctl_i2 ctla_i2 0 54f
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
xamp_v1 gp_v1 gn_v1 outp_v1 outn_v1 ctlb_v1 vcm_v1 vcmi_v1 0 vdd 0 vdd vbp_v1 vbpc_v1 vbnc_v1 vbn_v1 vdd 0 ota1_amp
xcmfb_v1 outp_v1 outn_v1 ctla_v1 vcm_v1 vrefp_v1 vrefn_v1 vdd 0 0 vdd 0 vbp_v1 vdd 0 ota1_cmfb
xnet_v1 vgp_v1 vgn_v1 outp_v1 outn_v1 vrefp_v1 vrefn_v1 vcmi_v1 vdd 0 net1_p1
cwrefr_v1 xcmfb_v1.refr 0 25f
cwrpa_v1 xcmfb_v1.rpa 0 18f
cwrpb_v1 xcmfb_v1.rpb 0 22f
cwrna_v1 xcmfb_v1.rna 0 19f
cwrnb_v1 xcmfb_v1.rnb 0 22f
cwctl_v1 ctla_v1 0 54f
vinjp_v1 gp_v1 vgp_v1 dc 0 ac 0.5
vinjn_v1 gn_v1 vgn_v1 dc 0 ac 0.5 180
vinjc_v1 ctlb_v1 ctla_v1 dc 0 ac 0
lvgp_v1 vgp_v1 vcmi_v1 1G
lvgn_v1 vgn_v1 vcmi_v1 1G
bhold_v1 hold_v1 0 v=0.5*(v(outp_v1)+v(outn_v1))-v(vcm_v1)+v(vbp_v1)
lhold_v1 ctla_v1 hold_v1 1G
lboost_shareoutpa_v1 xcmfb_v1.sharepa_top boost 1G
lboost_shareoutpb_v1 xcmfb_v1.sharepb_top boost 1G
lboost_shareoutna_v1 xcmfb_v1.sharena_top boost 1G
lboost_shareoutnb_v1 xcmfb_v1.sharenb_top boost 1G
lboost_sample2ap_v1 xnet_v1.xsample2ap.top boost 1G
lboost_sample2bp_v1 xnet_v1.xsample2bp.top boost 1G
lboost_sample2an_v1 xnet_v1.xsample2an.top boost 1G
lboost_sample2bn_v1 xnet_v1.xsample2bn.top boost 1G

* P1, CURRENT INJECTION
rrefp_i1 refp_source vrefp_i1 50
rrefn_i1 refn_source vrefn_i1 50
rcm_i1 cm_source vcm_i1 50
iref_i1 bias_supply ibias_i1 10u
xbias_i1 ibias_i1 0 vbp_i1 vbpc_i1 vbnc_i1 vbn_i1 vcmi_i1 vdd 0 bias
xamp_i1 gp_i1 gn_i1 outp_i1 outn_i1 ctlb_i1 vcm_i1 vcmi_i1 0 vdd 0 vdd vbp_i1 vbpc_i1 vbnc_i1 vbn_i1 vdd 0 ota1_amp
xcmfb_i1 outp_i1 outn_i1 ctla_i1 vcm_i1 vrefp_i1 vrefn_i1 vdd 0 0 vdd 0 vbp_i1 vdd 0 ota1_cmfb
xnet_i1 vgp_i1 vgn_i1 outp_i1 outn_i1 vrefp_i1 vrefn_i1 vcmi_i1 vdd 0 net1_p1
cwrefr_i1 xcmfb_i1.refr 0 25f
cwrpa_i1 xcmfb_i1.rpa 0 18f
cwrpb_i1 xcmfb_i1.rpb 0 22f
cwrna_i1 xcmfb_i1.rna 0 19f
cwrnb_i1 xcmfb_i1.rnb 0 22f
cwctl_i1 ctla_i1 0 54f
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
lboost_shareoutpa_i1 xcmfb_i1.sharepa_top boost 1G
lboost_shareoutpb_i1 xcmfb_i1.sharepb_top boost 1G
lboost_shareoutna_i1 xcmfb_i1.sharena_top boost 1G
lboost_shareoutnb_i1 xcmfb_i1.sharenb_top boost 1G
lboost_sample2ap_i1 xnet_i1.xsample2ap.top boost 1G
lboost_sample2bp_i1 xnet_i1.xsample2bp.top boost 1G
lboost_sample2an_i1 xnet_i1.xsample2an.top boost 1G
lboost_sample2bn_i1 xnet_i1.xsample2bn.top boost 1G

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
