module rx_track (
    input  logic       clk,
    input  logic       en,
    input  logic       track_en,
    input  logic       coding,
    input  logic [5:0] gain,
    input  logic       window_done,
    input  logic       window_flag,
    input  logic       idle,
    input  logic       activity_start,
    input  logic       phase_held,
    input  logic       marker_taken,
    input  logic       half_flag,
    input  logic       first_half,
    input  logic       second_half,
    input  logic       bit_done,
    input  logic       bit_decision,
    input  logic       bit_erased,
    output logic [7:0] code,
    output logic       clip
);

    // windows an idle flag waits before it is counted, so that the pulses that start a packet are not
    localparam logic [3:0] IDLE_DELAY = 4'd8;

    logic gated_clk;
    logic started;
    logic [7:0] loop_code;
    logic clipped;

    logic [7:0] pending;
    logic [3:0] pending_fill;

    logic [2:0] first_windows;
    logic [2:0] first_pulses;
    logic [2:0] second_windows;
    logic [2:0] second_pulses;
    logic partial;

    logic [7:0] block_windows;
    logic [3:0] block_pulses;
    logic [3:0] fast_windows;
    logic [3:0] fast_pulses;
    logic [1:0] fast_grace;

    logic idle_counted;
    logic [2:0] first_windows_total;
    logic [2:0] first_pulses_total;
    logic [2:0] second_windows_total;
    logic [2:0] second_pulses_total;
    logic bit_counted;
    logic [3:0] added_windows;
    logic [3:0] added_pulses;
    logic [8:0] windows_sum;
    logic [4:0] pulses_raw;
    logic [3:0] pulses_sum;
    logic block_end;
    logic [4:0] fast_raw;
    logic [3:0] fast_sum;
    logic fast_end;
    logic fast_step;
    logic lower;
    logic raise;
    logic at_bottom;
    logic at_top;

    // the loop's clock runs only in the tracking mode
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK (clk),
        .GATE(en & track_en),
        .GCLK(gated_clk)
    );

    // idle windows, counted IDLE_DELAY windows late and dropped when activity starts before then
    assign idle_counted = idle && pending_fill == IDLE_DELAY;

    // carrier-free half of a decided bit, after the bit that a marker cut short
    assign first_windows_total  = first_windows + {2'b00, first_half};
    assign first_pulses_total   = first_pulses + {2'b00, first_half & half_flag};
    assign second_windows_total = second_windows + {2'b00, second_half};
    assign second_pulses_total  = second_pulses + {2'b00, second_half & half_flag};
    assign bit_counted = phase_held & bit_done & !partial & !bit_erased & !(coding & bit_decision);

    always_comb begin
        added_windows = 4'd0;
        added_pulses = 4'd0;
        if (idle_counted) begin
            added_windows = 4'd1;
            added_pulses = {3'b000, pending[IDLE_DELAY - 1]};
        end else if (bit_counted && !coding && bit_decision) begin
            added_windows = {1'b0, second_windows_total};
            added_pulses = {1'b0, second_pulses_total};
        end else if (bit_counted) begin
            added_windows = {1'b0, first_windows_total};
            added_pulses = {1'b0, first_pulses_total};
        end
    end

    // blocks of 256 counted windows; windows past 256 carry into the next block
    assign windows_sum = {1'b0, block_windows} + {5'b00000, added_windows};
    assign pulses_raw = {1'b0, block_pulses} + {1'b0, added_pulses};
    assign pulses_sum = pulses_raw > 5'd9 ? 4'd9 : pulses_raw[3:0];
    assign block_end = windows_sum[8];

    // Fast attack on blocks of 16 windows outside a lock. The first three blocks after activity starts are
    // not judged, because a 20/80 preamble pulses in 8 windows of 10 and can lock as late as its fourth bit
    // when carrier pulses are missed.
    assign fast_raw = {1'b0, fast_pulses} + {4'b0000, window_flag};
    assign fast_sum = fast_raw > 5'd9 ? 4'd9 : fast_raw[3:0];
    assign fast_end = !phase_held && !activity_start && fast_windows == 4'd15;
    assign fast_step = fast_end && fast_grace == 2'd0 && fast_sum > 4'd8;

    assign lower = fast_step | (block_end & pulses_sum > 4'd8);
    assign raise = !fast_step & block_end & pulses_sum == 4'd0;
    assign at_bottom = loop_code == 8'd0;
    assign at_top = loop_code == 8'd255;

    always_ff @(posedge gated_clk or negedge en)
        if (!en) started <= 1'b0;
        else     started <= 1'b1;

    always_ff @(posedge gated_clk or negedge en)
        if (!en) begin
            loop_code      <= 8'd0;
            clipped        <= 1'b0;
            pending        <= 8'd0;
            pending_fill   <= 4'd0;
            first_windows  <= 3'd0;
            first_pulses   <= 3'd0;
            second_windows <= 3'd0;
            second_pulses  <= 3'd0;
            partial        <= 1'b0;
            block_windows  <= 8'd0;
            block_pulses   <= 4'd0;
            fast_windows   <= 4'd0;
            fast_pulses    <= 4'd0;
            fast_grace     <= 2'd0;
        end else if (!started) begin
            loop_code <= {gain, 2'b00};
        end else if (window_done) begin
            pending <= {pending[6:0], window_flag};
            if (!idle) pending_fill <= 4'd0;
            else if (pending_fill != IDLE_DELAY) pending_fill <= pending_fill + 4'd1;

            if (!phase_held || marker_taken || bit_done) begin
                first_windows  <= 3'd0;
                first_pulses   <= 3'd0;
                second_windows <= 3'd0;
                second_pulses  <= 3'd0;
            end else begin
                first_windows  <= first_windows_total;
                first_pulses   <= first_pulses_total;
                second_windows <= second_windows_total;
                second_pulses  <= second_pulses_total;
            end
            if (marker_taken) partial <= 1'b1;
            else if (!phase_held || bit_done) partial <= 1'b0;

            if (fast_step) begin
                block_windows <= 8'd0;
                block_pulses  <= 4'd0;
            end else begin
                block_windows <= windows_sum[7:0];
                block_pulses  <= block_end ? 4'd0 : pulses_sum;
            end

            if (phase_held || activity_start || fast_end) begin
                fast_windows <= 4'd0;
                fast_pulses  <= 4'd0;
            end else begin
                fast_windows <= fast_windows + 4'd1;
                fast_pulses  <= fast_sum;
            end
            if (phase_held) fast_grace <= 2'd0;
            else if (activity_start) fast_grace <= 2'd3;
            else if (fast_end && fast_grace != 2'd0) fast_grace <= fast_grace - 2'd1;

            // saturate at both ends, and flag an update that asked to go beyond
            if (lower) begin
                if (at_bottom) clipped <= 1'b1;
                else begin
                    loop_code <= loop_code - 8'd1;
                    clipped   <= 1'b0;
                end
            end else if (raise) begin
                if (at_top) clipped <= 1'b1;
                else begin
                    loop_code <= loop_code + 8'd1;
                    clipped   <= 1'b0;
                end
            end
        end

    // en low shows the pins' code even to a simulation that never saw en fall
    assign code = (started & track_en & en) ? loop_code : {gain, 2'b00};
    assign clip = clipped & track_en & en;

endmodule
