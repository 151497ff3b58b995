# Loop logic

The loop logic runs on the reference clock (125 MHz). `pll_logic.sv` keeps the ports that the d_cosim wrapper and the decks use and connects one block a file:

| file | block |
|---|---|
| `pll_sequencer.sv` | start-up, band search, end-code and interpolated counts, gear changes, time limits |
| `pll_div_count.sv` | divider edge counter and its Gray-code crossing |
| `pll_divide.sv` | restoring divider shared by the calibration and the trim |
| `pll_filter.sv` | two-gear PI filter and the DAC modulator |
| `pll_trim.sv` | gain trim ramps, their fit and the low-gear gains |
| `pll_lock_detect.sv` | hand-over, lock and loss-of-lock counts |
| `pll_tdc_decode.sv` | TDC capture and the weighted error, with `tdc_weights.svh` |
| `pll_registers.sv` | register block |

After reset the logic waits 64 cycles for the bias and the ring, then searches the band at mid-code. Each search step holds the divider four cycles, releases it on a rising reference edge and counts divider edges over 64 cycles, so a count of at least 64 means that the band is at or above the target. The search ends on the highest band below the target and has counted the band above it too. Of these two bands we keep the one whose code for the target lies nearer mid-code. A count of c stands for c + 1/2, and the DAC's gain below mid-code is lower than above it, so the upper band is kept when 16 (2 c_upper - 127) < 13 (127 - 2 c_lower). At one count in 64 the choice is coarse, so a target near the middle of the two bands can still end more than 64 codes from mid-code. The kept band's codes 0 and 255 are then counted over 128 cycles each. A target outside the band moves the search one band toward it and counts that band's ends once, and a target still outside raises cal_fail with the divider held.

Inside the band the code is interpolated on the chord, counted once more and corrected on the secant toward the target. The secant cuts the bent frequency curve short, so one Newton step on the parabola through the three counts (codes 0, the interpolated code and 255) then moves the code onto that parabola, within the secant's ends. The three counts also give the oscillator gain at the target code, which scales the high gear for a 4 ps TDC step. div2 and the counter are then restarted together and the loop closes in the high gear. Once the error has stayed within the hand-over threshold for 16 cycles with a mean inside a quarter of it, the gain trim holds both filter paths and steps the held integrator by minus, plus, minus and plus two codes for 4, 8, 8 and 4 cycles. The least-squares slopes of the two 8-cycle ramps, fitted over the points inside the trim span, give G (half steps of phase a cycle for one DAC code). G sets both low-gear gains and, with the counted gain, the lock window of 10 ps and the hand-over threshold of twice that window. A ramp with fewer than seven points inside the span is taken again after a fresh acquisition with one-code steps, four times over. The retry fits, in every run of each ramp, the widest range of places k to 8 - k whose errors all lie inside the span (k from 0 to 2), or else within twice the span (k from 0 to 3).

Lock is asserted after 64 cycles in the low gear in which at most two errors lie outside the lock window. A third error outside starts the count again from the next cycle, so an error that alternates in and out of the window never locks. Lock is lost after 16 cycles of a saturated or unresolved TDC, or when the error spends 32 cycles of a 64-cycle frame outside the window, and the search then starts again.

The acquisition and the time from the trim (or, without a trim, from the hand-over) to lock have 256 cycles each. A miss restarts the divider once, from the calibrated code or the preset integrator. A second miss of the same limit raises cal_fail and moves to the hold state, in which the loop stays closed and keeps tracking in its gear with the divider running, so cal_fail never opens a loop that holds. A trim whose ramps have fewer than three points or whose G lies outside 0.5 to 25 also raises cal_fail and holds the loop closed in the high gear. Lock is not asserted in the hold state, and a start, a calibrate command or a ratio write leaves it.

The benches that start near lock write BAND, INTEGRATOR and the gains and then CONTROL with the start bit. The start skips the search and goes straight to the divider restart and the high gear, and then to the trim (when asked), the low gear and lock. The preset integrator reaches the DAC in the cycle it is loaded, so the ring already runs at it during the restart's cycles, before the divider is released. A preset start converts nothing, so the lock window and the hand-over keep their reset or written values. Writing LOCK_WINDOW leaves the hand-over alone, which lets a bench set the window for the TDC's own step (the settle bench converts it from a TDC sweep at the corner) while the acquisition still hands over at 10 half steps.

