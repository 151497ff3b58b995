// Ports of pll_logic with read data that no reset reaches, for the reset test's own test.

module pll_logic (
    input  wire        ref_clk,
    input  wire        rst_n,
    input  wire        div,
    input  wire [8:0]  q,
    input  wire        done,
    input  wire        reg_we,
    input  wire [3:0]  reg_addr,
    input  wire [15:0] reg_wdata,
    output reg  [15:0] reg_rdata,
    output wire [14:0] band_therm,
    output wire [7:0]  dac,
    output wire [1:0]  m,
    output wire        div_rst,
    output wire        lock,
    output wire        cal_fail
);

    assign band_therm = 15'd0;
    assign dac        = 8'd128;
    assign m          = 2'd2;
    assign div_rst    = 1'b1;
    assign lock       = 1'b0;
    assign cal_fail   = 1'b0;

    always @(posedge ref_clk)
        if (reg_we)
            reg_rdata <= reg_wdata;

endmodule
