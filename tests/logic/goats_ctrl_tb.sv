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

    // Select indices: sel[7:0], then sel_ret, then selb[7:0]
    localparam int RET     = 8;
    localparam int B       = 9;
    localparam int SELECTS = 17;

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
    localparam int SELECT_B        = 21;
    localparam int PAIR_ENTRY      = 22;
    localparam int PAIR_EXIT       = 23;
    localparam int WRITE_IN_PAIR   = 24;
    localparam int PAIR_IN_BREAK   = 25;
    localparam int BACK_TO_BACK    = 26;
    localparam int PAIR_POWERDOWN  = 27;
    localparam int PAIR_RESET      = 28;
    localparam int PAD_B_FOLLOWS   = 29;
    localparam int PAIR_READ       = 30;
    localparam int GROUPS          = 31;

    string group_name [GROUPS] = '{
        "one_hot", "select_ready", "select_sequence", "break_gap", "write_opens",
        "bus_overlap", "close_ready", "readback", "enable_sequence", "ready_wake",
        "powerdown", "reset_clear", "pad_follows", "hold_select", "connect_low",
        "wake_order", "reset_exit", "pd_in_break", "write_in_wake", "restart_gap",
        "path_b_idle", "select_b_sequence", "pair_entry", "pair_exit", "write_in_pair",
        "pair_in_break", "back_to_back", "pair_powerdown", "pair_reset", "pad_b_follows",
        "pair_read"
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

    // Sense nodes 0.1 VDD from each other and from the taps, the currents'
    // tops 33 mV apart and ret 0.05 VDD from every other input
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
        ret     = 0.15 * VDD;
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

    // Icarus 13 miscounts a concatenation inside $countones and $onehot0 in
    // procedural code, so each bus is a named vector.
    logic [SELECTS-1:0] selects;
    logic [SELECTS-1:0] conducting;
    logic [8:0]         bus_a_selects;
    logic [8:0]         bus_a_switches;

    assign selects        = {selb, sel_ret, sel};
    assign conducting     = {closed_b, closed_ret, closed};
    assign bus_a_selects  = {sel_ret, sel};
    assign bus_a_switches = {closed_ret, closed};

    // ------------------------------------------------------------ event times
    realtime en_rise_time     = -1.0;
    realtime ready_rise_time  = -1.0;
    realtime change_time_a    = -1.0e9;
    realtime change_time_b    = -1.0e9;
    realtime select_rise_time [0:SELECTS-1];
    realtime select_fall_time [0:SELECTS-1];
    realtime close_time       [0:SELECTS-1];
    realtime open_time        [0:SELECTS-1];

    initial
        for (int index = 0; index < SELECTS; index++) begin
            select_rise_time[index] = -1.0;
            select_fall_time[index] = -1.0;
            close_time[index]       = -1.0;
            open_time[index]        = -1.0;
        end

    always @(posedge en)    en_rise_time    = $realtime;
    always @(posedge ready) ready_rise_time = $realtime;

    // ------------------------------------------------------------ cycle reference
    // The reference holds its own registers, wake count and edges since each
    // bus last changed. It steps on the inputs sampled at each rising edge,
    // before the controller's registers update, and the controller's outputs
    // are compared with its new state one nanosecond later.
    localparam int NONE = -1;

    logic [3:0] register_a;
    logic [3:0] register_b;
    logic       pd_before;
    logic       enable;
    logic       awake;
    int         enabled_edges;
    int         edges_since_a;
    int         edges_since_b;
    int         channel_a;
    int         channel_b;
    logic [7:0] expected_sel;
    logic       expected_ret;
    logic [7:0] expected_selb;

    task automatic reset_reference();
        register_a    = 4'b0;
        register_b    = 4'b0;
        pd_before     = 1'b1;
        enable        = 1'b0;
        awake         = 1'b0;
        enabled_edges = 0;
        edges_since_a = 2;
        edges_since_b = 2;
        channel_a     = NONE;
        channel_b     = NONE;
        expected_sel  = 8'b0;
        expected_ret  = 1'b0;
        expected_selb = 8'b0;
    endtask

    initial reset_reference();

    // Channel that a register connects, or NONE
    function automatic int connected(input logic [3:0] value);
        return value[3] ? int'(value[2:0]) : NONE;
    endfunction

    // Bus A carries ret (index RET) while register B connects a current.
    function automatic int bus_a_channel(input logic [3:0] value_a, input logic [3:0] value_b);
        int current;
        current = connected(value_b);
        if (current >= 0 && current <= 3)
            return RET;
        return connected(value_a);
    endfunction

    task automatic step_reference(input logic pd_in, input logic we_in, input logic a_in,
                                  input logic [3:0] d_in, output logic changed_a,
                                  output logic changed_b);
        int   new_a, new_b;
        logic was_ready, was_enabled, allowed;

        was_ready   = awake;
        was_enabled = enable;
        if (we_in && !a_in)
            register_a = d_in;
        if (we_in && a_in)
            register_b = d_in;

        new_a     = bus_a_channel(register_a, register_b);
        new_b     = connected(register_b);
        changed_a = we_in && new_a != channel_a;
        changed_b = we_in && new_b != channel_b;
        channel_a = new_a;
        channel_b = new_b;
        edges_since_a = changed_a ? 0 : (edges_since_a < 2 ? edges_since_a + 1 : 2);
        edges_since_b = changed_b ? 0 : (edges_since_b < 2 ? edges_since_b + 1 : 2);

        if (pd_in || !was_enabled)
            enabled_edges = 0;
        else if (enabled_edges < WAKE)
            enabled_edges++;
        awake     = enabled_edges >= WAKE;
        enable    = !pd_before;
        pd_before = pd_in;

        allowed       = was_ready && !pd_in;
        expected_sel  = 8'b0;
        expected_ret  = 1'b0;
        expected_selb = 8'b0;
        if (allowed && edges_since_a >= 2 && channel_a == RET)
            expected_ret = 1'b1;
        else if (allowed && edges_since_a >= 2 && channel_a != NONE)
            expected_sel[channel_a] = 1'b1;
        if (allowed && edges_since_b >= 2 && channel_b != NONE)
            expected_selb[channel_b] = 1'b1;
    endtask

    always @(posedge clk) begin
        logic               was_ready, was_en, was_pd, was_we, was_a;
        logic [3:0]         was_d;
        logic [SELECTS-1:0] was_selects;
        logic               changed_a, changed_b;

        if (rst_n !== 1'b1)
            reset_reference();
        else begin
            was_ready   = ready;
            was_en      = en;
            was_pd      = pd;
            was_we      = tr_we;
            was_a       = tr_a;
            was_d       = tr_d;
            was_selects = selects;

            step_reference(was_pd, was_we, was_a, was_d, changed_a, changed_b);
            if (changed_a)
                change_time_a = $realtime;
            if (changed_b)
                change_time_b = $realtime;

            #(SAMPLE_NS);
            if (rst_n === 1'b1) begin
                check(ONE_HOT,         $onehot0(bus_a_selects) && $onehot0(selb)
                                       && !$isunknown(selects));
                check(SELECT_SEQUENCE, sel === expected_sel && sel_ret === expected_ret);
                check(SELECT_B,        selb === expected_selb);
                check(READBACK,        tr_q === register_a && trb_q === register_b);
                check(ENABLE_SEQUENCE, en === enable);
                check(READY_WAKE,      ready === awake);
                if (!register_b[3])
                    check(PATH_B_IDLE, selb === 8'b0 && sel_ret === 1'b0);
                if (selects !== '0)
                    check(SELECT_READY, was_ready === 1'b1 && was_en === 1'b1 && en === 1'b1);
                if (changed_a)
                    check(WRITE_OPENS, sel === 8'b0 && sel_ret === 1'b0);
                if (changed_b)
                    check(WRITE_OPENS, selb === 8'b0);
                if (was_pd)
                    check(POWERDOWN, selects === '0 && ready === 1'b0);
                for (int index = 0; index < SELECTS; index++) begin
                    if (selects[index] === 1'b1 && was_selects[index] !== 1'b1) begin
                        select_rise_time[index] = $realtime - SAMPLE_NS;
                        check(BREAK_GAP, $realtime - SAMPLE_NS
                                         - (index < B ? change_time_a : change_time_b)
                                         >= 2.0 * PERIOD_NS);
                    end
                    if (selects[index] !== 1'b1 && was_selects[index] === 1'b1)
                        select_fall_time[index] = $realtime - SAMPLE_NS;
                end
            end
        end
    end

    // ------------------------------------------------------------ buses
    // The selects of one bus are never high together, nor its switches
    // closed together, at any sample.
    initial begin
        #(SAMPLE_NS / 4.0);
        forever begin
            if (rst_n === 1'b1)
                check(ONE_HOT, $onehot0(bus_a_selects) && $onehot0(selb)
                               && !$isunknown(selects));
            check(BUS_OVERLAP, $countones(bus_a_switches) <= 1 && $countones(closed_b) <= 1
                               && !$isunknown(conducting));
            #(SAMPLE_NS);
        end
    end

    for (genvar index = 0; index < SELECTS; index++) begin : switch_watch
        always @(posedge conducting[index]) begin
            close_time[index] = $realtime;
            check(CLOSE_READY, ready === 1'b1 && en === 1'b1 && selects[index] === 1'b1);
        end
        always @(negedge conducting[index])
            open_time[index] = $realtime;
    end

    // ------------------------------------------------------------ stimulus
    // Inputs change at the falling edge, half a cycle from the sampling edge.
    task automatic edges(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic write_to(input logic register, input logic [3:0] data,
                            output realtime edge_time);
        @(negedge clk);
        tr_we = 1'b1;
        tr_a  = register;
        tr_d  = data;
        @(posedge clk);
        edge_time = $realtime;
        @(negedge clk);
        tr_we = 1'b0;
        tr_a  = 1'b0;
    endtask

    task automatic write(input logic [3:0] data, output realtime edge_time);
        write_to(1'b0, data, edge_time);
    endtask

    task automatic write_b(input logic [3:0] data, output realtime edge_time);
        write_to(1'b1, data, edge_time);
    endtask

    // Writes on consecutive edges, each word {tr_a, tr_d}, leftmost first
    task automatic write_run(input logic [3:0][4:0] words, input int count,
                             output realtime first_time);
        @(negedge clk);
        for (int index = count - 1; index >= 0; index--) begin
            tr_we        = 1'b1;
            {tr_a, tr_d} = words[index];
            @(posedge clk);
            if (index == count - 1)
                first_time = $realtime;
            @(negedge clk);
        end
        tr_we = 1'b0;
        tr_a  = 1'b0;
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

    real largest_read_mv   = 0.0;
    real largest_read_b_mv = 0.0;
    real largest_pair_mv   = 0.0;

    function automatic real error_mv(input real measured, input real expected);
        real difference;
        difference = (measured - expected) * 1e3;
        return difference < 0.0 ? -difference : difference;
    endfunction

    // Source of each channel: sense nodes and taps on bus A with ret in
    // place of a channel in pair mode, and t0 to t3, ret and the taps on
    // bus B
    function automatic real source_a(input int channel);
        return channel == RET ? ret : node[channel];
    endfunction

    function automatic real source_b(input int channel);
        if (channel < 4)
            return t[channel];
        return channel == 4 ? ret : node[channel];
    endfunction

    // Both pads 2 us after their selects; pad B is skipped with NONE.
    task automatic read_pads(input int channel_a, input int channel_b);
        real error_a, error_b, error_pair;
        #(SETTLE_NS);
        error_a = error_mv(pad, source_a(channel_a));
        if (error_a > largest_read_mv)
            largest_read_mv = error_a;
        check(PAD_FOLLOWS, bus_a_switches === (9'b1 << channel_a) && error_a <= READ_MV);
        if (channel_b != NONE) begin
            error_b = error_mv(pad_b, source_b(channel_b));
            if (error_b > largest_read_b_mv)
                largest_read_b_mv = error_b;
            check(PAD_B_FOLLOWS, closed_b === (8'b1 << channel_b) && error_b <= READ_MV);
        end
        if (channel_a == RET && channel_b != NONE && channel_b < 4) begin
            error_pair = error_mv(pad_b - pad, t[channel_b] - ret);
            if (error_pair > largest_pair_mv)
                largest_pair_mv = error_pair;
            check(PAIR_READ, error_pair <= READ_MV);
        end
    endtask

    task automatic read_pad(input int channel);
        read_pads(channel, NONE);
    endtask

    // Edges from a write to the end of its break-before-make, then one more
    task automatic select_after_write(input int channel, input realtime write_time);
        edges(3);
        check(BREAK_GAP, select_rise_time[channel] == write_time + 2.0 * PERIOD_NS);
    endtask

    // Every output at its reset value, with no unknown bit
    function automatic bit all_clear();
        return tr_q === 4'b0 && trb_q === 4'b0 && selects === '0 && en === 1'b0
               && ready === 1'b0;
    endfunction

    // ------------------------------------------------------------ sequence
    int      walk [7] = '{0, 1, 3, 4, 6, 5, 7};
    realtime write_time, second_time, pd_time, wake_time, reset_time;

    initial begin
        // Reset exit with pd low and a write at the first edge
        edges(5);
        check(RESET_CLEAR, all_clear());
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
        #(SAMPLE_NS);
        check(RESET_CLEAR, all_clear());
        edges(3);
        check(RESET_CLEAR, closed === 8'b0);

        // Reset exit with pd high
        pd = 1'b1;
        @(negedge clk);
        rst_n = 1'b1;
        write(4'b1100, write_time);
        edges(WAKE + 4);
        check(RESET_EXIT, en === 1'b0 && ready === 1'b0 && sel === 8'b0 && closed === 8'b0);

        // ---------------------------------------------------- pair mode
        // Channel 4 on bus A, register B idle
        wake(wake_time);
        edges(WAKE + 4);
        read_pad(4);

        // Entry: channel 4 opens at the write's edge, ret and t0 close two
        // cycles later.
        write_b(4'b1000, write_time);
        edges(3);
        check(PAIR_ENTRY, select_fall_time[4] == write_time);
        check(PAIR_ENTRY, select_rise_time[RET] == write_time + 2.0 * PERIOD_NS);
        check(PAIR_ENTRY, select_rise_time[B + 0] == write_time + 2.0 * PERIOD_NS);
        check(PAIR_ENTRY, sel === 8'b0 && sel_ret === 1'b1 && selb === 8'b0000_0001);
        check(PAIR_ENTRY, closed === 8'b0 && open_time[4] > write_time);
        read_pads(RET, 0);

        // From one current to the next, ret stays on bus A
        write_b(4'b1001, write_time);
        edges(3);
        check(WRITE_IN_PAIR, select_fall_time[B + 0] == write_time);
        check(WRITE_IN_PAIR, select_rise_time[B + 1] == write_time + 2.0 * PERIOD_NS);
        check(WRITE_IN_PAIR, select_rise_time[RET] < write_time && sel_ret === 1'b1);
        read_pads(RET, 1);

        // Register A written under pair mode: ret holds, and bus A returns to
        // the new channel on release.
        write(4'b1110, write_time);
        edges(4);
        check(WRITE_IN_PAIR, tr_q === 4'b1110 && sel === 8'b0 && sel_ret === 1'b1);
        check(WRITE_IN_PAIR, select_fall_time[RET] < write_time && selb === 8'b0000_0010);
        read_pads(RET, 1);
        write_b(4'b1100, write_time);
        edges(3);
        check(PAIR_EXIT, select_fall_time[RET] == write_time);
        check(PAIR_EXIT, select_fall_time[B + 1] == write_time);
        check(PAIR_EXIT, select_rise_time[6] == write_time + 2.0 * PERIOD_NS);
        check(PAIR_EXIT, select_rise_time[B + 4] == write_time + 2.0 * PERIOD_NS);
        check(PAIR_EXIT, sel === 8'b0100_0000 && sel_ret === 1'b0 && selb === 8'b0001_0000);
        read_pads(6, 4);

        // Register B written one edge into register A's break: pair entry
        // restarts bus A's count, and channel 5 never rises.
        write_run({5'b0_1101, 5'b1_1010}, 2, write_time);
        edges(4);
        check(PAIR_IN_BREAK, select_fall_time[6] == write_time);
        check(PAIR_IN_BREAK, select_rise_time[5] < write_time);
        check(PAIR_IN_BREAK, select_rise_time[RET] == write_time + 3.0 * PERIOD_NS);
        check(PAIR_IN_BREAK, select_fall_time[B + 4] == write_time + PERIOD_NS);
        check(PAIR_IN_BREAK, select_rise_time[B + 2] == write_time + 3.0 * PERIOD_NS);
        read_pads(RET, 2);

        // Pair exit two edges into register B's break, where t3 would rise:
        // t3 never rises and channel 5 follows bus A's own count.
        write_b(4'b1011, write_time);
        write_b(4'b1110, second_time);
        edges(4);
        check(PAIR_IN_BREAK, second_time == write_time + 2.0 * PERIOD_NS);
        check(PAIR_IN_BREAK, select_rise_time[B + 3] < write_time);
        check(PAIR_IN_BREAK, select_fall_time[RET] == second_time);
        check(PAIR_IN_BREAK, select_rise_time[5] == second_time + 2.0 * PERIOD_NS);
        check(PAIR_IN_BREAK, select_rise_time[B + 6] == second_time + 2.0 * PERIOD_NS);
        read_pads(5, 6);

        // Register A written one edge into register B's break
        write_run({5'b1_1111, 5'b0_1000}, 2, write_time);
        edges(4);
        check(PAIR_IN_BREAK, select_fall_time[B + 6] == write_time);
        check(PAIR_IN_BREAK, select_rise_time[B + 7] == write_time + 2.0 * PERIOD_NS);
        check(PAIR_IN_BREAK, select_fall_time[5] == write_time + PERIOD_NS);
        check(PAIR_IN_BREAK, select_rise_time[0] == write_time + 3.0 * PERIOD_NS);
        read_pads(0, 7);

        // Register A written one edge after pair entry, inside register B's
        // break: bus A stays on ret and keeps the entry's count.
        write_run({5'b1_1011, 5'b0_1001}, 2, write_time);
        edges(4);
        check(PAIR_IN_BREAK, select_fall_time[0] == write_time);
        check(PAIR_IN_BREAK, select_rise_time[RET] == write_time + 2.0 * PERIOD_NS);
        check(PAIR_IN_BREAK, select_rise_time[B + 3] == write_time + 2.0 * PERIOD_NS);
        check(PAIR_IN_BREAK, select_rise_time[1] < write_time && tr_q === 4'b1001);
        read_pads(RET, 3);

        // Exit one edge after entry: ret never rises, and channel 1 waits
        // two cycles from the exit.
        write_b(4'b0000, write_time);
        edges(4);
        write_run({5'b1_1000, 5'b1_1101}, 2, write_time);
        edges(4);
        check(PAIR_EXIT, select_rise_time[RET] < write_time);
        check(PAIR_EXIT, select_fall_time[1] == write_time);
        check(PAIR_EXIT, select_rise_time[1] == write_time + 3.0 * PERIOD_NS);
        check(PAIR_EXIT, select_rise_time[B + 0] < write_time);
        check(PAIR_EXIT, select_rise_time[B + 5] == write_time + 3.0 * PERIOD_NS);
        read_pads(1, 5);

        // Back-to-back writes of register A: only the last channel rises,
        // two cycles after it.
        write_run({5'b0_1010, 5'b0_1011, 5'b0_1100}, 3, write_time);
        edges(4);
        check(BACK_TO_BACK, select_fall_time[1] == write_time);
        check(BACK_TO_BACK, select_rise_time[2] < write_time && select_rise_time[3] < write_time);
        check(BACK_TO_BACK, select_rise_time[4] == write_time + 4.0 * PERIOD_NS);
        check(BACK_TO_BACK, tr_q === 4'b1100 && sel === 8'b0001_0000);
        read_pads(4, 5);

        // Back-to-back writes of register B, ending in pair mode
        write_run({5'b1_1110, 5'b1_1001, 5'b1_1010}, 3, write_time);
        edges(4);
        check(BACK_TO_BACK, select_fall_time[B + 5] == write_time);
        check(BACK_TO_BACK, select_rise_time[B + 6] < write_time);
        check(BACK_TO_BACK, select_rise_time[B + 1] < write_time);
        check(BACK_TO_BACK, select_fall_time[4] == write_time + PERIOD_NS);
        check(BACK_TO_BACK, select_rise_time[RET] == write_time + 3.0 * PERIOD_NS);
        check(BACK_TO_BACK, select_rise_time[B + 2] == write_time + 4.0 * PERIOD_NS);
        read_pads(RET, 2);

        // Alternating registers on four consecutive edges, ending out of
        // pair mode on channel 7 and tap90 on bus B
        write_run({5'b0_1101, 5'b1_1000, 5'b0_1111, 5'b1_1111}, 4, write_time);
        edges(4);
        check(BACK_TO_BACK, select_fall_time[RET] == write_time + 3.0 * PERIOD_NS);
        check(BACK_TO_BACK, select_rise_time[7] == write_time + 5.0 * PERIOD_NS);
        check(BACK_TO_BACK, select_rise_time[5] < write_time);
        check(BACK_TO_BACK, select_rise_time[B + 7] == write_time + 5.0 * PERIOD_NS);
        check(BACK_TO_BACK, select_rise_time[B + 0] < write_time);
        check(BACK_TO_BACK, tr_q === 4'b1111 && trb_q === 4'b1111);
        read_pads(7, 7);

        // Power-down and wake with pair mode held
        write_b(4'b1011, write_time);
        edges(4);
        check(PAIR_POWERDOWN, sel_ret === 1'b1 && selb === 8'b0000_1000 && sel === 8'b0);
        power_down(pd_time);
        #(SAMPLE_NS);
        check(PAIR_POWERDOWN, selects === '0 && ready === 1'b0 && en === 1'b1);
        edges(1);
        #(SAMPLE_NS);
        check(PAIR_POWERDOWN, en === 1'b0 && tr_q === 4'b1111 && trb_q === 4'b1011);
        edges(5);
        check(PAIR_POWERDOWN, conducting === '0);
        wake(wake_time);
        edges(WAKE + 4);
        check(PAIR_POWERDOWN, en_rise_time == wake_time + PERIOD_NS);
        check(PAIR_POWERDOWN, ready_rise_time == en_rise_time + WAKE * PERIOD_NS);
        check(PAIR_POWERDOWN, select_rise_time[RET] == ready_rise_time + PERIOD_NS);
        check(PAIR_POWERDOWN, select_rise_time[B + 3] == ready_rise_time + PERIOD_NS);
        check(PAIR_POWERDOWN, select_rise_time[7] < pd_time && sel === 8'b0);
        read_pads(RET, 3);

        // Writes of either register during wake, then at the edge that sets
        // ready
        power_down(pd_time);
        edges(4);
        wake(wake_time);
        edges(10);
        write_b(4'b1001, write_time);
        write(4'b1011, second_time);
        edges(WAKE);
        check(WRITE_IN_WAKE, second_time < ready_rise_time);
        check(WRITE_IN_WAKE, select_rise_time[RET] == ready_rise_time + PERIOD_NS);
        check(WRITE_IN_WAKE, select_rise_time[B + 1] == ready_rise_time + PERIOD_NS);
        check(WRITE_IN_WAKE, select_rise_time[3] < pd_time && sel === 8'b0);
        read_pads(RET, 1);
        power_down(pd_time);
        edges(4);
        wake(wake_time);
        edges(WAKE);
        write_b(4'b1110, write_time);
        edges(4);
        check(WRITE_IN_WAKE, write_time == ready_rise_time);
        check(WRITE_IN_WAKE, select_rise_time[3] == write_time + 2.0 * PERIOD_NS);
        check(WRITE_IN_WAKE, select_rise_time[B + 6] == write_time + 2.0 * PERIOD_NS);
        check(WRITE_IN_WAKE, select_rise_time[RET] < pd_time);
        read_pads(3, 6);

        // Reset from pair mode, taken between edges
        write_b(4'b1010, write_time);
        edges(4);
        check(PAIR_RESET, sel_ret === 1'b1 && selb === 8'b0000_0100);
        read_pads(RET, 2);
        #(PERIOD_NS / 4.0);
        rst_n = 1'b0;
        #(SAMPLE_NS);
        check(PAIR_RESET, all_clear());
        edges(3);
        check(PAIR_RESET, conducting === '0 && all_clear());

        // Reset exit with pd low: en, then ready, and no select without a
        // write
        @(negedge clk);
        rst_n      = 1'b1;
        reset_time = $realtime;
        edges(WAKE + 4);
        check(PAIR_RESET, en_rise_time == reset_time + 1.5 * PERIOD_NS);
        check(PAIR_RESET, ready === 1'b1 && selects === '0 && conducting === '0);

        // Summary
        for (int group = 0; group < GROUPS; group++) begin
            $display("check %-17s ran %6d times, failed %0d", group_name[group], runs[group],
                     misses[group]);
            if (runs[group] == 0) begin
                failures++;
                $display("failed: %s never ran at %0.3f ns", group_name[group], $realtime);
            end
        end
        $display("largest |pad - source| at a read %0.3f mV", largest_read_mv);
        $display("largest |pad_b - source| at a read %0.3f mV", largest_read_b_mv);
        $display("largest |(pad_b - pad) - (t - ret)| at a pair read %0.3f mV",
                 largest_pair_mv);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
