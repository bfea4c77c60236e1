#!/usr/bin/env python3
"""Plots of the datasheet, drawn from the run folders of a signoff run of nelvane.toml's specification rows."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import phase_charge as pc  # noqa: E402

RUNS = {
    "charge": ["equalize/typical"],
    "headroom": ["headroom/typical_range_high_0_vdd_1.08", "headroom/typical_range_high_1_vdd_1.08"],
    "startup": ["startup/typical_range_high_0", "startup/typical_range_high_1"],
}
FILES = {"charge": "eq_rail_charge.png", "headroom": "eq_headroom.png", "startup": "eq_startup.png"}
RANGES = {0: "low range (2 pF)", 1: "high range (8 pF)"}
COLOURS = {0: "tab:blue", 1: "tab:red"}
CELL_MARKERS = "o^s"
SIZE_IN = (6.4, 4.0)
DPI = 100
VDDE_LIMIT = 0.80


def load(folder):
    path = os.path.join(folder, "waves.dat")
    if not os.path.isdir(folder):
        raise pc.WaveError(f"no run folder {folder}")
    if not os.path.isfile(path):
        raise pc.WaveError(f"no waves.dat in {folder}")
    if os.path.getsize(path) == 0:
        raise pc.WaveError(f"{path} is empty")
    return pc.read_waves(path)


def edge_level(waves, cells="abc"):
    """Half the highest recharge control, which swings from 0 to the run's vdd."""
    top = max(float(pc.column(waves, f"v(rch_{cell})").max()) for cell in cells)
    if top < 0.5:
        raise pc.WaveError(f"the recharge controls never rise (highest {top:.3g} V)")
    return top / 2


def charge_points(waves, first, lags=3):
    """Per-phase load charge (pC) and rail charge less the mean of its cell (fC), for each range.

    A phase is taken where it and the lags phases before it lie after first and in one range, as the equalize
    figure's fit takes them.
    """
    phases = pc.Phases(waves, edge_level(waves))
    found = {}
    for high in (0, 1):
        chosen = np.array([n for n in range(lags, len(phases)) if phases.start[n - lags] >= first
                           and all(phases.range[n - lag] == high for lag in range(lags + 1))], dtype=int)
        if chosen.size < 6:
            raise pc.WaveError(f"only {chosen.size} settled phases in the {RANGES[high]}")
        rail = phases.rail[chosen].copy()
        cells = phases.cell[chosen]
        for cell in set(cells.tolist()):
            rail[cells == cell] -= rail[cells == cell].mean()
        found[high] = {"load_pc": phases.load[chosen] / pc.PICO, "rail_fc": rail / 1e-15, "cell": cells,
                       "mean_pc": phases.rail[chosen].mean() / pc.PICO}
    return found


def lowest_phase(waves, cycles=3, margin=10e-9):
    """vdde around the phase that holds its lowest point over the last cycles, from that phase's start (ns)."""
    phases = pc.Phases(waves, edge_level(waves))
    if len(phases) < 3 * cycles:
        raise pc.WaveError(f"fewer than {cycles} whole cycles")
    time, rail = pc.column(waves, "time"), pc.column(waves, "v(vdde)")
    lows = []
    for index in range(len(phases) - 3 * cycles, len(phases)):
        inside = (time >= phases.start[index]) & (time <= phases.stop[index])
        lows.append((float(rail[inside].min()), index))
    lowest, index = min(lows)
    window = (time >= phases.start[index] - margin) & (time <= phases.stop[index] + margin)
    return {"time_ns": (time[window] - phases.start[index]) / 1e-9, "vdde_v": rail[window], "lowest_v": lowest,
            "length_ns": (phases.stop[index] - phases.start[index]) / 1e-9}


def startup_trace(waves, enable):
    """vdde from enable on (ns), and the time after which it stays above the specification's 0.80 V."""
    time, rail = pc.column(waves, "time"), pc.column(waves, "v(vdde)")
    if not time[0] <= enable < time[-1]:
        raise pc.WaveError(f"enable at {enable / 1e-9:.4g} ns lies outside the run")
    below = np.nonzero(rail < VDDE_LIMIT)[0]
    if below.size and below[-1] == len(rail) - 1:
        raise pc.WaveError(f"vdde ends below {VDDE_LIMIT} V")
    settled = time[below[-1] + 1] if below.size else time[0]
    after = time >= enable
    return {"time_ns": (time[after] - enable) / 1e-9, "vdde_v": rail[after],
            "t_rail_ns": max(0.0, settled - enable) / 1e-9}


