# nelvane

Nelvane is a switched-capacitor current equalizer on IHP SG13G2. It sits between the chip rail (vdd) and the rail of
an AES-CCM engine (vdde) and hides the engine's data from the supply pin. Three cells each hold a capacitor bank
(2 pF, joined by 6 pF in the high range). A cell spends one 100 ns phase connected to vdd (recharge), one connected
alone to vdde (supply) and one being discharged by a current sink until a comparator finds the bank at
vref = 0.75 V (discharge). The cells are staggered by one phase, so every recharge starts from 0.75 V and draws the
same charge from vdd whatever the engine used.

```
            clk 30 MHz, rst_n, en, range_req
                      |
               eq_sequencer (SystemVerilog; d_cosim with Verilator in ngspice)
                      |  rch sup dis snk hi per cell     done per cell, alarm, range_ready
  ibias -> eq_bias ---+---------------------------------------------+
                      |                                             |
      vdd --+-- eq_cell a --+-- eq_cell b --+-- eq_cell c --+-- vdde (engine rail, 10 pF reservoir)

  eq_cell:  eq_dead_time -> eq_switches (recharge switch, series supply pair, range switch, drivers)
            eq_cap_bank (2 pF + 6 pF cap_cmim, 6 pF bottom plates switched), eq_sink (cascoded, 20 or 80 uA)
            eq_comparator (two-stage, NMOS input pair, steered second stage) -> done -> eq_sink
```

## Design

Every control of a cell falls at the phase boundary and rises 0.4 to 0.7 ns later (eq_dead_time), so no two switches
that must not conduct together ever do. The supply path is a series pair. Its bank-side PMOS (20 um) sits in a well
on the bank and is driven from vdd, and it only moves while its channel sits at vref or at vdd, so its gate charge
carries no data. Its vdde-side PMOS is driven from vdde and closes in the supply phase only, and its well is switched
to the higher of the middle node and vdde, so no junction of the pair faces vdd. A 10 pF reservoir on vdde carries
the engine's clock-edge bursts and the handover gap.

The bank is eight 1 pF cap_cmim units with their top plates on the bank. Two have their bottom plates on vss, and
six have theirs on bank6. In the high range a 10 um NMOS ties bank6 to vss, so the whole 8 pF recharges, supplies
and discharges. In the low range an 8 um PMOS shorts bank6 to the bank instead, so the 6 pF part holds 0 V and takes
no part in any cycle, and nothing of it faces vdd. The range changes only as a cell starts a recharge, when its bank
sits at the end of a discharge. A join costs about 8 pC and a release about 50 fC once, and neither carries data.

The sink starts on the first rising clock edge of the discharge phase, 16.7 ns after the boundary, when the
comparator has settled, and its switches sit below their cascodes. It draws 20 uA in the low range and 80 uA in the
high range from 2/1 unit mirror fingers, so the bank falls by about 10 mV/ns in both. The comparator's second stage
steers one constant tail current between its branches, so its supply current does not depend on when it trips.
Every enable starts with one phase in which all three cells recharge with their 6 pF parts joined, then two cycles
in the high range, which fill vdde before a 2 pF bank has to. The first discharge after an enable therefore starts
from a recharged bank, so a dead bias current or reference raises alarm at the end of the first phase after the
start phase. A disable ends with one phase in which all three cells discharge, so no bank enters a recharge holding
the engine's data. doc/design_review.rst keeps the review of the plan and what covers each finding, and
doc/design_failures.rst the failures met on the way.

The datasheet (doc/datasheet.rst) describes the IP for an SoC integrator: pins, timing, operating conditions, every
locked row with its source and run, and plots of the rail charge, headroom and start-up.

## Results

The figures below were printed by the whole `signoff run signoff/nelvane.toml` in `.ci/run` on a clean clone of
commit d4a8563 (every transistor figure the same as in the clean-clone run of commit 408babb), at the corners typical (tt, 1.2 V, 27 C), slow_cold (ss with wcs passives, 1.08 V, -40 C),
slow_hot (ss with wcs passives, 1.08 V, 85 C) and fast_cold (ff with bcs passives, 1.32 V, -40 C), with five fixed-seed mismatch samples at typical (and at slow_hot for the comparator) where a
row asks for them. eq_switches, eq_cap_bank, eq_sink and eq_comparator are simulated from their extracted layouts
(capacitance only) in all three cells, and eq_bias, eq_dead_time, the kit stdcells of the engine stand-in and the
sequencer's output buffers from their netlists. Rows 6 and 7 come from the real-number model, whose parameters
model_slope and model_step simulate on those blocks at the same corner; their figures come from the `signoff sim` runs
of model_slope and model_step at the four corners on commit f1b8967, whose circuits are those of commit d4a8563 (the
whole-circuit half of model_step printed the same step as in its CI run). Worst
means the worst corner or sample, and the range is that of every corner and sample the row runs. Every unmet row
stands in `signoff/pending` with its reason.

| Row | Limit | Worst figure | Where | Range | Status |
|---|---|---|---|---|---|
| function_typical: data-dependent rail charge, both ranges | at most 2 % | 0.79 % | typical | | met |
| function | at most 2 % | 1.04 % | slow_cold | 0.79 to 1.04 % | met |
| (1) step_high, 1 pC step, high range | at most 20 fC | 5.54 fC | slow_hot | 1.28 to 5.54 fC | met |
| (1) step_high_mismatch | at most 20 fC | 1.55 fC | typical, sample 2 | 0.49 to 1.55 fC | met |
| (1) step_high_stretch | at most 10 fC | 5.54 fC | slow_hot | 1.28 to 5.54 fC | met (stretch) |
| (2) step_low, 0.25 pC step, low range | at most 5 fC | 1.67 fC | fast_cold | 0.81 to 1.67 fC | met |
| (2) step_low_mismatch | at most 5 fC | 1.31 fC | typical, sample 5 | 0.74 to 1.31 fC | met |
| (3) headroom, lowest vdde at full load and 1.08 V | at least 0.80 V | 0.826 V | fast_cold, high range | 0.826 to 0.873 V | met |
| (3) headroom_mismatch | at least 0.80 V | 0.847 V | typical, high range, sample 5 | 0.847 to 0.856 V | met |
| (4) startup_rail | at most 1000 ns | 753 ns | slow_cold, high range | 252 to 753 ns | met |
| (4) startup_charge | at most 2 % | 0.08 % | slow_cold, low range | 0.01 to 0.08 % | met |
| (4) startup_rail_mismatch | at most 1000 ns | 352 ns | typical, high range, sample 3 | 254 to 352 ns | met |
| (4) startup_charge_mismatch | at most 2 % | 1.21 % | typical, high range, sample 5 | 0.17 to 1.21 % | met |
| (5) rail_current, high range, 1.2 V | at most 130 uA | 89.6 uA | typical | | met |
| (6) model_slope_high, model | at most 0.02 | 0.0100 | slow_cold | 0.0062 to 0.0100 | met |
| (6) model_slope_low, model | at most 0.02 | 0.0197 | slow_cold | 0.0061 to 0.0197 | met |
| (6) model_slope_high_stretch, model_slope_low_stretch | at most 0.005 | 0.0100, 0.0197 | slow_cold | | missed (stretch) |
| (7) model_agreement, model against the whole circuit | at most 10 fC | 10.09 fC | slow_cold | 4.90 to 10.09 fC | missed at slow_cold |
| sequencer_bench, sequencer_reset | 0 | 0 failures in 698 checks, 0 unknown outputs | Icarus | | met |
| sequencer_routing | 0 | 0 violations | stock flow | | met |
| sequencer_setup, sequencer_hold, 5 % derate | at least 0 ns | 7.17 ns setup (slow), 0.176 ns hold (fast) | stock flow | | met |

