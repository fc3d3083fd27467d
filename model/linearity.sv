// ============================================================================
// linearity.sv: model DC sweeps of path A and of the pair
// ============================================================================

`timescale 1ns / 1ps

module linearity;

    localparam real START_NS     = 2000.0;
    localparam real HOLD_NS      = 100.0;
    localparam real STEP_V       = 1e-3;
    localparam real PAIR_HOLD_NS = 500.0;

    logic [7:0] sel     = 8'b0000_0001;
    logic [7:0] selb    = 8'b0000_0000;
    logic       sel_ret = 1'b0;
    logic       en      = 1'b1;
    logic [7:0] closed, closed_b;
    logic       closed_ret;

    real   vdd, source, current, top, ret, bus, pad, bus_b, pad_b;
    string sweep_path, inputs_path;
    int    sweep, inputs, count;

    goats_model dut (
        .vdd   (vdd),
        .node0 (source),   .node1 (0.5 * vdd), .node2 (0.5 * vdd), .node3 (0.5 * vdd),
        .node4 (0.5 * vdd), .node5 (0.5 * vdd), .node6 (0.5 * vdd), .node7 (0.5 * vdd),
        .t0 (top), .t1 (ret), .t2 (ret), .t3 (ret), .ret,
        .sel, .selb, .sel_ret, .en,
        .bus, .pad, .bus_b, .pad_b, .closed, .closed_b, .closed_ret
    );

    // Path A from 0 V to VDD, each step held for about nine loop time
    // constants at 10% of VDD before the pad is read.
    task automatic path_a();
        for (count = 0; count * STEP_V <= vdd + 1e-9; count++) begin
            source = count * STEP_V;
            #(HOLD_NS);
            $fdisplay(sweep, "%.6f %.9f", source, pad);
        end
    endtask

    // The pair on t0 and ret, one receiver current a line of the inputs.
    // A step moves t0 by about 10 mV, so it is held for four of the slow
    // tail's time constants before the pads are read.
    task automatic pair();
        int number_read;
        forever begin
            number_read = $fscanf(inputs, "%f %f %f\n", current, top, ret);
            if (number_read == -1)
                break;
            if (number_read != 3)
                $fatal(1, "linearity: %s: unreadable line after %0d lines", inputs_path, count);
            count++;
            #(PAIR_HOLD_NS);
            $fdisplay(sweep, "%.9g %.9f %.9f %.9f %.9f", current, top, ret, pad, pad_b);
        end
    endtask

    initial begin
        source = 0.0;
        top    = 0.0;
        ret    = 0.0;
        count  = 0;
        if (!$value$plusargs("vdd=%f", vdd) || !$value$plusargs("sweep=%s", sweep_path))
            $fatal(1, "linearity: +vdd and +sweep are required");
        sweep = $fopen(sweep_path, "w");
        if (sweep == 0)
            $fatal(1, "linearity: cannot write %s", sweep_path);
        if ($value$plusargs("inputs=%s", inputs_path)) begin
            inputs = $fopen(inputs_path, "r");
            if (inputs == 0)
                $fatal(1, "linearity: cannot read %s", inputs_path);
            sel_ret = 1'b1;
            sel     = 8'b0;
            selb    = 8'b0000_0001;
            #(START_NS);
            pair();
            $fclose(inputs);
        end
        else begin
            #(START_NS);
            path_a();
        end
        $fclose(sweep);
        $finish;
    end

endmodule
