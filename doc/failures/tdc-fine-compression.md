# TDC: few codes and a gap within 40 ps of zero (open)

In the typ run of bench tdc (schematic, first version) the code moved only from 121 to 138 between -40 and +40 ps, with 18 reversals in the fine sweep. The vernier steps came out at 40 to 75 ps for the nominal 32 ps stage, and the compare released the later path 150 to 220 ps after a near tie, close to the pipe delay of a stage.

The lighter version has a pipe in every stage that outlasts the compare for ties down to a few picoseconds, and the steps were sized in dev runs that print each stage's residue. The typ run of bench tdc (schematic) now counts 2 reversals (at +17 and +39 ps) and the slow run 1 (at -9 ps), each a single code that differs from the cycle before and after it. Two faults remain.

- The code has wide flats. Between -40 and +40 ps at typ it takes 14 values, so the least-squares step of 1.4 ps says little about the real resolution, which is nearer 5 ps. A dev run printed the residue after each stage, and it showed vernier steps that depend on the decisions before them (2 to 25 ps for a 15 ps stage). The edge shape from the select gate and the loads on the long pipe inverters change the stage delay by as much as a step.
- The sign threshold sits near -6.5 ps, because code[7] loads one side of the sign compare with the logic input. The code jumps there from 123 to 139, since the sign step exceeds the sum of the finer steps.

The fast run counts 6 reversals and reaches only 200 ps on the positive side and 250 ps on the negative side (on the 50 ps coarse grid), because every delay shrinks to about 0.7 of typ while the code keeps its weights.

We have not fixed these yet. A restoring inverter after each select and a balanced load on both sense nodes would cost about 24 devices, which the 200-device budget does not leave.