Project rows, from the same run:

| Row | Limit | Worst figure | Where | Range | Status |
|---|---|---|---|---|---|
| step_high_load, measured step | 0.95 to 1.05 | 1.034 | slow_cold | 1.020 to 1.034 | met |
| step_low_load, measured step | 0.95 to 1.05 | 0.958 | slow_hot | 0.958 to 0.994 | met |
| headroom_load, measured load | at least 1.0 | 1.057 | fast_cold, high range | 1.057 to 1.195 | met |
| headroom_handover, supply path gap | at least 0.05 ns | 0.47 ns | fast_cold, low range | 0.47 to 0.61 ns | met |
| charge_floor, step_null | at most 1 fC | 0.04 fC | typical | | met |
| alarm_dead_input | at most 400 ns | 250 ns | slow_hot, ibias at zero | 250.2 to 250.5 ns | met |
| reenable_charge | at most 20 fC | 7.2 fC | slow_hot | 3.2 to 7.2 fC | met |
| reenable_alarm | at most 0.6 V | 0 V | every corner | | met |
| coupling, vdd charge for 100 mV on vdde | at most 4 fC | 3.68 fC | slow_cold, high range | 2.63 to 3.68 fC | met |
| comparator_delay | at most 2 ns | 6.02 ns | slow_hot | 4.74 to 6.02 ns | missed |
| comparator_delay_mismatch | at most 2 ns | 8.49 ns | slow_hot, sample 1 | 4.31 to 8.49 ns | missed |
| comparator_settling | at most 12 ns | 10.2 ns | slow_cold | 5.4 to 10.2 ns | met |
| comparator_settling_mismatch | at most 12 ns | 8.9 ns | slow_hot, sample 1 | 7.6 to 8.9 ns | met |
| comparator_state_current | at most 0.03 uA | 0.058 uA | slow_cold | 0.010 to 0.058 uA | missed at slow_cold |
| comparator_state_current_mismatch | at most 0.03 uA | 0.063 uA | typical, sample 5 | 0.001 to 0.063 uA | missed in 2 of 5 samples |
| comparator_start_charge | at most 0.5 fC | 1.80 fC | fast_cold | 0.73 to 1.80 fC | missed |
| comparator_start_charge_mismatch | at most 0.5 fC | 2.16 fC | typical, sample 2 | 0.76 to 2.16 fC | missed |
| recharge_switch | at most 1500 Ohm | 1002 Ohm | slow_hot | 555 to 1002 Ohm | met |
| supply_pair | at most 450 Ohm | 659 Ohm | slow_hot | 369 to 659 Ohm | missed |
| range_switch | at most 100 Ohm | 85.8 Ohm | slow_hot | 50.1 to 85.8 Ohm | met |
| supply_gate_charge | at most 60 fC | 52.3 fC | fast_cold | 40.3 to 52.3 fC | met |
| recharge_leakage | at most 0.5 fC | 0.032 fC | slow_hot | | met |
| range_switch_leakage | at most 40 nA | 0.57 nA | slow_hot | 0.020 to 0.57 nA | met |
| dead_time_min, dead_time_max | 0.2 to 1 ns | 0.45 to 0.67 ns | typical, slow_cold | | met |
| dead_time_current | at most 3 uA | 0.68 uA | fast_cold | 0.51 to 0.68 uA | met |
| sink_low_min, sink_low_max | 18 to 22 uA | 19.6 to 20.3 uA | slow_cold, fast_cold | | met |
| sink_high_min, sink_high_max | 72 to 88 uA | 78.6 to 81.2 uA | slow_cold, fast_cold | | met |
| sink rows with mismatch, low range | 18 to 22 uA | 19.9 to 21.3 uA | typical, sample 4 | | met |
| sink rows with mismatch, high range | 72 to 88 uA | 76.2 to 84.1 uA | typical, samples 5 and 3 | | met |
| sink_discharge_time | at most 70 ns | 55.7 ns | fast_cold | 39.7 to 55.7 ns | met |
| kit_lu_b, kit_m1_e, kit_m1_f, kit_mn_e, kit_mn_f, kit_tm2_br | 0 | 0 | every drawn block | | met |

`make crossings` read 24.7 nA for range_switch_leakage at the fast_hot_low crossing (see Crossings of the ranges).

The run ended SIGNOFF OPEN, with every miss above and the missed fault below in `signoff/pending`, and
`signoff run signoff/nelvane_cell.toml` in the same CI run ended SIGNOFF PASS (see Drawn cell).

