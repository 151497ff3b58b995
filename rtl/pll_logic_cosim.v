// Single-vector wrapper of pll_logic for the d_cosim model in ngspice.

module pll_logic_cosim (
    input  wire [16:0] inputs_high,
    input  wire [16:0] inputs_low,
    output wire [27:0] outputs
);

    // ngspice's Verilator shim sets an input bit with a 32-bit shift, so bits 32 and up
    // of a wider vector land on bits 0 and 1. The 34 inputs therefore come in two
    // vectors, which d_cosim fills in declaration order, each from its top bit down; the
    // deck lists nodes from bit 33 of the joined vector down.
    wire [33:0] inputs;
    wire [15:0] unused_rdata;

    assign inputs = {inputs_high, inputs_low};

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
