.subckt ota1_amp inp inn outp outn ctl vcm vcmi rst rstb clear clearb vbp vbpc vbnc vbn vdd vss

* INPUT PAIR
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=140 L=1 nf=14 ad=20.3 as=23.2 pd=144 ps=165 $ 70 uA, slews the 1 pF load within budget, 10 um fingers as in the bias mirror
xinp foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt W=100 L=1 nf=10 ad=14.5 as=17.4 pd=103 ps=123 $ 100 um2 for flicker, low Vt keeps the tail saturated at 1.62 V
xinn foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt W=100 L=1 nf=10 ad=14.5 as=17.4 pd=103 ps=123 $ matches xinp

* FOLDING SINKS
xsinkp foldp vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=70 L=2 nf=14 ad=10.1 as=11.6 pd=74.1 ps=84.6 $ 70 uA, 140 um2 for flicker, 5 um fingers as in the vbn replica
xsinkn foldn vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=70 L=2 nf=14 ad=10.1 as=11.6 pd=74.1 ps=84.6 $ matches xsinkp

* CASCODES
xcasnp outp vbnc foldp vss sky130_fd_pr__nfet_01v8 W=40 L=1 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9 $ 35 uA, long for output resistance
xcasnn outn vbnc foldn vss sky130_fd_pr__nfet_01v8 W=40 L=1 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9 $ matches xcasnp
xcaspp outp vbpc topp vdd sky130_fd_pr__pfet_01v8_lvt W=140 L=1 nf=28 ad=20.3 as=21.8 pd=148 ps=159 $ 35 uA, wide and low Vt for headroom at 1.62 V
xcaspn outn vbpc topn vdd sky130_fd_pr__pfet_01v8_lvt W=140 L=1 nf=28 ad=20.3 as=21.8 pd=148 ps=159 $ matches xcaspp

* TOP SOURCES
* The CMFB acts here rather than on the sinks, because ctl then rests near vbp, low enough for a plain NMOS
* switch at ss_cold, which the level of vbn is not.
xtopp topp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=1 nf=5 ad=8.7 as=8.7 pd=61.7 ps=61.7 $ 25 uA, low density for headroom at 1.62 V
xtopn topn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=1 nf=5 ad=8.7 as=8.7 pd=61.7 ps=61.7 $ matches xtopp
xctlp topp ctl vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2 $ 10 uA under CMFB control, bias-mirror fingers so that ctl rests at vbp
xctln topn ctl vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2 $ matches xctlp

* RESET CLAMPS
* The outputs go to vcm only while clear is high, in the first two or three clocks of reset. The short then holds
* the differential output at zero while the CMFB takes the common mode to its running level.
xclampoutp vcm outp clear clearb clampp_gate clampp_top clampp_bottom vdd vss bootstrap_core wsw=2 $ clears the output from the power-down level within the first clock
xclampoutn vcm outn clear clearb clampn_gate clampn_top clampn_bottom vdd vss bootstrap_core wsw=2 $ matches xclampoutp
xshort outp outn rst rstb short_gate short_top short_bottom vdd vss bootstrap_core wsw=1
xclampinp inp rst vcmi vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low Vt, for overdrive at the ss_cold level of vcmi
xclampinn inn rst vcmi vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xclampinp

.ends ota1_amp

.subckt ota1_cmfb outp outn ctl vcm vrefp vrefn p1 p1b p2 p2b clear vbp vdd vss

* SENSE CAPACITORS
xsensep ctl outp sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4 $ 146 fF
xsensen ctl outn sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4

* REFRESH CAPACITORS
* Each side is split into halves charged to vrefp and vrefn, because no switch can pass 0.9 V at ss_cold.
xrefreshpa1 refr rpa sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39 $ two 25 fF units a half, 100 fF a side, so the CM settles within 5 us of wake
xrefreshpa2 refr rpa sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xrefreshpb1 refr rpb sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xrefreshpb2 refr rpb sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xrefreshna1 refr rna sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xrefreshna2 refr rna sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xrefreshnb1 refr rnb sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
xrefreshnb2 refr rnb sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39

* P1 REFRESH INTO THE SENSE NODE
* The output side is the in terminal of each bootstrap, since the cell draws its boost charge from in
* and the halves must keep theirs.
xshareoutpa outp rpa p1 p1b sharepa_gate sharepa_top sharepa_bottom vdd vss bootstrap_core wsw=1 $ the 50 fF half shares within a few ns
xshareoutpb outp rpb p1 p1b sharepb_gate sharepb_top sharepb_bottom vdd vss bootstrap_core wsw=1 $ matches xshareoutpa
xshareoutna outn rna p1 p1b sharena_gate sharena_top sharena_bottom vdd vss bootstrap_core wsw=1 $ matches xshareoutpa
xshareoutnb outn rnb p1 p1b sharenb_gate sharenb_top sharenb_bottom vdd vss bootstrap_core wsw=1 $ matches xshareoutpa
xsharectl refr p1 ctl vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ctl rests at vbp, so low Vt gives 0.4 V of overdrive at ss_cold and 0.29 V at ss_hot

* P2 PRECHARGE TO THE REFERENCES AND VBP
xchargepa rpa p2b vrefp vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, the 50 fF half settles within a few ns
xchargena rna p2b vrefp vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xchargepa
xchargepb rpb p2 vrefn vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, the 50 fF half settles within a few ns
xchargenb rnb p2 vrefn vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xchargepb
xchargebias refr p2 vbp vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low Vt, as xsharectl

* RESET OF THE CONTROL NODE
xresetctl ctl clear vbp vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low Vt, as xsharectl

.ends ota1_cmfb

.subckt ota1_reset rst p1b p2 p2b rstb clear clearb vdd vss

* RESET INVERTER
xrstbp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long against leakage
xrstbn rstb rst vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long against leakage

* PHASE COUNT
* clear falls at the second p1 after the first p2 with rst high, two to three clocks after the
* rise of rst, once the bias and vcmi have come up. Every latch is held cleared while rst is low.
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

.ends ota1_reset

.subckt ota1 inp inn outp outn vcm vcmi vrefp vrefn p1 p1b p2 p2b rst vbp vbpc vbnc vbn vdd vss
xreset rst p1b p2 p2b rstb clear clearb vdd vss ota1_reset
xamp inp inn outp outn ctl vcm vcmi rst rstb clear clearb vbp vbpc vbnc vbn vdd vss ota1_amp
xcmfb outp outn ctl vcm vrefp vrefn p1 p1b p2 p2b clear vbp vdd vss ota1_cmfb
.ends ota1