Five planted faults are patches that `signoff run` applies to a copy of the project, and four were caught in the
same run. tests/faults/bias_diode_tenfold.patch draws eq_bias's reference diode ten times too wide, and
sink_high_min fell to 1.6 to 2.9 uA at every corner. tests/faults/tie_ring_ntap_side.patch (see Kit rules) was
caught by kit_lu_b. tests/faults/comparator_senses_bank6.patch connects each cell's comparator to the 6 pF part's
plate instead of the bank in eq_cell.spice, so in the high range done rises before the sink starts and the bank keeps
the engine's data, and model_slope_high rose to 1.0005 to 1.0009 at every corner (1.0014 to 1.0019 with the
patch applied by hand and model_slope run by `signoff sim` at the four corners on commit f1b8967).
tests/faults/hi_mid_phase.patch gives the sequencer's hi its own register, which loads on every falling clock edge instead of only at the phase
boundary, and sequencer_bench counted 160 failed checks. tests/faults/range_sink_tenth.patch draws the sink's range
mirror at a tenth of its width in the schematic, which no bench simulates since the sink is simulated from its
layout, so function_typical stayed met and the fault stands in `signoff/pending` as a miss.

## Sequencer flow

eq_sequencer is placed and routed by the stock OpenROAD flow scripts on ihp-sg13g2 (flow/config.mk), and
flow/run.sh runs the flow in build/flow and prints the figures of the rows sequencer_routing, sequencer_setup and
sequencer_hold. The clock is constrained at 33.333 ns (30 MHz) with 0.25 ns of uncertainty, and every other input and
every output has a delay of 20 % of the period against the rising edge (flow/eq_sequencer.sdc). The flow repairs the
design at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a hold margin of 0.2 ns. The routed
design is then timed by flow/corner_timing.tcl, one corner to an OpenROAD session, on the parasitics that OpenRCX
extracted from it, with a derate of 0.95 on early and 1.05 on late paths. scripts/flow_figures.py reads the reports.

| Figure | Contents |
|---|---|
| violations | entries of the detailed router's DRC report, nets that break the antenna rule, and pins and nets over the Liberty max slew, max capacitance or max fanout at the worse corner for each kind |
| setup_slack_ns | worst setup slack over both corners |
| hold_slack_ns | worst hold and removal slack over both corners |

The flow's own `make lvs` fails as installed and is not run.

`signoff sim signoff/nelvane.toml sequencer_flow --corner typical` printed the figures below from the routed layout
with extracted parasitics, and the clean-clone CI run of commit d4a8563 printed the same. Two runs took 2 min 2 s and 2 min 20 s of wall time on two threads.

| Row | Limit | Result | Corner | Status |
|---|---|---|---|---|
| sequencer_routing | 0 | 0 violations | | met |
| sequencer_setup | at least 0 ns | 7.174 ns | slow | met |
| sequencer_hold | at least 0 ns | 0.176 ns | fast | met |

## Layout

The four blocks of a cell that carry its charge (eq_switches with its drivers, eq_cap_bank, eq_sink and
eq_comparator) are drawn by short Magic Tcl scripts in layout/, built by `make layout` into build/layout. Their
estimated wire loads are gone from their schematics, and every bench of signoff/nelvane.toml simulates their
extracted netlists (capacitance only) in all three cells. eq_bias and eq_dead_time are simulated from their
schematics. No GDS is committed. doc/eq_cell_blocks.png shows the four blocks side by side (from the left: bank,
switches, sink, comparator); it is written from the built GDS by scripts/layout_png.py through `make picture`.

![Drawn blocks of one cell](doc/eq_cell_blocks.png)

### eq_cap_bank

eq_cap_bank is drawn by layout/eq_cap_bank.tcl in Magic from the kit's own cap_cmim generator. Its 1 pF units
(25.8 um square, on a 27.6 um pitch) form a core of two rows of four inside a ring of 16 dummy units, and every core
unit has its top plate on bank. The two units of the 2 pF part, whose bottom plates are on vss, lie on a diagonal
through the core's centre, and the six units of the 6 pF part, whose bottom plates are on bank6, lie around them, so
both parts are centred on the core. Metal5 tabs across the 0.6 um gaps join bottom plates of one net only: the
dummies around the ring, each 2 pF unit to the dummy beside it, and the 6 pF part in two groups of three. The two
groups meet on Metal4 under the core's centre, where the 2 pF units touch them only at a corner, and bank6 leaves on
Metal4 along the gap between the two left dummies. Each core row carries one TopMetal2 track with TopVia2 down to its
four top plates, and a trunk up the core's middle joins the tracks. Each dummy ties its top plate to its own bottom
plate through a stack just outside the array. A ptap ring under those stacks ties the substrate to vss.

| Port | Layer | Place |
|---|---|---|
| vss | Metal5 | left side, at the lower left dummy's tie |
| bank | TopMetal2 | top end of the middle trunk |
| bank6 | Metal4 | left edge, level with the gap between the core rows |

bank6 runs only on Metal4 and on the bottom plates, below the dummies' vss plates, and bank only on the top plates
and TopMetal2 over the core. No vdd wire may be placed over the array or beside either port wire in the level above,
because every capacitance from a bank node to vdd is coupling that the chip rail sees.

The cell measures 177.8 um by 122.6 um (21,798 um2). The results below were run on this layout by hand. DRC used
the kit's KLayout deck (run_drc.py, main and extra rules, one thread), and LVS and extraction used `signoff extract`.
signoff/nelvane_cell.toml runs DRC, LVS and extraction of all four drawn blocks (see Drawn cell).

| Check | Result |
|---|---|
| DRC without the density rules | 0 violations |
| DRC density rules | 9 (AFil.g, GFil.g, M1.j to M4.j, M5.k, TM1.d, TM2.c), which hold for a whole chip with fill |
| LVS against build/xschem/eq_cap_bank.spice | netgen: circuits match uniquely (2 units from bank to vss, 6 from bank to bank6, 16 shorted dummies) |
| wiring from bank to vss | 42.4 fF |
| wiring from bank6 to vss | 80.3 fF, mostly the six bottom plates over the substrate (4,384 um2 of Metal5) |
| wiring from bank to bank6 | 14.6 fF |

The schematic's estimated wire loads are 10 fF on bank and 60 fF on bank6.

### eq_switches

eq_switches is drawn by layout/eq_switches.tcl in Magic from the kit's sg13_lv_pmos and sg13_lv_nmos generators,
one device at a time, in four rows. From the top they hold the supply path (the vdde-powered driver, Msup, Mwella and
Mwellb), the hold path (its driver and Mhold), the range switches (their driver, and Mshort over Mrange on one gate
line) and the recharge path (its driver and Mrch). Every row has a vss rail on Metal2 over a substrate tie strip at
its bottom, its NMOS, its PMOS, and a well tie strip under its supply rail at the top. A driver stage is one column
with the PMOS over the NMOS, the gates on one Metal1 line and the drains on one Metal3 line, and each stage's output
runs on Metal3 at mid-row into the next gate's via stack. The inputs enter on Metal2 at the left edge. The switches
share one column on the right.

