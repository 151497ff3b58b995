// Gain trim: two opposite DAC ramps on the held integrator, their fitted slopes and the low-gear gains.

module pll_trim #(
    parameter int ERROR_W = 10
) (
    input  logic                      ref_clk,
    input  logic                      rst_n,
    input  logic                      enable,           // the sequencer is in the trim
    input  logic                      start,            // the held loop is ready for the ramps
    input  logic                      clear_retry,      // divider restart: the next trim is a first one
    input  logic                      calibrated,       // the counts gave the gain ratio
    input  logic [15:0]               gain_ratio,
    input  logic [7:0]                trim_span,
    input  logic signed [ERROR_W-1:0] error,
    input  logic [ERROR_W-1:0]        error_size,
    input  logic                      resolved,

    // shared divider, used while calculating
    output logic                      divide_start,
    output logic [31:0]               divide_numerator,
    output logic [15:0]               divide_denominator,
    input  logic                      divide_ready,
    input  logic [15:0]               divide_result,

    output logic                      ramping,          // DAC on the trim steps
    output logic                      calculating,      // filter running on, slopes being divided
    output logic                      trim_rising,
    output logic                      trim_fine,
    output logic                      retry,            // acquire again, then ramp with one-code steps
    output logic                      failed,
    output logic                      finished,
    output logic [15:0]               trim_gain,        // 8.8 half steps a cycle a code
    output logic                      low_load,
    output logic [15:0]               kp_low_value,
    output logic [15:0]               ki_low_value,
    output logic                      window_load,
    output logic [7:0]                window_value
);

    // Loop targets of the low gear: alpha 0.125, beta alpha/128 (4.2 MHz, 0.5 dB)
    localparam logic [31:0] KP_LOW_TARGET = 32'd2097152;    // 0.125 * 2^16 * 256
    localparam logic [31:0] KI_LOW_TARGET = 32'd262144;     // 0.125/128 * 2^20 * 256

    // Lock window of 10 ps: half steps = G * dcode / (1600 * dc) for a 8 ns reference,
    // with dcode / dc the gain ratio in 6.10.
    localparam logic [15:0] WINDOW_DIVISOR = 16'd1600;

    // G limits (8.8)
    localparam logic [15:0] TRIM_G_MIN = 16'd128;           // 0.5 half steps a cycle a code
    localparam logic [15:0] TRIM_G_MAX = 16'd6400;          // 25

    logic       trim_retried;
    logic [4:0] trim_phase;                                 // place in the 24-cycle pattern
    logic [1:0] trim_run;
    logic [2:0] calc_step;
    logic [15:0] slope_fall;                                // magnitude, 8.8 half steps a cycle

    // FIT SUMS
    // Least-squares slope of each ramp over the points inside the trim span, x running
    // 0 to 8 along the ramp and y the error in half steps. Ramp 0 has the raised code.
    logic [5:0]         fit_points [2];
    logic [7:0]         fit_x      [2];
    logic [9:0]         fit_xx     [2];
    logic signed [15:0] fit_y      [2];
    logic signed [18:0] fit_xy     [2];
    logic signed [23:0] fit_cxy;
    logic [15:0]        fit_cxx;
    logic               fit_ramp;                           // ramp whose slope is formed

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
    logic [3:0] ramp_x   [2];
    logic       ramp_on  [2];
    logic       fit_take [2];

    assign ramp_on[0] = ramping && trim_phase >= 5'd6 && trim_phase <= 5'd14;
    assign ramp_on[1] = ramping && trim_phase >= 5'd14 && trim_phase <= 5'd22;
    assign ramp_x[0]  = 4'(trim_phase - 5'd6);
    assign ramp_x[1]  = 4'(trim_phase - 5'd14);

    // A point is fitted when its error lies inside the span.
    always_comb begin
        for (int r = 0; r < 2; r++)
            fit_take[r] = ramp_on[r] && resolved && !trim_fine && error_size <= ERROR_W'(trim_span);
    end

    assign trim_rising = !(trim_phase < 5'd4 || (trim_phase >= 5'd12 && trim_phase < 5'd20));

    // RETRY RANGES
    // The retry runs the pattern four times and fits, in each run of each ramp, the
    // widest range of places k to 8 - k whose errors all lie inside the span (k of 0 to
    // 2), or else within twice the span (k of 0 to 3). Points chosen one by one by their
    // error bias the slope low, and a fixed range of five middle points leaves the TDC's
    // quantisation, which every run repeats, as the larger error.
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

    assign point_near   = resolved && error_size <= ERROR_W'(trim_span);
    assign point_inside = resolved && {1'b0, error_size} <= {2'b00, trim_span, 1'b0};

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

    // SEQUENCE
    // Both filter paths are held and the DAC steps to the held code minus, plus, minus
    // and plus the trim step for 4, 8, 8 and 4 cycles, so both fitted ramps run through
    // the phase that the loop held. The slopes then give G, which sets both low-gear
    // gains and, after a calibration, the lock window and the hand-over, while the loop
    // runs on in the high gear.
    always_ff @(posedge ref_clk) begin
        if (!rst_n) begin
            ramping      <= 1'b0;
            calculating  <= 1'b0;
            trim_retried <= 1'b0;
            trim_fine    <= 1'b0;
            trim_phase   <= '0;
            trim_run     <= '0;
            calc_step    <= '0;
            slope_fall   <= '0;
            trim_gain    <= '0;
            retry        <= 1'b0;
            failed       <= 1'b0;
            finished     <= 1'b0;
            low_load     <= 1'b0;
            kp_low_value <= '0;
            ki_low_value <= '0;
            window_load  <= 1'b0;
            window_value <= '0;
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
            retry        <= 1'b0;
            failed       <= 1'b0;
            finished     <= 1'b0;
            low_load     <= 1'b0;
            window_load  <= 1'b0;

            if (clear_retry)
                trim_retried <= 1'b0;

            if (start) begin
                ramping    <= 1'b1;
                trim_phase <= '0;
                trim_run   <= '0;
                trim_fine  <= trim_retried;
            end

            // RAMPS
            if (ramping) begin
                trim_phase <= trim_phase == 5'd23 ? 5'd0 : trim_phase + 5'd1;
                if (trim_phase == 5'd23)
                    trim_run <= trim_run + 2'd1;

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
                    ramping     <= 1'b0;
                    calculating <= 1'b1;
                    calc_step   <= '0;
                end
            end

            // SLOPES AND GAINS
            if (calculating && divide_ready) begin
                calc_step    <= calc_step + 3'd1;
                divide_start <= 1'b1;
                case (calc_step)
                    // A ramp with few points inside the span, or with a slope of the wrong
                    // sign, is taken again with steps of one code after a fresh
                    // acquisition, once.
                    3'd0, 3'd1: begin
                        if (calc_step == 3'd1)
                            slope_fall <= divide_result;
                        divide_numerator   <= 32'(fit_cxy_size) << 8;
                        divide_denominator <= fit_cxx;
                        if ((calc_step == 3'd0 && !fit_fine || !fit_sign) && !trim_retried) begin
                            divide_start <= 1'b0;
                            trim_retried <= 1'b1;
                            calculating  <= 1'b0;
                            retry        <= 1'b1;
                        end else if (!fit_enough || !fit_sign) begin
                            divide_start <= 1'b0;
                            calculating  <= 1'b0;
                            failed       <= 1'b1;
                        end
                    end
                    3'd2: begin
                        logic [16:0] gain_sum;
                        logic [15:0] gain;
                        gain_sum = 17'(slope_fall) + 17'(divide_result);
                        gain     = trim_fine ? 16'(gain_sum >> 1) : 16'(gain_sum >> 2);
                        trim_gain          <= gain;
                        divide_numerator   <= KP_LOW_TARGET;
                        divide_denominator <= gain;
                        if (gain < TRIM_G_MIN || gain > TRIM_G_MAX) begin
                            divide_start <= 1'b0;
                            calculating  <= 1'b0;
                            failed       <= 1'b1;
                        end
                    end
                    3'd3: begin
                        kp_low_value       <= divide_result;
                        divide_numerator   <= KI_LOW_TARGET;
                        divide_denominator <= trim_gain;
                    end
                    3'd4: begin
                        ki_low_value       <= divide_result;
                        low_load           <= 1'b1;
                        divide_numerator   <= ((32'(trim_gain) * 32'(gain_ratio)) >> 10)
                                            + 32'(WINDOW_DIVISOR / 2);
                        divide_denominator <= WINDOW_DIVISOR;
                        if (!calibrated)
                            divide_start <= 1'b0;
                    end
                    default: begin
                        divide_start <= 1'b0;
                        calculating  <= 1'b0;
                        finished     <= 1'b1;
                        window_value <= divide_result < 16'd2 ? 8'd2
                                      : divide_result > 16'd255 ? 8'd255 : 8'(divide_result);
                        window_load  <= calibrated;
                    end
                endcase
            end

            // A restart of the sequence abandons the trim.
            if (!enable) begin
                ramping      <= 1'b0;
                calculating  <= 1'b0;
                divide_start <= 1'b0;
                low_load     <= 1'b0;
                window_load  <= 1'b0;
            end
        end
    end

endmodule
