model_ota: OTA1 and OTA2 loop gains in p2 and OTA1 noise, switches frozen, for the behavioural model
* Written by benches/ota_ac_gen.py; change the generator, not this deck.

* SUPPLY, REFERENCES AND BIAS SUPPLY
vdd vdd 0 {vdd}
vrefp_source refp_source 0 1.4
vrefn_source refn_source 0 0.4
vcm_source cm_source 0 0.9
vbias_supply bias_supply 0 1.8

* Each OTA is a whole cell in p2 with its own bias network and 50 ohm feeds, as in the loop-gain decks.
* Both injections sit at one break of one instance, so that a mismatch sample measures a single OTA.
* The virtual grounds are held at vcmi less half the differential output, as in the offset deck, and not
* at vcmi. A mismatch offset then leaves the output near its common mode. Held at vcmi, OTA2 went to a
* rail and lost 40 dB of gain. Against the Ci feedback this hold cancels at 3 Hz, below the sweeps.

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

* OTA1
rrefp_ota1 refp_source vrefp_ota1 50
rrefn_ota1 refn_source vrefn_ota1 50
rcm_ota1 cm_source vcm_ota1 50
iref_ota1 bias_supply ibias_ota1 10u
xbias_ota1 ibias_ota1 0 vbp_ota1 vbpc_ota1 vbnc_ota1 vbn_ota1 vcmi_ota1 vdd 0 bias
xota1 gp_ota1 gn_ota1 outp_ota1 outn_ota1 vcm_ota1 vcmi_ota1 vrefp_ota1 vrefn_ota1 0 vdd vdd 0 0 vbp_ota1 vbpc_ota1 vbnc_ota1 vbn_ota1 vdd 0 ota1
xnet_ota1 vgp_ota1 vgn_ota1 outp_ota1 outn_ota1 vrefp_ota1 vrefn_ota1 vcmi_ota1 vdd 0 net1_p2

* OTA1 LOOP BREAK
vdrvp_ota1 xp_ota1 vgp_ota1 0
vinjp_ota1 yp_ota1 xp_ota1 dc 0 ac 0.5
vloadp_ota1 yp_ota1 gp_ota1 0
vdrvn_ota1 xn_ota1 vgn_ota1 0
vinjn_ota1 yn_ota1 xn_ota1 dc 0 ac 0.5 180
vloadn_ota1 yn_ota1 gn_ota1 0
iinjp_ota1 0 xp_ota1 dc 0 ac 0
iinjn_ota1 0 xn_ota1 dc 0 ac 0 180

* OTA1 HELD LEVELS
bheldp_ota1 heldp_ota1 0 v=v(vcmi_ota1)-0.5*(v(outp_ota1)-v(outn_ota1))
bheldn_ota1 heldn_ota1 0 v=v(vcmi_ota1)+0.5*(v(outp_ota1)-v(outn_ota1))
lvgp_ota1 vgp_ota1 heldp_ota1 1G
lvgn_ota1 vgn_ota1 heldn_ota1 1G
bhold_ota1 hold_ota1 0 v=0.5*(v(outp_ota1)+v(outn_ota1))-v(vcm_ota1)+v(vbp_ota1)
lhold_ota1 xota1.ctl hold_ota1 1G

* OTA2
rrefp_ota2 refp_source vrefp_ota2 50
rrefn_ota2 refn_source vrefn_ota2 50
rcm_ota2 cm_source vcm_ota2 50
iref_ota2 bias_supply ibias_ota2 10u
xbias_ota2 ibias_ota2 0 vbp_ota2 vbpc_ota2 vbnc_ota2 vbn_ota2 vcmi_ota2 vdd 0 bias
xota2 gp_ota2 gn_ota2 outp_ota2 outn_ota2 vcm_ota2 vcmi_ota2 vrefp_ota2 vrefn_ota2 0 vdd vdd 0 0 vbp_ota2 vbpc_ota2 vbnc_ota2 vbn_ota2 vdd 0 ota2
xnet_ota2 vgp_ota2 vgn_ota2 outp_ota2 outn_ota2 vrefp_ota2 vrefn_ota2 vcmi_ota2 vdd 0 net2_p2