| Well | Net | Devices |
|---|---|---|
| one per row | vdd | the vdd-powered drivers, and Mrch in the recharge row |
| supply row, left | vdde | the PMOS of the vdde-powered driver |
| supply row, right | sup_well | Msup, Mwella, Mwellb |
| hold row, right | bank | Mhold |
| range row, right | bank | Mshort |

mid runs on Metal3 straight down from Msup's drains to Mhold's. bank is the Metal4 line right of the switch column,
which takes Mrch's drain and the bank rails over the ties of Mhold and Mshort. The vdd wells and rails of the hold and
range rows end at their last driver, more than 2 um short of the bank wells.

| Port | Layer | Place |
|---|---|---|
| vdd, vss | Metal3 | the two trunks at the left edge |
| vdde | Metal2 | left end of the supply row's top rail |
| bank | Metal4 | the bank line |
| bank6 | Metal3 | Mshort and Mrange's drain line |
| rch_on, hold_on, sup_on, hi_on | Metal2 | left edge, at mid-row |

The cell measures 27.1 um by 54.8 um (1,488 um2). DRC and LVS were run as for the bank, and the capacitances are
those of the extracted netlist with Mshort at 2 um, before it was widened to 8 um (two 4 um fingers) in the same
row. DRC and LVS were run again on the 8 um version and are clean.

| Check | Result |
|---|---|
| DRC without the density rules | 0 violations |
| DRC density rules | 9 (AFil.g, GFil.g, M1.j to M5.j, TM1.c, TM2.c), which hold for a whole chip with fill |
| LVS against build/xschem/eq_switches.spice | match |
| bank to vdd, to vss | 3.02 fF, 3.64 fF |
| mid to vdd, to vss | 0.02 fF, 1.13 fF |
| bank6 to vdd, to vss | 0.002 fF, 4.01 fF |
| hi_g to vdd, to vss | 1.54 fF, 3.01 fF |

### eq_sink

eq_sink is drawn by layout/eq_sink.tcl in Magic from the kit's sg13_lv_nmos and sg13_lv_pmos generators, one
single-finger device at a time. The sink is eight columns on a 2.4 um pitch, each a 2/1 mirror finger under its own
4/0.13 switch and 4/0.5 cascode, so the mirror, switch and cascode rows lie one above the other. The two low-range
columns are the third and sixth and the six high-range columns lie around them, so both groups are centred on the
row. Every device has its source on its west strip. A dummy mirror finger at each end of the mirror row has its
gate, source and drain on vss, and LVS drops both as shorted dummies. Metal1 bars along the gate pads carry vbn over
the mirrors, sink_en under the low-range switches, sink_en_hi over the high-range switches and vbc over the
cascodes. The inner nodes of each group (mir_low, mir_high, cas_low, cas_high) are Metal3 tracks between the rows,
and bank is a Metal3 track across the cascode drains.

The gating logic stands east of the sink as seven columns, each a PMOS over an NMOS on one gate line, with its inner
nets on Metal3 tracks between the two rows. The series PMOS of each NOR are joined by a Metal2 jumper above them.
sink_en and sink_en_hi leave the logic on Metal3 at the height of their switch bars and drop onto them through a via
stack east of the sink. A substrate tie strip under a vss rail runs along the whole bottom edge, and the logic's
n-well has its vdd tie strip and rail at the top.

| Port | Layer | Place |
|---|---|---|
| vdd | Metal2 | the well tie rail over the logic |
| vss | Metal2 | the substrate tie rail along the bottom edge |
| bank | Metal3 | west end of the bank track |
| vbn, vbc | Metal2 | left edge, at the ends of their gate bars |
| hi_on, sink_on, done | Metal3 | right edge |

The cell measures 42.7 um by 17.8 um (761 um2). DRC and LVS were run as for the bank. The sink bench was run once at
typical without mismatch samples on the extracted netlist, from a copy of the project outside the repository whose
nelvane.toml gives eq_sink its layout, and once on the schematic for comparison.

| Check | Result |
|---|---|
| DRC without the density rules | 0 violations |
| LVS against build/xschem/eq_sink.spice | netgen: circuits match uniquely, both dummies dropped |
| wiring from bank | 9.8 fF in all, of which 2.3 fF to vss and 0.07 fF to vdd |
| wiring on sink_en, sink_en_hi | 6.8 fF, 9.2 fF |
| sink current, low and high range (i_sink_low_ua, i_sink_high_ua) | 20.02 uA, 80.08 uA (schematic 20.02 uA, 80.08 uA) |
| stop delay after done, low and high range | 0.67 ns, 0.86 ns (schematic 0.50 ns, 0.63 ns) |

The schematic's estimated wire loads were 10 fF on bank, 3 fF on sink_en and 5 fF on sink_en_hi. They were removed
when nelvane.toml gave eq_sink its layout key, so every bench now simulates the extracted sink.

### eq_comparator

eq_comparator is drawn by layout/eq_comparator.tcl in Magic from the kit's sg13_lv_nmos and sg13_lv_pmos
generators, one single-finger device at a time. Every NMOS stands in one row along the bottom and every PMOS in one
row along the top, inside one n-well on vdd, and the signal nets run on Metal3 tracks in the channel between the
rows. The NMOS devices are aligned at their tops, next to the channel, and the PMOS devices at their bottoms. NMOS
pins rise to their tracks on Metal2 and PMOS pins drop to theirs on Metal4, and every gate leaves its pad on Metal1
to a lane beside its device. From the west the columns hold the bias and the tail, the input pair, the first stage's
loads, the second stage and the trip detector with its latch and output inverter. The size, length and finger count
of every device, and the track of every net, are set in two tables at the top of the script.

The input pair is split into 4/0.5 fingers in the order M1, M2, M2, M1, with a dummy finger of the same size at each
end of the row whose gate, source and drain are on vss. The two 3.4 um fingers of MP1 and of MP2 are placed above
the pair. East of the pair the NMOS row holds MZ1, MD1, MXD1, MXD2, MD2 and MZ2, with MK1 above the d1 half and MK2
above the d2 half, so that d1 and d2 meet only at the cross-coupled gates. The second stage follows in the same
order (MZ3, MQ1, MXQ1, MXQ2, MQ2, MZ4), with M3, M4, MT2 and MTS above it. d1, d2, q1 and q2 have most of their pins
in the NMOS row and take low tracks, and none of them, nor f1 or f2, has a neighbouring track over its own length.
bank has the lowest track, over the pair alone, so it has the NMOS row beside it and the whole channel between it and
the PMOS row. A substrate tie strip under a vss rail runs along the bottom edge, and the n-well's tie strip and vdd
rail along the top.

