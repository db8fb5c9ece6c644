.subckt bootstrap_core in out on onb gate top bottom vdd vss wsw=2

* MAIN SWITCH
xmain out gate in vss sky130_fd_pr__nfet_01v8 W={wsw} L=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58} $ minimum length for on-resistance, width set by the user

* BOOST CAPACITOR
xboost top bottom sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 0.2 pF, ten times the gate node, so the gate reaches in + 0.9 vdd; met3 plate on the driven node

* RECHARGE WHILE OFF
xcharge top gate vdd top sky130_fd_pr__pfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long because it sits at Vgs = 0 across the boost charge while on
xbottom bottom onb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks the whole boost charge at turn-off

* GATE CONNECT WHILE ON
xtopgate gate pgate top top sky130_fd_pr__pfet_01v8 W=1.5 L=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ at L = 0.15 it leaks 0.2 uA at ff_hot with vdd across it in power-down
xbottomin bottom gate in vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small, it carries only parasitic charge and limits the draw from in at turn-off

* TOP SWITCH CONTROL
* The pull-up is ratioed against the start-up pull-down for the first nanosecond of each on phase.
xpgateup pgate gate top top sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, loses the start-up fight, long against leakage off the top plate
xpgatestart pgate on bottom vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ far stronger than the pull-up
xpgatehold pgate gate bottom vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ ties pgate to the bottom plate above vdd - Vt, so the top switch sees only the boost voltage

* GATE DISCHARGE
* The gate is discharged into the bottom plate rather than into vss. The upper device then never sees more than
* the boost voltage, even while the bottom plate is still on its way down from in.
xgatedown gate vdd guard vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long against leakage off the boosted gate
xguarddown guard onb bottom vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the bottom-plate pull-down
xguardup guard onb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ only holds guard at vdd while on
.ends bootstrap_core
