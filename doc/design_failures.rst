Design failures
===============

Each entry gives what failed, its cause and the fix.

Supply pair node parked at ground
---------------------------------

The first eq_switches pulled the node between the two supply PMOS (mid) to vss while the pair was open, because a
floating mid was kicked to 1.32 V by the hold gate and then leaked into vdde, which made the hold driver's vdd charge
follow vdde by 13 fC for 125 mV. Charging mid back from vss at every supply start cost the engine rail about 100 fC
a phase, and with it the low-range headroom. The vdde-side switch is now closed in recharge and supply (its request
is rch or sup), so mid rests on vdde whenever it is cut off from the bank, and the pull-down was removed.

Supply switch gate charge against headroom
------------------------------------------

A 56 um vdde-side switch (150 Ohm pair) drew 117 to 164 fC a cycle from vdde through its driver, which leaves the
low range below 0.80 V at 1.08 V and cap bcs. With the 10 pF reservoir on vdde the pair only has to settle between
clock edges, so the switch was cut to 16 um (about 400 Ohm for the pair at slow_cold) and its driver scaled with it.

Engine overhead larger than the low-range load
----------------------------------------------

The first engine stand-in scaled its unit load by a quarter in the low range and drew 1.97 times the full low-range
load at the headroom condition, because the lane drivers' own switched capacitance does not scale with the load
capacitors. Codes are now set from the charge measured per code at typical (36 fC a phase), and every bench prints
the load it drew, held by the load rows.

Time step capped by the print step
----------------------------------

A whole-circuit transient written as ``tran 0.1n`` ran at about 2.6 CPU-minutes per simulated microsecond, because
ngspice caps its largest step at the print step. ``tran 1n`` lets it take long steps on the ramps, which cut the
time points by a third.

Co-simulation library name and path
-----------------------------------

``ngspice vlnggen`` names its library after the first ``.v`` source, so with only SystemVerilog sources it wrote a
hidden ``.so``. The Makefile renames it. d_cosim does not expand ``$ROOT`` itself, and a library that fails to load
leaves every output low with a single message, so the sequencer demonstration deck fails its own measures on such a
run instead of printing a clean table.

Sequencer reset test left every output unknown
----------------------------------------------

The Icarus reset test declared rst_n low from time zero, so no falling edge reached the registers and every output
stayed unknown. The testbench now drives rst_n high and then low at 2 ns.

Comparator tail current followed the output
-------------------------------------------

A mirror-loaded first stage fed a second stage whose common node moved between the two output states, so the tail
current changed with the output. Both stages now have symmetric loads (PMOS diodes with cross-coupled PMOS at half
their width) and an NMOS cascode on each tail with its gate on vref.

Comparator tail without a cascode
---------------------------------

The first-stage tail's current followed the input pair's common source as the bank ramped, which gave about 2 fC of
cycle charge between a light and a heavy load. The vref-gated cascode holds the tail current through the ramp.

Comparator crowbar current above vref
-------------------------------------

With diode loads alone the gain was too low, so 50 mV above vref the output stage drew crowbar current (22.6 uA
against 13.7 uA below vref, 48 fC a cycle). The cross-coupled loads pin the off side to vdd, so both stages steer
fully.

False done at enable
--------------------

The second stage turned on while the first stage's common source still fell from its floating level, and done rose
at en. The output ratios were made symmetric so that neither side is favoured while the first stage settles.

Comparator offset from narrow devices
-------------------------------------

Output mirror ratios set by device width alone gave 10 to 25 mV of systematic offset through narrow-width effects.
The ratios are now set with unit fingers (ng=6). The stage-2 pair at L = 0.15 um had a high threshold from its halo
implants and crushed its tail at slow_cold and 1.08 V, so it was lengthened to 0.4 um and widened.

Handover figure taken from start-up
-----------------------------------

The first handover figure of the headroom bench read an overlap of 8 ns, because it took the start-up phases, when
vdde was still at 0.3 V and the vdde-powered drivers were slow, and because the vdde-side switch alone no longer
marks a supply path once it is closed through recharge. The figure now takes the higher of the two gate voltages of
each path, over the same last three cycles as vdde_min_v.

Transition phases in the leakage fit
------------------------------------

The first equalize figure read 10.6 %, because the fit of one range took in the phase in which the range switches
move, whose rail charge carries their gate charge once. Phases in which any hi line moves are now left out, and so
are the first phases of each run, whose lagged loads belong to the other range.

