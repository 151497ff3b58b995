# DCO: tail-current scaling gave no fine range

The first ring stage tuned by scaling its tail current. In a development deck of four stages with 200 fF on each node (typ, ideal tail sources), the ring ran at 3.22 GHz with 1.2 mA a stage and at 3.09 GHz with 0.9 mA, and stopped oscillating at 0.6 mA. The range was about 4% and ran the wrong way, against the 10.5% each band needs.

The stage delay of a resistor-loaded CML ring is mostly the RC of its load, and a smaller current lowers the swing and the gain together, so the crossing hardly moves.

We changed to the feed-forward variant. Each stage has a second pair driven from two stages back, and the DAC steers part of a fixed tail current between the main pair and that pair. With 140 uA of the 1.22 mA steered, the same deck tuned by about 12% at 110 fF and at 600 fF a node, so the fine range holds over the band bank.
