* eq_comparator supply current in each output state while enabled, and disabled
* the driver adds the corner header and the cell netlists before this body

vaux vdda 0 {vdd}
ibn vdda vbn 10u
xbn vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
ibp vbp 0 10u
xbp vbp vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vreference reference 0 {vref}
rref reference vref 1k

* en through two inverters; the bank sits 50 mV above vref and then 20 mV below
ven en_drive 0 pwl(0 0 50n 0 50.05n {vdd} 250n {vdd} 250.05n 0)
xinv1p en_b en_drive vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv1n en_b en_drive 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv2p en en_b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv2n en en_b 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
vbank bank_drive 0 pwl(0 {vdd} 20n {vdd} 30n {vref+0.05} 150n {vref+0.05} 151n {vref-0.02})
rbank bank_drive bank 100
cbank bank 0 10p
vdd_cmp vdd_cmp 0 {vdd}
xdut vdd_cmp 0 bank vref vbn vbp en done eq_comparator
cdone done 0 10f

.control
set num_threads=1
save i(vdd_cmp) done
tran 0.1n 280n 0 0.5n
meas tran i_off avg i(vdd_cmp) from=5n to=45n
meas tran i_above avg i(vdd_cmp) from=90n to=150n
meas tran i_below avg i(vdd_cmp) from=190n to=250n
meas tran done_above max v(done) from=90n to=150n
meas tran done_below min v(done) from=190n to=250n
echo "comparator_i_off = $&i_off"
echo "comparator_i_above = $&i_above"
echo "comparator_i_below = $&i_below"
echo "comparator_done_above = $&done_above"
echo "comparator_done_below = $&done_below"
.endc
.end
