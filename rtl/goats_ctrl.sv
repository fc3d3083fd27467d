// ============================================================================
// goats_ctrl.sv: GOATS test registers and channel sequencer
// ============================================================================

`timescale 1ns / 1ps

module goats_ctrl #(
    parameter int WAKE = 32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       tr_we,
    input  logic       tr_a,
    input  logic [3:0] tr_d,
    output logic [3:0] tr_q,
    output logic [3:0] trb_q,
    output logic [7:0] sel,
    output logic [7:0] selb,
    output logic       sel_ret,
    output logic       en,
    output logic       ready
);

    localparam int WAKE_BITS = $clog2(WAKE);

    logic [3:0]           test_register;
    logic [3:0]           pair_register;
    logic [3:0]           next_test;
    logic [3:0]           next_pair;
    logic                 pd_seen;
    logic [WAKE_BITS-1:0] wake_count;

    // Bus A carries sel[7:0] and sel_ret, bus B carries selb[7:0].
    logic [8:0]           held_a;
    logic [8:0]           written_a;
    logic [8:0]           select_a;
    logic [7:0]           held_b;
    logic [7:0]           written_b;
    logic                 change_a;
    logic                 change_b;
    logic [1:0]           break_a;
    logic [1:0]           break_b;

    // One-hot decode
    function automatic logic [7:0] one_hot(input logic [3:0] value);
        one_hot = value[3] ? 8'b1 << value[2:0] : 8'b0;
    endfunction

    // Register B on a current (channels 0 to 3) puts ret on bus A in place of
    // register A's channel.
    function automatic logic [8:0] bus_a(input logic [3:0] value_a, input logic [3:0] value_b);
        logic pair;
        pair  = value_b[3] && !value_b[2];
        bus_a = pair ? 9'b1_0000_0000 : {1'b0, one_hot(value_a)};
    endfunction

    assign next_test = (tr_we && !tr_a) ? tr_d : test_register;
    assign next_pair = (tr_we &&  tr_a) ? tr_d : pair_register;

    assign held_a    = bus_a(test_register, pair_register);
    assign written_a = bus_a(next_test, next_pair);
    assign held_b    = one_hot(pair_register);
    assign written_b = one_hot(next_pair);
    assign change_a  = tr_we && (written_a != held_a);
    assign change_b  = tr_we && (written_b != held_b);

    // Test registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            test_register <= 4'b0;
            pair_register <= 4'b0;
        end else begin
            test_register <= next_test;
            pair_register <= next_pair;
        end
    end

    assign tr_q  = test_register;
    assign trb_q = pair_register;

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

    // Break-before-make, one count a bus
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            break_a <= 2'd0;
            break_b <= 2'd0;
        end else begin
            if (change_a)
                break_a <= 2'd2;
            else if (break_a != 2'd0)
                break_a <= break_a - 2'd1;
            if (change_b)
                break_b <= 2'd2;
            else if (break_b != 2'd0)
                break_b <= break_b - 2'd1;
        end
    end

    // Selects
    // A falling select falls at the write's edge and a rising one waits out
    // the count, while a select that both values hold stays closed. ready is
    // taken before this edge's update, so a select rises one edge after ready.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            select_a <= 9'b0;
            selb     <= 8'b0;
        end else if (pd || !ready) begin
            select_a <= 9'b0;
            selb     <= 8'b0;
        end else begin
            if (change_a)
                select_a <= select_a & written_a;
            else if (break_a > 2'd1)
                select_a <= select_a & held_a;
            else
                select_a <= held_a;
            if (change_b)
                selb <= selb & written_b;
            else if (break_b > 2'd1)
                selb <= selb & held_b;
            else
                selb <= held_b;
        end
    end

    assign sel     = select_a[7:0];
    assign sel_ret = select_a[8];

endmodule
