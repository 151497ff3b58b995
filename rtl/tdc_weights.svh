// Decision weights of the TDC, in half steps of its finest stage.
// TDC_WEIGHT[k] belongs to compare q[k]; q[8] is the sign compare, q[0] the last vernier
// compare. The error estimate is the sum of +TDC_WEIGHT[k] where q[k] is 1 and
// -TDC_WEIGHT[k] where it is 0, so zero error lies between two codes.
localparam int TDC_COMPARES = 9;
localparam int TDC_WEIGHT [TDC_COMPARES] = '{1, 2, 2, 2, 6, 16, 28, 53, 92};
