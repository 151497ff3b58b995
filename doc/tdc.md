# TDC

The TDC is a nine-compare semi-vernier binary search in two generated leaf cells, xschem/tdc_coarse.sch (compares 8 to 4) and xschem/tdc_vernier.sch (compares 3 to 0), joined in spice/tdc.sp behind the edge latches and their clear. scripts/tdc_schematics.py writes both cells and their symbols.

## Stage

Every stage k from 8 to 1 has these parts:

- an edge-footed compare on r<k> and d<k> (footers 2 um, cross pair 1.5 um, precharge 0.3 um) with a skewed inverter on each sense node, so that gr<k> (r came first) and gd<k> (d came first) are both low while it is undecided and exactly one is high once it has decided
- a pipe of four inverters on each path, equal on both, whose end r<k>e or d<k>e reaches the branch gates after the compare has decided every residue above a small loss
- the branch gates, which pass the later edge fast and the earlier edge slow, and hold both edges while both selects are low
- a weak kick (two 0.15 by 0.3 um nmos in series, gated by both pipe ends) that pulls sr<k> down, so an exact tie takes the default (r earlier)

In stages 8 and 7 each path has a short NAND2 of its pipe end and the other side's select, and a long NAND2 of its pipe end and its own select followed by whole inverter pairs (two in stage 8, one in stage 7). A NAND2 joins the two into the stage output. In stages 6 to 1 each path is one dynamic gate with a wide stack (0.8 um) under the other side's select and a narrow stack under its own select, precharged while the pipe end is low and held by a weak keeper, followed by an output inverter. The width of the narrow stack sets the step.

A residue that the compare decides after the pipe ends have arrived is released at the decision, both edges together or the later one alone, through one branch each. The stage then keeps the step that its select gives and loses at most the residue it had, so the transfer stays monotonic and is compressed only near that stage's tie.

The last compare has no step. Its kick is gated by two taps of four inverters on r0 and d0. done is the OR of gr0 and gd0.

## Outputs

The code bit of stage k is read from gd<k> through a dynamic latch that is transparent while ref is high and closes as ref falls, so the code holds from the logic's capture until the next ref edge. q<k> is the inverse of gd<k>, high when r came first or at a tie.

## Re-arm

The clear after ref falls drops r8 and d8. Each compare then precharges, its selects fall, its branch gates rise and its stage outputs fall, and the next stage follows. At slow the last compare re-arms about 3.9 ns after the clear starts, behind the output latches.
