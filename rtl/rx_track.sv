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
    localparam logic [4:0] IDLE_DELAY = 5'd16;
    // idle counting stays off after a cluster until this many windows in a row were empty
    localparam logic [4:0] QUIET_WINDOWS = 5'd24;
    // index of the block that ends each approach stage at the latest
    localparam logic [6:0] COARSE_BLOCKS = 7'd127;
    localparam logic [6:0] FINE_BLOCKS = 7'd15;
    // pulses in a block of 256 idle windows above which clusters no longer hold idle counting off
    localparam logic [4:0] BUSY_PULSES = 5'd20;

    // stages of the loop after en rises
    localparam logic [1:0] COARSE = 2'd0;
    localparam logic [1:0] FINE = 2'd1;
    localparam logic [1:0] TRACK = 2'd2;

    logic gated_clk;
    logic start_seen;
    logic started;
    logic [7:0] loop_code;
    logic clipped;

    logic [IDLE_DELAY - 1:0] pending;
    logic [4:0] pending_fill;

    logic [2:0] first_windows;
    logic [2:0] first_pulses;
    logic [2:0] second_windows;
    logic [2:0] second_pulses;
    logic partial;

    logic [7:0] block_windows;
    logic [3:0] block_pulses;
    logic [1:0] stage;
    logic held_once;
    logic [6:0] stage_blocks;
    logic [4:0] hold;
    logic [10:0] dense_windows;
    logic [3:0] fast_windows;
    logic [3:0] fast_pulses;
    logic [1:0] fast_grace;
    logic [7:0] rate_windows;
    logic [4:0] rate_pulses;
    logic busy;

    logic idle_counted;
    logic [2:0] first_windows_total;
    logic [2:0] first_pulses_total;
    logic [2:0] second_windows_total;
    logic [2:0] second_pulses_total;
    logic bit_counted;
    logic cluster;
    logic dense;
    logic unheld;
    logic [4:0] rate_sum;
    logic bit_weak;
    logic [3:0] added_windows;
    logic [3:0] added_pulses;
    logic [8:0] windows_sum;
    logic [4:0] pulses_raw;
    logic [3:0] pulses_sum;
    logic block_end;
    logic [7:0] block_rest;
    logic block_raise;
    logic block_lower;
    logic block_held;
    logic stage_done;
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

    // Two pulses within three windows are denser than the noise that the loop holds. Idle counting drops
    // the windows before them and stays off until the channel has been empty for QUIET_WINDOWS, which keeps
    // the scattered carrier pulses of a packet that never starts activity out of the count. A hold of 2047
    // windows, longer than two packets, is taken for noise and released, and so is every hold while more
    // than BUSY_PULSES of the last block of 256 idle windows pulsed, several times the band's rate. Both
    // keep a code far too high from staying there, such as a wake-up 10 K colder than the code written back.
    assign cluster = window_flag & (pending[0] | pending[1]);
    assign dense = &dense_windows;
    assign unheld = dense | busy;

    // idle windows, counted IDLE_DELAY windows late and dropped when activity starts before then
    assign idle_counted = idle && pending_fill == IDLE_DELAY && (hold == 5'd0 || unheld);

    // pulse rate of the idle channel, over blocks of 256 idle windows
    assign rate_sum = rate_pulses + {4'b0000, window_flag & (rate_pulses != BUSY_PULSES + 5'd1)};

    // carrier-free half of a decided bit, after the bit that a marker cut short
    assign first_windows_total  = first_windows + {2'b00, first_half};
    assign first_pulses_total   = first_pulses + {2'b00, first_half & half_flag};
    assign second_windows_total = second_windows + {2'b00, second_half};
    assign second_pulses_total  = second_pulses + {2'b00, second_half & half_flag};
    assign bit_counted = phase_held & bit_done & !partial & !bit_erased & !(coding & bit_decision);

    // A bit adds its carrier-free half only when the carrier half pulsed in full (all three windows in
    // Manchester, two of the three at the 20/80 edge) and the free half holds at most one pulse, since a
    // weak carrier lets the phase slip far enough to put carrier into the free half.
    assign bit_weak = coding ? (second_pulses_total < 3'd2 || first_pulses_total > 3'd1)
                          : bit_decision ? (first_pulses_total != 3'd3 || second_pulses_total > 3'd1)
                                         : (second_pulses_total != 3'd3 || first_pulses_total > 3'd1);

    always_comb begin
        added_windows = 4'd0;
        added_pulses = 4'd0;
        if (idle_counted) begin
            added_windows = 4'd1;
            added_pulses = {3'b000, pending[IDLE_DELAY - 1]};
        end else if (bit_counted && bit_weak) begin
            added_windows = 4'd0;
        end else if (bit_counted && !coding && bit_decision) begin
            added_windows = {1'b0, second_windows_total};
            added_pulses = {1'b0, second_pulses_total};
        end else if (bit_counted) begin
            added_windows = {1'b0, first_windows_total};
            added_pulses = {1'b0, first_pulses_total};
        end
    end

    // Blocks of 32 counted windows in the coarse approach, 128 in the fine approach and 256 when tracking;
    // windows past the block's end carry into the next block.
    assign windows_sum = {1'b0, block_windows} + {5'b00000, added_windows};
    assign pulses_raw = {1'b0, block_pulses} + {1'b0, added_pulses};
    assign pulses_sum = pulses_raw > 5'd9 ? 4'd9 : pulses_raw[3:0];

    always_comb
        case (stage)
            COARSE: begin
                block_end = windows_sum[5];
                block_rest = {3'b000, windows_sum[4:0]};
                block_raise = pulses_sum == 4'd0;
                block_lower = pulses_sum > 4'd2;
            end
            FINE: begin
                block_end = windows_sum[7];
                block_rest = {1'b0, windows_sum[6:0]};
                block_raise = pulses_sum < 4'd2;
                block_lower = pulses_sum > 4'd4;
            end
            default: begin
                block_end = windows_sum[8];
                block_rest = windows_sum[7:0];
                block_raise = pulses_sum == 4'd0;
                block_lower = pulses_sum > 4'd8;
            end
        endcase

    // an approach stage ends on its second block that neither raises nor lowers the code, or by count
    assign block_held = block_end & !block_lower & !block_raise;
    assign stage_done = stage != TRACK && block_end
                      && ((block_held && held_once) || stage_blocks == (stage == COARSE ? COARSE_BLOCKS : FINE_BLOCKS));

    // Fast attack on blocks of 16 windows outside a lock. The first three blocks after activity starts are
    // not judged, because a 20/80 preamble pulses in 8 windows of 10 and can lock as late as its fourth bit
    // when carrier pulses are missed.
    assign fast_raw = {1'b0, fast_pulses} + {4'b0000, window_flag};
    assign fast_sum = fast_raw > 5'd9 ? 4'd9 : fast_raw[3:0];
    assign fast_end = !phase_held && !activity_start && fast_windows == 4'd15;
    assign fast_step = fast_end && fast_grace == 2'd0 && fast_sum > 4'd8;

    assign lower = fast_step | (block_end & block_lower);
    assign raise = !fast_step & block_end & block_raise;
    assign at_bottom = loop_code == 8'd0;
    assign at_top = loop_code == 8'd255;

    // The code is loaded on every edge until en has passed two flops, so that a load missed on the edge
    // that also releases the reset is repeated long before the first window.
    always_ff @(posedge gated_clk or negedge en)
        if (!en) begin
            start_seen <= 1'b0;
            started    <= 1'b0;
        end else begin
            start_seen <= 1'b1;
            started    <= start_seen;
        end

    always_ff @(posedge gated_clk or negedge en)
        if (!en) begin
            loop_code      <= 8'd0;
            clipped        <= 1'b0;
            pending        <= '0;
            pending_fill   <= 5'd0;
            first_windows  <= 3'd0;
            first_pulses   <= 3'd0;
            second_windows <= 3'd0;
            second_pulses  <= 3'd0;
            partial        <= 1'b0;
            block_windows  <= 8'd0;
            block_pulses   <= 4'd0;
            stage          <= COARSE;
            held_once      <= 1'b0;
            stage_blocks   <= 7'd0;
            hold           <= 5'd0;
            dense_windows  <= 11'd0;
            fast_windows   <= 4'd0;
            fast_pulses    <= 4'd0;
            fast_grace     <= 2'd0;
            rate_windows   <= 8'd0;
            rate_pulses    <= 5'd0;
            busy           <= 1'b0;
        end else if (!started) begin
            loop_code <= {gain, 2'b00};
        end else if (window_done) begin
            pending <= {pending[IDLE_DELAY - 2:0], window_flag};
            if (!idle || (cluster && !unheld)) pending_fill <= 5'd0;
            else if (pending_fill != IDLE_DELAY) pending_fill <= pending_fill + 5'd1;

            if (cluster || (window_flag && hold != 5'd0)) hold <= QUIET_WINDOWS;
            else if (hold != 5'd0) hold <= hold - 5'd1;
            if (!cluster && hold == 5'd0) dense_windows <= 11'd0;
            else if (!dense) dense_windows <= dense_windows + 11'd1;

            if (idle) begin
                rate_windows <= rate_windows + 8'd1;
                if (&rate_windows) begin
                    rate_pulses <= 5'd0;
                    busy        <= rate_sum > BUSY_PULSES;
                end else rate_pulses <= rate_sum;
            end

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

            // a fast step restarts the approach, since the code was far from its settled value
            if (fast_step) begin
                block_windows <= 8'd0;
                block_pulses  <= 4'd0;
                stage         <= COARSE;
                held_once     <= 1'b0;
                stage_blocks  <= 7'd0;
            end else begin
                block_windows <= block_end ? block_rest : windows_sum[7:0];
                block_pulses  <= block_end ? 4'd0 : pulses_sum;
                if (stage_done) begin
                    stage         <= stage + 2'd1;
                    held_once     <= 1'b0;
                    stage_blocks  <= 7'd0;
                end else if (block_end && stage != TRACK) begin
                    held_once     <= held_once | block_held;
                    stage_blocks  <= stage_blocks + 7'd1;
                end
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
