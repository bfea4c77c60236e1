`timescale 1ns / 1ps

module eq_sequencer_tb;

    localparam real PERIOD = 1000.0 / 30.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       en = 1'b0;
    logic       range_req = 1'b1;
    logic [2:0] done;
    logic [2:0] rch, sup, dis, snk, hi;
    logic       alarm, range_ready;

    eq_sequencer dut (.*);

    always #(PERIOD / 2.0) clk = ~clk;

    integer failures = 0;
    integer unknown_outputs = 0;
    integer checks = 0;
    real    enable_time = 0.0;

    // reference model
    typedef enum {M_IDLE, M_START, M_RUN, M_FLUSH} model_mode_t;

    model_mode_t model_mode = M_IDLE;
    integer      falls = 0;
    integer      model_phase = 0;
    integer      phases_in_run = 0;
    logic        model_range = 1'b0;
    logic [2:0]  model_rch = 0, model_sup = 0, model_dis = 0, model_hi = 0;
    logic [2:0]  model_snk_flag = 0;
    logic [2:0]  model_last_range = 0, model_recharged = 0;
    logic        model_alarm = 1'b0;

    // cell a recharges in phase 1, supplies in 2, discharges in 3
    function automatic logic [2:0] cells_in(input integer phase, input integer offset);
        integer cell_index;
        logic [2:0] result;
        result = 3'b000;
        for (cell_index = 0; cell_index < 3; cell_index++)
            if ((phase - cell_index + 3) % 3 == offset)
                result[cell_index] = 1'b1;
        return result;
    endfunction

    function automatic logic model_ready(input logic request);
        return model_mode == M_RUN && model_recharged == 3'b111 &&
               model_last_range == {3{request}};
    endfunction

    task automatic model_reset();
        model_mode       = M_IDLE;
        falls            = 0;
        model_phase      = 0;
        phases_in_run    = 0;
        model_range      = 1'b0;
        model_rch        = 0;
        model_sup        = 0;
        model_dis        = 0;
        model_hi         = 0;
        model_snk_flag   = 0;
        model_last_range = 0;
        model_recharged  = 0;
        model_alarm      = 1'b0;
    endtask

    task automatic model_boundary();
        if (|(model_dis & ~done))
            model_alarm = 1'b1;

        case (model_mode)
            M_IDLE:  if (en) model_mode = M_START;
            M_START: begin
                if (en) begin
                    model_mode    = M_RUN;
                    model_phase   = 0;
                    phases_in_run = 0;
                end else begin
                    model_mode = M_FLUSH;
                end
            end
            M_RUN: begin
                if (en) begin
                    model_phase   = (model_phase + 1) % 3;
                    phases_in_run = phases_in_run + 1;
                end else begin
                    model_mode = M_FLUSH;
                end
            end
            M_FLUSH: model_mode = M_IDLE;
        endcase

        model_rch = 0;
        model_sup = 0;
        model_dis = 0;
        case (model_mode)
            M_IDLE: begin
                model_hi        = 0;
                model_recharged = 0;
            end
            M_START: begin
                model_rch        = 3'b111;
                model_hi         = 3'b111;
                model_recharged  = 3'b111;
                model_last_range = 3'b111;
            end
            M_FLUSH: begin
                model_dis       = 3'b111;
                model_recharged = 0;
            end
            M_RUN: begin
                model_range = (phases_in_run < 6) ? 1'b1 : range_req;
                model_rch   = cells_in(model_phase, 0);
                model_sup   = cells_in(model_phase, 1) & model_recharged;
                model_dis   = cells_in(model_phase, 2);
                for (int cell_index = 0; cell_index < 3; cell_index++) begin
                    if (model_rch[cell_index])
                        model_hi[cell_index] = model_range;
                    if (model_rch[cell_index]) begin
                        model_recharged[cell_index]  = 1'b1;
                        model_last_range[cell_index] = model_hi[cell_index];
                    end
                end
            end
        endcase
    endtask

    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_reset();
        end else begin
            falls = falls + 1;
            if (falls % 3 == 0)
                model_boundary();
        end
    end

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            model_snk_flag = 0;
        else
            model_snk_flag = model_dis;
    end

    // comparison
    task automatic compare(input string where);
        logic [16:0] expected, actual;
        expected = {model_rch, model_sup, model_dis, model_dis & model_snk_flag, model_hi,
                    model_alarm, model_ready(range_req)};
        actual   = {rch, sup, dis, snk, hi, alarm, range_ready};
        checks = checks + 1;
        if (actual !== expected) begin
            failures = failures + 1;
            if (failures <= 20)
                $display("mismatch %s at %0.1f ns: got %b expected %b", where, $realtime,
                         actual, expected);
        end
    endtask

    always @(negedge clk) #2 compare("after falling edge");
    always @(posedge clk) #2 compare("after rising edge");
    always @(range_req) #0.5 compare("after range request");

    // the equalizer's model answers with done; skip_done masks a cell's done to stand for a
    // comparator that misses its decision
    logic [2:0] skip_done = 3'b000;
    logic [2:0] model_done;
    real vdde, q_rail_pc;
    real q_load_pc = 0.2;

    eq_model equalizer (
        .vdd(1.2), .vss(0.0), .vdde(vdde), .vref(0.75), .ibias(10.0),
        .rch_a(rch[0]), .sup_a(sup[0]), .dis_a(dis[0]), .snk_a(snk[0]), .hi_a(hi[0]), .done_a(model_done[0]),
        .rch_b(rch[1]), .sup_b(sup[1]), .dis_b(dis[1]), .snk_b(snk[1]), .hi_b(hi[1]), .done_b(model_done[1]),
        .rch_c(rch[2]), .sup_c(sup[2]), .dis_c(dis[2]), .snk_c(snk[2]), .hi_c(hi[2]), .done_c(model_done[2]),
        .q_load_pc(q_load_pc), .q_rail_pc(q_rail_pc)
    );

    assign done = model_done & ~skip_done;

    // engine load, up to the low range's full load, new in every phase; its own seed keeps
    // the bench's other random draws as they were
    integer load_seed = 11;
    always @(sup) #5 q_load_pc = ($unsigned($random(load_seed)) % 401) / 1000.0;

    // reset test, every output known and low without a clock edge
    task automatic check_reset(input string where);
        logic [16:0] outputs;
        outputs = {rch, sup, dis, snk, hi, alarm, range_ready};
        for (int bit_index = 0; bit_index < 17; bit_index++)
            if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz)
                unknown_outputs = unknown_outputs + 1;
        if (outputs !== 17'b0) begin
            failures = failures + 1;
            $display("outputs not low after reset %s: %b", where, outputs);
        end
    endtask

    task automatic wait_phases(input integer count);
        repeat (3 * count) @(negedge clk);
    endtask

    task automatic move_range(input logic level);
        @(posedge clk);
        #($urandom_range(5, 12));
        range_req = level;
    endtask

    initial begin

        // registers power up unknown until the reset edge
        #2 rst_n = 1'b0;
        #5 check_reset("at power-up");
        #40 rst_n = 1'b1;

        // idle while disabled
        wait_phases(3);

        // start, then high range while range_req is low
        @(posedge clk) #5;
        range_req = 1'b0;
        en = 1'b1;
        wait_phases(8);

        // range moves at random points inside phases
        repeat (12) begin
            move_range(~range_req);
            wait_phases($urandom_range(1, 7));
        end

        // disable, flush, idle, then enable again
        @(posedge clk) #4 en = 1'b0;
        wait_phases(4);
        @(posedge clk) #4 en = 1'b1;
        wait_phases(10);

        // enable dropped inside the start phase
        @(posedge clk) #4 en = 1'b0;
        wait_phases(3);
        @(posedge clk) #4 en = 1'b1;
        wait_phases(1);
        @(negedge clk) #4 en = 1'b0;
        wait_phases(4);
        @(posedge clk) #4 en = 1'b1;
        wait_phases(8);

        // missed comparator decision sets a sticky alarm
        skip_done[1] = 1'b1;
        wait_phases(4);
        skip_done[1] = 1'b0;
        wait_phases(6);
        if (!alarm) begin
            failures = failures + 1;
            $display("alarm not set after a missed done");
        end

        // asynchronous reset while running, between clock edges
        @(posedge clk) #9 rst_n = 1'b0;
        #1 check_reset("while running");
        #30 rst_n = 1'b1;
        wait_phases(12);

        // dead comparators raise alarm within 400 ns of enable
        @(posedge clk) #4 en = 1'b0;
        wait_phases(2);
        @(posedge clk) #9 rst_n = 1'b0;
        #30 rst_n = 1'b1;
        skip_done = 3'b111;
        @(posedge clk) #4 en = 1'b1;
        enable_time = $realtime;
        wait (alarm === 1'b1 || $realtime > enable_time + 450.0);
        if (alarm !== 1'b1 || $realtime > enable_time + 400.0) begin
            failures = failures + 1;
            $display("alarm %0.1f ns after an enable with dead comparators", $realtime - enable_time);
        end
        skip_done = 3'b000;
        wait_phases(2);

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
