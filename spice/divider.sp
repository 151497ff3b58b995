* feedback divider: CML divide-by-two, level converter and TSPC counter

.subckt divider clk_p clk_n m1 m0 rst div ib0 ib1 vcc vdd vss
xdiv2 clk_p clk_n rst half_p half_n ib0 vcc vdd vss div2
xc2c half_p half_n half ib1 vcc vdd vss cml2cmos
xcounter half m1 m0 rst div vdd vss counter

* Start the operating point from the counter's reset state, because gmin stepping
* stalls on its stacked dynamic nodes when the bias cell shares the deck.
.nodeset v(xcounter.y0)=0 v(xcounter.y1)={vdd} v(xcounter.y2)=0 v(xcounter.y3)={vdd}
.nodeset v(xcounter.y4)=0 v(xcounter.y5)={vdd} v(xcounter.ck)=0 v(xcounter.rst_b)=0
.ends
