"""Runs the equalizer's real-number model on one engine load charge per phase.

Usage: python3 scripts/model_run.py PARAMS LOADS OUT [--range-high 1] [--vdd 1.2]
LOADS holds one load charge in pC a line, one line a phase; OUT gets "phase load_pc rail_pc" lines.
"""

import argparse
import pathlib
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = ["rtl/eq_sequencer.sv", "model/eq_model.sv", "model/eq_model_run.sv"]


class ModelError(Exception):
    pass


def compile_model(folder):
    image = pathlib.Path(folder) / "eq_model_run.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / s) for s in SOURCES],
                          capture_output=True, text=True)
    if done.returncode != 0 or not image.exists():
        raise ModelError("iverilog failed:\n" + done.stdout + done.stderr)
    return image


def run_model(image, params, loads, out, range_high=1, vdd=1.2):
    for path in (params, loads):
        if not pathlib.Path(path).is_file():
            raise ModelError(f"no file {path}")
    command = ["vvp", "-n", str(image), f"+eq_params={params}", f"+loads={loads}", f"+out={out}",
               f"+range_high={range_high}", f"+vdd={vdd}"]
    done = subprocess.run(command, capture_output=True, text=True, timeout=600)
    text = done.stdout + done.stderr
    if done.returncode != 0 or "FATAL" in text.upper() or "ERROR" in text.upper():
        raise ModelError("model run failed:\n" + text)
    return read_rail(out)


def read_rail(path):
    loads, rails = [], []
    lines = pathlib.Path(path).read_text().splitlines()
    for number, line in enumerate(lines, 1):
        fields = line.split()
        try:
            if len(fields) != 3 or int(fields[0]) != number - 1:
                raise ValueError
            loads.append(float(fields[1]))
            rails.append(float(fields[2]))
        except ValueError:
            raise ModelError(f"{path}:{number}: unreadable line '{line}'")
    if not rails:
        raise ModelError(f"{path}: no phase")
    return loads, rails


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("params", type=pathlib.Path)
    parser.add_argument("loads", type=pathlib.Path)
    parser.add_argument("out", type=pathlib.Path)
    parser.add_argument("--range-high", type=int, choices=[0, 1], default=1)
    parser.add_argument("--vdd", type=float, default=1.2)
    args = parser.parse_args(argv)
    try:
        with tempfile.TemporaryDirectory() as folder:
            image = compile_model(folder)
            loads, rails = run_model(image, args.params.resolve(), args.loads.resolve(), args.out.resolve(),
                                     args.range_high, args.vdd)
    except (ModelError, subprocess.TimeoutExpired) as error:
        print(f"model_run: {error}", file=sys.stderr)
        return 1
    print(f"phases = {len(rails)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
