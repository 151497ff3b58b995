// Decision weights of the TDC, in half steps of the logic's error estimate.
// TDC_WEIGHT[k] belongs to compare q[k]; q[8] is the sign compare. The error estimate is
// the sum of +TDC_WEIGHT[k] where q[k] is 1 and -TDC_WEIGHT[k] where it is 0. The full
// scale is odd, so every estimate is odd and zero error lies between two codes.
// Each weight is the step that its compare steers, read from the residues of the
// nine-compare TDC's stages in development runs at typ (schematic), in half steps of half
// the finest step (1.7 ps). q[0] steers nothing and weighs one half step. These are
// provisional: the steps of the two finest stages still depend on late decisions.
localparam int TDC_COMPARES = 9;
localparam int TDC_WEIGHT [TDC_COMPARES] = '{1, 2, 2, 3, 5, 10, 18, 36, 66};
// Direction constant in half steps, added to every resolved sum.
localparam int TDC_OFFSET = 0;
