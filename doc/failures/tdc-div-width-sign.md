# TDC: wrong sign for lags of several nanoseconds

The first TDC re-armed its sign compare with a pulse taken from the ref path after ref fell, and every later compare whenever both of its inputs were low. The counter's div was the inverse of its first flop and stayed high about 4 ns. We ran the old TDC (schematic, typ, 2026-12-21, five cycles, capture on the falling edge of ref) with that div and with a div one half-clock wide.

| div high | lag | code | reads |
|---|---|---|---|
| 4.0 ns | +1.0 ns | 255 | right |
| 4.0 ns | -1.0 ns | 0 | right |
| 4.0 ns | +3.5 ns | 0 | wrong sign, full scale negative |
| 0.5 ns | +3.5 ns | 255 | right |
| 0.5 ns | -3.0 ns | 255 | wrong sign, full scale positive |

With the wide div, div is still high when the sign compare re-arms, so the compare decides for div before ref has risen. With the narrow div, a div that arrives while ref is low is seen, then forgotten when the compares re-arm on both inputs low, and ref then wins. Either way a large phase error can pull the loop the wrong way, and the review's case of code 127 for lags near +1 ns comes from the same race in another cycle order.

The new TDC takes div as the counter's half-clock pulse. Each compare is re-armed once a cycle by a pulse that follows the fall of its own ref-path input and needs both inputs low, so a decision made on an early div is held through the next ref edge. The outputs pass through latches that close on the falling edge of ref, so the logic captures a settled code while the compares re-arm. The tdc bench sweeps lags to within 0.1 ns of half a period with the div widths of N = 16 and N = 22 (row tdc_sign).

A development run of the bench's sign sweep on the new TDC (schematic, typ, 2026-12-21, div 0.36 ns wide as at N = 22, 10 ps time step, lags in rising order from -3.9 to +3.9 ns, read 0.5 ns after the falling edge of ref with the done rule) gave the right sign in all 22 cases. Lags from -3.0 to -1.0 ns and from +1.0 to +3.9 ns read full scale (-202 and +202 half steps). Lags of -3.5, -3.8 and -3.9 ns read only -18 half steps, because the div of those cycles arrives while the later compares are still inside their re-arm pulse and some of them keep the decision of the cycle before. The sign stays right there, but the reading is not full scale, so the loop pulls in more slowly from near half a period. The same sweep with div 0.50 ns wide (N = 16) also gave the right sign in all 22 cases, with -18 half steps at -3.8 and -3.9 ns and full scale at -3.5 ns. Both runs held every output for at least 3.50 ns after the capture edge.
