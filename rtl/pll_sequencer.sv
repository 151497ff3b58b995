// Start-up, counted band and code search, gear changes and the time limits of the loop.

module pll_sequencer (
    input  logic        ref_clk,
    input  logic        rst_n,

    // commands and settings
    input  logic        start,
    input  logic        restart_search,
    input  logic        trim_enable,
    input  logic        start_low,
    input  logic [3:0]  band_preset,
    input  logic [15:0] integrator_preset,

    // divider count
    input  logic [9:0]  count,

    // shared divider
    output logic        divide_start,
    output logic [31:0] divide_numerator,
    output logic [15:0] divide_denominator,
    input  logic        divide_ready,
    input  logic [15:0] divide_result,

    // filter
    output logic        filter_run,
    output logic        filter_load,
    output logic [15:0] filter_load_code,
    output logic        dac_set,
    output logic [7:0]  dac_code,
    output logic        dac_park,

    // trim
    output logic        trim_start,
    output logic        trim_clear_retry,
    input  logic        trim_ramping,
    input  logic        trim_calculating,
    input  logic        trim_retry,
    input  logic        trim_failed,
    input  logic        trim_finished,

    // lock detection
    output logic        acquiring,
    output logic        need_mean,
    output logic        tracking,
    output logic        locked,
    input  logic        acquired,
    input  logic        lock_found,
    input  logic        lock_lost,

    // high-gear gains from the counts
    output logic        high_load,
    output logic [15:0] kp_high_value,
    output logic [15:0] ki_high_value,

    output logic [4:0]  state,
    output logic [3:0]  band,
    output logic        gear,               // 1 is the high gear
    output logic        calibrated,         // counts of this sequence are valid
    output logic [9:0]  count_last,
    output logic [15:0] gain_ratio,         // DAC codes a count at the target code, 6.10
    output logic        div_rst,
    output logic        lock,
    output logic        cal_fail
);

    // The high gear is scaled from the counts before the TDC step is known, so it takes
    // the target step of 4 ps: G = 2 * 8 ns / 4 ps * dc / (128 * dcode) = 31.25 dc/dcode.
    // alpha 0.11, beta alpha/32: 4.0 MHz, 1.8 dB of peaking, under 3 dB for 0.45 to 2.5
    // times the estimated loop gain.
    localparam logic [31:0] KP_HIGH_TARGET = 32'd236223;    // 0.11 * 2^16 / 31.25 * 2^10
    localparam logic [31:0] KI_HIGH_TARGET = 32'd118111;    // 0.11/32 * 2^20 / 31.25 * 2^10

    // COUNTS AND TIMES IN REFERENCE CYCLES
    localparam int STARTUP_CYCLES = 64;
    localparam int SETTLE_CYCLES  = 4;
    localparam int SEARCH_WINDOW  = 64;
    localparam int END_WINDOW     = 128;
    localparam int RESTART_CYCLES = 2;
    localparam int SKIP_CYCLES    = 2;
    localparam int TIMEOUT_CYCLES = 256;

    localparam logic [4:0] S_STARTUP    = 5'd0;
    localparam logic [4:0] S_SEARCH     = 5'd1;
    localparam logic [4:0] S_END_LOW    = 5'd2;
    localparam logic [4:0] S_END_HIGH   = 5'd3;
    localparam logic [4:0] S_INTERP_DIV = 5'd4;
    localparam logic [4:0] S_INTERP     = 5'd5;
    localparam logic [4:0] S_SECANT_DIV = 5'd6;
    localparam logic [4:0] S_HIGH_KP    = 5'd7;
    localparam logic [4:0] S_HIGH_KI    = 5'd8;
    localparam logic [4:0] S_RESTART    = 5'd9;
    localparam logic [4:0] S_SKIP       = 5'd10;
    localparam logic [4:0] S_ACQUIRE    = 5'd11;
    localparam logic [4:0] S_TRIM       = 5'd12;
    localparam logic [4:0] S_TRIM_CALC  = 5'd13;
    localparam logic [4:0] S_TRACK      = 5'd14;
    localparam logic [4:0] S_LOCKED     = 5'd15;
    localparam logic [4:0] S_FAIL       = 5'd16;
    localparam logic [4:0] S_CURVE      = 5'd17;
    localparam logic [4:0] S_CURVE_DIV  = 5'd18;
    localparam logic [4:0] S_HOLD       = 5'd19;

    logic [8:0] timer;
    logic [1:0] search_bit;
    logic       measuring, counting;
    logic       band_retried, acquire_retried, lock_retried;
    logic [9:0] count_low, count_high, count_mid;
    logic [9:0] count_below, count_above;   // last search counts either side of the target
    logic       below_seen, above_seen;
    logic [7:0] code_mid, code_target;

    // STATE DECODE
    assign acquiring  = state == S_ACQUIRE;
    assign need_mean  = calibrated || trim_enable;
    assign tracking   = state == S_TRACK;
    assign locked     = state == S_LOCKED;
    assign filter_run = state == S_ACQUIRE || state == S_TRACK || state == S_LOCKED || state == S_HOLD
                     || state == S_TRIM_CALC || (state == S_TRIM && trim_calculating);
    assign trim_start = acquiring && acquired && need_mean && timer != 0;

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

    // BAND CHOICE
    // The search ends on the highest band below the target at mid-code, and has counted
    // the band above it as well. Of the two, the band whose code for the target lies
    // nearer mid-code is kept. Each count stands for half a count more than it reads, and
    // the DAC's gain below mid-code is lower than above it, so the upper band is kept when
    // its distance from the target, in half counts, is under 13/16 of the lower band's.
    logic        search_above;
    logic [9:0]  below_next, above_next;
    logic        below_next_seen, above_next_seen;
    logic [15:0] above_distance, below_distance;

    assign search_above    = count >= 10'(SEARCH_WINDOW);
    assign below_next      = search_above ? count_below : count;
    assign above_next      = search_above ? count : count_above;
    assign below_next_seen = below_seen || !search_above;
    assign above_next_seen = above_seen || search_above;
    assign above_distance  = 16'd16 * 16'({above_next, 1'b0} - 11'(2 * SEARCH_WINDOW - 1));
    assign below_distance  = 16'd13 * 16'(11'(2 * SEARCH_WINDOW - 1) - {below_next, 1'b0});

    // SEQUENCE
    always_ff @(posedge ref_clk) begin
        if (!rst_n) begin
            state              <= S_STARTUP;
            band               <= 4'd8;
            gear               <= 1'b1;
            calibrated         <= 1'b0;
            band_retried       <= 1'b0;
            acquire_retried    <= 1'b0;
            lock_retried       <= 1'b0;
            timer              <= 9'(STARTUP_CYCLES - 1);
            search_bit         <= 2'd3;
            div_rst            <= 1'b1;
            measuring          <= 1'b0;
            counting           <= 1'b0;
            count_low          <= '0;
            count_high         <= '0;
            count_mid          <= '0;
            count_last         <= '0;
            count_below        <= '0;
            count_above        <= '0;
            below_seen         <= 1'b0;
            above_seen         <= 1'b0;
            code_mid           <= '0;
            code_target        <= '0;
            gain_ratio         <= '0;
            lock               <= 1'b0;
            cal_fail           <= 1'b0;
            divide_start       <= 1'b0;
            divide_numerator   <= '0;
            divide_denominator <= 16'd1;
            filter_load        <= 1'b0;
            filter_load_code   <= '0;
            dac_set            <= 1'b0;
            dac_code           <= '0;
            dac_park           <= 1'b0;
            high_load          <= 1'b0;
            kp_high_value      <= '0;
            ki_high_value      <= '0;
            trim_clear_retry   <= 1'b0;
        end else begin
            divide_start     <= 1'b0;
            filter_load      <= 1'b0;
            dac_set          <= 1'b0;
            dac_park         <= 1'b0;
            high_load        <= 1'b0;
            trim_clear_retry <= 1'b0;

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
                        below_seen <= 1'b0;
                        above_seen <= 1'b0;
                        dac_set    <= 1'b1;
                        dac_code   <= 8'd128;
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
                    if (search_above)
                        decided[search_bit] = 1'b0;
                    count_last  <= count;
                    count_below <= below_next;
                    count_above <= above_next;
                    below_seen  <= below_next_seen;
                    above_seen  <= above_next_seen;
                    counting    <= 1'b0;
                    div_rst     <= 1'b1;
                    timer       <= 9'(SETTLE_CYCLES - 1);
                    if (search_bit == 0) begin
                        if (below_next_seen && above_next_seen && decided != 4'd15
                                && above_distance < below_distance)
                            band <= decided + 4'd1;
                        else
                            band <= decided;
                        state    <= S_END_LOW;
                        dac_set  <= 1'b1;
                        dac_code <= 8'd0;
                    end else begin
                        band       <= decided | (4'd1 << (search_bit - 2'd1));
                        search_bit <= search_bit - 2'd1;
                    end
                end

                S_END_LOW: if (counting && timer == 0) begin
                    count_low  <= count;
                    count_last <= count;
                    counting   <= 1'b0;
                    div_rst    <= 1'b1;
                    timer      <= 9'(SETTLE_CYCLES - 1);
                    if (count < 10'(END_WINDOW)) begin
                        state    <= S_END_HIGH;
                        dac_set  <= 1'b1;
                        dac_code <= 8'd255;
                    end else if (!band_retried && band != 4'd0) begin
                        band_retried <= 1'b1;
                        band         <= band - 4'd1;
                    end else begin
                        state     <= S_FAIL;
                        measuring <= 1'b0;
                    end
                end

                S_END_HIGH: if (counting && timer == 0) begin
                    count_high <= count;
                    count_last <= count;
                    counting   <= 1'b0;
                    div_rst    <= 1'b1;
                    timer      <= 9'(SETTLE_CYCLES - 1);
                    if (count >= 10'(END_WINDOW)) begin
                        state              <= S_INTERP_DIV;
                        measuring          <= 1'b0;
                        divide_start       <= 1'b1;
                        divide_numerator   <= chord_numerator(8'd255, count_low);
                        divide_denominator <= half_counts(count_low, count);
                    end else if (!band_retried && band != 4'd15) begin
                        band_retried <= 1'b1;
                        band         <= band + 4'd1;
                        state        <= S_END_LOW;
                        dac_set      <= 1'b1;
                        dac_code     <= 8'd0;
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
                    dac_set   <= 1'b1;
                    dac_code  <= middle;
                    state     <= S_INTERP;
                    measuring <= 1'b1;
                    timer     <= 9'(SETTLE_CYCLES - 1);
                end

                S_INTERP: if (counting && timer == 0) begin
                    count_mid    <= count;
                    count_last   <= count;
                    counting     <= 1'b0;
                    measuring    <= 1'b0;
                    div_rst      <= 1'b1;
                    state        <= S_SECANT_DIV;
                    divide_start <= 1'b1;
                    if (count >= 10'(END_WINDOW)) begin
                        divide_numerator   <= chord_numerator(code_mid, count_low);
                        divide_denominator <= half_counts(count_low, count);
                    end else begin
                        divide_numerator   <= chord_numerator(8'd255 - code_mid, count);
                        divide_denominator <= half_counts(count, count_high);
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
                    gain_ratio       <= divide_result;
                    high_load        <= 1'b1;
                    kp_high_value    <= saturate_gain((48'(KP_HIGH_TARGET) * 48'(divide_result)) >> 20);
                    ki_high_value    <= saturate_gain((48'(KI_HIGH_TARGET) * 48'(divide_result)) >> 20);
                    filter_load      <= 1'b1;
                    filter_load_code <= {code_target, 8'd0};
                    state            <= S_RESTART;
                    timer            <= 9'(RESTART_CYCLES - 1);
                    div_rst          <= 1'b1;
                end

                // Divider restart: div2 and the counter are held and released together on
                // a rising edge; the codes that still belong to the reset are skipped.
                S_RESTART: begin
                    dac_park <= 1'b1;
                    div_rst  <= 1'b1;
                    if (timer == 0) begin
                        div_rst          <= 1'b0;
                        trim_clear_retry <= 1'b1;
                        state            <= S_SKIP;
                        timer            <= 9'(SKIP_CYCLES - 1);
                    end else begin
                        timer <= timer - 9'd1;
                    end
                end

                S_SKIP: begin
                    if (timer == 0) begin
                        state <= S_ACQUIRE;
                        gear  <= !start_low;
                        timer <= 9'(TIMEOUT_CYCLES - 1);
                    end else begin
                        timer <= timer - 9'd1;
                    end
                end

                // The acquisition and the time from the trim to lock have 256 cycles each.
                // A miss restarts the divider once, and a second miss raises cal_fail with
                // the loop kept closed, so a loop that holds is never opened.
                S_ACQUIRE, S_TRACK: begin
                    timer <= timer - 9'd1;
                    if (timer == 0) begin
                        if (state == S_ACQUIRE ? acquire_retried : lock_retried) begin
                            state    <= S_HOLD;
                            cal_fail <= 1'b1;
                        end else begin
                            if (state == S_ACQUIRE)
                                acquire_retried <= 1'b1;
                            else
                                lock_retried <= 1'b1;
                            filter_load      <= 1'b1;
                            filter_load_code <= calibrated ? {code_target, 8'd0} : integrator_preset;
                            gear             <= 1'b1;
                            state            <= S_RESTART;
                            timer            <= 9'(RESTART_CYCLES - 1);
                            div_rst          <= 1'b1;
                        end
                    end else if (state == S_ACQUIRE && acquired) begin
                        if (need_mean) begin
                            state <= S_TRIM;
                        end else begin
                            state <= S_TRACK;
                            gear  <= 1'b0;
                            timer <= 9'(TIMEOUT_CYCLES - 1);
                        end
                    end else if (state == S_TRACK && lock_found) begin
                        state <= S_LOCKED;
                        lock  <= 1'b1;
                    end
                end

                // The trim holds the loop, then runs it on in the high gear while its
                // slopes are divided.
                S_TRIM: if (!trim_ramping)
                    state <= S_TRIM_CALC;

                S_TRIM_CALC: begin
                    if (trim_retry) begin
                        state <= S_ACQUIRE;
                        timer <= 9'(TIMEOUT_CYCLES - 1);
                    end else if (trim_failed) begin
                        state    <= S_HOLD;
                        cal_fail <= 1'b1;
                    end else if (trim_finished) begin
                        state <= S_TRACK;
                        gear  <= 1'b0;
                        timer <= 9'(TIMEOUT_CYCLES - 1);
                    end
                end

                // Loss of lock restarts the search below, as a new ratio does.
                S_LOCKED: ;

                // The loop stays closed in its gear after a time limit or a trim failure.
                S_HOLD: ;

                // No band holds the target: the divider is held.
                S_FAIL: begin
                    cal_fail  <= 1'b1;
                    lock      <= 1'b0;
                    div_rst   <= 1'b1;
                    measuring <= 1'b0;
                    counting  <= 1'b0;
                end

                default: state <= S_FAIL;
            endcase

            // A start goes straight to the divider restart from the preset band and
            // integrator; a calibrate command, a new ratio or a loss of lock runs the search again.
            if (start) begin
                band             <= band_preset;
                filter_load      <= 1'b1;
                filter_load_code <= integrator_preset;
                calibrated       <= 1'b0;
                acquire_retried  <= 1'b0;
                lock_retried     <= 1'b0;
                lock             <= 1'b0;
                cal_fail         <= 1'b0;
                measuring        <= 1'b0;
                counting         <= 1'b0;
                div_rst          <= 1'b1;
                state            <= S_RESTART;
                timer            <= 9'(RESTART_CYCLES - 1);
            end else if (restart_search || (state == S_LOCKED && lock_lost)) begin
                calibrated      <= 1'b0;
                band_retried    <= 1'b0;
                acquire_retried <= 1'b0;
                lock_retried    <= 1'b0;
                lock            <= 1'b0;
                cal_fail        <= 1'b0;
                gear            <= 1'b1;
                search_bit      <= 2'd3;
                band            <= 4'b1000;
                below_seen      <= 1'b0;
                above_seen      <= 1'b0;
                dac_set         <= 1'b1;
                dac_code        <= 8'd128;
                measuring       <= 1'b1;
                counting        <= 1'b0;
                div_rst         <= 1'b1;
                state           <= S_SEARCH;
                timer           <= 9'(SETTLE_CYCLES - 1);
            end
        end
    end

endmodule
