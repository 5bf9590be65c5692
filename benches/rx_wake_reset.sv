`timescale 1ns / 1ps

module rx_wake_reset;

    logic clk;
    logic en;
    wire bias_en;
    wire quench;
    wire extinct;

    rx_wake dut (
        .clk    (clk),
        .en     (en),
        .bias_en(bias_en),
        .quench (quench),
        .extinct(extinct)
    );

    // en of this copy starts low without an event, so its registers are never cleared
    logic held_en = 1'b0;
    wire held_bias_en;
    wire held_quench;
    wire held_extinct;

    rx_wake held (
        .clk    (clk),
        .en     (held_en),
        .bias_en(held_bias_en),
        .quench (held_quench),
        .extinct(held_extinct)
    );

    string names[6] = '{"bias_en", "quench", "extinct", "held.bias_en", "held.quench", "held.extinct"};
    int unknown_outputs = 0;
    logic [5:0] unknown_before = 6'b000000;

    // an output counts once each time it turns unknown
    task automatic check();
        logic [5:0] outputs;
        logic unknown;
        outputs = {held_extinct, held_quench, held_bias_en, extinct, quench, bias_en};
        for (int i = 0; i < 6; i++) begin
            unknown = outputs[i] !== 1'b0 && outputs[i] !== 1'b1;
            if (unknown && !unknown_before[i]) begin
                unknown_outputs = unknown_outputs + 1;
                $display("UNKNOWN %0.3f ns %s = %b", $realtime, names[i], outputs[i]);
            end
            unknown_before[i] = unknown;
        end
    endtask

    always @(bias_en or quench or extinct or held_bias_en or held_quench or held_extinct) #0.001 check();
    initial forever #1 check();

    task automatic wait_edges(int count);
        repeat (count) @(posedge clk);
    endtask

    // en is driven low from time zero, while clk is still undriven
    initial en = 1'b0;

    initial begin
        #0.001 check();
        #300 clk = 1'b0;
        forever #125 clk = ~clk;
    end

    initial begin
        #5000;
        wait_edges(1);
        #230 en = 1'b1;
        wait_edges(24);

        // wake again after en fell in the window
        wait_edges(3);
        #30 en = 1'b0;
        wait_edges(4);
        #100 en = 1'b1;
        wait_edges(24);

        #30 en = 1'b0;
        wait_edges(4);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