Operating point at slow_cold
----------------------------

At slow_cold (ss, 1.08 V, -40 C) ngspice's operating point of the whole circuit went to NaN in its first iteration,
and gmin and source stepping failed after it, so no whole-circuit bench but the low-range start-up ran there. One cell
with eq_bias converges, two cells do not, with or without a shared vdde. In reset every switch is open, and the
banks, bank6, the supply pair's middle node, vdde and the disabled comparators' tails are held only by sub-threshold
and junction paths, which at -40 C on ss models are far below the solver's floor. The kit's PSP models, loaded
through OSDI, add no gmin of their own across those junctions. ngspice's ``rshunt`` option now places 100 GOhm
from every node to ground in every bench (10 pA/V, at most 13 pA on any node, or 1.3 fC in a phase), and the whole
circuit converges at every corner. A 1 TOhm resistor on vdde alone or a nodeset on it did not, and 1 TOhm at every
node converged at reltol 1e-3 but not at 3e-4.

Time step collapse under trapezoidal integration
------------------------------------------------

Trapezoidal integration at reltol 1e-3 (2.5 times faster than gear at 1e-4 on the same run) stopped with a time step
of 1.25e-21 s at fast_cold, 141 ns into step_high and 542 ns into a mismatch sample of step_low. Both ran on with
``xmu=0.45``, which adds a little numerical damping to the trapezoidal rule, and step_null's floor stays below
1 fC at every corner with it.

Step benches off their nominal step
-----------------------------------

step_low drew 0.20 to 0.23 pC against 0.25 pC, because its codes came from the high range's charge per code, and
step_high drew 1.047 to 1.060 pC. Two things were wrong with the codes. In the low range vdde sits lower against vdd
than in the high range, so with a unit load of 10.06 fF/(vdd - 0.25 V) the low step fell from 0.226 pC at 1.08 V to
0.202 pC at 1.32 V. And a lane's own gates draw about 14 fC an edge whatever its load capacitor, so a code's charge
is not its binary weight (code 3 to 11 drew 0.297 pC where 3 to 10 drew 0.212 pC). The low-range step benches now
use a unit load of 13.3 fF/(vdd + 0.357 V) and codes 3 to 11, fitted from three unit loads at typical and from every
corner, and step_high runs from code 11 to 38.

Supply from an unrecharged bank after enable
--------------------------------------------

The disable bench found the rail charge of the third phase after a re-enable 320 fC apart between a run disabled at
full load and one disabled at no load. The start phase leaves every bank about 35 mV below vref, and the first
supply phase connected such a bank to a vdde that still held the level of the load before the disable. The bank
took charge from vdde and ended its supply at 0.755 V or 0.798 V. At 0.755 V the comparator found it below vref
before the sink had started, so the bank kept its data into the next recharge (38 mV on 8 pF). The sequencer now
let a cell supply only once it had recharged since the enable. The start phase now recharges every bank, so the
first supply after an enable comes from a full bank.

Tie ring fault that no rule saw
-------------------------------

A copy of eq_cap_bank with the left side of its substrate tie ring left off still gave ``lu_b_violations = 0``,
because the bank holds no N+ active at all, only ptap and the MIM units. The planted layout fault paints that side as
ntap instead, which puts N+ active in the substrate more than 20 um from the ptap of the other sides, and the
kit_rules bench finds it.

Kit DRC deck on eight threads
-----------------------------

The kit's run_drc.py with ``--mp=1`` still logged "KLayout will use 8 thread(s) in tiling mode", because ``--mp``
only splits the deck into parts and the tiling threads come from ``--density_thr``, which defaults to every core.
The bank's DRC runs with ``--mp=1 --density_thr=1``, which logged one thread for each part of the deck.

Sink cascode replica over the bias budget
-----------------------------------------

The cascode gate line first came from a replica of one whole sink column in eq_bias, fed at 10 uA, which raised the
bias's own branches to 15 uA against the 10 uA planned. Fed at 5 uA through the same unit devices, the replica left
the sink's mirror drains 89 mV below vbn at typical and the low-range sink 3.6 % low (19.3 uA), because its cascode
and mirror ran at half the current density of a sink column. The replica now runs at 5 uA with its cascode units
(4/0.5) and mirror units (2/1) each doubled in series, so it has a sink column's current density per square. The
mirror drains sit 44 mV below to 18 mV above vbn over the corners, and eq_bias draws 18.1 to 21.0 uA with its bench
current.

