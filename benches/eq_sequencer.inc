* eq_sequencer co-simulated through XSPICE d_cosim and Verilator
* build the library with "make cosim"; decks run by hand must have $ROOT
* replaced by the project root first, because d_cosim does not expand it

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt eq_sequencer_cosim vdd vss clk rst_n en range_req done_a done_b done_c
+ rch_a sup_a dis_a snk_a hi_a rch_b sup_b dis_b snk_b hi_b
+ rch_c sup_c dis_c snk_c hi_c alarm range_ready
+ params: vth={vdd/2}

* inputs
ainputs [%vd(clk vss) %vd(rst_n vss) %vd(en vss) %vd(range_req vss)
+ %vd(done_a vss) %vd(done_b vss) %vd(done_c vss)]
+ [d_clk d_rst_n d_en d_range_req d_done_a d_done_b d_done_c] to_logic
.model to_logic adc_bridge in_low={vth} in_high={vth} rise_delay=10p fall_delay=10p

* logic, vector bits msb first as listed in rtl/eq_sequencer_cosim.sv
asequencer [d_clk d_rst_n d_en d_range_req d_done_a d_done_b d_done_c]
+ [d_rch_a d_sup_a d_dis_a d_snk_a d_hi_a d_rch_b d_sup_b d_dis_b d_snk_b d_hi_b
+ d_rch_c d_sup_c d_dis_c d_snk_c d_hi_c d_alarm d_range_ready] sequencer
.model sequencer d_cosim simulation="$ROOT/build/cosim/eq_sequencer.so" delay=100p

* outputs
aoutputs [d_rch_a d_sup_a d_dis_a d_snk_a d_hi_a d_rch_b d_sup_b d_dis_b d_snk_b d_hi_b
+ d_rch_c d_sup_c d_dis_c d_snk_c d_hi_c d_alarm d_range_ready]
+ [rch_a_ideal sup_a_ideal dis_a_ideal snk_a_ideal hi_a_ideal
+ rch_b_ideal sup_b_ideal dis_b_ideal snk_b_ideal hi_b_ideal
+ rch_c_ideal sup_c_ideal dis_c_ideal snk_c_ideal hi_c_ideal alarm range_ready] to_level
.model to_level dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=100p t_fall=100p

* cell control drivers
xbuf_rch_a rch_a rch_a_ideal vdd vss sg13g2_buf_1
xbuf_sup_a sup_a sup_a_ideal vdd vss sg13g2_buf_1
xbuf_dis_a dis_a dis_a_ideal vdd vss sg13g2_buf_1
xbuf_snk_a snk_a snk_a_ideal vdd vss sg13g2_buf_1
xbuf_hi_a hi_a hi_a_ideal vdd vss sg13g2_buf_1
xbuf_rch_b rch_b rch_b_ideal vdd vss sg13g2_buf_1
xbuf_sup_b sup_b sup_b_ideal vdd vss sg13g2_buf_1
xbuf_dis_b dis_b dis_b_ideal vdd vss sg13g2_buf_1
xbuf_snk_b snk_b snk_b_ideal vdd vss sg13g2_buf_1
xbuf_hi_b hi_b hi_b_ideal vdd vss sg13g2_buf_1
xbuf_rch_c rch_c rch_c_ideal vdd vss sg13g2_buf_1
xbuf_sup_c sup_c sup_c_ideal vdd vss sg13g2_buf_1
xbuf_dis_c dis_c dis_c_ideal vdd vss sg13g2_buf_1
xbuf_snk_c snk_c snk_c_ideal vdd vss sg13g2_buf_1
xbuf_hi_c hi_c hi_c_ideal vdd vss sg13g2_buf_1

.ends eq_sequencer_cosim