## Timing

| event | edge |
|---|---|
| TDC decisions and done captured | falling edge after reference edge n |
| retimed | rising edge n + 1 |
| DAC register loaded from them | rising edge n + 2 |
| first period that the correction moves | n + 2 to n + 3 |

The error is the sum of the weights of `tdc_weights.svh`, plus where q[k] is 1 and minus where it is 0, plus the direction constant TDC_OFFSET. An unresolved code (done low at capture) is taken as full scale with the sign of q[8], without the constant. The divider counter runs on div and is cleared by div_rst, which also holds the divider. Its Gray code is sampled by the reference edge that closes the window and passes a second flop.

## Loop gains

| gear | alpha | beta | bandwidth | peaking |
|---|---|---|---|---|
| low, after the trim | 0.125 | alpha / 128 | 4.2 MHz | 0.5 dB |
| high, from the counts | 0.11 | alpha / 32 | 4.0 MHz | 1.8 dB, under 3 dB for 0.45 to 2.5 times the estimated loop gain |

## Ports

| port | width | direction | use |
|---|---|---|---|
| ref_clk | 1 | in | reference clock |
| rst_n | 1 | in | synchronous reset, low active |
| div | 1 | in | divider output, counted during calibration |
| q | 9 | in | TDC decisions, q[8] the sign compare (1 when div lags ref), q[0] the last vernier compare |
| done | 1 | in | last TDC compare resolved |
| reg_we, reg_addr, reg_wdata | 1, 4, 16 | in | register write, taken on the rising edge |
| reg_rdata | 16 | out | register read, registered |
| band_therm | 15 | out | band thermometer code, unit k on when k < 15 - band |
| dac | 8 | out | DAC code |
| m | 2 | out | counter ratio, N = 16 + 2m |
| div_rst | 1 | out | holds div2 and the counter |
| lock, cal_fail | 1, 1 | out | status |

## Registers

| address | name | access | content |
|---|---|---|---|
| 0x0 | CONTROL | W | bit 0 start from the preset band and integrator, bit 1 trim after the start, bit 2 calibrate from the band search, bit 3 start in the low gear; reads bits 1 and 3 |
| 0x1 | BAND | W, R | preset band; reads the band in use |
| 0x2 | RATIO | W, R | m; a write after the start-up wait restarts the search |
| 0x3 | INTEGRATOR | W, R | preset code, 8.8; reads the integrator in use |
| 0x4 | TRIM | R | trimmed G, 8.8 half steps a cycle a code |
| 0x5 | LOCK_WINDOW | W, R | half steps, 5 after reset, set by a calibration |
| 0x6 | KP_LOW | W, R | 2^-16 DAC codes a half step, 2560 after reset, set by the trim |
| 0x7 | KI_LOW | W, R | 2^-20 DAC codes a half step, 320 after reset, set by the trim |
| 0x8 | KP_HIGH | W, R | 2^-16 DAC codes a half step, 2253 after reset, set by a calibration |
| 0x9 | KI_HIGH | W, R | 2^-20 DAC codes a half step, 1126 after reset, set by a calibration |
| 0xA | TRIM_SPAN | W, R | half steps fitted by the trim, 20 after reset |
| 0xB | STATUS | R | bits 7 to 3 state, bit 2 high gear, bit 1 cal_fail, bit 0 lock |
| 0xC | CODES | R | bits 15 to 8 DAC code, bits 7 to 0 error in half steps, saturated |
| 0xD | COUNT | R | last divider count |
| 0xE | GAIN | R | DAC codes a count at the target code, 6.10 |
| 0xF | HANDOVER | W, R | hand-over threshold of the acquisition in half steps (bits 8 to 0), 10 after reset, twice the lock window after a calibration |

The reset gains suit the target blocks (0.08% a code, 4 ps step, G of 3.2). The states are numbered in `pll_sequencer.sv` as in `pheasant/logic_deck.py` (`STATES`).

## Builds

`make -C rtl` builds the Verilator library for d_cosim from `pll_logic_cosim.v`, which packs the ports into one input and one output vector. `make -C rtl icarus` writes the RTL as Yosys (read_slang) elaborates it, for the cocotb bench in Icarus, which cannot read the TDC weight header. `make -C rtl lint` runs Verilator's lint on the whole logic and on each block alone, and compiles the Icarus source.
