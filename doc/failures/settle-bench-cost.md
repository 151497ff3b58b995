# settle: CPU time of a corner (open)

The settle bench first ran at typ for 1355 CPU seconds (signoff sim, 2026-12-21, 234 closed cycles, lock never rose), and at fast for 1894, so three corners would take CI past five CPU hours. A run has two parts. The fits are two DCO transients (three bands at mid-code, then the other four codes of the chosen band) and a divider run. The settling transient, with the TDC and the reference buffer as its only blocks on transistors, then costs 4.8 to 6.3 CPU seconds a reference cycle at the 25 ps largest step on a loaded machine.

What we changed:
- The divider run stops after two div periods in place of three and steps at a 25th of the input period in place of a 50th. The fit moved by 2.4 ps at most (fall time at fast) and the run cost about 50 CPU seconds in place of 130.
- The settling run ends at edge 160 if lock has not risen, in place of edge 240. It still ends 16 cycles after the lock line rises.
- Only the probed lines are saved. The results were identical and the CPU 2% lower.

What we tried and did not keep, because the edge error at the first compare moved by about 6 ps (development runs, 2026-12-21):
- A 50 ps largest step at slow saved 18% of the settling transient.
- ngspice's trtol of 7 (option `xtrtol`) in place of the 1 that it sets when XSPICE devices are present saved 20% at fast.

Runs of 2026-12-21 through signoff sim (schematic):

| corner | weights | last edge | lock | fits (s) | settling (s) | total CPU (s) |
|---|---|---|---|---|---|---|
| slow | binary | 104, 16 after lock | rose, false (settle-slow-narrow-div.md) | 299 | 527 | 826 |
| fast | binary | 240 | no | 382 | 1512 | 1894 |
| typ | binary | 128 | no | 237 | 748 | 985 |
| fast | binary | 128 | no | 305 | 781 | 1086 |
| typ | binary | 160 | no | 234 | 762 | 996 |
| slow | binary | 104, 16 after lock | rose, false | 202 | 415 | 617 |
| fast | binary | 160 | no | 242 | 659 | 901 |
| typ | fitted | 144, lock at 129 | rose | 216 | 782 | 998 |
| fast | fitted | 144 | no | 277 | 795 | 1072 |

The first two rows had the old divider run, and the last edge shows the end that the bench had at the time (240, 128, 160 or 144; the slow runs ended 16 cycles after the lock line rose). "Fitted" is the weight set {0, 1, 3, 5, 9, 12, 39, 44, 110} fitted to the TDC's decisions, built into the logic for those runs in place of the binary weights. On the present bench the three corners took 996, 617 and 901 CPU seconds (typ, slow, fast), about 42 minutes together, and the CPU of a cycle moves with the load of the machine. Our aim of 900 a corner is met at slow and fast and missed by about 10% at typ. The cycles after the pull-in cannot be cut without cutting the logic's 80-cycle lock count or the 80 settled cycles, so the next savings are in the fits (the DCO transients are about two thirds of them) and in the TDC's cost a cycle.
