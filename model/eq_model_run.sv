`timescale 1ns / 1ps

// eq_sequencer and eq_model with one engine load charge per phase from a file
//   +eq_params=FILE  +loads=FILE  +out=FILE  +range_high=0|1  +vdd=V  +settle=PHASES
// The first load is held through the start and the settle phases, then every line of
// the load file is one supply phase, and out gets "phase load_pc rail_pc" for each.
module eq_model_run;

    localparam real PERIOD = 1000.0 / 30.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic       range_req = 1'b1;
    logic [2:0] done;
    logic [2:0] rch, sup, dis, snk, hi;
    logic       alarm, range_ready;

    real vdd = 1.2;
    real vss = 0.0;
    real vref = 0.75;
    real ibias = 10.0;
    real vdde, q_load_pc, q_rail_pc;

    eq_sequencer sequencer (.*);

    eq_model model (
        .vdd(vdd), .vss(vss), .vdde(vdde), .vref(vref), .ibias(ibias),
        .rch_a(rch[0]), .sup_a(sup[0]), .dis_a(dis[0]), .snk_a(snk[0]), .hi_a(hi[0]), .done_a(done[0]),
        .rch_b(rch[1]), .sup_b(sup[1]), .dis_b(dis[1]), .snk_b(snk[1]), .hi_b(hi[1]), .done_b(done[1]),
        .rch_c(rch[2]), .sup_c(sup[2]), .dis_c(dis[2]), .snk_c(snk[2]), .hi_c(hi[2]), .done_c(done[2]),
        .q_load_pc(q_load_pc), .q_rail_pc(q_rail_pc)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    real    loads [$];
    string  load_path, out_path;
    integer load_file, out_file, count, range_high, settle, phase;
    real    value;

    initial begin
        if (!$value$plusargs("loads=%s", load_path) || !$value$plusargs("out=%s", out_path))
            $fatal(1, "eq_model_run: +loads=FILE and +out=FILE are needed");
        if (!$value$plusargs("range_high=%d", range_high))
            range_high = 1;
        if (!$value$plusargs("settle=%d", settle))
            settle = 60;
        if ($value$plusargs("vdd=%f", value))
            vdd = value;

        // loads, one per line
        load_file = $fopen(load_path, "r");
        if (load_file == 0)
            $fatal(1, "eq_model_run: cannot open %s", load_path);
        while (!$feof(load_file)) begin
            count = $fscanf(load_file, "%f\n", value);
            if (count == -1)
                break;
            if (count != 1)
                $fatal(1, "eq_model_run: unreadable line %0d of %s", loads.size() + 1, load_path);
            loads.push_back(value);
        end
        $fclose(load_file);
        if (loads.size() == 0)
            $fatal(1, "eq_model_run: no load in %s", load_path);
        out_file = $fopen(out_path, "w");
        if (out_file == 0)
            $fatal(1, "eq_model_run: cannot write %s", out_path);

        // reset, enable, start and settle at the first load
        q_load_pc = loads[0];
        range_req = (range_high != 0);
        #(3 * PERIOD) rst_n = 1'b1;
        @(posedge clk) #5 en = 1'b1;
        repeat (settle) @(rch);

        // one load a phase; the rail charge of a phase is published as the next one starts
        for (phase = 0; phase < loads.size(); phase++) begin
            #1 q_load_pc = loads[phase];
            @(rch);
            #1 $fwrite(out_file, "%0d %.9e %.9e\n", phase, loads[phase], q_rail_pc);
        end
        $fclose(out_file);
        if (alarm)
            $fatal(1, "eq_model_run: alarm raised, a discharge ended without done");
        $finish;
    end

endmodule
