// vlnggen reorders scalar ports, so d_cosim sees one vector each way
module rx_wake_cosim (
    input  logic [1:0] inputs,
    output logic [2:0] outputs
);

    rx_wake wake (
        .clk    (inputs[0]),
        .en     (inputs[1]),
        .bias_en(outputs[2]),
        .quench (outputs[1]),
        .extinct(outputs[0])
    );

endmodule