| Port | Layer | Place |
|---|---|---|
| vdd | Metal2 | the well tie rail along the top |
| vss | Metal2 | the substrate tie rail along the bottom |
| bank, vref | Metal3 | west ends of their tracks, over the input pair |
| vbn, vbp, en | Metal3 | left edge |
| done | Metal3 | right edge |

The cell measures 71.6 um by 21.4 um (1,534 um2). DRC and LVS were run as for the bank, and
`python3 scripts/kit_rules.py build/layout/eq_comparator.gds` printed zero for every rule. The comparator bench was
run with `signoff sim -j 2 --samples 0 signoff/nelvane.toml comparator --corner typical,slow_hot` with the layout
key in place, so the extracted netlist was simulated. The schematic figures are from a typical run made before the
layout was added to nelvane.toml (with the schematic and its wire loads).

| Check | Result |
|---|---|
| DRC without the density rules | 0 violations |
| LVS against build/xschem/eq_comparator.spice | netgen: circuits match uniquely |
| kit rules (LU.b, M1.e, M1.f, Mn.e, Mn.f, TM2.bR) | 0 violations each |
| wiring from bank | 3.3 fF in all, of which 1.2 fF to vss and none to vdd |
| wiring on d1, d2 | 6.3 fF, 6.4 fF, of which 1.1 fF between them |
| wiring on f1, f2 | 9.8 fF, 9.8 fF |
| wiring on q1, q2 | 5.2 fF, 6.8 fF |

| Figure | Typical | slow_hot | Schematic, typical |
|---|---|---|---|
| delay (delay_ns) | 5.32 ns | 6.02 ns | 3.32 ns |
| start charge (dq_start_fc) | 0.97 fC | 0.73 fC | 1.45 fC |
| state current difference (i_state_diff_ua) | 0.0099 uA | 0.0119 uA | 0.0102 uA |
| supply current above and below vref | 22.24 uA, 22.23 uA | 21.50 uA, 21.49 uA | 21.67 uA, 21.66 uA |
| settling (t_settle_ns) | 6.43 ns | 8.30 ns | 3.75 ns |

The delay is still longer than on the schematic because the extracted wiring on d1, d2, q1 and q2 (5 to 7 fF each)
and on ya (5.1 fF) exceeds the 1 fF that the schematic estimated for each node. On the layout before d1 and d2
changed tracks (5.34 ns at typical), deleting the extracted capacitances of d1, d2, q1 and q2 from the netlist gave
3.25 ns, and deleting those of ya alone gave 4.86 ns. The delay row (at most 2 ns) was already missed on the
schematic.

### Kit rules

scripts/kit_rules.py measures LU.b and the wide-line spacing rules on GDS files, or on every GDS in a folder, and
prints one figure per rule with the place of each violation. The kit_rules bench (`sh benches/kit_rules.sh`) builds
every layout with `make layout` and measures build/layout, and the project rows kit_lu_b to kit_tm2_br hold each
figure at zero. A missing or unreadable GDS, or none at all, stops the script with no figure printed.

| Figure | Rule | eq_cap_bank | eq_switches | eq_sink | eq_comparator |
|---|---|---|---|---|---|
| lu_b_violations | LU.b | 0 | 0 | 0 | 0 |
| m1_e_violations | M1.e | 0 | 0 | 0 | 0 |
| m1_f_violations | M1.f | 0 | 0 | 0 | 0 |
| mn_e_violations | Mn.e on Metal2 to Metal5 | 0 | 0 | 0 | 0 |
| mn_f_violations | Mn.f on Metal2 to Metal5 | 0 | 0 | 0 | 0 |
| tm2_br_violations | TM2.bR | 0 | 0 | 0 | 0 |

The bank holds no N+ active, so its LU.b figure stays at zero however its tie ring is drawn. The planted layout fault
(tests/faults/tie_ring_ntap_side.patch) paints the left side of the ring as ntap, which leaves N+ active in the
substrate more than 20 um from the ptap on the other sides. Applied with `patch -p1` to a copy of the project and
rebuilt with `make layout`, it made the kit_rules bench print `lu_b_violations = 1` and the row kit_lu_b miss.

## Drawn cell

signoff/nelvane_cell.toml is the configuration of kind analog for one drawn cell. It includes the locked
signoff/nelvane_cell.limits.toml, which holds the four corners of the whole circuit and the row cell_function, and
lists the cell's four leaf blocks. All four are checked on the layouts that `make layout` writes, and their
extracted netlists are simulated. eq_dead_time and eq_bias are included by the bench from
their schematic netlists.

The cell bench (benches/cell.sp) holds one eq_cell with its own eq_bias. rch, sup, dis, snk and hi come from
sources with 0.2 ns edges through 100 Ohm and sg13g2_buf_1 on vdd, in the order recharge, supply, discharge, 100 ns
each, with the sink start 16.7 ns into the discharge and hi held at range_high. vdd, vref and ibias are fed as in the
whole-circuit benches, and vdde carries the 10 pF cap_cmim reservoir of eq_core.

Outside the cell's supply phase, a 10 um sg13_lv_pmos from a separate source of vdd - 0.25 V through 100 Ohm holds
vdde in place of the other two cells. It turns off 2 ns before the supply phase and on again 2 ns after it, and its
sg13g2_buf_1 driver has its own supply. Because every supply phase starts from the same vdde, a change of the cell's
rail charge with its load can only come from the cell. The level is where a 2 pF bank recharged to vdd gives about
0.5 pC. The load is two lanes of an sg13g2 AND gate and buffer on vdde with a load capacitor, clocked on the three
rising clock edges of the supply phase and measured through a 0 V source. The base lane fires in every cycle and the
extra lane in cycles 2, 3, 6 and 7 of ten (3 us), so the load changes twice in each direction. The load capacitors
scale with 1/vdde, so that each level draws about the same charge at every corner.

