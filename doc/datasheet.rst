Nelvane datasheet
=================

Nelvane is a switched-capacitor current equalizer for IHP SG13G2. It is placed between the chip rail (vdd) and the
rail of an AES-CCM engine (vdde), and it hides the engine's data from the supply pin by drawing the same charge from
vdd in every phase, whatever the engine used.

The IP contains three identical cells, a shared bias block and a 10 pF reservoir on vdde, and a sequencer in
SystemVerilog that drives them from a 30 MHz clock. Each cell holds a capacitor bank of 2 pF, joined by 6 pF in the
high range. In every 100 ns phase one cell recharges its bank from vdd, one cell alone supplies vdde from its bank,
and one cell is discharged by a current sink until its comparator finds the bank at vref (0.75 V). The cells rotate
through these roles, so every recharge starts from 0.75 V and draws C (vdd - 0.75 V) from the chip rail. The
engine draws its charge from a bank only in that bank's supply phase, while the bank is disconnected from vdd.

Operation
---------

Every control of a cell falls at the phase boundary and rises 0.45 to 0.67 ns later at the simulated corners
(eq_dead_time), so two switches that must not conduct together never overlap. The supply path is a series pair of
PMOS switches. Its bank-side device moves only while its channel sits at vref or at vdd, and its vdde-side device
has its driver on vdde, so the gate charge that vdd supplies carries no data. During the handover gap between two
supply phases vdde rests on the 10 pF reservoir, which also carries the engine's current bursts after each rising
clock edge.

The low range uses the 2 pF part of each bank and suits loads up to 0.4 pC a phase (4 uA). The high range joins the
6 pF part and suits loads up to 1.6 pC a phase (16 uA). A cell changes range only as it starts a recharge, when its
bank sits at the end of a discharge. The sink draws 20 uA in the low range and 80 uA in the high range, so the bank
falls by about 10 mV/ns in both. The sink starts on the first rising clock edge of the discharge phase (16.7 ns after
the boundary), once the comparator has settled, and stops when the comparator's done rises.

vdde is not regulated. Each supply phase shares a recharged bank with the reservoir, so vdde settles where the
charge that a bank gives up in a phase equals the engine's, and it rises towards vdd as the load falls. Its lowest
value at full load and 1.08 V is the row headroom below.

Block diagram
-------------

::

                 clk 30 MHz, rst_n, en, range_req
                           |
                    eq_sequencer (SystemVerilog)
                           |  rch sup dis snk hi per cell         done per cell, alarm, range_ready
     ibias -> eq_bias -----+-------------------------------------------+
                           |                                           |
         vdd --+-- eq_cell a --+-- eq_cell b --+-- eq_cell c --+-- vdde (engine rail, 10 pF reservoir)

     eq_cell:  eq_dead_time -> eq_switches (recharge switch, series supply pair, range switch, drivers)
               eq_cap_bank (2 pF + 6 pF cap_cmim, the 6 pF part switched at its bottom plates)
               eq_sink (cascoded, 20 or 80 uA) <- done <- eq_comparator (two-stage, NMOS input pair)

Pins
----

eq_core is the analog part (three cells, eq_bias and the vdde reservoir). Its control pins for cell a are listed
below, and cells b and c have the same pins with the suffixes _b and _c. Control levels are 0 V and vdd.

.. list-table:: eq_core
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Description
   * - vdd
     - supply
     - Chip rail, 1.08 to 1.32 V
   * - vss
     - supply
     - Ground
   * - vdde
     - output
     - Engine rail, with the 10 pF reservoir inside the IP
   * - vref
     - input
     - Comparator reference, 0.75 V
   * - ibias
     - input
     - Bias current, 10 uA sourced into the pin from vdd
   * - rch_a
     - input
     - Recharge: the bank is connected to vdd
   * - sup_a
     - input
     - Supply: the bank alone is connected to vdde
   * - dis_a
     - input
     - Discharge: the bank is isolated from both rails and the comparator is enabled
   * - snk_a
     - input
     - Sink enable, high during discharge from the first rising clock edge
   * - hi_a
     - input
     - High range: the 6 pF part is joined to the bank
   * - done_a
     - output
     - Comparator decision, rises when the bank falls below vref and clears when dis_a falls

