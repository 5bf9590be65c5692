module rx_wake (
    input  logic clk,
    input  logic en,
    output logic bias_en,
    output logic quench,
    output logic extinct
);

    logic gated_clk;
    logic enable_seen;
    logic bias_on;
    logic awake;
    logic [2:0] count;
    logic quench_released;
    logic extinct_released;

    logic [2:0] count_next;
    logic awake_next;

    // The gate's latch is transparent while clk is low, so clk stops dead while en is low
    // and the first gated edge is the first clk rise after en.
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK (clk),
        .GATE(en),
        .GCLK(gated_clk)
    );

    // en synchroniser
    always_ff @(posedge gated_clk or negedge en)
        if (!en) begin
            enable_seen <= 1'b0;
            bias_on     <= 1'b0;
        end else begin
            enable_seen <= 1'b1;
            bias_on     <= enable_seen;
        end

    // wake-up count, then the quench phase
    assign count_next = bias_on ? count + 3'd1 : count;
    assign awake_next = awake | (bias_on & (count == 3'd7));

    always_ff @(posedge gated_clk or negedge en)
        if (!en) begin
            count            <= 3'd0;
            awake            <= 1'b0;
            quench_released  <= 1'b0;
            extinct_released <= 1'b0;
        end else begin
            count            <= count_next;
            awake            <= awake_next;
            quench_released  <= awake_next & !count_next[1];
            extinct_released <= awake_next & (count_next[1:0] == 2'd1);
        end

    // Every register clears to 0, and en also gates the outputs, so the power-down levels
    // hold from time zero in simulators that start without a reset edge.
    assign bias_en = bias_on & en;
    assign quench  = !(quench_released & en);
    assign extinct = !(extinct_released & en);

endmodule