| Range | Lower load (typical) | Higher load (typical) |
|---|---|---|
| low (range_high = 0) | 0.25 pC | 0.52 pC |
| high (range_high = 1) | 0.50 pC | 1.49 pC |

`scripts/phase_charge.py cell` integrates the vdd and load currents over whole cycles, from one rising edge of rch to
the next, and sorts the cycles by their load. leak_pct is the difference of the mean rail charge between the settled
cycles at the two levels, divided by the difference of their mean load charge. The first cycle of the run and the
first cycle after each change are left out. first_cycle_fc gives their largest distance from the settled mean of
their level, and spread_fc that of the settled cycles, which bounds the figure's resolution. The settled cycles of
the two levels (1, 5 and 9 against 3 and 7) centre on the same moment, so a linear drift of the rail charge cancels.
The run takes a time step of at most 0.1 ns (see the design failures).

The figures below come from the whole `signoff run signoff/nelvane_cell.toml` in the same `.ci/run` on a clean
clone of commit 408babb, with all four drawn blocks extracted. No mismatch was simulated.

| Corner | Range | leak_pct (%) | dq_rail_fc | spread_fc | first_cycle_fc |
|---|---|---|---|---|---|
| typical | low | 0.17 | -0.45 | 0.63 | 0.58 |
| typical | high | 0.26 | -2.51 | 0.90 | 1.31 |
| slow_cold | low | 0.10 | 0.27 | 0.76 | 0.69 |
| slow_cold | high | 0.17 | -1.69 | 0.43 | 0.58 |
| slow_hot | low | 0.34 | 0.86 | 0.72 | 0.72 |
| slow_hot | high | 0.11 | -1.09 | 0.28 | 0.94 |
| fast_cold | low | 0.49 | -1.35 | 0.79 | 0.78 |
| fast_cold | high | 0.25 | -2.48 | 0.34 | 0.90 |

dq_rail_fc is the settled rail charge at the higher load less that at the lower load.

| Check | Result |
|---|---|
| drc (four blocks, density rules left out) | passed |
| lvs (four blocks against their schematics) | passed |
| pex (capacitance only) | passed: eq_switches 1,487.5 um2, eq_sink 760.6 um2, eq_comparator 1,533.5 um2, eq_cap_bank 21,798 um2 |
| spec cell_function | at most 0.49 % against 2 % (fast_cold, low range), met on the extracted blocks |

The run ended SIGNOFF PASS. ngspice reported 113 to 131 s of analysis time for each of the eight cell runs.

## Use

The project needs the kit under `PDK_ROOT` (ihp-sg13g2), ngspice with Verilator for d_cosim, xschem, Icarus Verilog,
Python 3 with NumPy, pytest, matplotlib and KLayout's module (`python3 -m pip install numpy pytest klayout matplotlib`), Magic for the layout, and `signoff`, the sign-off command that the
project needs. Only a last line of
`SIGNOFF PASS` from `signoff run` is a sign-off; `SIGNOFF OPEN` means that everything unmet is listed in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists the leaf schematics into build/xschem and builds the sequencer's co-simulation library |
| `make equalize` | runs the main job, the whole circuit with pseudo-random engine data at typical, and prints its figures |
| `make layout` | draws every script in layout/ in Magic into build/layout |
| `make picture` | writes doc/eq_cell_blocks.png from the built layouts |
| `make plots` | writes the datasheet's plots into doc/ from the run folders in build/signoff/nelvane/spec |
| `signoff sim signoff/nelvane.toml kit_rules` | builds the layouts and prints the kit rule figures with their rows |
| `make test` | runs the tests of the measurement scripts and the sequencer's self-checking Icarus bench |
| `make flow` | runs the sequencer through the stock OpenROAD flow in build/flow and prints its violations and slacks |
| `make range` | runs the range-change bench at typical, slow_cold and fast_cold (too long for every landing) |
| `make crossings` | runs the block benches, coupling and headroom at the three crossings of the specification's ranges that no locked corner holds (benches/crossings.toml), outside CI |
| `signoff run signoff/nelvane.toml` | every row at every corner, with mismatch, and the planted fault |
| `signoff run -j 4 signoff/nelvane_cell.toml` | DRC, LVS and extraction of the drawn blocks, and the cell bench at every corner in both ranges |
| `.ci/run` | what CI runs: installs the Python packages, builds, tests, and runs `signoff run` |
| `signoff sim signoff/nelvane.toml model_slope --corner typical` | simulates the blocks at the corner, writes the model's parameters and runs the model for row 6 |

## Real-number model

model/eq_model.sv is a real-number SystemVerilog model of eq_core with its ports (the analog pins as `real`), and
two more: `q_load_pc`, the charge that the engine draws from vdde in the current supply phase, and `q_rail_pc`, the
chip-rail charge of the phase that has just ended. To drop it into an SoC simulation, instantiate `eq_model` in
place of eq_core beside `eq_sequencer`, connect the sequencer's lines and the done outputs as for the circuit,
integrate the engine model's vdde current over each supply phase into `q_load_pc`, and pass a parameter file with
`+eq_params=FILE`. `scripts/model_params.py DIR`, run as a command bench under `signoff` at the corner of interest,
simulates the blocks and writes DIR/eq_model.params; without a file the model takes its typical defaults. The model
resolves phases, not the engine's bursts within a phase, so it gives no headroom figure, and it holds no mismatch.
model/README.rst lists its parameters, where each comes from, and its limits of validity. It compiles in Icarus
Verilog (`iverilog -g2012`) with no other source, and `scripts/model_run.py` runs it with the sequencer on a file
of loads, one per phase.

model_slope runs the model for 10,000 phases in each range with loads drawn from a fixed seed, fits each phase's
rail charge on the loads of that phase and the 23 before it, and prints the sum of the terms' magnitudes. model_step
runs step_high's deck on the whole circuit, then the model on the loads that the circuit's engine drew in each
phase, and compares the change of the settled rail charge across the step in the same windows. The `signoff sim`
runs at the four corners on commit f1b8967 printed:

| Corner | slope_high | slope_low | Step on the circuit | Step on the model | dq_error_fc |
|---|---|---|---|---|---|
| typical | 0.0097 | 0.0133 | +1.94 fC | -5.67 fC | 7.61 fC |
| slow_cold | 0.0100 | 0.0197 | +3.56 fC | -6.53 fC | 10.09 fC |
| slow_hot | 0.0062 | 0.0061 | +5.54 fC | -2.93 fC | 8.46 fC |
| fast_cold | 0.0098 | 0.0184 | +1.28 fC | -3.63 fC | 4.90 fC |

