Design review
=============

The plan was reviewed before design work by reading and lumped arithmetic, with no simulation. A second set of cases was
found later in the same way. Each finding below gives the failing case, its severity, the fix in the design, and the
bench or test that covers it. Rows whose test is not built yet stand in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The incoming cell's supply switch closed before the outgoing one opened, so two banks shared vdde for 2 ns and
       a spent bank could reach its discharge below vref in the low range at 1.08 V.
     - serious
     - Every control falls at t0 and rises at t0 + t_d (eq_dead_time), so the vdde handover is a gap of t_d resting on
       the vdde reservoir, placed on the falling clock edge away from the engine's bursts.
     - headroom prints ``gap_min_ns`` and ``overlap_max_ns`` from the three supply-switch gates at every boundary;
       dead_time prints the rise and fall delays of every control.
   * - R2
     - The range switch was driven straight from hi at t0 and tied an idle 6 pF part to vdde.
     - serious
     - hi is changed by the sequencer only at the start of a discharge (join) or of a recharge (release) of its own
       cell. Every enable starts with one phase in which all three cells discharge with hi high.
     - range bench (``make range``): enable in the low range from empty banks, six changes 700 ns apart, so that
       each direction meets each phase position, at full low-range load and 1.08 V, at typical, slow_cold and
       fast_cold. It prints ``vdde_min_v``, ``bank_min_v`` and ``q_dev_pct``. It has not been run yet and is listed
       in ``signoff/pending``. equalize changes range both ways at every corner.
   * - R3
     - The engine's charge arrives in 1 ns bursts after its rising clock edges, which a slow supply switch cannot pass.
     - serious
     - A 10 pF cap_cmim reservoir on vdde in eq_core carries the bursts. The supply path and the range switch are
       sized for the phase's charge, not the burst (second review, case 1).
     - headroom takes ``vdde_min_v`` from the raw transient through the bursts, with the engine clocked on its rising
       edge.
   * - R4
     - A common-source second stage in the comparator switches its bias with its output, and the trip moves by
       12.5 ns per load step.
     - serious
     - The second stage steers a constant tail current, and the done latch switches once a phase.
     - comparator bench prints ``i_state_diff_ua`` (both orders) and ``dq_start_fc``. Then step_high and step_low.
   * - R5
     - Gate charge and leakage of the switches scale with the bank's voltage step, which is the same in both ranges.
     - serious
     - Series supply pair. The bank-side PMOS moves only while its channel sits at vref or at vdd. The vdde-side PMOS
       has its driver on vdde. The sink's switch sits below its cascode.
     - step_low at every corner and with mismatch, and step_null, the run with no step that shows the floor of the
       charge integral.
   * - R6
     - The 6 pF part lags the bank through the range switch by I R (1 - exp(-t/RC)), which differs between a short and
       a long discharge.
     - serious
     - The range switch's RC with 6 pF is far below the shortest discharge (at most 100 Ohm, so 0.6 ns against 10 ns),
       so the lag has settled to I R at every trip.
     - switches bench prints ``r_recharge_ohm``, ``r_supply_ohm`` and ``r_range_ohm`` over 0.75 V to vdd; step_high at
       the slow corners.
   * - R7
     - The simulation budget miscounted the whole-circuit runs.
     - moderate
     - 58 whole-circuit transients for the locked rows, with faults aimed at function_typical.
     - The README records the CPU time of each whole-circuit bench and the wall time of CI.
   * - R8
     - The mismatch rows skipped the low range.
     - moderate
     - The locked headroom and start-up mismatch rows run both ranges.
     - headroom_mismatch, startup_rail_mismatch and startup_charge_mismatch at range_high 0 and 1.
   * - R9
     - The engine's charge scales with vdde, so a load set at typical runs light at the headroom condition.
     - moderate
     - The engine's unit load is scaled with the supply, and every bench measures the load it drew.
     - headroom prints ``load_ratio`` (project row, at least 1.0); step_high and step_low print ``step_ratio``
       (project rows, 0.95 to 1.05). scripts/phase_charge.py has its own tests.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 40 Ohm supply pair has about 0.4 pF of gate on its vdde-side PMOS. Its driver on vdde takes 0.3 pC a phase,
       so in the low range at 1.08 V and cap bcs vdde falls below 0.70 V.
     - serious
     - The vdde reservoir is 10 pF instead of 4 pF, so the supply pair is sized for at most 150 Ohm and its vdde-side
       gate charge is counted in the headroom (``q_gate_vdde_fc`` of the switches bench).
     - headroom at every corner in both ranges (no value at slow_cold yet, where the operating point fails);
       switches bench (``supply_pair``, ``supply_gate_charge``).
   * - 2
     - With range_req low at enable, cell a recharged 2 pF before its 6 pF part had ever been joined and discharged.
     - serious
     - Every enable starts with one phase in which all three cells discharge with hi high.
     - sequencer testbench; range bench (starts in the low range from empty banks), not run yet.
   * - 3
     - A disable after a supply phase left a bank holding engine data, and the next enable recharged it.
     - serious
     - When en falls the sequencer runs one flush phase that discharges all three cells, and every enable starts with
       the discharge phase as well.
     - sequencer testbench; a whole-circuit disable case is not built yet.
   * - 4
     - No configuration judges the drawn cell's DRC, LVS or extracted netlist.
     - serious
     - A configuration of kind analog for the drawn core comes with the layout.
     - Not built yet; listed in ``signoff/pending``.
   * - 5
     - range_ready had no defined fall, so the engine could act on a stale level.
     - moderate
     - range_ready is high only while every cell's last recharge was in the range that range_req asks for, so it falls
       combinationally with range_req.
     - sequencer testbench.
   * - 6
     - The sink started 8 ns after t0, before the comparator had settled, so a bank that joined its 6 pF part near
       vref could run past it.
     - serious
     - The sequencer starts the sink on the first rising clock edge of the discharge phase, 16.7 ns after t0. The
       longest discharge, 70 ns, still ends 87 ns after t0.
     - sequencer testbench (``snk`` timing); comparator bench (``settle_ok``); range bench, not run yet.
