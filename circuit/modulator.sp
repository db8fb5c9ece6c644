.subckt modulator vinp vinn vrefp vrefn vcm ibias clk pd rst v1 v2 vdd vss

* BIAS AND CLOCKS
XBIAS ibias pd vbp vbpc vbnc vbn vcmi vdd vss bias
XCLK clk pd p1 p1b p1e p2 p2b p2e pc vdd vss clkgen

* STAGE 1
XINT1 vinp vinn x1p x1n vrefp vrefn vcm vcmi v1 v1b p1 p1b p1e p2 p2b p2e rst vbp vbpc vbnc vbn vdd vss integ1
XQ1 x1p x1n pc v1 v1b vdd vss comparator

* STAGE 2
XINT2 x1p x1n x2p x2n vrefp vrefn vcm vcmi v1 v1b v2 v2b p1 p1b p1e p2 p2b p2e rst vbp vbpc vbnc vbn vdd vss integ2
XQ2 x2p x2n pc v2 v2b vdd vss comparator

* WIRE LOADS
CWX1P x1p vss 25f    $ route from the first integrator to stage 2 and its comparator
CWX1N x1n vss 25f
.ends modulator