Sink bench voided by an unfinished discharge
--------------------------------------------

With the range mirror at a tenth of its width, the high-range bank never reached 0.75 V in the sink bench. The
failed measure voided the whole run, so even the DC current rows had no figure. The crossing measures are now listed
as may_fail, the transient runs for 300 ns, and a bank that never reaches the trip level reads the whole window
after the sink start as its discharge time, which fails its row.


Kit transistor options in eq_switches
-------------------------------------

The first trial of the switch drivers used the kit's transistors with a gate contact only on the side that faces the
other device, a guard ring on each device and the generator's Metal2 on every contact. The kit's deck found pSD.i and
pSD.j at the open gate ends, where the implant edge sat 0.22 um from the gate against 0.30 um, and M2.b and M2.d on
the devices under 0.7 um, whose gate pads' Metal2 came closer than 0.21 um to the source and drain Metal2. The
drivers now have contacts at both gate ends with no gate via, no guard rings (each row has its own substrate and well
tie strips) and their gate lines on Metal1.

First layout checks of eq_switches
----------------------------------

Three faults remained in the first complete layout. A 0.3 um Metal1 link below a 0.38 um via pad left a 0.155 um
notch against the gate line (M1.b), so the link is now as tall as the pad. The contact strips of the 0.3 and 0.4 um
NMOS were under the 0.09 um2 Metal1 area (M1.d), so their outer strips are widened sideways. LVS found one net more
than the schematic, because the vdde rail over the pair's tie began 0.3 um past the end of the drivers' rail, which
left Msup's sources and the pair off vdde; the two pieces now overlap.

Comparator tails without headroom at 1.08 V
-------------------------------------------

The comparator with NMOS tails on both stages (cascodes gated by vref) drew 0.30 uA more above vref than below it
at slow_hot, against 0.03 uA. With the bank 20 mV below vref the first stage is only partly steered, so the high side
of d1 and d2 sat at 0.70 to 0.83 V, the second stage's common source fell to 0.18 to 0.27 V, and its cascode and
mirror left saturation. A mirror from vbn needs about 0.25 V across it for 2 MOhm at slow_hot, which the input
common mode at vref does not leave. The first stage is now folded (PMOS sources from vbp feed both input branches
and the folding cascodes), and the second stage steers one PMOS tail from vbp, so the supply current is set by PMOS
sources that keep 0.3 V or more across them.

First-stage hysteresis as comparator delay
------------------------------------------

Cross-coupled loads at 1.1 to 1.2 times the diode make the first stage a latch that holds the state above vref until
the bank is 20 to 25 mV below it, which is 2 to 2.5 ns at 10 mV/ns. Loads below the diode (0.7 to 0.9) remove the
hysteresis but leave the stage only partly steered 20 mV below vref, which starved the second stage's tail (state
current 0.06 to 0.2 uA at slow_hot). The cross loads are now equal to the diodes.

Start charge measured on two comparators
----------------------------------------

The comparator bench took the cycle charge of the 0.85 V start and of the 0.975 V start from two instances, so with
mismatch samples it read their 17 uA tails against each other (25 to 100 fC). Both starts now run in turn on one
instance, each in a 300 ns window from recharge to recharge.

Folded stage starved at a high bank
-----------------------------------

With the first-stage tail (8 uA) close to the current of each PMOS source (8.5 uA), a bank at 0.975 V pulled the
folding node of the bank side from 0.72 V to 0.53 V, and the source's own output resistance turned that into 70 nA
more supply current than at 0.85 V (1.4 to 1.7 fC a cycle for a 125 mV step). A tail of 6 uA keeps the folding
cascode on and the difference near 2 nA at typical, but it leaves the first stage less steered 20 mV below vref and
the state current at slow_hot rises to 0.06 uA. The drawn comparator keeps the 8 uA tail.

Bottom-plate reset with a memory
--------------------------------

The first low-range control let the 6 pF part's bottom plate (bank6) float through recharge, supply and the
discharge ramp, and tied it to vss from done to the end of the phase. step_low read 45 fC at typical, and the rail
charge of one cell fell by about 0.73 of its excess every cycle after start-up. The tie lands after the comparator
has tripped, so any residue on bank6 is shared into the 2 pF part and moves the bank's end level by three quarters of
it, and a disturbance only decays by that factor a cycle. The 6 pF part is now shorted by a PMOS in the low range
and holds 0 V, so no cycle carries a memory, and step_low reads 0.50 fC at typical.

