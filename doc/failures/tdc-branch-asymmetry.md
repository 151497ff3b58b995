# TDC: direct and delayed branches had unequal gate delays

The select gate passes the delayed edge through one PMOS and the direct edge through two in series, and the direct input first took the slow edge of the pipe inverter while the delayed input took a sharp edge from the delay chain. In a typ run the direct input reached the output 65 ps later than the delayed one, so the coarse steps came out as 4u - 65, 2u - 65 and u - 65 ps for a unit delay u, and no unit gave binary ratios.

We feed the direct input from one delay unit placed after the pipe inverter, so both inputs see the same edge, and widened the stacked direct PMOS to 2.4 um. With the same run at e = -300 ps the coarse steps then came out near 225, 115 and 62 ps. A PMOS load on the end of the longest chain (MTr1, MTd1) lengthens the sign step towards the sum of the finer steps plus one step.

The lighter version has no delay units. The direct input comes from the pipe inverter and the delayed input from a two-inverter buffer behind it, and the hold PMOS of the select is as wide as the direct one (1.2 um). The third coarse step still came out 25 ps smaller when the r path was released, which was the load of the sign compare's reset gates (tdc-reset-load.md).
