// ============================================================================
// goats_model.sv: real-number model of GOATS mux, buffer and pad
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

    // ------------------------------------------------------------ parameters
    // select path, level shifter output at mid-rail
    real t_on_ns, t_off_ns;
    // source, channel and bus
    real r_sense_ohm, r_tap10_ohm, r_tap50_ohm, r_tap90_ohm;
    real r_tg_10_ohm, r_tg_50_ohm, r_tg_90_ohm;
    real c_bus_pf;
    // DC transfer under 1 kOhm
    real offset_mv, gain, swing_low_v, headroom_high_v;
    // loop at 10%, 50% and 90% of VDD under 10 pF
    real ugf_10_mhz, ugf_50_mhz, ugf_90_mhz;
    real pm_10_deg, pm_50_deg, pm_90_deg;
    // slew, both pairs and one pair alone
    real sr_rise_vus, sr_rise_single_vus, split_rise_v;
    real sr_fall_vus, sr_fall_single_vus, split_fall_v;
    // summing-stage and class-AB tail
    real tail_fraction, tail_ns;
    // pad load, for the output while disabled
    real r_load_ohm, c_load_pf;

    string names [$];
    string given [$];

    task automatic apply(input string name, input real number, output bit known);
        known = 1'b1;
        if (name == "t_on_ns")                       t_on_ns            = number;
        else if (name == "t_off_ns")                 t_off_ns           = number;
        else if (name == "r_sense_ohm")              r_sense_ohm        = number;
        else if (name == "r_tap10_ohm")              r_tap10_ohm        = number;
        else if (name == "r_tap50_ohm")              r_tap50_ohm        = number;
        else if (name == "r_tap90_ohm")              r_tap90_ohm        = number;
        else if (name == "r_tg_10_ohm")              r_tg_10_ohm        = number;
        else if (name == "r_tg_50_ohm")              r_tg_50_ohm        = number;
        else if (name == "r_tg_90_ohm")              r_tg_90_ohm        = number;
        else if (name == "c_bus_pf")                 c_bus_pf           = number;
        else if (name == "offset_mv")                offset_mv          = number;
        else if (name == "gain")                     gain               = number;
        else if (name == "swing_low_v")              swing_low_v        = number;
        else if (name == "headroom_high_v")          headroom_high_v    = number;
        else if (name == "ugf_10_mhz")               ugf_10_mhz         = number;
        else if (name == "ugf_50_mhz")               ugf_50_mhz         = number;
        else if (name == "ugf_90_mhz")               ugf_90_mhz         = number;
        else if (name == "pm_10_deg")                pm_10_deg          = number;
        else if (name == "pm_50_deg")                pm_50_deg          = number;
        else if (name == "pm_90_deg")                pm_90_deg          = number;
        else if (name == "sr_rise_vus")              sr_rise_vus        = number;
        else if (name == "sr_rise_single_vus")       sr_rise_single_vus = number;
        else if (name == "split_rise_v")             split_rise_v       = number;
        else if (name == "sr_fall_vus")              sr_fall_vus        = number;
        else if (name == "sr_fall_single_vus")       sr_fall_single_vus = number;
        else if (name == "split_fall_v")             split_fall_v       = number;
        else if (name == "tail_fraction")            tail_fraction      = number;
        else if (name == "tail_ns")                  tail_ns            = number;
        else if (name == "r_load_ohm")               r_load_ohm         = number;
        else if (name == "c_load_pf")                c_load_pf          = number;
        else                                         known              = 1'b0;
    endtask

    task automatic define(input string name, input real number);
        bit known;
        apply(name, number, known);
        if (!known)
            $fatal(1, "goats_model: default %s has no parameter", name);
        names.push_back(name);
    endtask

    // Built-in defaults
    // Typical corner (tt, 3.3 V, 27 C) with the extracted core, from
    // signoff sim signoff/goats.toml model --corner tt,slow,fast -j 2 --out build/model
    task automatic load_defaults();
        define("t_on_ns",             0.826561);
        define("t_off_ns",            4.08719);
        define("r_sense_ohm",         1000.0);
        define("r_tap10_ohm",         9012.25);
        define("r_tap50_ohm",         24980.3);
        define("r_tap90_ohm",         9017.03);
        define("r_tg_10_ohm",         529.446);
        define("r_tg_50_ohm",         1262.96);
        define("r_tg_90_ohm",         12922.1);
        define("c_bus_pf",            0.492174);
        define("offset_mv",           -0.0034896);
        define("gain",                1.00003);
        define("swing_low_v",         0.000192982);
        define("headroom_high_v",     0.0772039);
        define("ugf_10_mhz",          12.4804);
        define("ugf_50_mhz",          29.8581);
        define("ugf_90_mhz",          13.602);
        define("pm_10_deg",           73.974);
        define("pm_50_deg",           70.1082);
        define("pm_90_deg",           70.2262);
        define("sr_rise_vus",         31.7302);
        define("sr_rise_single_vus",  26.6191);
        define("split_rise_v",        2.14858);
        define("sr_fall_vus",         21.4158);
        define("sr_fall_single_vus",  19.6547);
        define("split_fall_v",        1.71177);
        define("tail_fraction",       0.00677185);
        define("tail_ns",             115.34);
        define("r_load_ohm",          1000.0);
        define("c_load_pf",           10.34);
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

    // ------------------------------------------------------------ equations
    function automatic real clamp(input real value, input real low, input real high);
        return value < low ? low : (value > high ? high : value);
    endfunction

    // Loop and TG figures are taken at 10%, 50% and 90% of VDD and joined by
    // straight lines, held flat beyond the ends.
    function automatic real by_level(input real level, input real at_10, input real at_50,
                                     input real at_90);
        real fraction;
        fraction = clamp(level, 0.1, 0.9);
        if (fraction < 0.5)
            return at_10 + (at_50 - at_10) * (fraction - 0.1) / 0.4;
        return at_50 + (at_90 - at_50) * (fraction - 0.5) / 0.4;
    endfunction

    function automatic real source_ohm(input int channel);
        case (channel)
            5:       return r_tap10_ohm;
            6:       return r_tap50_ohm;
            7:       return r_tap90_ohm;
            default: return r_sense_ohm;
        endcase
    endfunction

    real node [0:7];
    bit  loaded = 1'b0;  // parameters in place
    real drive;          // amplifier state ahead of the non-dominant pole
    real slow;           // input seen through the slow tail pole

    task automatic advance(input real h_ns);
        real conductance, current, channel_ohm, target, level;
        real omega_u, omega_t, pole_2, rate, swing_high, h;
        int  channel;

        h = h_ns * 1e-9;
        node[0] = node0; node[1] = node1; node[2] = node2; node[3] = node3;
        node[4] = node4; node[5] = node5; node[6] = node6; node[7] = node7;
        level = vdd > 0.0 ? bus / vdd : 0.0;

        // Bus: closed channels charge the bus through source and TG
        conductance = 0.0;
        current     = 0.0;
        channel_ohm = by_level(level, r_tg_10_ohm, r_tg_50_ohm, r_tg_90_ohm);
        for (channel = 0; channel < 8; channel++)
            if (closed[channel] === 1'b1) begin
                conductance += 1.0 / (source_ohm(channel) + channel_ohm);
                current     += node[channel] / (source_ohm(channel) + channel_ohm);
            end
        if (conductance > 0.0)
            bus += (current / conductance - bus) * (1.0 - $exp(-h * conductance / (c_bus_pf * 1e-12)));

        // Disabled: clamps off, the load discharges the pad
        if (en !== 1'b1) begin
            pad   *= $exp(-h / (r_load_ohm * c_load_pf * 1e-12));
            drive  = pad;
            slow   = bus;
            return;
        end

        // DC transfer with the slow tail on the input
        slow  += (bus - slow) * (1.0 - $exp(-h_ns / tail_ns));
        target = 0.5 * vdd + offset_mv * 1e-3 + gain * (bus - 0.5 * vdd)
               - tail_fraction * (bus - slow);

        // Two-pole loop from unity-gain frequency and phase margin
        omega_u = 2.0 * PI * 1e6 * by_level(level, ugf_10_mhz, ugf_50_mhz, ugf_90_mhz);
        pole_2  = omega_u * $tan(by_level(level, pm_10_deg, pm_50_deg, pm_90_deg) * PI / 180.0);
        omega_t = omega_u * $sqrt(1.0 + (omega_u / pole_2) ** 2);

        // Slew: one input pair alone beyond each split level
        rate = omega_t * (target - pad);
        if (rate > 0.0)
            rate = clamp(rate, 0.0, 1e6 * (pad < split_rise_v ? sr_rise_vus : sr_rise_single_vus));
        else
            rate = clamp(rate, -1e6 * (pad > split_fall_v ? sr_fall_vus : sr_fall_single_vus), 0.0);

        // Output swing under the load
        swing_high = vdd - headroom_high_v;
        drive = clamp(drive + rate * h, swing_low_v, swing_high);
        pad  += (drive - pad) * (1.0 - $exp(-h * pole_2));
    endtask

    // ------------------------------------------------------------ time steps
    initial begin
        closed     = 8'b0;
        closed_b   = 8'b0;
        closed_ret = 1'b0;
        bus        = 0.0;
        pad        = 0.0;
        bus_b      = 0.0;
        pad_b      = 0.0;
        drive  = 0.0;
        slow   = 0.0;
        read_parameters();
        loaded = 1'b1;
        forever begin
            #(STEP_NS);
            repeat (SUBSTEPS)
                advance(STEP_NS / SUBSTEPS);
        end
    end

    // Select path
    // Turn-on and turn-off delays differ, so the gap at the bus is the
    // controller's two cycles plus t_on_ns less t_off_ns.
    for (genvar channel = 0; channel < 8; channel++) begin : select_path
        initial begin
            wait (loaded);
            forever begin
                if (sel[channel] === 1'b1)
                    closed[channel] <= #(t_on_ns) 1'b1;
                else
                    closed[channel] <= #(t_off_ns) 1'b0;
                @(sel[channel]);
            end
        end
    end

endmodule
