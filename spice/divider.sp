* feedback divider: CML divide-by-two, level converter and static counter

.subckt divider clk_p clk_n m1 m0 rst div ib0 ib1 vcc vdd vss
xdiv2 clk_p clk_n rst half_p half_n ib0 vcc vdd vss div2
xc2c half_p half_n half ib1 vcc vdd vss cml2cmos
xcounter half m1 m0 rst div vdd vss counter

.ends
