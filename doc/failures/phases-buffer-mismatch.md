# phases: phase buffer mismatch sets the spacing error (open)

The phases bench misses the 3.5 ps limit at every corner. The runs in this note are on the phase buffer before its slow and cold mend (`periphery-duty-slow.md`), whose first stages were MA with its rppd load and the self-biased MN2/MP2. After the mend the worst of 30 samples reads 8.83, 8.98 and 8.79 ps at typ, slow and fast, with medians of 5.74, 5.70 and 5.46 ps (signoff sim 2026-12-23, commit dfc8a48). Runs through signoff sim on 2026-12-22 (schematic, 30 fixed-seed mismatch samples a corner, one or two workers on a shared machine; typ from commit c616324, slow and fast from aa040d1 with the same bench):

| corner | band, code | GHz over the samples | largest error, median (ps) | largest error, worst sample (ps) | samples over 3.5 ps | CPU s, 30 samples |
|---|---|---|---|---|---|---|
| typ | 8, 149 | 2.433 to 2.560 | 5.33 | 8.25 | 26 | 708 |
| slow | 14, 103 | 2.422 to 2.572 | 6.05 | 10.66 | 30 | 709 |
| fast | 2, 150 | 2.472 to 2.584 | 5.64 | 8.17 | 27 | 925 |

The falling edges, which time nothing at a StrongARM sampler, read up to 11.0, 16.6 and 10.2 ps. Within each sample the pair errors moved by at most 0.24 ps between the first and second halves of the counted cycles.

## Where the error arises

We ran the worst typ sample (sample 25, 8.25 ps) again by hand with the ring's nodes and the buffer outputs saved, and took the same pair errors at each point of the path (ps, pair k is phase k to k + 1, from 20 ns on):

| point | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| ring, differential crossings | -0.57 | -0.54 | 0.19 | 0.10 | -0.08 | 1.09 | -0.32 | 0.14 |
| phase buffer outputs | 1.61 | 2.88 | 2.59 | -8.26 | 2.31 | -0.49 | 2.73 | -3.37 |
| lane 1 sampler inputs | 1.61 | 2.78 | 2.64 | -8.20 | 2.31 | -0.45 | 2.61 | -3.30 |
| lane 4 sampler inputs | 1.60 | 2.85 | 2.66 | -8.25 | 2.28 | -0.47 | 2.64 | -3.30 |

The ring keeps its phases within about 1 ps, and the lane wires add under 0.1 ps. The phase buffers add the rest: phase 4's edge comes about 5 ps early and phase 3's about 3 ps late. The plan's estimate of 0.65 ps a pair took the offset of the HBT pairs over the crossing slope. The buffer takes only col_n of that pair, AC-couples it into a self-biased NMOS gain stage and a self-biased inverter, and then two inverters drive the lane, so the edge depends on where each CMOS stage trips on a slow edge, and the lv devices' mismatch shifts that point.

With the lv MOS mismatch of every phase buffer switched off by the kit's mm_ok flag, the same sample read 2.93 ps at the buffer outputs, and with it off in MA, MN2 and MP2 alone 3.97 ps. The ring's errors changed a little in both runs, so switching a device's mismatch off also changes other devices' draws, and these two runs are near but not equal to the same sample. We do not yet know which buffer device carries most of the error.

## Sensitivity of one buffer

To rank the buffer's devices we ran the typ deck without mismatch and moved one device of phase 4's buffer at a time, reading the shift of phase 4's edge against phases 3 and 5 at the buffer outputs (typ, band 8, code 149, 23 ns runs by hand, schematic, 2026-12-22). A gate offset is a 10 mV source in series with the gate (for the HBT pair, with the four bases of the in_p side). A positive shift is a later edge.

