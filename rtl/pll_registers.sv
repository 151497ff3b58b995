// Register block of the loop logic on the reference clock.

module pll_registers #(
    parameter int ERROR_W = 10
) (
    input  logic                      ref_clk,
    input  logic                      rst_n,
    input  logic                      reg_we,
    input  logic [3:0]                reg_addr,
    input  logic [15:0]               reg_wdata,
    output logic [15:0]               reg_rdata,

    // commands
    input  logic                      running,          // past the start-up wait
    output logic                      start,            // preset start
    output logic                      restart_search,   // calibrate, or a new ratio

    // settings
    output logic [3:0]                band_preset,
    output logic [15:0]               integrator_preset,
    output logic [1:0]                m,
    output logic [15:0]               kp_low,
    output logic [15:0]               ki_low,
    output logic [15:0]               kp_high,
    output logic [15:0]               ki_high,
    output logic [7:0]                lock_window,
    output logic [8:0]                handover,
    output logic [7:0]                trim_span,
    output logic                      trim_enable,
    output logic                      start_low,

    // results of the calibration and the trim
    input  logic                      high_load,
    input  logic [15:0]               kp_high_value,
    input  logic [15:0]               ki_high_value,
    input  logic                      low_load,
    input  logic [15:0]               kp_low_value,
    input  logic [15:0]               ki_low_value,
    input  logic                      window_load,
    input  logic [7:0]                window_value,

    // read-back
    input  logic [3:0]                band,
    input  logic [15:0]               integrator_code,
    input  logic [15:0]               trim_gain,
    input  logic [4:0]                state,
    input  logic                      gear,
    input  logic                      cal_fail,
    input  logic                      lock,
    input  logic [7:0]                dac,
    input  logic signed [ERROR_W-1:0] error,
    input  logic [9:0]                count_last,
    input  logic [15:0]               gain_ratio
);

    // ADDRESSES
    localparam logic [3:0] ADDR_CONTROL     = 4'h0;
    localparam logic [3:0] ADDR_BAND        = 4'h1;
    localparam logic [3:0] ADDR_RATIO       = 4'h2;
    localparam logic [3:0] ADDR_INTEGRATOR  = 4'h3;
    localparam logic [3:0] ADDR_TRIM        = 4'h4;
    localparam logic [3:0] ADDR_LOCK_WINDOW = 4'h5;
    localparam logic [3:0] ADDR_KP_LOW      = 4'h6;
    localparam logic [3:0] ADDR_KI_LOW      = 4'h7;
    localparam logic [3:0] ADDR_KP_HIGH     = 4'h8;
    localparam logic [3:0] ADDR_KI_HIGH     = 4'h9;
    localparam logic [3:0] ADDR_TRIM_SPAN   = 4'hA;
    localparam logic [3:0] ADDR_STATUS      = 4'hB;
    localparam logic [3:0] ADDR_CODES       = 4'hC;
    localparam logic [3:0] ADDR_COUNT       = 4'hD;
    localparam logic [3:0] ADDR_GAIN        = 4'hE;
    localparam logic [3:0] ADDR_HANDOVER    = 4'hF;

    // Reset gains for the preset path, at the target blocks (0.08% a code, 4 ps step, G 3.2)
    localparam logic [15:0] KP_LOW_RESET      = 16'd2560;
    localparam logic [15:0] KI_LOW_RESET      = 16'd320;
    localparam logic [15:0] KP_HIGH_RESET     = 16'd2253;
    localparam logic [15:0] KI_HIGH_RESET     = 16'd1126;
    localparam logic [7:0]  LOCK_WINDOW_RESET = 8'd5;      // 10 ps at the 4 ps step
    localparam logic [8:0]  HANDOVER_RESET    = 9'd10;     // twice the reset window
    localparam logic [7:0]  TRIM_SPAN_RESET   = 8'd20;     // 40 ps at the 4 ps step
    localparam logic [3:0]  BAND_RESET        = 4'd8;
    localparam logic [1:0]  RATIO_RESET       = 2'd2;      // N = 20
    localparam logic [15:0] INTEGRATOR_RESET  = 16'h8000;

    // COMMANDS
    // A start takes the preset band and integrator; a calibrate command or a new ratio
    // after the start-up wait runs the search again.
    logic write_control, write_ratio, calibrate;
    assign write_control  = reg_we && reg_addr == ADDR_CONTROL;
    assign write_ratio    = reg_we && reg_addr == ADDR_RATIO;
    assign start          = write_control && reg_wdata[0];
    assign calibrate      = write_control && reg_wdata[2];
    assign restart_search = !start && (calibrate || (write_ratio && running));

    // SETTINGS
    // A write in the same cycle as an internal load wins.
    always_ff @(posedge ref_clk) begin
        if (!rst_n) begin
            band_preset       <= BAND_RESET;
            integrator_preset <= INTEGRATOR_RESET;
            m                 <= RATIO_RESET;
            kp_low            <= KP_LOW_RESET;
            ki_low            <= KI_LOW_RESET;
            kp_high           <= KP_HIGH_RESET;
            ki_high           <= KI_HIGH_RESET;
            lock_window       <= LOCK_WINDOW_RESET;
            handover          <= HANDOVER_RESET;
            trim_span         <= TRIM_SPAN_RESET;
            trim_enable       <= 1'b0;
            start_low         <= 1'b0;
        end else begin
            if (high_load) begin
                kp_high <= kp_high_value;
                ki_high <= ki_high_value;
            end
            if (low_load) begin
                kp_low <= kp_low_value;
                ki_low <= ki_low_value;
            end
            if (window_load) begin
                lock_window <= window_value;
                handover    <= {window_value, 1'b0};
            end

            if (reg_we) begin
                case (reg_addr)
                    ADDR_BAND:        band_preset       <= reg_wdata[3:0];
                    ADDR_RATIO:       m                 <= reg_wdata[1:0];
                    ADDR_INTEGRATOR:  integrator_preset <= reg_wdata;
                    ADDR_LOCK_WINDOW: lock_window       <= reg_wdata[7:0];
                    ADDR_KP_LOW:      kp_low            <= reg_wdata;
                    ADDR_KI_LOW:      ki_low            <= reg_wdata;
                    ADDR_KP_HIGH:     kp_high           <= reg_wdata;
                    ADDR_KI_HIGH:     ki_high           <= reg_wdata;
                    ADDR_TRIM_SPAN:   trim_span         <= reg_wdata[7:0];
                    ADDR_HANDOVER:    handover          <= reg_wdata[8:0];
                    default: ;
                endcase
            end

            if (start) begin
                trim_enable <= reg_wdata[1];
                start_low   <= reg_wdata[3];
            end else if (restart_search) begin
                trim_enable <= 1'b0;
                start_low   <= 1'b0;
            end
        end
    end

    // READ DATA
    logic [7:0] error_byte;
    assign error_byte = error > 127 ? 8'sd127 : error < -128 ? -8'sd128 : 8'(error);

    always_ff @(posedge ref_clk) begin
        if (!rst_n) begin
            reg_rdata <= '0;
        end else begin
            case (reg_addr)
                ADDR_CONTROL:     reg_rdata <= {12'd0, start_low, 1'b0, trim_enable, 1'b0};
                ADDR_BAND:        reg_rdata <= {12'd0, band};
                ADDR_RATIO:       reg_rdata <= {14'd0, m};
                ADDR_INTEGRATOR:  reg_rdata <= integrator_code;
                ADDR_TRIM:        reg_rdata <= trim_gain;
                ADDR_LOCK_WINDOW: reg_rdata <= {8'd0, lock_window};
                ADDR_KP_LOW:      reg_rdata <= kp_low;
                ADDR_KI_LOW:      reg_rdata <= ki_low;
                ADDR_KP_HIGH:     reg_rdata <= kp_high;
                ADDR_KI_HIGH:     reg_rdata <= ki_high;
                ADDR_TRIM_SPAN:   reg_rdata <= {8'd0, trim_span};
                ADDR_STATUS:      reg_rdata <= {8'd0, state, gear, cal_fail, lock};
                ADDR_CODES:       reg_rdata <= {dac, error_byte};
                ADDR_COUNT:       reg_rdata <= {6'd0, count_last};
                ADDR_GAIN:        reg_rdata <= gain_ratio;
                ADDR_HANDOVER:    reg_rdata <= {7'd0, handover};
                default:          reg_rdata <= '0;
            endcase
        end
    end

endmodule
