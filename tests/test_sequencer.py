import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_icarus_bench_passes_with_no_unknown_output():
    done = subprocess.run(["sh", str(ROOT / "tests/sequencer/run.sh")], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = dict(re.findall(r"(?m)^(\w+) = (\d+)$", done.stdout))
    assert figures.get("failures") == "0", done.stdout[-2000:]
    assert figures.get("unknown_outputs") == "0", done.stdout[-2000:]
