// vlnggen reorders scalar ports, so d_cosim sees one vector each way
module rx_logic_cosim (
    input  logic [10:0] inputs,
    output logic [14:0] outputs
);

    rx_logic receiver (
        .clk      (inputs[0]),
        .en       (inputs[1]),
        .data     (inputs[2]),
        .coding   (inputs[3]),
        .track_en (inputs[4]),
        .gain     (inputs[10:5]),
        .extinct  (outputs[0]),
        .quench   (outputs[1]),
        .bias_en  (outputs[2]),
        .bit_out  (outputs[3]),
        .bit_valid(outputs[4]),
        .locked   (outputs[5]),
        .code     (outputs[13:6]),
        .clip     (outputs[14])
    );

endmodule
