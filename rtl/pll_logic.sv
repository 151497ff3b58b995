// Loop filter, DAC modulator, restart control and registers of the pheasant-lanes PLL.

module pll_logic (
    input  logic        ref_clk,
    input  logic        rst_n,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic        div,            // divider output, for the band search counter
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic [7:0]  code,           // TDC code, offset binary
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

    // REGISTER ADDRESSES
    localparam logic [3:0] ADDR_CONTROL     = 4'h0;
    localparam logic [3:0] ADDR_BAND        = 4'h1;
    localparam logic [3:0] ADDR_RATIO       = 4'h2;
    localparam logic [3:0] ADDR_INTEGRATOR  = 4'h3;
    localparam logic [3:0] ADDR_GEAR        = 4'h4;
    localparam logic [3:0] ADDR_SHIFT       = 4'h5;
    localparam logic [3:0] ADDR_KP_LOW      = 4'h6;
    localparam logic [3:0] ADDR_KI_LOW      = 4'h7;
    localparam logic [3:0] ADDR_KP_HIGH     = 4'h8;
    localparam logic [3:0] ADDR_KI_HIGH     = 4'h9;
    localparam logic [3:0] ADDR_LOCK_WINDOW = 4'hA;
    localparam logic [3:0] ADDR_STATUS      = 4'hB;
    localparam logic [3:0] ADDR_CODES       = 4'hC;

    // RESET VALUES
    localparam logic [3:0]  BAND_RESET        = 4'd8;
    localparam logic [1:0]  RATIO_RESET       = 2'd2;      // N = 20
    localparam logic [15:0] INTEGRATOR_RESET  = 16'h8000;  // code 128.0
    localparam logic [15:0] SHIFT_RESET       = 16'd128;
    // Gains are in 2^-14 DAC codes per half TDC step, set for the typical corner's blocks:
    // 3.1 MHz a code near 2.5 GHz, so 9.9 ps of divider phase a reference cycle for each
    // code, and a TDC slope near zero of about 3.1 ps a code. A phase error e then moves
    // the divider edge by alpha * e in the next cycle through the proportional path and
    // by beta * e a cycle through the integrator:
    //   alpha = 2 * KP / 2^14 / 3.1 ps * 9.9 ps,  beta = alpha * KI / KP.
    // The high gear (alpha 0.21, beta 0.016) took the whole transistor loop at typ from
    // -176 ps through zero in 7 cycles and held the last 16 of 38 within 9.9 ps (loop
    // bench, 2026-12-20); the low gear has half its proportional and a seventh of its
    // integral gain, for the tracking that follows the trim.
    localparam logic [15:0] KP_LOW_RESET      = 16'd264;
    localparam logic [15:0] KI_LOW_RESET      = 16'd6;
    localparam logic [15:0] KP_HIGH_RESET     = 16'd528;
    localparam logic [15:0] KI_HIGH_RESET     = 16'd40;
    localparam logic [7:0]  LOCK_WINDOW_RESET = 8'd5;     // half steps, so 10 ps

    // WIDTHS AND COUNTS
    localparam int FRACTION       = 14;  // integrator bits below the DAC LSB
    localparam int RESTART_CYCLES = 2;
    localparam int LOCK_CYCLES    = 64;

    typedef enum logic [1:0] {
        OPEN    = 2'd0,
        RESTART = 2'd1,
        SETTLE  = 2'd2,
        CLOSED  = 2'd3
    } state_t;

    localparam int WORD = 8 + FRACTION;

    // REGISTERS
    logic [3:0]      band;
    logic [15:0]     shift_cycles;
    logic [15:0]     kp_low, ki_low, kp_high, ki_high;
    logic [7:0]      lock_window;
    logic            gear;                 // 1 is the high gear
    logic            shift_armed;
    logic [15:0]     shift_count;
    state_t          state;
    logic [2:0]      state_count;
    logic [WORD-1:0] integrator;
    logic [FRACTION-1:0] residue;
    logic [6:0]      lock_count;

    logic start;
    assign start = reg_we && reg_addr == ADDR_CONTROL && reg_wdata[0];

    // TDC CAPTURE
    // The code is taken on the falling edge, half a cycle after the compare, and retimed
    // on the rising edge so that the filter gets a whole cycle.
    logic [7:0] code_fall, code_held;

    always_ff @(negedge ref_clk) begin
        if (!rst_n) code_fall <= 8'd128;
        else        code_fall <= code;
    end

    always_ff @(posedge ref_clk) begin
        if (!rst_n) code_held <= 8'd128;
        else        code_held <= code_fall;
    end

    // PHASE ERROR
    // Twice the code minus 255 is the error in half steps, so zero lies between codes
    // 127 and 128 and needs no offset.
    logic signed [9:0] error_half;
    assign error_half = $signed({1'b0, code_held, 1'b0}) - 10'sd255;

    logic signed [9:0] error_used;
    assign error_used = state == CLOSED ? error_half : 10'sd0;

    // PI FILTER
    localparam int SUM = WORD + 8;

    logic [15:0] kp, ki;
    assign kp = gear ? kp_high : kp_low;
    assign ki = gear ? ki_high : ki_low;

    logic signed [26:0] proportional, integral;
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
    assign output_sum      = $signed({{(SUM-WORD){1'b0}}, integrator_next}) + SUM'(proportional);
    assign filter_word     = clamp_word(output_sum);

    // DAC MODULATOR
    // First-order error feedback: the fraction left over is added back next cycle, so
    // the DAC LSB toggles at the reference rate with the right mean.
    logic [FRACTION:0] dither_sum;
    logic [8:0]        dac_sum;
    logic [7:0]        dac_next;

    assign dither_sum = {1'b0, filter_word[FRACTION-1:0]} + {1'b0, residue};
    assign dac_sum    = {1'b0, filter_word[WORD-1:FRACTION]} + {8'd0, dither_sum[FRACTION]};
    assign dac_next   = dac_sum[8] ? 8'hFF : dac_sum[7:0];

    // SEQUENCE AND FILTER STATE
    always_ff @(posedge ref_clk) begin
        if (!rst_n) begin
            band         <= BAND_RESET;
            m            <= RATIO_RESET;
            integrator   <= {INTEGRATOR_RESET, {(FRACTION-8){1'b0}}};
            residue      <= '0;
            dac          <= INTEGRATOR_RESET[15:8];
            gear         <= 1'b1;
            shift_cycles <= SHIFT_RESET;
            kp_low       <= KP_LOW_RESET;
            ki_low       <= KI_LOW_RESET;
            kp_high      <= KP_HIGH_RESET;
            ki_high      <= KI_HIGH_RESET;
            lock_window  <= LOCK_WINDOW_RESET;
            shift_armed  <= 1'b0;
            shift_count  <= '0;
            state        <= OPEN;
            state_count  <= '0;
            div_rst      <= 1'b1;
        end else begin
            integrator <= integrator_next;
            residue    <= dither_sum[FRACTION-1:0];
            dac        <= dac_next;

            // Restart: hold the divider for a few cycles and release it on a rising edge,
            // then skip the two codes that still belong to the reset.
            case (state)
                OPEN: div_rst <= 1'b1;
                RESTART: begin
                    if (state_count == 0) begin
                        div_rst     <= 1'b0;
                        state       <= SETTLE;
                        state_count <= 3'd1;
                    end else begin
                        state_count <= state_count - 3'd1;
                    end
                end
                SETTLE: begin
                    if (state_count == 0) begin
                        state       <= CLOSED;
                        gear        <= 1'b1;
                        shift_armed <= 1'b1;
                        shift_count <= shift_cycles;
                    end else begin
                        state_count <= state_count - 3'd1;
                    end
                end
                CLOSED: begin
                    if (shift_armed) begin
                        if (shift_count == 0) begin
                            gear        <= 1'b0;
                            shift_armed <= 1'b0;
                        end else begin
                            shift_count <= shift_count - 16'd1;
                        end
                    end
                end
                default: state <= OPEN;
            endcase

            // Register writes
            if (reg_we) begin
                case (reg_addr)
                    ADDR_BAND:        band         <= reg_wdata[3:0];
                    ADDR_RATIO:       m            <= reg_wdata[1:0];
                    ADDR_INTEGRATOR: begin
                        integrator <= {reg_wdata, {(FRACTION-8){1'b0}}};
                        residue    <= '0;
                    end
                    ADDR_GEAR: begin
                        gear        <= reg_wdata[0];
                        shift_armed <= 1'b0;
                    end
                    ADDR_SHIFT:       shift_cycles <= reg_wdata;
                    ADDR_KP_LOW:      kp_low       <= reg_wdata;
                    ADDR_KI_LOW:      ki_low       <= reg_wdata;
                    ADDR_KP_HIGH:     kp_high      <= reg_wdata;
                    ADDR_KI_HIGH:     ki_high      <= reg_wdata;
                    ADDR_LOCK_WINDOW: lock_window  <= reg_wdata[7:0];
                    default: ;
                endcase
            end

            if (start) begin
                state       <= RESTART;
                state_count <= 3'(RESTART_CYCLES - 1);
                div_rst     <= 1'b1;
                shift_armed <= 1'b0;
            end
        end
    end

    // LOCK DETECTION
    logic [9:0] error_size;
    assign error_size = error_half < 0 ? 10'(-error_half) : 10'(error_half);

    always_ff @(posedge ref_clk) begin
        if (!rst_n || state != CLOSED || error_size > {2'b00, lock_window}) begin
            lock_count <= '0;
            lock       <= 1'b0;
        end else if (lock_count == 7'(LOCK_CYCLES - 1)) begin
            lock <= 1'b1;
        end else begin
            lock_count <= lock_count + 7'd1;
        end
    end

    // No calibration runs in this release, so it never fails.
    assign cal_fail = 1'b0;

    // BAND DECODE
    // Unit k is on when k < 15 - band, so band 0 switches in all 15 units and is the
    // lowest frequency.
    always_comb begin
        for (int k = 0; k < 15; k++)
            band_therm[k] = k < 15 - int'(band);
    end

    // READ DATA
    always_ff @(posedge ref_clk) begin
        if (!rst_n) begin
            reg_rdata <= '0;
        end else begin
            case (reg_addr)
                ADDR_BAND:        reg_rdata <= {12'd0, band};
                ADDR_RATIO:       reg_rdata <= {14'd0, m};
                ADDR_INTEGRATOR:  reg_rdata <= integrator[WORD-1:FRACTION-8];
                ADDR_GEAR:        reg_rdata <= {15'd0, gear};
                ADDR_SHIFT:       reg_rdata <= shift_cycles;
                ADDR_KP_LOW:      reg_rdata <= kp_low;
                ADDR_KI_LOW:      reg_rdata <= ki_low;
                ADDR_KP_HIGH:     reg_rdata <= kp_high;
                ADDR_KI_HIGH:     reg_rdata <= ki_high;
                ADDR_LOCK_WINDOW: reg_rdata <= {8'd0, lock_window};
                ADDR_STATUS:      reg_rdata <= {11'd0, state, gear, cal_fail, lock};
                ADDR_CODES:       reg_rdata <= {dac, code_held};
                default:          reg_rdata <= '0;
            endcase
        end
    end

endmodule
