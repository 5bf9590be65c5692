module rx_logic (
    input  logic clk,
    input  logic en,
    input  logic data,
    input  logic coding,
    output logic bias_en,
    output logic quench,
    output logic extinct,
    output logic bit_out,
    output logic bit_valid,
    output logic locked
);

    rx_wake wake (
        .clk    (clk),
        .en     (en),
        .bias_en(bias_en),
        .quench (quench),
        .extinct(extinct)
    );

    rx_decode decode (
        .clk      (clk),
        .en       (en),
        .data     (data),
        .coding   (coding),
        .quench   (quench),
        .bit_out  (bit_out),
        .bit_valid(bit_valid),
        .locked   (locked)
    );

endmodule
