// Single-vector wrapper of pll_logic for the d_cosim model in ngspice.

module pll_logic_cosim (
    input  wire [33:0] inputs,
    output wire [27:0] outputs
);

    // d_cosim hands the first node of its input list to the top bit of the vector, so
    // the deck lists nodes from bit 33 down.
    wire [15:0] unused_rdata;

    pll_logic logic_core (
        .ref_clk    (inputs[33]),
        .div        (inputs[32]),
        .rst_n      (inputs[31]),
        .reg_we     (inputs[30]),
        .reg_addr   (inputs[29:26]),
        .reg_wdata  (inputs[25:10]),
        .q          (inputs[9:1]),
        .done       (inputs[0]),
        .reg_rdata  (unused_rdata),
        .band_therm (outputs[27:13]),
        .dac        (outputs[12:5]),
        .m          (outputs[4:3]),
        .div_rst    (outputs[2]),
        .lock       (outputs[1]),
        .cal_fail   (outputs[0])
    );

endmodule
