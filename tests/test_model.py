import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_params  # noqa: E402
import model_run  # noqa: E402
import model_slope  # noqa: E402


# slope fit

def synthetic_rail(loads, terms):
    loads = numpy.asarray(loads)
    rails = 9.0 + 0.01 * (numpy.arange(len(loads)) % 3)
    for lag, term in enumerate(terms):
        rails[lag:] += term * loads[:len(loads) - lag]
    return rails


def test_fit_finds_known_lag_terms():
    loads = model_slope.make_loads(2000, 1.6, 7)
    terms = model_slope.fit_lags(loads, synthetic_rail(loads, [0.002, 0.0, -0.004]))
    assert terms[0] == pytest.approx(0.002, abs=1e-9)
    assert terms[2] == pytest.approx(-0.004, abs=1e-9)
    assert model_slope.slope(terms) == pytest.approx(0.006, abs=1e-8)


def test_fit_shows_a_factor_of_two_and_a_sign():
    loads = model_slope.make_loads(2000, 0.4, 8)
    single = model_slope.slope(model_slope.fit_lags(loads, synthetic_rail(loads, [0.0, 0.005])))
    double = model_slope.slope(model_slope.fit_lags(loads, synthetic_rail(loads, [0.0, 0.010])))
    negative = model_slope.fit_lags(loads, synthetic_rail(loads, [0.0, -0.005]))
    assert double == pytest.approx(2 * single, rel=1e-6)
    assert negative[1] == pytest.approx(-0.005, abs=1e-9)
    assert model_slope.slope(negative) == pytest.approx(single, rel=1e-6)


def test_fit_refuses_bad_input():
    loads = model_slope.make_loads(2000, 1.6, 9)
    rails = synthetic_rail(loads, [0.01])
    with pytest.raises(model_slope.FitError):
        model_slope.fit_lags(loads[:-1], rails)
    with pytest.raises(model_slope.FitError):
        model_slope.fit_lags([1.0] * 2000, rails)
    with pytest.raises(model_slope.FitError):
        model_slope.fit_lags(loads[:100], rails[:100])
    rails[5] = float("nan")
    with pytest.raises(model_slope.FitError):
        model_slope.fit_lags(loads, rails)


def test_loads_are_seeded_and_span_the_range():
    first = model_slope.make_loads(1000, 0.4, 3)
    assert first == model_slope.make_loads(1000, 0.4, 3)
    assert 0.0 <= min(first) < 0.02 and 0.38 < max(first) <= 0.4


# parameter extraction

STARTS = (("a", 1.15, 400e-9), ("b", 1.0, 1000e-9), ("c", 0.85, 1600e-9))


def cell_figures(end_per_v=0.002, c_bank=8e-12, upper=30e-15, lower=10e-15, starts=STARTS):
    figures = {"cell_vref": 0.75}
    for range_name in ("low", "high"):
        for window, v_start, t0 in starts:
            prefix = f"cell_{range_name}_{window}_"
            rest = (upper if v_start >= 1.0 else lower) * (v_start - 1.0)
            figures.update({
                prefix + "v_start": v_start,
                prefix + "v_before_supply": 1.2,
                prefix + "q_supply": -(c_bank * (1.2 - v_start) - 50e-15),
                prefix + "t_boundary": t0,
                prefix + "t_snk": t0 + 16.9e-9,
                prefix + "t_sink_on": t0 + 17.5e-9,
                prefix + "t_done": t0 + 17.5e-9 + 40e-9 + 100e-9 * (v_start - 1.0),
                prefix + "v_end": 0.70 + end_per_v * (v_start - 1.0),
                prefix + "q_window": -(9e-12 + rest),
                prefix + "i_supply": -20e-6,
                prefix + "v_recharged": 1.2,
            })
    return figures


def block_figures(q_gate=-4e-15):
    # comparator current equal in both states and no leakage, so the named paths are the end and the gates
    return {
        "sink_i_low": 20e-6, "sink_i_high": 80e-6,
        "comparator_i_off": -1e-6, "comparator_i_above": -23e-6, "comparator_i_below": -23e-6,
        "comparator_done_above": 0.0, "comparator_done_below": 1.2,
        "switches_dv_level": 0.1, "switches_q_cycle_upper": -(1e-12 + q_gate * 0.1),
        "switches_q_cycle_lower": -1e-12, "switches_i_leak_upper": 0.0, "switches_i_leak_lower": 0.0,
        "switches_q_gate_vdde": -45e-15, "switches_r_recharge": 250.0, "switches_r_supply": 310.0,
        "coupling_c_low": 26e-15, "coupling_c_high": 30e-15, "coupling_c_reservoir": 10e-12,
        "bias_i_supply": -20e-6,
    }