Bottom plate tied through the discharge
---------------------------------------

Tying bank6 to vss for the whole discharge phase removed the memory, but a read of the change found that the bank
then steps from its supply-end level Vs to B0 + (Vs - B0)/4 when the tie closes, which lies at or below vref at full
low-range load and 1.08 V, so the sink would never run. step_low at typical still read 24.7 fC, from the start-up
bank that the first high-range supply left at 0.54 V. The change was replaced by the short before it was run
further.

Function fit read from its own scatter
--------------------------------------

With the coupling removed, equalize read 1.61 % (high range) and 1.77 % (low range) at typical, while the step
benches showed 0.09 % and 0.2 %. The rail charge of a settled phase scatters by about 2 fC, and random codes on each
clock edge gave per-phase loads that spread by only about 170 fC, so each of the four fitted terms carried a few
tenths of a percent of noise and their magnitudes added up. The equalize pattern now holds each phase at full load
or at none, chosen by a seeded generator.

Looser tolerance at the corners
-------------------------------

Trapezoidal integration at reltol 1e-3 ran 23 % faster than at 3e-4 on 1.2 us of equalize at typical, and its
step_null floor was 0.013 fC at typical. At slow_cold the same floor was 13.9 fC and step_low read 15.7 fC, and at
fast_cold step_low stopped with 'timestep too small' at 3.15 us. The benches stay at reltol 3e-4.

Low-range start-up at slow_cold
-------------------------------

At slow_cold the low-range step benches read 12 to 14 fC with the before-window drifting by 41 fC. After the one
high-range start cycle, 2 pF banks had to fill the 14 pF on vdde, and vdde passed 0.80 V only 1.1 us after enable,
so the first low-range banks ended their supply below vref and the rail charge settled inside the window. The
sequencer now runs the first two cycles after enable in the high range, and startup reads 657 ns (low range) and
754 ns (high range) at slow_cold.

Cell bench time step
--------------------

The first one-cell bench let ngspice choose its own time step, which averaged 0.4 ns because one cell on a held
vdde has long quiet stretches. The sink then stopped up to 1 ns early or late after the comparator's trip, so the
high-range bank ended a discharge at 0.714 V in one cycle and 0.724 V in the next from the same start. That moved
the following recharge by up to 80 fC and read as 6.4 % of the load step at typical. The bench now limits the step
to 0.1 ns, and the bank ends within 0.3 mV from cycle to cycle.

Folded stage with cascoded sources
----------------------------------

PMOS sources of 1 um length (matched to the vbp diode) under PMOS cascodes from a second bias line were tried so
that the folding nodes could move without changing the supply current. With vcp and vcb from two long PMOS diodes,
f1 and f2 sat at 0.88 to 0.95 V at typical and pushed the cascodes into triode, so MP1 still moved by 120 nA between
the output states. Lowering vcb to 0.37 V and vcp to 0.19 V (8 um diode) put the cascodes in saturation, but vcp then
took more than 15 ns to come down from vdd after en, and 20 mV below vref the low side of d2 stayed at 0.2 V, which
raised ps by 0.1 V and the second-stage tail current by 17 nA (51 nA at slow_cold). At slow_cold and 1.08 V the
folding node has about 50 mV between the highest d node and the cascodes' saturation. The start charge read 1.7 fC
at typical, and the circuit was not taken further.

Longer first-stage sources and tail
-----------------------------------

Sources of 13.6 by 4 um and a tail of 3.6 by 2 um lowered the start charge to 0.36 fC at typical, but only because
MP1 (4.5 fC) and MP2 (-3.6 fC) cancelled, and the state current rose to 0.14 uA because MP1 changed by 120 nA
between the output states while MP2 did not.

First-stage cross loads below 0.9 of the diode
----------------------------------------------

Cross loads at 0.75 and 0.65 of the diode brought the d1 and d2 crossing from 1.7 ns to 1.0 and 0.8 ns after the
bank passes vref at typical. 20 mV below vref the low side then stays at 0.34 V (0.46 V at slow_cold) instead of
collapsing, ps rises to 0.87 V (1.02 V at slow_cold), and the second-stage tail leaves saturation, so the state
current read 0.058 uA at typical and 1.4 uA at slow_cold.

Cross loads at 0.9 of the diode
-------------------------------

