// Sequencer, counted calibration, PI filter, gain trim, lock detection and registers of the pheasant-lanes PLL.

module pll_logic (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        div,            // divider output, counted during calibration
    input  logic [8:0]  q,              // TDC decisions, q[8] the sign compare
    input  logic        done,           // last TDC compare resolved
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic [14:0] band_therm,
    output logic [7:0]  dac,
    output logic [1:0]  m,
    output logic        div_rst,
    output logic        lock,
    output logic        cal_fail
);

    `include "tdc_weights.svh"

    // REGISTER ADDRESSES
    localparam logic [3:0] ADDR_CONTROL     = 4'h0;
    localparam logic [3:0] ADDR_BAND        = 4'h1;
    localparam logic [3:0] ADDR_RATIO       = 4'h2;
    localparam logic [3:0] ADDR_INTEGRATOR  = 4'h3;
    localparam logic [3:0] ADDR_TRIM        = 4'h4;
    localparam logic [3:0] ADDR_LOCK_WINDOW = 4'h5;
    localparam logic [3:0] ADDR_KP_LOW      = 4'h6;
    localparam logic [3:0] ADDR_KI_LOW      = 4'h7;
    localparam logic [3:0] ADDR_KP_HIGH     = 4'h8;
    localparam logic [3:0] ADDR_KI_HIGH     = 4'h9;
    localparam logic [3:0] ADDR_TRIM_SPAN   = 4'hA;
    localparam logic [3:0] ADDR_STATUS      = 4'hB;
    localparam logic [3:0] ADDR_CODES       = 4'hC;
    localparam logic [3:0] ADDR_COUNT       = 4'hD;
    localparam logic [3:0] ADDR_GAIN        = 4'hE;
    localparam logic [3:0] ADDR_HANDOVER    = 4'hF;

    // FIXED POINT
    // Kp is in 2^-16 DAC codes per half step of the TDC, Ki in 2^-20; the integrator
    // keeps 20 bits below the DAC LSB. G is the trimmed loop gain in half steps of
    // phase a reference cycle for one DAC code, in 8.8.
    localparam int FRACTION = 20;
    localparam int WORD     = 8 + FRACTION;
    localparam int ERROR_W  = 10;

    // Loop targets: alpha is the proportional and beta the integral phase correction a
    // cycle for a unit error, with the two-cycle delay of this filter.
    //   low gear  alpha 0.125, beta alpha/128: 4.2 MHz, 0.5 dB of peaking
    //   high gear alpha 0.11, beta alpha/32: 4.0 MHz, 1.8 dB; its integral pulls a
    //             frequency error in with a time constant of 32 cycles
    // The high gear is set before the TDC step is known, so it must stand a loop gain of
    // 0.45 to 2.5 times its estimate (TDC steps of 1.9 to 6 ps and the counting error),
    // over which its peaking stays under 3 dB.
    localparam logic [31:0] KP_LOW_TARGET  = 32'd2097152;   // 0.125 * 2^16 * 256
    localparam logic [31:0] KI_LOW_TARGET  = 32'd262144;    // 0.125/128 * 2^20 * 256
    // The high gear is scaled from the counts before the TDC step is known, so it takes
    // the target step of 4 ps: G = 2 * 8 ns / 4 ps * dc / (128 * dcode) = 31.25 dc/dcode.
    localparam logic [31:0] KP_HIGH_TARGET = 32'd236223;    // 0.11 * 2^16 / 31.25 * 2^10
    localparam logic [31:0] KI_HIGH_TARGET = 32'd118111;    // 0.11/32 * 2^20 / 31.25 * 2^10

    // Reset gains for the preset path, at the target blocks (0.08% a code, 4 ps step, G 3.2)
    localparam logic [15:0] KP_LOW_RESET      = 16'd2560;
    localparam logic [15:0] KI_LOW_RESET      = 16'd320;
    localparam logic [15:0] KP_HIGH_RESET     = 16'd2253;
    localparam logic [15:0] KI_HIGH_RESET     = 16'd1126;
    localparam logic [7:0]  LOCK_WINDOW_RESET = 8'd5;      // 10 ps at the 4 ps step
    localparam logic [8:0]  HANDOVER_RESET    = 9'd10;     // twice the reset window
    localparam logic [7:0]  TRIM_SPAN_RESET   = 8'd20;     // 40 ps at the 4 ps step
    localparam logic [3:0]  BAND_RESET        = 4'd8;
    localparam logic [1:0]  RATIO_RESET       = 2'd2;      // N = 20
    localparam logic [15:0] INTEGRATOR_RESET  = 16'h8000;

    // Lock window of 10 ps: half steps = G * dcode / (1600 * dc) for a 8 ns reference,
    // with dcode / dc the gain ratio in 6.10.
    localparam logic [15:0] WINDOW_DIVISOR = 16'd1600;

    // TRIM GAIN LIMITS (8.8)
    localparam logic [15:0] TRIM_G_MIN = 16'd128;          // 0.5 half steps a cycle a code
    localparam logic [15:0] TRIM_G_MAX = 16'd6400;         // 25

    // COUNTS AND TIMES IN REFERENCE CYCLES
    localparam int STARTUP_CYCLES  = 64;
    localparam int SETTLE_CYCLES   = 4;
    localparam int SEARCH_WINDOW   = 64;
    localparam int END_WINDOW      = 128;
    localparam int RESTART_CYCLES  = 2;
    localparam int SKIP_CYCLES     = 2;
    localparam int ACQUIRE_CYCLES  = 16;
    localparam int TIMEOUT_CYCLES  = 256;
    localparam int LOCK_CYCLES     = 64;
    localparam int SATURATED_LOSS  = 16;
    localparam int FRAME_CYCLES    = 64;
    localparam int FRAME_LOSS      = 32;

    typedef enum logic [4:0] {
        S_STARTUP    = 5'd0,
        S_SEARCH     = 5'd1,
        S_END_LOW    = 5'd2,
        S_END_HIGH   = 5'd3,
        S_INTERP_DIV = 5'd4,
        S_INTERP     = 5'd5,
        S_SECANT_DIV = 5'd6,
        S_HIGH_KP    = 5'd7,
        S_HIGH_KI    = 5'd8,
        S_RESTART    = 5'd9,
        S_SKIP       = 5'd10,
        S_ACQUIRE    = 5'd11,
        S_TRIM       = 5'd12,
        S_TRIM_CALC  = 5'd13,
        S_TRACK      = 5'd14,
        S_LOCKED     = 5'd15,
        S_FAIL       = 5'd16,
        S_CURVE      = 5'd17,
        S_CURVE_DIV  = 5'd18
    } state_t;

    // ERROR FROM THE DECISIONS
    localparam int FULL_SCALE = TDC_WEIGHT[0] + TDC_WEIGHT[1] + TDC_WEIGHT[2] + TDC_WEIGHT[3]
                              + TDC_WEIGHT[4] + TDC_WEIGHT[5] + TDC_WEIGHT[6] + TDC_WEIGHT[7]
                              + TDC_WEIGHT[8];

    // TDC CAPTURE
    // Decisions are captured on the falling edge of ref and retimed on the rising edge,
    // so the filter has a whole cycle and the DAC loads one cycle after the retiming.
    logic [8:0] q_fall, q_held;
    logic       done_fall, done_held;

    always_ff @(negedge ref_clk) begin
        if (!rst_n) begin
            q_fall    <= '0;
            done_fall <= 1'b0;
        end else begin
            q_fall    <= q;
            done_fall <= done;
        end
    end

    always_ff @(posedge ref_clk) begin
        if (!rst_n) begin
            q_held    <= '0;
            done_held <= 1'b0;
        end else begin
            q_held    <= q_fall;
            done_held <= done_fall;
        end
    end

    logic signed [ERROR_W-1:0] error_sum, error;

    // TDC_OFFSET holds the mean difference of the stages' two directions, which adds to
    // every code, saturated ones included.
    always_comb begin
        error_sum = ERROR_W'(TDC_OFFSET);
        for (int k = 0; k < TDC_COMPARES; k++)
            error_sum = q_held[k] ? error_sum + ERROR_W'(TDC_WEIGHT[k])
                                  : error_sum - ERROR_W'(TDC_WEIGHT[k]);
    end

    // An unresolved code keeps only the sign compare, so a late divider edge is never
    // read as a correction of the wrong sign.
    assign error = done_held ? error_sum
                 : q_held[8] ? ERROR_W'(FULL_SCALE + TDC_OFFSET) : ERROR_W'(TDC_OFFSET - FULL_SCALE);

    logic [ERROR_W-1:0] error_size;
    assign error_size = error < 0 ? ERROR_W'(-error) : ERROR_W'(error);

    logic saturated;
    assign saturated = !done_held || error == ERROR_W'(FULL_SCALE + TDC_OFFSET)
                    || error == ERROR_W'(TDC_OFFSET - FULL_SCALE);

    // REGISTERS
    state_t           state;
    logic [3:0]       band, band_preset;
    logic [15:0]      integrator_preset;
    logic [15:0]      kp_low, ki_low, kp_high, ki_high;
    logic [7:0]       lock_window, trim_span;
    logic [8:0]       handover;                   // acquisition's hand-over, half steps
    logic             trim_enable, start_low;
    logic             gear;                       // 1 is the high gear
    logic             calibrated;                 // counts of this sequence are valid
    logic             band_retried, acquire_retried, trim_retried;
    logic [8:0]       timer;
    logic [1:0]       search_bit;
    logic [WORD-1:0]  integrator;
    logic [7:0]       residue;
    logic             measuring, counting;
    logic [9:0]       count_low, count_high, count_mid, count_last;
    logic [7:0]       code_mid, code_target;
    logic [15:0]      gain_ratio;                 // DAC codes a count at the target, 6.10
    logic [15:0]      trim_gain;
    logic             trim_fine;                  // ramps of one code, not two
    logic [4:0]       trim_phase;                 // place in the 24-cycle ramp pattern
    logic [1:0]       trim_run;
    logic [2:0]       calc_step;
    logic [15:0]      slope_fall;                 // magnitude, 8.8 half steps a cycle
    logic [6:0]       in_window;
    logic signed [14:0] window_sum;               // error summed over the cycles in window
    logic [4:0]       saturated_count;
    logic [5:0]       frame_count;
    logic [6:0]       frame_outside;

    // DIVIDER COUNTER
    // Runs on div and is cleared by div_rst, which holds the divider itself in reset, so
    // the clear never races a div edge. Its Gray code is sampled by the reference edge
    // that closes the window and crosses through a second flop.
    logic [9:0] div_count, div_gray;

    always_ff @(posedge div or posedge div_rst) begin
        if (div_rst) begin
            div_count <= '0;
            div_gray  <= '0;
        end else begin
            div_count <= div_count + 10'd1;
            div_gray  <= (div_count + 10'd1) ^ ((div_count + 10'd1) >> 1);
        end
    end

    logic [9:0] gray_sample, gray_sync, count_binary;

    always_ff @(posedge ref_clk) begin
        if (!rst_n) begin
            gray_sample <= '0;
            gray_sync   <= '0;
        end else begin
            gray_sample <= div_gray;
            gray_sync   <= gray_sample;
        end
    end

    always_comb begin
        for (int k = 0; k < 10; k++)
            count_binary[k] = ^(gray_sync >> k);
    end

    // SHARED DIVIDER
    // Restoring division, one quotient bit a cycle, for the few ratios of the calibration.
    // A quotient wider than 16 bits saturates.
    logic        divide_start, divide_busy, divide_overflow;
    logic [31:0] divide_numerator;
    logic [15:0] divide_denominator, divide_quotient, divide_low;
    logic [15:0] divide_partial;                  // remainder so far, below the divisor
    logic [3:0]  divide_bit;
    logic [16:0] divide_shifted;

    assign divide_shifted = {divide_partial, divide_low[15]};

    always_ff @(posedge ref_clk) begin
        if (!rst_n) begin
            divide_busy     <= 1'b0;
            divide_overflow <= 1'b0;
            divide_partial  <= '0;
            divide_low      <= '0;
            divide_quotient <= '0;
            divide_bit      <= '0;
        end else if (divide_start) begin
            divide_busy     <= 1'b1;
            divide_overflow <= divide_numerator[31:16] >= divide_denominator;
            divide_partial  <= divide_numerator[31:16];
            divide_low      <= divide_numerator[15:0];
            divide_quotient <= '0;
            divide_bit      <= 4'd15;
        end else if (divide_busy) begin
            if (divide_shifted >= {1'b0, divide_denominator}) begin
                divide_partial  <= 16'(divide_shifted - {1'b0, divide_denominator});
                divide_quotient <= {divide_quotient[14:0], 1'b1};
            end else begin
                divide_partial  <= divide_shifted[15:0];
                divide_quotient <= {divide_quotient[14:0], 1'b0};
            end
            divide_low <= divide_low << 1;
            if (divide_bit == 0)
                divide_busy <= 1'b0;
            else
                divide_bit <= divide_bit - 4'd1;
        end
    end

    logic        divide_ready;
    logic [15:0] divide_result;
    assign divide_ready  = !divide_start && !divide_busy;
    assign divide_result = divide_overflow ? 16'hFFFF : divide_quotient;

    // TRIM FIT
    // Least-squares slope of each ramp over the points inside the trim span, x running
    // 0 to 8 along the ramp and y the error in half steps. Ramp 0 has the raised code.
    logic [5:0]         fit_points [2];
    logic [7:0]         fit_x      [2];
    logic [9:0]         fit_xx     [2];
    logic signed [15:0] fit_y      [2];
    logic signed [18:0] fit_xy     [2];
    logic signed [23:0] fit_cxy;
    logic [15:0]        fit_cxx;
    logic               fit_ramp;                       // ramp whose slope is formed

    // One ramp at a time shares the multipliers: ramp 0 for the first division, ramp 1
    // for the second.
    assign fit_ramp = calc_step != 3'd0;
    assign fit_cxy  = 24'($signed({1'b0, fit_points[fit_ramp]})) * 24'(fit_xy[fit_ramp])
                    - 24'($signed({1'b0, fit_x[fit_ramp]})) * 24'(fit_y[fit_ramp]);
    assign fit_cxx  = 16'(fit_points[fit_ramp]) * 16'(fit_xx[fit_ramp])
                    - 16'(fit_x[fit_ramp]) * 16'(fit_x[fit_ramp]);

    logic [23:0] fit_cxy_size;
    assign fit_cxy_size = fit_cxy < 0 ? 24'(-fit_cxy) : 24'(fit_cxy);

    // An error of edge j reaches this logic at edge j + 2 of the trim, so ramp 0 (edges
    // 4 to 12 after the first step) is seen at trim times 6 to 14 and ramp 1 at 14 to 22.
    logic [3:0] ramp_x [2];
    logic       ramp_on [2];
    logic       fit_take [2];

    // The retry runs the pattern four times and fits all runs together.
    assign ramp_on[0] = trim_phase >= 5'd6 && trim_phase <= 5'd14;
    assign ramp_on[1] = trim_phase >= 5'd14 && trim_phase <= 5'd22;
    assign ramp_x[0]  = 4'(trim_phase - 5'd6);
    assign ramp_x[1]  = 4'(trim_phase - 5'd14);

    // A point is fitted when its error lies inside the span.
    always_comb begin
        for (int r = 0; r < 2; r++)
            fit_take[r] = ramp_on[r] && done_held && !trim_fine && error_size <= ERROR_W'(trim_span);
    end

    // RETRY RANGES
    // The retry fits, in each run of each ramp, the widest range of places k to 8 - k
    // whose errors all lie inside the span (k of 0 to 2), or else within twice the span
    // (k of 0 to 3). Points chosen one by one by their error bias the slope low, and a
    // fixed range of five middle points leaves the TDC's quantisation, which every run
    // repeats, as the larger error.
    localparam int RANGES = 4;

    logic signed [15:0] range_y           [2*RANGES];
    logic signed [18:0] range_xy          [2*RANGES];
    logic               range_near        [2*RANGES];     // every point inside the span
    logic               range_inside      [2*RANGES];     // every point within twice the span
    logic signed [15:0] range_y_next      [2*RANGES];
    logic signed [18:0] range_xy_next     [2*RANGES];
    logic               range_near_next   [2*RANGES];
    logic               range_inside_next [2*RANGES];
    logic [1:0]         range_pick        [2];
    logic               range_found       [2];
    logic               point_near, point_inside;

    assign point_near   = done_held && error_size <= ERROR_W'(trim_span);
    assign point_inside = done_held && {1'b0, error_size} <= {2'b00, trim_span, 1'b0};

    always_comb begin
        for (int r = 0; r < 2; r++) begin
            for (int k = 0; k < RANGES; k++) begin
                range_y_next[r*RANGES+k]      = (ramp_x[r] == 0 ? 16'sd0 : range_y[r*RANGES+k])
                                              + (ramp_x[r] >= 4'(k) && ramp_x[r] <= 4'(8 - k) ? 16'(error) : 16'sd0);
                range_xy_next[r*RANGES+k]     = (ramp_x[r] == 0 ? 19'sd0 : range_xy[r*RANGES+k])
                                              + (ramp_x[r] >= 4'(k) && ramp_x[r] <= 4'(8 - k)
                                                 ? 19'(error) * 19'($signed({1'b0, ramp_x[r]})) : 19'sd0);
                range_near_next[r*RANGES+k]   = (ramp_x[r] == 0 || range_near[r*RANGES+k])
                                              && (point_near || ramp_x[r] < 4'(k) || ramp_x[r] > 4'(8 - k));
                range_inside_next[r*RANGES+k] = (ramp_x[r] == 0 || range_inside[r*RANGES+k])
                                              && (point_inside || ramp_x[r] < 4'(k) || ramp_x[r] > 4'(8 - k));
            end
            range_found[r] = 1'b0;
            range_pick[r]  = 2'd0;
            for (int k = RANGES - 2; k >= 0; k--) begin
                if (range_near_next[r*RANGES+k]) begin
                    range_found[r] = 1'b1;
                    range_pick[r]  = 2'(k);
                end
            end

            // fallback within twice the span
            if (!range_found[r]) begin
                for (int k = RANGES - 1; k >= 0; k--) begin
                    if (range_inside_next[r*RANGES+k]) begin
                        range_found[r] = 1'b1;
                        range_pick[r]  = 2'(k);
                    end
                end
            end
        end
    end

    // Sum of x squared over places k to 8 - k
    function automatic logic [9:0] range_sum_xx(input logic [1:0] k);
        case (k)
            2'd0:    return 10'd204;
            2'd1:    return 10'd140;
            2'd2:    return 10'd90;
            default: return 10'd50;
        endcase
    endfunction

    // Ramp 0 raises the code, so its slope must fall, and ramp 1 the other way.
    logic fit_enough, fit_fine, fit_sign;
    assign fit_enough = fit_points[0] >= 6'd3 && fit_points[1] >= 6'd3;
    assign fit_fine   = fit_points[0] >= 6'd7 && fit_points[1] >= 6'd7;
    assign fit_sign   = fit_ramp ? fit_cxy > 0 : fit_cxy < 0;

    // PI FILTER
    localparam int SUM = WORD + 8;

    logic filter_on;
    assign filter_on = state inside {S_ACQUIRE, S_TRIM_CALC, S_TRACK, S_LOCKED};

    logic signed [ERROR_W-1:0] error_used;
    assign error_used = filter_on ? error : '0;

    logic [15:0] kp, ki;
    assign kp = gear ? kp_high : kp_low;
    assign ki = gear ? ki_high : ki_low;

    logic signed [ERROR_W+16:0] proportional, integral;
    assign proportional = $signed({1'b0, kp}) * error_used;
    assign integral     = $signed({1'b0, ki}) * error_used;

    function automatic logic [WORD-1:0] clamp_word(input logic signed [SUM-1:0] value);
        if (value < 0)
            return '0;
        else if (value > $signed({{(SUM-WORD){1'b0}}, {WORD{1'b1}}}))
            return '1;
        else
            return value[WORD-1:0];
    endfunction

    logic signed [SUM-1:0] integrator_sum, output_sum;
    logic [WORD-1:0]       integrator_next, filter_word;

    assign integrator_sum  = $signed({{(SUM-WORD){1'b0}}, integrator}) + SUM'(integral);
    assign integrator_next = clamp_word(integrator_sum);
    assign output_sum      = $signed({{(SUM-WORD){1'b0}}, integrator_next})
                           + (SUM'(proportional) <<< (FRACTION - 16));
    assign filter_word     = clamp_word(output_sum);

    // TRIM STEP WORDS
    // The ramps step the held integrator, fraction and all, and the modulator keeps
    // dithering, so the mean of the two steps is exactly the frequency that was held.
    logic [WORD:0]   trim_step_word, trim_low_sum, trim_high_sum;
    logic [WORD-1:0] trim_low, trim_high;
    logic            trim_rising;
    assign trim_step_word = (WORD+1)'(1) << (trim_fine ? FRACTION : FRACTION + 1);
    assign trim_low_sum   = {1'b0, integrator} - trim_step_word;
    assign trim_high_sum  = {1'b0, integrator} + trim_step_word;
    assign trim_low       = trim_low_sum[WORD] ? '0 : trim_low_sum[WORD-1:0];
    assign trim_high      = trim_high_sum[WORD] ? '1 : trim_high_sum[WORD-1:0];
    assign trim_rising    = !(trim_phase < 5'd4 || (trim_phase >= 5'd12 && trim_phase < 5'd20));

    // DAC MODULATOR
    // First-order error feedback on the top eight fraction bits: the remainder is added
    // back next cycle, so the DAC LSB toggles at the reference rate with the right mean.
    logic [8:0] dither_sum, dac_sum;
    logic [7:0] dac_filter;

    /* verilator lint_off UNUSEDSIGNAL */
    logic [WORD-1:0] modulator_word;     // the modulator takes eight fraction bits
    /* verilator lint_on UNUSEDSIGNAL */
    assign modulator_word = state != S_TRIM ? filter_word : trim_rising ? trim_high : trim_low;

    assign dither_sum = {1'b0, modulator_word[FRACTION-1 -: 8]} + {1'b0, residue};
    assign dac_sum    = {1'b0, modulator_word[WORD-1:FRACTION]} + {8'd0, dither_sum[8]};
    assign dac_filter = dac_sum[8] ? 8'hFF : dac_sum[7:0];

    // SECANT CHOICE
    // The interpolated code is corrected on the secant to the end on the target's side.
    logic       target_below_mid;
    logic [7:0] secant_code_a;
    assign target_below_mid = count_mid >= 10'(END_WINDOW);
    assign secant_code_a    = target_below_mid ? 8'd0 : code_mid;

    // LOCAL GAIN
    // Three-point derivative of the count at the target code t through codes 0, m and 255:
    //   dc/dcode * m (255 - m) 255 = 255 A + (B - A) (2t - m)
    // with A = (cm - c0)(255 - m) and B = (c255 - cm) m.
    logic signed [10:0] count_rise_low, count_rise_high, target_offset;
    logic signed [19:0] rise_low, rise_high;
    logic signed [33:0] local_gain_numerator;
    logic [23:0]        local_gain_denominator;
    logic               local_gain_valid;

    assign count_rise_low   = $signed({1'b0, count_mid}) - $signed({1'b0, count_low});
    assign count_rise_high  = $signed({1'b0, count_high}) - $signed({1'b0, count_mid});
    assign rise_low         = 20'(count_rise_low) * 20'($signed({1'b0, 8'd255 - code_mid}));
    assign rise_high        = 20'(count_rise_high) * 20'($signed({1'b0, code_mid}));
    assign target_offset    = $signed({2'b00, code_target, 1'b0}) - $signed({3'b000, code_mid});
    assign local_gain_numerator = 34'(rise_low) * 34'sd255
                                + 34'(21'(rise_high) - 21'(rise_low)) * 34'(target_offset);
    assign local_gain_denominator = 24'(16'(code_mid) * 16'(8'd255 - code_mid)) * 24'd255;
    assign local_gain_valid = local_gain_numerator >= 34'sd256 && local_gain_numerator < (34'sd1 <<< 24);

    // CURVE CORRECTION
    // The secant cuts a bent curve short, by up to a dozen codes where the DAC's gain
    // changes along the band. A Newton step on the same parabola moves the code onto it:
    //   code += -2 D (P(t) - W + 1/2) / (2 D P'(t)), D = m (255 - m) 255,
    //   2 D (P(t) - W + 1/2) = D (2 c0 - 2 W + 1) + 2 t (255 A + (B - A)(t - m))
    // and 2 D P'(t) is twice the local gain numerator above. Both are scaled by 2^-9 to
    // suit the shared divider.
    logic signed [11:0] curve_offset;
    logic signed [28:0] curve_slope;
    logic signed [39:0] curve_residual;
    logic [39:0]        curve_residual_size;
    logic [7:0]         curve_code, curve_low, curve_high;

    assign curve_offset        = $signed({1'b0, count_low, 1'b0}) - 12'(2 * END_WINDOW - 1);
    assign curve_slope         = 29'(rise_low) * 29'sd255
                               + 29'(21'(rise_high) - 21'(rise_low)) * 29'($signed({2'b00, code_target}) - $signed({2'b00, code_mid}));
    assign curve_residual      = 40'($signed({1'b0, local_gain_denominator})) * 40'(curve_offset)
                               + 40'(curve_slope) * 40'($signed({2'b00, code_target, 1'b0}));
    assign curve_residual_size = curve_residual < 0 ? 40'(-curve_residual) : 40'(curve_residual);

    // The corrected code stays between the ends of the secant.
    assign curve_low  = secant_code_a;
    assign curve_high = target_below_mid ? code_mid : 8'd255;
    always_comb begin
        logic signed [17:0] moved;
        moved = curve_residual < 0 ? $signed({10'd0, code_target}) + $signed({2'b00, divide_result})
                                   : $signed({10'd0, code_target}) - $signed({2'b00, divide_result});
        curve_code = moved < $signed({10'd0, curve_low}) ? curve_low
                   : moved > $signed({10'd0, curve_high}) ? curve_high : 8'(moved);
    end

    function automatic logic [15:0] saturate_gain(input logic [47:0] value);
        return value > 48'hFFFF ? 16'hFFFF : value[15:0];
    endfunction

    // Code on a chord from its end a, in half counts:
    //   code = a + span * (2 (W - count_a) - 1) / (2 (count_b - count_a))
    function automatic logic [31:0] chord_numerator(input logic [7:0] span, input logic [9:0] count_a);
        return 32'(span) * 32'(2 * (END_WINDOW - 32'(count_a)) - 1);
    endfunction

    // Twice the difference of two counts, the denominator of a chord
    function automatic logic [15:0] half_counts(input logic [9:0] count_a, input logic [9:0] count_b);
        return {5'd0, 10'(count_b - count_a), 1'b0};
    endfunction

    // The acquisition hands over inside its own threshold, which a calibration sets to
    // twice the lock window, because the trim's two opposite ramps cancel the frequency
    // error left at that point. A written lock window leaves it alone, so a preset start
    // keeps the reset hand-over of 10 half steps whatever window it writes.
    logic near_zero;
    assign near_zero = state == S_ACQUIRE ? error_size <= ERROR_W'(handover)
                                       : error_size <= ERROR_W'(lock_window);

    // Settled integrator: a mean error within a quarter of the hand-over threshold
    logic [15:0] window_sum_size;
    logic        acquired_mean;
    assign window_sum_size = window_sum < 0 ? 16'(-window_sum) : 16'(window_sum);
    assign acquired_mean   = window_sum_size + 16'(error_size) <= {5'd0, handover, 2'd0};

    // REGISTER WRITES
    logic write_control, write_ratio, start, calibrate;
    assign write_control = reg_we && reg_addr == ADDR_CONTROL;
    assign write_ratio   = reg_we && reg_addr == ADDR_RATIO;
    assign start         = write_control && reg_wdata[0];
    assign calibrate     = write_control && reg_wdata[2];

    // SEQUENCE
    always_ff @(posedge ref_clk) begin
        if (!rst_n) begin
            state              <= S_STARTUP;
            band               <= BAND_RESET;
            band_preset        <= BAND_RESET;
            m                  <= RATIO_RESET;
            integrator         <= {INTEGRATOR_RESET[15:8], {FRACTION{1'b0}}};
            integrator_preset  <= INTEGRATOR_RESET;
            residue            <= '0;
            dac                <= INTEGRATOR_RESET[15:8];
            gear               <= 1'b1;
            kp_low             <= KP_LOW_RESET;
            ki_low             <= KI_LOW_RESET;
            kp_high            <= KP_HIGH_RESET;
            ki_high            <= KI_HIGH_RESET;
            lock_window        <= LOCK_WINDOW_RESET;
            handover           <= HANDOVER_RESET;
            trim_span          <= TRIM_SPAN_RESET;
            trim_enable        <= 1'b0;
            start_low          <= 1'b0;
            calibrated         <= 1'b0;
            band_retried       <= 1'b0;
            acquire_retried    <= 1'b0;
            trim_retried       <= 1'b0;
            timer              <= 9'(STARTUP_CYCLES - 1);
            search_bit         <= 2'd3;
            div_rst            <= 1'b1;
            measuring          <= 1'b0;
            counting           <= 1'b0;
            count_low          <= '0;
            count_high         <= '0;
            count_mid          <= '0;
            count_last         <= '0;
            code_mid           <= '0;
            code_target        <= '0;
            gain_ratio         <= '0;
            trim_gain          <= '0;
            trim_fine          <= 1'b0;
            trim_phase         <= '0;
            trim_run           <= '0;
            calc_step          <= '0;
            slope_fall         <= '0;
            in_window          <= '0;
            window_sum         <= '0;
            saturated_count    <= '0;
            frame_count        <= '0;
            frame_outside      <= '0;
            lock               <= 1'b0;
            cal_fail           <= 1'b0;
            divide_start       <= 1'b0;
            divide_numerator   <= '0;
            divide_denominator <= 16'd1;
            for (int k = 0; k < 2 * RANGES; k++) begin
                range_y[k]      <= '0;
                range_xy[k]     <= '0;
                range_near[k]   <= 1'b0;
                range_inside[k] <= 1'b0;
            end
            for (int r = 0; r < 2; r++) begin
                fit_points[r] <= '0;
                fit_x[r]      <= '0;
                fit_xx[r]     <= '0;
                fit_y[r]      <= '0;
                fit_xy[r]     <= '0;
            end
        end else begin
            divide_start <= 1'b0;

            // Every count holds the divider for SETTLE_CYCLES, releases it on a rising
            // edge, and reads the count two cycles after the window closes.
            if (measuring && timer != 0) begin
                timer <= timer - 9'd1;
            end else if (measuring && !counting) begin
                div_rst  <= 1'b0;
                counting <= 1'b1;
                timer    <= 9'((state == S_SEARCH ? SEARCH_WINDOW : END_WINDOW) + 1);
            end

            case (state)
                S_STARTUP: begin
                    div_rst <= 1'b1;
                    if (timer == 0) begin
                        state      <= S_SEARCH;
                        search_bit <= 2'd3;
                        band       <= 4'b1000;
                        dac        <= 8'd128;
                        measuring  <= 1'b1;
                        counting   <= 1'b0;
                        timer      <= 9'(SETTLE_CYCLES - 1);
                    end else begin
                        timer <= timer - 9'd1;
                    end
                end

                // Binary search at mid-code: a count of at least the window means that
                // the band is at or above the target.
                S_SEARCH: if (counting && timer == 0) begin
                    logic [3:0] decided;
                    decided = band;
                    if (count_binary >= 10'(SEARCH_WINDOW))
                        decided[search_bit] = 1'b0;
                    count_last <= count_binary;
                    counting   <= 1'b0;
                    div_rst    <= 1'b1;
                    timer      <= 9'(SETTLE_CYCLES - 1);
                    if (search_bit == 0) begin
                        band  <= decided;
                        state <= S_END_LOW;
                        dac   <= 8'd0;
                    end else begin
                        band       <= decided | (4'd1 << (search_bit - 2'd1));
                        search_bit <= search_bit - 2'd1;
                    end
                end

                S_END_LOW: if (counting && timer == 0) begin
                    count_low  <= count_binary;
                    count_last <= count_binary;
                    counting   <= 1'b0;
                    div_rst    <= 1'b1;
                    timer      <= 9'(SETTLE_CYCLES - 1);
                    if (count_binary < 10'(END_WINDOW)) begin
                        state <= S_END_HIGH;
                        dac   <= 8'd255;
                    end else if (!band_retried && band != 4'd0) begin
                        band_retried <= 1'b1;
                        band         <= band - 4'd1;
                    end else begin
                        state     <= S_FAIL;
                        measuring <= 1'b0;
                    end
                end

                S_END_HIGH: if (counting && timer == 0) begin
                    count_high <= count_binary;
                    count_last <= count_binary;
                    counting   <= 1'b0;
                    div_rst    <= 1'b1;
                    timer      <= 9'(SETTLE_CYCLES - 1);
                    if (count_binary >= 10'(END_WINDOW)) begin
                        state              <= S_INTERP_DIV;
                        measuring          <= 1'b0;
                        divide_start       <= 1'b1;
                        divide_numerator   <= chord_numerator(8'd255, count_low);
                        divide_denominator <= half_counts(count_low, count_binary);
                    end else if (!band_retried && band != 4'd15) begin
                        band_retried <= 1'b1;
                        band         <= band + 4'd1;
                        state        <= S_END_LOW;
                        dac          <= 8'd0;
                    end else begin
                        state     <= S_FAIL;
                        measuring <= 1'b0;
                    end
                end

                // The middle count stays clear of the ends so that both secants and the
                // local gain can be read from it.
                S_INTERP_DIV: if (divide_ready) begin
                    logic [7:0] middle;
                    middle = divide_result > 16'd223 ? 8'd223
                           : divide_result < 16'd32 ? 8'd32 : 8'(divide_result);
                    code_mid  <= middle;
                    dac       <= middle;
                    state     <= S_INTERP;
                    measuring <= 1'b1;
                    timer     <= 9'(SETTLE_CYCLES - 1);
                end

                S_INTERP: if (counting && timer == 0) begin
                    count_mid    <= count_binary;
                    count_last   <= count_binary;
                    counting     <= 1'b0;
                    measuring    <= 1'b0;
                    div_rst      <= 1'b1;
                    state        <= S_SECANT_DIV;
                    divide_start <= 1'b1;
                    if (count_binary >= 10'(END_WINDOW)) begin
                        divide_numerator   <= chord_numerator(code_mid, count_low);
                        divide_denominator <= half_counts(count_low, count_binary);
                    end else begin
                        divide_numerator   <= chord_numerator(8'd255 - code_mid, count_binary);
                        divide_denominator <= half_counts(count_binary, count_high);
                    end
                end

                S_SECANT_DIV: if (divide_ready) begin
                    logic [8:0] corrected;
                    corrected = 9'(secant_code_a) + 9'(divide_result);
                    code_target <= corrected[8] ? 8'd255 : corrected[7:0];
                    calibrated  <= 1'b1;
                    state       <= S_CURVE;
                end

                S_CURVE: if (divide_ready) begin
                    if (local_gain_valid) begin
                        state              <= S_CURVE_DIV;
                        divide_start       <= 1'b1;
                        divide_numerator   <= 32'(curve_residual_size >> 9)
                                            + 32'(local_gain_numerator >>> 9);
                        divide_denominator <= 16'(local_gain_numerator >>> 8);
                    end else begin
                        state <= S_HIGH_KP;
                    end
                end

                S_CURVE_DIV: if (divide_ready) begin
                    code_target <= curve_code;
                    state       <= S_HIGH_KP;
                end

                // Codes a count at the target from the three counts, or from the whole
                // chord where the curve reads flat or falling there.
                S_HIGH_KP: if (divide_ready) begin
                    state        <= S_HIGH_KI;
                    divide_start <= 1'b1;
                    if (local_gain_valid) begin
                        divide_numerator   <= {6'd0, local_gain_denominator, 2'd0};
                        divide_denominator <= 16'(local_gain_numerator >>> 8);
                    end else begin
                        divide_numerator   <= 32'd255 << 10;
                        divide_denominator <= 16'(count_high - count_low);
                    end
                end

                S_HIGH_KI: if (divide_ready) begin
                    gain_ratio <= divide_result;
                    kp_high    <= saturate_gain((48'(KP_HIGH_TARGET) * 48'(divide_result)) >> 20);
                    ki_high    <= saturate_gain((48'(KI_HIGH_TARGET) * 48'(divide_result)) >> 20);
                    integrator <= {code_target, {FRACTION{1'b0}}};
                    residue    <= '0;
                    state      <= S_RESTART;
                    timer      <= 9'(RESTART_CYCLES - 1);
                    div_rst    <= 1'b1;
                end

                // Divider restart: div2 and the counter are held and released together on
                // a rising edge; the codes that still belong to the reset are skipped.
                S_RESTART: begin
                    dac     <= integrator[WORD-1:FRACTION];
                    div_rst <= 1'b1;
                    if (timer == 0) begin
                        div_rst      <= 1'b0;
                        trim_retried <= 1'b0;
                        state        <= S_SKIP;
                        timer   <= 9'(SKIP_CYCLES - 1);
                    end else begin
                        timer <= timer - 9'd1;
                    end
                end

                S_SKIP: begin
                    if (timer == 0) begin
                        state     <= S_ACQUIRE;
                        gear      <= !start_low;
                        timer     <= 9'(TIMEOUT_CYCLES - 1);
                        in_window <= '0;
                    end else begin
                        timer <= timer - 9'd1;
                    end
                end

                S_ACQUIRE, S_TRACK: begin
                    integrator <= integrator_next;
                    residue    <= dither_sum[7:0];
                    dac        <= dac_filter;
                    in_window  <= near_zero ? in_window + 7'd1 : '0;
                    window_sum <= near_zero ? window_sum + 15'(error) : '0;
                    timer      <= timer - 9'd1;

                    if (timer == 0) begin
                        // acquisition timed out
                        in_window <= '0;
                        if (acquire_retried) begin
                            state <= S_FAIL;
                        end else begin
                            acquire_retried <= 1'b1;
                            integrator      <= calibrated ? {code_target, {FRACTION{1'b0}}}
                                                          : {integrator_preset, {(FRACTION-8){1'b0}}};
                            residue         <= '0;
                            gear            <= 1'b1;
                            state           <= S_RESTART;
                            timer           <= 9'(RESTART_CYCLES - 1);
                            div_rst         <= 1'b1;
                        end
                    end else if (near_zero) begin
                        // The trim also needs a settled integrator, which shows as a mean
                        // error within a quarter of the hand-over; until then the window
                        // restarts.
                        if (state == S_ACQUIRE && in_window == 7'(ACQUIRE_CYCLES - 1)) begin
                            in_window  <= '0;
                            window_sum <= '0;
                            if (!(calibrated || trim_enable)) begin
                                state <= S_TRACK;
                                gear  <= 1'b0;
                                timer <= 9'(TIMEOUT_CYCLES - 1);
                            end else if (acquired_mean) begin
                                state     <= S_TRIM;
                                trim_phase <= '0;
                                trim_run   <= '0;
                                trim_fine <= trim_retried;
                            end
                        end
                        if (state == S_TRACK && in_window == 7'(LOCK_CYCLES - 1)) begin
                            state           <= S_LOCKED;
                            lock            <= 1'b1;
                            saturated_count <= '0;
                            frame_count     <= '0;
                            frame_outside   <= '0;
                        end
                    end
                end

                // Loss of lock: a saturated TDC for 16 cycles, or a limit cycle that spends
                // half of a 64-cycle frame beyond the window. Either restarts the search.
                S_LOCKED: begin
                    integrator      <= integrator_next;
                    residue         <= dither_sum[7:0];
                    dac             <= dac_filter;
                    saturated_count <= saturated ? saturated_count + 5'd1 : '0;
                    frame_count     <= frame_count + 6'd1;
                    if (frame_count == 6'(FRAME_CYCLES - 1))
                        frame_outside <= '0;
                    else if (error_size > ERROR_W'(lock_window))
                        frame_outside <= frame_outside + 7'd1;

                    if ((saturated && saturated_count == 5'(SATURATED_LOSS - 1))
                            || frame_outside >= 7'(FRAME_LOSS)) begin
                        lock            <= 1'b0;
                        state           <= S_SEARCH;
                        calibrated      <= 1'b0;
                        band_retried    <= 1'b0;
                        acquire_retried <= 1'b0;
                        gear            <= 1'b1;
                        search_bit      <= 2'd3;
                        band            <= 4'b1000;
                        dac             <= 8'd128;
                        measuring       <= 1'b1;
                        counting        <= 1'b0;
                        div_rst         <= 1'b1;
                        timer           <= 9'(SETTLE_CYCLES - 1);
                    end
                end

                // Gain trim: both filter paths are held and the DAC steps to the held code
                // minus, plus, minus and plus the trim step for 4, 8, 8 and 4 cycles, so
                // both fitted ramps run through the phase that the loop held.
                S_TRIM: begin
                    trim_phase <= trim_phase == 5'd23 ? 5'd0 : trim_phase + 5'd1;
                    if (trim_phase == 5'd23)
                        trim_run <= trim_run + 2'd1;
                    residue   <= dither_sum[7:0];
                    dac       <= dac_filter;

                    for (int r = 0; r < 2; r++) begin
                        if (trim_run == 0 && trim_phase == 5'd0) begin
                            fit_points[r] <= '0;
                            fit_x[r]      <= '0;
                            fit_xx[r]     <= '0;
                            fit_y[r]      <= '0;
                            fit_xy[r]     <= '0;
                        end else if (fit_take[r]) begin
                            fit_points[r] <= fit_points[r] + 6'd1;
                            fit_x[r]      <= fit_x[r] + 8'(ramp_x[r]);
                            fit_xx[r]     <= fit_xx[r] + 10'(ramp_x[r]) * 10'(ramp_x[r]);
                            fit_y[r]      <= fit_y[r] + 16'(error);
                            fit_xy[r]     <= fit_xy[r] + 19'(error) * 19'($signed({1'b0, ramp_x[r]}));
                        end else if (trim_fine && ramp_x[r] == 4'd8 && ramp_on[r] && range_found[r]) begin
                            fit_points[r] <= fit_points[r] + 6'(4'd9 - {1'b0, range_pick[r], 1'b0});
                            fit_x[r]      <= fit_x[r] + 8'(6'd36 - {1'b0, range_pick[r], 3'd0});
                            fit_xx[r]     <= fit_xx[r] + range_sum_xx(range_pick[r]);
                            fit_y[r]      <= fit_y[r] + range_y_next[r*RANGES+int'(range_pick[r])];
                            fit_xy[r]     <= fit_xy[r] + range_xy_next[r*RANGES+int'(range_pick[r])];
                        end

                        if (ramp_on[r]) begin
                            for (int k = 0; k < RANGES; k++) begin
                                range_y[r*RANGES+k]      <= range_y_next[r*RANGES+k];
                                range_xy[r*RANGES+k]     <= range_xy_next[r*RANGES+k];
                                range_near[r*RANGES+k]   <= range_near_next[r*RANGES+k];
                                range_inside[r*RANGES+k] <= range_inside_next[r*RANGES+k];
                            end
                        end
                    end

                    if (trim_phase == 5'd23 && (trim_run == 2'd3 || !trim_fine)) begin
                        state     <= S_TRIM_CALC;
                        calc_step <= '0;
                    end
                end

                // Trim result: the slope magnitudes of both ramps give G, which sets both
                // low-gear gains and, after a calibration, the lock window and the
                // hand-over. The loop runs on in the high gear meanwhile.
                S_TRIM_CALC: begin
                    integrator <= integrator_next;
                    residue    <= dither_sum[7:0];
                    dac        <= dac_filter;

                    if (divide_ready) begin
                        calc_step    <= calc_step + 3'd1;
                        divide_start <= 1'b1;
                        case (calc_step)
                            // A ramp with few points inside the span, or with a slope of
                            // the wrong sign, is taken again with steps of one code after a
                            // fresh acquisition, once.
                            3'd0, 3'd1: begin
                                if (calc_step == 3'd1)
                                    slope_fall <= divide_result;
                                divide_numerator   <= 32'(fit_cxy_size) << 8;
                                divide_denominator <= fit_cxx;
                                if ((calc_step == 3'd0 && !fit_fine || !fit_sign) && !trim_retried) begin
                                    divide_start <= 1'b0;
                                    trim_retried <= 1'b1;
                                    state        <= S_ACQUIRE;
                                    in_window    <= '0;
                                    window_sum   <= '0;
                                    timer        <= 9'(TIMEOUT_CYCLES - 1);
                                end else if (!fit_enough || !fit_sign) begin
                                    divide_start <= 1'b0;
                                    state        <= S_FAIL;
                                end
                            end
                            3'd2: begin
                                logic [16:0] gain_sum;
                                logic [15:0] gain;
                                gain_sum = 17'(slope_fall) + 17'(divide_result);
                                gain     = trim_fine ? 16'(gain_sum >> 1) : 16'(gain_sum >> 2);
                                trim_gain  <= gain;
                                divide_numerator   <= KP_LOW_TARGET;
                                divide_denominator <= gain;
                                if (gain < TRIM_G_MIN || gain > TRIM_G_MAX) begin
                                    divide_start <= 1'b0;
                                    state        <= S_FAIL;
                                end
                            end
                            3'd3: begin
                                kp_low             <= divide_result;
                                divide_numerator   <= KI_LOW_TARGET;
                                divide_denominator <= trim_gain;
                            end
                            3'd4: begin
                                ki_low             <= divide_result;
                                divide_numerator   <= ((32'(trim_gain) * 32'(gain_ratio)) >> 10)
                                                    + 32'(WINDOW_DIVISOR / 2);
                                divide_denominator <= WINDOW_DIVISOR;
                                if (!calibrated)
                                    divide_start <= 1'b0;
                            end
                            default: begin
                                logic [7:0] window;
                                window = divide_result < 16'd2 ? 8'd2
                                       : divide_result > 16'd255 ? 8'd255 : 8'(divide_result);
                                divide_start <= 1'b0;
                                if (calibrated) begin
                                    lock_window <= window;
                                    handover    <= {window, 1'b0};
                                end
                                state     <= S_TRACK;
                                gear      <= 1'b0;
                                in_window <= '0;
                                timer     <= 9'(TIMEOUT_CYCLES - 1);
                            end
                        endcase
                    end
                end

                S_FAIL: begin
                    cal_fail  <= 1'b1;
                    lock      <= 1'b0;
                    div_rst   <= 1'b1;
                    measuring <= 1'b0;
                    counting  <= 1'b0;
                end

                default: state <= S_FAIL;
            endcase

            // REGISTER WRITES
            if (reg_we) begin
                case (reg_addr)
                    ADDR_BAND:        band_preset       <= reg_wdata[3:0];
                    ADDR_RATIO:       m                 <= reg_wdata[1:0];
                    ADDR_INTEGRATOR:  integrator_preset <= reg_wdata;
                    ADDR_LOCK_WINDOW: lock_window       <= reg_wdata[7:0];
                    ADDR_KP_LOW:      kp_low            <= reg_wdata;
                    ADDR_KI_LOW:      ki_low            <= reg_wdata;
                    ADDR_KP_HIGH:     kp_high           <= reg_wdata;
                    ADDR_KI_HIGH:     ki_high           <= reg_wdata;
                    ADDR_TRIM_SPAN:   trim_span         <= reg_wdata[7:0];
                    ADDR_HANDOVER:    handover          <= reg_wdata[8:0];
                    default: ;
                endcase
            end

            // A new ratio or a calibrate command runs the search again; a start goes
            // straight to the divider restart from the preset band and integrator.
            if (start) begin
                band            <= band_preset;
                integrator      <= {integrator_preset, {(FRACTION-8){1'b0}}};
                residue         <= '0;
                trim_enable     <= reg_wdata[1];
                start_low       <= reg_wdata[3];
                calibrated      <= 1'b0;
                acquire_retried <= 1'b0;
                lock            <= 1'b0;
                cal_fail        <= 1'b0;
                measuring       <= 1'b0;
                counting        <= 1'b0;
                div_rst         <= 1'b1;
                state           <= S_RESTART;
                timer           <= 9'(RESTART_CYCLES - 1);
            end else if (calibrate || (write_ratio && state != S_STARTUP)) begin
                trim_enable     <= 1'b0;
                start_low       <= 1'b0;
                calibrated      <= 1'b0;
                band_retried    <= 1'b0;
                acquire_retried <= 1'b0;
                lock            <= 1'b0;
                cal_fail        <= 1'b0;
                gear            <= 1'b1;
                search_bit      <= 2'd3;
                band            <= 4'b1000;
                dac             <= 8'd128;
                measuring       <= 1'b1;
                counting        <= 1'b0;
                div_rst         <= 1'b1;
                state           <= S_SEARCH;
                timer           <= 9'(SETTLE_CYCLES - 1);
            end
        end
    end

    // BAND DECODE
    // Unit k is on when k < 15 - band, so band 0 switches in all 15 units and is the
    // lowest frequency.
    always_comb begin
        for (int k = 0; k < 15; k++)
            band_therm[k] = k < 15 - int'(band);
    end

    // READ DATA
    logic [7:0] error_byte;
    assign error_byte = error > 127 ? 8'sd127 : error < -128 ? -8'sd128 : 8'(error);

    always_ff @(posedge ref_clk) begin
        if (!rst_n) begin
            reg_rdata <= '0;
        end else begin
            case (reg_addr)
                ADDR_CONTROL:     reg_rdata <= {12'd0, start_low, 1'b0, trim_enable, 1'b0};
                ADDR_BAND:        reg_rdata <= {12'd0, band};
                ADDR_RATIO:       reg_rdata <= {14'd0, m};
                ADDR_INTEGRATOR:  reg_rdata <= integrator[WORD-1:FRACTION-8];
                ADDR_TRIM:        reg_rdata <= trim_gain;
                ADDR_LOCK_WINDOW: reg_rdata <= {8'd0, lock_window};
                ADDR_KP_LOW:      reg_rdata <= kp_low;
                ADDR_KI_LOW:      reg_rdata <= ki_low;
                ADDR_KP_HIGH:     reg_rdata <= kp_high;
                ADDR_KI_HIGH:     reg_rdata <= ki_high;
                ADDR_TRIM_SPAN:   reg_rdata <= {8'd0, trim_span};
                ADDR_STATUS:      reg_rdata <= {8'd0, state, gear, cal_fail, lock};
                ADDR_CODES:       reg_rdata <= {dac, error_byte};
                ADDR_COUNT:       reg_rdata <= {6'd0, count_last};
                ADDR_GAIN:        reg_rdata <= gain_ratio;
                ADDR_HANDOVER:    reg_rdata <= {7'd0, handover};
                default:          reg_rdata <= '0;
            endcase
        end
    end

endmodule
