# =============================================================================
# test_blocks.py  known-answer tests of the block bench figures
# =============================================================================

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
from blocks import BenchError  # noqa: E402


# ---- Ring sensitivity --------------------------------------------------------

def test_sensitivity_known_answer():
    # 2 ps over 20 mV on 65 ps
    assert blocks.sensitivity_pct_per_mv(65.0, 64.0, 66.0) == pytest.approx(0.15385, rel=1e-4)


def test_sensitivity_step_scales():
    assert blocks.sensitivity_pct_per_mv(65.0, 64.0, 66.0, step_mv=5.0) == pytest.approx(
        2 * blocks.sensitivity_pct_per_mv(65.0, 64.0, 66.0))


def test_sensitivity_swapped_rings_fail():
    with pytest.raises(BenchError):
        blocks.sensitivity_pct_per_mv(65.0, 66.0, 64.0)


def test_sensitivity_bad_delay_fails():
    with pytest.raises(BenchError):
        blocks.sensitivity_pct_per_mv(0.0, 64.0, 66.0)


# ---- Ripple TIE ------------------------------------------------------------

def test_tie_known_answer():
    # 0.3 %/mV and 30 dB give 75 ps for 10 mV at 2 MHz
    assert blocks.ring_tie_ps(0.3, -30.0) == pytest.approx(75.49, abs=0.05)


def test_tie_follows_rejection_sign():
    assert blocks.ring_tie_ps(0.3, -36.0206) == pytest.approx(blocks.ring_tie_ps(0.3, -30.0) / 2, rel=1e-4)


def test_tie_amplifying_regulator_fails():
    with pytest.raises(BenchError):
        blocks.ring_tie_ps(0.3, 3.0)


# ---- Band choice -----------------------------------------------------------

def test_band_first_in_window():
    # C = 500, 667, 889, 1000
    assert blocks.chosen_band([80.0, 60.0, 45.0, 40.0]) == 1


def test_band_both_orders():
    assert blocks.chosen_band([40.0, 70.0]) == 1
    assert blocks.chosen_band([70.0, 40.0]) == 0


def test_band_window_edges():
    assert blocks.chosen_band([40000.0 / 544]) == 0
    assert blocks.chosen_band([40000.0 / 543]) == -1
    assert blocks.chosen_band([40000.0 / 901]) == -1


def test_band_none_fits():
    assert blocks.chosen_band([100.0, 130.0, 169.0, 220.0]) == -1


# ---- Settle count ------------------------------------------------------------

def test_settle_known_answer():
    # seven of 12.9 us at 40 ns
    assert blocks.settle_cycles(12.9) == 2258


def test_settle_bad_tau_fails():
    with pytest.raises(BenchError):
        blocks.settle_cycles(0.0)


# ---- Log parsing -----------------------------------------------------------

def test_parse_good_log():
    values = blocks.parse_figures((CASES / "blocks_ring_good.log").read_text())
    assert values["td_ps_band0"] == pytest.approx(66.7346)
    assert values["start_p0_delay_ps"] == pytest.approx(-12.5)
    assert values["inl_max_ps_band0"] == pytest.approx(15.0)
    assert "r3" not in values


def test_parse_garbled_log_leaves_figures_out():
    values = blocks.parse_figures((CASES / "blocks_ring_garbled.log").read_text())
    assert values == {}
    with pytest.raises(BenchError):
        blocks.require(values, ["td_ps_band0"], "ring run")


def test_require_names_the_missing_figure():
    values = blocks.parse_figures((CASES / "blocks_ring_good.log").read_text())
    with pytest.raises(BenchError, match="iring_ua_band3"):
        blocks.require(values, ["td_ps_band0", "iring_ua_band3"], "ring run")


def test_parse_empty_input():
    values = blocks.parse_figures("")
    assert values == {}
    with pytest.raises(BenchError, match="td_ps_band0"):
        blocks.require(values, ["td_ps_band0"], "ring run")


# ---- ngspice errors ----------------------------------------------------------

def test_clean_log_passes():
    values = blocks.checked_log("ring", (CASES / "blocks_ring_good.log").read_text())
    assert values["td_ps_band0"] == pytest.approx(66.7346)


def test_failed_meas_fails_the_run():
    # The figure after the failed meas is still printed, so only the error
    # line shows that the run lost a measure.
    text = (CASES / "blocks_meas_failed.log").read_text()
    assert blocks.parse_figures(text)["td_plus10mv_ps_band0"] == pytest.approx(68.1)
    with pytest.raises(BenchError, match="rh3"):
        blocks.checked_log("ring", text)


def test_error_colon_line_fails_the_run():
    with pytest.raises(BenchError, match="invalid"):
        blocks.checked_log("ring", (CASES / "blocks_error_colon.log").read_text())


def test_error_lines_in_any_case():
    for line in ("ERROR ring did not complete 7 laps in band 2", "error: no such vector",
                 "  Error on line 12", "Error: measure  ihi  avg(AVG) : out of interval"):
        with pytest.raises(BenchError):
            blocks.checked_log("ring", f"td_ps_band0 = 66.7\n{line}\n")
    assert blocks.checked_log("ring", "terror_ps = 3\n") == {"terror_ps": 3.0}


