// ============================================================================
// goats_reset_tb.sv: controller outputs known after reset
// ============================================================================

`timescale 1ns / 1ps

module goats_reset_tb;

    localparam real PERIOD_NS = 100.0;
    localparam int  OUTPUTS   = 27;
    localparam int  WAKE      = 32;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       pd    = 1'b1;
    logic       tr_we = 1'b0;
    logic       tr_a  = 1'b0;
    logic [3:0] tr_d  = 4'b0;
    logic [3:0] tr_q;
    logic [3:0] trb_q;
    logic [7:0] sel;
    logic [7:0] selb;
    logic       sel_ret;
    logic       en;
    logic       ready;

    goats_ctrl #(.WAKE(WAKE)) controller (
        .clk     (clk),
        .rst_n   (rst_n),
        .pd      (pd),
        .tr_we   (tr_we),
        .tr_a    (tr_a),
        .tr_d    (tr_d),
        .tr_q    (tr_q),
        .trb_q   (trb_q),
        .sel     (sel),
        .selb    (selb),
        .sel_ret (sel_ret),
        .en      (en),
        .ready   (ready)
    );

    // Output bits, each flagged once it has been seen unknown
    logic [OUTPUTS-1:0] outputs;
    logic [OUTPUTS-1:0] unknown = '0;
    int                 samples = 0;

    assign outputs = {trb_q, tr_q, selb, sel, sel_ret, en, ready};

    function automatic string bit_name(input int index);
        if (index >= 23) return $sformatf("trb_q[%0d]", index - 23);
        if (index >= 19) return $sformatf("tr_q[%0d]", index - 19);
        if (index >= 11) return $sformatf("selb[%0d]", index - 11);
        if (index >= 3)  return $sformatf("sel[%0d]", index - 3);
        if (index == 2)  return "sel_ret";
        if (index == 1)  return "en";
        return "ready";
    endfunction

    task automatic sample();
        samples++;
        for (int index = 0; index < OUTPUTS; index++)
            if ($isunknown(outputs[index]) && !unknown[index]) begin
                unknown[index] = 1'b1;
                $display("unknown: %s at %0.3f ns", bit_name(index), $realtime);
            end
    endtask

    task automatic write(input logic register, input logic [3:0] data);
        @(negedge clk);
        tr_we = 1'b1;
        tr_a  = register;
        tr_d  = data;
        @(negedge clk);
        tr_we = 1'b0;
        tr_a  = 1'b0;
    endtask

    initial begin
        // Power-up: reset falls from unknown with no clock running
        #(PERIOD_NS / 4.0);
        rst_n = 1'b0;
        #(PERIOD_NS / 4.0);
        sample();

        // Clock with reset held
        fork
            forever #(PERIOD_NS / 2.0) clk = !clk;
        join_none
        repeat (4) begin
            @(posedge clk);
            #(PERIOD_NS / 4.0);
            sample();
        end

        // Release between edges, then the first edges after it
        @(negedge clk);
        rst_n = 1'b1;
        #(PERIOD_NS / 4.0);
        sample();
        repeat (4) begin
            @(posedge clk);
            #(PERIOD_NS / 4.0);
            sample();
        end

        // Wake, then pair mode: channel 6 on register A, t1 on register B
        @(negedge clk);
        pd = 1'b0;
        repeat (WAKE + 2) @(posedge clk);
        write(1'b0, 4'b1110);
        write(1'b1, 4'b1001);
        repeat (3) @(posedge clk);
        if (sel_ret !== 1'b1 || selb !== 8'b0000_0010 || ready !== 1'b1)
            $display("error: pair mode not reached before the reset at %0.3f ns", $realtime);

        // Asynchronous reset between edges, held for two edges, released
        #(PERIOD_NS / 4.0);
        rst_n = 1'b0;
        #(1.0);
        sample();
        repeat (2) begin
            @(posedge clk);
            #(PERIOD_NS / 4.0);
            sample();
        end
        @(negedge clk);
        rst_n = 1'b1;
        #(PERIOD_NS / 4.0);
        sample();
        repeat (2) begin
            @(posedge clk);
            #(PERIOD_NS / 4.0);
            sample();
        end

        $display("samples %0d, output bits %0d", samples, OUTPUTS);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
