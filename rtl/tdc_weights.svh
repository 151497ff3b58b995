// Decision weights of the TDC, in half steps of the logic's error estimate.
// TDC_WEIGHT[k] belongs to compare q[k]; q[8] is the sign compare. The error estimate is
// the sum of +TDC_WEIGHT[k] where q[k] is 1 and -TDC_WEIGHT[k] where it is 0. The full
// scale is odd, so every estimate is odd and zero error lies between two codes.
// Provisional weights of the nine-compare TDC with select latches, from the stage residues
// of a development probe on the schematic at typ (2026-12-22, five lags): steps of about
// 91.6, 52, 27, 18.5, 9.1, 5.5, 3.5 and 2.9 ps on q[8] to q[1], in half steps of the
// finest step. They are to be replaced by scripts/tdc_weights.py from the tdc bench's
// step file at typ.
localparam int TDC_COMPARES = 9;
localparam int TDC_WEIGHT [TDC_COMPARES] = '{1, 2, 2, 4, 6, 13, 19, 36, 64};
// Direction constant in half steps, added to every resolved sum.
localparam int TDC_OFFSET = 0;
