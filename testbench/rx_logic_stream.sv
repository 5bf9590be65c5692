`timescale 1ns / 1ps

module rx_logic_stream;

    localparam real HALF = 125.0;
    localparam real ENABLE_AT = 200.0;
    // data rises late in a pulsed window, as a carrier near the slicing level makes it, and falls
    // 20 ns after the window, when the extinction switch has closed
    localparam real RISE = 200.0;
    localparam real FALL = 20.0;
    localparam int FIRST_EDGE = 11;
    localparam int PERIOD_EDGES = 4;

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

    int windows = 0;
    int window = -1;
    int edges = 0;
    int bits_file = 0;

    initial forever begin
        #(HALF) clk = 1'b1;
        #(HALF) clk = 1'b0;
    end

    function automatic void fail(string what);
        if (bits_file != 0) begin
            $fwrite(bits_file, "error %s at %0.1f ns\n", what, $realtime);
            $fclose(bits_file);
        end
        $fatal(1, "%s at %0.1f ns", what, $realtime);
    endfunction

    // every window must open on its own clk edge, or the stream's window index means nothing
    always @(posedge clk) if (en) begin
        edges = edges + 1;
        if (edges > FIRST_EDGE + PERIOD_EDGES * (window + 1))
            fail($sformatf("window %0d did not open by clk edge %0d", window + 1, edges - 1));
    end

    always @(negedge extinct) begin
        window = window + 1;
        if (edges != FIRST_EDGE + PERIOD_EDGES * window)
            fail($sformatf("window %0d opened on clk edge %0d", window, edges));
    end

    always @(negedge clk) if (en && bit_valid) $fwrite(bits_file, "%0d %0d\n", window, bit_out);

    initial begin
        string flags_path;
        string bits_path;
        int flags_file;
        int coding_value;
        int flag;
        if (!$value$plusargs("flags=%s", flags_path) || !$value$plusargs("bits=%s", bits_path)
            || !$value$plusargs("coding=%d", coding_value))
            $fatal(1, "usage: +flags=FILE +bits=FILE +coding=0|1");
        flags_file = $fopen(flags_path, "r");
        if (flags_file == 0) $fatal(1, "cannot open %s", flags_path);
        bits_file = $fopen(bits_path, "w");
        if (bits_file == 0) $fatal(1, "cannot write %s", bits_path);
        coding = coding_value[0];

        #(ENABLE_AT) en = 1'b1;
        forever begin
            flag = $fgetc(flags_file);
            if (flag == "\n" || flag == -1) break;
            if (flag != "0" && flag != "1") fail($sformatf("window flag %0d is neither 0 nor 1", windows));
            windows = windows + 1;
            @(negedge extinct);
            if (flag == "1") begin
                #(RISE) data = 1'b1;
                @(posedge extinct);
                #(FALL) data = 1'b0;
            end
        end
        $fclose(flags_file);
        if (windows == 0) fail("no window flags");

        // the last window's period, for a decision that comes after it
        repeat (PERIOD_EDGES) @(posedge clk);
        #(HALF + 1.0);
        $fwrite(bits_file, "windows %0d\n", windows);
        $fclose(bits_file);
        $finish;
    end

endmodule