Cross loads of 0.36 um (0.9 of the diode) still collapse the low side 20 mV below vref and shortened the delay to
3.15, 3.57, 3.62 and 2.83 ns (typical, slow_cold, slow_hot, fast_cold). The state current then read 0.036 uA at
slow_cold and 0.040 uA at slow_hot, where the equal loads give 0.050 and 0.011 uA, and the start charge stayed at
1.2 to 3.5 fC outside slow_hot. Because it loses the state-current row at slow_hot, the cross loads stay equal to
the diodes.

Smaller first-stage tail with the 0.9 cross loads
-------------------------------------------------

With the cross loads at 0.9, first-stage tails of 1.5 um (about 7 uA) and 1.3 um lowered the start charge at typical from 1.5 fC
to 0.75 and 0.89 fC, but the state current rose to 0.16 uA (1.5 um) and 0.075 uA (1.3 um) at slow_hot and the delay
at slow_cold to 3.8 ns. The tail stays at 1.8 um.

Comparator delay set by the collapsed folding load
--------------------------------------------------

Above vref the low d node collapses to about 40 mV, and after the crossing it is recharged only by the input pair's
current difference, which grows from zero at about I_tail / (2 n U_T) times the ramp (1.1 uA/ns for 8 uA). Lifting
6 fF by 0.3 V that way takes about 1.9 ns (d1 and d2 cross 1.7 ns after vref at typical). The q latch, which
collapses in the same way, adds 0.9 ns and the current comparator and done latch 0.7 ns, so done follows vref by 3.0
to 3.8 ns over the corners. The collapse cannot simply be removed, because a d node that stays near 0.4 V puts the
PMOS second stage's common source above 0.85 V, and its tail then leaves saturation at 1.08 V. The delay does not
depend on the start level (0.01 ns between the 0.80 V and 1.10 V starts, 0.1 mV of end level at 10 mV/ns), so it
shifts the end of discharge by the same 30 to 38 mV in every phase.

Narrow device strips off their expected place
---------------------------------------------

The first eq_comparator script placed every strip of a single-finger device at l/2 + 0.19 um from its gate, which
left Metal2 notches (M2.a) and Metal1 spacing errors (M1.b) at every 0.15 um device. Under 0.3 um the kit's generator
widens the diffusion around the contacts, so the strips sit at l/2 + 0.22 um and 0.04 um away from the gate pad. The
script now takes both offsets from the width, and the gate lines start 0.2 um inside the pad.

Comparator tracks reordered against coupling
--------------------------------------------

In the extracted eq_comparator, d1 and d2 on neighbouring tracks shared 6.1 fF, and the bench's delay at typical
rose from 3.32 ns on the schematic to 7.72 ns. Moving a static track between the two sides of d1, d2, f1, f2, q1 and
q2 gave 7.50 ns, but the settling time rose from 6.91 ns to 14.88 ns and missed its 12 ns row, so the first order was
kept.

Comparator second-stage pair placed over the first-stage loads
--------------------------------------------------------------

Grouping the first stage's loads, MK1, MK2, M3 and M4 beside the input pair cut the extracted wiring on d1 and d2
from 15 fF to 6.7 fF each, but the bench's delay at typical only fell from 7.72 ns to 6.45 ns. With M3 and M4 over
the first-stage loads, q1 and q2 ran 20 um east to the second stage's loads and rose from 7.9 fF and 9.5 fF to
11.6 fF and 14.0 fF, and deleting their extracted capacitances from the netlist gave 4.45 ns. M3 and M4 now stand
above their own loads, which lengthens d1 and d2 by 6 to 7 um but shortens q1 and q2 to 5 to 9 um, and the delay
fell to 5.87 ns. Aligning the NMOS devices at their tops then shortened every NMOS pin by up to 3.9 um (5.34 ns).

Comparator nets moved next to static tracks
-------------------------------------------

Moving f1, f2 and ps to high tracks to shorten the parallel Metal4 drops of MK1, MK2 and M3 took only 0.3 fF off d1
and d2 together, but put f1 and f2 beside vbp and vcp and raised them by 1.2 fF and 3.7 fF. A reordered trip detector
that halved the ya track raised its coupling to tripped from 0.76 fF to 1.34 fF, and ya fell by only 0.1 fF. Both
were dropped, because in the extracted netlist d1, d2 and ya each cost 0.08 to 0.09 ns/fF of delay and f1 and f2 only
about 0.013 ns/fF.

Time step collapse at the comparator's trip
-------------------------------------------