| change | rising edge (ps) | falling edge (ps) |
|---|---|---|
| HBT pair input, 10 mV | 1.50 | 0.60 |
| MA gate, 10 mV | -0.37 | -0.42 |
| MN2 gate, 10 mV | -0.43 | -1.98 |
| MP2 gate, 10 mV | 1.89 | 0.42 |
| MN3 gate, 10 mV | -1.35 | 0.23 |
| MP3 gate, 10 mV | -0.31 | 1.43 |
| MN4 gate, 10 mV | 0.05 | -0.94 |
| MP4 gate, 10 mV | 0.75 | -0.10 |
| MT width (tail current), 1% | -0.42 | -0.37 |
| RA length, 1% | 0.12 | 0.17 |
| RN length, 1% | 0.06 | 0.10 |
| RB and RB2 length, 1% each | 0.07, 0.06 | 0.06, 0.06 |

With the kit's threshold mismatch (3.9 mV um for lv NMOS and 2.2 mV um for lv PMOS over the root of the gate area) the CMOS gate offsets alone give about 0.8 ps a buffer for the rising edge, MN3 and MP2 the largest. That does not account for the samples' errors. The tail current moves the edge by 0.42 ps a percent. It sets the swing of col_n, so the single-ended path turns swing into delay; we have not looked into which stage does it. MT mirrors the bias cell's ib_phase line through MB, so the mismatch of MB, MT and the bias cell's mirror all reach the edge at that rate. A buffer that compares col_p with col_n before the first trip point would not see the swing.

## Open

The buffer must keep its edge within a fraction of a picosecond under mismatch with no trim. The first ideas were these, and the attempts below ran the first two in part:
- take both collectors into a differential stage before the CMOS trip point, so that the swing and the tail current no longer move the edge;
- larger first CMOS stages (the offset falls with the square root of the gate area) at the cost of load on the HBT pair and power;
- a steeper edge at the first trip point, from a larger swing or a smaller coupling load.

## Attempts

To compare buffers quickly we ran a scratch deck by hand: eight phase buffers, each with its own lane load and a 100 uA source into ib, driven from an ideal 2.5 GHz sine of 0.35 V behind the ring's rsil load (as the periphery bench drives one buffer), with the kit's mismatch libraries, 20 ns long, typ, schematic, 2026-12-22. Each seed draws eight buffers. The figure is the standard deviation over the buffers of the delay from the input's differential crossing to the rising edge at the last sampler input, taken over the last 3 ns. With the kit's `mm_ok=0` on every instance but one group we split that spread by group. On this deck the existing buffer reads 2.71 ps over seeds 1 to 4 (32 buffers), which fits the phases bench's typ figures for eight pairs of two buffers each.

### 1. Differential stages before the CMOS trip point (not kept)

| variant | seeds | spread, rising (ps) | power a buffer (mW) |
|---|---|---|---|
| existing buffer | 1 to 4 | 2.71 | 2.20 |
| both collectors AC-coupled into an lv NMOS pair with a PMOS mirror load, three inverters | 1, 2 | 3.56 | 2.55 |
| HBT emitter followers on both collectors, then the same mirror-loaded pair | 1, 2 | 2.32 | 3.49 |
| emitter followers, two resistor-loaded lv NMOS pairs, then the self-biased inverter and the two existing inverters | 1 to 4 | 2.45 | 3.96 |

The mirror-loaded pair never switched fully on the 0.3 V that reached its gates, its tail sat in triode, and its output took 60 ps or more to cross, so the inverter after it set the edge. With two resistor-loaded pairs the differential stages themselves added little, and the group split of that variant (seeds 1 to 4) shows where the rest came from:

| group with mismatch | spread, rising (ps) |
|---|---|
| HBT input pair | 0.70 |
| emitter followers | 0.03 |
| tail mirrors and gate bias | 0.80 |
| first lv pair | 0.10 |
| second lv pair | 0.19 |
| self-biased inverter (and its twin on the other side) | 1.76 |
| MN3, MP3 | 0.79 |
| MN4, MP4 | 1.09 |

The lv stages at these currents stay near sinusoidal at 2.5 GHz, so the single-ended trip after them still sets the edge, and 1.8 mW more a buffer (14 mW for eight) bought about 10%.

### 2. Where the existing buffer loses its picoseconds

The same split on the existing buffer (seeds 1 to 4):

