// TDC capture and the weighted error estimate of its decisions.

module pll_tdc_decode #(
    parameter int ERROR_W = 10
) (
    input  logic                      ref_clk,
    input  logic                      rst_n,
    input  logic [8:0]                q,
    input  logic                      done,
    output logic signed [ERROR_W-1:0] error,
    output logic [ERROR_W-1:0]        error_size,
    output logic                      resolved,     // done at the capture of this error
    output logic                      saturated
);

    `include "tdc_weights.svh"

    localparam int FULL_SCALE = TDC_WEIGHT[0] + TDC_WEIGHT[1] + TDC_WEIGHT[2] + TDC_WEIGHT[3]
                              + TDC_WEIGHT[4] + TDC_WEIGHT[5] + TDC_WEIGHT[6] + TDC_WEIGHT[7]
                              + TDC_WEIGHT[8];

    // CAPTURE AND RETIMING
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

    // WEIGHTED SUM
    logic signed [ERROR_W-1:0] error_sum;

    always_comb begin
        error_sum = '0;
        for (int k = 0; k < TDC_COMPARES; k++)
            error_sum = q_held[k] ? error_sum + ERROR_W'(TDC_WEIGHT[k])
                                  : error_sum - ERROR_W'(TDC_WEIGHT[k]);
    end

    // An unresolved code keeps only the sign compare, so a late divider edge is never
    // read as a correction of the wrong sign. The direction constant moves resolved
    // codes only.
    assign error = done_held ? error_sum + ERROR_W'(TDC_OFFSET)
                 : q_held[8] ? ERROR_W'(FULL_SCALE) : -ERROR_W'(FULL_SCALE);

    assign error_size = error < 0 ? ERROR_W'(-error) : ERROR_W'(error);
    assign resolved   = done_held;
    assign saturated  = !done_held || error_sum == ERROR_W'(FULL_SCALE) || error_sum == -ERROR_W'(FULL_SCALE);

endmodule
