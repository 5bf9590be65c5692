module rx_logic (
    input  logic       clk,
    input  logic       en,
    input  logic       data,
    input  logic       coding,
    input  logic       track_en,
    input  logic [5:0] gain,
    output logic       bias_en,
    output logic       quench,
    output logic       extinct,
    output logic       bit_out,
    output logic       bit_valid,
    output logic       locked,
    output logic [7:0] code,
    output logic       clip
);

    logic window_done;
    logic window_flag;
    logic idle;
    logic activity_start;
    logic phase_held;
    logic marker_taken;
    logic half_flag;
    logic first_half;
    logic second_half;
    logic bit_done;
    logic bit_decision;
    logic bit_erased;

    rx_wake wake (
        .clk    (clk),
        .en     (en),
        .bias_en(bias_en),
        .quench (quench),
        .extinct(extinct)
    );

    rx_decode decode (
        .clk           (clk),
        .en            (en),
        .data          (data),
        .coding        (coding),
        .quench        (quench),
        .bit_out       (bit_out),
        .bit_valid     (bit_valid),
        .locked        (locked),
        .window_done   (window_done),
        .window_flag   (window_flag),
        .idle          (idle),
        .activity_start(activity_start),
        .phase_held    (phase_held),
        .marker_taken  (marker_taken),
        .half_flag     (half_flag),
        .first_half    (first_half),
        .second_half   (second_half),
        .bit_done      (bit_done),
        .bit_decision  (bit_decision),
        .bit_erased    (bit_erased)
    );

    rx_track track (
        .clk           (clk),
        .en            (en),
        .track_en      (track_en),
        .coding        (coding),
        .gain          (gain),
        .window_done   (window_done),
        .window_flag   (window_flag),
        .idle          (idle),
        .activity_start(activity_start),
        .phase_held    (phase_held),
        .marker_taken  (marker_taken),
        .half_flag     (half_flag),
        .first_half    (first_half),
        .second_half   (second_half),
        .bit_done      (bit_done),
        .bit_decision  (bit_decision),
        .bit_erased    (bit_erased),
        .code          (code),
        .clip          (clip)
    );

endmodule
