import pathlib
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import phase_charge as pc  # noqa: E402

PHASE = 100e-9
STEP = 0.1e-9
VDD = 1.2


def synthetic(loads, rail_of, high=None, cells="abc", shift=0.0):
    """A run of len(loads) phases: load charge loads[n] in phase n, rail charge rail_of(n) in phase n.

    rch of the recharging cell is high for the first 40 ns of its phase, so a reader that took falling edges
    as boundaries would cut every phase 40 ns late.
    """
    count = len(loads)
    time = np.arange(0, (count + 1) * PHASE + STEP / 2, STEP)
    waves = {"time": time}
    phase = np.minimum((time // PHASE).astype(int), count)
    within = time - phase * PHASE
    for index, cell in enumerate(cells):
        recharging = (phase % 3 == index) & (within >= 5e-9) & (within < 45e-9)
        waves[f"v(rch_{cell})"] = np.where(recharging, VDD, 0.0)
        on = np.ones_like(time) if high is None else np.array([high[min(n, count - 1)] for n in phase], float)
        waves[f"v(hi_{cell})"] = VDD * on
    # charge flows in a raised-cosine pulse of 20 ns in the middle of each phase
    pulse = (within >= 50e-9) & (within < 70e-9) & (phase < count)
    shape = np.where(pulse, (1 - np.cos(2 * np.pi * (within - 50e-9) / 20e-9)) / 20e-9, 0.0)
    load = np.array([loads[min(n, count - 1)] for n in phase])
    rail = np.array([rail_of(min(n, count - 1)) for n in phase])
    waves["i(vload)"] = load * shape
    waves["i(vsupply)"] = -rail * shape
    waves["v(vdde)"] = 0.9 + shift + 0.05 * np.sin(time / 7e-9)
    return waves


def write(waves, path):
    names = list(waves)
    np.savetxt(path, np.column_stack([waves[name] for name in names]), header=" ".join(names), comments="")
    return path


def test_integral_of_constant_current():
    time = np.linspace(0, 1e-6, 1001)
    assert pc.integral(time, np.full_like(time, 2e-6), 0.1e-6, 0.35e-6) == pytest.approx(0.5e-12, rel=1e-9)


def test_crossings_rising_and_falling():
    time = np.linspace(0, 4, 401)
    value = np.abs(time - 2)
    assert pc.crossings(time, value, 1.0, rising=False) == pytest.approx([1.0])
    assert pc.crossings(time, value, 1.0, rising=True) == pytest.approx([3.0])


def test_phases_take_rising_edges():
    loads = [1e-12 * (n % 4) for n in range(12)]
    phases = pc.Phases(synthetic(loads, lambda n: 3.6e-12), VDD / 2)
    assert phases.start[0] == pytest.approx(5e-9, abs=STEP)
    assert phases.load[:11] == pytest.approx(loads[:11], rel=1e-6)
    assert list(phases.cell[:4]) == [0, 1, 2, 0]


def test_phases_join_recharges_that_start_together():
    loads = [1e-12] * 9
    waves = synthetic(loads, lambda n: 3.6e-12 * (3 if n == 0 else 1))
    # every cell recharges in phase 0, cell c's edge 1 ns after the others
    start = waves["time"] < PHASE
    within = waves["time"] % PHASE
    waves["v(rch_b)"] = np.where(start & (within >= 5e-9) & (within < 45e-9), VDD, waves["v(rch_b)"])
    waves["v(rch_c)"] = np.where(start & (within >= 6e-9) & (within < 45e-9), VDD, waves["v(rch_c)"])
    phases = pc.Phases(waves, VDD / 2)
    assert len(phases) == len(loads)
    assert phases.cell[:4].tolist() == [0, 1, 2, 0]
    assert phases.rail[0] == pytest.approx(3 * 3.6e-12, rel=1e-3)
    assert phases.rail[1:] == pytest.approx([3.6e-12] * (len(loads) - 1), rel=1e-3)


@pytest.mark.parametrize("size", [30e-15, 60e-15, -30e-15])
def test_step_known_answer(size):
    loads = [0.5e-12] * 20 + [1.5e-12] * 20
    waves = synthetic(loads, lambda n: 3.6e-12 + (size if n >= 20 else 0.0))
    found = pc.step_figures(pc.Phases(waves, VDD / 2), 20.5 * PHASE, 1e-12)
    assert found["dq_rail_fc"] == pytest.approx(abs(size) / 1e-15, rel=1e-4)
    assert found["step_ratio"] == pytest.approx(1.0, rel=1e-6)
    assert found["drift_before_fc"] == pytest.approx(0, abs=1e-6)
    assert found["i_rail_ua"] == pytest.approx(36.0, rel=2e-2)


def test_step_reads_the_settled_value_of_an_overshoot():
    overshoot = {20: 13.3e-15, 21: 6.9e-15, 22: 3.7e-15}
    loads = [0.5e-12] * 20 + [1.5e-12] * 20
    waves = synthetic(loads, lambda n: 3.6e-12 + (overshoot.get(n, 4.0e-15) if n >= 20 else 0.0))
    found = pc.step_figures(pc.Phases(waves, VDD / 2), 20.5 * PHASE, 1e-12)
    assert found["dq_rail_fc"] == pytest.approx(4.0, rel=1e-4)
    assert found["drift_after_fc"] == pytest.approx(0, abs=1e-6)


def test_step_sees_a_response_one_phase_early():
    loads = [0.5e-12] * 20 + [1.5e-12] * 20
    waves = synthetic(loads, lambda n: 3.6e-12 + (30e-15 if n >= 19 else 0.0))
    found = pc.step_figures(pc.Phases(waves, VDD / 2), 20.5 * PHASE, 1e-12)
    assert found["dq_rail_fc"] == pytest.approx(30 * 8 / 9, rel=1e-4)
    assert found["drift_before_fc"] == pytest.approx(10, rel=1e-4)


def test_step_ratio_from_the_settled_load():
    relaxing = {20: 1.9e-12, 21: 1.7e-12, 22: 1.6e-12}
    loads = [0.5e-12] * 20 + [relaxing.get(n, 1.5e-12) for n in range(20, 40)]
    found = pc.step_figures(pc.Phases(synthetic(loads, lambda n: 3.6e-12), VDD / 2), 20.5 * PHASE, 1e-12)
    assert found["step_ratio"] == pytest.approx(1.0, rel=1e-6)


def test_step_needs_whole_cycles():
    loads = [0.5e-12] * 5 + [1.5e-12] * 20
    with pytest.raises(pc.WaveError):
        pc.step_figures(pc.Phases(synthetic(loads, lambda n: 3.6e-12), VDD / 2), 5.5 * PHASE, 1e-12)
    loads = [0.5e-12] * 20 + [1.5e-12] * 11
    with pytest.raises(pc.WaveError):
        pc.step_figures(pc.Phases(synthetic(loads, lambda n: 3.6e-12), VDD / 2), 20.5 * PHASE, 1e-12)


def random_loads(count, seed):
    return list(np.random.default_rng(seed).uniform(0.1e-12, 1.6e-12, count))


def two_ranges(rail_of, count=60, seed=7, high_first=True):
    """count phases in one range and then count in the other, with random loads."""
    loads = random_loads(2 * count, seed)
    high = [(n < count) == high_first for n in range(2 * count)]
    return pc.Phases(synthetic(loads, lambda n: rail_of(n, loads, high[n]), high=high), VDD / 2)


@pytest.mark.parametrize("share", [0.0, 0.011, 0.022, -0.03])
def test_leak_known_same_phase_share(share):
    phases = two_ranges(lambda n, loads, high: 3.6e-12 + share * loads[n] + 1e-15 * (n % 3))
    found = pc.leak_figures(phases, 0)
    assert found["leak_pct"] == pytest.approx(100 * abs(share), abs=1e-6)
    assert found["high_lag0_pct"] == pytest.approx(100 * share, abs=1e-6)
    assert found["low_lag1_pct"] == pytest.approx(0, abs=1e-6)


def test_leak_sums_every_lag_and_sees_a_one_phase_shift():
    terms = {0: 0.011, 1: -0.004, 2: 0.002}
    phases = two_ranges(lambda n, loads, high: 3.6e-12 + sum(share * loads[n - lag] for lag, share in terms.items()))
    found = pc.leak_figures(phases, 0)
    assert found["leak_high_pct"] == pytest.approx(1.7, abs=1e-6)
    assert [found[f"low_lag{lag}_pct"] for lag in range(4)] == pytest.approx([1.1, -0.4, 0.2, 0.0], abs=1e-6)
    shifted = two_ranges(lambda n, loads, high: 3.6e-12 + 0.011 * loads[n - 1])
    found = pc.leak_figures(shifted, 0)
    assert found["high_lag0_pct"] == pytest.approx(0, abs=1e-6)
    assert found["high_lag1_pct"] == pytest.approx(1.1, abs=1e-6)


@pytest.mark.parametrize("high_first", [True, False])
@pytest.mark.parametrize("shares", [(0.01, 0.03), (0.03, 0.01)])
def test_leak_takes_the_worse_range_in_either_order(shares, high_first):
    phases = two_ranges(lambda n, loads, high: 3.6e-12 + shares[int(high)] * loads[n], high_first=high_first)
    found = pc.leak_figures(phases, 0)
    assert found["leak_pct"] == pytest.approx(3.0, abs=1e-6)
    assert found["leak_high_pct"] == pytest.approx(100 * shares[1], abs=1e-6)


def test_leak_refuses_collinear_loads():
    waves = synthetic([1e-12] * 120, lambda n: 3.6e-12, high=[n < 60 for n in range(120)])
    with pytest.raises(pc.WaveError, match="vary"):
        pc.leak_figures(pc.Phases(waves, VDD / 2), 0)
    loads = [(0.2e-12, 0.9e-12, 1.4e-12)[n % 3] for n in range(120)]
    waves = synthetic(loads, lambda n: 3.6e-12, high=[n < 60 for n in range(120)])
    with pytest.raises(pc.WaveError, match="vary"):
        pc.leak_figures(pc.Phases(waves, VDD / 2), 0)


def test_leak_refuses_a_missing_or_short_range():
    loads = random_loads(120, 3)
    waves = synthetic(loads, lambda n: 3.6e-12)
    with pytest.raises(pc.WaveError, match="low range has 0"):
        pc.leak_figures(pc.Phases(waves, VDD / 2), 0)
    waves = synthetic(loads[:83], lambda n: 3.6e-12, high=[n < 60 for n in range(83)])
    with pytest.raises(pc.WaveError, match="low range has 20"):
        pc.leak_figures(pc.Phases(waves, VDD / 2), 0)


def test_startup_time_and_deviation():
    count = 30
    waves = synthetic([0.5e-12] * count, lambda n: 3.6e-12 * (1.1 if n == 20 else 1.0))
    time = waves["time"]
    waves["v(vdde)"] = np.where(time < 450e-9, 0.5, 0.95)
    found = pc.startup_figures(waves, 50e-9, 0.80, 1e-6, VDD / 2)
    assert found["t_rail_ns"] == pytest.approx(400, abs=0.2)
    assert found["q_dev_pct"] == pytest.approx(100 * (1.1 / (1 + 0.1 / 18) - 1), rel=1e-3)


def test_headroom_minimum_and_load_ratio():
    waves = synthetic([1.6e-12] * 15, lambda n: 3.6e-12)
    waves["v(vdde)"][np.argmin(np.abs(waves["time"] - 1.25e-6))] = 0.71
    found = pc.headroom_figures(waves, VDD / 2, 1.6e-12)
    assert found["vdde_min_v"] == pytest.approx(0.71)
    assert found["load_ratio"] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("gaps", [(0.5e-9, -0.3e-9, 0.2e-9), (-0.3e-9, 0.5e-9, 0.2e-9)])
def test_handover_gap_and_overlap_both_orders(gaps):
    time = np.arange(0, 420e-9, 0.01e-9)
    closed = {"v(ga)": [], "v(gb)": [], "v(gc)": []}
    names, begin = list(closed), 0.0
    for index in range(4):
        end = 100e-9 * (index + 1)
        closed[names[index % 3]].append((begin, end))
        begin = end + (gaps[index] if index < 3 else 0.0)
    waves = {"time": time, "v(vdde)": np.full_like(time, 1.0)}
    for name, spans in closed.items():
        low = np.zeros_like(time, dtype=bool)
        for first, last in spans:
            low |= (time >= first) & (time < last)
        waves[name] = np.where(low, 0.0, 1.0)
    found = pc.handover(waves, names)
    assert found["gap_min_ns"] == pytest.approx(-0.3, abs=0.02)
    assert found["overlap_max_ns"] == pytest.approx(0.3, abs=0.02)


def run(*words):
    script = pathlib.Path(__file__).resolve().parents[1] / "scripts" / "phase_charge.py"
    return subprocess.run([sys.executable, str(script), *map(str, words)], capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    loads = [0.5e-12] * 20 + [1.5e-12] * 20
    path = write(synthetic(loads, lambda n: 3.6e-12), tmp_path / "waves.dat")
    done = run("step", path, "--vdd", VDD, "--step-ns", 2050, "--nominal-pc", 1)
    assert done.returncode == 0, done.stderr
    assert "dq_rail_fc = 0" in done.stdout
    assert "step_ratio = 1" in done.stdout


def test_command_fails_on_missing_file(tmp_path):
    done = run("step", tmp_path / "absent.dat", "--vdd", VDD, "--step-ns", 100, "--nominal-pc", 1)
    assert done.returncode != 0 and "error" in done.stderr


def test_command_fails_on_garbled_file(tmp_path):
    path = tmp_path / "waves.dat"
    path.write_text("time v(vdde)\n0 0.9\n1e-9 not-a-number\n")
    assert run("headroom", path, "--vdd", VDD, "--range-high", 1).returncode != 0
    path.write_text("0 0.9\n1e-9 0.9\n")
    assert run("headroom", path, "--vdd", VDD, "--range-high", 1).returncode != 0


def test_command_fails_on_missing_column(tmp_path):
    waves = synthetic([0.5e-12] * 12, lambda n: 3.6e-12)
    del waves["i(vload)"]
    path = write(waves, tmp_path / "waves.dat")
    assert run("headroom", path, "--vdd", VDD, "--range-high", 1).returncode != 0


def range_waves(low_bank):
    """Two cycles low, then high; the rail charge of one high phase is 5% off, one bank joins at low_bank."""
    count = 24
    high = [n >= 9 for n in range(count)]
    waves = synthetic([0.4e-12] * count, lambda n: (3.6e-12 if high[n] else 0.9e-12) * (1.05 if n == 15 else 1.0), high=high)
    time = waves["time"]
    for index, cell in enumerate("abc"):
        phase = (time // PHASE).astype(int)
        discharging = (phase % 3 == (index + 2) % 3)
        waves[f"v(dis_{cell})"] = np.where(discharging, VDD, 0.0)
        waves[f"bank_{cell}"] = np.where(discharging, 0.9, 1.1)
    dip = (time >= 1502e-9) & (time < 1520e-9)
    waves["bank_b"] = np.where(dip, low_bank, waves["bank_b"])
    return waves


def test_range_figures_known_answer():
    found = pc.range_figures(range_waves(0.62), VDD / 2, 200e-9)
    assert found["bank_min_v"] == pytest.approx(0.62)
    assert found["vdde_min_v"] == pytest.approx(0.85, abs=1e-3)
    assert found["q_dev_pct"] == pytest.approx(100 * (1.05 / (1 + 0.05 / 15) - 1), rel=1e-3)


def test_range_figures_refuse_a_window_past_the_run():
    with pytest.raises(pc.WaveError):
        pc.range_figures(range_waves(0.62), VDD / 2, 5e-6)


def test_handover_ignores_what_comes_before_start():
    time = np.arange(0, 420e-9, 0.01e-9)
    waves = {"time": time, "v(vdde)": np.full_like(time, 1.0),
             "v(ga)": np.where((time >= 0) & (time < 100e-9), 0.0, 1.0),
             "v(gb)": np.where((time >= 95e-9) & (time < 200e-9), 0.0, 1.0),
             "v(gc)": np.where((time >= 200.4e-9) & (time < 300e-9), 0.0, 1.0)}
    assert pc.handover(waves, ["v(ga)", "v(gb)", "v(gc)"])["gap_min_ns"] == pytest.approx(-5, abs=0.02)
    assert pc.handover(waves, ["v(ga)", "v(gb)", "v(gc)"], 150e-9)["gap_min_ns"] == pytest.approx(0.4, abs=0.02)


def test_leak_leaves_out_phases_in_which_a_range_line_moves():
    loads = random_loads(80, 5)
    high = [n < 40 for n in range(80)]
    waves = synthetic(loads, lambda n: 3.6e-12 + 0.02 * loads[n] + (100e-15 if n == 40 else 0.0), high=high)
    time = waves["time"]
    waves["v(hi_a)"] = np.where(time < 40.7 * PHASE, VDD, 0.0)
    phases = pc.Phases(waves, VDD / 2)
    assert list(phases.range[38:42]) == [1, -1, -1, 0]
    found = pc.leak_figures(phases, 0)
    assert found["low_phases"] == 80 - 41 - 3
    assert found["leak_pct"] == pytest.approx(2.0, abs=1e-6)


@pytest.mark.parametrize("late", [False, True])
def test_reenable_known_difference_in_either_order(late):
    loads = [1.6e-12] * 10 + [0.8e-12] * 10 + [0.0] * 5 + [0.8e-12] * 10
    offset = 25 if late else 10

    def rail(n):
        return 3.6e-12 + (12e-15 if n == offset + 2 else 0.0)

    found = pc.reenable_figures(pc.Phases(synthetic(loads, rail), VDD / 2), [9.5 * PHASE, 24.5 * PHASE])
    assert found["dq_reenable_fc"] == pytest.approx(12, rel=1e-3)
    assert found["dq_load_reenable_fc"] == pytest.approx(0, abs=1e-3)
    assert found["load_before_pc"] == pytest.approx(1.6, rel=1e-3)


def test_reenable_sees_a_one_phase_shift():
    loads = [0.8e-12] * 32
    found = pc.reenable_figures(pc.Phases(synthetic(loads, lambda n: 3.6e-12 + 20e-15 * (n % 3)), VDD / 2),
                                [9.5 * PHASE, 25.5 * PHASE])
    assert found["dq_reenable_fc"] == pytest.approx(40, rel=1e-3)


def test_reenable_refuses_a_short_run_and_one_enable(tmp_path):
    waves = synthetic([0.8e-12] * 20, lambda n: 3.6e-12)
    with pytest.raises(pc.WaveError):
        pc.reenable_figures(pc.Phases(waves, VDD / 2), [5.5 * PHASE, 17.5 * PHASE])
    path = write(waves, tmp_path / "waves.dat")
    assert run("reenable", path, "--vdd", VDD, "--enable-ns", 550).returncode != 0


CYCLE = 300e-9


def cell_waves(loads, rail_of):
    """One cell's run of len(loads) cycles: load charge loads[k] and rail charge rail_of(k) in cycle k.

    rch is high for the first 100 ns of each cycle, from 5 ns on. The rail charge flows in a raised-cosine pulse
    inside the recharge phase and the load charge in one inside the supply phase.
    """
    count = len(loads)
    time = np.arange(0, count * CYCLE + 10e-9, STEP)
    cycle = np.minimum((time // CYCLE).astype(int), count - 1)
    within = time - cycle * CYCLE

    def pulse(start, width):
        inside = (within >= start) & (within < start + width)
        return np.where(inside, (1 - np.cos(2 * np.pi * (within - start) / width)) / width, 0.0)

    load = np.array([loads[k] for k in cycle])
    rail = np.array([rail_of(k) for k in cycle])
    return {"time": time,
            "i(vsupply)": -rail * pulse(20e-9, 40e-9),
            "i(vload)": load * pulse(130e-9, 40e-9),
            "v(rch)": np.where((within >= 5e-9) & (within < 105e-9), VDD, 0.0)}


def blocks(low, high, pattern="aabbaabbaa"):
    return [low if letter == "a" else high for letter in pattern]


@pytest.mark.parametrize("share", [0.0, 0.01, 0.02])
def test_cell_known_share(share):
    loads = blocks(0.25e-12, 0.5e-12)
    found = pc.cell_figures(cell_waves(loads, lambda k: 9.7e-12 + share * loads[k]), VDD / 2)
    assert found["leak_pct"] == pytest.approx(100 * share, abs=1e-6)
    assert found["load_low_pc"] == pytest.approx(0.25, rel=1e-6)
    assert found["load_high_pc"] == pytest.approx(0.5, rel=1e-6)
    assert found["cycles"] == 9


def test_cell_shows_a_factor_of_two():
    loads = blocks(0.5e-12, 1.5e-12)
    single = pc.cell_figures(cell_waves(loads, lambda k: 12e-12 + 0.015 * loads[k]), VDD / 2)
    double = pc.cell_figures(cell_waves(loads, lambda k: 12e-12 + 0.03 * loads[k]), VDD / 2)
    assert double["leak_pct"] == pytest.approx(2 * single["leak_pct"], rel=1e-6)
    assert double["dq_rail_fc"] == pytest.approx(30, rel=1e-4)


def test_cell_swapped_sign_keeps_its_size():
    loads = blocks(0.25e-12, 0.5e-12)
    found = pc.cell_figures(cell_waves(loads, lambda k: 9.7e-12 - 0.02 * loads[k]), VDD / 2)
    assert found["leak_pct"] == pytest.approx(2.0, abs=1e-6)
    assert found["leak_signed_pct"] == pytest.approx(-2.0, abs=1e-6)


def test_cell_leaves_out_the_first_cycle_after_a_change():
    loads = blocks(0.25e-12, 0.5e-12)
    late = {2: 7e-15, 4: -7e-15, 6: 7e-15, 8: -7e-15}
    found = pc.cell_figures(cell_waves(loads, lambda k: 9.7e-12 + 0.01 * loads[k] + late.get(k, 0.0)), VDD / 2)
    assert found["leak_pct"] == pytest.approx(1.0, abs=1e-6)
    assert found["first_cycle_fc"] == pytest.approx(7, rel=1e-3)
    assert found["spread_fc"] == pytest.approx(0, abs=1e-6)


def test_cell_with_the_low_load_first_or_last():
    loads = blocks(0.25e-12, 0.5e-12, "bbaabbaabb")
    found = pc.cell_figures(cell_waves(loads, lambda k: 9.7e-12 + 0.015 * loads[k]), VDD / 2)
    assert found["leak_pct"] == pytest.approx(1.5, abs=1e-6)


@pytest.mark.parametrize("pattern", ["aabbaabb", "aaaaaaaa", "aabbaab", "abababab"])
def test_cell_refuses_too_few_changes_or_settled_cycles(pattern):
    loads = blocks(0.25e-12, 0.5e-12, pattern)
    with pytest.raises(pc.WaveError):
        pc.cell_figures(cell_waves(loads, lambda k: 9.7e-12), VDD / 2)


def test_cell_refuses_a_load_without_two_levels():
    loads = [0.25e-12, 0.3e-12, 0.35e-12, 0.4e-12, 0.45e-12, 0.5e-12, 0.25e-12, 0.5e-12, 0.25e-12, 0.5e-12]
    with pytest.raises(pc.WaveError, match="two distinct levels"):
        pc.cell_figures(cell_waves(loads, lambda k: 9.7e-12), VDD / 2)


def test_cell_command_prints_and_fails_on_a_missing_column(tmp_path):
    loads = blocks(0.25e-12, 0.5e-12)
    waves = cell_waves(loads, lambda k: 9.7e-12 + 0.01 * loads[k])
    done = run("cell", write(waves, tmp_path / "waves.dat"), "--vdd", VDD)
    assert done.returncode == 0, done.stderr
    assert "leak_pct = 1\n" in done.stdout
    del waves["i(vload)"]
    done = run("cell", write(waves, tmp_path / "short.dat"), "--vdd", VDD)
    assert done.returncode != 0 and "i(vload)" in done.stderr


def step_run(size=30e-15):
    loads = [0.5e-12] * 20 + [1.5e-12] * 20
    return pc.Phases(synthetic(loads, lambda n: 3.6e-12 + (size if n >= 20 else 0.0)), VDD / 2)


@pytest.mark.parametrize("model_size, error", [(20e-15, 10), (40e-15, 10), (60e-15, 30), (-30e-15, 60)])
def test_agreement_known_error_of_size_and_sign(model_size, error):
    phases = step_run()
    model = np.full(len(phases), 3.5e-12) + np.where(np.arange(len(phases)) >= 20, model_size, 0.0)
    found = pc.agreement_figures(phases, model, 20.5 * PHASE)
    assert found["dq_circuit_fc"] == pytest.approx(30, rel=1e-4)
    assert found["dq_error_fc"] == pytest.approx(error, rel=1e-3)


def test_agreement_sees_a_model_one_phase_early():
    phases = step_run()
    model = 3.6e-12 + np.where(np.arange(len(phases)) >= 19, 30e-15, 0.0)
    assert pc.agreement_figures(phases, model, 20.5 * PHASE)["dq_error_fc"] == pytest.approx(30 / 9, rel=1e-3)


def test_agreement_refuses_a_model_of_another_length():
    phases = step_run()
    with pytest.raises(pc.WaveError):
        pc.agreement_figures(phases, np.full(len(phases) - 1, 3.6e-12), 20.5 * PHASE)
    with pytest.raises(pc.WaveError):
        pc.agreement_figures(phases, np.full(len(phases), np.nan), 20.5 * PHASE)


def test_step_writes_phases_and_agreement_reads_the_model(tmp_path):
    loads = [0.5e-12] * 20 + [1.5e-12] * 20
    path = write(synthetic(loads, lambda n: 3.6e-12 + (30e-15 if n >= 20 else 0.0)), tmp_path / "waves.dat")
    table = tmp_path / "phases.txt"
    done = run("step", path, "--vdd", VDD, "--step-ns", 2050, "--nominal-pc", 1, "--phases-out", table)
    assert done.returncode == 0, done.stderr
    written = np.loadtxt(table, skiprows=1)
    assert written[:39, 2] == pytest.approx(loads[:39], rel=1e-6)
    model = tmp_path / "model.txt"
    np.savetxt(model, written[:, 3] + np.where(np.arange(len(written)) >= 20, 10e-15, 0.0))
    done = run("agreement", path, "--vdd", VDD, "--step-ns", 2050, "--model-rail", model)
    assert done.returncode == 0, done.stderr
    assert "dq_error_fc = 10" in done.stdout


def test_agreement_fails_on_a_missing_or_garbled_model(tmp_path):
    loads = [0.5e-12] * 20 + [1.5e-12] * 20
    path = write(synthetic(loads, lambda n: 3.6e-12), tmp_path / "waves.dat")
    model = tmp_path / "model.txt"
    assert run("agreement", path, "--vdd", VDD, "--step-ns", 2050, "--model-rail", model).returncode != 0
    model.write_text("3.6e-12\nnot-a-charge\n")
    assert run("agreement", path, "--vdd", VDD, "--step-ns", 2050, "--model-rail", model).returncode != 0
    assert run("agreement", path, "--vdd", VDD, "--step-ns", 2050).returncode != 0
