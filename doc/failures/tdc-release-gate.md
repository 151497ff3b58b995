# TDC: edges that wait for the decision resolve too late (open)

This nine-compare design drops the second arbiter of tdc-second-arbiter.md. The compare's two filtered outputs are the select, and the pipe edges of a stage wait for it:

- the edge-footed compare as before, with a skewed inverter on each sense node (1.2 and 0.6 um), so sel<k> (r earlier) and selb<k> (d earlier) both stay low while the compare is undecided, and one of them rises once it has decided
- gob<k>, the NOR of the two selects, falls once either is high
- a pipe of three inverters (0.3 and 0.6 um, L = 0.28 um) on each path, whose falling end meets gob<k> in a NOR (the release gate), so an edge passes at once when the compare has decided and waits for gob<k> otherwise
- the step after the release gates, an OAI21 with a branch of two inverters in stages 8 to 6 and a vernier inverter with an enabled leg in stages 5 to 1, steered by the two selects
- a weak nmos (0.15 by 1 um) on sr<k>, on while gob<k> is high and either pipe has reached its second inverter, so a compare that never decides takes the default (r earlier)

The code bit is latched from selb<k>, and done is the latched inverse of gob0. The cells have 534 transistors (322 and 212) and are in the history at commit b0b2ff4 (generator scripts/tdc_schematics.py there), not in the tree.

A residue that the compare decides before the pipe end passes unchanged. A later decision releases both edges at gob<k>, so the stage keeps the step that its select says and drops at most the residue below the stage's margin delta_c, and the transfer stays monotonic.

## Probe figures

Development probes outside signoff on the schematic of commit b0b2ff4 (2026-12-22, ref and div through 100 ohm with 50 ps edges, div 0.3 ns wide, 2 ps largest time step, trap, lags of -20, -0.5, 0.5, 3.5 and 20 ps after one warm cycle). Times are from the earlier edge at the stage input, and resolve is the last port change after ref.

| figure | typ | slow | fast |
|---|---|---|---|
| gob<k> for residues near 20 ps (ps) | 154 to 177 | 210 to 251 | 105 to 126 |
| gob<k> for residues of 3.4 to 4.8 ps (ps) | 167 to 174 | 307 | 110 to 134 |
| gob<k> for residues of 0.8 to 1.7 ps (ps) | 206 to 215 | 305 to 404 | 134 to 172 |
| pipe end (ps) | 191 to 205 | 283 to 302 | 135 to 146 |
| margin delta_c, where gob<k> meets the pipe end (ps) | about 2 | about 4 to 5 | about 1.5 to 2 |
| stage time, coarse / vernier (ps) | 394 to 438 / 320 to 362 | 560 to 638 / 465 to 584 | 288 to 314 / 228 to 258 |
| resolve after ref (ns) | 3.25 to 3.34 | not final at capture (stage 1 at 3.84 ns or later) | 2.30 to 2.38 |
| CPU (s per simulated ns) | 4.7 | 4.7 | 4.6 |

The steps in the probe at typ were 108.5 and 108.9 ps (stage 8, both directions), 63.0 to 63.9, 45.2 and 46.8, 10.8 to 12.8, 4.8 to 7.4 ps (stages 7 to 4).

- **The decision is slow at the margin.** The pipe must outlast gob<k> for the margin delta_c, which the flat row holds near 1 to 2 ps at slow, and gob<k> comes 206 to 215 ps after the earlier edge at typ for a residue of 1 to 1.5 ps (305 to 404 ps at slow). The pipe of the probe ends at about 2 ps of margin at typ and 4 to 5 ps at slow, so its flats at slow would already be near 10 ps. The compare alone needs about 150 ps to split by 0.9 VDD at that lag, and the filter and the NOR add about 55 ps.
- **The release gate and step cost about 130 ps.** From the pipe end, the release NOR (a pmos stack), the step element and the restoring inverter into the next compare's 3 um footers take 125 to 135 ps at typ in a vernier stage, so a stage is 320 ps or more at typ before its own step.
- **Nine stages do not fit.** With the coarse steps on top (about 230 ps at typ for the whole range), the last compare decides about 3.2 ns after ref at typ, and at slow stage 1 starts near 3.9 ns, so the code is not final at capture.
- **A long kick device skewed the pipes (mended).** In the first probe the kick was a stack of three 0.15 by 1 um devices with one pipe's timer node in the middle and the other at the foot. Their large gates loaded the two pipes unequally, and the d pipe was 5 to 11 ps slower in every stage, so every step differed by about 18 ps between the directions. Both timers now drive small devices (0.15 by 0.13 um) side by side at the foot, below the one long device on gob<k>, and the stage 8 steps agree within 0.4 ps.
- **The vernier steps depend on the residue.** Stage 5 gave 10.8 to 12.8 ps and stage 4 gave 4.8 to 7.4 ps in the probe, with the smaller value where the two edges were far apart. The cause was not found; a likely one is the kickback of the next compare, whose state when the later edge arrives depends on how far apart the edges are.

What would mend it:

- A compare that decides a 1 ps residue within about 110 ps at typ, or a go taken straight from the sense nodes through a skewed gate, so the pipe can end about 60 ps sooner.
- A release gate that is also the step element (a NAND of the pipe end and go with the vernier leg beside the pipe end's device), which removes one gate from every vernier stage.