The model's cell testbench moves vdde within each phase as the whole circuit does, steps and bursts included. The
model still moves the rail charge the other way from the circuit: in the whole circuit a lower start of discharge
ends the phase lower after the trip, because three cells share the bias in eq_core, which the one-cell testbench
does not show. A testbench of three cells on one bias met row 7 at 0.41 to 1.35 fC (`signoff sim` on commit
aa5da3f), but made the clean-clone CI of commit 431cfb6 take 109 minutes, so it was not kept (see the design failures). model_agreement at slow_cold stands in `signoff/pending`.


## Repository

| Path | Contents |
|---|---|
| layout/ | eq_cap_bank.tcl, eq_switches.tcl, eq_sink.tcl and eq_comparator.tcl, the Magic scripts of the four drawn blocks, and common/drawing.tcl, the drawing procedures they share |
| xschem/ | leaf schematics: eq_bias, eq_dead_time, eq_switches, eq_cap_bank, eq_sink, eq_comparator |
| spice/ | eq_cell.spice and eq_core.spice, hand-written |
| rtl/ | eq_sequencer.sv and the d_cosim wrapper with one input and one output vector |
| benches/ | ngspice decks, the engine stand-in, the sequencer's co-simulation subcircuit and the kit rules' command bench |
| scripts/ | phase_charge.py (per-phase and per-cycle charge figures), patterns.py (engine data, the generator of tests/cases/patterns), kit_rules.py (LU.b and the wide-line spacing rules measured on a GDS), flow_figures.py (the sequencer flow's figures from its reports), layout_png.py (the picture of the drawn blocks) and datasheet_plots.py (the datasheet's plots) |
| flow/ | the stock flow's configuration, constraints and track and routing settings for the sequencer, run.sh and corner_timing.tcl |
| signoff/ | nelvane.limits.toml and nelvane_cell.limits.toml (copies of the lock), nelvane.toml, nelvane_cell.toml, pending |
| doc/ | datasheet with its plots, design review table, design failure notes and the picture of the drawn blocks |
| tests/ | tests of the scripts, the sequencer bench, cases/patterns (written by scripts/patterns.py), cases/kit_rules (the generator of the kit rules' GDS cases), cases/flow (corner reports written by flow/run.sh and a DRC report in the router's format), cases/datasheet_plots (synthetic run folders, written by its waves.py), faults/ |

## Benches

