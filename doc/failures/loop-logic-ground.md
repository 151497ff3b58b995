# loop: the logic's output cells had no ground

In the first loop runs the DAC lines sat near 1 V for a logic 0, div_rst never fell and the TDC code never moved. The logic's output inverters were tied to a node named vss, while the loop deck grounds everything to node 0, so every kit cell around the logic pulled up but never down.

The loop bench now passes its ground to the logic deck (`Nodes(vss="0")`). A check that ran the logic deck alone with an ideal reference showed the fault within a minute, where the whole loop had taken twenty.
