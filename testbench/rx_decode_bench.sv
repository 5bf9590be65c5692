`timescale 1ns / 1ps

module rx_decode_bench;

    localparam real HALF = 125.0;
    localparam real QUENCH = 1000.0;
    localparam real WINDOW = 250.0;
    localparam int MAX_BITS = 160;
    localparam int MAX_WINDOWS = 4096;
    localparam int MAX_DECODED = 256;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic data = 1'b0;
    logic coding = 1'b0;
    logic track_en = 1'b0;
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
    int bits_checked = 0;
    int windows_driven = 0;
    int noise_pulses = 0;
    int late_rises = 0;
    string scenario = "start";

    // the plant's streams report apart, so that a stream still failed stands as a listed miss
    logic in_stream = 1'b0;
    int stream_failures = 0;

    function automatic void fail(string what);
        if (in_stream) begin
            stream_failures = stream_failures + 1;
            $display("STREAM FAIL %0.3f ns [%s] %s", $realtime, scenario, what);
        end else begin
            failures = failures + 1;
            $display("FAIL %0.3f ns [%s] %s", $realtime, scenario, what);
        end
    endfunction

    // xorshift, fixed seed
    int unsigned random_state = 32'h2545f491;

    function automatic int unsigned draw();
        random_state = random_state ^ (random_state << 13);
        random_state = random_state ^ (random_state >> 17);
        random_state = random_state ^ (random_state << 5);
        return random_state;
    endfunction

    function automatic real uniform();
        return real'(draw()) / 4294967296.0;
    endfunction

    function automatic int pick(int low, int high);
        return low + int'(draw() % 32'(high - low + 1));
    endfunction

    // packet model: bits, start and bit time of the transmitter
    logic sent [MAX_BITS];
    int sent_count = 0;
    int preamble_count = 0;
    logic packet_on = 1'b0;
    logic packet_coding = 1'b0;
    real packet_start = 0.0;
    real bit_time = 10000.0;

    function automatic logic carrier(real t);
        real position;
        real fraction;
        int index;
        if (!packet_on || t < packet_start) return 1'b0;
        position = (t - packet_start) / bit_time;
        index = int'($floor(position));
        if (index >= sent_count) return 1'b0;
        fraction = position - real'(index);
        if (packet_coding) return sent[index] ? fraction < 0.8 : fraction >= 0.8;
        return sent[index] ? fraction < 0.5 : fraction >= 0.5;
    endfunction

    // a window pulses when the carrier covers more than cover_ns of it
    real cover_ns = 125.0;

    function automatic logic carrier_window(real start);
        int on = 0;
        for (int i = 0; i < 25; i++)
            if (carrier(start + 5.0 + 10.0 * i)) on = on + 1;
        return 10.0 * on > cover_ns;
    endfunction

    // stimulus options of the case
    real noise_rate = 0.0;
    logic strong_carrier = 1'b0;

    // a stream read from a file replaces the packet model's windows
    logic from_file = 1'b0;
    logic file_flags [MAX_WINDOWS];
    int file_windows = 0;

    // windows since en, as driven
    real first_window = 0.0;
    int window_index = 0;
    logic flags [MAX_WINDOWS];

    // decided bits since en rose
    logic decoded [MAX_DECODED];
    logic decoded_erased [MAX_DECODED];
    real decoded_time [MAX_DECODED];
    int decoded_count = 0;
    int lock_rises = 0;
    real lock_fall = -1.0;

    always @(negedge clk) begin
        if (bit_valid !== 1'b0 && bit_valid !== 1'b1) fail($sformatf("bit_valid is %b", bit_valid));
        if (locked !== 1'b0 && locked !== 1'b1) fail($sformatf("locked is %b", locked));
        if (!en && (bit_out !== 1'b0 || bit_valid !== 1'b0 || locked !== 1'b0))
            fail($sformatf("bit %b bit_valid %b locked %b with en low", bit_out, bit_valid, locked));
        if (en && bit_valid === 1'b1) begin
            if (bit_out !== 1'b0 && bit_out !== 1'b1) fail($sformatf("bit is %b", bit_out));
            if (decoded_count < MAX_DECODED) begin
                decoded[decoded_count] = bit_out;
                decoded_erased[decoded_count] = dut.decode.erased;
                decoded_time[decoded_count] = $realtime;
            end
            decoded_count = decoded_count + 1;
        end
    end

    always @(negedge en) #0.05
        if (bit_out !== 1'b0 || bit_valid !== 1'b0 || locked !== 1'b0)
            fail($sformatf("bit %b bit_valid %b locked %b 50 ps after en fell", bit_out, bit_valid, locked));

    always @(posedge locked) lock_rises = lock_rises + 1;
    always @(negedge locked) if (en) lock_fall = $realtime;

    // bit_valid: one clk period from the edge that ends the first extinction clock
    real valid_rise = 0.0;

    always @(posedge bit_valid) begin
        real offset;
        valid_rise = $realtime;
        offset = valid_rise - first_window - 2.0 * WINDOW;
        if (offset < 0.0 || offset - QUENCH * $floor(offset / QUENCH + 0.5) > 0.01
            || offset - QUENCH * $floor(offset / QUENCH + 0.5) < -0.01)
            fail($sformatf("bit_valid rose %0.3f ns after the first window", valid_rise - first_window));
    end

    always @(negedge bit_valid)
        if (en && ($realtime - valid_rise > WINDOW + 0.01 || $realtime - valid_rise < WINDOW - 0.01))
            fail($sformatf("bit_valid high for %0.3f ns", $realtime - valid_rise));

    task automatic wait_until(real t);
        if (t > $realtime) #(t - $realtime);
    endtask

    // en rises offset ns before a rising clk edge; returns at the 11th edge, the first window
    task automatic wake(real offset);
        @(posedge clk);
        #(2.0 * HALF - offset) en = 1'b1;
        decoded_count = 0;
        lock_rises = 0;
        lock_fall = -1.0;
        window_index = 0;
        repeat (11) @(posedge clk);
        first_window = $realtime;
    endtask

    // en falls offset ns after the current window opens
    task automatic sleep(real offset, real low_time);
        #(offset) en = 1'b0;
        data = 1'b0;
        packet_on = 1'b0;
        #(0.3 * low_time) data = 1'b1;
        #(0.1 * low_time) data = 1'b0;
        #(0.6 * low_time);
    endtask

    // One quench period a window, from the opening edge of the window to that of the next.
    // A pulse rises inside the window and falls 10 to 40 ns after its end. A strong carrier also lifts
    // data from 665 ns after the end of a window to the opening of the next one when that one has carrier.
    task automatic drive_windows(int count);
        real start;
        logic pulse;
        for (int k = 0; k < count; k++) begin
            start = $realtime;
            pulse = from_file ? window_index < file_windows && file_flags[window_index] : carrier_window(start);
            if (!from_file && !pulse && noise_rate > 0.0 && uniform() < noise_rate) begin
                pulse = 1'b1;
                noise_pulses = noise_pulses + 1;
            end
            if (window_index < MAX_WINDOWS) flags[window_index] = pulse;
            window_index = window_index + 1;
            windows_driven = windows_driven + 1;
            if (pulse) begin
                #(real'(pick(2, 245)));
                data = 1'b1;
                wait_until(start + WINDOW + real'(pick(10, 40)));
                data = 1'b0;
            end
            if (strong_carrier && carrier_window(start + QUENCH)) begin
                wait_until(start + WINDOW + 665.0);
                data = 1'b1;
                late_rises = late_rises + 1;
                wait_until(start + QUENCH - 1.0);
                data = 1'b0;
            end
            wait_until(start + QUENCH - 1.0);
            @(posedge clk);
        end
    endtask

    // packet of a preamble and a payload whose first bit is given, starting offset ns into window `window`
    task automatic make_packet(logic use_coding, int preamble, int payload, logic first, int window, real offset,
                               real rate);
        packet_coding = use_coding;
        preamble_count = preamble;
        sent_count = preamble + payload;
        for (int i = 0; i < preamble; i++) sent[i] = use_coding ? 1'b1 : (i % 2 == 0);
        sent[preamble] = first;
        for (int i = preamble + 1; i < sent_count; i++) sent[i] = draw() % 2 == 1;
        bit_time = 10000.0 / rate;
        packet_start = first_window + QUENCH * window + offset;
        packet_on = 1'b1;
    endtask

    function automatic string bits_text(int count, logic from_sent, int first);
        string text = "";
        for (int i = first; i < count; i++)
            text = {text, (from_sent ? sent[i] : decoded[i]) ? "1" : "0"};
        return text;
    endfunction

    // decision rules on the windows as driven, each window placed in its bit by the transmitter's clock
    function automatic void check_model();
        int first [MAX_BITS];
        int second [MAX_BITS];
        int index;
        int slot;
        real position;
        logic value;
        for (int b = 0; b < sent_count; b++) begin
            first[b] = 0;
            second[b] = 0;
        end
        for (int k = 0; k < window_index && k < MAX_WINDOWS; k++) begin
            position = (first_window + QUENCH * k + WINDOW / 2.0 - packet_start) / bit_time;
            if (position >= 0.0 && position < real'(sent_count)) begin
                index = int'($floor(position));
                slot = int'($floor((position - real'(index)) * 10.0));
                if (flags[k] && (packet_coding ? slot >= 1 && slot <= 6 : slot >= 1 && slot <= 4))
                    first[index] = first[index] + 1;
                if (flags[k] && (packet_coding ? slot >= 8 : slot >= 6))
                    second[index] = second[index] + 1;
            end
        end
        for (int b = preamble_count; b < sent_count; b++) begin
            value = packet_coding ? first[b] >= 3 : first[b] > second[b];
            if (value !== sent[b] || (packet_coding ? !value && second[b] == 0 : first[b] == second[b]))
                fail($sformatf("stimulus: bit %0d (%b) is not decidable from its windows, %0d against %0d",
                               b, sent[b], first[b], second[b]));
        end
    endfunction

    // Decided bits: the sent bits from some point in the preamble on, then the bits of idle decided
    // until the lock is lost. Without noise these are exactly two erasures.
    task automatic check_bits(logic whole);
        int skip;
        int matched;
        int trailing;
        logic found;
        if (whole) check_model();
        if (decoded_count > MAX_DECODED) begin
            fail($sformatf("%0d bits decided", decoded_count));
            return;
        end
        for (int i = 0; i < decoded_count; i++)
            if (!packet_on || decoded_time[i] < packet_start)
                fail($sformatf("bit decided at %0.3f ns, before the packet", decoded_time[i]));
        found = 1'b0;
        skip = 0;
        for (int s = 0; s <= preamble_count && !found; s++) begin
            matched = 0;
            while (matched < decoded_count && s + matched < sent_count && decoded[matched] === sent[s + matched])
                matched = matched + 1;
            if (whole ? s + matched == sent_count : matched == decoded_count && matched > 0) begin
                found = 1'b1;
                skip = s;
            end
        end
        if (!found) begin
            fail($sformatf("decided %s, sent %s", bits_text(decoded_count, 1'b0, 0),
                           bits_text(sent_count, 1'b1, 0)));
            if (whole) bits_checked = bits_checked + sent_count - preamble_count;
            return;
        end
        matched = whole ? sent_count - skip : decoded_count;
        trailing = decoded_count - matched;
        if (whole && noise_rate == 0.0) begin
            if (trailing != 2) fail($sformatf("%0d bits decided after the packet, not 2", trailing));
            for (int i = matched; i < decoded_count; i++)
                if (!decoded_erased[i]) fail($sformatf("bit %0d after the packet is no erasure", i - matched));
        end
        for (int i = 0; i < matched; i++)
            if (skip + i >= preamble_count) begin
                bits_checked = bits_checked + 1;
                if (decoded_erased[i]) fail($sformatf("payload bit %0d decided as an erasure", skip + i));
            end
    endtask

    // locked within the preamble, held to the last payload bit, and dropped in the idle after the packet
    task automatic check_lock(real last_bit);
        if (lock_rises == 0) fail("never locked");
        if (lock_fall >= 0.0 && lock_fall < last_bit)
            fail($sformatf("lock lost at %0.3f ns, before the last bit", lock_fall));
        if (locked !== 1'b0) fail("still locked after the idle that follows the packet");
    endtask

    // Idle windows after a packet. Noise pulses at 7 to 9 windows into a bit pass for the expected edge
    // of a 20/80 bit 0, so with noise the lock can last several bits beyond the packet.
    function automatic int idle_after();
        return noise_rate > 0.0 ? 200 : 50;
    endfunction

    // whole packet from wake-up: idle windows, the packet, then idle until the lock is lost
    task automatic packet_case(string name, logic use_coding, int preamble, int payload, logic first,
                               int window, real offset, real rate);
        real preamble_end;
        real last_bit;
        int windows;
        scenario = name;
        cases = cases + 1;
        coding = use_coding;
        wake(real'(pick(1, 249)));
        make_packet(use_coding, preamble, payload, first, window, offset, rate);
        preamble_end = packet_start + bit_time * preamble_count;
        last_bit = packet_start + bit_time * sent_count + 2.0 * QUENCH;
        windows = int'($floor((preamble_end - first_window) / QUENCH)) + 1;
        drive_windows(windows);
        if (locked !== 1'b1) fail("not locked at the end of the preamble");
        windows = int'($floor((packet_start + bit_time * sent_count - $realtime) / QUENCH)) + idle_after();
        drive_windows(windows);
        check_lock(last_bit);
        check_bits(1'b1);
        en = 1'b0;
        packet_on = 1'b0;
        #(5.0 * QUENCH);
    endtask

    // idle with noise only: nothing may be decided
    task automatic idle_case(string name, logic use_coding, int windows);
        scenario = name;
        cases = cases + 1;
        coding = use_coding;
        packet_on = 1'b0;
        wake(real'(pick(1, 249)));
        drive_windows(windows);
        if (decoded_count != 0) fail($sformatf("%0d bits decided from idle", decoded_count));
        if (lock_rises != 0) fail($sformatf("locked %0d times in idle", lock_rises));
        en = 1'b0;
        #(5.0 * QUENCH);
    endtask

    // en falls inside a packet; the next wake-up, with the coding given, must acquire a new packet
    task automatic cut_case(string name, logic use_coding, logic next_coding, int cut_bit);
        real cut;
        scenario = name;
        cases = cases + 1;
        coding = use_coding;
        wake(real'(pick(1, 249)));
        make_packet(use_coding, 2, 30, draw() % 2 == 1, pick(0, 9), 0.0, 1.0);
        cut = packet_start + bit_time * (2 + cut_bit);
        drive_windows(int'($floor((cut - first_window) / QUENCH)));
        check_bits(1'b0);
        if (decoded_count < cut_bit) fail($sformatf("%0d bits decided before en fell, %0d expected", decoded_count,
                                                    cut_bit));
        sleep(real'(pick(20, 900)), 5.0 * QUENCH);
        coding = next_coding;
        #(real'(pick(1, 900)));
        wake(real'(pick(1, 249)));
        make_packet(next_coding, 2, 24, draw() % 2 == 1, pick(0, 9), 0.0, 1.0);
        drive_windows(int'($floor((packet_start + bit_time * sent_count - $realtime) / QUENCH)) + idle_after());
        check_lock(packet_start + bit_time * sent_count + 2.0 * QUENCH);
        check_bits(1'b1);
        en = 1'b0;
        packet_on = 1'b0;
        #(5.0 * QUENCH);
    endtask

    // A stream of the loop bench's plant, one flag a window from the first window after en, with the packet's
    // bits, its start in windows and its bit period in windows. Every window past the stream is empty.
    task automatic stream_case(string path);
        int file;
        int found;
        int use_coding;
        int preamble;
        int payload;
        real start;
        real period;
        int flag;
        string name;
        file = $fopen(path, "r");
        scenario = path;
        cases = cases + 1;
        if (file == 0) begin
            fail($sformatf("cannot open %s", path));
            return;
        end
        // the first line names the file's generator
        void'($fgets(name, file));
        if (name.len() == 0 || name[0] != "#") fail($sformatf("%s does not begin with its generator's line", path));
        found = $fscanf(file, "stream %s %d %d %d %f %f\n", name, use_coding, preamble, payload, start, period);
        if (found != 6 || preamble < 2 || payload < 1 || preamble + payload > MAX_BITS) begin
            fail($sformatf("%s: the header holds %0d of its 6 fields", path, found));
            $fclose(file);
            return;
        end
        scenario = name;
        for (int i = 0; i < preamble + payload; i++) begin
            flag = $fgetc(file);
            if (flag != "0" && flag != "1") begin
                fail($sformatf("%s: bit %0d is %0d", path, i, flag));
                $fclose(file);
                return;
            end
            sent[i] = flag == "1";
        end
        void'($fgetc(file));
        file_windows = 0;
        flag = $fgetc(file);
        while (flag == "0" || flag == "1") begin
            if (file_windows < MAX_WINDOWS) file_flags[file_windows] = flag == "1";
            file_windows = file_windows + 1;
            flag = $fgetc(file);
        end
        $fclose(file);
        if (file_windows == 0 || file_windows > MAX_WINDOWS) begin
            fail($sformatf("%s: %0d windows", path, file_windows));
            return;
        end

        coding = use_coding[0];
        from_file = 1'b1;
        in_stream = 1'b1;
        wake(real'(pick(1, 249)));
        packet_coding = use_coding[0];
        preamble_count = preamble;
        sent_count = preamble + payload;
        bit_time = QUENCH * period;
        packet_start = first_window + WINDOW / 2.0 + QUENCH * start;
        packet_on = 1'b1;
        drive_windows(int'($floor(start + period * preamble)) + 1);
        if (locked !== 1'b1) fail("not locked at the end of the preamble");
        drive_windows(int'($floor(start + period * sent_count)) + 1 - window_index + idle_after());
        check_lock(packet_start + bit_time * sent_count + 2.0 * QUENCH);
        check_bits(1'b1);
        en = 1'b0;
        packet_on = 1'b0;
        from_file = 1'b0;
        #(5.0 * QUENCH);
        in_stream = 1'b0;
    endtask

    initial begin
        string stream_list;
        #(3.0 * QUENCH);

        // every first bit and every start from 0 to 9 windows after the first window
        for (int c = 0; c < 2; c++)
            for (int first = 0; first < 2; first++)
                for (int window = 0; window < 10; window++)
                    packet_case($sformatf("coding %0d, first bit %0d, start in window %0d", c, first, window),
                                c[0], 2, 16, first[0], window, 0.0, 1.0);

        // bit rate 2% slow and fast, the start anywhere in the quench period
        for (int c = 0; c < 2; c++) begin
            packet_case($sformatf("coding %0d, 2%% slow", c), c[0], 4, 64, 1'b0, 3, 310.0, 0.98);
            packet_case($sformatf("coding %0d, 2%% fast", c), c[0], 4, 64, 1'b1, 6, 770.0, 1.02);
        end

        // carrier edges in the middle of the window, which pulses or not
        for (int c = 0; c < 2; c++) begin
            cover_ns = 100.0;
            packet_case($sformatf("coding %0d, edges mid-window, partial windows pulse", c), c[0], 2, 32, 1'b1, 2,
                        125.0, 1.0);
            cover_ns = 150.0;
            packet_case($sformatf("coding %0d, edges mid-window, partial windows empty", c), c[0], 2, 32, 1'b0, 5,
                        125.0, 1.0);
            cover_ns = 125.0;
        end

        // noise pulses in 3% of the windows
        noise_rate = 0.03;
        for (int c = 0; c < 2; c++) begin
            idle_case($sformatf("coding %0d, idle with noise", c), c[0], 2000);
            packet_case($sformatf("coding %0d, noise, 2%% slow", c), c[0], 4, 64, 1'b1, 40, 420.0, 0.98);
            packet_case($sformatf("coding %0d, noise, 2%% fast", c), c[0], 4, 64, 1'b0, 35, 0.0, 1.02);
            packet_case($sformatf("coding %0d, noise", c), c[0], 2, 64, 1'b1, 17, 0.0, 1.0);
        end
        noise_rate = 0.0;

        // strong carrier, data also high late in the extinction before each window with carrier
        strong_carrier = 1'b1;
        for (int c = 0; c < 2; c++)
            packet_case($sformatf("coding %0d, strong carrier", c), c[0], 2, 32, 1'b0, 1, 0.0, 1.0);
        strong_carrier = 1'b0;

        // en falling inside a packet, with and without a change of coding while en is low
        for (int c = 0; c < 2; c++) begin
            cut_case($sformatf("coding %0d, en falls in a packet", c), c[0], c[0], 9);
            cut_case($sformatf("coding %0d, en falls, coding %0d after", c, 1 - c), c[0], !c[0], 12);
        end

        // a load of the loop's code missed on the first edge after en is repeated before the first window
        scenario = "tracking mode, first load missed";
        cases = cases + 1;
        coding = 1'b0;
        track_en = 1'b1;
        gain = 6'd45;
        @(posedge clk);
        #(2.0 * HALF - 40.0) en = 1'b1;
        @(posedge clk);
        #1;
        force dut.track.loop_code = 8'd0;
        #1;
        release dut.track.loop_code;
        repeat (10) @(posedge clk);
        #1;
        if (code !== {gain, 2'b00}) fail($sformatf("code %0d at the first window after a missed load, gain %0d", code, gain));
        en = 1'b0;
        track_en = 1'b0;
        gain = 6'd0;
        #(5.0 * QUENCH);

        // streams of the loop bench's plant at a strong carrier and 2% off, which clock recovery once failed
        if ($value$plusargs("streams=%s", stream_list)) begin
            int list;
            string path;
            list = $fopen(stream_list, "r");
            if (list == 0) fail($sformatf("cannot open %s", stream_list));
            else begin
                while ($fscanf(list, "%s\n", path) == 1) stream_case(path);
                $fclose(list);
            end
        end else fail("no +streams= list");

        $display("cases = %0d", cases);
        $display("bits = %0d", bits_checked);
        $display("windows = %0d", windows_driven);
        $display("noise_pulses = %0d", noise_pulses);
        $display("late_rises = %0d", late_rises);
        $display("stream_failures = %0d", stream_failures);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
