* one eq_cell in each range: end of discharge, trip and cell charge against the start of discharge
* the driver adds the corner header, the cell netlists, the stdcells and eq_cell before this body

* the bank starts its discharges from three engine rail levels, vdde_a to vdde_c
.param vdde_a='vdd-0.05' vdde_b='vdd-0.2' vdde_c='vdd-0.3' e=0.2n
* share of a phase's engine charge that comes off the reservoir, bank over bank plus 10 pF reservoir
.param share_low='2/(2+10)' share_high='8/(8+10)'

vsup_src sup_src 0 pulse(0 {vdd} 1n {e} {e} {100n-e} 300n)
vdis_src dis_src 0 pulse(0 {vdd} 100n {e} {e} {100n-e} 300n)
vsnk_src snk_src 0 pulse(0 {vdd} 116.7n {e} {e} {83.3n-e} 300n)
vrch_src rch_src 0 pulse(0 {vdd} 200n {e} {e} {100n-e} 300n)
vhi_src hi_src 0 {vdd}
vlo_src lo_src 0 0
vlogic logic 0 {vdd}
xbuf_sup sup sup_src logic 0 sg13g2_buf_1
xbuf_dis dis dis_src logic 0 sg13g2_buf_1
xbuf_snk snk snk_src logic 0 sg13g2_buf_1
xbuf_rch rch rch_src logic 0 sg13g2_buf_1
xbuf_hi hi hi_src logic 0 sg13g2_buf_1
xbuf_lo lo lo_src logic 0 sg13g2_buf_1

* engine rail as the whole circuit moves it: up as the next bank joins, then down a third of its
* droop at each rising clock edge to the window's level; a load that leaves the bank at that level
* droops the rail by (vdd - level) times the share
* the step up waits until this cell's supply path, 1 ns late here, has opened, and the level moves in
* the supply phase of the cycle before each window, so that no window holds its coupling
vlevel level 0 pwl(0 {vdde_a} 602n {vdde_a} 604n {vdde_b} 1202n {vdde_b} 1204n {vdde_c})
vshape shape 0 pwl(0 0 2n 0 4n 1 16.7n 1 17.7n {2/3} 50n {2/3} 51n {1/3} 83.3n {1/3} 84.3n 0 100n 0) r=0
brail_low rail_src_low 0 v = v(level) + ({vdd} - v(level)) * {share_low} * v(shape)
brail_high rail_src_high 0 v = v(level) + ({vdd} - v(level)) * {share_high} * v(shape)
vreference reference 0 {vref}

* low range
vdd_low vdd_low 0 {vdd}
rdd_low vdd_low cvdd_low 1
vmeter_low rail_src_low rail_low 0
rdde_low rail_low vdde_low 1
rref_low reference vref_low 1k
ibias_low cvdd_low ibias_low 10u
xbias_low cvdd_low 0 ibias_low vbn_low vbc_low vbp_low eq_bias
xlow cvdd_low 0 vdde_low vref_low vbn_low vbc_low vbp_low rch sup dis snk lo done_low eq_cell
cdone_low done_low 0 10f

* high range
vdd_high vdd_high 0 {vdd}
rdd_high vdd_high cvdd_high 1
vmeter_high rail_src_high rail_high 0
rdde_high rail_high vdde_high 1
rref_high reference vref_high 1k
ibias_high cvdd_high ibias_high 10u
xbias_high cvdd_high 0 ibias_high vbn_high vbc_high vbp_high eq_bias
xhigh cvdd_high 0 vdde_high vref_high vbn_high vbc_high vbp_high rch sup dis snk hi done_high eq_cell
cdone_high done_high 0 10f

.control
set num_threads=1
save logic xlow.bank xhigh.bank done_low done_high vref_low vref_high i(vdd_low) i(vdd_high) i(vmeter_low) i(vmeter_high)
+ snk xlow.sink_on xhigh.sink_on
tran 0.1n 1800n 0 0.5n
let half = v(logic)[0]/2
let marker = -1e30

* each window holds one supply, its discharge and the next recharge, from 300 ns, 900 ns and 1500 ns
foreach range low high
  let index = 0
  foreach window a b c
    let t0 = 400n + 600n*index
    let index = index + 1
    let tw = t0 - 100n
    let te = t0 + 98n
    let ts = t0 + 10n
    let tr = t0 + 199n
    let tp = t0 - 101n
    let tq = t0 + 200n
    let tx = t0 + 100n
    let tsa = tw + 10n
    let tsb = t0 - 10n
    let vstart = marker
    let vend = marker
    let vrch = marker
    let tdone = marker
    let tsnk = marker
    let qwin = marker
    let qrch = marker
    let istat = marker
    let vprev = marker
    let qsup = marker
    let tsink = marker
    meas tran vstart find v(x{$range}.bank) at=$&ts
    meas tran vend find v(x{$range}.bank) at=$&te
    meas tran vrch find v(x{$range}.bank) at=$&tr
    meas tran vprev find v(x{$range}.bank) at=$&tp
    meas tran qsup integ i(vmeter_{$range}) from=$&tw to=$&t0
    meas tran tsink when v(x{$range}.sink_on)=half rise=1 from=$&t0 to=$&te
    meas tran tsnk when v(snk)=half rise=1 from=$&t0 to=$&te
    meas tran tdone when v(done_{$range})=half rise=1 from=$&t0 to=$&te
    meas tran qwin integ i(vdd_{$range}) from=$&tw to=$&tq
    meas tran qrch integ i(vdd_{$range}) from=$&tx to=$&tq
    meas tran istat avg i(vdd_{$range}) from=$&tsa to=$&tsb
    echo "cell_{$range}_{$window}_v_start = $&vstart"
    echo "cell_{$range}_{$window}_v_end = $&vend"
    echo "cell_{$range}_{$window}_v_recharged = $&vrch"
    echo "cell_{$range}_{$window}_t_boundary = $&t0"
    echo "cell_{$range}_{$window}_t_snk = $&tsnk"
    echo "cell_{$range}_{$window}_t_sink_on = $&tsink"
    echo "cell_{$range}_{$window}_v_before_supply = $&vprev"
    echo "cell_{$range}_{$window}_q_supply = $&qsup"
    echo "cell_{$range}_{$window}_t_done = $&tdone"
    echo "cell_{$range}_{$window}_q_window = $&qwin"
    echo "cell_{$range}_{$window}_q_recharge = $&qrch"
    echo "cell_{$range}_{$window}_i_supply = $&istat"
  end
end
let vreference = v(vref_low)[0]
echo "cell_vref = $&vreference"
.endc
.end
