// Loop logic of the pheasant-lanes PLL: sequencer, filter, trim, lock detection and registers.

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

    localparam int ERROR_W = 10;

    localparam logic [4:0] S_TRIM      = 5'd12;
    localparam logic [4:0] S_TRIM_CALC = 5'd13;

    // TDC ERROR
    logic signed [ERROR_W-1:0] error;
    logic [ERROR_W-1:0]        error_size;
    logic                      resolved, saturated;

    pll_tdc_decode #(.ERROR_W(ERROR_W)) tdc_decode (
        .ref_clk, .rst_n, .q, .done,
        .error, .error_size, .resolved, .saturated
    );

    // DIVIDER COUNT
    logic [9:0] count;

    pll_div_count counter (.ref_clk, .rst_n, .div, .div_rst, .count);

    // REGISTERS
    logic        start, restart_search, running;
    logic [3:0]  band_preset, band;
    logic [15:0] integrator_preset, integrator_code;
    logic [15:0] kp_low, ki_low, kp_high, ki_high;
    logic [7:0]  lock_window, trim_span;
    logic [8:0]  handover;
    logic        trim_enable, start_low;
    logic        high_load, low_load, window_load;
    logic [15:0] kp_high_value, ki_high_value, kp_low_value, ki_low_value;
    logic [7:0]  window_value;
    logic [15:0] trim_gain, gain_ratio;
    logic [4:0]  state;
    logic        gear, calibrated;
    logic [9:0]  count_last;

    assign running = state != 5'd0;

    pll_registers #(.ERROR_W(ERROR_W)) registers (
        .ref_clk, .rst_n, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
        .running, .start, .restart_search,
        .band_preset, .integrator_preset, .m, .kp_low, .ki_low, .kp_high, .ki_high,
        .lock_window, .handover, .trim_span, .trim_enable, .start_low,
        .high_load, .kp_high_value, .ki_high_value,
        .low_load, .kp_low_value, .ki_low_value,
        .window_load, .window_value,
        .band, .integrator_code, .trim_gain, .state, .gear, .cal_fail, .lock, .dac, .error,
        .count_last, .gain_ratio
    );

    // SHARED DIVIDER
    logic        divide_ready;
    logic [15:0] divide_result;
    logic        sequence_divide_start, trim_divide_start;
    logic [31:0] sequence_numerator, trim_numerator;
    logic [15:0] sequence_denominator, trim_denominator;

    pll_divide divide (
        .ref_clk, .rst_n,
        .start       (sequence_divide_start || trim_divide_start),
        .numerator   (trim_divide_start ? trim_numerator : sequence_numerator),
        .denominator (trim_divide_start ? trim_denominator : sequence_denominator),
        .ready       (divide_ready),
        .result      (divide_result)
    );

    // SEQUENCER
    logic        filter_run, filter_load, dac_set, dac_park;
    logic [15:0] filter_load_code;
    logic [7:0]  dac_code;
    logic        trim_start, trim_clear_retry, trim_ramping, trim_calculating;
    logic        trim_retry, trim_failed, trim_finished;
    logic        acquiring, need_mean, tracking, locked;
    logic        acquired, lock_found, lock_lost;

    pll_sequencer sequencer (
        .ref_clk, .rst_n,
        .start, .restart_search, .trim_enable, .start_low, .band_preset, .integrator_preset,
        .count,
        .divide_start       (sequence_divide_start),
        .divide_numerator   (sequence_numerator),
        .divide_denominator (sequence_denominator),
        .divide_ready, .divide_result,
        .filter_run, .filter_load, .filter_load_code, .dac_set, .dac_code, .dac_park,
        .trim_start, .trim_clear_retry, .trim_ramping, .trim_calculating,
        .trim_retry, .trim_failed, .trim_finished,
        .acquiring, .need_mean, .tracking, .locked, .acquired, .lock_found, .lock_lost,
        .high_load, .kp_high_value, .ki_high_value,
        .state, .band, .gear, .calibrated, .count_last, .gain_ratio,
        .div_rst, .lock, .cal_fail
    );

    // TRIM
    logic trim_active, trim_rising, trim_fine;
    assign trim_active = state == S_TRIM || state == S_TRIM_CALC || trim_start;

    pll_trim #(.ERROR_W(ERROR_W)) trim (
        .ref_clk, .rst_n,
        .enable      (trim_active),
        .start       (trim_start),
        .clear_retry (trim_clear_retry),
        .calibrated, .gain_ratio, .trim_span, .error, .error_size, .resolved,
        .divide_start       (trim_divide_start),
        .divide_numerator   (trim_numerator),
        .divide_denominator (trim_denominator),
        .divide_ready, .divide_result,
        .ramping     (trim_ramping),
        .calculating (trim_calculating),
        .trim_rising, .trim_fine,
        .retry       (trim_retry),
        .failed      (trim_failed),
        .finished    (trim_finished),
        .trim_gain, .low_load, .kp_low_value, .ki_low_value, .window_load, .window_value
    );

    // FILTER AND MODULATOR
    pll_filter #(.ERROR_W(ERROR_W)) filter (
        .ref_clk, .rst_n, .error, .gear, .kp_low, .ki_low, .kp_high, .ki_high,
        .run         (filter_run),
        .trim_hold   (trim_ramping && state == S_TRIM),
        .trim_rising, .trim_fine,
        .load        (filter_load),
        .load_code   (filter_load_code),
        .dac_set, .dac_code, .dac_park,
        .dac, .integrator_code
    );

    // LOCK DETECTION
    pll_lock_detect #(.ERROR_W(ERROR_W)) lock_detect (
        .ref_clk, .rst_n, .acquiring, .need_mean, .tracking, .locked,
        .error, .error_size, .saturated, .handover, .lock_window,
        .acquired, .lock_found, .lock_lost
    );

    // BAND DECODE
    // Unit k is on when k < 15 - band, so band 0 switches in all 15 units and is the
    // lowest frequency.
    always_comb begin
        for (int k = 0; k < 15; k++)
            band_therm[k] = k < 15 - int'(band);
    end

endmodule
