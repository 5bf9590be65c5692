`timescale 1ns / 1ps

module rx_logic_loop;

    localparam real HALF = 125.0;
    localparam real ENABLE_AT = 200.0;
    localparam int FIRST_EDGE = 11;
    localparam int PERIOD_EDGES = 4;
    localparam int CODES = 256;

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

    // plant: pulse probability by code, after an empty and after a pulsed window, without and with carrier
    real noise_after_empty [CODES];
    real noise_after_pulse [CODES];
    real carrier_after_empty [CODES];
    real carrier_after_pulse [CODES];

    int out_file = 0;
    int edges = 0;
    int window = -1;
    longint counted_windows = 0;
    longint counted_pulses = 0;
    longint clipped_windows = 0;
    logic pulses [];

    initial forever begin
        #(HALF) clk = 1'b1;
        #(HALF) clk = 1'b0;
    end

    function automatic void fail(string what);
        if (out_file != 0) begin
            $fwrite(out_file, "error %s at %0.1f ns\n", what, $realtime);
            $fclose(out_file);
        end
        $fatal(1, "%s at %0.1f ns", what, $realtime);
    endfunction

    // xorshift64, seeded from the command line
    longint unsigned random_state = 64'h9e3779b97f4a7c15;

    function automatic longint unsigned draw();
        random_state = random_state ^ (random_state << 13);
        random_state = random_state ^ (random_state >> 7);
        random_state = random_state ^ (random_state << 17);
        return random_state;
    endfunction

    function automatic real uniform();
        return real'(draw() >> 11) / 9007199254740992.0;
    endfunction

    // every window must open on its own clk edge, or the window index means nothing
    always @(posedge clk) if (en) begin
        edges = edges + 1;
        if (edges > FIRST_EDGE + PERIOD_EDGES * (window + 1))
            fail($sformatf("window %0d did not open by clk edge %0d", window + 1, edges - 1));
    end

    always @(negedge extinct) if (en) begin
        window = window + 1;
        if (edges != FIRST_EDGE + PERIOD_EDGES * window)
            fail($sformatf("window %0d opened on clk edge %0d", window, edges));
    end

    // The loop's own count, read in the middle of the clk period that ends in its update.
    // The sample is taken on the falling edge, away from the edge where its registers change.
    always @(negedge clk)
        if (en && dut.track.started && dut.track.window_done) begin
            counted_windows = counted_windows + longint'(dut.track.added_windows);
            counted_pulses = counted_pulses + longint'(dut.track.added_pulses);
        end

    always @(negedge clk) if (en && bit_valid) $fwrite(out_file, "bit %0d %0d\n", window, bit_out);

    task automatic read_plant(string path);
        int plant_file;
        int found;
        real values [4];
        plant_file = $fopen(path, "r");
        if (plant_file == 0) fail($sformatf("cannot open %s", path));
        for (int row = 0; row < CODES; row++) begin
            found = $fscanf(plant_file, "%f %f %f %f\n", values[0], values[1], values[2], values[3]);
            if (found != 4) fail($sformatf("plant row %0d holds %0d numbers, not 4", row, found));
            for (int column = 0; column < 4; column++)
                if (!(values[column] >= 0.0 && values[column] <= 1.0))
                    fail($sformatf("plant row %0d column %0d is %f", row, column, values[column]));
            noise_after_empty[row] = values[0];
            noise_after_pulse[row] = values[1];
            carrier_after_empty[row] = values[2];
            carrier_after_pulse[row] = values[3];
        end
        if (!$feof(plant_file) && $fgetc(plant_file) != -1) fail("plant has more than 256 rows");
        $fclose(plant_file);
    endtask

    initial begin
        string plant_path;
        string carrier_path;
        string out_path;
        int carrier_file;
        int windows;
        int gain_value;
        int track_value;
        int coding_value;
        longint seed;
        int flag;
        real probability;
        logic carrier;
        logic pulse;
        logic previous;
        logic [7:0] last_code;
        string line;

        if (!$value$plusargs("plant=%s", plant_path) || !$value$plusargs("carrier=%s", carrier_path)
            || !$value$plusargs("out=%s", out_path) || !$value$plusargs("windows=%d", windows)
            || !$value$plusargs("gain=%d", gain_value) || !$value$plusargs("track_en=%d", track_value)
            || !$value$plusargs("coding=%d", coding_value) || !$value$plusargs("seed=%d", seed))
            $fatal(1, "usage: +plant= +carrier= +out= +windows= +gain= +track_en= +coding= +seed=");
        out_file = $fopen(out_path, "w");
        if (out_file == 0) $fatal(1, "cannot write %s", out_path);
        if (windows < 1) fail("no windows");
        if (gain_value < 0 || gain_value > 63) fail($sformatf("gain %0d", gain_value));
        pulses = new[windows];
        read_plant(plant_path);
        carrier_file = $fopen(carrier_path, "r");
        if (carrier_file == 0) fail($sformatf("cannot open %s", carrier_path));

        // seed 0 would stall the generator
        random_state = random_state ^ 64'(seed);
        if (random_state == 64'd0) random_state = 64'h9e3779b97f4a7c15;
        repeat (4) void'(draw());

        gain = 6'(gain_value);
        track_en = track_value[0];
        coding = coding_value[0];
        #(ENABLE_AT) en = 1'b1;

        previous = 1'b0;
        for (int k = 0; k < windows; k++) begin
            flag = $fgetc(carrier_file);
            if (flag != "0" && flag != "1") fail($sformatf("carrier flag of window %0d is %0d", k, flag));
            carrier = flag == "1";
            @(negedge extinct);
            if (k == 0) begin
                $fwrite(out_file, "start %0d\n", code);
                last_code = code;
            end else if (code != last_code) begin
                $fwrite(out_file, "code %0d %0d\n", k, code);
                last_code = code;
            end
            if (clip) clipped_windows = clipped_windows + 1;
            if (carrier) probability = previous ? carrier_after_pulse[code] : carrier_after_empty[code];
            else probability = previous ? noise_after_pulse[code] : noise_after_empty[code];
            pulse = uniform() < probability;
            pulses[k] = pulse;
            if (pulse) begin
                #(2.0 + real'(draw() % 64'd243)) data = 1'b1;
                @(posedge extinct);
                #(10.0 + real'(draw() % 64'd31)) data = 1'b0;
            end
            previous = pulse;
        end
        flag = $fgetc(carrier_file);
        if (flag != "\n") fail("the carrier file is longer than the run");
        $fclose(carrier_file);

        // the last window's update and its decision
        repeat (2 * PERIOD_EDGES) @(posedge clk);
        #(HALF + 1.0);
        if (code != last_code) $fwrite(out_file, "code %0d %0d\n", windows, code);
        $fwrite(out_file, "final %0d\n", code);
        for (int k = 0; k < windows; k += 100) begin
            line = "";
            for (int i = k; i < k + 100 && i < windows; i++) line = {line, pulses[i] ? "1" : "0"};
            $fwrite(out_file, "pulses %s\n", line);
        end
        $fwrite(out_file, "counted %0d %0d\n", counted_windows, counted_pulses);
        $fwrite(out_file, "clipped %0d\n", clipped_windows);
        $fwrite(out_file, "windows %0d\n", windows);
        $fclose(out_file);
        $finish;
    end

endmodule
