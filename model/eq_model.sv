`timescale 1ns / 1ps

// real-number model of eq_core: three cells, eq_bias and the 10 pF engine rail reservoir
module eq_model (
    input  real  vdd,
    input  real  vss,
    output real  vdde,
    input  real  vref,
    input  real  ibias,
    input  logic rch_a, sup_a, dis_a, snk_a, hi_a,
    output logic done_a,
    input  logic rch_b, sup_b, dis_b, snk_b, hi_b,
    output logic done_b,
    input  logic rch_c, sup_c, dis_c, snk_c, hi_c,
    output logic done_c,
    input  real  q_load_pc,
    output real  q_rail_pc
);

    // parameters, typical corner of the extracted cells until a parameter file is read
    real c_bank_low_pf          = 2.155;
    real c_bank_high_pf         = 8.118;
    real c_rail_pf              = 10.03;
    real r_recharge_ohm         = 251.0;
    real r_supply_ohm           = 310.6;
    real i_sink_low_ua          = 20.02;
    real i_sink_high_ua         = 80.08;
    real t_sink_low_ns          = 0.616;
    real t_sink_high_ns         = 0.616;
    real v_start_ref_low_v      = 1.077;
    real v_start_ref_high_v     = 1.076;
    real t_done_low_ns          = 42.19;
    real t_done_high_ns         = 37.57;
    real t_done_low_ns_per_v    = 111.3;
    real t_done_high_ns_per_v   = 100.5;
    real end_offset_low_v       = -0.0553;
    real end_offset_high_v      = -0.0586;
    real end_low_per_v          = 0.00076;
    real end_high_per_v         = 0.00020;
    real i_cmp_above_ua         = 22.15;
    real i_cmp_below_ua         = 22.14;
    real q_gate_fc_per_v        = -5.33;
    real q_leak_fc_per_v        = -0.03;
    real q_rest_low_upper_fc_per_v  = 23.40;
    real q_rest_low_lower_fc_per_v  = 6.75;
    real v_rest_break_low_v         = 1.0019;
    real q_rest_high_upper_fc_per_v = 47.14;
    real q_rest_high_lower_fc_per_v = 10.52;
    real v_rest_break_high_v        = 1.0004;
    real q_gate_vdde_fc         = 45.27;
    real c_couple_low_ff        = 25.84;
    real c_couple_high_ff       = 29.63;
    real i_cell_static_ua       = 3.0;
    real i_bias_static_ua       = 17.0;
    real i_bias_ua              = 10.0;
    real vref_meas_v            = 0.75;

    localparam int PARAMETER_COUNT = 36;

    // below this the sink leaves no headroom and the bank never trips
    localparam real V_SINK_FLOOR = 0.1;

    // case on a string fails in Icarus, so the names are compared one by one
    function automatic logic set_parameter(input string name, input real value);
        if (name == "c_bank_low_pf") c_bank_low_pf = value;
        else if (name == "c_bank_high_pf") c_bank_high_pf = value;
        else if (name == "c_rail_pf") c_rail_pf = value;
        else if (name == "r_recharge_ohm") r_recharge_ohm = value;
        else if (name == "r_supply_ohm") r_supply_ohm = value;
        else if (name == "i_sink_low_ua") i_sink_low_ua = value;
        else if (name == "i_sink_high_ua") i_sink_high_ua = value;
        else if (name == "t_sink_low_ns") t_sink_low_ns = value;
        else if (name == "t_sink_high_ns") t_sink_high_ns = value;
        else if (name == "v_start_ref_low_v") v_start_ref_low_v = value;
        else if (name == "v_start_ref_high_v") v_start_ref_high_v = value;
        else if (name == "t_done_low_ns") t_done_low_ns = value;
        else if (name == "t_done_high_ns") t_done_high_ns = value;
        else if (name == "t_done_low_ns_per_v") t_done_low_ns_per_v = value;
        else if (name == "t_done_high_ns_per_v") t_done_high_ns_per_v = value;
        else if (name == "end_offset_low_v") end_offset_low_v = value;
        else if (name == "end_offset_high_v") end_offset_high_v = value;
        else if (name == "end_low_per_v") end_low_per_v = value;
        else if (name == "end_high_per_v") end_high_per_v = value;
        else if (name == "i_cmp_above_ua") i_cmp_above_ua = value;
        else if (name == "i_cmp_below_ua") i_cmp_below_ua = value;
        else if (name == "q_gate_fc_per_v") q_gate_fc_per_v = value;
        else if (name == "q_leak_fc_per_v") q_leak_fc_per_v = value;
        else if (name == "q_rest_low_upper_fc_per_v") q_rest_low_upper_fc_per_v = value;
        else if (name == "q_rest_low_lower_fc_per_v") q_rest_low_lower_fc_per_v = value;
        else if (name == "v_rest_break_low_v") v_rest_break_low_v = value;
        else if (name == "q_rest_high_upper_fc_per_v") q_rest_high_upper_fc_per_v = value;
        else if (name == "q_rest_high_lower_fc_per_v") q_rest_high_lower_fc_per_v = value;
        else if (name == "v_rest_break_high_v") v_rest_break_high_v = value;
        else if (name == "q_gate_vdde_fc") q_gate_vdde_fc = value;
        else if (name == "c_couple_low_ff") c_couple_low_ff = value;
        else if (name == "c_couple_high_ff") c_couple_high_ff = value;
        else if (name == "i_cell_static_ua") i_cell_static_ua = value;
        else if (name == "i_bias_static_ua") i_bias_static_ua = value;
        else if (name == "i_bias_ua") i_bias_ua = value;
        else if (name == "vref_meas_v") vref_meas_v = value;
        else return 1'b0;
        return 1'b1;
    endfunction

    // parameter file, "name value" lines, named by +eq_params=FILE
    // A file must set every parameter exactly once, because a default left in place would mix corners.
    initial begin : read_parameters
        string path, name;
        string given [$];
        real value;
        integer file, count, lines;
        logic known;
        if ($value$plusargs("eq_params=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0)
                $fatal(1, "eq_model: cannot open parameter file %s", path);
            lines = 0;
            while (!$feof(file)) begin
                count = $fscanf(file, "%s %f\n", name, value);
                if (count == -1)
                    break;
                if (count != 2)
                    $fatal(1, "eq_model: unreadable line after %0d lines of %s", lines, path);
                known = set_parameter(name, value);
                if (!known)
                    $fatal(1, "eq_model: unknown parameter %s in %s", name, path);
                foreach (given[seen])
                    if (given[seen] == name)
                        $fatal(1, "eq_model: parameter %s set twice in %s", name, path);
                given.push_back(name);
                lines++;
            end
            $fclose(file);
            if (lines != PARAMETER_COUNT)
                $fatal(1, "eq_model: %s sets %0d of the %0d parameters", path, lines, PARAMETER_COUNT);
        end
    end

    // state of cells a to c, index 0 to 2
    logic [2:0] rch, sup, dis, snk, hi, done;
    logic [2:0] rch_seen = 0, sup_seen = 0, dis_seen = 0, snk_seen = 0, hi_seen = 0;
    logic [2:0] joined = 0, tripped = 0;
    real v_bank [3] = '{0.0, 0.0, 0.0};
    real v_start [3], t_enable [3], t_sink [3], t_done [3], t_recharge [3];
    integer trip_token [3] = '{0, 0, 0};

    real q_phase = 0.0;
    real t_phase = 0.0;
    real vdde_boundary = 0.0;
    real c_couple_now = 0.0;

    assign rch = {rch_c, rch_b, rch_a};
    assign sup = {sup_c, sup_b, sup_a};
    assign dis = {dis_c, dis_b, dis_a};
    assign snk = {snk_c, snk_b, snk_a};
    assign hi  = {hi_c, hi_b, hi_a};
    assign {done_c, done_b, done_a} = done;

    initial begin
        vdde = 0.0;
        q_rail_pc = 0.0;
        done = 3'b000;
    end

    function automatic real c_bank(input integer index);
        return (joined[index] ? c_bank_high_pf : c_bank_low_pf) * 1e-12;
    endfunction

    function automatic real ramp(input integer index);
        real i_sink;
        i_sink = (joined[index] ? i_sink_high_ua : i_sink_low_ua) * 1e-6 * ibias / i_bias_ua;
        return i_sink / c_bank(index) * 1e-9;
    endfunction

    // recharge: the bank settles towards vdd through the recharge switch
    task automatic end_recharge(input integer index);
        real v_old, tau_ns;
        v_old = v_bank[index];
        tau_ns = r_recharge_ohm * c_bank(index) * 1e9;
        v_bank[index] = vdd - (vdd - v_old) * $exp(-($realtime - t_recharge[index]) / tau_ns);
        q_phase += c_bank(index) * (v_bank[index] - v_old);
    endtask

    // supply: the bank shares charge with the reservoir through the supply pair
    task automatic start_supply(input integer index);
        real c_b, c_r, v_common, settled;
        c_b = c_bank(index);
        c_r = c_rail_pf * 1e-12;
        v_common = (c_b * v_bank[index] + c_r * vdde) / (c_b + c_r);
        settled = 1.0 - $exp(-100.0 / (r_supply_ohm * c_b * c_r / (c_b + c_r) * 1e9));
        v_bank[index] = v_bank[index] + (v_common - v_bank[index]) * settled;
        vdde = vdde + (v_common - vdde) * settled;
        c_couple_now = (joined[index] ? c_couple_high_ff : c_couple_low_ff) * 1e-15;
    endtask

    // the engine's charge and the vdde-side driver's gate charge come off bank and reservoir together
    task automatic end_supply(input integer index);
        real c_b, c_r, q_out;
        c_b = c_bank(index);
        c_r = c_rail_pf * 1e-12;
        q_out = q_load_pc * 1e-12 + q_gate_vdde_fc * 1e-15;
        v_bank[index] -= q_out / (c_b + c_r);
        vdde -= q_out / (c_b + c_r);
    endtask

    // rest of the cell's charge in fC, one slope above the break and another below it
    function automatic real rest_charge(input logic high, input real v);
        real upper, lower, v_break;
        upper = high ? q_rest_high_upper_fc_per_v : q_rest_low_upper_fc_per_v;
        lower = high ? q_rest_high_lower_fc_per_v : q_rest_low_lower_fc_per_v;
        v_break = high ? v_rest_break_high_v : v_rest_break_low_v;
        return (v >= v_break ? upper : lower) * (v - v_break);
    endfunction

    // discharge: the sink starts after snk, the comparator trips past vref after its delay
    task automatic start_discharge(input integer index);
        v_start[index] = v_bank[index];
        t_enable[index] = $realtime;
        tripped[index] = 1'b0;
    endtask

    task automatic start_sink(input integer index);
        real v_ref, delay, t_nominal, ramp_nominal, slope;
        v_ref = joined[index] ? v_start_ref_high_v : v_start_ref_low_v;
        t_nominal = joined[index] ? t_done_high_ns : t_done_low_ns;
        slope = joined[index] ? t_done_high_ns_per_v : t_done_low_ns_per_v;
        t_sink[index] = $realtime + (joined[index] ? t_sink_high_ns : t_sink_low_ns);
        ramp_nominal = (joined[index] ? i_sink_high_ua : i_sink_low_ua) * 1e-6 / c_bank(index) * 1e-9;

        // comparator delay past vref, as the index simulation found it at the nominal ramp
        delay = t_nominal + slope * (v_start[index] - v_ref) - (v_start[index] - vref_meas_v) / ramp_nominal;

        trip_token[index]++;
        if (ramp(index) > 0.0 && vref > V_SINK_FLOOR) begin
            t_done[index] = t_sink[index] + (v_start[index] - vref) / ramp(index) + delay;
            if (t_done[index] < $realtime)
                t_done[index] = $realtime;
            fork
                trip(index, trip_token[index], t_done[index] - $realtime);
            join_none
        end
    endtask

    task automatic trip(input integer index, input integer token, input real wait_ns);
        #(wait_ns);
        if (token == trip_token[index] && dis[index]) begin
            tripped[index] = 1'b1;
            done[index] = 1'b1;
        end
    endtask

    task automatic end_discharge(input integer index);
        real v_ref, q_cmp, per_volt, end_offset, end_slope;
        v_ref = joined[index] ? v_start_ref_high_v : v_start_ref_low_v;
        end_offset = joined[index] ? end_offset_high_v : end_offset_low_v;
        end_slope = joined[index] ? end_high_per_v : end_low_per_v;

        // comparator supply current above the disabled state, by output state
        if (tripped[index])
            q_cmp = i_cmp_above_ua * (t_done[index] - t_enable[index]) + i_cmp_below_ua * ($realtime - t_done[index]);
        else
            q_cmp = i_cmp_above_ua * ($realtime - t_enable[index]);
        q_phase += q_cmp * 1e-15;

        // gate charge, leakage and the rest of the cell, against the start of discharge
        per_volt = q_gate_fc_per_v + q_leak_fc_per_v;
        q_phase += per_volt * 1e-15 * (v_start[index] - v_ref);
        q_phase += (rest_charge(joined[index], v_start[index]) - rest_charge(joined[index], v_ref)) * 1e-15;

        // end of discharge against its start
        if (tripped[index])
            v_bank[index] = vref + end_offset + end_slope * (v_start[index] - v_ref);
        else if ($realtime > t_sink[index])
            v_bank[index] = v_start[index] - ramp(index) * ($realtime - t_sink[index]);
        if (v_bank[index] < 0.0)
            v_bank[index] = 0.0;

        trip_token[index]++;
        tripped[index] = 1'b0;
        done[index] = 1'b0;
    endtask

    // the range joins the 6 pF part at 0 V, and a release shorts it and leaves the bank as it was
    task automatic change_range(input integer index, input logic level);
        if (level && !joined[index])
            v_bank[index] = v_bank[index] * c_bank_low_pf / c_bank_high_pf;
        joined[index] = level;
    endtask

    // one phase ends where any rch, sup or dis line moves
    task automatic end_phase();
        real i_static;
        i_static = 3.0 * i_cell_static_ua + i_bias_static_ua;
        q_phase += i_static * 1e-6 * ($realtime - t_phase) * 1e-9;
        q_phase += c_couple_now * (vdde_boundary - vdde);
        q_rail_pc = q_phase * 1e12;
        q_phase = 0.0;
        t_phase = $realtime;
        vdde_boundary = vdde;
    endtask

    // lines that move together are all seen before the model acts
    always @(rch, sup, dis, snk, hi) begin
        #0;
        for (int index = 0; index < 3; index++) begin
            if (rch_seen[index] && !rch[index]) end_recharge(index);
            if (sup_seen[index] && !sup[index]) end_supply(index);
            if (dis_seen[index] && !dis[index]) end_discharge(index);
        end

        if ((rch ^ rch_seen) != 0 || (sup ^ sup_seen) != 0 || (dis ^ dis_seen) != 0)
            end_phase();

        for (int index = 0; index < 3; index++) begin
            if (hi[index] != hi_seen[index]) change_range(index, hi[index]);
            if (!rch_seen[index] && rch[index]) t_recharge[index] = $realtime;
            if (!sup_seen[index] && sup[index]) start_supply(index);
            if (!dis_seen[index] && dis[index]) start_discharge(index);
            if (!snk_seen[index] && snk[index] && dis[index]) start_sink(index);
        end

        rch_seen = rch;
        sup_seen = sup;
        dis_seen = dis;
        snk_seen = snk;
        hi_seen  = hi;
    end

endmodule
