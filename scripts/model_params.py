"""Block simulations at one corner and the parameter file of the equalizer's real-number model.

Usage: python3 scripts/model_params.py OUT_DIR
Needs SIGNOFF_HEADER and SIGNOFF_NETLIST (set by signoff for a command bench) and PDK_ROOT.
Writes OUT_DIR/eq_model.params, one "name value" line each, and each deck and log under OUT_DIR.
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECKS = ["cell", "comparator", "switches", "coupling"]
MARKER = -1e29
LINE = re.compile(r"^(\w+) = (\S+)\s*$")
RANGES = ["low", "high"]
WINDOWS = ["a", "b", "c"]


class ParameterError(Exception):
    pass


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise ParameterError(f"unreadable value for {name}: {value}")
        if number < MARKER:
            continue
        figures[name] = number
    return figures


def need(figures, name):
    if name not in figures:
        raise ParameterError(f"missing figure {name}")
    return figures[name]


def cell_parameters(figures, vref_meas):
    """Per-range figures of the one-cell transient against the start of discharge. The paths with their own
    equation are fitted linearly on the two upper starts, and the cell's whole charge is kept at all three."""
    params = {}
    for range_name in RANGES:
        get = lambda window, item: need(figures, f"cell_{range_name}_{window}_{item}")
        v_start = [get(w, "v_start") for w in WINDOWS]
        for upper, lower in ((0, 1), (1, 2)):
            if v_start[upper] - v_start[lower] < 0.02:
                raise ParameterError(f"{range_name}: starts of discharge {v_start[upper]:.4f} V and "
                                     f"{v_start[lower]:.4f} V are not 20 mV apart in falling order")
        if v_start[2] - vref_meas < 0.02:
            raise ParameterError(f"{range_name}: the lowest start of discharge {v_start[2]:.4f} V is not 20 mV "
                                 f"above vref")
        span = v_start[0] - v_start[1]
        v_ref = (v_start[0] + v_start[1]) / 2

        # bank capacitance from the charge it hands to the engine rail; the difference of the two
        # windows drops the vdde-side driver's gate charge, which the rail also carries
        drop = [get(w, "v_before_supply") - get(w, "v_start") for w in WINDOWS[:2]]
        handed = [-get(w, "q_supply") for w in WINDOWS[:2]]
        if abs(drop[1] - drop[0]) < 0.02:
            raise ParameterError(f"{range_name}: the bank's two supply phases dropped it by the same amount")
        c_bank = (handed[1] - handed[0]) / (drop[1] - drop[0])
        if not 0.5e-12 < c_bank < 50e-12:
            raise ParameterError(f"{range_name}: bank capacitance {c_bank:.3g} F is not a bank")

        t_sink = [get(w, "t_sink_on") - get(w, "t_snk") for w in WINDOWS]
        t_done = [get(w, "t_done") - get(w, "t_sink_on") for w in WINDOWS]
        v_end = [get(w, "v_end") for w in WINDOWS]
        drawn = [-get(w, "q_window") for w in WINDOWS]

        params[f"c_bank_{range_name}_pf"] = c_bank * 1e12
        params[f"v_start_ref_{range_name}_v"] = v_ref
        params[f"t_sink_{range_name}_ns"] = (t_sink[0] + t_sink[1]) / 2 * 1e9
        params[f"t_done_{range_name}_ns"] = (t_done[0] + t_done[1]) / 2 * 1e9
        params[f"t_done_{range_name}_ns_per_v"] = (t_done[0] - t_done[1]) / span * 1e9
        params[f"end_offset_{range_name}_v"] = (v_end[0] + v_end[1]) / 2 - vref_meas
        params[f"end_{range_name}_per_v"] = (v_end[0] - v_end[1]) / span
        params[f"q_cell_{range_name}_upper_fc_per_v"] = (drawn[0] - drawn[1]) / span * 1e15
        params[f"q_cell_{range_name}_lower_fc_per_v"] = (drawn[1] - drawn[2]) / (v_start[1] - v_start[2]) * 1e15
        params[f"v_rest_break_{range_name}_v"] = v_start[1]
        params[f"i_cell_{range_name}_ua"] = -(get("a", "i_supply") + get("b", "i_supply")) / 2 * 1e6
    return params