eq_sequencer is synchronous logic. Bit 0 of each vector belongs to cell a, bit 1 to cell b and bit 2 to cell c. Its
outputs drive the eq_core pins of the same names. In the benches they reach eq_core through sg13g2_buf_1 cells.

.. list-table:: eq_sequencer
   :header-rows: 1
   :widths: 16 12 72

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - 30 MHz clock. A phase is three periods, and its boundary is a falling edge.
   * - rst_n
     - input
     - Asynchronous reset, active low. Every output is low during reset.
   * - en
     - input
     - Enable, sampled at each phase boundary
   * - range_req
     - input
     - Requested range (high for the high range), sampled at each phase boundary
   * - done[2:0]
     - input
     - Comparator decisions from eq_core, read at each phase boundary
   * - rch[2:0]
     - output
     - Recharge controls
   * - sup[2:0]
     - output
     - Supply controls
   * - dis[2:0]
     - output
     - Discharge controls
   * - snk[2:0]
     - output
     - Sink enables
   * - hi[2:0]
     - output
     - Range of each cell
   * - alarm
     - output
     - Sticky alarm: a discharge phase ended without its done. Cleared only by rst_n.
   * - range_ready
     - output
     - High while the latest recharge of every cell was in the range that range_req requests

en and range_req are not synchronized inside the sequencer, so they must be driven from the clk domain and be stable
at the falling clock edges. done is asynchronous to clk but only rises in the middle of a phase, so it is read at the
boundary without a synchronizer.

Timing
------

The sequencer changes its outputs together at each phase boundary t0. The table gives the roles in the three phases
of a cycle.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Phase
     - Recharge (rch)
     - Supply (sup)
     - Discharge (dis, snk)
   * - 1
     - cell a
     - cell c
     - cell b
   * - 2
     - cell b
     - cell a
     - cell c
   * - 3
     - cell c
     - cell b
     - cell a

One cell through a cycle is shown below. snk rises on the first rising clock edge after dis. From a bank at vdd the
sink reaches vref within 56 ns at every corner and the comparator adds at most 8.5 ns, so done rises more than 15 ns
before the boundary that reads it.

::

                t0                      t0 + 100 ns             t0 + 200 ns             t0 + 300 ns
   clk       ‾‾‾\___/‾‾‾\___/‾‾‾\___/‾‾‾\___/‾‾‾\___/‾‾‾\___/‾‾‾\___/‾‾‾\___/‾‾‾\___/‾‾‾\___/‾‾‾
   rch[0]    ___/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________________________________________________
   sup[0]    ___________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________________________
   dis[0]    ___________________________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______
   snk[0]    _______________________________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______
   done[0]   _______________________________________________________________/‾‾‾‾‾‾‾‾‾‾‾‾\______
                                                                                        ^ done[0] read

Enable
~~~~~~

en is first seen high at a boundary, 0 to 100 ns after it rises. The next phase is a start phase in which all three
cells recharge in the high range. The rotation then begins, and its first two cycles run in the high range whatever
range_req requests, which fills vdde before a 2 pF bank has to. The table shows an enable with range_req low.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 12 18 12 12

   * - Phase after en is seen
     - rch
     - sup
     - dis
     - hi
     - range_ready
     - alarm check at its end
   * - idle (before)
     - none
     - none
     - none
     - none
     - 0
     - none
   * - start
     - a b c
     - none
     - none
     - a b c
     - 0
     - none
   * - 1
     - a
     - c
     - b
     - a b c
     - 0
     - b
   * - 2
     - b
     - a
     - c
     - a b c
     - 0
     - c
   * - 3 to 6
     - rotation
     - rotation
     - rotation
     - a b c
     - 0
     - the discharging cell
   * - 7
     - a
     - c
     - b
     - b c
     - 0
     - b
   * - 8
     - b
     - a
     - c
     - c
     - 0
     - c
   * - 9
     - c
     - b
     - a
     - none
     - 1
     - a

With range_req high at enable, range_ready is high from phase 1. The first alarm check falls at the end of phase 1,
on a bank that the start phase recharged, so a dead bias current or reference raises alarm 200 to 300 ns after en
rises (250 ns in the alarm bench). The engine's rail passes 0.80 V within 1 us of enable with the engine at full load
throughout (row startup_rail), so the engine should not rely on its rail before then.

Range change
~~~~~~~~~~~~

