`timescale 1ns / 1ps

module rx_track_bench;

    localparam real HALF = 125.0;
    localparam int MAX_WINDOWS = 40000;
    localparam int MAX_BITS = 4000;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic data = 1'b0;
    logic coding = 1'b0;
    logic track_en = 1'b1;
    logic [5:0] gain = 6'd0;
    wire bias_en;
    wire quench;
    wire extinct;
    wire bit_out;
    wire bit_valid;
    wire locked;
    wire [7:0] code;
    wire clip;

    rx_logic dut (.*);

    initial forever #(HALF) clk = ~clk;

    int failures = 0;
    int cases = 0;
    int updates_seen = 0;
    int clips_seen = 0;
    int counted_total = 0;
    int bits_counted = 0;
    int fast_steps = 0;
    int bits_dropped = 0;
    int stage_changes = 0;
    string scenario = "start";

    function automatic void fail(string what);
        failures = failures + 1;
        $display("FAIL %0.3f ns [%s] %s", $realtime, scenario, what);
    endfunction

    // xorshift, fixed seed
    int unsigned random_state = 32'h6a09e667;

    function automatic int unsigned draw();
        random_state = random_state ^ (random_state << 13);
        random_state = random_state ^ (random_state >> 17);
        random_state = random_state ^ (random_state << 5);
        return random_state;
    endfunction

    function automatic real uniform();
        return real'(draw()) / 4294967296.0;
    endfunction

    // stimulus of a wake-up: one flag a window, and the bits of its packets by first window
    logic flags [MAX_WINDOWS];
    // the decoder's phase on the window that captured each flag, which counts the flag before it
    int phases [MAX_WINDOWS];
    int bit_first [MAX_BITS];
    logic bit_sent [MAX_BITS];
    int bit_total = 0;
    int planned = 0;

    // reference model of the loop, one step a window, from the flags as driven and the decoder's state
    int model_code;
    logic model_clip;
    int idle_run;
    int quiet_left;
    int dense_run;
    int rate_windows;
    int rate_pulses;
    logic busy;
    int block_windows;
    int block_pulses;
    int stage;
    logic stage_held;
    int stage_blocks;
    int fast_windows;
    int fast_pulses;
    int fast_grace;
    logic skip_bit;
    int event_index;

    function automatic void model_reset();
        model_code = {gain, 2'b00};
        model_clip = 1'b0;
        idle_run = 0;
        quiet_left = 0;
        dense_run = 0;
        rate_windows = 0;
        rate_pulses = 0;
        busy = 1'b0;
        block_windows = 0;
        block_pulses = 0;
        stage = 0;
        stage_held = 1'b0;
        stage_blocks = 0;
        fast_windows = 0;
        fast_pulses = 0;
        fast_grace = 0;
        skip_bit = 1'b0;
        event_index = 0;
    endfunction

    // the bit whose last window is `last`, or -1
    function automatic int sent_bit(int last);
        for (int b = 0; b < bit_total; b++)
            if (bit_first[b] + 9 == last) return b;
        return -1;
    endfunction

    function automatic void step_code(logic down);
        updates_seen = updates_seen + 1;
        if (down ? model_code == 0 : model_code == 255) begin
            model_clip = 1'b1;
            clips_seen = clips_seen + 1;
        end else begin
            model_code = down ? model_code - 1 : model_code + 1;
            model_clip = 1'b0;
        end
    endfunction

    // n is the window just captured; the decoder's state is taken before and after the update
    function automatic void model_step(int n, logic was_active, logic is_active, logic was_locked, logic lock_rose,
                                       logic decided, logic value, logic erased, output int windows,
                                       output int pulses);
        int b;
        int start;
        int offset;
        int free_windows;
        int free_pulses;
        int carrier_pulses;
        int length;
        int down_at;
        int up_to;
        logic cluster;
        logic dense;
        logic fast;
        logic held;
        windows = 0;
        pulses = 0;

        // Idle windows count once the sixteen after them were idle too. Two pulses within three windows
        // drop the idle windows up to them, and nothing more is counted until 24 windows in a row were
        // empty, unless that has not happened for 2047 windows or more than 20 of the last 256 idle
        // windows pulsed.
        cluster = flags[n] && ((n >= 1 && flags[n - 1]) || (n >= 2 && flags[n - 2]));
        dense = dense_run >= 2047 || busy;
        if (!was_active && !is_active && idle_run >= 16 && (quiet_left == 0 || dense)) begin
            windows = 1;
            pulses = int'(flags[n - 16]);
        end
        idle_run = was_active || is_active || (cluster && !dense) ? 0 : idle_run + 1;
        dense_run = !cluster && quiet_left == 0 ? 0 : (dense_run >= 2047 ? dense_run : dense_run + 1);
        if (cluster || (flags[n] && quiet_left > 0)) quiet_left = 24;
        else if (quiet_left > 0) quiet_left = quiet_left - 1;
        if (!was_active && !is_active) begin
            rate_windows = rate_windows + 1;
            rate_pulses = rate_pulses + int'(flags[n]);
            if (rate_windows == 256) begin
                busy = rate_pulses > 20;
                rate_windows = 0;
                rate_pulses = 0;
            end
        end

        // inside a packet: the carrier-free half of each decided bit, away from its edges
        if (lock_rose) skip_bit = 1'b1;
        if (decided && was_locked) begin
            if (!skip_bit && !erased && !(coding && value)) begin
                // Bits after a packet, decided from noise before the lock is lost, keep the packet's grid.
                start = (coding ? n - 2 : n - 1) - 9;
                b = sent_bit(start + 9);
                if (b >= 0 && value !== bit_sent[b]) fail($sformatf("bit %0d decided %b, sent %b", b, value, bit_sent[b]));
                // The halves follow the decoder's phase back to the bit's start, since an edge two windows
                // off moves the phase at once and a bit then spans 9 or 11 windows. The phase runs one
                // window behind in 20/80.
                free_windows = 0;
                free_pulses = 0;
                carrier_pulses = 0;
                for (int e = n; e >= 1; e--) begin
                    offset = phases[e] + (coding ? 1 : 0);
                    if (coding ? offset >= 1 && offset <= 6 : (value ? offset >= 6 && offset <= 8 : offset >= 1 && offset <= 3)) begin
                        free_windows = free_windows + 1;
                        free_pulses = free_pulses + int'(flags[e - 1]);
                    end
                    // the carrier half: 1 to 3 or 6 to 8 in Manchester, 8 and 9 and the next bit's 0 in 20/80
                    if (coding ? offset >= 8 : (value ? offset >= 1 && offset <= 3 : offset >= 6 && offset <= 8))
                        carrier_pulses = carrier_pulses + int'(flags[e - 1]);
                    if (phases[e] == 0) break;
                end
                // a Manchester carrier half held back a window pulses in 4 windows, which is not 3
                if (free_pulses <= 1 && (coding ? carrier_pulses >= 2 : carrier_pulses == 3)) begin
                    windows = free_windows;
                    pulses = free_pulses;
                    bits_counted = bits_counted + 1;
                end else bits_dropped = bits_dropped + 1;
            end
            skip_bit = 1'b0;
        end
        counted_total = counted_total + windows;

        // fast attack on every 16 windows outside a lock, except the first 48 after activity starts
        fast = 1'b0;
        if (was_locked) begin
            fast_windows = 0;
            fast_pulses = 0;
            fast_grace = 0;
        end else if (!was_active && is_active) begin
            fast_windows = 0;
            fast_pulses = 0;
            fast_grace = 3;
        end else begin
            fast_windows = fast_windows + 1;
            fast_pulses = fast_pulses + int'(flags[n]);
            if (fast_windows == 16) begin
                fast = fast_pulses > 8 && fast_grace == 0;
                fast_windows = 0;
                fast_pulses = 0;
                if (fast_grace > 0) fast_grace = fast_grace - 1;
            end
        end

        // Stages after en: blocks of 32 counted windows (up at none, down at 3 or more), then of 128 (up at
        // one or none, down at 5 or more), each left on its second block that holds the code or after 128 and
        // 16 blocks, then blocks of 256 (up at none, down above 8). A fast step starts the stages again.
        if (fast) begin
            fast_steps = fast_steps + 1;
            step_code(1'b1);
            block_windows = 0;
            block_pulses = 0;
            stage = 0;
            stage_held = 1'b0;
            stage_blocks = 0;
        end else begin
            length = stage == 0 ? 32 : (stage == 1 ? 128 : 256);
            up_to = stage == 1 ? 1 : 0;
            down_at = stage == 0 ? 3 : (stage == 1 ? 5 : 9);
            block_windows = block_windows + windows;
            block_pulses = block_pulses + pulses;
            if (block_windows >= length) begin
                held = 1'b0;
                if (block_pulses >= down_at) step_code(1'b1);
                else if (block_pulses <= up_to) step_code(1'b0);
                else held = 1'b1;
                block_windows = block_windows - length;
                block_pulses = 0;
                if (stage < 2) begin
                    if ((held && stage_held) || stage_blocks == (stage == 0 ? 127 : 15)) begin
                        stage = stage + 1;
                        stage_held = 1'b0;
                        stage_blocks = 0;
                        stage_changes = stage_changes + 1;
                    end else begin
                        stage_held = stage_held | held;
                        stage_blocks = stage_blocks + 1;
                    end
                end
            end
        end
    endfunction

    // the loop's update, checked against the model on every window
    always @(negedge clk) if (en && track_en && dut.decode.window_done) begin
        logic was_active;
        logic was_locked;
        int rtl_windows;
        int rtl_pulses;
        int windows;
        int pulses;
        int n;
        was_active = dut.decode.active;
        was_locked = locked;
        rtl_windows = int'(dut.track.added_windows);
        rtl_pulses = int'(dut.track.added_pulses);
        n = event_index;
        event_index = event_index + 1;
        if (n < MAX_WINDOWS) phases[n] = int'(dut.decode.phase);
        if (n < MAX_WINDOWS && dut.decode.captured !== flags[n])
            fail($sformatf("window %0d captured %b, driven %b", n, dut.decode.captured, flags[n]));
        @(posedge clk);
        #1;
        if (en) begin
            model_step(n, was_active, dut.decode.active, was_locked, locked & !was_locked, bit_valid, bit_out,
                       dut.decode.erased, windows, pulses);
            if (rtl_windows != windows || rtl_pulses != pulses)
                fail($sformatf("window %0d: the loop counted %0d windows with %0d pulses, the model %0d with %0d",
                               n, rtl_windows, rtl_pulses, windows, pulses));
            // the model takes the loop's state after a difference, so that one fault is reported once
            if (code !== 8'(model_code) || clip !== model_clip) begin
                fail($sformatf("window %0d: code %0d clip %b, model %0d clip %b", n, code, clip, model_code,
                               model_clip));
                model_code = int'(code);
                model_clip = clip;
            end
        end
    end

    // calibrated mode and power-down show the pins' code
    always @(negedge clk)
        if ((!en || !track_en) && (code !== {gain, 2'b00} || clip !== 1'b0))
            fail($sformatf("code %0d clip %b with en %b track_en %b, gain %0d", code, clip, en, track_en, gain));

    always @(negedge en) #0.05
        if (code !== {gain, 2'b00} || clip !== 1'b0)
            fail($sformatf("code %0d clip %b 50 ps after en fell", code, clip));

    // One window a quench period, data rising inside it and falling 10 to 40 ns after it. Windows past the
    // planned ones stay empty, and flags keeps what was driven.
    int opened = 0;

    always @(negedge extinct) if (en) begin
        int n;
        n = opened;
        opened = opened + 1;
        if (n >= MAX_WINDOWS) fail("too many windows");
        else begin
            if (n >= planned) flags[n] = 1'b0;
            // en falling lifts extinct, which ends a pulse in flight
            if (flags[n]) begin
                #(2.0 + real'(draw() % 243));
                if (en) begin
                    data = 1'b1;
                    @(posedge extinct);
                    #(10.0 + real'(draw() % 31)) data = 1'b0;
                end
            end
        end
    end

    task automatic drive(int count);
        planned = opened + count;
        wait (opened >= planned);
    endtask

    task automatic wake(int start_gain, logic mode, logic use_coding);
        gain = 6'(start_gain);
        track_en = mode;
        coding = use_coding;
        @(posedge clk);
        #(real'(1 + draw() % 240)) en = 1'b1;
        model_reset();
        planned = 0;
        opened = 0;
        for (int k = 0; k < MAX_WINDOWS; k++) flags[k] = 1'b0;
        bit_total = 0;
        #0.05;
        if (code !== {gain, 2'b00}) fail($sformatf("code %0d after en rose, gain %0d", code, gain));
    endtask

    task automatic sleep();
        #(real'(5 + draw() % 200)) en = 1'b0;
        data = 1'b0;
        #(4000.0);
    endtask

    // stimulus: idle windows with pulses drawn at rate, or a pattern repeated
    task automatic plan_noise(int first, int count, real rate);
        for (int k = first; k < first + count; k++) flags[k] = uniform() < rate;
    endtask

    task automatic plan_pattern(int first, int count, int period, int pulses, int spacing);
        for (int k = first; k < first + count; k++)
            flags[k] = (k - first) % period < pulses * spacing && (k - first) % period % spacing == 0;
    endtask

    // Patterns of the fast attack, driven in the 20/80 coding, whose marker needs 7 pulsed windows in a row
    localparam string HEAVY = "1101101101101101";
    localparam string NINE = "1111100001111000";
    localparam string SPARSE = "10000";

    task automatic plan_repeat(int first, int count, string pattern);
        for (int k = first; k < first + count; k++) flags[k] = pattern[(k - first) % pattern.len()] == "1";
    endtask

    // two pulses `gap` windows apart, once every period
    task automatic plan_pairs(int first, int count, int period, int gap);
        for (int k = first; k < first + count; k++) flags[k] = (k - first) % period == 0 || (k - first) % period == gap;
    endtask

    // Quiet idle windows with isolated pulses that take the loop through both approach stages with the code
    // held: two blocks of 32 with one pulse, then two blocks of 128 with three. Returns the first window of
    // the tracking stage's blocks.
    task automatic plan_approach(output int next);
        plan_noise(0, 320, 0.0);
        flags[10] = 1'b1;
        flags[42] = 1'b1;
        for (int k = 0; k < 3; k++) begin
            flags[80 + 40 * k] = 1'b1;
            flags[210 + 40 * k] = 1'b1;
        end
        next = 320;
    endtask

    // A packet from window first on: preamble and random payload. Noise pulses are placed only in the middle
    // windows of each carrier-free half (2 and 7 in Manchester, 2 to 5 of a 20/80 0), where the decoder
    // neither moves its phase nor counts them toward the decision.
    // Payload bits may also lose the first carrier window of the Manchester decision (1 of a 1, 6 of a 0) at
    // miss_rate, and 20/80 zeros may take a pair of isolated pulses in windows 2 and 4 at pair_rate; either
    // keeps the decision and drops the bit from the loop's count.
    task automatic plan_packet(int first, logic use_coding, int preamble, int payload, real inner_rate,
                               real miss_rate = 0.0, real pair_rate = 0.0);
        logic value;
        logic on;
        logic missed;
        logic paired;
        for (int b = 0; b < preamble + payload; b++) begin
            value = b < preamble ? (use_coding ? 1'b1 : b % 2 == 0) : draw() % 2 == 1;
            bit_first[bit_total] = first + 10 * b;
            bit_sent[bit_total] = value;
            bit_total = bit_total + 1;
            missed = b >= preamble && miss_rate > 0.0 && uniform() < miss_rate;
            paired = b >= preamble && pair_rate > 0.0 && uniform() < pair_rate;
            for (int k = 0; k < 10; k++) begin
                on = use_coding ? (value ? k < 8 : k >= 8) : (value ? k < 5 : k >= 5);
                if (!on && inner_rate > 0.0 && (use_coding ? !value && k >= 2 && k <= 5 : k == 2 || k == 7))
                    on = uniform() < inner_rate;
                if (!use_coding && missed && k == (value ? 1 : 6)) on = 1'b0;
                if (use_coding && paired && !value && (k == 2 || k == 4)) on = 1'b1;
                flags[first + 10 * b + k] = on;
            end
        end
    endtask

    // threshold of one block: a pattern of `pulses` in every 256 windows
    task automatic threshold_case(int pulses, int direction);
        int start;
        int first;
        scenario = $sformatf("%0d pulses in 256 idle windows", pulses);
        cases = cases + 1;
        wake(30, 1'b1, 1'b0);
        start = code;
        plan_approach(first);
        plan_pattern(first, 16 + 256 * 6, 256, pulses, 28);
        drive(first + 16 + 256 * 6);
        repeat (8) @(posedge clk);
        if (code != start + 6 * direction)
            fail($sformatf("code %0d after 6 blocks from %0d, expected %0d", code, start, start + 6 * direction));
        sleep();
    endtask

    // fast attack on a pattern of 16 windows
    task automatic fast_case(string pattern, int expected_drop);
        int start;
        scenario = $sformatf("fast attack, %s", pattern);
        cases = cases + 1;
        wake(40, 1'b1, 1'b1);
        start = code;
        plan_repeat(0, 160, pattern);
        drive(160);
        repeat (8) @(posedge clk);
        if (start - code != expected_drop)
            fail($sformatf("code fell %0d in 160 windows, expected %0d", start - code, expected_drop));
        sleep();
    endtask

    initial begin
        int mark;
        int written;
        #(3000.0);

        // update direction and thresholds
        threshold_case(0, 1);
        threshold_case(1, 0);
        threshold_case(8, 0);
        threshold_case(9, -1);

        // fast attack, and the same half that falls short of it
        fast_case(NINE, 6);
        fast_case(HEAVY, 6);
        fast_case("1111111111111111", 6);
        fast_case("1010101010101010", 0);

        // clipping at both ends, then leaving each
        scenario = "clip at the top";
        cases = cases + 1;
        wake(63, 1'b1, 1'b1);
        plan_noise(0, 8 + 256 * 5, 0.0);
        plan_repeat(8 + 256 * 5, 80, HEAVY);
        drive(8 + 256 * 5);
        repeat (8) @(posedge clk);
        if (clip !== 1'b1 || code != 255) fail($sformatf("code %0d clip %b at the top", code, clip));
        drive(80);
        repeat (8) @(posedge clk);
        if (clip !== 1'b0 || code == 255) fail($sformatf("code %0d clip %b after leaving the top", code, clip));
        sleep();

        scenario = "clip at the bottom";
        cases = cases + 1;
        wake(1, 1'b1, 1'b1);
        plan_repeat(0, 160, HEAVY);
        plan_noise(160, 400, 0.0);
        drive(160);
        repeat (8) @(posedge clk);
        if (clip !== 1'b1 || code != 0) fail($sformatf("code %0d clip %b at the bottom", code, clip));
        drive(400);
        if (code == 0 || clip !== 1'b0) fail($sformatf("code %0d clip %b after leaving the bottom", code, clip));
        sleep();

        // counting stops while activity has started and has not locked
        scenario = "active, not locked";
        cases = cases + 1;
        wake(32, 1'b1, 1'b1);
        plan_noise(0, 300, 0.0);
        plan_repeat(300, 5, "11110");
        plan_repeat(305, 600, SPARSE);
        plan_noise(905, 400, 0.0);
        mark = counted_total;
        drive(905);
        if (counted_total - mark > 300) fail($sformatf("%0d windows counted, at most 300", counted_total - mark));
        drive(400);
        sleep();

        // packets of both codings in idle noise, and noise in their carrier-free halves
        for (int c = 0; c < 2; c++) begin
            scenario = $sformatf("coding %0d, packets in noise", c);
            cases = cases + 1;
            wake(32, 1'b1, c[0]);
            mark = bits_counted;
            planned = 0;
            begin
                int cursor = 0;
                for (int p = 0; p < 6; p++) begin
                    int gap = 60 + int'(draw() % 140);
                    plan_noise(cursor, gap, 0.02);
                    cursor = cursor + gap;
                    plan_packet(cursor, c[0], 4, 64, 0.08);
                    cursor = cursor + 680;
                end
                plan_noise(cursor, 200, 0.02);
                drive(cursor + 200);
            end
            if (bits_counted - mark < 6 * 20) fail($sformatf("%0d bits counted", bits_counted - mark));
            sleep();
        end

        // the code written back into gain starts the next wake-up; gain may change while en is high
        scenario = "write-back";
        cases = cases + 1;
        wake(20, 1'b1, 1'b0);
        plan_noise(0, 8 + 256 * 9, 0.0);
        drive(8 + 256 * 9);
        written = code;
        gain = 6'(written >> 2);
        #(500.0);
        if (code != written) fail($sformatf("code %0d changed to %0d with gain", written, code));
        sleep();
        wake(written >> 2, 1'b1, 1'b0);
        plan_noise(0, 300, 0.0);
        drive(300);
        // 283 counted windows, eight blocks of the coarse approach
        if (code != (written & 8'hfc) + 8) fail($sformatf("code %0d after the write-back of %0d", code, written));
        sleep();

        // the calibrated mode holds the pins' code and clocks nothing in the loop
        scenario = "calibrated";
        cases = cases + 1;
        wake(45, 1'b0, 1'b0);
        plan_repeat(0, 600, HEAVY);
        drive(600);
        if (dut.track.loop_code !== 8'd0 || dut.track.started !== 1'b0) fail("the loop ran in the calibrated mode");
        sleep();

        // en falling in the middle of a block and in a fast attack
        for (int cut = 0; cut < 2; cut++) begin
            scenario = $sformatf("en falls, %s", cut ? "in a fast attack" : "in a block");
            cases = cases + 1;
            wake(33, 1'b1, 1'b1);
            if (cut) plan_repeat(0, 100, HEAVY);
            else plan_noise(0, 8 + 256 + 100, 0.0);
            drive(cut ? 100 : 8 + 256 + 100);
            sleep();
            wake(33, 1'b1, 1'b0);
            plan_noise(0, 8 + 256 + 10, 0.0);
            drive(8 + 256 + 10);
            if (code != 140) fail($sformatf("code %0d eight coarse blocks after waking again, expected 140", code));
            sleep();
        end

        // approach stages: raise, lower and hold in each, then the tracking blocks
        scenario = "approach stages";
        cases = cases + 1;
        wake(20, 1'b1, 1'b0);
        plan_noise(0, 1400, 0.0);
        for (int k = 0; k < 3; k++) flags[164 + 8 * k] = 1'b1;
        flags[200] = 1'b1;
        for (int k = 0; k < 2; k++) flags[264 + 16 * k] = 1'b1;
        flags[300] = 1'b1;
        for (int k = 0; k < 5; k++) flags[420 + 20 * k] = 1'b1;
        for (int k = 0; k < 3; k++) flags[560 + 30 * k] = 1'b1;
        for (int k = 0; k < 4; k++) flags[680 + 30 * k] = 1'b1;
        for (int k = 0; k < 8; k++) flags[1060 + 30 * k] = 1'b1;
        drive(16 + 1312);
        repeat (8) @(posedge clk);
        if (code != 86 || dut.track.stage != 2'd2) fail($sformatf("code %0d stage %0d after the approach, expected 86 and 2",
                                                                  code, dut.track.stage));
        sleep();

        // an approach stage that never holds ends by count
        scenario = "approach by count";
        cases = cases + 1;
        wake(10, 1'b1, 1'b0);
        plan_noise(0, 16 + 32 * 128 + 128 * 3, 0.0);
        drive(16 + 32 * 128 + 128 * 3);
        repeat (8) @(posedge clk);
        if (code != 171) fail($sformatf("code %0d after 128 coarse and 3 fine blocks, expected 171", code));
        sleep();

        // a fast step starts the approach again
        scenario = "fast step restarts the approach";
        cases = cases + 1;
        wake(30, 1'b1, 1'b1);
        plan_approach(mark);
        plan_repeat(mark, 160, HEAVY);
        plan_noise(mark + 160, 400, 0.0);
        drive(mark + 160);
        repeat (8) @(posedge clk);
        written = code;
        if (written > 114) fail($sformatf("code %0d after the fast attack from 120", written));
        drive(400);
        if (code < written + 5) fail($sformatf("code %0d climbed from %0d in 400 quiet windows", code, written));
        sleep();

        // Pairs within three windows are not counted, so ten pulses in 256 windows as pairs raise the code,
        // while the same pulses as pairs three windows apart lower it.
        for (int gap = 2; gap <= 3; gap++) begin
            scenario = $sformatf("pairs %0d windows apart", gap);
            cases = cases + 1;
            wake(30, 1'b1, 1'b0);
            plan_approach(mark);
            written = code;
            plan_pairs(mark, 16 + 256 * 6, 51, gap);
            drive(mark + 16 + 256 * 6);
            repeat (8) @(posedge clk);
            if (gap == 2 ? code <= written : code >= written)
                fail($sformatf("code %0d from %0d with pairs %0d apart", code, written, gap));
            sleep();
        end

        // A hold that outlasts two packets is released. One pair starts it and a pulse every 20 windows,
        // 5% of the windows and below the busy rate, keeps it.
        scenario = "dense hold released";
        cases = cases + 1;
        wake(30, 1'b1, 1'b0);
        plan_approach(mark);
        written = code;
        plan_pairs(mark, 2047 + 16 + 256 * 3, 20, 1);
        for (int k = mark + 21; k < mark + 2047 + 16 + 256 * 3; k += 20) flags[k] = 1'b0;
        drive(mark + 1900);
        if (code != written) fail($sformatf("code %0d moved from %0d while the hold lasted", code, written));
        drive(2047 + 16 + 256 * 3 - 1900);
        repeat (8) @(posedge clk);
        if (code >= written) fail($sformatf("code %0d not below %0d after the hold was released", code, written));
        sleep();

        // bits whose carrier half missed a pulse, or whose free half holds two, add nothing
        for (int c = 0; c < 2; c++) begin
            int dropped_mark;
            scenario = $sformatf("coding %0d, bits with weak evidence", c);
            cases = cases + 1;
            wake(32, 1'b1, c[0]);
            mark = bits_counted;
            dropped_mark = bits_dropped;
            begin
                int cursor = 0;
                for (int p = 0; p < 3; p++) begin
                    plan_noise(cursor, 60, 0.0);
                    cursor = cursor + 60;
                    plan_packet(cursor, c[0], 4, 64, 0.0, c ? 0.0 : 0.25, c ? 0.4 : 0.0);
                    cursor = cursor + 680;
                end
                plan_noise(cursor, 200, 0.0);
                drive(cursor + 200);
            end
            if (bits_dropped - dropped_mark < 15 || bits_counted - mark < 30)
                fail($sformatf("%0d bits dropped and %0d counted", bits_dropped - dropped_mark, bits_counted - mark));
            sleep();
        end

        // a load of the code missed on the first edge after en is repeated before the first window
        scenario = "first load missed";
        cases = cases + 1;
        wake(45, 1'b1, 1'b0);
        written = {gain, 2'b00} & 8'b01001011;
        @(posedge clk);
        #1;
        force dut.track.loop_code = 8'(written);
        #1;
        release dut.track.loop_code;
        @(negedge extinct);
        if (code !== {gain, 2'b00}) fail($sformatf("code %0d at the first window after a missed load, gain %0d", code, gain));
        plan_noise(0, 300, 0.0);
        drive(300);
        sleep();

        // A wake-up 10 K colder than the code written back starts far too high, with a third of the windows
        // pulsing. The channel is then busy, clusters no longer hold idle counting off, and the code falls.
        scenario = "code far too high, noise of 30%";
        cases = cases + 1;
        wake(50, 1'b1, 1'b0);
        written = code;
        plan_noise(0, 3000, 0.3);
        drive(3000);
        repeat (8) @(posedge clk);
        $display("far too high: code %0d from %0d in 3000 windows", code, written);
        if (code > written - 12) fail($sformatf("code %0d from %0d in 3000 windows at 30%% noise", code, written));
        sleep();

        $display("cases = %0d", cases);
        $display("updates = %0d", updates_seen);
        $display("fast_steps = %0d", fast_steps);
        $display("clips = %0d", clips_seen);
        $display("counted_windows = %0d", counted_total);
        $display("bits_counted = %0d", bits_counted);
        $display("bits_dropped = %0d", bits_dropped);
        $display("stage_changes = %0d", stage_changes);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