def parameters(figures):
    vref_meas = need(figures, "cell_vref")
    params = cell_parameters(figures, vref_meas)

    # sink and comparator
    params["i_sink_low_ua"] = need(figures, "sink_i_low") * 1e6
    params["i_sink_high_ua"] = need(figures, "sink_i_high") * 1e6
    i_off = -need(figures, "comparator_i_off")
    params["i_cmp_above_ua"] = (-need(figures, "comparator_i_above") - i_off) * 1e6
    params["i_cmp_below_ua"] = (-need(figures, "comparator_i_below") - i_off) * 1e6
    if need(figures, "comparator_done_above") > 0.3 or need(figures, "comparator_done_below") < 0.5:
        raise ParameterError("the comparator did not hold its output state in the state-current run")

    # switches, per cycle against the bank's level
    level = need(figures, "switches_dv_level")
    drawn_upper = -need(figures, "switches_q_cycle_upper")
    drawn_lower = -need(figures, "switches_q_cycle_lower")
    leak = (-need(figures, "switches_i_leak_upper") + need(figures, "switches_i_leak_lower")) / level
    params["q_leak_fc_per_v"] = leak * 200e-9 * 1e15
    params["q_gate_fc_per_v"] = (drawn_upper - drawn_lower) / level * 1e15 - params["q_leak_fc_per_v"]
    params["q_gate_vdde_fc"] = -need(figures, "switches_q_gate_vdde") * 1e15
    params["r_recharge_ohm"] = need(figures, "switches_r_recharge")
    params["r_supply_ohm"] = need(figures, "switches_r_supply")

    # coupling and the engine rail
    params["c_couple_low_ff"] = need(figures, "coupling_c_low") * 1e15
    params["c_couple_high_ff"] = need(figures, "coupling_c_high") * 1e15
    params["c_rail_pf"] = need(figures, "coupling_c_reservoir") * 1e12

    # the cell's own charge against its start that the named paths leave, on each side of the middle start
    for range_name in RANGES:
        c_bank = params[f"c_bank_{range_name}_pf"] * 1e-12
        named = (-c_bank * params[f"end_{range_name}_per_v"]
                 + (params["i_cmp_above_ua"] - params["i_cmp_below_ua"]) * 1e-6
                 * params[f"t_done_{range_name}_ns_per_v"] * 1e-9
                 + (params["q_gate_fc_per_v"] + params["q_leak_fc_per_v"]) * 1e-15)
        for side in ("upper", "lower"):
            params[f"q_rest_{range_name}_{side}_fc_per_v"] = (params[f"q_cell_{range_name}_{side}_fc_per_v"]
                                                             - named * 1e15)

    # static supply current, one cell simulation holds a cell and its own eq_bias
    i_bias = -need(figures, "bias_i_supply") * 1e6
    params["i_bias_static_ua"] = i_bias
    params["i_cell_static_ua"] = (params["i_cell_low_ua"] + params["i_cell_high_ua"]) / 2 - i_bias
    params["i_bias_ua"] = 10.0
    params["vref_meas_v"] = vref_meas
    return params


# figures of the cell simulation that the model does not read, kept beside its parameters
CHECKS = ["q_cell_low_upper_fc_per_v", "q_cell_low_lower_fc_per_v", "q_cell_high_upper_fc_per_v",
          "q_cell_high_lower_fc_per_v", "i_cell_low_ua", "i_cell_high_ua"]


def deck_text(name, header, netlist):
    body = (ROOT / "benches/model" / f"{name}.sp").read_text().splitlines()
    lines = [body[0], f".include {header}", f".include {netlist}"]
    if name in ("cell", "switches", "coupling"):
        pdk = os.environ["PDK_ROOT"]
        lines.append(f".include {pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    if name in ("cell", "coupling"):
        # eq_cell as the project has it, with its cells taken from the netlist above
        cell = (ROOT / "spice/eq_cell.spice").read_text().splitlines()
        lines += [line for line in cell if not line.lower().startswith(".include")]
    if name == "coupling":
        core = (ROOT / "spice/eq_core.spice").read_text().splitlines()
        reservoir = [line for line in core if line.startswith("xrail")]
        if not reservoir:
            raise ParameterError("no reservoir capacitor found in eq_core")
        lines += [re.sub(r"^(xrail\S*) vdde vss", r"\1 reservoir 0", line) for line in reservoir]
    return "\n".join(lines + body[1:]) + "\n"


def spiceinit():
    pdk = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {pdk}/{name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    return "\n".join(lines) + "\n"


def run_deck(name, out, header, netlist):
    folder = out / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / f"{name}.sp").write_text(deck_text(name, header, netlist))
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=1200)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise ParameterError(f"ngspice stopped on {name} with code {done.returncode}, see {folder}/{name}.log")
    for line in log.splitlines():
        if "timestep too small" in line or line.startswith("Error"):
            raise ParameterError(f"{name}: {line.strip()}")
    return read_figures(log)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out", type=pathlib.Path)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        os.environ["PDK_ROOT"]
    except KeyError as missing:
        print(f"model_params: {missing.args[0]} is not set", file=sys.stderr)
        return 2

    args.out.mkdir(parents=True, exist_ok=True)
    figures = {}
    try:
        # the cell transient is the longest, so it starts first
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            runs = [pool.submit(run_deck, name, args.out, header, netlist) for name in DECKS]
            for run in runs:
                figures.update(run.result())
        params = parameters(figures)
    except (ParameterError, subprocess.TimeoutExpired) as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1

    text = "".join(f"{name} {value:.9g}\n" for name, value in params.items() if name not in CHECKS)
    (args.out / "eq_model.params").write_text(text)
    for name, value in params.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
