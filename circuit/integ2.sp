.subckt integ2 x1p x1n x2p x2n vrefp vrefn vcm vcmi v1 v1b v2 v2b p1 p1b p1e p2 p2b p2e rst vbp vbpc vbnc vbn vdd vss

* X1 SAMPLING, CS2 IN TWO HALVES A SIDE
XSAP x1p s2ap p1 p1b vdd vss bootstrap wsw=2   $ x1 spans 0.65 V to 1.15 V, so bootstrapped
XSBP x1p s2bp p1 p1b vdd vss bootstrap wsw=2
XSAN x1n s2an p1 p1b vdd vss bootstrap wsw=2
XSBN x1n s2bn p1 p1b vdd vss bootstrap wsw=2

* MID-POINT RETURN OF CS2
* The halves go to vrefp and vrefn in p2, so the pair returns to 0.9 V without a switch at 0.9 V.
XMSAP s2ap p2b vrefp vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 100 fF half, returns within a few ns
XMSBP s2bp p2 vrefn vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ half the PMOS width for the same resistance
XMSAN s2an p2b vrefp vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSBN s2bn p2 vrefn vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STAGE-1 FEEDBACK CD2
XH1P p1 v1b h1p vdd vss nand2
XK1P p1b v1b k1p vdd vss nor2
XH1N p1 v1 h1n vdd vss nand2
XK1N p1b v1 k1n vdd vss nor2
XMDAP1 d2ap p2b vrefp vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ one 25 fF unit, small switches suffice
XMDAP2 d2ap h1p vrefp vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDAP3 d2ap k1p vrefn vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ half the PMOS width
XMDBP1 d2bp p2 vrefn vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDBP2 d2bp k1p vrefn vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDBP3 d2bp h1p vrefp vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDAN1 d2an p2b vrefp vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDAN2 d2an h1n vrefp vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDAN3 d2an k1n vrefn vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDBN1 d2bn p2 vrefn vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDBN2 d2bn k1n vrefn vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDBN3 d2bn h1n vrefp vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STAGE-2 FEEDBACK CR2
XH2P p2 v2 h2p vdd vss nand2
XK2P p2b v2 k2p vdd vss nor2
XH2N p2 v2b h2n vdd vss nand2
XK2N p2b v2b k2n vdd vss nor2
XMRAP1 r2ap p1b vrefp vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 50 fF half, as the Cs2 returns
XMRAP2 r2ap h2p vrefp vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRAP3 r2ap k2p vrefn vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ half the PMOS width
XMRBP1 r2bp p1 vrefn vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRBP2 r2bp k2p vrefn vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRBP3 r2bp h2p vrefp vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRAN1 r2an p1b vrefp vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRAN2 r2an h2n vrefp vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRAN3 r2an k2n vrefn vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRBN1 r2bn p1 vrefn vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRBN2 r2bn k2n vrefn vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRBN3 r2bn h2n vrefp vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TOP-PLATE SWITCHES
XMTCP t2p p1e vcmi vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 350 fF of top plates to vcmi, opens first
XMTCN t2n p1e vcmi vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVGP t2p p2e vg2n vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ 350 fF into the virtual ground within a few ns
XMVGN t2n p2e vg2p vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* CAPACITORS, UNITS OF 25 FF
XCSAP1 t2p s2ap sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCSAP2 t2p s2ap sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCSAP3 t2p s2ap sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCSAP4 t2p s2ap sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCSBP1 t2p s2bp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCSBP2 t2p s2bp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCSBP3 t2p s2bp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCSBP4 t2p s2bp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCSAN1 t2n s2an sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCSAN2 t2n s2an sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCSAN3 t2n s2an sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCSAN4 t2n s2an sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCSBN1 t2n s2bn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCSBN2 t2n s2bn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCSBN3 t2n s2bn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCSBN4 t2n s2bn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCDAP1 t2p d2ap sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCDBP1 t2p d2bp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCDAN1 t2n d2an sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCDBN1 t2n d2bn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCRAP1 t2p r2ap sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCRAP2 t2p r2ap sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCRBP1 t2p r2bp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCRBP2 t2p r2bp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCRAN1 t2n r2an sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCRAN2 t2n r2an sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCRBN1 t2n r2bn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCRBN2 t2n r2bn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCIP1 vg2n x2p sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCIP2 vg2n x2p sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCIP3 vg2n x2p sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCIP4 vg2n x2p sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCIP5 vg2n x2p sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCIP6 vg2n x2p sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCIP7 vg2n x2p sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCIP8 vg2n x2p sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCIP9 vg2n x2p sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCIP10 vg2n x2p sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCIP11 vg2n x2p sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCIP12 vg2n x2p sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCIP13 vg2n x2p sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCIP14 vg2n x2p sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCIP15 vg2n x2p sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCIP16 vg2n x2p sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCIN1 vg2p x2n sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCIN2 vg2p x2n sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCIN3 vg2p x2n sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCIN4 vg2p x2n sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCIN5 vg2p x2n sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCIN6 vg2p x2n sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCIN7 vg2p x2n sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCIN8 vg2p x2n sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCIN9 vg2p x2n sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCIN10 vg2p x2n sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCIN11 vg2p x2n sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCIN12 vg2p x2n sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCIN13 vg2p x2n sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCIN14 vg2p x2n sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCIN15 vg2p x2n sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39
XCIN16 vg2p x2n sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39

* AMPLIFIER
XOTA vg2p vg2n x2p x2n vcm vcmi vrefp vrefn p1 p1b p2 p2b rst vbp vbpc vbnc vbn vdd vss ota2

* WIRE LOADS
CWSAP s2ap vss 8f    $ 5% bottom plate and wiring
CWSBP s2bp vss 8f
CWSAN s2an vss 8f
CWSBN s2bn vss 8f
CWDAP d2ap vss 3f
CWDBP d2bp vss 3f
CWDAN d2an vss 3f
CWDBN d2bn vss 3f
CWRAP r2ap vss 4f
CWRBP r2bp vss 4f
CWRAN r2an vss 4f
CWRBN r2bn vss 4f
CWTP t2p vss 8f
CWTN t2n vss 8f
CWGP vg2p vss 8f
CWGN vg2n vss 8f
CWXP x2p vss 30f
CWXN x2n vss 30f
CWH1P h1p vss 3f    $ gate output to its switches
CWH1N h1n vss 3f
CWK1P k1p vss 3f
CWK1N k1n vss 3f
CWH2P h2p vss 3f
CWH2N h2n vss 3f
CWK2P k2p vss 3f
CWK2N k2n vss 3f
.ends integ2