range_ready falls at once when range_req changes. From the next boundary each cell takes the new range as it starts
a recharge, and range_ready rises at the boundary where the third cell does so. The table shows a change to the high
range requested during a phase in which cell b recharges.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Phase
     - rch
     - hi
     - range_ready
     - range_req
   * - request made in it
     - b
     - none
     - falls
     - rises
   * - next
     - c
     - c
     - 0
     - 1
   * - second
     - a
     - a c
     - 0
     - 1
   * - third
     - b
     - a b c
     - 1
     - 1

The engine must not raise its load above the low range's 0.4 pC a phase before range_ready is high in the high
range, and it must bring its load within the low range before it lowers range_req.

Disable and alarm
~~~~~~~~~~~~~~~~~

When en is seen low at a boundary, the sequencer runs one flush phase in which all three cells discharge (dis and, from
the next rising clock edge, snk high on every cell) and none recharges or supplies. hi then falls on every cell and
the sequencer idles. No bank therefore enters a recharge holding the engine's data. vdde is held only by its
reservoir after en falls, so the engine must be idle before en is lowered, as it is in the disable bench.

At every boundary of the rotation and of the flush phase, alarm is set if a cell that was discharging has not raised
its done. alarm stays high until rst_n is asserted.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Clock clk (only 30 MHz is simulated)
     -
     - 30
     -
     - MHz
   * - Reference vref
     -
     - 0.75
     -
     - V
   * - Bias current into ibias
     -
     - 10
     -
     - uA
   * - Engine charge a phase, low range
     -
     -
     - 0.4
     - pC
   * - Engine charge a phase, high range
     -
     -
     - 1.6
     - pC

The engine must be clocked on the rising edge of clk, so that its current bursts fall away from the supply handovers
at the falling edges. In the benches the clock is fed through 50 Ohm with 1 ns edges, vref through 1 kOhm, and vdd
through 1 Ohm and 1 nH with 10 Ohm across the inductor.

The rows are simulated at the four corners below unless a row names one corner, with five fixed-seed mismatch
samples at typical where a row asks for them (at slow_hot for the comparator's timing).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - MOS
     - Passives
     - vdd (V)
     - Temperature (C)
   * - typical
     - tt
     - typical
     - 1.2
     - 27
   * - slow_cold
     - ss
     - wcs
     - 1.08
     - -40
   * - slow_hot
     - ss
     - wcs
     - 1.08
     - 85
   * - fast_cold
     - ff
     - bcs
     - 1.32
     - -40

The block benches, coupling and headroom were also run outside CI at three crossings of these ranges (ss with bcs
passives at -40 C and 1.08 V, ff with bcs passives at 85 C and 1.08 V, tt with wcs passives at 1.32 V). The README's
section Crossings of the ranges gives their figures.

Results
-------

Every figure below comes from one of these runs. The figures of rows 6 and 7 come from the real-number model.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Run
     - What was run
   * - CI 408babb
     - ``signoff run signoff/nelvane.toml`` in ``.ci/run`` on a clean clone of commit 408babb
   * - CI 408babb cell
     - ``signoff run signoff/nelvane_cell.toml`` in the same ``.ci/run``
   * - CI d4a8563
     - ``signoff run signoff/nelvane.toml`` in ``.ci/run`` on a clean clone of commit d4a8563, which printed every
       transistor figure of CI 408babb again and measured the model and the sequencer's flow for the first time
   * - sim f1b8967
     - ``signoff sim`` of model_slope and model_step at the four corners on commit f1b8967, whose model testbench
       moves vdde within each phase; its whole-circuit half printed the same step as CI d4a8563

Extracted means that the row's circuit uses the drawn blocks of every cell (eq_switches, eq_cap_bank, eq_sink and
eq_comparator) from their extracted layouts, capacitance only, with eq_bias, eq_dead_time, the sequencer's output
buffers and the kit's stdcells of the engine stand-in from their netlists. RTL means the sequencer's register-level
code in Icarus. Worst is the worst corner or mismatch sample that the row runs. A stretch row gates nothing. Unmet
rows stand in ``signoff/pending`` with their reasons.

