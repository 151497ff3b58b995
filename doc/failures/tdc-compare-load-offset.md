# TDC: the logic's load on q gave every compare an offset

Each compare drives its code bit from q and nothing but the next stage's release from qb, and the logic (in the benches, a kit sg13g2_inv_1 on every code line) loads q alone. The heavier node loses the regeneration race, so every compare favoured a 1. A development run at typ that printed the residue after each stage (the edge-time difference of the two paths at half VDD) showed compares deciding 1 with the later path up to 8 to 13 ps ahead, and the sign compare switching near -6.5 ps rather than at zero. The sign offset is what put the jump from code 123 to 139 on the loop's lock point (loop-not-settled.md).

We put a dummy inverter input of the same size as the kit inverter's (NMOS 0.74 um, PMOS 1.12 um, both L 0.13 um, output left open as the logic's inverter output is) on every qb (MDN0 to MDN7, MDP0 to MDP7). In the same probe the decisions then agree with the sign of the residue to within about 1 ps, and the sign compare switches between -2 and +2 ps.