| group with mismatch | spread, rising (ps) |
|---|---|
| QP, QN | 1.25 |
| MB, MT | 0.57 |
| MA | 0.34 |
| MN2, MP2 | 1.47 |
| MN3, MP3 | 0.71 |
| MN4, MP4 | 1.06 |
| all resistors and capacitors | 0.08 |

MN4 and MP4 carry 1.06 ps although their gate offsets moved the edge by under 0.8 ps at 10 mV. The kit draws the width and length of each instance once (2 nm of length, 4 nm of width), besides the threshold and mobility terms that fall with the gate area, and all fingers of one instance share that draw. At 0.13 um a 2 nm length error is 1.5% of the drive whatever the width. Drawn as repeated single-finger instances, MN4 and MP4 of the differential variant fell from 1.09 to 0.29 ps, and MN2 and MP2 from 1.82 to 0.92 ps in two instances each. The layout draws each finger as its own gate in any case, so repeated instances give the model the averaging that the fingers have.

### 3. Repeated instances and a longer tail mirror (not kept)

The topology, sizes and bias stay. MN2, MP2, MN3, MP3, MN4 and MP4 are repeated single-finger instances of the same total width (3, 5, 6, 10, 4 and 10 instances), and MB and MT are twice as wide and twice as long (1 um) in two and four instances, which keeps the 250 uA tail and halves their threshold mismatch. The scratch deck reads a spread of 1.65 ps over seeds 1 to 4 and 2.02 ps over seeds 1 to 6, against 2.71 ps for the existing buffer, at 2.29 mW a buffer against 2.20 mW. The single-finger devices carry more junction capacitance, which makes the buffer about 20 ps slower.

The phases bench on this design (signoff sim 2026-12-22, commit 7660262, schematic, 30 fixed-seed samples a corner, two at a time on a shared machine):

| corner | band, code | GHz over the samples | largest error, median (ps) | largest error, worst sample (ps) | samples over 3.5 ps | falling edges, worst (ps) | CPU s, 30 samples |
|---|---|---|---|---|---|---|---|
| typ | 8, 149 | 2.428 to 2.544 | 4.34 | 6.36 | 22 | 7.38 | 1432 |
| slow | 14, 103 | 2.415 to 2.546 | 14.09 | 21.91 | 30 | 25.74 | 1599 |

At typ the worst sample fell from 8.25 to 6.36 ps, but at slow the errors doubled against the existing buffer (median 6.05 to 14.09 ps), and the pair errors at slow spread by up to 1.31 ps over the cycles and drifted by up to 0.88 ps between the halves, against 0.20 and 0.13 ps at typ. The samples are not the same draws as the existing buffer's, because the added instances shift the kit's draws for every device after them, the ring's included. The CPU seconds were read beside other simulations on a loaded machine and do not compare with the 708 and 709 of the existing buffer.

We ran the scratch deck at slow (seeds 1 to 4, 2026-12-22) to look for the cause:

| buffer at slow | spread, rising (ps) | delay, rising (ps) | largest move over the last 3 ns (ps) |
|---|---|---|---|
| existing buffer | 3.51 | 316 | 0.31 |
| this design | 7.09 | 340 | 2.77 |
| this design with the old MB and MT | 11.50 | 345 | 2.05 |
| existing finger widths kept, only multi-finger devices split, new MB and MT | 5.88 | 330 | 1.38 |

The deck shows the same loss as the bench, and the tail mirror is not its cause. At slow the existing chain already takes 316 ps of the 400 ps period from the input crossing to the sampler, and the single-finger instances, which carry their own drain and source junctions, slow it by 14 to 29 ps more. The edges then have not settled by 20 ns. The same instances that help at typ therefore cost more than they give at slow, and the buffer goes back to its previous drawing. The fast corner was not run on this design.

### What the attempts leave

- The lv devices' length mismatch sets most of the spread, and repeated instances cut it only where the chain has speed to spare.
- The HBT input pair alone gives 1.25 ps through the single-ended path and 0.70 ps through a differential one, so with the ring's 1 ps the limit needs a differential path as well.
- A buffer that meets the limit must first be faster at slow, with shorter stages or more current, before averaging helps. Any added power must fit the 50 mW row, which leaves about 2 mW a buffer.
