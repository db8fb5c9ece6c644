.subckt ota2_amp inp inn outp outn ctl vcm vcmi rst rstb clear clearb vbp vbpc vbnc vbn vdd vss

* INPUT PAIR
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7 $ 20 uA, 10 um fingers as in the bias mirror
xinp foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2 $ small, so its gate adds little to the 0.4 pF of Ci2
xinn foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2 $ matches xinp

* FOLDING SINKS
xsinkp foldp vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=20 L=2 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7 $ 20 uA, 5 um fingers as in the vbn replica
xsinkn foldn vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=20 L=2 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7 $ matches xsinkp

* CASCODES
xcasnp outp vbnc foldp vss sky130_fd_pr__nfet_01v8 W=12 L=1 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2 $ 10 uA, long for output resistance
xcasnn outn vbnc foldn vss sky130_fd_pr__nfet_01v8 W=12 L=1 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2 $ matches xcasnp
xcaspp outp vbpc topp vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9 $ 10 uA, density of the OTA1 cascode for the same headroom
xcaspn outn vbpc topn vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9 $ matches xcaspp

* TOP SOURCES
* The CMFB acts here rather than on the sinks, because ctl then rests near vbp, low enough for a plain NMOS
* switch at ss_cold, which the level of vbn is not.
xtopp topp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 5 uA
xtopn topn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ matches xtopp
xctlp topp ctl vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 5 uA under CMFB control, bias-mirror fingers so that ctl rests at vbp
xctln topn ctl vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ matches xctlp

* RESET CLAMPS
* The outputs go to vcm only while clear is high, in the first two or three clocks of reset. The short then holds
* the differential output at zero while the CMFB takes the common mode to its running level.
xclampoutp vcm outp clear clearb vdd vss bootstrap wsw=1 $ clears the output from the power-down level within the first clock
xclampoutn vcm outn clear clearb vdd vss bootstrap wsw=1 $ matches xclampoutp
xshort outp outn rst rstb vdd vss bootstrap wsw=1
xclampinp inp rst vcmi vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low Vt, for overdrive at the ss_cold level of vcmi
xclampinn inn rst vcmi vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xclampinp

* WIRE LOADS
cwinp inp vss 5f
cwinn inn vss 5f
cwtail tail vss 10f
cwfoldp foldp vss 10f
cwfoldn foldn vss 10f
cwtopp topp vss 5f
cwtopn topn vss 5f
cwoutp outp vss 10f
cwoutn outn vss 10f
cwctl ctl vss 10f
.ends ota2_amp

.subckt ota2_cmfb outp outn ctl vcm vrefp vrefn p1 p1b p2 p2b clear vbp vdd vss

* SENSE CAPACITORS
xsensep1 ctl outp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39 $ 25 fF units, 50 fF a side
xsensep2 ctl outp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xsensen1 ctl outn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xsensen2 ctl outn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39

* REFRESH CAPACITORS
* Each side is split into halves charged to vrefp and vrefn, because no switch can pass 0.9 V at ss_cold.
xrefreshpa refr rpa sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39 $ 25 fF, so each side refreshes with as much as it senses
xrefreshpb refr rpb sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xrefreshna refr rna sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xrefreshnb refr rnb sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39

* P1 REFRESH INTO THE SENSE NODE
* The output side is the in terminal of each bootstrap, since the cell draws its boost charge from in
* and the halves must keep theirs.
xshareoutpa outp rpa p1 p1b vdd vss bootstrap wsw=1 $ the 25 fF half shares within a few ns
xshareoutpb outp rpb p1 p1b vdd vss bootstrap wsw=1 $ matches xshareoutpa
xshareoutna outn rna p1 p1b vdd vss bootstrap wsw=1 $ matches xshareoutpa
xshareoutnb outn rnb p1 p1b vdd vss bootstrap wsw=1 $ matches xshareoutpa
xsharectl refr p1 ctl vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ctl rests at vbp, so low Vt gives 0.4 V of overdrive at ss_cold and 0.29 V at ss_hot

* P2 PRECHARGE TO THE REFERENCES AND VBP
xchargepa rpa p2b vrefp vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, the 25 fF half settles within a few ns
xchargena rna p2b vrefp vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xchargepa
xchargepb rpb p2 vrefn vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, the 25 fF half settles within a few ns
xchargenb rnb p2 vrefn vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xchargepb
xchargebias refr p2 vbp vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low Vt, as xsharectl

* RESET OF THE CONTROL NODE
xresetctl ctl clear vbp vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low Vt, as xsharectl

* WIRE LOADS
cwsensep outp vss 3f $ bottom plate of the sense capacitor
cwsensen outn vss 3f
* The refresh halves, refr and ctl take the wiring of the drawn OTA1 CMFB block, less the MIM
* edges of its larger units, because their common-mode level is set by what these nodes carry.
cwrpa rpa vss 15f
cwrpb rpb vss 15f
cwrna rna vss 15f
cwrnb rnb vss 15f
cwrefr refr vss 20f
cwctl ctl vss 30f $ with the 10 fF in the amplifier, about the 54 fF of the OTA1 extraction
.ends ota2_cmfb

.subckt ota2_reset rst p1b p2 p2b rstb clear clearb vdd vss

* RESET INVERTER
xrstbp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long against leakage
xrstbn rstb rst vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long against leakage

* PHASE COUNT
* clear falls at the second p1 after the first p2 with rst high, as in OTA1.
xfirst rstb firstb first vdd vss nor2
xfirstb p2 first firstb vdd vss nor2
xsetsecond p1b firstb setsecond vdd vss nor2
xsecond rstb secondb second vdd vss nor2
xsecondb setsecond second secondb vdd vss nor2
xsetthird p2b secondb setthird vdd vss nor2
xthird rstb thirdb third vdd vss nor2
xthirdb setthird third thirdb vdd vss nor2
xsetfourth p1b thirdb setfourth vdd vss nor2
xfourth rstb fourthb fourth vdd vss nor2
xfourthb setfourth fourth fourthb vdd vss nor2
xclear rstb fourth clear vdd vss nor2
xclearbp clearb clear vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast, so that the output clamps open with the control-node clamp
xclearbn clearb clear vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L = 0.25 for ff_hot leakage, as in nor2

* WIRE LOADS
cwrstb rstb vss 3f
cwclear clear vss 3f
cwclearb clearb vss 3f

.ends ota2_reset

.subckt ota2 inp inn outp outn vcm vcmi vrefp vrefn p1 p1b p2 p2b rst vbp vbpc vbnc vbn vdd vss
xreset rst p1b p2 p2b rstb clear clearb vdd vss ota2_reset
xamp inp inn outp outn ctl vcm vcmi rst rstb clear clearb vbp vbpc vbnc vbn vdd vss ota2_amp
xcmfb outp outn ctl vcm vrefp vrefn p1 p1b p2 p2b clear vbp vdd vss ota2_cmfb
.ends ota2
