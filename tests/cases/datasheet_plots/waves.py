#!/usr/bin/env python3
"""Synthetic run folders for scripts/datasheet_plots.py, in the layout and format that signoff and wrdata write.

The folders under runs/ are written by this script (python3 tests/cases/datasheet_plots/waves.py) and committed.
"""

import pathlib
import sys

import numpy as np

PHASE = 100e-9
CELLS = "abc"
ENABLE = 50e-9
HERE = pathlib.Path(__file__).resolve().parent


def run(loads, rails, highs, vdd=1.2, vdde=None):
    """A run of len(loads) phases on a sparse time grid.

    Phase n starts with the rising edge of rch of cell n % 3 at n * PHASE + 5 ns, and its load and rail charge flow
    in a 20 ns triangle from 50 ns into it. hi of every cell follows highs[n] from the start of phase n. vdde is a
    list of (time, volts) corners, or 0.9 V throughout.
    """
    count = len(loads)
    corners = {"time": [0.0, (count + 1) * PHASE]}
    rch = {cell: [(0.0, 0.0)] for cell in CELLS}
    hi = [(0.0, vdd * highs[0])]
    load, rail = [(0.0, 0.0)], [(0.0, 0.0)]
    for n in range(count + 1):
        start = n * PHASE
        edge = start + 5e-9
        rch[CELLS[n % 3]] += [(edge - 0.1e-9, 0.0), (edge + 0.1e-9, vdd), (edge + 40e-9, vdd), (edge + 40.2e-9, 0.0)]
        if n and n < count and highs[n] != highs[n - 1]:
            hi += [(start - 0.1e-9, vdd * highs[n - 1]), (start + 0.1e-9, vdd * highs[n])]
        if n < count:
            for charge, points in ((loads[n], load), (-rails[n], rail)):
                points += [(start + 50e-9, 0.0), (start + 60e-9, charge / 10e-9), (start + 70e-9, 0.0)]
    if vdde is None:
        vdde = [(0.0, 0.9)]

    shapes = {f"v(rch_{cell})": rch[cell] for cell in CELLS}
    shapes |= {f"v(hi_{cell})": hi for cell in CELLS}
    shapes |= {"i(vsupply)": rail, "i(vload)": load, "v(vdde)": vdde}
    time = np.unique(np.concatenate([corners["time"]] + [[moment for moment, _ in points]
                                                         for points in shapes.values()]))
    time = time[time <= corners["time"][1]]
    waves = {"time": time}
    for name in ("i(vsupply)", "i(vload)", "v(vdde)", *[f"v(rch_{c})" for c in CELLS], *[f"v(hi_{c})" for c in CELLS]):
        moments, values = zip(*shapes[name])
        waves[name] = np.interp(time, moments, values)
    return waves


def write(waves, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    names = list(waves)
    with open(path, "w") as stream:
        stream.write(" " + " ".join(f"{name:<17}" for name in names) + "\n")
        for row in np.column_stack([waves[name] for name in names]):
            stream.write(" " + " ".join(f"{value: .7e}" for value in row) + "\n")
    return path


def equalize(count=50, change=25):
    """High range before phase change, low range from it, with loads that differ in every phase."""
    highs = [1 if n < change else 0 for n in range(count)]
    loads = [(0.2 + 1.4 * ((7 * n) % 5) / 4 if highs[n] else 0.05 + 0.45 * ((3 * n) % 4) / 3) * 1e-12
             for n in range(count)]
    # rail charge rises by 1 % of the load above an intercept for each cell
    rails = [(8.96 if highs[n] else 5.89) * 1e-12 + 1e-15 * (n % 3) + 0.01 * loads[n] for n in range(count)]
    return run(loads, rails, highs)


def headroom(high, dips, count=20):
    """vdde at 0.9 V with a dip to dips[n] at 60 ns into each phase n that dips names."""
    corners = [(0.0, 0.9)]
    for n, level in sorted(dips.items()):
        middle = n * PHASE + 65e-9
        corners += [(middle - 5e-9, 0.9), (middle, level), (middle + 5e-9, 0.9)]
    corners.append(((count + 1) * PHASE, 0.9))
    return run([1.6e-12 if high else 0.4e-12] * count, [9e-12] * count, [high] * count, vdd=1.08, vdde=corners)


def startup(high, count=20):
    """vdde from 0 V, across 0.80 V at 390 ns and at rest from 450 ns, with one dip below it ending at 620 ns."""
    corners = [(0.0, 0.0), (150e-9, 0.0), (450e-9, 1.0), (600e-9, 0.9), (610e-9, 0.75), (620e-9, 0.9),
               ((count + 1) * PHASE, 1.0)]
    return run([1.6e-12 if high else 0.4e-12] * count, [9e-12] * count, [high] * count, vdde=corners)


def write_all(root):
    root = pathlib.Path(root)
    write(equalize(), root / "equalize" / "typical" / "waves.dat")
    for high in (0, 1):
        dips = {13: 0.86, 16: 0.85 - 0.01 * high, 19: 0.87}
        write(headroom(high, dips), root / "headroom" / f"typical_range_high_{high}_vdd_1.08" / "waves.dat")
        write(startup(high), root / "startup" / f"typical_range_high_{high}" / "waves.dat")
    return root


if __name__ == "__main__":
    write_all(sys.argv[1] if len(sys.argv) > 1 else HERE / "runs")
