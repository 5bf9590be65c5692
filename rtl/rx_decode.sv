module rx_decode (
    input  logic clk,
    input  logic en,
    input  logic data,
    input  logic coding,
    input  logic quench,
    output logic bit_out,
    output logic bit_valid,
    output logic locked,
    // strobes for rx_track, valid on the edge that ends each window's capture
    output logic window_done,
    output logic window_flag,
    output logic idle,
    output logic activity_start,
    output logic phase_held,
    output logic marker_taken,
    output logic half_flag,
    output logic first_half,
    output logic second_half,
    output logic bit_done,
    output logic bit_decision,
    output logic bit_erased
);

    logic gated_clk;

    logic capture_open;
    logic capture_set;
    logic capture_hold;
    logic captured;

    logic [3:0] recent;
    logic smooth;
    logic level;
    logic level_before;
    logic change;
    logic turn;
    logic [2:0] pulses;
    logic [3:0] run_length;
    logic run_from_edge;
    logic active;

    logic lock;
    logic [3:0] phase;
    logic [2:0] first_count;
    logic [2:0] second_count;
    logic edge_seen;
    logic [1:0] misses;
    logic [1:0] decided;
    logic bit_value;
    logic valid;
    logic erased;

    logic [3:0] expected;
    logic run_fits;
    logic marker;
    logic take_marker;
    logic looks_one;
    logic near;
    logic held;
    logic edge_found;
    logic edge_found_next;
    logic far_early;
    logic early;
    logic on_time;
    logic late;
    logic far_late;
    logic advance;
    logic retard;
    logic lean_early;
    logic lean_late;
    logic bit_end;
    logic lose;
    logic emit;
    logic in_first;
    logic in_second;
    logic [2:0] first_total;
    logic [2:0] second_total;
    logic decision;
    logic erasure;

    logic [3:0] phase_next;
    logic [2:0] first_next;
    logic [2:0] second_next;
    logic edge_seen_next;
    logic [1:0] misses_next;
    logic [1:0] decided_next;
    logic lock_next;
    logic active_next;
    logic lean_early_next;
    logic lean_late_next;

    // second gate on clk, so nothing here toggles while en is low
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK (clk),
        .GATE(en),
        .GCLK(gated_clk)
    );

    // capture gate, open for the window and the first extinction clock
    always_ff @(posedge gated_clk or negedge en)
        if (!en) capture_open <= 1'b0;
        else     capture_open <= !quench;

    assign window_done = capture_open & quench;

    // The gate changes only on clk edges, while data is low, so the set sees no runt.
    // It is shut 250 ns after the window, long before a strong carrier lifts data late in the extinction.
    assign capture_set = data & capture_open;

    // Cleared one clk period after it is read, because the cell and the registers that read it
    // share the clock edge and would race in an event-driven simulator.
    assign capture_hold = captured & (capture_open | !quench);

    // Instantiated because the flow's Verilog reader takes no register with both an asynchronous
    // set and an asynchronous clear. Set dominates in the cell.
    sky130_fd_sc_hd__dfbbp_1 capture (
        .D      (capture_hold),
        .CLK    (gated_clk),
        .SET_B  (!capture_set),
        .RESET_B(en),
        .Q      (captured),
        .Q_N    ()
    );

    // Flags one window behind the newest. Manchester finds runs and edges after a median of three.
    // The 20/80 variant takes the flags as captured, because a 0 there carries two windows of carrier
    // and can leave a single pulse, and two 1 bits can be parted by a single empty window.
    assign smooth = (recent[1] & recent[0]) | (recent[1] & captured) | (recent[0] & captured);
    assign level = coding ? recent[0] : smooth;
    assign change = level != level_before;
    assign pulses = {2'b00, captured} + {2'b00, recent[0]} + {2'b00, recent[1]}
                  + {2'b00, recent[2]} + {2'b00, recent[3]};

    // The phase counts windows of the bit in Manchester and runs one window behind in 20/80, so that
    // the carrier-off edge at window 8 is expected at phase 7, with two phases on either side.
    assign expected = coding ? 4'd7 : 4'd5;

    // marker: a run of 8 to 12 in Manchester, 7 to 12 pulsed windows ending in carrier-off in 20/80
    assign run_fits = coding ? (!level && run_length >= 4'd7 && run_length <= 4'd12)
                             : (run_length >= 4'd8 && run_length <= 4'd12);
    assign marker = change & run_from_edge & run_fits;
    assign near = phase >= expected - 4'd1 && phase <= expected + 4'd1;
    assign take_marker = marker & (lock ? decided < 2'd2 && !near : active);

    // Clock recovery on the expected edge of each bit: a change of the captured flags that the next
    // window confirms, the way the bit so far points. A noise pulse next to a run still moves an edge
    // by one window, so the phase moves only when two bits in a row put the edge early, or two late.
    assign looks_one = coding ? first_count >= 3'd3 : first_count >= 3'd2;
    assign turn = (recent[0] != recent[1]) & (recent[0] == captured) & (recent[0] != looks_one);
    assign far_early = lock & turn & (phase == expected - 4'd2);
    assign early     = lock & turn & (phase == expected - 4'd1) & !edge_seen;
    assign on_time   = lock & turn & (phase == expected) & !edge_seen;
    assign late      = lock & turn & (phase == expected + 4'd1) & !edge_seen;
    assign far_late  = lock & turn & (phase == expected + 4'd2) & !edge_seen;
    assign advance = (far_early | early) & lean_early;
    assign retard  = (far_late | late) & lean_late;

    // the lock holds on an expected edge of the filtered flags
    assign held = lock & change & (level != looks_one) & near;

    // Bit decision. Manchester compares windows 1 to 3 with 6 to 8, which stay in their half of the
    // bit while the phase is a window off. 20/80 counts windows 1 to 6 that pulse beside a pulsed
    // neighbour, so that isolated noise pulses add nothing, and a 0 is confirmed by windows 8 to 10.
    assign in_first = coding ? (phase <= 4'd5) : (phase >= 4'd1 && phase <= 4'd3);
    assign in_second = coding ? (phase >= 4'd7) : (phase >= 4'd6 && phase <= 4'd8);
    assign first_total = first_count + {2'b00, in_first & recent[0] & (!coding | recent[1] | captured)};
    assign second_total = second_count + {2'b00, in_second & recent[0]};
    assign decision = coding ? (first_total >= 3'd3) : (first_total > second_total);
    assign erasure = coding ? (!decision && second_total == 3'd0) : (first_total == second_total);

    assign bit_end = lock & (phase == 4'd9) & !retard & !take_marker;
    assign lose = bit_end & !edge_found & (misses == 2'd2);
    assign emit = bit_end & !lose;

    always_comb begin
        phase_next = phase;
        first_next = first_total;
        second_next = second_total;
        edge_seen_next = edge_seen | far_early | early | on_time | late | far_late;
        edge_found_next = edge_found | held;
        misses_next = misses;
        decided_next = decided;
        lock_next = lock;

        if (take_marker) begin
            phase_next = expected + 4'd1;
            first_next = coding ? 3'd6 : (level_before ? 3'd3 : 3'd0);
            second_next = 3'd0;
            edge_seen_next = 1'b1;
            edge_found_next = 1'b1;
            misses_next = 2'd0;
            lock_next = 1'b1;
            if (!lock) decided_next = 2'd0;
        end else if (!lock) begin
            phase_next = 4'd0;
            first_next = 3'd0;
            second_next = 3'd0;
            edge_seen_next = 1'b0;
            edge_found_next = 1'b0;
        end else if (bit_end) begin
            phase_next = 4'd0;
            first_next = 3'd0;
            second_next = 3'd0;
            edge_seen_next = 1'b0;
            edge_found_next = 1'b0;
            misses_next = edge_found ? 2'd0 : misses + 2'd1;
            if (decided != 2'd2) decided_next = decided + 2'd1;
            if (lose) begin
                lock_next = 1'b0;
                misses_next = 2'd0;
            end
        end else if (advance) begin
            phase_next = phase + 4'd2;
        end else if (!retard) begin
            phase_next = phase + 4'd1;
        end

        if (take_marker || on_time || advance || retard) begin
            lean_early_next = 1'b0;
            lean_late_next = 1'b0;
        end else if (early || far_early) begin
            lean_early_next = 1'b1;
            lean_late_next = 1'b0;
        end else if (late || far_late) begin
            lean_early_next = 1'b0;
            lean_late_next = 1'b1;
        end else begin
            lean_early_next = lean_early;
            lean_late_next = lean_late;
        end

        // activity ends with the lock, or with a run longer than any marker while unlocked
        if (lose || (!lock && !change && run_length >= 4'd13)) active_next = 1'b0;
        else active_next = active | (pulses >= 3'd4);
    end

    always_ff @(posedge gated_clk or negedge en)
        if (!en) begin
            recent          <= 4'd0;
            level_before    <= 1'b0;
            run_length      <= 4'd0;
            run_from_edge   <= 1'b0;
            active          <= 1'b0;
            lock            <= 1'b0;
            phase           <= 4'd0;
            first_count     <= 3'd0;
            second_count    <= 3'd0;
            edge_seen       <= 1'b0;
            edge_found      <= 1'b0;
            lean_early      <= 1'b0;
            lean_late       <= 1'b0;
            misses          <= 2'd0;
            decided         <= 2'd0;
            bit_value       <= 1'b0;
            erased          <= 1'b0;
        end else if (window_done) begin
            recent          <= {recent[2:0], captured};
            level_before    <= level;
            run_length      <= change ? 4'd1 : (run_length == 4'd15 ? run_length : run_length + 4'd1);
            run_from_edge   <= run_from_edge | change;
            active          <= active_next;
            lock            <= lock_next;
            phase           <= phase_next;
            first_count     <= first_next;
            second_count    <= second_next;
            edge_seen       <= edge_seen_next;
            edge_found      <= edge_found_next;
            lean_early      <= lean_early_next;
            lean_late       <= lean_late_next;
            misses          <= misses_next;
            decided         <= decided_next;
            if (emit) begin
                bit_value <= decision;
                erased    <= erasure;
            end
        end

    // one clk period for each decided bit
    always_ff @(posedge gated_clk or negedge en)
        if (!en) valid <= 1'b0;
        else     valid <= window_done & emit;

    // exports for rx_track
    assign window_flag    = captured;
    assign idle           = !(active | active_next);
    assign activity_start = active_next & !active;
    assign phase_held     = lock;
    assign marker_taken   = take_marker;
    assign half_flag      = recent[0];
    assign first_half     = in_first;
    assign second_half    = in_second;
    assign bit_done       = emit;
    assign bit_decision   = decision;
    assign bit_erased     = erasure;

    assign bit_out   = bit_value & en;
    assign bit_valid = valid & en;
    assign locked    = lock & en;

endmodule