.. list-table:: Specification rows
   :header-rows: 1
   :widths: 22 10 12 20 10 12 14

   * - Row
     - Limit
     - Worst
     - Where
     - Source
     - Run
     - Status
   * - function_typical
     - 2 %
     - 0.79 %
     - typical
     - extracted
     - CI 408babb
     - met
   * - function
     - 2 %
     - 1.04 %
     - slow_cold
     - extracted
     - CI 408babb
     - met
   * - step_high (1)
     - 20 fC
     - 5.54 fC
     - slow_hot
     - extracted
     - CI 408babb
     - met
   * - step_high_mismatch (1)
     - 20 fC
     - 1.55 fC
     - typical, sample 2
     - extracted
     - CI 408babb
     - met
   * - step_high_stretch (1)
     - 10 fC
     - 5.54 fC
     - slow_hot
     - extracted
     - CI 408babb
     - met (stretch)
   * - step_low (2)
     - 5 fC
     - 1.67 fC
     - fast_cold
     - extracted
     - CI 408babb
     - met
   * - step_low_mismatch (2)
     - 5 fC
     - 1.31 fC
     - typical, sample 5
     - extracted
     - CI 408babb
     - met
   * - headroom (3)
     - min 0.80 V
     - 0.826 V
     - fast_cold, high range
     - extracted
     - CI 408babb
     - met
   * - headroom_mismatch (3)
     - min 0.80 V
     - 0.847 V
     - typical, high range, sample 5
     - extracted
     - CI 408babb
     - met
   * - startup_rail (4)
     - 1000 ns
     - 753 ns
     - slow_cold, high range
     - extracted
     - CI 408babb
     - met
   * - startup_charge (4)
     - 2 %
     - 0.08 %
     - slow_cold, low range
     - extracted
     - CI 408babb
     - met
   * - startup_rail_mismatch (4)
     - 1000 ns
     - 352 ns
     - typical, high range, sample 3
     - extracted
     - CI 408babb
     - met
   * - startup_charge_mismatch (4)
     - 2 %
     - 1.21 %
     - typical, high range, sample 5
     - extracted
     - CI 408babb
     - met
   * - rail_current (5)
     - 130 uA
     - 89.6 uA
     - typical, high range, 1.2 V
     - extracted
     - CI 408babb
     - met
   * - model_slope_high (6)
     - 0.02
     - 0.0100
     - slow_cold
     - model
     - sim f1b8967
     - met
   * - model_slope_low (6)
     - 0.02
     - 0.0197
     - slow_cold
     - model
     - sim f1b8967
     - met
   * - model_slope_high_stretch (6)
     - 0.005
     - 0.0100
     - slow_cold
     - model
     - sim f1b8967
     - unmet (stretch)
   * - model_slope_low_stretch (6)
     - 0.005
     - 0.0197
     - slow_cold
     - model
     - sim f1b8967
     - unmet (stretch)
   * - model_agreement (7)
     - 10 fC
     - 10.09 fC
     - slow_cold
     - model and extracted
     - sim f1b8967
     - unmet
   * - sequencer_bench
     - 0
     - 0 failures
     - Icarus
     - RTL
     - CI 408babb
     - met
   * - sequencer_reset
     - 0
     - 0 unknown outputs
     - Icarus
     - RTL
     - CI 408babb
     - met
   * - sequencer_routing
     - 0
     - 0 violations
     - slow and fast, 5 % derate
     - routed logic
     - CI d4a8563
     - met
   * - sequencer_setup
     - min 0 ns
     - 7.17 ns
     - slow corner, 5 % derate
     - routed logic
     - CI d4a8563
     - met
   * - sequencer_hold
     - min 0 ns
     - 0.176 ns
     - fast corner, 5 % derate
     - routed logic
     - CI d4a8563
     - met
   * - cell_function
     - 2 %
     - 0.49 %
     - fast_cold, low range
     - extracted
     - CI 408babb cell
     - met

A limit without "min" is a maximum. The number in parentheses is the item of the specification that the row holds.
function and function_typical give the data-dependent rail charge as a share of the engine's, the greater of the
two ranges. cell_function gives the same for one drawn cell alone, between two load levels.

The project's own rows budget the blocks and the benches. Those that are missed are listed below with their worst
figures, and stand in ``signoff/pending``. The specification rows that they serve (step_high, step_low and headroom)
are met.