def test_cell_parameters_known_answers():
    params = model_params.cell_parameters(cell_figures(), 0.75)
    assert params["c_bank_high_pf"] == pytest.approx(8.0, rel=1e-9)
    assert params["end_high_per_v"] == pytest.approx(0.002, rel=1e-9)
    assert params["end_offset_high_v"] == pytest.approx(0.70 + 0.002 * 0.075 - 0.75, abs=1e-12)
    assert params["t_done_high_ns"] == pytest.approx(47.5, rel=1e-9)
    assert params["t_done_high_ns_per_v"] == pytest.approx(100.0, rel=1e-9)
    assert params["t_sink_low_ns"] == pytest.approx(0.6, rel=1e-9)
    assert params["q_cell_low_upper_fc_per_v"] == pytest.approx(30.0, rel=1e-6)
    assert params["q_cell_low_lower_fc_per_v"] == pytest.approx(10.0, rel=1e-6)
    assert params["v_rest_break_high_v"] == pytest.approx(1.0)
    assert params["v_start_ref_low_v"] == pytest.approx(1.075)


def test_rest_charge_known_answers():
    # the cell draws 30 fC/V more above the break and 10 fC/V more below it; the named paths add
    # -8 pF x 2 mV/V from the end of discharge and -4 fC/V of gate charge
    figures = cell_figures()
    figures.update(block_figures())
    params = model_params.parameters(figures)
    named = -8.0 * 1000 * 0.002 - 4.0
    assert params["q_rest_high_upper_fc_per_v"] == pytest.approx(30.0 - named, rel=1e-6)
    assert params["q_rest_high_lower_fc_per_v"] == pytest.approx(10.0 - named, rel=1e-6)
    assert params["q_rest_low_lower_fc_per_v"] == pytest.approx(10.0 - named, rel=1e-6)


@pytest.mark.parametrize("upper, lower", [(30e-15, 10e-15), (10e-15, 30e-15)])
def test_rest_charge_shows_a_factor_of_two_on_each_side(upper, lower):
    single = model_params.cell_parameters(cell_figures(upper=upper, lower=lower), 0.75)
    double = model_params.cell_parameters(cell_figures(upper=2 * upper, lower=lower), 0.75)
    assert double["q_cell_high_upper_fc_per_v"] == pytest.approx(2 * single["q_cell_high_upper_fc_per_v"])
    assert double["q_cell_high_lower_fc_per_v"] == pytest.approx(single["q_cell_high_lower_fc_per_v"])
    assert single["q_cell_high_upper_fc_per_v"] == pytest.approx(upper * 1e15, rel=1e-6)
    assert single["q_cell_high_lower_fc_per_v"] == pytest.approx(lower * 1e15, rel=1e-6)


def test_cell_parameters_show_a_factor_of_two():
    single = model_params.cell_parameters(cell_figures(end_per_v=0.002, c_bank=2e-12), 0.75)
    double = model_params.cell_parameters(cell_figures(end_per_v=0.004, c_bank=4e-12), 0.75)
    assert double["end_low_per_v"] == pytest.approx(2 * single["end_low_per_v"], rel=1e-9)
    assert double["c_bank_low_pf"] == pytest.approx(2 * single["c_bank_low_pf"], rel=1e-9)


def test_starts_out_of_order_fail():
    swapped = (("a", 1.15, 400e-9), ("b", 0.85, 1000e-9), ("c", 1.0, 1600e-9))
    with pytest.raises(model_params.ParameterError):
        model_params.cell_parameters(cell_figures(starts=swapped), 0.75)
    close = (STARTS[0], STARTS[1], ("c", 0.99, 1600e-9))
    with pytest.raises(model_params.ParameterError):
        model_params.cell_parameters(cell_figures(starts=close), 0.75)
    below_trip = (STARTS[0], STARTS[1], ("c", 0.76, 1600e-9))
    with pytest.raises(model_params.ParameterError):
        model_params.cell_parameters(cell_figures(starts=below_trip), 0.75)


def test_missing_or_garbled_figures_fail():
    figures = cell_figures()
    del figures["cell_high_b_t_done"]
    with pytest.raises(model_params.ParameterError):
        model_params.cell_parameters(figures, 0.75)
    figures = cell_figures()
    del figures["cell_low_c_q_window"]
    with pytest.raises(model_params.ParameterError):
        model_params.cell_parameters(figures, 0.75)
    with pytest.raises(model_params.ParameterError):
        model_params.read_figures("cell_vref = 0.7.5\n")
    figures = model_params.read_figures("a = 1.5\nnoise\nb = -1e+30\n")
    assert figures == {"a": 1.5}


