`timescale 1ns / 1ps

// d_cosim maps one input and one output vector, first node to the top bit
module ctrl_cosim (
    input  logic [18:0] digital_in,
    output logic [2:0]  digital_out
);

    ctrl controller (
        .clk   (digital_in[18]),
        .rst_n (digital_in[17]),
        .load  (digital_in[16]),
        .data  (digital_in[15:0]),
        .ready (digital_out[2]),
        .pol   (digital_out[1]),
        .fire  (digital_out[0])
    );

endmodule
