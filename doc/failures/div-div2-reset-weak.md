# div2 kept toggling in reset

With rst high, the first div2 still crossed zero at every clock cycle, so the counter could see a stray edge before release. The two hv pull-downs that force the master and the slave low were 4 um wide and sank less than the peak current of a clocked tail.

We widened both to 12 um. The outputs now stay still through the whole reset at typical, slow and fast, and the bench fails any output edge while rst is high.
