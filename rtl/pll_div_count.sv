// Divider edge counter, crossed into the reference domain in Gray code.

module pll_div_count (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       div,
    input  logic       div_rst,
    output logic [9:0] count
);

    // The counter runs on div and is cleared by div_rst, which also holds the divider, so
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

    logic [9:0] gray_sample, gray_sync;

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
            count[k] = ^(gray_sync >> k);
    end

endmodule
