* eq_switches and eq_sink: on-resistance, leakage, gate charge against the bank level, sink current
* the driver adds the corner header, the cell netlists and the stdcells before this body

vdd vdd 0 {vdd}
vdde vdde 0 {vdd-0.1}

* recharge switch closed, 10 uA out of the bank
x1 vdd 0 vdde bank1 bank1 vdd 0 0 0 eq_switches
itest1 bank1 0 10u

* supply pair closed, 10 uA from the bank into vdde held at 0.95 V
x2 vdd 0 vdde2 bank2 bank2 0 vdd vdd 0 eq_switches
vdde2 vdde2 0 0.95
itest2 0 bank2 10u

* recharge switch open in the discharge state, bank 125 mV apart, own supplies
vdd5 vdd5 0 {vdd}
vdd6 vdd6 0 {vdd}
x5 vdd5 0 vdde bank5 bank5 0 vdd 0 vdd eq_switches
x6 vdd6 0 vdde bank6 bank6 0 vdd 0 vdd eq_switches
vbank5 bank5 0 {vdd-0.1}
vbank6 bank6 0 {vdd-0.225}

* sink current at the trip level in each range
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u
xbias bias_supply 0 ibias vbn vbc vbp eq_bias
vtrip trip 0 {vref}
vsink_low trip bank_low 0
vsink_high trip bank_high 0
xsink_low vdd 0 bank_low vbn vbc 0 vdd 0 eq_sink
xsink_high vdd 0 bank_high vbn vbc vdd vdd 0 eq_sink

* cycles with the bank sunk to 0.75 V in discharge, engine rail 125 mV apart
vin_rch in_rch 0 pulse(0 {vdd} 20n 1n 1n 99n 300n)
vin_hold in_hold 0 pulse(0 {vdd} 130n 1n 1n 169n 300n)
vin_sup in_sup 0 pulse(0 {vdd} 130n 1n 1n 69n 300n)
xbuf_rch rch7 in_rch vdd 0 sg13g2_buf_1
xbuf_hold hold7 in_hold vdd 0 sg13g2_buf_1
xbuf_sup sup7 in_sup vdd 0 sg13g2_buf_1
vdd8 vdd8 0 {vdd}
vdd9 vdd9 0 {vdd}
vdde8 vdde8 0 {vdd-0.1}
vdde9 vdde9 0 {vdd-0.225}
vref8 vref8 0 {vref}
vsink sink8 0 pulse(0 1 205n 1n 1n 80n 300n)
x8 vdd8 0 vdde8 bank8 bank6_8 rch7 hold7 sup7 0 eq_switches
x9 vdd9 0 vdde9 bank9 bank6_9 rch7 hold7 sup7 0 eq_switches
cbank8 bank8 0 2p
cbank9 bank9 0 2p
ssink8 bank8 vref8 sink8 0 sink
ssink9 bank9 vref8 sink8 0 sink
c6_8 bank8 bank6_8 6p
c6_9 bank9 bank6_9 6p
cplate8 bank6_8 0 60f
cplate9 bank6_9 0 60f
.model sink sw vt=0.5 vh=0.1 ron=200 roff=1e12

* vdde-side driver, supply switch toggled onto a floating bank
vdde4 vdde4 0 {vdd-0.1}
vpulse4 in4 0 pulse(0 {vdd} 20n 1n 1n 99n 300n)
xbuf4 sup4 in4 vdd 0 sg13g2_buf_1
x4 vdd 0 vdde4 bank4 bank4 0 vdd sup4 0 eq_switches
cbank4 bank4 0 2p

.control
set num_threads=1
op
let r_recharge = (v(vdd) - v(bank1))/10u
let r_supply = (v(bank2) - v(vdde2))/10u
let i_leak_upper = i(vdd5)
let i_leak_lower = i(vdd6)
let i_sink_low = i(vsink_low)
let i_sink_high = i(vsink_high)
let i_bias = i(vbias_supply)
echo "bias_i_supply = $&i_bias"
echo "switches_r_recharge = $&r_recharge"
echo "switches_r_supply = $&r_supply"
echo "switches_i_leak_upper = $&i_leak_upper"
echo "switches_i_leak_lower = $&i_leak_lower"
echo "sink_i_low = $&i_sink_low"
echo "sink_i_high = $&i_sink_high"

save i(vdd8) i(vdd9) i(vdde4)
tran 0.1n 620n 0 0.5n
meas tran q_upper integ i(vdd8) from=310n to=610n
meas tran q_lower integ i(vdd9) from=310n to=610n
meas tran q_vdde integ i(vdde4) from=310n to=610n
echo "switches_q_cycle_upper = $&q_upper"
echo "switches_q_cycle_lower = $&q_lower"
echo "switches_q_gate_vdde = $&q_vdde"
echo "switches_dv_level = 0.125"
.endc
.end