def test_parameter_step_needs_the_corner(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert model_params.main([str(tmp_path)]) != 0


# the model in Icarus

DEFAULTS = (ROOT / "tests/cases/model/flat.params").read_text()


def run_on_steps(tmp_path, params_text, loads):
    params = tmp_path / "eq_model.params"
    params.write_text(params_text)
    load_path = tmp_path / "loads.txt"
    load_path.write_text("".join(f"{value}\n" for value in loads))
    image = model_run.compile_model(tmp_path)
    return model_run.run_model(image, params, load_path, tmp_path / "rail.txt", 1, 1.2)


@pytest.mark.parametrize("end_per_v", [0.1, 0.2])
def test_model_passes_the_end_of_discharge_to_the_rail(tmp_path, end_per_v):
    # with every other path at zero, a lasting load step moves the rail by end_per_v of it
    loads = [0.4] * 150 + [1.4] * 150
    text = DEFAULTS.replace("end_high_per_v 0\n", f"end_high_per_v {end_per_v}\n")
    used, rails = run_on_steps(tmp_path, text, loads)
    before = numpy.mean(rails[100:150])
    after = numpy.mean(rails[250:300])
    assert (after - before) / 1.0 == pytest.approx(end_per_v, rel=0.02)


def test_model_rail_charge_known_answer(tmp_path):
    # 8 pF recharged from 0.70 V to 1.2 V every phase, and nothing else
    used, rails = run_on_steps(tmp_path, DEFAULTS, [1.0] * 100)
    assert numpy.mean(rails[50:]) == pytest.approx(8.0 * 0.5, rel=1e-3)


def test_model_refuses_an_unknown_parameter(tmp_path):
    with pytest.raises(model_run.ModelError):
        run_on_steps(tmp_path, DEFAULTS + "c_bank_hihg_pf 8\n", [1.0] * 10)


def test_model_refuses_a_missing_file(tmp_path):
    image = model_run.compile_model(tmp_path)
    with pytest.raises(model_run.ModelError):
        model_run.run_model(image, tmp_path / "none.params", tmp_path / "none.txt", tmp_path / "rail.txt")


def rest_params(upper, lower, v_break=1.0):
    text = DEFAULTS.replace("q_rest_high_upper_fc_per_v 0\n", f"q_rest_high_upper_fc_per_v {upper}\n")
    text = text.replace("q_rest_high_lower_fc_per_v 0\n", f"q_rest_high_lower_fc_per_v {lower}\n")
    return text.replace("v_rest_break_high_v 1\n", f"v_rest_break_high_v {v_break}\n")


@pytest.mark.parametrize("upper, lower", [(400.0, 100.0), (100.0, 400.0)])
def test_model_rest_charge_bends_at_the_break(tmp_path, upper, lower):
    # 8 pF shares with 10 pF after a recharge to 1.2 V, so a load of Q pC starts the discharge at
    # 1.2 - Q / 8 V: 1.15 V before the step and 0.95 V after it, across the break at 1.0 V
    loads = [0.4] * 150 + [2.0] * 150
    used, rails = run_on_steps(tmp_path, rest_params(upper, lower), loads)
    change_fc = (numpy.mean(rails[250:300]) - numpy.mean(rails[100:150])) * 1e3
    assert change_fc == pytest.approx(-upper * 0.15 - lower * 0.05, rel=0.01)


def test_model_rest_charge_above_the_break_uses_the_upper_slope(tmp_path):
    loads = [0.4] * 150 + [1.2] * 150
    used, rails = run_on_steps(tmp_path, rest_params(400.0, 100.0), loads)
    change_fc = (numpy.mean(rails[250:300]) - numpy.mean(rails[100:150])) * 1e3
    assert change_fc == pytest.approx(-400.0 * 0.1, rel=0.01)


def test_model_refuses_a_missing_parameter(tmp_path):
    text = DEFAULTS.replace("v_rest_break_low_v 1\n", "")
    with pytest.raises(model_run.ModelError, match="35 of the 36"):
        run_on_steps(tmp_path, text, [1.0] * 10)


def test_model_refuses_a_garbled_or_repeated_parameter(tmp_path):
    with pytest.raises(model_run.ModelError, match="unreadable"):
        run_on_steps(tmp_path, DEFAULTS.replace("v_rest_break_high_v 1\n", "v_rest_break_high_v one\n"),
                     [1.0] * 10)
    with pytest.raises(model_run.ModelError, match="twice"):
        run_on_steps(tmp_path, DEFAULTS + "v_rest_break_high_v 1\n", [1.0] * 10)
