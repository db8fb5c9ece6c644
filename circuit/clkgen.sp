.subckt clkgen clk pd p1 p1b p1e p2 p2b p2e pc vdd vss

* CLOCK INPUT
* The power-down gate comes first so that a running clk moves no internal node while pd is high.
xclkinna clkb clk vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one gate load
xclkinnb clkb pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xclkinpa clkinmid pd vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two in series, L = 0.25 against short-channel leakage
xclkinpb clkb clk clkinmid vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xclkinpa
xclkbufn clkd clkb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, stands in for the NOR delay on the other side
xclkbufp clkd clkb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about twice the NMOS for equal edges

* PHASE 1 NOR
* Feedback is taken from the loaded p2 output so the gap is measured at the switches.
xnor1na start1 p2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one delay cell
xnor1nb start1 pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnor1nc start1 clkb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnor1pa nor1m1 clkb vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series, wider for the rise
xnor1pb nor1m2 pd nor1m1 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
xnor1pc start1 p2 nor1m2 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series

* PHASE 1 DELAY LINE
xdelay1an delay1a start1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the non-overlap
xdelay1ap delay1a start1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the non-overlap
xdelay1bn delay1b delay1a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the non-overlap
xdelay1bp delay1b delay1a vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the non-overlap
xdelay1cn delay1c delay1b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the non-overlap
xdelay1cp delay1c delay1b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the non-overlap
xdelay1dn early1 delay1c vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the non-overlap
xdelay1dp early1 delay1c vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the non-overlap
xdelay1en delay1e early1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets the early-phase lead
xdelay1ep delay1e early1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets the early-phase lead
xdelay1fn late1 delay1e vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets the early-phase lead
xdelay1fp late1 delay1e vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets the early-phase lead

* PHASE 1 DRIVERS
xprep1en p1en early1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about a quarter of the output stage
xprep1ep p1en early1 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four times the NMOS at L = 0.25 for equal edges
xdrvp1en p1e p1en vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.4 pF in under 1 ns at ss_cold
xdrvp1ep p1e p1en vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ equal edges, L = 0.25 since L = 0.15 leaks 0.2 uA per um at ff_hot
xprep1n p1n late1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about a quarter of the output stage
xprep1p p1n late1 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four times the NMOS at L = 0.25 for equal edges
xdrvp1n p1 p1n vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.4 pF in under 1 ns at ss_cold
xdrvp1p p1 p1n vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ equal edges, L = 0.25 since L = 0.15 leaks 0.2 uA per um at ff_hot
xprep1bn p1nb p1n vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about a quarter of the output stage
xprep1bp p1nb p1n vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four times the NMOS at L = 0.25 for equal edges
xdrvp1bn p1b p1nb vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.4 pF in under 1 ns at ss_cold
xdrvp1bp p1b p1nb vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ equal edges, L = 0.25 since L = 0.15 leaks 0.2 uA per um at ff_hot

* PHASE 2 NOR
* Feedback is taken from the loaded p1 output so the gap is measured at the switches.
xnor2na start2 p1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one delay cell
xnor2nb start2 pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnor2nc start2 clkd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnor2pa nor2m1 clkd vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series, wider for the rise
xnor2pb nor2m2 pd nor2m1 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
xnor2pc start2 p1 nor2m2 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series

* PHASE 2 DELAY LINE
xdelay2an delay2a start2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the non-overlap
xdelay2ap delay2a start2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the non-overlap
xdelay2bn delay2b delay2a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the non-overlap
xdelay2bp delay2b delay2a vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the non-overlap
xdelay2cn delay2c delay2b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the non-overlap
xdelay2cp delay2c delay2b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the non-overlap
xdelay2dn early2 delay2c vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the non-overlap
xdelay2dp early2 delay2c vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the non-overlap
xdelay2en delay2e early2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets the early-phase lead
xdelay2ep delay2e early2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets the early-phase lead
xdelay2fn late2 delay2e vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets the early-phase lead
xdelay2fp late2 delay2e vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets the early-phase lead

* PHASE 2 DRIVERS
xprep2en p2en early2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about a quarter of the output stage
xprep2ep p2en early2 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four times the NMOS at L = 0.25 for equal edges
xdrvp2en p2e p2en vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.4 pF in under 1 ns at ss_cold
xdrvp2ep p2e p2en vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ equal edges, L = 0.25 since L = 0.15 leaks 0.2 uA per um at ff_hot
xprep2n p2n late2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about a quarter of the output stage
xprep2p p2n late2 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four times the NMOS at L = 0.25 for equal edges
xdrvp2n p2 p2n vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.4 pF in under 1 ns at ss_cold
xdrvp2p p2 p2n vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ equal edges, L = 0.25 since L = 0.15 leaks 0.2 uA per um at ff_hot
xprep2bn p2nb p2n vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about a quarter of the output stage
xprep2bp p2nb p2n vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four times the NMOS at L = 0.25 for equal edges
xdrvp2bn p2b p2nb vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.4 pF in under 1 ns at ss_cold
xdrvp2bp p2b p2nb vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ equal edges, L = 0.25 since L = 0.15 leaks 0.2 uA per um at ff_hot

* COMPARATOR CLOCK
* pc is a pulse in the non-overlap gap before p1. It rises when p2 falls, after every p2 switch
* has opened, and falls when p1e rises, so the comparators are back in precharge with their SR
* latches holding before the p1 bootstraps swing x1 and x2 by 0.2 V.
xpcnorna pcnor clkb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one inverter
xpcnornb pcnor pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpcnornc pcnor p1e vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ends the pulse
xpcnornd pcnor p2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpcnorpa pcnorm1 clkb vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ four in series, wide for a fast rise
xpcnorpb pcnorm2 pd pcnorm1 vdd sky130_fd_pr__pfet_01v8 W=3 L=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpcnorpc pcnorm3 p1e pcnorm2 vdd sky130_fd_pr__pfet_01v8 W=3 L=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpcnorpd pcnor p2 pcnorm3 vdd sky130_fd_pr__pfet_01v8 W=3 L=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ p2 falls last, so it sits next to the output
xpcinvn pcn pcnor vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about a quarter of the output stage
xpcinvp pcn pcnor vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four times the NMOS at L = 0.25 for equal edges
xdrvpcn pc pcn vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same output stage as the phases
xdrvpcp pc pcn vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same output stage as the phases

* WIRE LOADS
cwclk clk vss 3f
cwfeed1 p1 vss 5f $ feedback run to the phase 2 NOR
cwfeed2 p2 vss 5f $ feedback run to the phase 1 NOR
cwpcnor pcnor vss 2f
cwdelay1 early1 vss 3f
cwdelay2 early2 vss 3f

.ends clkgen