* OTA2 LOOP BREAK
vdrvp_ota2 xp_ota2 vgp_ota2 0
vinjp_ota2 yp_ota2 xp_ota2 dc 0 ac 0.5
vloadp_ota2 yp_ota2 gp_ota2 0
vdrvn_ota2 xn_ota2 vgn_ota2 0
vinjn_ota2 yn_ota2 xn_ota2 dc 0 ac 0.5 180
vloadn_ota2 yn_ota2 gn_ota2 0
iinjp_ota2 0 xp_ota2 dc 0 ac 0
iinjn_ota2 0 xn_ota2 dc 0 ac 0 180

* OTA2 HELD LEVELS
bheldp_ota2 heldp_ota2 0 v=v(vcmi_ota2)-0.5*(v(outp_ota2)-v(outn_ota2))
bheldn_ota2 heldn_ota2 0 v=v(vcmi_ota2)+0.5*(v(outp_ota2)-v(outn_ota2))
lvgp_ota2 vgp_ota2 heldp_ota2 1G
lvgn_ota2 vgn_ota2 heldn_ota2 1G
bhold_ota2 hold_ota2 0 v=0.5*(v(outp_ota2)+v(outn_ota2))-v(vcm_ota2)+v(vbp_ota2)
lhold_ota2 xota2.ctl hold_ota2 1G

.option itl1=500

.control
set num_threads=1

* DIFFERENTIAL LOOP
* Middlebrook: Tv and the gain from the voltage-injection sweep, Ti from the current-injection one.
ac dec 40 100 1G
set voltage_plot = $curplot
let gain_ota1 = db((v(outp_ota1)-v(outn_ota1))/(v(gp_ota1)-v(gn_ota1)))
let tv_ota1 = -(v(vgp_ota1)-v(vgn_ota1))/(v(gp_ota1)-v(gn_ota1))
let tv_db_ota1 = db(tv_ota1)
let tv_phase_ota1 = 180/pi*cph(tv_ota1)
meas ac gain_at_100_ota1 find gain_ota1 at=100
meas ac tv_crossover_ota1 when tv_db_ota1=0 fall=1
meas ac tv_crossover_phase_ota1 find tv_phase_ota1 at=tv_crossover_ota1
let gain_ota2 = db((v(outp_ota2)-v(outn_ota2))/(v(gp_ota2)-v(gn_ota2)))
let tv_ota2 = -(v(vgp_ota2)-v(vgn_ota2))/(v(gp_ota2)-v(gn_ota2))
let tv_db_ota2 = db(tv_ota2)
let tv_phase_ota2 = 180/pi*cph(tv_ota2)
meas ac gain_at_100_ota2 find gain_ota2 at=100
meas ac tv_crossover_ota2 when tv_db_ota2=0 fall=1
meas ac tv_crossover_phase_ota2 find tv_phase_ota2 at=tv_crossover_ota2
alter vinjp_ota1 acmag=0
alter vinjn_ota1 acmag=0
alter iinjp_ota1 acmag=0.5
alter iinjn_ota1 acmag=0.5
alter vinjp_ota2 acmag=0
alter vinjn_ota2 acmag=0
alter iinjp_ota2 acmag=0.5
alter iinjn_ota2 acmag=0.5
ac dec 40 100 1G
let ti_ota1 = (i(vdrvp_ota1)-i(vdrvn_ota1))/(i(vloadp_ota1)-i(vloadn_ota1))
let tv_ota1 = {$voltage_plot}.tv_ota1
let loop_ota1 = (tv_ota1*ti_ota1-1)/(tv_ota1+ti_ota1+2)
let loop_db_ota1 = db(loop_ota1)
let loop_phase_ota1 = 180/pi*cph(loop_ota1)
meas ac crossover_ota1 when loop_db_ota1=0 fall=1
meas ac crossover_phase_ota1 find loop_phase_ota1 at=crossover_ota1
let ota1_gain_db = {$voltage_plot}.gain_at_100_ota1
let ota1_loop_mhz = crossover_ota1/1e6
let ota1_pm_deg = 180+crossover_phase_ota1
let tv_mhz = {$voltage_plot}.tv_crossover_ota1/1e6
let tv_pm = 180+{$voltage_plot}.tv_crossover_phase_ota1
echo voltage injection alone gives ota1 $&tv_mhz MHz and $&tv_pm deg
echo ota1_gain_db = $&ota1_gain_db
echo ota1_loop_mhz = $&ota1_loop_mhz
echo ota1_pm_deg = $&ota1_pm_deg
let ti_ota2 = (i(vdrvp_ota2)-i(vdrvn_ota2))/(i(vloadp_ota2)-i(vloadn_ota2))
let tv_ota2 = {$voltage_plot}.tv_ota2
let loop_ota2 = (tv_ota2*ti_ota2-1)/(tv_ota2+ti_ota2+2)
let loop_db_ota2 = db(loop_ota2)
let loop_phase_ota2 = 180/pi*cph(loop_ota2)
meas ac crossover_ota2 when loop_db_ota2=0 fall=1
meas ac crossover_phase_ota2 find loop_phase_ota2 at=crossover_ota2
let ota2_gain_db = {$voltage_plot}.gain_at_100_ota2
let ota2_loop_mhz = crossover_ota2/1e6
let ota2_pm_deg = 180+crossover_phase_ota2
let tv_mhz = {$voltage_plot}.tv_crossover_ota2/1e6
let tv_pm = 180+{$voltage_plot}.tv_crossover_phase_ota2
echo voltage injection alone gives ota2 $&tv_mhz MHz and $&tv_pm deg
echo ota2_gain_db = $&ota2_gain_db
echo ota2_loop_mhz = $&ota2_loop_mhz
echo ota2_pm_deg = $&ota2_pm_deg

