// Real-number model of the diet-sense macro around its own read sequencer.
`timescale 1ns/1ps

module diet_sense_model (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [1:0]  mode,
    input  logic [3:0]  a_row,
    input  logic [3:0]  a_col,
    input  logic [15:0] din,
    output logic        dout,
    output logic        ready
);

    localparam logic [1:0] MODE_ERASE = 2'b10;
    localparam logic [1:0] MODE_PROGRAM = 2'b11;
    localparam int MAP_MAX = 257;

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real CHARGE = 1.602176634e-19;
    localparam real PLANCK = 6.62607015e-34;
    localparam real ELECTRON_MASS = 9.1093837e-31;
    localparam real PI = 3.14159265358979;

    // Stored level of every cell, FG in standby with CG, TG, SL and the readout drain at VSS
    real fg [0:255];  // index row*16 + column, volts

    // SEQUENCER
    logic       pre_n, readsyn, rwl_en;
    logic [3:0] col;

    read_sequencer sequencer (
        .clk(clk), .rst_n(rst_n), .mode(mode), .a_col(a_col),
        .pre_n(pre_n), .readsyn(readsyn), .rwl_en(rwl_en), .col(col), .ready(ready)
    );

    // PARAMETERS
    // Corner
    real vdd = 1.8;                  // V, tt
    real vpp = 5.0;                  // V, nominal VPP pin
    real temp = 27.0;                // C, tt

    // Read path, from the model_match block characterisation at tt (schematic column and sense amplifier)
    real ion_is_na = 392.427;
    real ion_vt_v = 0.7220;
    real ion_n = 1.350;
    real iref_na = 34.0931;
    real leak_pa = 2.50554;
    real c_sbl_ff = 63.3856;
    real v_pre_v = 1.34512;
    real v_trip_v = 0.689;
    real t_decision_ns = 1.92056;
    real t_zero_ns = 0.24;

    // Tunnel oxide, as in the tunnelling bench model
    real tunnel_area_m2 = 0.063e-12;
    real tunnel_tox_m = 4.23e-9;
    real barrier_ev = 3.2;
    real mass_ratio = 0.42;
    real direct_tunnelling = 1.0;    // 0 leaves Fowler-Nordheim alone, cut below 1e8 V/m

    // Write integration
    real write_tolerance_mv = 0.25;  // largest FG move between a step and its half
    real write_update_us = 0.0;      // 0 updates FG only when MODE or A_ROW changes

    // Coupling map of one cell against its stored level (model_cell bench), filled by load_default_map
    real coupling_vpp;
    real coupling_vdd;
    real map_fg_low;
    real map_fg_step;
    int  map_points;
    real map_c_standby_ff [0:MAP_MAX-1];
    real map_charge_fc [0:MAP_MAX-1];     // stored charge against the neutral cell
    real map_pulse [0:5][0:MAP_MAX-1];    // FG under each write bias

    // Write biases, the rows of map_pulse
    localparam int ERASE_SELECTED = 0;
    localparam int ERASE_OTHER = 1;
    localparam int PROGRAM_ZERO = 2;
    localparam int PROGRAM_ONE = 3;
    localparam int PROGRAM_OTHER_ZERO = 4;
    localparam int PROGRAM_OTHER_ONE = 5;

    real thermal_v;
    real fn_a;
    real fn_b;

    task automatic read_real(input string name, inout real value);
        real given;
        if ($value$plusargs({name, "=%f"}, given))
            value = given;
    endtask

    initial begin
        int  points_given;
        real given;

        load_default_map();

        read_real("vdd", vdd);
        read_real("vpp", vpp);
        read_real("temp", temp);
        read_real("ion_is_na", ion_is_na);
        read_real("ion_vt_v", ion_vt_v);
        read_real("ion_n", ion_n);
        read_real("iref_na", iref_na);
        read_real("leak_pa", leak_pa);
        read_real("c_sbl_ff", c_sbl_ff);
        read_real("v_pre_v", v_pre_v);
        read_real("v_trip_v", v_trip_v);
        read_real("t_decision_ns", t_decision_ns);
        read_real("t_zero_ns", t_zero_ns);
        read_real("tunnel_area_m2", tunnel_area_m2);
        read_real("tunnel_tox_m", tunnel_tox_m);
        read_real("barrier_ev", barrier_ev);
        read_real("mass_ratio", mass_ratio);
        read_real("direct_tunnelling", direct_tunnelling);
        read_real("write_tolerance_mv", write_tolerance_mv);
        read_real("write_update_us", write_update_us);

        // A map from another bench run replaces the default one point by point
        read_real("coupling_vpp", coupling_vpp);
        read_real("coupling_vdd", coupling_vdd);
        read_real("map_fg_low", map_fg_low);
        read_real("map_fg_step", map_fg_step);
        given = map_points;
        read_real("map_points", given);
        points_given = $rtoi(given + 0.5);
        if (points_given < 2 || points_given > MAP_MAX)
            $fatal(1, "diet_sense_model: map_points %0d outside 2 to %0d", points_given, MAP_MAX);
        map_points = points_given;
        for (int k = 0; k < map_points; k++) begin
            read_real($sformatf("map_c_standby_ff_%0d", k), map_c_standby_ff[k]);
            read_real($sformatf("map_erase_selected_%0d", k), map_pulse[ERASE_SELECTED][k]);
            read_real($sformatf("map_erase_other_%0d", k), map_pulse[ERASE_OTHER][k]);
            read_real($sformatf("map_program_zero_%0d", k), map_pulse[PROGRAM_ZERO][k]);
            read_real($sformatf("map_program_one_%0d", k), map_pulse[PROGRAM_ONE][k]);
            read_real($sformatf("map_program_other_zero_%0d", k), map_pulse[PROGRAM_OTHER_ZERO][k]);
            read_real($sformatf("map_program_other_one_%0d", k), map_pulse[PROGRAM_OTHER_ONE][k]);
        end

        for (int k = 0; k < map_points; k++)
            if (!(map_c_standby_ff[k] > 0.0))
                $fatal(1, "diet_sense_model: standby capacitance %0d of the map is not positive", k);
        build_charge_axis();

        thermal_v = BOLTZMANN * (temp + 273.15) / CHARGE;
        fn_a = CHARGE * CHARGE * CHARGE / (8.0 * PI * PLANCK * barrier_ev * CHARGE * mass_ratio);
        fn_b = 8.0 * PI * $sqrt(2.0 * mass_ratio * ELECTRON_MASS) * (barrier_ev * CHARGE) ** 1.5
               / (3.0 * CHARGE * PLANCK);
    end

    // READ PATH
    function automatic real softplus(input real x);
        return x > 40.0 ? x : $ln(1.0 + $exp(x));
    endfunction

    function automatic real cell_current_na(input real level);
        real root;
        root = softplus((level - ion_vt_v) / (2.0 * ion_n * thermal_v));
        return ion_is_na * root * root;
    endfunction

    // Each ReadSyn rise opens a decision, and its fall cancels whatever is still scheduled
    int decision_id = 0;

    initial dout = 1'b0;

    always @(posedge readsyn)
        open_decision();

    always @(negedge readsyn)
        decision_id++;

    // The decision is copied into the task's own variables before the fork, so the spawned process keeps them.
    task automatic open_decision();
        int   id;
        logic was_one;
        real  net_na;
        real  resolve_ns;
        decision_id++;
        id = decision_id;
        was_one = dout;
        net_na = cell_current_na(fg[{a_row, col}]) + 15.0 * leak_pa * 1e-3 - iref_na;
        resolve_ns = net_na > 0.0 ? 1e3 * c_sbl_ff * (v_pre_v - v_trip_v) / net_na + t_decision_ns : -1.0;
        fork
            decide(id, was_one, resolve_ns);
        join_none
    endtask

    // A '1' after a '1' dips for the time between the two edges, as the latch passes the precharged bitline first.
    task automatic decide(input int id, input logic was_one, input real resolve_ns);
        real elapsed_ns;
        elapsed_ns = 0.0;
        if (was_one) begin
            #(t_zero_ns);
            if (id != decision_id)
                return;
            dout = 1'b0;
            elapsed_ns = t_zero_ns;
        end
        if (resolve_ns < 0.0)
            return;
        if (resolve_ns > elapsed_ns)
            #(resolve_ns - elapsed_ns);
        if (id == decision_id)
            dout = 1'b1;
    endtask

    // COUPLING MAP
    function automatic void build_charge_axis();
        real neutral;
        map_charge_fc[0] = 0.0;
        for (int k = 1; k < map_points; k++)
            map_charge_fc[k] = map_charge_fc[k-1] + 0.5 * (map_c_standby_ff[k] + map_c_standby_ff[k-1]) * map_fg_step;
        neutral = charge_at(0.0);
        for (int k = 0; k < map_points; k++)
            map_charge_fc[k] -= neutral;
    endfunction

    bit warned_range = 1'b0;

    function automatic void note_range(input real level);
        if (!warned_range && (level < map_fg_low || level > map_fg_low + (map_points - 1) * map_fg_step)) begin
            warned_range = 1'b1;
            $display("diet_sense_model: FG level %0.3f V outside the coupling map, extrapolated at t=%0.3f ns",
                     level, $realtime);
        end
    endfunction

    // Stored charge in fC of a cell at a standby level, linear between the map's points
    function automatic real charge_at(input real level);
        real position;
        int  k;
        position = (level - map_fg_low) / map_fg_step;
        k = $floor(position);
        if (k < 0) k = 0;
        if (k > map_points - 2) k = map_points - 2;
        return map_charge_fc[k] + (position - k) * (map_charge_fc[k+1] - map_charge_fc[k]);
    endfunction

    function automatic int charge_segment(input real charge);
        int low, high, middle;
        low = 0;
        high = map_points - 1;
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (map_charge_fc[middle] <= charge) low = middle;
            else high = middle;
        end
        return low;
    endfunction

    function automatic real level_at(input real charge);
        int k;
        k = charge_segment(charge);
        return map_fg_low + map_fg_step * (k + (charge - map_charge_fc[k]) / (map_charge_fc[k+1] - map_charge_fc[k]));
    endfunction

    function automatic real pulse_level(input int bias, input real charge);
        int  k;
        real fraction;
        k = charge_segment(charge);
        fraction = (charge - map_charge_fc[k]) / (map_charge_fc[k+1] - map_charge_fc[k]);
        return map_pulse[bias][k] + fraction * (map_pulse[bias][k+1] - map_pulse[bias][k]);
    endfunction

    // TUNNELLING
    // Current from FG to TG in amperes, J = A E^2 exp(-B / E) over the tunnel area. Below the barrier height the
    // exponent is scaled by 1 - (1 - V/barrier)^1.5 for direct tunnelling, as in the bench model.
    function automatic real tunnel_current(input real oxide_v);
        real magnitude, field, crossed, exponent;
        magnitude = oxide_v < 0.0 ? -oxide_v : oxide_v;
        field = magnitude / tunnel_tox_m;
        if (direct_tunnelling == 0.0) begin
            if (field <= 1e8)
                return 0.0;
            exponent = fn_b / field;
        end else begin
            crossed = magnitude >= barrier_ev ? 1.0 : 1.0 - (1.0 - magnitude / barrier_ev) ** 1.5;
            exponent = magnitude > 1e-6 ? fn_b * tunnel_tox_m * crossed / magnitude
                                        : 1.5 * fn_b * tunnel_tox_m / barrier_ev;
        end
        return (oxide_v < 0.0 ? -1.0 : 1.0) * tunnel_area_m2 * fn_a * field * field * $exp(-exponent);
    endfunction

    // Rate of the stored charge in fC/s
    function automatic real charge_rate(input int bias, input real tg_v, input real charge);
        return -1e15 * tunnel_current(pulse_level(bias, charge) - tg_v);
    endfunction

    // Runge-Kutta over a time grid that grows geometrically across four decades, since the current falls fastest
    // at the start of a pulse
    function automatic real integrate_charge(input int bias, input real tg_v, input real charge, input real span_s,
                                             input int steps);
        real growth, previous_t, t, h, k1, k2, k3, k4;
        growth = $ln(1e4);
        previous_t = 0.0;
        for (int i = 1; i <= steps; i++) begin
            t = span_s * ($exp(growth * i / steps) - 1.0) / ($exp(growth) - 1.0);
            h = t - previous_t;
            k1 = charge_rate(bias, tg_v, charge);
            k2 = charge_rate(bias, tg_v, charge + 0.5 * h * k1);
            k3 = charge_rate(bias, tg_v, charge + 0.5 * h * k2);
            k4 = charge_rate(bias, tg_v, charge + h * k3);
            charge += h * (k1 + 2.0 * k2 + 2.0 * k3 + k4) / 6.0;
            previous_t = t;
        end
        return charge;
    endfunction

    int write_steps_used = 0;  // largest step count of any cell over the run

    // The step count doubles until halving the step moves the level by less than the tolerance. The current only
    // falls during a pulse, so the starting current bounds the move. A cell that cannot move by a tenth of the
    // tolerance is taken in one step, and one that cannot move by 1e-6 fC is left as it is.
    function automatic real write_cell(input int bias, input real tg_v, input real level, input real span_s);
        real charge, coarse, fine, start_rate, bound;
        int  steps;
        note_range(level);
        charge = charge_at(level);
        start_rate = charge_rate(bias, tg_v, charge);
        bound = (start_rate < 0.0 ? -start_rate : start_rate) * span_s;
        if (bound < 1e-6)
            return level;
        if (level_at(charge + bound) - level_at(charge - bound) < 0.2e-3 * write_tolerance_mv)
            return level_at(integrate_charge(bias, tg_v, charge, span_s, 1));
        steps = 32;
        coarse = integrate_charge(bias, tg_v, charge, span_s, steps);
        fine = integrate_charge(bias, tg_v, charge, span_s, 2 * steps);
        while ((level_at(fine) - level_at(coarse) > 1e-3 * write_tolerance_mv
                || level_at(coarse) - level_at(fine) > 1e-3 * write_tolerance_mv) && steps < 65536) begin
            steps *= 2;
            coarse = fine;
            fine = integrate_charge(bias, tg_v, charge, span_s, 2 * steps);
        end
        if (steps >= 65536)
            $display("diet_sense_model: FG of a cell did not settle to %0.3f mV when the step was halved, t=%0.3f ns",
                     write_tolerance_mv, $realtime);
        if (2 * steps > write_steps_used)
            write_steps_used = 2 * steps;
        note_range(level_at(fine));
        return level_at(fine);
    endfunction

    // WRITE PATH
    // Erase and program act for as long as MODE holds the write code, clock or not. FG is brought up to date at
    // every change of MODE or A_ROW, and every write_update_us within a pulse when that is set.
    logic [1:0]  segment_mode = 2'b00;
    logic [3:0]  segment_row = 4'd0;
    realtime     segment_start = 0.0;
    logic [15:0] data_latch = 16'h0000;  // DIN as the column drivers captured it on entry to program
    bit          bias_checked = 1'b0;
    event        write_tick;

    task automatic check_bias();
        if (bias_checked)
            return;
        bias_checked = 1'b1;
        if (vpp - coupling_vpp > 1e-3 || coupling_vpp - vpp > 1e-3 || vdd - coupling_vdd > 1e-3
            || coupling_vdd - vdd > 1e-3)
            $fatal(1, {"diet_sense_model: the coupling map was made at VPP %0.3f V and VDD %0.3f V, ",
                       "the model runs at VPP %0.3f V and VDD %0.3f V"}, coupling_vpp, coupling_vdd, vpp, vdd);
    endtask

    task automatic close_segment();
        real span_s;
        int  bias;
        real tg_v;
        span_s = ($realtime - segment_start) * 1e-9;
        if (span_s > 0.0 && (segment_mode == MODE_ERASE || segment_mode == MODE_PROGRAM)) begin
            check_bias();
            for (int row = 0; row < 16; row++)
                for (int column = 0; column < 16; column++) begin
                    if (segment_mode == MODE_ERASE) begin
                        bias = row == segment_row ? ERASE_SELECTED : ERASE_OTHER;
                        tg_v = vpp;
                    end else if (data_latch[column]) begin
                        bias = row == segment_row ? PROGRAM_ONE : PROGRAM_OTHER_ONE;
                        tg_v = 0.5 * vpp;
                    end else begin
                        bias = row == segment_row ? PROGRAM_ZERO : PROGRAM_OTHER_ZERO;
                        tg_v = 0.0;
                    end
                    fg[row*16 + column] = write_cell(bias, tg_v, fg[row*16 + column], span_s);
                end
        end
        segment_start = $realtime;
    endtask

    always @(mode or a_row or write_tick) begin
        close_segment();
        if (mode == MODE_PROGRAM && segment_mode != MODE_PROGRAM)
            data_latch = din;
        segment_mode = mode;
        segment_row = a_row;
    end

    always begin
        wait (write_update_us > 0.0 && (mode == MODE_ERASE || mode == MODE_PROGRAM));
        #(write_update_us * 1e3);
        -> write_tick;
    end

    // DEFAULT COUPLING MAP
    // Generated by model/cell_map.py from benches/model_cell.sp at tt, VDD 1.8 V, VPP 5.0 V, 27 C; do not edit by hand.
    function automatic void load_default_map();
        // BEGIN GENERATED MAP
        coupling_vpp = 5;
        coupling_vdd = 1.8;
        map_fg_low = -1.5;
        map_fg_step = 0.0625;
        map_points = 65;
        map_c_standby_ff[0] = 9.92816; map_c_standby_ff[1] = 9.86041; map_c_standby_ff[2] = 9.77122; map_c_standby_ff[3] = 9.65038; map_c_standby_ff[4] = 9.48308; map_c_standby_ff[5] = 9.24911;
        map_c_standby_ff[6] = 8.92346; map_c_standby_ff[7] = 8.48073; map_c_standby_ff[8] = 7.90576; map_c_standby_ff[9] = 7.20939; map_c_standby_ff[10] = 6.43991; map_c_standby_ff[11] = 5.67539;
        map_c_standby_ff[12] = 4.99504; map_c_standby_ff[13] = 4.44917; map_c_standby_ff[14] = 4.04936; map_c_standby_ff[15] = 3.77984; map_c_standby_ff[16] = 3.61481; map_c_standby_ff[17] = 3.52976;
        map_c_standby_ff[18] = 3.50565; map_c_standby_ff[19] = 3.52951; map_c_standby_ff[20] = 3.59394; map_c_standby_ff[21] = 3.6967; map_c_standby_ff[22] = 3.84089; map_c_standby_ff[23] = 4.03633;
        map_c_standby_ff[24] = 4.30218; map_c_standby_ff[25] = 4.66694; map_c_standby_ff[26] = 5.16259; map_c_standby_ff[27] = 5.84075; map_c_standby_ff[28] = 6.73069; map_c_standby_ff[29] = 7.69354;
        map_c_standby_ff[30] = 8.41772; map_c_standby_ff[31] = 8.86591; map_c_standby_ff[32] = 9.17497; map_c_standby_ff[33] = 9.41587; map_c_standby_ff[34] = 9.61271; map_c_standby_ff[35] = 9.78903;
        map_c_standby_ff[36] = 9.94692; map_c_standby_ff[37] = 10.0891; map_c_standby_ff[38] = 10.218; map_c_standby_ff[39] = 10.3354; map_c_standby_ff[40] = 10.4423; map_c_standby_ff[41] = 10.5422;
        map_c_standby_ff[42] = 10.634; map_c_standby_ff[43] = 10.7145; map_c_standby_ff[44] = 10.7844; map_c_standby_ff[45] = 10.8452; map_c_standby_ff[46] = 10.8983; map_c_standby_ff[47] = 10.9447;
        map_c_standby_ff[48] = 10.9852; map_c_standby_ff[49] = 11.0203; map_c_standby_ff[50] = 11.0507; map_c_standby_ff[51] = 11.0768; map_c_standby_ff[52] = 11.099; map_c_standby_ff[53] = 11.1177;
        map_c_standby_ff[54] = 11.1331; map_c_standby_ff[55] = 11.1457; map_c_standby_ff[56] = 11.1556; map_c_standby_ff[57] = 11.1633; map_c_standby_ff[58] = 11.1688; map_c_standby_ff[59] = 11.1725;
        map_c_standby_ff[60] = 11.1745; map_c_standby_ff[61] = 11.1751; map_c_standby_ff[62] = 11.1744; map_c_standby_ff[63] = 11.1726; map_c_standby_ff[64] = 11.1698;
        map_pulse[0][0] = -1.2018; map_pulse[0][1] = -1.13448; map_pulse[0][2] = -1.06468; map_pulse[0][3] = -0.990795; map_pulse[0][4] = -0.910134; map_pulse[0][5] = -0.818455;
        map_pulse[0][6] = -0.710698; map_pulse[0][7] = -0.586233; map_pulse[0][8] = -0.454916; map_pulse[0][9] = -0.330153; map_pulse[0][10] = -0.21979; map_pulse[0][11] = -0.126153;
        map_pulse[0][12] = -0.0484282; map_pulse[0][13] = 0.0156348; map_pulse[0][14] = 0.0686468; map_pulse[0][15] = 0.113161; map_pulse[0][16] = 0.152683; map_pulse[0][17] = 0.190174;
        map_pulse[0][18] = 0.224832; map_pulse[0][19] = 0.257084; map_pulse[0][20] = 0.287585; map_pulse[0][21] = 0.316971; map_pulse[0][22] = 0.345863; map_pulse[0][23] = 0.374867;
        map_pulse[0][24] = 0.404581; map_pulse[0][25] = 0.435651; map_pulse[0][26] = 0.46888; map_pulse[0][27] = 0.505342; map_pulse[0][28] = 0.546343; map_pulse[0][29] = 0.59282;
        map_pulse[0][30] = 0.644114; map_pulse[0][31] = 0.698296; map_pulse[0][32] = 0.754059; map_pulse[0][33] = 0.810838; map_pulse[0][34] = 0.868328; map_pulse[0][35] = 0.926399;
        map_pulse[0][36] = 0.984976; map_pulse[0][37] = 1.044; map_pulse[0][38] = 1.10341; map_pulse[0][39] = 1.16319; map_pulse[0][40] = 1.22329; map_pulse[0][41] = 1.28369;
        map_pulse[0][42] = 1.34439; map_pulse[0][43] = 1.40536; map_pulse[0][44] = 1.46655; map_pulse[0][45] = 1.52793; map_pulse[0][46] = 1.58948; map_pulse[0][47] = 1.65118;
        map_pulse[0][48] = 1.71302; map_pulse[0][49] = 1.77497; map_pulse[0][50] = 1.83703; map_pulse[0][51] = 1.89918; map_pulse[0][52] = 1.96142; map_pulse[0][53] = 2.02374;
        map_pulse[0][54] = 2.08613; map_pulse[0][55] = 2.14858; map_pulse[0][56] = 2.21108; map_pulse[0][57] = 2.27363; map_pulse[0][58] = 2.33623; map_pulse[0][59] = 2.39887;
        map_pulse[0][60] = 2.46154; map_pulse[0][61] = 2.52424; map_pulse[0][62] = 2.58697; map_pulse[0][63] = 2.64972; map_pulse[0][64] = 2.71249;
        map_pulse[1][0] = 1.57727; map_pulse[1][1] = 1.638; map_pulse[1][2] = 1.6984; map_pulse[1][3] = 1.75834; map_pulse[1][4] = 1.81759; map_pulse[1][5] = 1.87585;
        map_pulse[1][6] = 1.93267; map_pulse[1][7] = 1.98742; map_pulse[1][8] = 2.03937; map_pulse[1][9] = 2.08772; map_pulse[1][10] = 2.13184; map_pulse[1][11] = 2.17147;
        map_pulse[1][12] = 2.20683; map_pulse[1][13] = 2.23861; map_pulse[1][14] = 2.26769; map_pulse[1][15] = 2.29498; map_pulse[1][16] = 2.32129; map_pulse[1][17] = 2.34729;
        map_pulse[1][18] = 2.37356; map_pulse[1][19] = 2.4006; map_pulse[1][20] = 2.42894; map_pulse[1][21] = 2.45912; map_pulse[1][22] = 2.49184; map_pulse[1][23] = 2.52801;
        map_pulse[1][24] = 2.56888; map_pulse[1][25] = 2.61627; map_pulse[1][26] = 2.67284; map_pulse[1][27] = 2.7422; map_pulse[1][28] = 2.82836; map_pulse[1][29] = 2.93297;
        map_pulse[1][30] = 3.05159; map_pulse[1][31] = 3.1756; map_pulse[1][32] = 3.29833; map_pulse[1][33] = 3.41528; map_pulse[1][34] = 3.5225; map_pulse[1][35] = 3.61684;
        map_pulse[1][36] = 3.69811; map_pulse[1][37] = 3.77056; map_pulse[1][38] = 3.83916; map_pulse[1][39] = 3.90629; map_pulse[1][40] = 3.97274; map_pulse[1][41] = 4.03886;
        map_pulse[1][42] = 4.10475; map_pulse[1][43] = 4.17048; map_pulse[1][44] = 4.23608; map_pulse[1][45] = 4.30159; map_pulse[1][46] = 4.36705; map_pulse[1][47] = 4.4325;
        map_pulse[1][48] = 4.49793; map_pulse[1][49] = 4.56334; map_pulse[1][50] = 4.6287; map_pulse[1][51] = 4.69399; map_pulse[1][52] = 4.7592; map_pulse[1][53] = 4.82432;
        map_pulse[1][54] = 4.88933; map_pulse[1][55] = 4.95423; map_pulse[1][56] = 5.01903; map_pulse[1][57] = 5.08373; map_pulse[1][58] = 5.14834; map_pulse[1][59] = 5.21285;
        map_pulse[1][60] = 5.27727; map_pulse[1][61] = 5.34161; map_pulse[1][62] = 5.40586; map_pulse[1][63] = 5.47002; map_pulse[1][64] = 5.53409;
        map_pulse[2][0] = 2.86088; map_pulse[2][1] = 2.9212; map_pulse[2][2] = 2.98105; map_pulse[2][3] = 3.0403; map_pulse[2][4] = 3.09876; map_pulse[2][5] = 3.15608;
        map_pulse[2][6] = 3.21182; map_pulse[2][7] = 3.26533; map_pulse[2][8] = 3.31584; map_pulse[2][9] = 3.36255; map_pulse[2][10] = 3.40484; map_pulse[2][11] = 3.44247;
        map_pulse[2][12] = 3.47568; map_pulse[2][13] = 3.50516; map_pulse[2][14] = 3.53178; map_pulse[2][15] = 3.55639; map_pulse[2][16] = 3.57971; map_pulse[2][17] = 3.60233;
        map_pulse[2][18] = 3.62468; map_pulse[2][19] = 3.64712; map_pulse[2][20] = 3.66993; map_pulse[2][21] = 3.69338; map_pulse[2][22] = 3.71775; map_pulse[2][23] = 3.74335;
        map_pulse[2][24] = 3.7706; map_pulse[2][25] = 3.80009; map_pulse[2][26] = 3.8327; map_pulse[2][27] = 3.86978; map_pulse[2][28] = 3.91329; map_pulse[2][29] = 3.96538;
        map_pulse[2][30] = 4.02737; map_pulse[2][31] = 4.10023; map_pulse[2][32] = 4.18704; map_pulse[2][33] = 4.2928; map_pulse[2][34] = 4.41923; map_pulse[2][35] = 4.55934;
        map_pulse[2][36] = 4.7027; map_pulse[2][37] = 4.84232; map_pulse[2][38] = 4.97388; map_pulse[2][39] = 5.09368; map_pulse[2][40] = 5.19824; map_pulse[2][41] = 5.28682;
        map_pulse[2][42] = 5.36403; map_pulse[2][43] = 5.4361; map_pulse[2][44] = 5.50604; map_pulse[2][45] = 5.57484; map_pulse[2][46] = 5.64289; map_pulse[2][47] = 5.71029;
        map_pulse[2][48] = 5.77712; map_pulse[2][49] = 5.84344; map_pulse[2][50] = 5.90929; map_pulse[2][51] = 5.97472; map_pulse[2][52] = 6.03978; map_pulse[2][53] = 6.1045;
        map_pulse[2][54] = 6.16892; map_pulse[2][55] = 6.23307; map_pulse[2][56] = 6.29697; map_pulse[2][57] = 6.36066; map_pulse[2][58] = 6.42415; map_pulse[2][59] = 6.48746;
        map_pulse[2][60] = 6.55062; map_pulse[2][61] = 6.61363; map_pulse[2][62] = 6.67653; map_pulse[2][63] = 6.7393; map_pulse[2][64] = 6.80199;
        map_pulse[3][0] = 2.98901; map_pulse[3][1] = 3.05117; map_pulse[3][2] = 3.11285; map_pulse[3][3] = 3.17392; map_pulse[3][4] = 3.23412; map_pulse[3][5] = 3.29313;
        map_pulse[3][6] = 3.35046; map_pulse[3][7] = 3.40547; map_pulse[3][8] = 3.45737; map_pulse[3][9] = 3.50538; map_pulse[3][10] = 3.54884; map_pulse[3][11] = 3.58753;
        map_pulse[3][12] = 3.62172; map_pulse[3][13] = 3.65211; map_pulse[3][14] = 3.6796; map_pulse[3][15] = 3.70507; map_pulse[3][16] = 3.72929; map_pulse[3][17] = 3.75284;
        map_pulse[3][18] = 3.77621; map_pulse[3][19] = 3.79978; map_pulse[3][20] = 3.82387; map_pulse[3][21] = 3.84882; map_pulse[3][22] = 3.87495; map_pulse[3][23] = 3.90271;
        map_pulse[3][24] = 3.93266; map_pulse[3][25] = 3.96565; map_pulse[3][26] = 4.00298; map_pulse[3][27] = 4.04683; map_pulse[3][28] = 4.10069; map_pulse[3][29] = 4.16941;
        map_pulse[3][30] = 4.25783; map_pulse[3][31] = 4.3679; map_pulse[3][32] = 4.49554; map_pulse[3][33] = 4.6315; map_pulse[3][34] = 4.76759; map_pulse[3][35] = 4.89887;
        map_pulse[3][36] = 5.02175; map_pulse[3][37] = 5.13271; map_pulse[3][38] = 5.22889; map_pulse[3][39] = 5.31105; map_pulse[3][40] = 5.38452; map_pulse[3][41] = 5.45438;
        map_pulse[3][42] = 5.52273; map_pulse[3][43] = 5.59026; map_pulse[3][44] = 5.65723; map_pulse[3][45] = 5.72371; map_pulse[3][46] = 5.78974; map_pulse[3][47] = 5.85535;
        map_pulse[3][48] = 5.92059; map_pulse[3][49] = 5.98549; map_pulse[3][50] = 6.05008; map_pulse[3][51] = 6.11441; map_pulse[3][52] = 6.17848; map_pulse[3][53] = 6.24233;
        map_pulse[3][54] = 6.30598; map_pulse[3][55] = 6.36946; map_pulse[3][56] = 6.43277; map_pulse[3][57] = 6.49593; map_pulse[3][58] = 6.55897; map_pulse[3][59] = 6.62188;
        map_pulse[3][60] = 6.6847; map_pulse[3][61] = 6.74742; map_pulse[3][62] = 6.81006; map_pulse[3][63] = 6.87263; map_pulse[3][64] = 6.93514;
        map_pulse[4][0] = -1.45621; map_pulse[4][1] = -1.39335; map_pulse[4][2] = -1.33037; map_pulse[4][3] = -1.26721; map_pulse[4][4] = -1.20376; map_pulse[4][5] = -1.13987;
        map_pulse[4][6] = -1.07529; map_pulse[4][7] = -1.00968; map_pulse[4][8] = -0.942585; map_pulse[4][9] = -0.873488; map_pulse[4][10] = -0.80207; map_pulse[4][11] = -0.72861;
        map_pulse[4][12] = -0.65429; map_pulse[4][13] = -0.580828; map_pulse[4][14] = -0.509589; map_pulse[4][15] = -0.441096; map_pulse[4][16] = -0.375212; map_pulse[4][17] = -0.311507;
        map_pulse[4][18] = -0.249515; map_pulse[4][19] = -0.188844; map_pulse[4][20] = -0.129184; map_pulse[4][21] = -0.070282; map_pulse[4][22] = -0.011926; map_pulse[4][23] = 0.0459535;
        map_pulse[4][24] = 0.103142; map_pulse[4][25] = 0.159277; map_pulse[4][26] = 0.214232; map_pulse[4][27] = 0.268542; map_pulse[4][28] = 0.32363; map_pulse[4][29] = 0.381469;
        map_pulse[4][30] = 0.442698; map_pulse[4][31] = 0.506112; map_pulse[4][32] = 0.570701; map_pulse[4][33] = 0.636062; map_pulse[4][34] = 0.701877; map_pulse[4][35] = 0.767992;
        map_pulse[4][36] = 0.834328; map_pulse[4][37] = 0.900815; map_pulse[4][38] = 0.96742; map_pulse[4][39] = 1.03411; map_pulse[4][40] = 1.10086; map_pulse[4][41] = 1.16766;
        map_pulse[4][42] = 1.23456; map_pulse[4][43] = 1.30154; map_pulse[4][44] = 1.36862; map_pulse[4][45] = 1.43577; map_pulse[4][46] = 1.50298; map_pulse[4][47] = 1.57025;
        map_pulse[4][48] = 1.63758; map_pulse[4][49] = 1.70496; map_pulse[4][50] = 1.77239; map_pulse[4][51] = 1.83986; map_pulse[4][52] = 1.90738; map_pulse[4][53] = 1.97495;
        map_pulse[4][54] = 2.04256; map_pulse[4][55] = 2.11022; map_pulse[4][56] = 2.17791; map_pulse[4][57] = 2.24562; map_pulse[4][58] = 2.31329; map_pulse[4][59] = 2.38065;
        map_pulse[4][60] = 2.44722; map_pulse[4][61] = 2.51291; map_pulse[4][62] = 2.5779; map_pulse[4][63] = 2.64227; map_pulse[4][64] = 2.70614;
        map_pulse[5][0] = -1.30941; map_pulse[5][1] = -1.24483; map_pulse[5][2] = -1.17932; map_pulse[5][3] = -1.11234; map_pulse[5][4] = -1.04297; map_pulse[5][5] = -0.969778;
        map_pulse[5][6] = -0.890505; map_pulse[5][7] = -0.802143; map_pulse[5][8] = -0.70241; map_pulse[5][9] = -0.593815; map_pulse[5][10] = -0.485165; map_pulse[5][11] = -0.385111;
        map_pulse[5][12] = -0.297234; map_pulse[5][13] = -0.221109; map_pulse[5][14] = -0.154644; map_pulse[5][15] = -0.0955268; map_pulse[5][16] = -0.0418264; map_pulse[5][17] = 0.00788623;
        map_pulse[5][18] = 0.0546082; map_pulse[5][19] = 0.0990034; map_pulse[5][20] = 0.141463; map_pulse[5][21] = 0.182165; map_pulse[5][22] = 0.221216; map_pulse[5][23] = 0.258863;
        map_pulse[5][24] = 0.295619; map_pulse[5][25] = 0.332348; map_pulse[5][26] = 0.370314; map_pulse[5][27] = 0.411098; map_pulse[5][28] = 0.456427; map_pulse[5][29] = 0.507509;
        map_pulse[5][30] = 0.563718; map_pulse[5][31] = 0.623072; map_pulse[5][32] = 0.684149; map_pulse[5][33] = 0.746306; map_pulse[5][34] = 0.80919; map_pulse[5][35] = 0.87265;
        map_pulse[5][36] = 0.936606; map_pulse[5][37] = 1.00098; map_pulse[5][38] = 1.06575; map_pulse[5][39] = 1.13086; map_pulse[5][40] = 1.19629; map_pulse[5][41] = 1.26204;
        map_pulse[5][42] = 1.3281; map_pulse[5][43] = 1.39445; map_pulse[5][44] = 1.46107; map_pulse[5][45] = 1.52795; map_pulse[5][46] = 1.59509; map_pulse[5][47] = 1.6625;
        map_pulse[5][48] = 1.7302; map_pulse[5][49] = 1.79822; map_pulse[5][50] = 1.86659; map_pulse[5][51] = 1.93532; map_pulse[5][52] = 2.00439; map_pulse[5][53] = 2.07376;
        map_pulse[5][54] = 2.14337; map_pulse[5][55] = 2.21317; map_pulse[5][56] = 2.28307; map_pulse[5][57] = 2.35288; map_pulse[5][58] = 2.42206; map_pulse[5][59] = 2.49024;
        map_pulse[5][60] = 2.55761; map_pulse[5][61] = 2.62427; map_pulse[5][62] = 2.69032; map_pulse[5][63] = 2.75589; map_pulse[5][64] = 2.82113;
        // END GENERATED MAP
    endfunction

endmodule