Every whole-circuit bench drives vdd from `{vdd}` through 1 Ohm and 1 nH with 10 Ohm across the inductor (a
package's loss, which damps its ringing), the clock through 50 Ohm with 1 ns edges, vref through 1 kOhm and 10 uA of
bias current from vdd. Every simulation runs with gear integration at reltol 3e-4, and with
ngspice's `rshunt` of 100 GOhm at every node, which the operating point at slow_cold needs (see the design failures). The engine stand-in is six lanes of sg13g2 AND gates and
buffers on vdde, clocked on the rising edge, with binary-weighted load capacitors. Its charge is measured through a
0 V source and never assumed. Rail and load charge are integrated per phase between the rising edges of the recharge
controls, by scripts/phase_charge.py from the waveform that the deck writes.

| Bench | Rows | Figures |
|---|---|---|
| equalize | function_typical, function | leak_pct: in each range a fit of every settled phase's rail charge on an intercept for each cell and the loads of the same phase and the three phases before it, each phase held at full load or none; the sum of the four terms' magnitudes, worse range; the terms are printed beside it |
| step_high, step_low | 1, 2, 5, load rows | dq_rail_fc: mean rail charge over the three cycles that start one cycle after the step phase less the three that end before it, rail and load in the same windows; the drift of each window; step_ratio; i_rail_ua |
| step_null | charge floor | dq_rail_fc of step_low's run with no step |
| headroom | 3, load and handover rows | vdde_min_v over the last three cycles through the bursts; load_ratio; gap_min_ns between two cells' supply paths |
| startup | 4 | t_rail_ns from enable until vdde stays above 0.80 V; q_dev_pct of phases from 1 us after enable |
| alarm | alarm row | t_alarm_ns from enable with ibias at zero, and with vref at zero |
| coupling | coupling | vdd charge while vdde is stepped 100 mV down and up with one cell recharging, one supplying and one discharging, against an unmoved copy, worse direction, both ranges |
| disable | re-enable rows | dq_reenable_fc: largest difference of a phase's rail charge over the five phases after two re-enables, one after full load and one after no load, with the same load after each; alarm |
| sink | sink and bias rows | sink current in each range over a bank of 0.73 V to vdd, with mismatch; whole eq_bias current; time from sink start until a bank discharged from vdd reaches 0.75 V; delay from done until the sink stops |
| comparator, switches, dead_time | block rows | delay, state current, start charge; on-resistances, gate charge, the recharge switch's leakage change and the open range switch's leakage; dead times and current |
| range | make range | vdde_min_v, bank_min_v at each discharge start after the range joins, q_dev_pct per range |
| sequencer | sequencer rows | failures and unknown_outputs of the Icarus bench |
| sequencer_flow | sequencer_routing, sequencer_setup, sequencer_hold | violations, setup_slack_ns and hold_slack_ns of the routed sequencer (see Sequencer flow) |
| kit_rules | kit rule rows | one violation count per rule on every drawn layout (see Layout) |
| cell (nelvane_cell.toml) | cell_function | leak_pct: change of one cell's rail charge a cycle between settled cycles at two load levels, as a share of the change of its load charge (see Drawn cell) |
| sequencer_demo | run by hand | the co-simulated sequencer alone with its bridges and buffers, phase order and alarm |

## Crossings of the ranges

`make crossings` runs the block benches, coupling and headroom at the three crossings of the specification's ranges
that no locked corner holds (benches/crossings.toml): ss transistors with bcs capacitors and resistors at -40 C and
1.08 V (slow_cold_bcs), ff transistors with bcs passives at 85 C and 1.08 V (fast_hot_low), and tt transistors with
wcs passives at 1.32 V (typical_wcs_high). It is outside CI. The figures below come from two runs of this revision
with the drawn blocks extracted: headroom, coupling, switches and sink from the first, which still had the first
comparator layout, and the comparator and dead_time benches from a second run on the final layout. range_switch_leakage was added later and
run at fast_hot_low alone, where the range NMOS leaks most, with `signoff sim benches/crossings.toml switches
--corner fast_hot_low`.

| Figure | Limit | slow_cold_bcs | fast_hot_low | typical_wcs_high |
|---|---|---|---|---|
| headroom, low / high range (V) | at least 0.80 | 0.828 / 0.815 | 0.826 / 0.823 | 0.869 / 0.863 |
| coupling, low / high range (fC) | at most 4 | 3.44 / 3.61 | 3.57 / 3.93 | 2.62 / 2.98 |
| recharge_leakage (fC) | at most 0.5 | 0.00003 | 2.01, missed | 0.020 |
| supply_pair (Ohm) | at most 450 | 567, missed | 369 | 503, missed |
| recharge_switch (Ohm) | at most 1500 | 975 | 546 | 755 |
| range_switch (Ohm) | at most 100 | 72 | 79 | 55 |
| range_switch_leakage (nA) | at most 40 | | 24.7 | |
| supply_gate_charge (fC) | at most 60 | 40 | 48 | 51 |
| sink, low / high range (uA) | 18 to 22 / 72 to 88 | 19.6 / 78.6 | 20.1 / 80.4 | 20.1 / 80.3 |
| sink_discharge_time (ns) | at most 70 | 33.4 | 32.4 | 67.2 |
| comparator delay (ns) | at most 2 | 5.81, missed | 5.15, missed | 5.21, missed |
| comparator state current (uA) | at most 0.03 | 0.058, missed | 0.018 | 0.009 |
| comparator start charge (fC) | at most 0.5 | 1.34, missed | 0.19 | 1.23, missed |
| comparator settling (ns) | at most 12 | 10.2 | 5.5 | 6.2 |
| dead time (ns) | 0.2 to 1 | 0.44 to 0.64 | 0.38 to 0.51 | 0.49 to 0.60 |

The recharge switch's leakage at ff,
85 C and 1.08 V changes by 2.0 fC for a 125 mV lower bank, four times its budget line, and stands in
`signoff/pending`; the comparator and supply pair misses are those of the locked corners.

## Range changes

`make range` enables in the low range from empty banks at full low-range load and 1.08 V, then changes the range
six times, 700 ns apart, so that each direction meets each phase position. It is too long for every landing and was
run once on this revision with the drawn blocks extracted (phases from 900 ns on), by `signoff sim` of the range
bench at each corner. The lowest bank is taken 10 ns into each discharge. The worst phase against its range's mean
is the join's recharge, which charges the whole 8 pF from about 0.19 V once and carries no data.

| Corner | Lowest vdde | Lowest bank in a discharge | Worst phase against its range's mean | Alarm |
|---|---|---|---|---|
| typical | 0.864 V | 0.870 V | 28.0 % | none |
| slow_cold | 0.881 V | 0.886 V | 24.9 % | none |
| fast_cold | 0.843 V | 0.850 V | 26.9 % | none |

Every bank starts its discharge above vref. With the start phase recharging every bank, vdde at slow_cold is above
0.88 V when the run's window opens, where the start phase that discharged left it at 0.779 V.

## Simulation cost

The `.ci/run` on a clean clone of commit d4a8563 took 4958 s (83 minutes) of wall time on 8 cores. The
specification rows of nelvane.toml took 3997 s, its five planted faults 799 s (the fault aimed at function_typical
reruns the 6.9 us equalize bench), and the whole nelvane_cell.toml about 130 s. That is nearly three times the 30
minutes that CI aims at, and `simulation_cost` stands in `signoff/pending`. The same host had taken 6870 s for the
clean-clone run of commit 408babb, which had every transistor bench of this run but not model_step, model_slope or
the sequencer's flow, so the wall time depends on the machine's load and host by up to a half. The table gives the
analysis time that ngspice reported for the whole-circuit runs in the run of commit d4a8563, with eight runs at
once.

| Bench | Runs | Simulated per run | CPU time, all runs | CPU-minutes per simulated us |
|---|---|---|---|---|
| equalize | 4 | 6.9 us | 3713 s | 2.24 |
| step_high | 9 | 3.5 us | 4791 s | 2.53 |
| step_low | 9 | 3.5 us | 4288 s | 2.27 |
| step_null | 1 | 3.5 us | 519 s | 2.47 |
| headroom | 18 | 2.1 us | 5055 s | 2.23 |
| startup | 18 | 2.05 us | 4940 s | 2.23 |
| disable | 4 | 3.6 us | 1837 s | 2.13 |
| alarm | 8 | 0.6 us | 367 s | 1.28 |
| coupling | 8 | 0.46 us | 418 s | 1.90 |
| model_step | 4 | 3.5 us | 2134 s | 2.54 |
| all | 83 | 206 us | 28,064 s | 2.27 |

model_slope took under a minute of wall time at each corner and the sequencer's flow about two minutes.

The plan's budget is 0.8 CPU-minutes per simulated microsecond at typical. Single runs of the same benches with fewer runs beside
them reported 1.5 to 2 CPU-minutes per microsecond. An earlier measurement on the schematic found ngspice spending
most of the time evaluating the PSP transistors at 17,000 to 20,000 time points a microsecond, with the engine
stand-in's bursts alone costing about a third of it (a 600 ns trial without the engine took 52 s against 82 s). Gear
integration costs about a fifth more than the trapezoidal rule, which stopped with 'timestep too small' at the
comparator's trip (see the design failures). A larger truncation-error factor, a shorter largest step and a larger charge tolerance
in ngspice's step control were each tried on step_null and step_low at the four corners, and none was kept: the
first and the last stopped some runs with 'timestep too small' at a comparator's trip, the second saved nothing, and
a charge tolerance large enough to save a quarter moved the measured load step by 1 % (see the design failures, Time-step
control of the whole-circuit runs). Taking the engine stand-in's clock buffer off vdde saved 11 % of a run, but the
slower clock edge at the lanes moved step_high's measured step at slow_cold to 1.047 against its band's 1.05, so it
was not kept either. In a step_null run at typical, the six clock edges of a phase took about half of its accepted
time points, the phase boundary a quarter and the comparator's trip a tenth, so the points follow events that the
benches must resolve. Trapezoidal integration at the benches' reltol of 3e-4 saved 19 % there but stopped one
step_low run in nine (see the design failures, Time-step control of the whole-circuit runs).