* OTA1 NOISE
* The input source sits in series with the OTA input inside the p2 loop, so inoise is the noise of the
* OTA and its bias network referred to its own input. S(f) = W + K/f is fitted at 1 kHz, inside the
* 10 kHz band where the flicker matters, and at 1 MHz, where the flicker has fallen away and the loop
* gain is still above 30 dB.
noise v(outp_ota1, outn_ota1) vinjp_ota1 dec 10 10 1G
set total_plot = $curplot
setplot previous
let low_point = abs(frequency/1e3 - 1) lt 1e-6
let high_point = abs(frequency/1e6 - 1) lt 1e-6
let check_point = abs(frequency/1e4 - 1) lt 1e-6
let low_density = mean(low_point*inoise_spectrum^2)/mean(low_point)
let high_density = mean(high_point*inoise_spectrum^2)/mean(high_point)
let check_nv = sqrt(mean(check_point*inoise_spectrum^2)/mean(check_point))*1e9
let flicker = (low_density - high_density)/(1/1e3 - 1/1e6)
let white = high_density - flicker/1e6
let fitted_nv = sqrt(white + flicker/1e4)*1e9
echo input-referred $&check_nv nV/sqrt(Hz) at 10 kHz against $&fitted_nv from the fit
* A device with negative thermal noise leaves the figures undefined, so the run fails on the echo.
let output_total = {$total_plot}.onoise_total
if white gt 0 and output_total gt 0
  let ota1_white_nv = sqrt(white)*1e9
  let ota1_flicker_k = flicker
  let ota1_corner_khz = flicker/white/1e3
  let ota1_output_uv = output_total*1e6
end
echo ota1_white_nv = $&ota1_white_nv
echo ota1_flicker_k = $&ota1_flicker_k
echo ota1_corner_khz = $&ota1_corner_khz
echo ota1_output_uv = $&ota1_output_uv
.endc
.end
