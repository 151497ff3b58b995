// Restoring divider shared by the calibration's few ratios, one quotient bit a cycle.

module pll_divide (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [31:0] numerator,
    input  logic [15:0] denominator,
    output logic        ready,
    output logic [15:0] result          // saturates when the quotient is wider than 16 bits
);

    // The operands are taken at the start, so the callers may change them meanwhile.

    logic        busy, overflow;
    logic [15:0] quotient, low, divisor;
    logic [15:0] partial;                // remainder so far, below the divisor
    logic [3:0]  bit_index;
    logic [16:0] shifted;

    assign shifted = {partial, low[15]};

    always_ff @(posedge ref_clk) begin
        if (!rst_n) begin
            busy      <= 1'b0;
            overflow  <= 1'b0;
            partial   <= '0;
            low       <= '0;
            quotient  <= '0;
            divisor   <= 16'd1;
            bit_index <= '0;
        end else if (start) begin
            busy      <= 1'b1;
            divisor   <= denominator;
            overflow  <= numerator[31:16] >= denominator;
            partial   <= numerator[31:16];
            low       <= numerator[15:0];
            quotient  <= '0;
            bit_index <= 4'd15;
        end else if (busy) begin
            if (shifted >= {1'b0, divisor}) begin
                partial  <= 16'(shifted - {1'b0, divisor});
                quotient <= {quotient[14:0], 1'b1};
            end else begin
                partial  <= shifted[15:0];
                quotient <= {quotient[14:0], 1'b0};
            end
            low <= low << 1;
            if (bit_index == 0)
                busy <= 1'b0;
            else
                bit_index <= bit_index - 4'd1;
        end
    end

    assign ready  = !start && !busy;
    assign result = overflow ? 16'hFFFF : quotient;

endmodule