With the steered comparator and the drawn switches, bank and sink, whole-circuit runs under trapezoidal integration
stopped with 'timestep too small' in about one run in three: step_low at typical at 1.16 us and again at 2.06 us in
another build, equalize at typical at 3.86 us, the range bench at fast_cold at 0.94 us. A run that saved every node
showed the step collapsing while cell b's comparator regenerated (its output stage moving 0.4 V in 0.4 ns) with the
bank 63 mV below vref, after a quiet stretch at the 1 ns step limit. The step_low run that had stopped finished
under gear integration at reltol 3e-4 and read 1.0 fC, step_low at fast_cold read 1.3 fC, and step_null's floor was
0.10 fC (typical), 0.017 fC (slow_cold) and 0.031 fC (fast_cold), for about a fifth more CPU time, so every bench now
runs with gear.

High-range step short of its nominal
------------------------------------

With the drawn blocks extracted and the step moved behind the two-cycle start, step_high's codes 11 to 38 drew
0.946 pC at typical, below the 0.95 to 1.05 band of its load row. The step now runs from code 11 to 39.

Start-up inside the function fit at slow_cold
---------------------------------------------

The first whole run with every block drawn read 5.43 % for the high range at slow_cold, with every lag term above
0.5 %. Its fit began at 550 ns, where vdde was still rising from the start-up at slow_cold, and the phases at 801 and
901 ns drew 100 and 190 fC less than the settled ones on loads of 70 fC. The fit now begins at 900 ns. A high-range
part 300 ns longer still left slow_hot with 20 settled phases, one short of the three for each of the fit's seven
unknowns, so the high range now runs 3 us of random loads and range_req falls at 3.5 us.

Late alarm with vref at zero
----------------------------

With the steered comparator, the alarm bench with vref at zero read 450 ns from enable at typical and fast_cold,
against 400 ns. With ibias at zero, and at slow_cold and slow_hot with either input dead, alarm rose after 150 ns, at
the end of the start phase. In the start phase every bank sits at 0 V, and at typical and fast_cold the comparator
finds 0 V at or below a 0 V vref, so done rises and the start phase passes. The first discharge that can then end
without done is cell a's, three phases after the start phase, which ends at 500 ns for an enable at 50 ns. Every
phase order that keeps the start phase and the recharge, supply and discharge rotation puts that discharge in the
fourth phase after the first boundary, as long as the start phase discharges. The start phase now recharges all
three cells in the high range instead, so cell b discharges a recharged bank in the first phase after it, and with
either input dead alarm rises at the end of that phase, 250.2 to 250.5 ns after enable at the four corners (clean-clone
``.ci/run`` of commit 408babb).

Time-step control of the whole-circuit runs
-------------------------------------------

The whole-circuit runs cost 2.5 CPU-minutes per simulated microsecond with eight at once, against 0.8. A 3.5 us
step_null run at typical, with two other runs beside it, took 505 s for 23,458 accepted and 8,529 rejected time
points and 4.6 Newton iterations for each accepted point; its points crowd at the phase boundaries and clock
edges. Three changes to the time-step control were tried with the benches of commit 435fd61 run by ``signoff sim``:

1. ngspice cuts its truncation-error factor trtol to 1 in a deck with XSPICE devices; ``set xtrtol`` restores it.
   step_null at typical, four runs at once, took 497 s at 1, 415 s at 2, 400 s at 3 and 335 s at 7, with floors of
   0.13, 0.13, 0.04 and 0.73 fC. At 4 the runs at typical and fast_cold stopped with 'timestep too small' at 0.64
   and 1.76 us, and at 7 the run at fast_cold stopped at 2.26 us. A run that saved the banks showed the step at
   1 ns while cell c's bank passed vref, and the collapse when its comparator regenerated 40 mV below vref.
2. A largest step of 0.5 or 0.7 ns, given as tran's fourth argument, took 523 and 507 s against 505 s at 1 ns, three
   runs at once, with as many rejected points.
