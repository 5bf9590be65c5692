`timescale 1ns / 1ps

module rx_wake_reset;

    logic clk;
    logic en;
    logic data;
    logic coding;
    logic track_en;
    logic [5:0] gain;
    wire bias_en;
    wire quench;
    wire extinct;
    wire bit_out;
    wire bit_valid;
    wire locked;
    wire [7:0] code;
    wire clip;

    rx_logic dut (.*);

    // en of this copy starts low without an event, so its registers are never cleared
    logic held_en = 1'b0;
    wire held_bias_en;
    wire held_quench;
    wire held_extinct;
    wire held_bit_out;
    wire held_bit_valid;
    wire held_locked;
    wire [7:0] held_code;
    wire held_clip;

    rx_logic held (
        .clk      (clk),
        .en       (held_en),
        .data     (data),
        .coding   (coding),
        .track_en (track_en),
        .gain     (gain),
        .bias_en  (held_bias_en),
        .quench   (held_quench),
        .extinct  (held_extinct),
        .bit_out  (held_bit_out),
        .bit_valid(held_bit_valid),
        .locked   (held_locked),
        .code     (held_code),
        .clip     (held_clip)
    );

    string names[16] = '{"bias_en", "quench", "extinct", "bit", "bit_valid", "locked", "code", "clip",
                         "held.bias_en", "held.quench", "held.extinct", "held.bit", "held.bit_valid",
                         "held.locked", "held.code", "held.clip"};
    int unknown_outputs = 0;
    logic [15:0] unknown_before = 16'b0;

    // an output counts once each time it turns unknown; code counts once for any of its bits
    task automatic check();
        logic [15:0] outputs;
        logic unknown;
        outputs = {held_clip, ^held_code, held_locked, held_bit_valid, held_bit_out, held_extinct, held_quench,
                   held_bias_en, clip, ^code, locked, bit_valid, bit_out, extinct, quench, bias_en};
        for (int i = 0; i < 16; i++) begin
            unknown = outputs[i] !== 1'b0 && outputs[i] !== 1'b1;
            if (unknown && !unknown_before[i]) begin
                unknown_outputs = unknown_outputs + 1;
                $display("UNKNOWN %0.3f ns %s = %b", $realtime, names[i], outputs[i]);
            end
            unknown_before[i] = unknown;
        end
    endtask

    always @(bias_en or quench or extinct or bit_out or bit_valid or locked or code or clip or held_bias_en
             or held_quench or held_extinct or held_bit_out or held_bit_valid or held_locked or held_code
             or held_clip) #0.001 check();
    initial forever #1 check();

    task automatic wait_edges(int count);
        repeat (count) @(posedge clk);
    endtask

    // en is driven low from time zero, while clk is still undriven
    initial en = 1'b0;
    initial coding = 1'b0;

    // the tracking mode, so that the loop's registers load and update; the drifting pulses lower the code
    initial track_en = 1'b1;
    initial gain = 6'd40;
    int code_changes = 0;
    always @(code) if (en === 1'b1) code_changes = code_changes + 1;

    // A Manchester packet from the first window of the first wake-up, one pulse a window with carrier.
    // After it, pulses every 933 ns drift through every phase of the quench, and then a pulse in each of
    // 120 windows lowers the loop's code.
    localparam logic [7:0] PACKET = 8'b10101100;
    int window = -1;
    int decided_bits = 0;
    int locks = 0;
    logic drifting = 1'b0;
    initial data = 1'b0;

    always @(posedge en) window = -1;
    always @(negedge extinct) if (en === 1'b1) begin
        window = window + 1;
        if (window < 80 && PACKET[7 - window / 10] == (window % 10 < 5)) begin
            #100 data = 1'b1;
            @(posedge extinct) #20 data = 1'b0;
        end
        if (window == 90) drifting = 1'b1;
        if (window == 200) drifting = 1'b0;
        if (window >= 202 && window < 322) begin
            #100 data = 1'b1;
            @(posedge extinct) #20 data = 1'b0;
        end
    end

    initial begin
        wait (drifting);
        while (drifting) begin
            #933 data = 1'b1;
            #50 data = 1'b0;
        end
    end

    always @(negedge clk) if (bit_valid === 1'b1) decided_bits = decided_bits + 1;
    always @(posedge locked) locks = locks + 1;

    initial begin
        #0.001 check();
        #300 clk = 1'b0;
        forever #125 clk = ~clk;
    end

    initial begin
        #5000;
        wait_edges(1);
        #230 en = 1'b1;
        wait_edges(1440);

        // wake again after en fell in the window
        wait_edges(3);
        #30 en = 1'b0;
        wait_edges(4);
        #100 en = 1'b1;
        wait_edges(24);

        #30 en = 1'b0;
        wait_edges(4);
        $display("decided_bits = %0d", decided_bits);
        $display("locks = %0d", locks);
        $display("code_changes = %0d", code_changes);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
