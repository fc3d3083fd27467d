// ============================================================================
// tap_step.sv: model tap step from the select clock edge
// ============================================================================

`timescale 1ns / 1ps

module tap_step;

    localparam real PERIOD_NS = 100.0;
    localparam real SLOT_NS   = 1200.0;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       pd    = 1'b1;
    logic       tr_we = 1'b0;
    logic       tr_a  = 1'b0;
    logic [3:0] tr_d  = 4'b0;
    logic [3:0] tr_q, trb_q;
    logic [7:0] sel, selb, closed;
    logic       sel_ret, en, ready;

    real   vdd, tap10, tap50, tap90, bus, pad;
    real   first_edge, select_edge;
    bit    tracing = 1'b0;
    string trace_path;
    int    trace;

    goats_ctrl controller (
        .clk, .rst_n, .pd, .tr_we, .tr_a, .tr_d, .tr_q, .trb_q, .sel, .selb, .sel_ret,
        .en, .ready
    );

    goats_model dut (
        .vdd   (vdd),
        .node0 (0.2 * vdd), .node1 (0.3 * vdd), .node2 (0.4 * vdd), .node3 (0.6 * vdd),
        .node4 (0.7 * vdd), .node5 (tap10),     .node6 (tap50),     .node7 (tap90),
        .sel, .en, .bus, .pad, .closed
    );

    always #(PERIOD_NS / 2) clk = !clk;

    // Write at the next rising edge and return that edge's time
    task automatic write(input logic [3:0] value, output real edge_ns);
        @(negedge clk);
        tr_d  = value;
        tr_we = 1'b1;
        @(posedge clk);
        edge_ns = $realtime;
        @(negedge clk);
        tr_we = 1'b0;
    endtask

    // Pad trace, one line a step
    always #1
        if (tracing)
            $fdisplay(trace, "%.3f %.9f %.9f", $realtime, bus, pad);

    initial begin
        if (!$value$plusargs("vdd=%f", vdd) || !$value$plusargs("tap10=%f", tap10)
                || !$value$plusargs("tap90=%f", tap90) || !$value$plusargs("trace=%s", trace_path))
            $fatal(1, "tap_step: +vdd, +tap10, +tap90 and +trace are required");
        tap50 = 0.5 * vdd;
        trace = $fopen(trace_path, "w");
        if (trace == 0)
            $fatal(1, "tap_step: cannot write %s", trace_path);

        // reset, wake, then a read of the 10% tap
        #(2.25 * PERIOD_NS) rst_n = 1'b1;
        #(PERIOD_NS) pd = 1'b0;
        wait (ready === 1'b1);
        write(4'b1101, first_edge);

        // the 90% tap one read later, traced over both reads
        tracing = 1'b1;
        #(SLOT_NS - ($realtime - first_edge) - PERIOD_NS / 2);
        write(4'b1111, select_edge);
        #(SLOT_NS - ($realtime - select_edge));
        tracing = 1'b0;
        $fdisplay(trace, "edge %.3f", select_edge);
        $fclose(trace);
        $finish;
    end

endmodule