3. The charge tolerance of the step control, ``chgtol``, at 1e-13 instead of ngspice's 1e-14 took 345 to 415 s for
   step_null and step_low at the four corners with eight at once (about 530 s in the clean-clone CI of commit
   fd8b67f), with floors of 0.13 to 0.88 fC. But step_low's measured load step fell from 0.240 to 0.238 pC at
   slow_hot (step_ratio 0.951 against its band's 0.95), so the engine's own charge was no longer resolved.

At a chgtol of 3e-14, step_null and step_low at the four corners took 347 to 435 s with eight at once, with floors
of 0.06 to 0.27 fC, step_low of 0.39 to 1.38 fC and the measured low step within 0.4 % of the earlier runs. A
clean-clone ``.ci/run`` with it in every whole-circuit deck then stopped one headroom run (typical, low range,
mismatch sample 5) with 'timestep too small' at 306 ns, so a row would have had no figure. It was taken out again,
every run keeps ngspice's own step control, and ``simulation_cost`` stays in ``signoff/pending`` after these three
attempts. What is left is the circuit that is simulated: about 730 PSP transistors, of which the three dead-time
generators hold 186 and the engine stand-in and the sequencer's buffers 124, and an earlier 600 ns trial without the
engine stand-in took 52 s against 82 s.

A fourth attempt went at the engine stand-in. 1.2 us of equalize at typical, three runs at once, took 144 s with
the stand-in, 123 s with every lane idle and 78 s with no stand-in at all, and its time points crowded at every
clock edge (about 80 an edge with the stand-in, 10 without), so the clock buffer on vdde that every lane shared was
taken out and the lanes took the vdd-level clock with its 1 ns edges directly. The same 1.2 us then took 122 s
against 137 s, two runs at once. But each firing lane's gates now conducted through the slower edge, which moved
the measured loads: step_high's step_ratio at slow_cold rose from 1.035 to 1.047 against its band's 1.05,
step_low's at slow_hot from 0.961 to 0.996, and headroom's measured load at fast_cold fell from 1.057 to 1.018 of
full load. For an 11 % saving that leaves the load rows almost no margin, so the buffer stays.

The accepted time points of a step_null run at typical (``signoff sim`` on commit 65b83ff, gear, seven runs at
once, 591 s for 3.5 us) show where the time goes. Of about 640 points a settled phase, each of the six clock edges
takes about 55, the phase boundary about 170, the comparator's trip about 65, and the 1 ns step limit between events
about 100. Every clock edge switches gates of the engine stand-in, so the points follow events that the benches have
to resolve. Trapezoidal integration with ``xmu=0.45`` at the benches' reltol of 3e-4 ran the same step_null in 478 s
(19 % less), but stopped step_low's mismatch sample 4 at typical with 'timestep too small' at 758 ns, one run in
nine, so gear stays.

Recharges that start together
-----------------------------

The first startup runs with the recharging start phase stopped in the charge reader with 'window lies outside the
run'. It cut a phase at every rising recharge edge, and the three edges of the start phase came at the same moment,
which left phases of zero length (mismatch samples spread them by picoseconds and passed). A recharge edge within
10 ns of a phase's first one now belongs to that phase, and tests/test_phase_charge.py runs a start phase in which
all three cells recharge.

The hand-run sequencer deck had measured nothing, because its measures were written as 'find time when', which
ngspice rejects as out of interval. They now use WHEN, and phase 0 is found where rch_b falls, since rch_a stays
high from the start phase into phase 0.

The model's low-range rest charge
---------------------------------

The first parameter set of the real-number model gave model_slope_low 0.0212 at slow_cold and 0.0224 at fast_cold,
against 0.02, while the transistors' low-range function figure was three to five times smaller (0.27 % at typical in
the clean-clone CI of commit 408babb). Most of the model's figure came from q_rest_low (27.9 fC/V at typical), the
one-cell testbench's chip-rail charge per volt of discharge start that the named paths leave unexplained. A meter on
each sub-block's supply pin showed that this charge is real and almost all the comparator's: its charge at enable and
near the trip rises with the bank level, by 22.8 fC/V between 1.0 and 1.15 V and 10.8 fC/V between 0.85 and 1.0 V,
where the whole circuit's low range runs. At the header's reltol of 3e-4 the testbench's two 9.9 pC windows also
carried about 1 fC of integration error against a 3 fC difference. A reltol of 1e-5 cut q_rest_low to 19.6 fC/V and
slope_low to 0.0114 at typical, but its starting solution failed at -40 C on ss models, so it was taken out again.
The transistors' low-range figure comes from 22 phases and seven unknowns, which is too few to judge the model by.

The rest charge was first a straight line through two starts near the top of the range, which overstates it for
lower starts. The one-cell testbench now discharges from three settled starts (vdd - 0.05, vdd - 0.2 and
vdd - 0.3 V) and the model uses two slopes with a break at the middle one. A third start at vdd - 0.35 V lay below
vref at 1.08 V and gave meaningless slopes, so scripts/model_params.py now refuses a start within 20 mV of vref.
slope_low at slow_cold moved from 0.0212 to 0.0202, still above the specification's 0.02 (``signoff sim`` of
model_slope at each corner, one at a time).

