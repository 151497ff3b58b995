// Hand-over, lock and loss-of-lock counts on the TDC error.

module pll_lock_detect #(
    parameter int ERROR_W = 10
) (
    input  logic                      ref_clk,
    input  logic                      rst_n,
    input  logic                      acquiring,        // high gear, counting toward the hand-over
    input  logic                      need_mean,        // the hand-over also needs a settled integrator
    input  logic                      tracking,         // low gear, counting toward lock
    input  logic                      locked,
    input  logic signed [ERROR_W-1:0] error,
    input  logic [ERROR_W-1:0]        error_size,
    input  logic                      saturated,
    input  logic [8:0]                handover,
    input  logic [7:0]                lock_window,
    output logic                      acquired,         // hand over on this edge
    output logic                      lock_found,       // assert lock on this edge
    output logic                      lock_lost         // drop lock on this edge
);

    localparam int ACQUIRE_CYCLES = 16;
    localparam int LOCK_CYCLES    = 64;
    localparam int LOCK_OUTLIERS  = 2;
    localparam int SATURATED_LOSS = 16;
    localparam int FRAME_CYCLES   = 64;
    localparam int FRAME_LOSS     = 32;

    // HAND-OVER
    // The acquisition hands over after 16 errors in a row inside its threshold. When the
    // trim follows, the mean of those errors must also lie within a quarter of the
    // threshold, which shows a settled integrator; until then the count starts again.
    logic              near_handover;
    logic [4:0]        in_window;
    logic signed [14:0] window_sum;
    logic [15:0]       window_sum_size;
    logic              acquired_mean, window_full;

    assign near_handover   = error_size <= ERROR_W'(handover);
    assign window_sum_size = window_sum < 0 ? 16'(-window_sum) : 16'(window_sum);
    assign acquired_mean   = window_sum_size + 16'(error_size) <= {5'd0, handover, 2'd0};
    assign window_full     = acquiring && near_handover && in_window == 5'(ACQUIRE_CYCLES - 1);
    assign acquired        = window_full && (acquired_mean || !need_mean);

    always_ff @(posedge ref_clk) begin
        if (!rst_n || !acquiring || !near_handover || window_full) begin
            in_window  <= '0;
            window_sum <= '0;
        end else begin
            in_window  <= in_window + 5'd1;
            window_sum <= window_sum + 15'(error);
        end
    end

    // LOCK
    // Lock needs 64 errors inside the window, of which at most two may lie outside it. A
    // third one outside starts the count again, so an error alternating in and out of the
    // window never locks.
    logic       outside;
    logic [5:0] lock_count;
    logic [1:0] lock_outliers;
    logic       lock_restart;

    assign outside      = error_size > ERROR_W'(lock_window);
    assign lock_restart = outside && lock_outliers == 2'(LOCK_OUTLIERS);
    assign lock_found   = tracking && !lock_restart && lock_count == 6'(LOCK_CYCLES - 1);

    always_ff @(posedge ref_clk) begin
        if (!rst_n || !tracking || lock_restart || lock_found) begin
            lock_count    <= '0;
            lock_outliers <= '0;
        end else begin
            lock_count    <= lock_count + 6'd1;
            lock_outliers <= lock_outliers + 2'(outside);
        end
    end

    // LOSS OF LOCK
    // A saturated TDC for 16 cycles, or a limit cycle that spends half of a 64-cycle frame
    // beyond the window.
    logic [4:0] saturated_count;
    logic [5:0] frame_count;
    logic [6:0] frame_outside;

    assign lock_lost = locked && ((saturated && saturated_count == 5'(SATURATED_LOSS - 1))
                                  || frame_outside >= 7'(FRAME_LOSS));

    always_ff @(posedge ref_clk) begin
        if (!rst_n || !locked) begin
            saturated_count <= '0;
            frame_count     <= '0;
            frame_outside   <= '0;
        end else begin
            saturated_count <= saturated ? saturated_count + 5'd1 : '0;
            frame_count     <= frame_count + 6'd1;
            if (frame_count == 6'(FRAME_CYCLES - 1))
                frame_outside <= '0;
            else if (outside)
                frame_outside <= frame_outside + 7'd1;
        end
    end

endmodule
