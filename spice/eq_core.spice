* three staggered cells, the shared bias and the engine rail capacitor
.include eq_cell.spice
.include ../build/xschem/eq_bias.spice

.subckt eq_core vdd vss vdde vref ibias
+ rch_a sup_a dis_a snk_a hi_a done_a
+ rch_b sup_b dis_b snk_b hi_b done_b
+ rch_c sup_c dis_c snk_c hi_c done_c
xbias vdd vss ibias vbn vbc vbp eq_bias
xa vdd vss vdde vref vbn vbc vbp rch_a sup_a dis_a snk_a hi_a done_a eq_cell
xb vdd vss vdde vref vbn vbc vbp rch_b sup_b dis_b snk_b hi_b done_b eq_cell
xc vdd vss vdde vref vbn vbc vbp rch_c sup_c dis_c snk_c hi_c done_c eq_cell

* engine rail reservoir, ten 1 pF units
* 10 pF carries the engine's clock-edge bursts and keeps the handover gap short of a dip
xrail0 vdde vss cap_cmim w=25.8e-6 l=25.8e-6 m=1
xrail1 vdde vss cap_cmim w=25.8e-6 l=25.8e-6 m=1
xrail2 vdde vss cap_cmim w=25.8e-6 l=25.8e-6 m=1
xrail3 vdde vss cap_cmim w=25.8e-6 l=25.8e-6 m=1
xrail4 vdde vss cap_cmim w=25.8e-6 l=25.8e-6 m=1
xrail5 vdde vss cap_cmim w=25.8e-6 l=25.8e-6 m=1
xrail6 vdde vss cap_cmim w=25.8e-6 l=25.8e-6 m=1
xrail7 vdde vss cap_cmim w=25.8e-6 l=25.8e-6 m=1
xrail8 vdde vss cap_cmim w=25.8e-6 l=25.8e-6 m=1
xrail9 vdde vss cap_cmim w=25.8e-6 l=25.8e-6 m=1
.ends eq_core