The model's step against the transistors'
-----------------------------------------

For row 1's 1 pC step, model_step found the transistors' settled rail charge rising by 1.3 to 5.5 fC over the four
corners and the model's falling by 3.9 to 7.7 fC, so dq_error_fc read 11.3 fC at slow_cold against 10 fC (the
whole-circuit runs by ``signoff sim`` of model_step on commit cc5792c, with the model of the three-start fit run on
their own loads). Two paths are known. The one-cell testbench holds vdde flat, while in the whole circuit vdde at the
end of supply falls from 1.106 to 0.981 V across the step and, after the trip, the floating bank is stepped down by
the engine's bursts through about 23 fF of the open vdde-side PMOS, which the next recharge pays for. Because a
lower start trips before the burst at 50 ns into the phase, this gives about +2 fC. With the whole circuit's own vdde
waveform imposed on the one-cell testbench the cell's charge changed by -3.5 and -3.0 fC against -5.5 fC from the
flat-rail points. About 5 fC of the difference remained, most of it near the comparator's trip. The next note
has its cause.

The model's cell testbench: moving engine rail and shared bias
---------------------------------------------------------------

The one-cell testbench now moves vdde within each phase as the whole circuit does: up as the next bank joins, then
down a third of the phase's droop at each rising clock edge to the window's level, with the droop that a steady
load leaving the bank at that level draws from bank and reservoir. Its first version stepped vdde up 0.5 ns after
the boundary, while the testbench's supply line falls 1 ns late, so each bank rose with part of the step before its
supply path opened, and the bank capacitance read 4 to 5 % high (8.46 against 8.13 pF at typical; in the whole
circuit a 1.03 pC step moved the start of discharge by 125 mV, 8.2 pF). The step now starts at 2 ns. Moving the
supply line onto the boundary with the others stopped the fast_cold testbench with 'timestep too small' at that
line's buffer, so the 1 ns offset stays. With the moving rail, model_slope_low at slow_cold fell from 0.0202 to
0.0197 and row 6 is met at every corner, and model_agreement read 7.61, 10.09, 8.46 and 4.90 fC at typical,
slow_cold, slow_hot and fast_cold (``signoff sim`` of model_slope and model_step on commit f1b8967), against 7.08,
11.29, 9.39 and 6.07 fC. The model still moved the rail charge the other way from the circuit.

In a hand run of model_step's whole-circuit deck at typical with the banks and bias lines saved (commit 65b83ff), a
start 125 mV lower tripped 12.5 ns earlier, and the bank 1 ns after the trip sat 0.30 mV lower and ended the phase
0.41 mV lower (3.3 fC on the next recharge). In the moving-rail testbench, run by hand at typical with the same
nodes saved, the bank 1 ns after the trip rose by 0.13 mV for a start 150 mV lower and the end moved by less than
0.03 mV. The difference is the bias: at the trip the sink's cascode bias vbc rose by 28 mV in the whole circuit,
where three cells load it, and by 55 mV in the testbench, where one cell does, and vbn was still recovering from the
sink's start when the bank tripped.

A testbench with three cells one phase apart on one eq_bias, one vref and the moving rail, as eq_core connects them,
measuring the first cell with a third of the bias's charge, was then run (commit aa5da3f). At a largest step of
0.5 ns it stopped at typical and fast_cold with 'timestep too small' at a trip, and at 0.2 ns every corner ran. The
model's step then followed the circuit's in sign, model_agreement read 1.03, 0.68, 1.35 and 0.41 fC at the four
corners, and model_slope 0.0031 to 0.0058 in the high range and 0.0043 to 0.0087 in the low range (``signoff sim``
of model_slope and model_step on commit aa5da3f). But each run of the testbench took 6 to 8 minutes instead of under
one, and the clean-clone ``.ci/run`` of commit 431cfb6 took 6515 s (109 minutes) on 8 cores: 4927 s for the rows
of nelvane.toml against 3497 s for commit 65b83ff, and 1400 s for the planted faults against 823 s, because the fault
aimed at model_slope_high runs its four corners one after another. That leaves no margin below CI's 120 minutes, so
the one-cell testbench with the moving rail stays, and model_agreement stays in ``signoff/pending`` with 10.09 fC. The three-cell testbench has to
become several times cheaper before it can serve in CI.
