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
            eq_cap_bank (2 pF + 6 pF cap_cmim), eq_sink (cascoded, 20 or 80 uA)
            eq_comparator (two-stage, NMOS input pair, steered second stage) -> done -> eq_sink
```

## Results

Every figure below comes from the schematic (xschem netlists with estimated wire loads, kit stdcells for the
engine stand-in and the sequencer's output buffers) and was printed by `signoff sim signoff/nelvane.toml BENCH
--corner typical`. No block is drawn yet, so no figure comes from an extracted layout, and none comes from the model,
which is not written yet. The corner figures come from the last whole `signoff run`; a row that is unmet there stands
in `signoff/pending` with its reason.

RESULTS_TABLE

## Use

The project needs the kit under `PDK_ROOT` (ihp-sg13g2), ngspice with Verilator for d_cosim, xschem, Icarus Verilog,
Python 3 with NumPy and pytest, and `signoff`, the sign-off command of this workplace. Only a last line of
`SIGNOFF PASS` from `signoff run` is a sign-off; `SIGNOFF OPEN` means that everything unmet is listed in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists the leaf schematics into build/xschem and builds the sequencer's co-simulation library |
| `make equalize` | runs the main job, the whole circuit with pseudo-random engine data at typical, and prints its figures |
| `make test` | runs the tests of the measurement scripts and the sequencer's self-checking Icarus bench |
| `make range` | runs the range-change bench at typical, slow_cold and fast_cold (too long for every landing) |
| `signoff run signoff/nelvane.toml` | every row at every corner, with mismatch, and the planted fault |
| `.ci/run` | what CI runs: installs the Python packages, builds, tests, and runs `signoff run` |

## Repository

| Path | Contents |
|---|---|
| xschem/ | leaf schematics: eq_bias, eq_dead_time, eq_switches, eq_cap_bank, eq_sink, eq_comparator |
| spice/ | eq_cell.spice and eq_core.spice, hand-written |
| rtl/ | eq_sequencer.sv and the d_cosim wrapper with one input and one output vector |
| benches/ | ngspice decks, the engine stand-in and the sequencer's co-simulation subcircuit |
| scripts/ | phase_charge.py (per-phase charge figures) and patterns.py (engine data) |
| signoff/ | nelvane.limits.toml (copy of the lock), nelvane.toml, pending |
| doc/ | design review table and design failure notes |
| tests/ | tests of the scripts, the sequencer bench, cases/patterns (written by scripts/patterns.py), faults/ |

## Benches

Every whole-circuit bench drives vdd from `{vdd}` through 1 Ohm and 1 nH, the clock through 50 Ohm with 1 ns edges,
vref through 1 kOhm and 10 uA of bias current from vdd. The engine stand-in is six lanes of sg13g2 AND gates and
buffers on vdde, clocked on the rising edge, with binary-weighted load capacitors. Its charge is measured through a
0 V source and never assumed. Rail and load charge are integrated per phase between the rising edges of the recharge
controls, by scripts/phase_charge.py from the waveform that the deck writes.

| Bench | Rows | Figures |
|---|---|---|
| equalize | function_typical, function | leak_pct: the sum of the magnitudes of the slopes of rail charge on the load of the one and two phases before, per run of phases in one range, worst run |
| step_high, step_low | 1, 2, 5, load rows | dq_rail_fc: mean rail charge over three cycles after the step less three before, the rail windows two phases behind the load windows; step_ratio; i_rail_ua |
| step_null | charge floor | dq_rail_fc of step_low's run with no step |
| headroom | 3, load and handover rows | vdde_min_v over the last three cycles through the bursts; load_ratio; gap_min_ns between two cells' supply paths |
| startup | 4 | t_rail_ns from enable until vdde stays above 0.80 V; q_dev_pct of phases from 1 us after enable |
| alarm | alarm row | t_alarm_ns from enable with ibias at zero, and with vref at zero |
| comparator, switches, dead_time | block rows | delay, state current, start charge; on-resistances, gate charge, leakage; dead times and current |
| range | make range | vdde_min_v, bank_min_v at each discharge start after the range joins, q_dev_pct per range |
| sequencer | sequencer rows | failures and unknown_outputs of the Icarus bench |

## Simulation cost

CPU_TIME_NOTE
