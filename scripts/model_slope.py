"""Row 6 on the model: block simulations at the corner, then the slope of rail charge on load charge.

Usage: python3 scripts/model_slope.py [OUT_DIR] (default $SIGNOFF_DIR)
Prints slope_high and slope_low, with the lag terms of each fit.
"""

import argparse
import os
import pathlib
import random
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import model_params  # noqa: E402
import model_run  # noqa: E402

PHASES = 10000
SEED = 20240601
FULL_LOAD_PC = {"high": 1.6, "low": 0.4}
LAGS = 24


class FitError(Exception):
    pass


def make_loads(count, full_pc, seed):
    generator = random.Random(seed)
    return [generator.uniform(0.0, full_pc) for _ in range(count)]


def fit_lags(loads, rails, lags=LAGS):
    """Least squares of each phase's rail charge on the loads of that phase and the lags-1 before it,
    with one intercept for each of the three cell positions. Returns the lag coefficients."""
    loads = numpy.asarray(loads, dtype=float)
    rails = numpy.asarray(rails, dtype=float)
    if loads.shape != rails.shape or loads.ndim != 1:
        raise FitError("loads and rail charges differ in length")
    if not numpy.all(numpy.isfinite(loads)) or not numpy.all(numpy.isfinite(rails)):
        raise FitError("a load or rail charge is not a number")
    count = len(rails) - lags + 1
    if count < 10 * (lags + 3):
        raise FitError(f"{len(rails)} phases are too few for {lags} lags")
    if numpy.ptp(loads) <= 0.0:
        raise FitError("the load does not vary")

    phase = numpy.arange(lags - 1, len(rails))
    columns = [loads[phase - lag] for lag in range(lags)]
    columns += [(phase % 3 == position).astype(float) for position in range(3)]
    matrix = numpy.column_stack(columns)
    solution, _, rank, _ = numpy.linalg.lstsq(matrix, rails[phase], rcond=None)
    if rank < matrix.shape[1]:
        raise FitError("the fit is singular")
    return solution[:lags]


def slope(coefficients):
    """Sum of the lag terms' magnitudes: all the rail charge that a phase's load moves, whenever it lands."""
    return float(numpy.sum(numpy.abs(coefficients)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out", type=pathlib.Path, nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--params", type=pathlib.Path, help="an existing parameter file, instead of simulating")
    args = parser.parse_args(argv)
    if args.out is None:
        print("model_slope: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)

    params = args.params
    if params is None:
        code = model_params.main([str(out / "params")])
        if code != 0:
            return code
        params = out / "params" / "eq_model.params"
    vdd = float(os.environ["SIGNOFF_VDD"])

    try:
        image = model_run.compile_model(out)
        for range_name, range_high in (("high", 1), ("low", 0)):
            loads = make_loads(PHASES, FULL_LOAD_PC[range_name], SEED + range_high)
            load_path = out / f"loads_{range_name}.txt"
            load_path.write_text("".join(f"{value:.6f}\n" for value in loads))
            used, rails = model_run.run_model(image, params.resolve(), load_path, out / f"rail_{range_name}.txt",
                                              range_high, vdd)
            if len(rails) != PHASES:
                raise FitError(f"{range_name}: the model returned {len(rails)} phases of {PHASES}")
            terms = fit_lags(used, rails)
            print(f"slope_{range_name} = {slope(terms):.6g}")
            print(f"slope_{range_name}_lasting = {float(numpy.sum(terms)):.6g}")
            for lag in range(3):
                print(f"slope_{range_name}_lag{lag} = {terms[lag]:.6g}")
    except (model_run.ModelError, FitError) as error:
        print(f"model_slope: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
