// ============================================================================
// linearity.sv: model DC sweep in 1 mV steps
// ============================================================================

`timescale 1ns / 1ps

module linearity;

    localparam real START_NS = 2000.0;
    localparam real HOLD_NS  = 100.0;
    localparam real STEP_V   = 1e-3;

    logic [7:0] sel = 8'b0000_0001;
    logic       en  = 1'b1;
    logic [7:0] closed;

    real   vdd, source, bus, pad;
    string sweep_path;
    int    sweep, count;

    goats_model dut (
        .vdd   (vdd),
        .node0 (source),   .node1 (0.5 * vdd), .node2 (0.5 * vdd), .node3 (0.5 * vdd),
        .node4 (0.5 * vdd), .node5 (0.5 * vdd), .node6 (0.5 * vdd), .node7 (0.5 * vdd),
        .sel, .en, .bus, .pad, .closed
    );

    // Each step is held for about nine loop time constants at 10% of VDD
    // before the pad is read.
    initial begin
        if (!$value$plusargs("vdd=%f", vdd) || !$value$plusargs("sweep=%s", sweep_path))
            $fatal(1, "linearity: +vdd and +sweep are required");
        sweep = $fopen(sweep_path, "w");
        if (sweep == 0)
            $fatal(1, "linearity: cannot write %s", sweep_path);
        source = 0.0;
        #(START_NS);
        for (count = 0; count * STEP_V <= vdd + 1e-9; count++) begin
            source = count * STEP_V;
            #(HOLD_NS);
            $fdisplay(sweep, "%.6f %.9f", source, pad);
        end
        $fclose(sweep);
        $finish;
    end

endmodule
