# TDC: compares that kept the last cycle's decision

The new compares re-arm once a cycle, after the fall of their own ref-path input. The first cut of that re-arm left decisions in place from cycle to cycle. Development runs at typ (schematic, 2026-12-21, seven cycles each, errors of 0, +-250, +-30 and +-6 ps, div 0.5 ns wide) printed the edge-time difference of the r and d paths at every stage beside each decision.

- The output latch sat straight on the sense node through its pass gate. When ref rose and the latch opened, its stored node shared charge with the sense node and pulled it from 1.15 V to 0.93 V just before the next decision, so each compare leaned towards its last decision. Every compare after the sign compare read the same bits for +250 and -250 ps.
- The reset was a stack of three 0.8 um PMOS devices (pulse, b, a) on each sense node. In a pulse of about 200 ps it brought the low node only to 0.65 to 0.85 V, and the next decision followed the old one (the sign compare read 0 for +30, +12, +6 and +2 ps after a cycle at -250 ps).

Each latch now takes its sense node through an inverter, mirrored on the other sense node. The pulse is a three-input NAND of an inverted and a delayed copy of a and of b inverted, so it needs both inputs low, and it drives one 2 um PMOS on each sense node and a PMOS that shorts the two. The long-L inverters of the pulse chain went from L = 0.35 to 0.5 um, so the pulse lasts about 450 ps. In the next runs every compare agreed with the sign of its input residue wherever that residue exceeded about 3 ps.
