// Decision weights of the TDC, in half steps of its finest stage.
// TDC_WEIGHT[k] belongs to compare q[k]; q[8] is the sign compare. The error estimate is
// the sum of +TDC_WEIGHT[k] where q[k] is 1 and -TDC_WEIGHT[k] where it is 0, so zero
// error lies between two codes. The binary-search TDC in the loop has eight compares on
// q[8:1] with binary weights, and q[0] is held low with no weight.
localparam int TDC_COMPARES = 9;
localparam int TDC_WEIGHT [TDC_COMPARES] = '{0, 1, 2, 4, 8, 16, 32, 64, 128};
