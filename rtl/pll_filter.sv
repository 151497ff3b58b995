// Two-gear PI filter of the TDC error and the DAC's first-order modulator.

module pll_filter #(
    parameter int ERROR_W = 10
) (
    input  logic                      ref_clk,
    input  logic                      rst_n,
    input  logic signed [ERROR_W-1:0] error,
    input  logic                      gear,             // 1 is the high gear
    input  logic [15:0]               kp_low,
    input  logic [15:0]               ki_low,
    input  logic [15:0]               kp_high,
    input  logic [15:0]               ki_high,
    input  logic                      run,              // filter the error and drive the DAC
    input  logic                      trim_hold,        // integrator held, DAC on a trim step
    input  logic                      trim_rising,
    input  logic                      trim_fine,        // trim steps of one code, not two
    input  logic                      load,             // integrator from load_code, remainder cleared
    input  logic [15:0]               load_code,        // 8.8
    input  logic                      dac_set,
    input  logic [7:0]                dac_code,
    input  logic                      dac_park,         // DAC to the integrator's whole code
    output logic [7:0]                dac,
    output logic [15:0]               integrator_code   // 8.8
);

    // FIXED POINT
    // Kp is in 2^-16 DAC codes per half step of the TDC, Ki in 2^-20; the integrator
    // keeps 20 bits below the DAC LSB.
    localparam int FRACTION = 20;
    localparam int WORD     = 8 + FRACTION;
    localparam int SUM      = WORD + 8;

    localparam logic [15:0] INTEGRATOR_RESET = 16'h8000;

    logic [WORD-1:0] integrator;
    logic [7:0]      residue;

    // PI FILTER
    logic signed [ERROR_W-1:0] error_used;
    assign error_used = run ? error : '0;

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
    assign trim_step_word = (WORD+1)'(1) << (trim_fine ? FRACTION : FRACTION + 1);
    assign trim_low_sum   = {1'b0, integrator} - trim_step_word;
    assign trim_high_sum  = {1'b0, integrator} + trim_step_word;
    assign trim_low       = trim_low_sum[WORD] ? '0 : trim_low_sum[WORD-1:0];
    assign trim_high      = trim_high_sum[WORD] ? '1 : trim_high_sum[WORD-1:0];

    // MODULATOR
    // First-order error feedback on the top eight fraction bits: the remainder is added
    // back next cycle, so the DAC LSB toggles at the reference rate with the right mean.
    logic [8:0] dither_sum, dac_sum;
    logic [7:0] dac_filter;

    /* verilator lint_off UNUSEDSIGNAL */
    logic [WORD-1:0] modulator_word;     // the modulator takes eight fraction bits
    /* verilator lint_on UNUSEDSIGNAL */
    assign modulator_word = !trim_hold ? filter_word : trim_rising ? trim_high : trim_low;

    assign dither_sum = {1'b0, modulator_word[FRACTION-1 -: 8]} + {1'b0, residue};
    assign dac_sum    = {1'b0, modulator_word[WORD-1:FRACTION]} + {8'd0, dither_sum[8]};
    assign dac_filter = dac_sum[8] ? 8'hFF : dac_sum[7:0];

    // REGISTERS
    always_ff @(posedge ref_clk) begin
        if (!rst_n) begin
            integrator <= {INTEGRATOR_RESET[15:8], {FRACTION{1'b0}}};
            residue    <= '0;
            dac        <= INTEGRATOR_RESET[15:8];
        end else begin
            if (load) begin
                integrator <= {load_code, {(FRACTION-8){1'b0}}};
                residue    <= '0;
            end else if (run) begin
                integrator <= integrator_next;
                residue    <= dither_sum[7:0];
            end else if (trim_hold) begin
                residue    <= dither_sum[7:0];
            end

            // A loaded code reaches the DAC at once, so the ring already runs at it for
            // the restart's cycles before the divider is released.
            if (dac_set)
                dac <= dac_code;
            else if (load)
                dac <= load_code[15:8];
            else if (dac_park)
                dac <= integrator[WORD-1:FRACTION];
            else if (run || trim_hold)
                dac <= dac_filter;
        end
    end

    assign integrator_code = integrator[WORD-1:FRACTION-8];

endmodule