.. list-table:: Missed project rows
   :header-rows: 1
   :widths: 28 10 12 22 10 18

   * - Row
     - Limit
     - Worst
     - Where
     - Source
     - Run
   * - comparator_delay
     - 2 ns
     - 6.02 ns
     - slow_hot
     - extracted
     - CI 408babb
   * - comparator_delay_mismatch
     - 2 ns
     - 8.49 ns
     - slow_hot, sample 1
     - extracted
     - CI 408babb
   * - comparator_state_current
     - 0.03 uA
     - 0.058 uA
     - slow_cold
     - extracted
     - CI 408babb
   * - comparator_state_current_mismatch
     - 0.03 uA
     - 0.063 uA
     - typical, sample 5
     - extracted
     - CI 408babb
   * - comparator_start_charge
     - 0.5 fC
     - 1.80 fC
     - fast_cold
     - extracted
     - CI 408babb
   * - comparator_start_charge_mismatch
     - 0.5 fC
     - 2.16 fC
     - typical, sample 2
     - extracted
     - CI 408babb
   * - supply_pair
     - 450 Ohm
     - 659 Ohm
     - slow_hot
     - extracted
     - CI 408babb
   * - recharge_leakage at a crossing
     - 0.5 fC
     - 2.01 fC
     - ff, bcs, 85 C, 1.08 V
     - extracted
     - ``make crossings``, outside CI

The other open items of ``signoff/pending`` concern verification rather than a figure of the IP: a planted fault in
eq_sink's schematic that no bench sees because the sink is simulated from its layout, and the CI run time against
the 30 minutes aimed at.

Model
-----

model/eq_model.sv is a real-number SystemVerilog model of eq_core for system simulation. It takes the engine's
charge of each supply phase on ``q_load_pc`` and gives the chip-rail charge of each phase on ``q_rail_pc``, and its
parameters come from block simulations at a corner (``scripts/model_params.py``). It resolves phases but not the
engine's bursts within a phase, and it holds no mismatch. Across row 1's 1 pC step the model's settled rail charge
falls by 2.9 to 6.5 fC where the circuit's rises by 1.3 to 5.5 fC (sim f1b8967), and row 7 is missed at slow_cold
(10.09 fC against 10 fC). The manual Real-number model, in model/, gives its parameters and limits of validity.

Plots
-----

The plots are written by ``scripts/datasheet_plots.py`` (``make plots``) from the run folders of the whole signoff
run of commit 56a34e4, whose circuits, benches and signoff files are those of commit 408babb. Every plot comes from
the whole circuit with the drawn blocks extracted and the other blocks from their schematics, at the typical corner
without mismatch.

.. figure:: eq_rail_charge.png

   Rail charge of each settled phase against the engine's charge in the same phase, equalize bench at typical. Each
   point's rail charge is shown less the mean of the phases in which the same cell recharges, and the dashed lines
   show a dependence of 2 % of the load. The phases are those of the function row's fit.

.. figure:: eq_headroom.png

   vdde through the supply phase that holds its lowest point over the last three cycles, headroom bench at full load
   and 1.08 V, typical (runs typical_range_high_0_vdd_1.08 and typical_range_high_1_vdd_1.08). Time runs from the
   rising edge of the recharge control that starts the phase. vdde steps up when the next cell's bank is connected
   at the boundary, and steps down at the clock edges as the engine draws its charge.

.. figure:: eq_startup.png

   vdde after enable from empty banks with the engine at the full load of the requested range, startup bench at
   typical (runs typical_range_high_0 and typical_range_high_1). Enable is at 50 ns in the bench, and both runs start
   in the high range.

Physical data
-------------

Only the four blocks of a cell that carry its charge are drawn. eq_bias, eq_dead_time, the vdde reservoir and the
sequencer are not drawn, and there is no layout, outline or pin placement of the whole IP.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Block
     - Size (um)
     - Area (um2)
   * - eq_cap_bank
     - 177.8 x 122.6
     - 21,798
   * - eq_switches
     - 27.1 x 54.8
     - 1,488
   * - eq_sink
     - 42.7 x 17.8
     - 761
   * - eq_comparator
     - 71.6 x 21.4
     - 1,534

.. figure:: eq_cell_blocks.png

   The drawn blocks of one cell, from the left: bank, switches, sink and comparator (written from the built layouts
   by ``scripts/layout_png.py`` through ``make picture``).

No vdd wire may be placed over a bank array, or beside its bank and bank6 port wires in the metal level above them,
because every capacitance from a bank node to vdd couples the engine's data into the chip rail.
