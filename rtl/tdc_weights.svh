// Decision weights of the TDC, in half steps of the logic's error estimate.
// TDC_WEIGHT[k] belongs to compare q[k]; q[8] is the sign compare. The error estimate is
// the sum of +TDC_WEIGHT[k] where q[k] is 1 and -TDC_WEIGHT[k] where it is 0. The full
// scale is odd, so every estimate is odd and zero error lies between two codes. The
// binary-search TDC in the loop has eight compares on q[8:1], and q[0] is held low with
// no weight. Its stage steps are not binary, so the weights come from a least-squares fit
// of the lag against the decisions (schematic sweeps at typ, slow and fast), rounded to
// whole half steps and moved by a few for the fewest reversals and the narrowest flats
// within plus or minus 40 ps. The sign weight sets the step across zero, which no one
// value keeps equal at all three corners. It is 112 rather than the fitted 110, so that the
// pattern just below the sign compare's flip (01111110 on q[8:1]) reads negative. With 110
// it read +1, and at slow the reading changed sign 12 ps below the sign compare, so the
// model's loop settled there, outside its 10 ps settling window. TDC_OFFSET is added to
// every estimate; it is 0 here because the fit above already holds the zero.
localparam int TDC_COMPARES = 9;
localparam int TDC_WEIGHT [TDC_COMPARES] = '{0, 1, 3, 5, 9, 12, 39, 44, 112};
localparam int TDC_OFFSET = 0;
