.subckt bootstrap in out on onb vdd vss wsw=2
xswitch in out on onb gate top bottom vdd vss bootstrap_core wsw={wsw}

* WIRE LOADS
* The drawn first integrator instantiates bootstrap_core, whose loads come from its extraction.
cwgate gate vss 2f
cwtop top vss 2f
cwbottom bottom vss 10f $ MIM bottom plate, about 5% of the boost capacitor
cwin in vss 2f
cwout out vss 2f
.ends bootstrap
