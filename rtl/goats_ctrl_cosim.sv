// ============================================================================
// goats_ctrl_cosim.sv: goats_ctrl with one input and one output vector
// ============================================================================

`timescale 1ns / 1ps

// d_cosim maps the first node of each XSPICE vector to the left-most bit, so
// the vectors below read in the same order as the bench's node lists.
module goats_ctrl_cosim (
    input  logic [0:8]  inputs,   // clk rst_n pd tr_we tr_a tr_d[3:0]
    output logic [0:26] outputs   // sel[7:0] selb[7:0] sel_ret en ready tr_q[3:0] trb_q[3:0]
);

    goats_ctrl controller (
        .clk     (inputs[0]),
        .rst_n   (inputs[1]),
        .pd      (inputs[2]),
        .tr_we   (inputs[3]),
        .tr_a    (inputs[4]),
        .tr_d    (inputs[5:8]),
        .sel     (outputs[0:7]),
        .selb    (outputs[8:15]),
        .sel_ret (outputs[16]),
        .en      (outputs[17]),
        .ready   (outputs[18]),
        .tr_q    (outputs[19:22]),
        .trb_q   (outputs[23:26])
    );

endmodule
