import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "flow_figures.py"
CASES = ROOT / "tests" / "cases" / "flow"
SLOW = CASES / "timing_slow.rpt"
FAST = CASES / "timing_fast.rpt"


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, sign, value = line.partition(" = ")
        if sign:
            values[name] = float(value)
    return values


def edited(tmp_path, source, name, replacements):
    text = source.read_text()
    for old, new in replacements:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / name
    path.write_text(text)
    return path


@pytest.fixture
def clean_drc(tmp_path):
    path = tmp_path / "clean_drc.rpt"
    path.write_text("")
    return path


def test_routed_sequencer(clean_drc):
    result = run("--drc", clean_drc, SLOW, FAST)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["violations"] == 0
    assert values["setup_slack_ns"] == 7.1739
    assert values["hold_slack_ns"] == 0.1758
    assert values["setup_slack_slow_ns"] == 7.1739
    assert values["hold_slack_slow_ns"] == 0.7701


def test_drc_entries_counted():
    result = run("--drc", CASES / "route_drc.rpt", SLOW, FAST)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["drc_violations"] == 3
    assert values["violations"] == 3


@pytest.mark.parametrize("order", ["slow_first", "fast_first"])
def test_worst_corner_in_either_order(tmp_path, clean_drc, order):
    # the slow corner gets the smaller hold slack and the fast one the smaller setup slack,
    # the reverse of the routed run, and each corner a different limit count
    slow = edited(tmp_path, SLOW, "slow.rpt", [
        ("worst slack min 0.7701", "worst slack min -0.0420"),
        ("max slew violation count 0", "max slew violation count 2"),
    ])
    fast = edited(tmp_path, FAST, "fast.rpt", [
        ("worst slack max 8.6817", "worst slack max -1.2500"),
        ("max slew violation count 0", "max slew violation count 1"),
        ("max fanout violation count 0", "max fanout violation count 3"),
        ("Found 0 net violations", "Found 4 net violations"),
    ])
    reports = (slow, fast) if order == "slow_first" else (fast, slow)
    result = run("--drc", clean_drc, *reports)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["setup_slack_ns"] == -1.25
    assert values["hold_slack_ns"] == -0.042
    assert values["limit_violations"] == 5
    assert values["antenna_violations"] == 4
    assert values["violations"] == 9


def test_missing_drc_report_fails(tmp_path):
    result = run("--drc", tmp_path / "absent.rpt", SLOW, FAST)
    assert result.returncode != 0
    assert "no report" in result.stderr


def test_missing_corner_report_fails(clean_drc, tmp_path):
    result = run("--drc", clean_drc, SLOW, tmp_path / "absent.rpt")
    assert result.returncode != 0
    assert "no report" in result.stderr


def test_garbled_drc_report_fails(tmp_path):
    drc = edited(tmp_path, CASES / "route_drc.rpt", "garbled.rpt", [("bbox = (42.2400", "bbox = 42.2400")])
    result = run("--drc", drc, SLOW, FAST)
    assert result.returncode != 0
    assert "unexpected line" in result.stderr


@pytest.mark.parametrize("old, new", [
    ("worst slack min 0.1758\n", ""),
    ("worst slack max 8.6817", "worst slack max INF"),
    ("max fanout violation count 0", "max fanout violation count"),
    ("[INFO ANT-0002] Found 0 net violations.\n", ""),
    ("corner fast\n", ""),
])
def test_garbled_corner_report_fails(tmp_path, clean_drc, old, new):
    fast = edited(tmp_path, FAST, "fast.rpt", [(old, new)])
    result = run("--drc", clean_drc, SLOW, fast)
    assert result.returncode != 0
    assert "no line matching" in result.stderr


def test_cut_short_corner_report_fails(tmp_path, clean_drc):
    # a session that stopped after the slacks
    text = FAST.read_text()
    fast = tmp_path / "fast.rpt"
    fast.write_text(text[:text.index("max slew")])
    result = run("--drc", clean_drc, SLOW, fast)
    assert result.returncode != 0


def test_same_corner_twice_fails(clean_drc):
    result = run("--drc", clean_drc, SLOW, SLOW)
    assert result.returncode != 0
    assert "given twice" in result.stderr
