# phases: phase buffer mismatch sets the spacing error (open)

The phases bench misses the 3.5 ps limit at every corner. Runs through signoff sim on 2026-12-22 (schematic, 30 fixed-seed mismatch samples a corner, one or two workers on a shared machine; typ from commit c616324, slow and fast from aa040d1 with the same bench):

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

## Open

The buffer must keep its edge within a fraction of a picosecond under mismatch with no trim. What we would try next, none of it run yet:
- take both collectors into a differential stage before the CMOS trip point, so an offset shifts both edges alike and not one phase;
- larger first CMOS stages (the offset falls with the square root of the gate area) at the cost of load on the HBT pair and power;
- a steeper edge at the first trip point, from a larger swing or a smaller coupling load.
