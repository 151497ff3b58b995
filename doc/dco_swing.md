# DCO swing and base-collector forward bias

The dco bench reads two more figures from the node voltages it saves in every transient.

- The swing of a ring stage is its differential amplitude, the largest |v(p_k) - v(p_k+4)| over the hold's counted window. `swing_min_v` and `swing_max_v` are the least and largest of the four stages over every code of the band nearest 2.5 GHz (codes 0, 112, 128, 144 and 255), and `swing_v` is stage 0 at code 128 of that band.
- The forward bias of an HBT is v(base) - v(collector). The bench walks the netlists from the deck's DCO and phase buffer instances to every npn13G2 in ring_stage, divbuf and phase_buffer (160 devices, 40 distinct base and collector pairs) and saves those nets. `bc_forward_v` is the largest over every hold, from the hold's start to its end, and from the first counted edge in the first hold of a transient, so start-up is left out. `bc_ring_stage_v`, `bc_divbuf_v` and `bc_phase_buffer_v` give the same for each cell.

A hold that follows a code or band step carries the step's transient, so its forward bias can reflect the hold before it.

## Runs

`signoff sim signoff/pll.toml dco` on one worker, 2026-12-22, commit 3cd09f5, schematic with estimated wire loads. The crossings run outside CI.

| figure | typ | slow | fast | slow, -40 C | fast, 125 C, VDD 1.14 V, VCC 1.425 V | row |
|---|---|---|---|---|---|---|
| band nearest 2.5 GHz | 8 | 14 | 2 | 8 (estimate) | 7 | |
| swing at code 128 (V) | 0.226 | 0.329 | 0.157 | 0.147 | 0.326 | |
| least swing (V) | 0.201 | 0.296 | 0.135 | 0.134 | 0.286 | at least 0.28 |
| largest swing (V) | 0.248 | 0.356 | 0.180 | 0.158 | 0.362 | at most 0.45 |
| largest forward bias (V) | 0.525 | 0.605 | 0.443 | 0.401 | 0.637 | at most 0.3 |
| in ring_stage (V) | 0.297 | 0.441 | 0.206 | 0.181 | 0.450 | |
| in divbuf (V) | 0.525 | 0.605 | 0.443 | 0.401 | 0.637 | |
| in phase_buffer (V) | 0.456 | 0.511 | 0.389 | 0.370 | 0.536 | |
| fine ratio | 2.01 | 1.46 | 2.81 | 1.31 | 2.25 | at least 1.35 |
| CPU (s) | 206 | 196 | 320 | 239 | 235 | |

The run at slow and -40 C stopped on the bench's settling check at band 14, code 0 (-0.069% against 0.067%), the hold after a band step in its transient, as the earlier cold run did (`dco_crossings.md`). Its column comes from the same ten waveforms read again by the bench's own functions with the settling check lifted. The bench had not yet run the gain codes of band 9, the band nearest 2.5 GHz by measurement, so its swing is read on band 8, the estimate's band.

## Findings

- The swing follows the bias. At slow it runs from 0.134 V at -40 C to 0.356 V at 125 C, a ratio of 2.6, and at typ it is under the row's 0.28 V at every code. The near-PTAT ring current flows in rsil loads that rise 3100 ppm/K.
- In the ring the forward bias is 1.02 to 1.11 times the swing of the same hold. A DC-coupled CML ring puts every base at the DC level of the collectors it is driven from, so the base of a pair peaks near VCC while its own collector falls by the swing.
- Over the gain band's codes and the other bands the ring's largest forward bias is 1.35 to 1.57 times the least swing of the gain band (0.297 against 0.201 V at typ, 0.441 against 0.296 V at slow, 0.450 against 0.286 V at fast and 125 C). The swing falls by about a fifth from code 0 to code 255, and the low bands swing the most. A ring current that gives 0.28 V of least swing therefore gives about 0.4 V of forward bias, so no setting of the current, by a servo or otherwise, meets both rows in this ring.
- divbuf has the largest forward bias at every corner (0.40 to 0.64 V). Its shared load resistor XRS drops both collectors by the whole tail current below the ring nodes that drive its bases. div2 takes divbuf's output through coupling capacitors, so that shift is no longer needed at its input.
- The phase buffers' collectors swing further than the ring's (0.37 to 0.54 V of forward bias), for the drive of their inverters.

Saving only the nets that the bench reads (`.save`) cut a typ transient from 35.6 to 33.5 CPU s and its memory from 144 to 51 MB in a side-by-side run of one deck.
