// ============================================================================
// large_step.sv: model step through one closed channel of each path
// ============================================================================

`timescale 1ns / 1ps

module large_step;

    localparam real SETTLE_NS = 2000.0;
    localparam real HOLD_NS   = 1500.0;

    logic [7:0] sel  = 8'b0000_0001;
    logic [7:0] selb = 8'b0000_0001;
    logic       en   = 1'b1;
    logic [7:0] closed, closed_b;
    logic       closed_ret;

    real   vdd, source, bus, pad, bus_b, pad_b;
    bit    tracing = 1'b0;
    string trace_path;
    int    trace;

    goats_model dut (
        .vdd   (vdd),
        .node0 (source),   .node1 (0.5 * vdd), .node2 (0.5 * vdd), .node3 (0.5 * vdd),
        .node4 (0.5 * vdd), .node5 (0.5 * vdd), .node6 (0.5 * vdd), .node7 (0.5 * vdd),
        .t0 (source), .t1 (0.5 * vdd), .t2 (0.5 * vdd), .t3 (0.5 * vdd), .ret (0.5 * vdd),
        .sel, .selb, .sel_ret (1'b0), .en,
        .bus, .pad, .bus_b, .pad_b, .closed, .closed_b, .closed_ret
    );

    // Pad trace, one line a step
    always #1
        if (tracing)
            $fdisplay(trace, "%.3f %.9f %.9f %.9f %.9f", $realtime, bus, pad, bus_b, pad_b);

    initial begin
        if (!$value$plusargs("vdd=%f", vdd) || !$value$plusargs("trace=%s", trace_path))
            $fatal(1, "large_step: +vdd and +trace are required");
        trace = $fopen(trace_path, "w");
        if (trace == 0)
            $fatal(1, "large_step: cannot write %s", trace_path);

        // 10% of VDD, then a step to 90% with the source's 1 ns edge
        source = 0.1 * vdd;
        #(SETTLE_NS - 100.0);
        tracing = 1'b1;
        #100.0;
        source = 0.9 * vdd;
        $fdisplay(trace, "edge %.3f", $realtime);
        #(HOLD_NS);
        $fclose(trace);
        $finish;
    end

endmodule