def figure():
    return plt.figure(figsize=SIZE_IN, dpi=DPI)


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def plot_charge(points, path, title):
    fig = figure()
    for column, high in enumerate((0, 1)):
        axes = fig.add_subplot(1, 2, column + 1)
        data = points[high]
        for cell in range(3):
            mine = data["cell"] == cell
            axes.scatter(data["load_pc"][mine], data["rail_fc"][mine], s=14, marker=CELL_MARKERS[cell],
                         color=COLOURS[high], label=f"cell {'abc'[cell]} recharging")
        span = np.array([0.0, data["load_pc"].max() * 1.05])
        centre = data["load_pc"].mean()
        for sign in (1, -1):
            axes.plot(span, sign * 20 * (span - centre), "k--", linewidth=0.8,
                      label="2 % of the load" if sign > 0 else None)
        axes.set_xlim(span)
        reach = max(np.abs(data["rail_fc"]).max(), 0.02e3 * (span[1] - centre)) * 1.2
        axes.set_ylim(-reach, reach)
        axes.set_title(f"{RANGES[high]}, mean {data['mean_pc']:.3f} pC", fontsize=9)
        axes.set_xlabel("load charge of the phase (pC)")
        if column == 0:
            axes.set_ylabel("rail charge less its cell's mean (fC)")
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7, loc="upper left")
    fig.suptitle(title, fontsize=10)
    save(fig, path)


def plot_traces(traces, path, title, xlabel, limit_x=None):
    fig = figure()
    axes = fig.add_subplot(1, 1, 1)
    for high, trace, label in traces:
        axes.plot(trace["time_ns"], trace["vdde_v"], color=COLOURS[high], linewidth=1.0, label=label)
    axes.axhline(VDDE_LIMIT, color="k", linestyle="--", linewidth=0.8, label=f"{VDDE_LIMIT:.2f} V")
    if limit_x is not None:
        axes.axvline(limit_x, color="grey", linestyle=":", linewidth=0.8, label=f"{limit_x:.0f} ns")
    axes.set_xlabel(xlabel)
    axes.set_ylabel("vdde (V)")
    axes.set_title(title, fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    save(fig, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="run folder of the specification rows, such as build/signoff/nelvane/spec")
    parser.add_argument("--out", default="doc", help="folder of the PNG files")
    parser.add_argument("--first-ns", type=float, default=900, help="equalize: phases before this are left out")
    parser.add_argument("--enable-ns", type=float, default=50, help="startup: moment of enable in the bench")
    args = parser.parse_args(argv)

    try:
        if not os.path.isdir(args.runs):
            raise pc.WaveError(f"no run folder {args.runs}")
        if not os.path.isdir(args.out):
            raise pc.WaveError(f"no output folder {args.out}")
        waves = {name: load(os.path.join(args.runs, name)) for group in RUNS.values() for name in group}

        charge = RUNS["charge"][0]
        points = charge_points(waves[charge], args.first_ns * 1e-9)

        headroom = []
        for high, name in enumerate(RUNS["headroom"]):
            trace = lowest_phase(waves[name])
            headroom.append((high, trace, f"{RANGES[high]}, lowest {trace['lowest_v']:.3f} V"))

        startup = []
        for high, name in enumerate(RUNS["startup"]):
            trace = startup_trace(waves[name], args.enable_ns * 1e-9)
            request = "high" if high else "low"
            startup.append((high, trace, f"range_req {request}, above 0.80 V from {trace['t_rail_ns']:.0f} ns"))
    except pc.WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    paths = {name: os.path.join(args.out, file) for name, file in FILES.items()}
    plot_charge(points, paths["charge"], f"Rail charge against load charge per phase, {charge}")
    plot_traces(headroom, paths["headroom"], "vdde through its lowest supply phase, full load, 1.08 V, typical",
                "time from the phase's recharge edge (ns)")
    plot_traces(startup, paths["startup"], "vdde after enable from empty banks, full load, typical",
                "time from enable (ns)", limit_x=1000)

    for high, data in points.items():
        print(f"charge {RANGES[high]}: {data['load_pc'].size} phases, mean rail {data['mean_pc']:.4f} pC, "
              f"spread {np.ptp(data['rail_fc']):.2f} fC")
    for (_, trace, _), name in zip(headroom, RUNS["headroom"]):
        print(f"headroom {name}: lowest vdde {trace['lowest_v']:.4f} V")
    for (_, trace, _), name in zip(startup, RUNS["startup"]):
        print(f"startup {name}: vdde above 0.80 V from {trace['t_rail_ns']:.1f} ns after enable")
    for path in paths.values():
        print(f"wrote {path} ({os.path.getsize(path)} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
