// ============================================================================
// goats_ctrl_tb.sv: self-checking controller testbench around the model
// ============================================================================

`timescale 1ns / 1ps

module goats_ctrl_tb;

    localparam real PERIOD_NS = 100.0;
    localparam int  WAKE      = 32;
    localparam real VDD       = 3.3;
    localparam real READ_MV   = 12.0;
    localparam real SETTLE_NS = 2000.0;
    localparam real SAMPLE_NS = 1.0;

    // ------------------------------------------------------------ checks
    localparam int ONE_HOT         = 0;
    localparam int SELECT_READY    = 1;
    localparam int SELECT_SEQUENCE = 2;
    localparam int BREAK_GAP       = 3;
    localparam int WRITE_OPENS     = 4;
    localparam int BUS_OVERLAP     = 5;
    localparam int CLOSE_READY     = 6;
    localparam int READBACK        = 7;
    localparam int ENABLE_SEQUENCE = 8;
    localparam int READY_WAKE      = 9;
    localparam int POWERDOWN       = 10;
    localparam int RESET_CLEAR     = 11;
    localparam int PAD_FOLLOWS     = 12;
    localparam int HOLD_SELECT     = 13;
    localparam int CONNECT_LOW     = 14;
    localparam int WAKE_ORDER      = 15;
    localparam int RESET_EXIT      = 16;
    localparam int PD_IN_BREAK     = 17;
    localparam int WRITE_IN_WAKE   = 18;
    localparam int RESTART_GAP     = 19;
    localparam int PATH_B_IDLE     = 20;
    localparam int GROUPS          = 21;

    string group_name [GROUPS] = '{
        "one_hot", "select_ready", "select_sequence", "break_gap", "write_opens",
        "bus_overlap", "close_ready", "readback", "enable_sequence", "ready_wake",
        "powerdown", "reset_clear", "pad_follows", "hold_select", "connect_low",
        "wake_order", "reset_exit", "pd_in_break", "write_in_wake", "restart_gap",
        "path_b_idle"
    };

    int runs   [GROUPS];
    int misses [GROUPS];
    int failures;

    task automatic check(input int group, input bit passed);
        runs[group]++;
        if (!passed) begin
            misses[group]++;
            failures++;
            $display("failed: %s at %0.3f ns", group_name[group], $realtime);
        end
    endtask

    // ------------------------------------------------------------ design
    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       pd    = 1'b0;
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

    real        node [0:7];
    real        bus;
    real        pad;
    logic [7:0] closed;
    real        t [0:3];
    real        ret;
    real        bus_b;
    real        pad_b;
    logic [7:0] closed_b;
    logic       closed_ret;

    // Sense nodes 0.1 VDD from each other and from the taps
    initial begin
        node[0] = 0.2 * VDD;
        node[1] = 0.3 * VDD;
        node[2] = 0.4 * VDD;
        node[3] = 0.6 * VDD;
        node[4] = 0.7 * VDD;
        node[5] = 0.1 * VDD;
        node[6] = 0.5 * VDD;
        node[7] = 0.9 * VDD;
        t[0]    = 0.25 * VDD;
        t[1]    = 0.26 * VDD;
        t[2]    = 0.27 * VDD;
        t[3]    = 0.28 * VDD;
        ret     = 0.2 * VDD;
    end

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

    goats_model model (
        .vdd        (VDD),
        .node0      (node[0]),
        .node1      (node[1]),
        .node2      (node[2]),
        .node3      (node[3]),
        .node4      (node[4]),
        .node5      (node[5]),
        .node6      (node[6]),
        .node7      (node[7]),
        .t0         (t[0]),
        .t1         (t[1]),
        .t2         (t[2]),
        .t3         (t[3]),
        .ret        (ret),
        .sel        (sel),
        .selb       (selb),
        .sel_ret    (sel_ret),
        .en         (en),
        .bus        (bus),
        .pad        (pad),
        .bus_b      (bus_b),
        .pad_b      (pad_b),
        .closed     (closed),
        .closed_b   (closed_b),
        .closed_ret (closed_ret)
    );

    always #(PERIOD_NS / 2.0) clk = !clk;

    function automatic logic [7:0] one_hot(input logic [3:0] value);
        return value[3] ? 8'b1 << value[2:0] : 8'b0;
    endfunction

    // ------------------------------------------------------------ event times
    realtime en_rise_time     = -1.0;
    realtime ready_rise_time  = -1.0;
    realtime change_time      = -1.0e9;
    realtime select_rise_time [0:7];
    realtime close_time       [0:7];
    realtime open_time        [0:7];

    initial
        for (int channel = 0; channel < 8; channel++) begin
            select_rise_time[channel] = -1.0;
            close_time[channel]       = -1.0;
            open_time[channel]        = -1.0;
        end

    always @(posedge en)    en_rise_time    = $realtime;
    always @(posedge ready) ready_rise_time = $realtime;

    // ------------------------------------------------------------ cycle reference
    // Sampled at the edge before the controller's registers update, then
    // compared one nanosecond later with the reference's next state.
    logic       pd_seen_model;
    int         enabled_edges;
    int         edges_since_change;

    task automatic reset_reference();
        pd_seen_model      = 1'b1;
        enabled_edges      = 0;
        edges_since_change = 2;
    endtask

    initial reset_reference();

    always @(posedge clk) begin
        logic       was_ready, was_en, was_pd, was_we, change;
        logic [3:0] was_d, was_q;
        logic [7:0] was_sel, expected_sel;
        logic       expected_en, expected_ready;
        logic [3:0] expected_q;

        if (rst_n === 1'b1) begin
            was_ready = ready;
            was_en    = en;
            was_pd    = pd;
            was_we    = tr_we;
            was_d     = tr_d;
            was_q     = tr_q;
            was_sel   = sel;

            change = was_we && (one_hot(was_d) != one_hot(was_q));
            if (change) begin
                edges_since_change = 0;
                change_time        = $realtime;
            end else if (edges_since_change < 2)
                edges_since_change++;

            if (was_pd || !was_en)
                enabled_edges = 0;
            else if (enabled_edges < WAKE)
                enabled_edges++;

            expected_en    = !pd_seen_model;
            pd_seen_model  = was_pd;
            expected_ready = enabled_edges >= WAKE;
            expected_q     = was_we ? was_d : was_q;
            expected_sel   = (was_pd || !was_ready || change || edges_since_change < 2)
                           ? 8'b0 : one_hot(was_q);

            #(SAMPLE_NS);
            if (rst_n === 1'b1) begin
                check(ONE_HOT,         $onehot0(sel) && !$isunknown(sel));
                check(PATH_B_IDLE,     selb === 8'b0 && sel_ret === 1'b0 && trb_q === 4'b0);
                check(SELECT_SEQUENCE, sel === expected_sel);
                check(READBACK,        tr_q === expected_q);
                check(ENABLE_SEQUENCE, en === expected_en);
                check(READY_WAKE,      ready === expected_ready);
                if (sel !== 8'b0)
                    check(SELECT_READY, was_ready === 1'b1 && was_en === 1'b1 && en === 1'b1);
                if (change)
                    check(WRITE_OPENS, sel === 8'b0);
                if (was_pd)
                    check(POWERDOWN, sel === 8'b0 && ready === 1'b0);
                for (int channel = 0; channel < 8; channel++)
                    if (sel[channel] === 1'b1 && was_sel[channel] !== 1'b1) begin
                        select_rise_time[channel] = $realtime - SAMPLE_NS;
                        check(BREAK_GAP, $realtime - SAMPLE_NS - change_time >= 2.0 * PERIOD_NS);
                    end
            end
        end
    end

    // ------------------------------------------------------------ bus
    initial begin
        #(SAMPLE_NS / 4.0);
        forever begin
            check(BUS_OVERLAP, $countones(closed) <= 1 && !$isunknown(closed));
            #(SAMPLE_NS);
        end
    end

    for (genvar channel = 0; channel < 8; channel++) begin : channel_watch
        always @(posedge closed[channel]) begin
            close_time[channel] = $realtime;
            check(CLOSE_READY, ready === 1'b1 && en === 1'b1 && sel[channel] === 1'b1);
        end
        always @(negedge closed[channel])
            open_time[channel] = $realtime;
    end

    // ------------------------------------------------------------ stimulus
    // Inputs change at the falling edge, half a cycle from the sampling edge.
    task automatic edges(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic write(input logic [3:0] data, output realtime edge_time);
        @(negedge clk);
        tr_we = 1'b1;
        tr_d  = data;
        @(posedge clk);
        edge_time = $realtime;
        @(negedge clk);
        tr_we = 1'b0;
    endtask

    task automatic power_down(output realtime edge_time);
        @(negedge clk);
        pd = 1'b1;
        @(posedge clk);
        edge_time = $realtime;
    endtask

    task automatic wake(output realtime edge_time);
        @(negedge clk);
        pd = 1'b0;
        @(posedge clk);
        edge_time = $realtime;
    endtask

    real largest_read_mv = 0.0;

    task automatic read_pad(input int channel);
        real error_mv;
        #(SETTLE_NS);
        error_mv = (pad - node[channel]) * 1e3;
        if (error_mv < 0.0)
            error_mv = -error_mv;
        if (error_mv > largest_read_mv)
            largest_read_mv = error_mv;
        check(PAD_FOLLOWS, closed === (8'b1 << channel) && error_mv <= READ_MV);
    endtask

    // Edges from a write to the end of its break-before-make, then one more
    task automatic select_after_write(input int channel, input realtime write_time);
        edges(3);
        check(BREAK_GAP, select_rise_time[channel] == write_time + 2.0 * PERIOD_NS);
    endtask

    // ------------------------------------------------------------ sequence
    int      walk [7] = '{0, 1, 3, 4, 6, 5, 7};
    realtime write_time, second_time, pd_time, wake_time, reset_time;

    initial begin
        // Reset exit with pd low and a write at the first edge
        edges(5);
        check(RESET_CLEAR, sel === 8'b0 && en === 1'b0 && ready === 1'b0 && tr_q === 4'b0);
        @(negedge clk);
        rst_n      = 1'b1;
        reset_time = $realtime;
        tr_we      = 1'b1;
        tr_d       = 4'b1010;
        @(posedge clk);
        write_time = $realtime;
        @(negedge clk);
        tr_we = 1'b0;
        edges(WAKE + 4);
        check(WAKE_ORDER, en_rise_time == reset_time + 1.5 * PERIOD_NS);
        check(WAKE_ORDER, ready_rise_time == en_rise_time + WAKE * PERIOD_NS);
        check(RESET_EXIT, select_rise_time[2] == ready_rise_time + PERIOD_NS);
        check(RESET_EXIT, close_time[2] > ready_rise_time);
        read_pad(2);

        // Every channel in turn
        foreach (walk[index]) begin
            write({1'b1, 3'(walk[index])}, write_time);
            select_after_write(walk[index], write_time);
            read_pad(walk[index]);
        end

        // Write of the selected channel, twice
        write(4'b1111, write_time);
        write(4'b1111, second_time);
        edges(4);
        check(HOLD_SELECT, sel === 8'b1000_0000 && open_time[7] < write_time);
        check(HOLD_SELECT, close_time[7] < write_time);

        // Connect bit low
        write(4'b0111, write_time);
        edges(4);
        check(CONNECT_LOW, sel === 8'b0);
        write(4'b0011, write_time);
        edges(4);
        check(CONNECT_LOW, sel === 8'b0 && closed === 8'b0);
        check(CONNECT_LOW, close_time[3] < write_time);

        // A second write inside break-before-make restarts it
        write(4'b1011, write_time);
        select_after_write(3, write_time);
        write(4'b1000, write_time);
        write(4'b1001, second_time);
        edges(4);
        check(RESTART_GAP, select_rise_time[1] == second_time + 2.0 * PERIOD_NS);
        check(RESTART_GAP, close_time[0] < write_time);
        read_pad(1);

        // Power-down, a write while down, wake
        power_down(pd_time);
        #(SAMPLE_NS);
        check(POWERDOWN, sel === 8'b0 && ready === 1'b0 && en === 1'b1);
        edges(1);
        #(SAMPLE_NS);
        check(POWERDOWN, en === 1'b0);
        edges(5);
        check(POWERDOWN, closed === 8'b0);
        write(4'b1100, write_time);
        edges(10);
        wake(wake_time);
        edges(WAKE + 4);
        check(WAKE_ORDER, en_rise_time == wake_time + PERIOD_NS);
        check(WAKE_ORDER, ready_rise_time == en_rise_time + WAKE * PERIOD_NS);
        check(WAKE_ORDER, select_rise_time[4] == ready_rise_time + PERIOD_NS);
        check(WAKE_ORDER, close_time[4] > ready_rise_time);
        read_pad(4);

        // pd at the edge after a write
        write(4'b1101, write_time);
        pd = 1'b1;
        edges(4);
        check(PD_IN_BREAK, sel === 8'b0 && closed === 8'b0 && en === 1'b0);
        wake(wake_time);
        edges(WAKE + 4);
        check(PD_IN_BREAK, select_rise_time[5] == ready_rise_time + PERIOD_NS);
        check(PD_IN_BREAK, close_time[5] > ready_rise_time);

        // pd at the edge where the new select would rise
        write(4'b1110, write_time);
        @(negedge clk);
        pd = 1'b1;
        edges(4);
        check(PD_IN_BREAK, sel === 8'b0 && closed === 8'b0 && en === 1'b0);
        check(PD_IN_BREAK, close_time[6] < write_time);
        wake(wake_time);
        edges(WAKE + 4);
        check(PD_IN_BREAK, select_rise_time[6] == ready_rise_time + PERIOD_NS);
        check(PD_IN_BREAK, close_time[6] > ready_rise_time);

        // One-cycle pd pulse
        @(negedge clk);
        pd = 1'b1;
        @(negedge clk);
        pd = 1'b0;
        edges(WAKE + 4);
        check(POWERDOWN, select_rise_time[6] == ready_rise_time + PERIOD_NS);

        // Write during wake
        power_down(pd_time);
        edges(4);
        wake(wake_time);
        edges(10);
        write(4'b1010, write_time);
        edges(WAKE);
        check(WRITE_IN_WAKE, write_time < ready_rise_time);
        check(WRITE_IN_WAKE, select_rise_time[2] == ready_rise_time + PERIOD_NS);
        check(WRITE_IN_WAKE, close_time[2] > ready_rise_time);
        read_pad(2);

        // Write at the edge that sets ready
        power_down(pd_time);
        edges(4);
        wake(wake_time);
        edges(WAKE);
        write(4'b1011, write_time);
        edges(4);
        check(WRITE_IN_WAKE, write_time == ready_rise_time);
        check(WRITE_IN_WAKE, select_rise_time[3] == write_time + 2.0 * PERIOD_NS);

        // Reset in the middle of a read
        edges(10);
        #(PERIOD_NS / 4.0);
        rst_n = 1'b0;
        reset_reference();
        #(SAMPLE_NS);
        check(RESET_CLEAR, sel === 8'b0 && en === 1'b0 && ready === 1'b0 && tr_q === 4'b0);
        edges(3);
        check(RESET_CLEAR, closed === 8'b0);

        // Reset exit with pd high
        pd = 1'b1;
        @(negedge clk);
        rst_n = 1'b1;
        write(4'b1100, write_time);
        edges(WAKE + 4);
        check(RESET_EXIT, en === 1'b0 && ready === 1'b0 && sel === 8'b0 && closed === 8'b0);

        // Summary
        for (int group = 0; group < GROUPS; group++) begin
            $display("check %-16s ran %6d times, failed %0d", group_name[group], runs[group],
                     misses[group]);
            if (runs[group] == 0) begin
                failures++;
                $display("failed: %s never ran at %0.3f ns", group_name[group], $realtime);
            end
        end
        $display("largest |pad - node| at a read %0.3f mV", largest_read_mv);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