# ---- Band 0 margin -------------------------------------------------------------

def test_band0_margin_known_answer():
    assert blocks.band0_margin_pct(66.7) == pytest.approx(9.2517, abs=1e-3)
    assert blocks.band0_margin_pct(73.5) == 0.0


def test_band0_margin_sign():
    assert blocks.band0_margin_pct(80.85) == pytest.approx(-10.0)
    assert blocks.band0_margin_pct(36.75) == pytest.approx(50.0)


def test_band0_margin_bad_delay_fails():
    for td in (0.0, -66.7, math.nan):
        with pytest.raises(BenchError):
            blocks.band0_margin_pct(td)


# ---- Model assertion count ---------------------------------------------------

def test_model_lines_keep_the_count():
    lines = blocks.model_lines((CASES / "model_ripple_good.txt").read_text())
    assert "model_assertion_runs = 0" in lines
    assert blocks.parse_figures("\n".join(lines))["ripple_tie_ps"] == pytest.approx(72.1)


def test_model_without_count_gives_no_lines():
    with pytest.raises(BenchError, match="0 assertion counts"):
        blocks.model_lines((CASES / "model_ripple_no_count.txt").read_text())


def test_model_garbled_count_gives_no_lines():
    with pytest.raises(BenchError):
        blocks.model_lines((CASES / "model_ripple_garbled.txt").read_text())
    twice = (CASES / "model_ripple_good.txt").read_text() + "model_assertion_runs = 0\n"
    with pytest.raises(BenchError, match="2 assertion counts"):
        blocks.model_lines(twice)


def test_failed_model_run_prints_no_count(tmp_path, monkeypatch):
    class Failed:
        returncode = 1
        stdout = "model_assertion_runs = 0\n"
        stderr = "run_model: simulation ripple_n8 failed\n"

    class Folder:
        folder = tmp_path
        wall = {}

    monkeypatch.setattr(blocks.subprocess, "run", lambda *args, **kwargs: Failed())
    assert blocks.model_run(Folder(), {"corner": "tt"}) is None


# ---- Regulator budgets -------------------------------------------------------

REGULATOR_GOOD = {"ring_tie_ps": 35.6, "pass_margin_mv": 80.0, "phase_margin_deg": 60.0,
                  "load_reg_mv": 0.8, "line_reg_v_per_v": 0.03}


def test_regulator_within_budgets():
    assert blocks.regulator_misses(REGULATOR_GOOD) == []


def test_regulator_tie_over_budget():
    figures = dict(REGULATOR_GOOD, ring_tie_ps=96.0)
    misses = blocks.regulator_misses(figures)
    assert len(misses) == 1 and "ring_tie_ps" in misses[0]


def test_regulator_margin_under_least():
    # A lower bound: 49 mV misses and 51 mV passes
    assert len(blocks.regulator_misses(dict(REGULATOR_GOOD, pass_margin_mv=49.0))) == 1
    assert blocks.regulator_misses(dict(REGULATOR_GOOD, pass_margin_mv=51.0)) == []


def test_regulator_line_over_budget_both_ways():
    assert len(blocks.regulator_misses(dict(REGULATOR_GOOD, line_reg_v_per_v=0.06))) == 1
    assert len(blocks.regulator_misses(dict(REGULATOR_GOOD, phase_margin_deg=40.0,
                                            load_reg_mv=2.5))) == 2


def test_regulator_missing_figure_fails():
    figures = dict(REGULATOR_GOOD)
    del figures["phase_margin_deg"]
    with pytest.raises(blocks.BenchError):
        blocks.regulator_misses(figures)


# ---- Model parameters ---------------------------------------------------------

def test_model_params_carry_the_request_setup():
    sys.path.insert(0, str(ROOT / "model"))
    import run_model
    regulator = {"psrr_2mhz_db": -38.6, "zout_dc_ohm": 7.6, "line_reg_v_per_v": 0.029,
                 "op_vring_v": 0.856, "filter_tau_us": 7.9}
    dco = {"error_min": -1.1, "error_max": 0.97, "latency": 4, "direct_slope": -1.6,
           "setup": {"ps": 3648.0, "held_ps": 2792.0, "taken_ps": 4503.0}}
    params = blocks.model_params("tt", [70.0, 90.4, 116.5, 138.5], [0.38] * 4, 0, regulator,
                                 {"iring_ua_band0": 445.7}, dco, {"static_offset_ps": 15.6}, 1.2)
    assert params["dco_req_setup_ps"] == 3648.0
    assert params["dco_req_latency_half_periods"] == 4
    assert set(run_model.REQUIRED_KEYS) | {"dco_req_setup_ps"} <= set(params)
    with pytest.raises(KeyError):
        blocks.model_params("tt", [70.0] * 4, [0.38] * 4, 0, regulator, {"iring_ua_band0": 445.7},
                            dict(dco, setup={}), {"static_offset_ps": 15.6}, 1.2)
