// Decision weights of the TDC, in half steps of the logic's error estimate.
// TDC_WEIGHT[k] belongs to compare q[k]; q[8] is the sign compare. The error estimate is
// the sum of +TDC_WEIGHT[k] where q[k] is 1 and -TDC_WEIGHT[k] where it is 0. The full
// scale is odd, so every estimate is odd and zero error lies between two codes. Each
// weight of q[8] to q[1] is the step that the compare steers, averaged over its two
// directions, read from the stage residues of a schematic sweep at typ (2026-12-21, commit
// b620307, -40 to +40 ps in 1 ps steps) and rounded to whole half steps of 1.13 ps. The
// measured steps were 127.8, 77.2, 41.5, 22.7, 6.0, 4.6, 2.2 and 2.3 ps. The vernier steps
// still move with the decision before (doc/failures/tdc-kick-vernier-direction.md). q[4]
// takes 6 half steps rather than 5.3 to keep the full scale odd.
localparam int TDC_COMPARES = 9;
localparam int TDC_WEIGHT [TDC_COMPARES] = '{1, 2, 2, 4, 6, 20, 37, 68, 113};
