// ============================================================================
// goats_ctrl.sv: GOATS test register and channel sequencer
// ============================================================================

`timescale 1ns / 1ps

module goats_ctrl #(
    parameter int WAKE = 32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       tr_we,
    input  logic [3:0] tr_d,
    output logic [3:0] tr_q,
    output logic [7:0] sel,
    output logic       en,
    output logic       ready
);

    localparam int WAKE_BITS = $clog2(WAKE);

    logic [3:0]           test_register;
    logic                 pd_seen;
    logic [1:0]           break_count;
    logic [WAKE_BITS-1:0] wake_count;
    logic [7:0]           held_select;
    logic [7:0]           written_select;
    logic                 select_change;

    // One-hot decode
    function automatic logic [7:0] one_hot(input logic [3:0] value);
        one_hot = value[3] ? 8'b1 << value[2:0] : 8'b0;
    endfunction

    assign held_select    = one_hot(test_register);
    assign written_select = one_hot(tr_d);
    assign select_change  = tr_we && (written_select != held_select);

    // Test register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            test_register <= 4'b0;
        else if (tr_we)
            test_register <= tr_d;
    end

    assign tr_q = test_register;

    // Power-down and enable
    // en follows pd one edge late, so the selects are open before the bias stops.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd_seen <= 1'b1;
            en      <= 1'b0;
        end else begin
            pd_seen <= pd;
            en      <= !pd_seen;
        end
    end

    // Wake counter and ready flag
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wake_count <= '0;
            ready      <= 1'b0;
        end else if (pd || !en) begin
            wake_count <= '0;
            ready      <= 1'b0;
        end else if (!ready) begin
            wake_count <= wake_count + 1'b1;
            ready      <= (wake_count == WAKE_BITS'(WAKE - 1));
        end
    end

    // Break-before-make
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            break_count <= 2'd0;
        else if (select_change)
            break_count <= 2'd2;
        else if (break_count != 2'd0)
            break_count <= break_count - 2'd1;
    end

    // Selects
    // ready is taken before this edge's update, so a select rises one edge after ready.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            sel <= 8'b0;
        else if (pd || !ready || select_change || break_count > 2'd1)
            sel <= 8'b0;
        else
            sel <= held_select;
    end

endmodule
