* capacitance from the engine rail to the chip rail, three eq_cells held in recharge, supply and discharge
* the driver adds the corner header, the cell netlists, eq_cell and the engine rail reservoir on node reservoir

.param level='vdd-0.15' f=1meg
vreference reference 0 {vref}
rreference reference vref 1k
vhigh high 0 {vdd}
vlow low 0 0

* one set of three cells in each range, each set on its own chip and engine rails
.subckt cells vdd_source vdde_source vref hi
rsupply vdd_source vdd 1
rrail vdde_source vdde 1
ibias vdd ibias 10u
xbias vdd 0 ibias vbn vbc vbp eq_bias
rhigh_in vdd_source high_in 1k
rlow_in 0 low_in 1k
rhi hi hi_in 1k
xrecharge vdd 0 vdde vref vbn vbc vbp high_in low_in low_in low_in hi_in done_r eq_cell
xsupply vdd 0 vdde vref vbn vbc vbp low_in high_in low_in low_in hi_in done_s eq_cell
xdischarge vdd 0 vdde vref vbn vbc vbp low_in low_in high_in low_in hi_in done_d eq_cell
.ends cells

vdd_low vdd_low 0 {vdd}
vdde_low vdde_low 0 dc {level} ac 1
xlow vdd_low vdde_low vref low cells
vdd_high vdd_high 0 {vdd}
vdde_high vdde_high 0 dc {level} ac 1
xhigh vdd_high vdde_high vref high cells

vreservoir reservoir 0 dc {level} ac 1

* the isolated bank of the discharging cell starts where a discharge leaves it
.nodeset v(xlow.xdischarge.bank)={vref-0.05} v(xhigh.xdischarge.bank)={vref-0.05}

.control
set num_threads=1
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let c_low = imag(i(vdd_low))/w
let c_high = imag(i(vdd_high))/w
let c_rail = -imag(i(vreservoir))/w
echo "coupling_c_low = $&c_low"
echo "coupling_c_high = $&c_high"
echo "coupling_c_reservoir = $&c_rail"
.endc
.end
