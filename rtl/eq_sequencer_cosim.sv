// bits msb first as d_cosim lists them: stimulus {clk, rst_n, en, range_req, done_a, done_b, done_c}, controls {rch, sup, dis, snk, hi of cell a, then b, then c, alarm, range_ready}
module eq_sequencer_cosim (
    input  logic [6:0]  stimulus,
    output logic [16:0] controls
);

    logic [2:0] rch, sup, dis, snk, hi;
    logic       alarm, range_ready;

    eq_sequencer sequencer (
        .clk         (stimulus[6]),
        .rst_n       (stimulus[5]),
        .en          (stimulus[4]),
        .range_req   (stimulus[3]),
        .done        ({stimulus[0], stimulus[1], stimulus[2]}),
        .rch         (rch),
        .sup         (sup),
        .dis         (dis),
        .snk         (snk),
        .hi          (hi),
        .alarm       (alarm),
        .range_ready (range_ready)
    );

    assign controls = {rch[0], sup[0], dis[0], snk[0], hi[0],
                       rch[1], sup[1], dis[1], snk[1], hi[1],
                       rch[2], sup[2], dis[2], snk[2], hi[2],
                       alarm, range_ready};

endmodule
