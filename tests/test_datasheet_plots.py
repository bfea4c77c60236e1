import filecmp
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet_plots"
SCRIPT = ROOT / "scripts" / "datasheet_plots.py"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(CASES))
import datasheet_plots as plots  # noqa: E402
import phase_charge as pc  # noqa: E402
import waves as synthetic  # noqa: E402


def run_script(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


@pytest.fixture
def runs(tmp_path):
    copy = tmp_path / "spec"
    shutil.copytree(CASES / "runs", copy)
    (tmp_path / "doc").mkdir()
    return copy


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# measured points
def test_committed_runs_match_their_generator(tmp_path):
    synthetic.write_all(tmp_path)
    for path in (CASES / "runs").rglob("waves.dat"):
        assert filecmp.cmp(path, tmp_path / path.relative_to(CASES / "runs"), shallow=False), path


def test_charge_points_known_answer():
    waves = synthetic.equalize()
    points = plots.charge_points(waves, 900e-9)
    assert points[1]["load_pc"].size == 12
    assert points[0]["load_pc"].size == 22
    assert points[1]["mean_pc"] == pytest.approx(8.96 + 0.01 * points[1]["load_pc"].mean(), abs=2e-3)
    assert points[0]["mean_pc"] == pytest.approx(5.89 + 0.01 * points[0]["load_pc"].mean(), abs=2e-3)
    for high in (0, 1):
        data = points[high]
        assert set(np.round(data["load_pc"], 6)) <= {0.2, 0.55, 0.9, 1.25, 1.6, 0.05, 0.2, 0.35, 0.5}
        for cell in range(3):
            mine = data["cell"] == cell
            load = data["load_pc"][mine]
            assert data["rail_fc"][mine] == pytest.approx(10 * (load - load.mean()), abs=1e-3)


def test_charge_points_take_the_phases_of_the_fit():
    waves = synthetic.equalize()
    level = plots.edge_level(waves)
    phases = pc.Phases(waves, level)
    fit = pc.leak_figures(phases, 0)
    points = plots.charge_points(waves, 0.0)
    assert points[1]["load_pc"].size == fit["high_phases"]
    assert points[0]["load_pc"].size == fit["low_phases"]


def test_edge_level_follows_the_supply():
    assert plots.edge_level(synthetic.headroom(1, {})) == pytest.approx(0.54)
    assert plots.edge_level(synthetic.equalize()) == pytest.approx(0.6)


@pytest.mark.parametrize("dips", [{13: 0.86, 16: 0.85}, {13: 0.85, 16: 0.86}])
def test_lowest_phase_takes_the_deeper_dip_in_either_order(dips):
    trace = plots.lowest_phase(synthetic.headroom(1, dips))
    assert trace["lowest_v"] == pytest.approx(0.85)
    assert trace["vdde_v"].min() == pytest.approx(0.85)
    assert trace["time_ns"][np.argmin(trace["vdde_v"])] == pytest.approx(60.0, abs=0.01)
    assert trace["length_ns"] == pytest.approx(100.0, abs=0.01)


def test_lowest_phase_looks_at_the_last_three_cycles_only():
    trace = plots.lowest_phase(synthetic.headroom(0, {5: 0.70, 16: 0.85}))
    assert trace["lowest_v"] == pytest.approx(0.85)


@pytest.mark.parametrize("enable_ns, settled_ns", [(50, 570), (100, 520)])
def test_startup_trace_counts_from_enable(enable_ns, settled_ns):
    trace = plots.startup_trace(synthetic.startup(1), enable_ns * 1e-9)
    assert trace["t_rail_ns"] == pytest.approx(settled_ns)
    assert trace["time_ns"].min() >= 0
    rising = np.interp(390 - enable_ns, trace["time_ns"], trace["vdde_v"])
    assert rising == pytest.approx(0.8)


def test_startup_trace_fails_when_vdde_ends_low():
    waves = synthetic.startup(0)
    waves["v(vdde)"] = 0.5 * waves["v(vdde)"]
    with pytest.raises(pc.WaveError):
        plots.startup_trace(waves, 50e-9)


# whole script
def test_synthetic_runs_give_small_plots(runs):
    out = runs.parent / "doc"
    result = run_script(runs, "--out", out)
    assert result.returncode == 0, result.stderr
    assert "lowest vdde 0.8400 V" in result.stdout
    assert "above 0.80 V from 570.0 ns" in result.stdout
    for name in plots.FILES.values():
        path = out / name
        assert png_size(path) == (640, 400)
        assert path.stat().st_size < 100_000


def test_missing_run_folder_fails(runs):
    shutil.rmtree(runs / "startup" / "typical_range_high_1")
    out = runs.parent / "doc"
    result = run_script(runs, "--out", out)
    assert result.returncode != 0
    assert "no run folder" in result.stderr and "typical_range_high_1" in result.stderr
    assert not list(out.iterdir())


def test_missing_runs_fail(tmp_path):
    result = run_script(tmp_path / "nowhere", "--out", tmp_path)
    assert result.returncode != 0
    assert "no run folder" in result.stderr


@pytest.mark.parametrize("text", [
    " time v(vdde)\n 0 0.9\n 1e-9\n",
    " time i(vsupply) i(vload)\n 0 1 2\n 1e-9 x 3\n",
    "",
])
def test_garbled_waves_fail(runs, text):
    target = runs / "headroom" / "typical_range_high_0_vdd_1.08" / "waves.dat"
    target.write_text(text)
    out = runs.parent / "doc"
    result = run_script(runs, "--out", out)
    assert result.returncode != 0
    assert result.stderr.startswith("error:")
    assert not list(out.iterdir())


def test_missing_column_fails(runs):
    target = runs / "equalize" / "typical" / "waves.dat"
    lines = target.read_text().splitlines()
    lines[0] = lines[0].replace("v(hi_b)", "v(other)")
    target.write_text("\n".join(lines) + "\n")
    result = run_script(runs, "--out", runs.parent / "doc")
    assert result.returncode != 0
    assert "no column v(hi_b)" in result.stderr
