// ============================================================================
// pair_step.sv: model pair entry from the select clock edge
// ============================================================================

`timescale 1ns / 1ps

module pair_step;

    localparam real EDGE_NS   = 2000.0;
    localparam real BEFORE_NS = 100.0;
    localparam real SLOT_NS   = 1200.0;

    // pad A on sense0 and pad B on the 90% tap until the write
    logic [7:0] sel     = 8'b0000_0001;
    logic [7:0] selb    = 8'b1000_0000;
    logic       sel_ret = 1'b0;
    logic       en      = 1'b1;
    logic [7:0] closed, closed_b;
    logic       closed_ret;

    real   vdd, tap90, t0, t1, t2, t3, ret, fall_ns, rise_ns;
    real   bus, pad, bus_b, pad_b;
    bit    tracing = 1'b0;
    string trace_path;
    int    trace;

    goats_model dut (
        .vdd   (vdd),
        .node0 (0.9 * vdd), .node1 (0.3 * vdd), .node2 (0.4 * vdd), .node3 (0.6 * vdd),
        .node4 (0.7 * vdd), .node5 (0.1 * vdd), .node6 (0.5 * vdd), .node7 (tap90),
        .t0, .t1, .t2, .t3, .ret, .sel, .selb, .sel_ret, .en,
        .bus, .pad, .bus_b, .pad_b, .closed, .closed_b, .closed_ret
    );

    // Pad trace, one line a step
    always #1
        if (tracing)
            $fdisplay(trace, "%.3f %.9f %.9f %.9f %.9f", $realtime, bus, pad, bus_b, pad_b);

    initial begin
        if (!$value$plusargs("vdd=%f", vdd) || !$value$plusargs("tap90=%f", tap90)
                || !$value$plusargs("t0=%f", t0) || !$value$plusargs("t1=%f", t1)
                || !$value$plusargs("t2=%f", t2) || !$value$plusargs("t3=%f", t3)
                || !$value$plusargs("ret=%f", ret) || !$value$plusargs("fall_ns=%f", fall_ns)
                || !$value$plusargs("rise_ns=%f", rise_ns) || !$value$plusargs("trace=%s", trace_path))
            $fatal(1, "pair_step: +vdd, +tap90, +t0 to +t3, +ret, +fall_ns, +rise_ns and +trace are required");
        if (fall_ns < 0.0 || rise_ns < fall_ns)
            $fatal(1, "pair_step: selects must fall after the edge and rise after they fall");
        trace = $fopen(trace_path, "w");
        if (trace == 0)
            $fatal(1, "pair_step: cannot write %s", trace_path);

        // the selects that fall, then two cycles later those that rise
        #(EDGE_NS - BEFORE_NS);
        tracing = 1'b1;
        #(BEFORE_NS + fall_ns);
        sel[0]  = 1'b0;
        selb[7] = 1'b0;
        #(rise_ns - fall_ns);
        sel_ret = 1'b1;
        selb[0] = 1'b1;
        #(SLOT_NS - rise_ns);
        tracing = 1'b0;
        $fdisplay(trace, "edge %.3f", EDGE_NS);
        $fclose(trace);
        $finish;
    end

endmodule
