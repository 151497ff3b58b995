// Decision weights of the TDC, in half steps of the logic's error estimate.
// TDC_WEIGHT[k] belongs to compare q[k]; q[8] is the sign compare. The error estimate is
// the sum of +TDC_WEIGHT[k] where q[k] is 1 and -TDC_WEIGHT[k] where it is 0. The full
// scale is odd, so every estimate is odd and zero error lies between two codes. Each
// weight of q[8] to q[1] is the step that the compare steers, read from the stage residues
// of a schematic sweep at typ (2026-12-21) and rounded to whole half steps of 1.65 ps; the
// sweep's coarse steps were 139, 79, 38 and 21 ps. The vernier steps of that sweep depend
// on the direction of the select (doc/failures/tdc-late-vernier-select.md), so q[4] to
// q[0] carry the planned steps of 8.3, 5.3, 3.3 and 3.3 ps until they are measured.
// TDC_OFFSET is added to every estimate; it stays 0 until scripts/tdc_weights.py writes
// this file from a tdc bench run.
localparam int TDC_COMPARES = 9;
localparam int TDC_WEIGHT [TDC_COMPARES] = '{1, 2, 2, 3, 5, 13, 23, 48, 84};
localparam int TDC_OFFSET = 0;
