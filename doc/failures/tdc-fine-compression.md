# TDC: few codes and a gap within 40 ps of zero (partly mended, open)

In the typ run of bench tdc (schematic, first version) the code moved only from 121 to 138 between -40 and +40 ps, with 18 reversals in the fine sweep. The vernier steps came out at 40 to 75 ps for the nominal 32 ps stage, and the compare released the later path 150 to 220 ps after a near tie, close to the pipe delay of a stage.

The lighter version has a pipe in every stage that outlasts the compare for ties down to a few picoseconds, and the steps were sized in dev runs that print each stage's residue. The typ run of bench tdc (schematic) now counts 2 reversals (at +17 and +39 ps) and the slow run 1 (at -9 ps), each a single code that differs from the cycle before and after it. Two faults remain.

- The code has wide flats. Between -40 and +40 ps at typ it takes 14 values, so the least-squares step of 1.4 ps says little about the real resolution, which is nearer 5 ps. A dev run printed the residue after each stage, and it showed vernier steps that depend on the decisions before them (2 to 25 ps for a 15 ps stage). The edge shape from the select gate and the loads on the long pipe inverters change the stage delay by as much as a step.
- The sign threshold sits near -6.5 ps, because code[7] loads one side of the sign compare with the logic input. The code jumps there from 123 to 139, since the sign step exceeds the sum of the finer steps.

The fast run counts 6 reversals and reaches only 200 ps on the positive side and 250 ps on the negative side (on the 50 ps coarse grid), because every delay shrinks to about 0.7 of typ while the code keeps its weights.

Second round. The offset at the sign compare came from the logic's load on q alone (tdc-compare-load-offset.md) and is mended. A development probe at typ then printed the residue after every stage and gave steps of 202, 106, 72, 17, 5.5, 4.6 and 1.2 ps (medians within +-40 ps), far from binary ratios, so the sign step left a residue the vernier stages could not cover. We shortened the third stage's delay inverters (L 0.25 to 0.21 um) and the second's (0.27 to 0.26 um), and resized the vernier loads (1.2/0.6 to 1.05/0.6, 0.6/0.4 to 0.85/0.65, 0.45/0.3 to 0.6/0.42, and a new 0.45/0.35 load for the last step). The same probe then gave 202, 99, 52, 27, 12.5, 4.7 and 3.7 ps, near 2 to 1 at every stage.

With these sizes the tdc bench (signoff sim, schematic, 2026-12-20) reads a least-squares step near zero of 2.76 ps at typ, 4.58 ps at slow and 1.90 ps at fast. Between -40 and +40 ps the typ code now runs from 117 to 143 with flats of 5 to 10 ps and a jump from 125 to 133 at zero; the reversals counted are 2 at typ, 3 at slow and 7 at fast. Resolve time is 1.95, 2.98 and 1.38 ns, and the range 350/300, 500/500 and 250/250 ps (the fast figures read 249.999 ps at the pins, on the 50 ps grid).

Still open: the steps depend on the decisions before them (a stage's step grows when the same path was loaded in the stage before, and a near tie releases its switch late), so the code is not monotonic, and beyond about 45 ps the transfer is compressed with jumps of about 10 codes where the third stage changes its decision.
