// ============================================================================
// goats_ctrl_cosim.sv: goats_ctrl with one input and one output vector
// ============================================================================

`timescale 1ns / 1ps

// d_cosim maps the first node of each XSPICE vector to the left-most bit, so
// the vectors below read in the same order as the bench's node lists.
module goats_ctrl_cosim (
    input  logic [0:7]  inputs,   // clk rst_n pd tr_we tr_d[3:0]
    output logic [0:13] outputs   // sel[7:0] en ready tr_q[3:0]
);

    goats_ctrl controller (
        .clk   (inputs[0]),
        .rst_n (inputs[1]),
        .pd    (inputs[2]),
        .tr_we (inputs[3]),
        .tr_d  (inputs[4:7]),
        .tr_q  (outputs[10:13]),
        .sel   (outputs[0:7]),
        .en    (outputs[8]),
        .ready (outputs[9])
    );

endmodule
