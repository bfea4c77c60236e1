#!/usr/bin/env python3
"""Per-phase and per-cycle charge figures of a transient written by ngspice's wrdata."""

import argparse
import math
import sys

import numpy as np

PICO = 1e-12
# full engine load of a phase in each range
FULL_LOAD = {0: 0.4e-12, 1: 1.6e-12}


class WaveError(Exception):
    pass


def read_waves(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by lower-case name."""
    try:
        with open(path) as stream:
            names = stream.readline().split()
            rows = np.loadtxt(stream, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveError(f"{path}: {error}") from None
    if not names or names[0].lower() != "time":
        raise WaveError(f"{path}: the first line must name the columns, starting with time")
    if rows.shape[0] < 2 or rows.shape[1] != len(names):
        raise WaveError(f"{path}: {rows.shape[1] if rows.size else 0} columns under {len(names)} names")
    if not np.all(np.isfinite(rows)) or np.any(np.diff(rows[:, 0]) < 0):
        raise WaveError(f"{path}: values are not finite or time runs backwards")
    return {name.lower(): rows[:, column] for column, name in enumerate(names)}


def column(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise WaveError(f"no column {name}; there are {', '.join(waves)}") from None


def crossings(time, value, level, rising=True):
    """Times at which value passes level upwards (or downwards), interpolated between points."""
    above = value > level
    edges = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    share = (level - value[edges]) / (value[edges + 1] - value[edges])
    return time[edges] + share * (time[edges + 1] - time[edges])


def integral(time, current, start, stop):
    """Trapezoidal integral of current from start to stop, with the window's ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveError(f"window {start:.4g} s to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))


class Phases:
    """One row for each whole phase: its start, the cell that recharges in it, rail and load charge, its range.

    Recharges that start within together of the phase's first one, as in the start phase where every cell
    recharges, belong to that phase, and the first of them names its cell.
    """

    def __init__(self, waves, level, rail="i(vsupply)", load="i(vload)", cells="abc", together=10e-9):
        time = column(waves, "time")
        edges = []
        for index, cell in enumerate(cells):
            edges += [(moment, index) for moment in crossings(time, column(waves, f"v(rch_{cell})"), level)]
        edges.sort()
        starts = []
        for moment, index in edges:
            if not starts or moment - starts[-1][0] >= together:
                starts.append((moment, index))
        if len(starts) < 2:
            raise WaveError("fewer than two recharge edges, so no whole phase")
        self.start = np.array([moment for moment, _ in starts[:-1]])
        self.stop = np.array([moment for moment, _ in starts[1:]])
        self.cell = np.array([index for _, index in starts[:-1]])
        rail_current, load_current = -column(waves, rail), column(waves, load)
        self.rail = np.array([integral(time, rail_current, a, b) for a, b in zip(self.start, self.stop)])
        self.load = np.array([integral(time, load_current, a, b) for a, b in zip(self.start, self.stop)])
        # the range of a phase: 1 or 0 where every cell holds hi high or low through it, -1 where one moves
        his = np.array([[np.interp(moment, time, column(waves, f"v(hi_{cell})")) > level for cell in cells]
                        for moment in np.concatenate((self.start + 1e-9, self.stop - 1e-9))])
        count = len(self.start)
        steady = np.all(his[:count] == his[:count, :1], axis=1) & np.all(his[count:] == his[:count, :1], axis=1)
        self.range = np.where(steady, his[:count, 0].astype(int), -1)
        # the size of the bank that recharges in each phase
        middle = 0.5 * (self.start + self.stop)
        self.high = np.array([his_middle > level for his_middle in
                              (np.interp(moment, time, column(waves, f"v(hi_{cells[index]})")) for moment, index in zip(middle, self.cell))])

    def __len__(self):
        return len(self.start)

    def index_at(self, moment):
        found = np.nonzero((self.start <= moment) & (moment < self.stop))[0]
        if not found.size:
            raise WaveError(f"no whole phase holds {moment:.4g} s")
        return int(found[0])


def step_windows(phases, step_time, cycles=3, settle=1):
    """The phases before a load step and those after it, cycles whole cycles each, settle cycles apart."""
    count, step = 3 * cycles, phases.index_at(step_time)
    after = step + 3 * settle
    if step < count or after + count > len(phases):
        raise WaveError(f"the step at phase {step} leaves fewer than {cycles} whole cycles on a side")
    return slice(step - count, step), slice(after, after + count)


def step_figures(phases, step_time, nominal, cycles=3, settle=1):
    """Mean rail charge after a load step less before it, over whole cycles, with the rail windows on the load's.

    The rail answers in the step phase itself, so the before-window ends with the phase before the step, and the
    after-window starts settle cycles after it, once the response has settled. The drift of a window is its last
    cycle's mean rail charge less its first cycle's.
    """
    before_window, after_window = step_windows(phases, step_time, cycles, settle)
    step, count = before_window.stop, 3 * cycles
    after = after_window.start

    def drift(window):
        rail = phases.rail[window]
        return (rail[-3:].mean() - rail[:3].mean()) / 1e-15

    rail_step = phases.rail[after_window].mean() - phases.rail[before_window].mean()
    load_step = phases.load[after_window].mean() - phases.load[before_window].mean()
    span = phases.stop[after + count - 1] - phases.start[step - count]
    return {
        "dq_rail_fc": abs(rail_step) / 1e-15,
        "dq_load_pc": load_step / PICO,
        "step_ratio": load_step / nominal,
        "drift_before_fc": drift(before_window),
        "drift_after_fc": drift(after_window),
        "i_rail_ua": phases.rail[step - count:after + count].sum() / span / 1e-6,
    }


def agreement_figures(phases, model_rail, step_time, cycles=3, settle=1):
    """Change of the model's rail charge across a load step against the transistors', in the same windows.

    model_rail holds the model's rail charge of each phase of the run, driven by the run's own loads.
    """
    model_rail = np.asarray(model_rail, float)
    if model_rail.shape != phases.rail.shape or not np.all(np.isfinite(model_rail)):
        raise WaveError(f"the model gives {model_rail.size} finite rail charges for {len(phases)} phases")
    before, after = step_windows(phases, step_time, cycles, settle)
    circuit = phases.rail[after].mean() - phases.rail[before].mean()
    model = model_rail[after].mean() - model_rail[before].mean()
    return {
        "dq_circuit_fc": circuit / 1e-15,
        "dq_model_fc": model / 1e-15,
        "dq_error_fc": abs(model - circuit) / 1e-15,
    }


def read_charges(path):
    """One charge a line, in coulombs."""
    try:
        values = np.loadtxt(path, ndmin=1)
    except (OSError, ValueError) as error:
        raise WaveError(f"{path}: {error}") from None
    if values.ndim != 1 or not values.size:
        raise WaveError(f"{path}: one charge a line is expected")
    return values


def write_phases(phases, path):
    """Start, stop, load and rail charge of each phase, for the model's run."""
    rows = np.column_stack((phases.start, phases.stop, phases.load, phases.rail))
    np.savetxt(path, rows, header="start_s stop_s load_c rail_c", comments="")


def leak_figures(phases, first, lags=(0, 1, 2, 3), per_unknown=3):
    """Share of the load charge that reaches the rail, fitted in each range, and the worse of the two.

    The rail charge of each phase is fitted with an intercept for each cell and a term on the load of the same
    phase and of each phase before it up to the last lag. A phase takes part only where it and every phase that its
    lags reach lie after first and in the same range. The share is the sum of the terms' magnitudes, and the last
    lag's term shows whether the response has decayed within the fit.
    """
    found, reach = {}, max(lags)
    for high, label in ((1, "high"), (0, "low")):
        chosen = [n for n in range(first + reach, len(phases))
                  if all(phases.range[n - lag] == high for lag in range(reach + 1))]
        unknowns = 3 + len(lags)
        if len(chosen) < per_unknown * unknowns:
            raise WaveError(f"the {label} range has {len(chosen)} settled phases, fewer than "
                            f"{per_unknown} for each of the fit's {unknowns} unknowns")
        design = np.column_stack([(phases.cell[chosen] == cell).astype(float) for cell in range(3)]
                                 + [phases.load[[n - lag for n in chosen]] / PICO for lag in lags])
        if np.linalg.matrix_rank(design) < unknowns:
            raise WaveError(f"the {label} range's loads do not vary enough to fit a term for each lag")
        terms = 100 * np.linalg.lstsq(design, phases.rail[chosen] / PICO, rcond=None)[0][3:]
        found[f"leak_{label}_pct"] = float(np.sum(np.abs(terms)))
        found |= {f"{label}_lag{lag}_pct": float(term) for lag, term in zip(lags, terms)}
        found[f"{label}_phases"] = len(chosen)
    found["leak_pct"] = max(found["leak_high_pct"], found["leak_low_pct"])
    return found


def startup_figures(waves, enable_time, limit, settle_time, level):
    """Time from enable until vdde stays above limit, and the worst phase deviation after settle_time."""
    time, rail = column(waves, "time"), column(waves, "v(vdde)")
    below = np.nonzero(rail < limit)[0]
    if below.size and below[-1] == len(rail) - 1:
        raise WaveError(f"vdde ends below {limit} V")
    last = time[below[-1] + 1] if below.size else time[0]
    phases = Phases(waves, level)
    chosen = np.nonzero(phases.start >= enable_time + settle_time)[0]
    chosen = chosen[:len(chosen) // 3 * 3]
    if not chosen.size:
        raise WaveError("no whole cycle after the settling time")
    mean = phases.rail[chosen].mean()
    return {"t_rail_ns": max(0.0, last - enable_time) / 1e-9,
            "q_dev_pct": 100 * float(np.max(np.abs(phases.rail[chosen] - mean))) / mean}


def handover(waves, gates, start=0.0, level_share=0.5):
    """Smallest gap and largest overlap, from start on, between the supply paths of consecutive cells.

    A path counts as closed while its gate column is below level_share of vdde.
    """
    time, rail = column(waves, "time"), column(waves, "v(vdde)")
    opens, closes = [], []
    for name in gates:
        value = column(waves, name) - level_share * rail
        opens += list(crossings(time, value, 0.0, rising=True))
        closes += list(crossings(time, value, 0.0, rising=False))
    opens, closes = np.sort(opens), np.sort(closes)
    closes = closes[closes >= start]
    gaps = []
    for moment in closes:
        before = opens[(opens <= moment + 20e-9) & (opens >= moment - 20e-9)]
        if before.size:
            gaps.append(moment - before[np.argmin(np.abs(before - moment))])
    if not gaps:
        raise WaveError("no supply handover was found")
    gaps = np.array(gaps)
    return {"gap_min_ns": float(gaps.min()) / 1e-9, "overlap_max_ns": float(max(0.0, -gaps.min())) / 1e-9}


def headroom_figures(waves, level, full_load, cycles=3):
    phases = Phases(waves, level)
    if len(phases) < 3 * cycles:
        raise WaveError(f"fewer than {cycles} whole cycles")
    chosen = slice(len(phases) - 3 * cycles, len(phases))
    time, rail = column(waves, "time"), column(waves, "v(vdde)")
    window = (time >= phases.start[chosen][0]) & (time <= phases.stop[chosen][-1])
    return {"vdde_min_v": float(rail[window].min()), "load_ratio": float(phases.load[chosen].mean() / full_load)}


def range_figures(waves, level, first, cells="abc", join=10e-9):
    """Lowest vdde after first, lowest bank once its range is joined in each discharge, and the worst phase deviation.

    A phase's deviation is taken against the mean rail charge of the phases after first that recharge in the same range.
    """
    time, rail = column(waves, "time"), column(waves, "v(vdde)")
    lowest_bank = math.inf
    for cell in cells:
        starts = crossings(time, column(waves, f"v(dis_{cell})"), level)
        starts = starts[(starts >= first) & (starts + join <= time[-1])]
        if starts.size:
            lowest_bank = min(lowest_bank, float(np.interp(starts + join, time, column(waves, f"bank_{cell}")).min()))
    if not math.isfinite(lowest_bank):
        raise WaveError("no discharge starts after the first moment")
    phases = Phases(waves, level)
    chosen = np.nonzero(phases.start >= first)[0]
    worst = 0.0
    for high in (False, True):
        group = chosen[phases.high[chosen] == high]
        if group.size:
            mean = phases.rail[group].mean()
            worst = max(worst, float(np.max(np.abs(phases.rail[group] - mean))) / mean)
    if not chosen.size:
        raise WaveError("no whole phase after the first moment")
    return {"vdde_min_v": float(rail[time >= first].min()), "bank_min_v": lowest_bank, "q_dev_pct": 100 * worst}


def reenable_figures(phases, enables, count=5):
    """Largest difference of rail charge between the phases that follow two re-enables, phase by phase.

    The first count whole phases after each enable are compared. The load of those phases is compared as well, and
    the load of the three phases before each enable's gap shows how far the two histories differed.
    """
    if len(enables) != 2:
        raise WaveError("re-enable needs exactly two enable moments")
    after, before = [], []
    for moment in enables:
        chosen = np.nonzero(phases.start >= moment)[0][:count]
        if chosen.size < count:
            raise WaveError(f"fewer than {count} whole phases after the enable at {moment:.4g} s")
        if chosen[0] < 4:
            raise WaveError(f"fewer than three whole phases before the enable at {moment:.4g} s")
        after.append(chosen)
        before.append(phases.load[chosen[0] - 4:chosen[0] - 1].mean())
    first, second = after
    return {
        "dq_reenable_fc": float(np.max(np.abs(phases.rail[second] - phases.rail[first]))) / 1e-15,
        "dq_load_reenable_fc": float(np.max(np.abs(phases.load[second] - phases.load[first]))) / 1e-15,
        "load_before_pc": abs(before[1] - before[0]) / PICO,
    }


def cell_figures(waves, level, rail="i(vsupply)", load="i(vload)", control="v(rch)", settle=1, changes=2):
    """Change of one cell's rail charge a cycle as a share of the change of its load, between two load levels.

    A cycle runs from one rising edge of the recharge control to the next. Each cycle's load charge puts it at the
    lower or the higher level. The first cycle of the run and the first settle cycles after each change are left
    out of the means, and the largest distance of such a cycle from its level's settled mean is printed, so that
    a slow response shows.
    """
    time = column(waves, "time")
    rail_current, load_current = -column(waves, rail), column(waves, load)
    starts = crossings(time, column(waves, control), level)
    if len(starts) < 2:
        raise WaveError("fewer than two recharge edges, so no whole cycle")
    windows = list(zip(starts[:-1], starts[1:]))
    rail_charge = np.array([integral(time, rail_current, a, b) for a, b in windows])
    load_charge = np.array([integral(time, load_current, a, b) for a, b in windows])

    high = load_charge > 0.5 * (load_charge.min() + load_charge.max())
    if high.all() or not high.any():
        raise WaveError("the load does not change")
    spread = max(np.ptp(load_charge[high]), np.ptp(load_charge[~high]))
    step = load_charge[high].mean() - load_charge[~high].mean()
    if step < 4 * spread:
        raise WaveError(f"the load does not take two distinct levels ({step / PICO:.3g} pC apart, "
                        f"{spread / PICO:.3g} pC within one)")

    moves = np.diff(high.astype(int))
    ups, downs = int(np.sum(moves == 1)), int(np.sum(moves == -1))
    if ups < changes or downs < changes:
        raise WaveError(f"{ups} rising and {downs} falling load changes, fewer than {changes} each way")
    since = np.zeros(len(high), dtype=int)
    for index in range(1, len(high)):
        since[index] = since[index - 1] + 1 if high[index] == high[index - 1] else 0
    settled = since >= settle
    settled[0] = False
    answering = ~settled
    answering[0] = False
    for label, chosen in (("high", high), ("low", ~high)):
        if np.sum(settled & chosen) < 2:
            raise WaveError(f"fewer than two settled cycles at the {label} load")

    means = {flag: rail_charge[settled & (high == flag)].mean() for flag in (False, True)}
    rail_step = means[True] - means[False]
    load_step = load_charge[settled & high].mean() - load_charge[settled & ~high].mean()
    expected = np.where(high, means[True], means[False])
    return {
        "leak_pct": 100 * abs(rail_step / load_step),
        "leak_signed_pct": 100 * rail_step / load_step,
        "dq_rail_fc": rail_step / 1e-15,
        "load_low_pc": load_charge[settled & ~high].mean() / PICO,
        "load_high_pc": load_charge[settled & high].mean() / PICO,
        "rail_pc": rail_charge[settled].mean() / PICO,
        "spread_fc": float(np.max(np.abs(rail_charge - expected)[settled])) / 1e-15,
        "first_cycle_fc": float(np.max(np.abs(rail_charge - expected)[answering], initial=0)) / 1e-15,
        "cycles": len(windows),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figure", choices=("step", "agreement", "equalize", "startup", "headroom", "range", "reenable", "cell"))
    parser.add_argument("waves")
    parser.add_argument("--vdd", type=float, required=True, help="logic high level, for the edge threshold")
    parser.add_argument("--step-ns", type=float, help="step: a moment inside the first phase at the new load")
    parser.add_argument("--nominal-pc", type=float, help="step: nominal step")
    parser.add_argument("--range-high", type=int, choices=(0, 1), help="headroom: the range, for its full load")
    parser.add_argument("--first-ns", type=float, default=0, help="equalize, range: what comes before this is left out")
    parser.add_argument("--enable-ns", type=float, nargs="+", help="startup: moment of enable; reenable: two moments")
    parser.add_argument("--gates", nargs="*", default=[], help="headroom: gate columns of the vdde-side switches")
    parser.add_argument("--phases-out", help="step: file for each phase's start, stop, load and rail charge")
    parser.add_argument("--model-rail", help="agreement: the model's rail charge of each phase, one a line")
    args = parser.parse_args(argv)
    level = args.vdd / 2
    try:
        waves = read_waves(args.waves)
        if args.figure == "step":
            if args.step_ns is None or not args.nominal_pc:
                raise WaveError("step needs --step-ns and --nominal-pc")
            phases = Phases(waves, level)
            found = step_figures(phases, args.step_ns * 1e-9, args.nominal_pc * PICO)
            if args.phases_out:
                write_phases(phases, args.phases_out)
        elif args.figure == "agreement":
            if args.step_ns is None or not args.model_rail:
                raise WaveError("agreement needs --step-ns and --model-rail")
            found = agreement_figures(Phases(waves, level), read_charges(args.model_rail), args.step_ns * 1e-9)
        elif args.figure == "equalize":
            phases = Phases(waves, level)
            found = leak_figures(phases, int(np.searchsorted(phases.start, args.first_ns * 1e-9)))
        elif args.figure == "cell":
            found = cell_figures(waves, level)
        elif args.figure == "range":
            found = range_figures(waves, level, args.first_ns * 1e-9)
        elif args.figure == "startup":
            if args.enable_ns is None:
                raise WaveError("startup needs --enable-ns")
            found = startup_figures(waves, args.enable_ns[0] * 1e-9, 0.80, 1e-6, level)
        elif args.figure == "reenable":
            if args.enable_ns is None:
                raise WaveError("reenable needs --enable-ns")
            found = reenable_figures(Phases(waves, level), [moment * 1e-9 for moment in args.enable_ns])
        else:
            if args.range_high is None:
                raise WaveError("headroom needs --range-high")
            found = headroom_figures(waves, level, FULL_LOAD[args.range_high])
            if args.gates:
                found |= handover(waves, args.gates, Phases(waves, level).start[-9])
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        if not math.isfinite(value):
            print(f"error: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
