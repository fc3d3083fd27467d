// ============================================================================
// goats_model.sv: real-number model of GOATS muxes, buffers and pads
// ============================================================================

`timescale 1ns / 1ps

module goats_model (
    input  real        vdd,          // analog supply (V)
    input  real        node0, node1, node2, node3, node4, node5, node6, node7,
    input  real        t0, t1, t2, t3,  // receiver sense resistor tops (V)
    input  real        ret,          // receiver sense return (V)
    input  logic [7:0] sel,          // bus A selects from goats_ctrl (logic domain)
    input  logic [7:0] selb,         // bus B selects
    input  logic       sel_ret,      // ret onto bus A
    input  logic       en,           // buffer enable from goats_ctrl
    output real        bus,          // mux bus A (V)
    output real        pad,          // pad A into 10 pF parallel 1 kOhm (V)
    output real        bus_b,        // mux bus B (V)
    output real        pad_b,        // pad B (V)
    output logic [7:0] closed,       // bus A switches conducting, after the select-path delay
    output logic [7:0] closed_b,     // bus B switches conducting
    output logic       closed_ret    // ret switch on bus A conducting
);

    localparam real STEP_NS  = 1.0;
    localparam int  SUBSTEPS = 20;
    localparam real PI       = 3.14159265358979;

    // Path A is channels 0 to 7 and TG 8, path B channels 0 to 7 of mux B.
    localparam int  PATH_A   = 0;
    localparam int  PATH_B   = 1;
    localparam int  RETURN   = 8;   // TG 8, path A only

    // ------------------------------------------------------------ parameters
    // Each path has its own select path, bus, buffer and pad, and path B's
    // parameter names carry the prefix b_.
    // select path, level shifter output at mid-rail
    real t_on_ns [0:1], t_off_ns [0:1];
    // bus
    real c_bus_pf [0:1];
    // DC transfer under 1 kOhm
    real offset_mv [0:1], gain [0:1], swing_low_v [0:1], headroom_high_v [0:1];
    // loop at 10%, 50% and 90% of VDD under 10 pF
    real ugf_10_mhz [0:1], ugf_50_mhz [0:1], ugf_90_mhz [0:1];
    real pm_10_deg [0:1], pm_50_deg [0:1], pm_90_deg [0:1];
    // slew, both pairs and one pair alone
    real sr_rise_vus [0:1], sr_rise_single_vus [0:1], split_rise_v [0:1];
    real sr_fall_vus [0:1], sr_fall_single_vus [0:1], split_fall_v [0:1];
    // summing-stage and class-AB tail, after a rise and after a fall
    real tail_fraction [0:1], tail_fall_fraction [0:1], tail_ns [0:1];
    // pad load, for the output while disabled
    real r_load_ohm [0:1], c_load_pf [0:1];

    // Shared by both paths: one TG cell, one ladder, one goats_isense.
    real r_sense_ohm, r_tap10_ohm, r_tap50_ohm, r_tap90_ohm;
    real r_tg_10_ohm, r_tg_50_ohm, r_tg_90_ohm;
    real r_top_ohm, r_return_ohm;    // t_k and ret, sense resistor and lift
    real t_on_ret_ns, t_off_ret_ns;  // TG 8 select path

    string names [$];
    string given [$];

    task automatic apply_shared(input string name, input real number, output bit known);
        known = 1'b1;
        if (name == "r_sense_ohm")                   r_sense_ohm  = number;
        else if (name == "r_tap10_ohm")              r_tap10_ohm  = number;
        else if (name == "r_tap50_ohm")              r_tap50_ohm  = number;
        else if (name == "r_tap90_ohm")              r_tap90_ohm  = number;
        else if (name == "r_tg_10_ohm")              r_tg_10_ohm  = number;
        else if (name == "r_tg_50_ohm")              r_tg_50_ohm  = number;
        else if (name == "r_tg_90_ohm")              r_tg_90_ohm  = number;
        else if (name == "r_top_ohm")                r_top_ohm    = number;
        else if (name == "r_return_ohm")             r_return_ohm = number;
        else if (name == "t_on_ret_ns")              t_on_ret_ns  = number;
        else if (name == "t_off_ret_ns")             t_off_ret_ns = number;
        else                                         known        = 1'b0;
    endtask

    task automatic apply_path(input string name, input int path, input real number,
                              output bit known);
        known = 1'b1;
        if (name == "t_on_ns")                       t_on_ns[path]            = number;
        else if (name == "t_off_ns")                 t_off_ns[path]           = number;
        else if (name == "c_bus_pf")                 c_bus_pf[path]           = number;
        else if (name == "offset_mv")                offset_mv[path]          = number;
        else if (name == "gain")                     gain[path]               = number;
        else if (name == "swing_low_v")              swing_low_v[path]        = number;
        else if (name == "headroom_high_v")          headroom_high_v[path]    = number;
        else if (name == "ugf_10_mhz")               ugf_10_mhz[path]         = number;
        else if (name == "ugf_50_mhz")               ugf_50_mhz[path]         = number;
        else if (name == "ugf_90_mhz")               ugf_90_mhz[path]         = number;
        else if (name == "pm_10_deg")                pm_10_deg[path]          = number;
        else if (name == "pm_50_deg")                pm_50_deg[path]          = number;
        else if (name == "pm_90_deg")                pm_90_deg[path]          = number;
        else if (name == "sr_rise_vus")              sr_rise_vus[path]        = number;
        else if (name == "sr_rise_single_vus")       sr_rise_single_vus[path] = number;
        else if (name == "split_rise_v")             split_rise_v[path]       = number;
        else if (name == "sr_fall_vus")              sr_fall_vus[path]        = number;
        else if (name == "sr_fall_single_vus")       sr_fall_single_vus[path] = number;
        else if (name == "split_fall_v")             split_fall_v[path]       = number;
        else if (name == "tail_fraction")            tail_fraction[path]      = number;
        else if (name == "tail_fall_fraction")       tail_fall_fraction[path] = number;
        else if (name == "tail_ns")                  tail_ns[path]            = number;
        else if (name == "r_load_ohm")               r_load_ohm[path]         = number;
        else if (name == "c_load_pf")                c_load_pf[path]          = number;
        else                                         known                    = 1'b0;
    endtask

    task automatic apply(input string name, input real number, output bit known);
        apply_shared(name, number, known);
        if (known)
            return;
        if (name.len() > 2 && name.substr(0, 1) == "b_")
            apply_path(name.substr(2, name.len() - 1), PATH_B, number, known);
        else
            apply_path(name, PATH_A, number, known);
    endtask

    task automatic define(input string name, input real number);
        bit known;
        apply(name, number, known);
        if (!known)
            $fatal(1, "goats_model: default %s has no parameter", name);
        names.push_back(name);
    endtask

    // Built-in defaults
    // Typical corner (tt, 3.3 V, 27 C) with the extracted steered-tail core,
    // from the model bench of signoff run signoff/goats.toml --release, 2026-12-26
    task automatic load_defaults();
        define("r_sense_ohm",           1000.0);
        define("r_tap10_ohm",           9012.25);
        define("r_tap50_ohm",           24980.3);
        define("r_tap90_ohm",           9017.03);
        define("r_tg_10_ohm",           529.446);
        define("r_tg_50_ohm",           1262.96);
        define("r_tg_90_ohm",           12922.1);
        define("r_top_ohm",             10388.9);
        define("r_return_ohm",          403.528);
        define("t_on_ret_ns",           0.810412);
        define("t_off_ret_ns",          4.08603);

        define("t_on_ns",               0.827286);
        define("t_off_ns",              4.08495);
        define("c_bus_pf",              0.489768);
        define("offset_mv",             -0.0105245);
        define("gain",                  0.999999664);
        define("swing_low_v",           0.000365523);
        define("headroom_high_v",       0.075728);
        define("ugf_10_mhz",            14.9559);
        define("ugf_50_mhz",            18.6415);
        define("ugf_90_mhz",            15.6406);
        define("pm_10_deg",             81.9259);
        define("pm_50_deg",             84.3176);
        define("pm_90_deg",             80.4263);
        define("sr_rise_vus",           14.515);
        define("sr_rise_single_vus",    14.6404);
        define("split_rise_v",          1.50107);
        define("sr_fall_vus",           12.0978);
        define("sr_fall_single_vus",    11.2494);
        define("split_fall_v",          1.78673);
        define("tail_fraction",         0.0);
        define("tail_fall_fraction",    0.00234138);
        define("tail_ns",               91.3586);
        define("r_load_ohm",            1000.0);
        define("c_load_pf",             10.34);

        define("b_t_on_ns",             0.806109);
        define("b_t_off_ns",            3.96854);
        define("b_c_bus_pf",            0.481966);
        define("b_offset_mv",           -0.0105245);
        define("b_gain",                0.999999664);
        define("b_swing_low_v",         0.000365523);
        define("b_headroom_high_v",     0.075728);
        define("b_ugf_10_mhz",          14.9559);
        define("b_ugf_50_mhz",          18.6415);
        define("b_ugf_90_mhz",          15.6406);
        define("b_pm_10_deg",           81.9259);
        define("b_pm_50_deg",           84.3176);
        define("b_pm_90_deg",           80.4263);
        define("b_sr_rise_vus",         14.515);
        define("b_sr_rise_single_vus",  14.6404);
        define("b_split_rise_v",        1.50107);
        define("b_sr_fall_vus",         12.0978);
        define("b_sr_fall_single_vus",  11.2494);
        define("b_split_fall_v",        1.78673);
        define("b_tail_fraction",       0.0);
        define("b_tail_fall_fraction",  0.00234138);
        define("b_tail_ns",             91.3586);
        define("b_r_load_ohm",          1000.0);
        define("b_c_load_pf",           10.34);
    endtask

    // Parameter file
    // Every name must appear exactly once, so a file from an older bench
    // stops the run instead of leaving a default in place.
    task automatic read_parameters();
        string path, line, name;
        real   number;
        int    file, count, number_read, index;
        bit    known, found;

        load_defaults();
        if (!$value$plusargs("parameters=%s", path))
            return;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "goats_model: cannot open parameter file %s", path);
        while (!$feof(file)) begin
            line = "";
            count = $fgets(line, file);
            if (count == 0)
                continue;
            name = "";
            number_read = $sscanf(line, "%s = %f", name, number);
            if (number_read <= 0 || name.len() == 0 || name.substr(0, 0) == "#")
                continue;
            if (number_read != 2)
                $fatal(1, "goats_model: %s: unreadable line: %s", path, line);
            apply(name, number, known);
            if (!known)
                $fatal(1, "goats_model: %s: unknown parameter %s", path, name);
            for (index = 0; index < given.size(); index++)
                if (given[index] == name)
                    $fatal(1, "goats_model: %s: %s given twice", path, name);
            given.push_back(name);
        end
        $fclose(file);
        foreach (names[index]) begin
            found = 1'b0;
            foreach (given[count])
                if (given[count] == names[index])
                    found = 1'b1;
            if (!found)
                $fatal(1, "goats_model: %s: parameter %s missing", path, names[index]);
        end
    endtask

    // ------------------------------------------------------------ channels
    // Selects and switches in one vector: bus A's eight, bus B's eight, TG 8.
    wire  [16:0] selects = {sel_ret, selb, sel};
    logic [16:0] switched;

    assign closed     = switched[7:0];
    assign closed_b   = switched[15:8];
    assign closed_ret = switched[16];

    // Mux B reads t0 to t3 and ret where mux A reads sense0 to sense4, and
    // both read the same taps.
    function automatic real source_volts(input int path, input int channel);
        if (channel == RETURN || (path == PATH_B && channel == 4))
            return ret;
        if (path == PATH_B)
            case (channel)
                0: return t0;
                1: return t1;
                2: return t2;
                3: return t3;
                default: ;
            endcase
        case (channel)
            0:       return node0;
            1:       return node1;
            2:       return node2;
            3:       return node3;
            4:       return node4;
            5:       return node5;
            6:       return node6;
            default: return node7;
        endcase
    endfunction

    function automatic real source_ohm(input int path, input int channel);
        if (channel == RETURN || (path == PATH_B && channel == 4))
            return r_return_ohm;
        case (channel)
            5:       return r_tap10_ohm;
            6:       return r_tap50_ohm;
            7:       return r_tap90_ohm;
            default: return path == PATH_B ? r_top_ohm : r_sense_ohm;
        endcase
    endfunction

    // ------------------------------------------------------------ equations
    function automatic real clamp(input real value, input real low, input real high);
        return value < low ? low : (value > high ? high : value);
    endfunction

    // Loop and TG figures are taken at 10%, 50% and 90% of VDD and joined by
    // straight lines, held flat beyond the ends. The weights of the three
    // figures at a level are found once a substep and shared by all four.
    task automatic level_weights(input real level, output real at_10, output real at_50,
                                 output real at_90);
        real fraction;
        fraction = clamp(level, 0.1, 0.9);
        at_10 = fraction < 0.5 ? (0.5 - fraction) / 0.4 : 0.0;
        at_90 = fraction < 0.5 ? 0.0 : (fraction - 0.5) / 0.4;
        at_50 = 1.0 - at_10 - at_90;
    endtask

    bit  loaded = 1'b0;      // parameters in place
    real bus_now   [0:1];    // bus of each path
    real pad_now   [0:1];    // pad of each path
    real drive     [0:1];    // amplifier state ahead of the non-dominant pole
    real slow      [0:1];    // input seen through the slow tail pole

    task automatic advance(input int path, input real h_ns);
        real conductance, current, channel_ohm, branch_ohm, target;
        real omega_u, omega_t, pole_2, rate, swing_high, h, w10, w50, w90, lag;
        int  channel;
        logic [RETURN:0] on;

        h  = h_ns * 1e-9;
        on = path == PATH_A ? {switched[16], switched[7:0]} : {1'b0, switched[15:8]};
        level_weights(vdd > 0.0 ? bus_now[path] / vdd : 0.0, w10, w50, w90);

        // Bus: closed channels charge the bus through source and TG
        conductance = 0.0;
        current     = 0.0;
        channel_ohm = w10 * r_tg_10_ohm + w50 * r_tg_50_ohm + w90 * r_tg_90_ohm;
        for (channel = 0; channel <= RETURN; channel++)
            if (on[channel] === 1'b1) begin
                branch_ohm   = source_ohm(path, channel) + channel_ohm;
                conductance += 1.0 / branch_ohm;
                current     += source_volts(path, channel) / branch_ohm;
            end
        if (conductance > 0.0)
            bus_now[path] += (current / conductance - bus_now[path])
                           * (1.0 - $exp(-h * conductance / (c_bus_pf[path] * 1e-12)));

        // Disabled: clamps off, the load discharges the pad
        if (en !== 1'b1) begin
            pad_now[path] *= $exp(-h / (r_load_ohm[path] * c_load_pf[path] * 1e-12));
            drive[path]    = pad_now[path];
            slow[path]     = bus_now[path];
            return;
        end

        // DC transfer with the slow tail on the input
        slow[path] += (bus_now[path] - slow[path]) * (1.0 - $exp(-h_ns / tail_ns[path]));
        lag    = bus_now[path] - slow[path];
        target = 0.5 * vdd + offset_mv[path] * 1e-3 + gain[path] * (bus_now[path] - 0.5 * vdd)
               - (lag > 0.0 ? tail_fraction[path] : tail_fall_fraction[path]) * lag;

        // Two-pole loop from unity-gain frequency and phase margin
        omega_u = 2.0 * PI * 1e6
                * (w10 * ugf_10_mhz[path] + w50 * ugf_50_mhz[path] + w90 * ugf_90_mhz[path]);
        pole_2  = omega_u * $tan(PI / 180.0
                * (w10 * pm_10_deg[path] + w50 * pm_50_deg[path] + w90 * pm_90_deg[path]));
        omega_t = omega_u * $sqrt(1.0 + (omega_u / pole_2) ** 2);

        // Slew: one input pair alone beyond each split level
        rate = omega_t * (target - pad_now[path]);
        if (rate > 0.0)
            rate = clamp(rate, 0.0, 1e6 * (pad_now[path] < split_rise_v[path]
                                           ? sr_rise_vus[path] : sr_rise_single_vus[path]));
        else
            rate = clamp(rate, -1e6 * (pad_now[path] > split_fall_v[path]
                                       ? sr_fall_vus[path] : sr_fall_single_vus[path]), 0.0);

        // Output swing under the load
        swing_high    = vdd - headroom_high_v[path];
        drive[path]   = clamp(drive[path] + rate * h, swing_low_v[path], swing_high);
        pad_now[path] += (drive[path] - pad_now[path]) * (1.0 - $exp(-h * pole_2));
    endtask

    // ------------------------------------------------------------ time steps
    initial begin
        switched = 17'b0;
        for (int path = PATH_A; path <= PATH_B; path++) begin
            bus_now[path] = 0.0;
            pad_now[path] = 0.0;
            drive[path]   = 0.0;
            slow[path]    = 0.0;
        end
        bus   = 0.0;
        pad   = 0.0;
        bus_b = 0.0;
        pad_b = 0.0;
        read_parameters();
        loaded = 1'b1;
        forever begin
            #(STEP_NS);
            repeat (SUBSTEPS) begin
                advance(PATH_A, STEP_NS / SUBSTEPS);
                advance(PATH_B, STEP_NS / SUBSTEPS);
            end
            bus   = bus_now[PATH_A];
            pad   = pad_now[PATH_A];
            bus_b = bus_now[PATH_B];
            pad_b = pad_now[PATH_B];
        end
    end

    // Select path
    // Turn-on and turn-off delays differ, so the gap at the bus is the
    // controller's two cycles plus t_on_ns less t_off_ns. A select that
    // changes back before its switch has followed cancels the pending change,
    // as a level shifter does with a pulse shorter than its delay.
    function automatic real delay_ns(input int index, input bit rising);
        if (index == 16)
            return rising ? t_on_ret_ns : t_off_ret_ns;
        return rising ? t_on_ns[index / 8] : t_off_ns[index / 8];
    endfunction

    for (genvar index = 0; index < 17; index++) begin : select_path
        initial begin
            bit  wanted;
            real wait_ns;
            wait (loaded);
            forever begin
                wanted = selects[index] === 1'b1;
                if (switched[index] === wanted)
                    @(selects[index]);
                else begin
                    wait_ns = delay_ns(index, wanted);
                    fork
                        #(wait_ns) switched[index] = wanted;
                        @(selects[index]);
                    join_any
                    disable fork;
                end
            end
        end
    end

endmodule
