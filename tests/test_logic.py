# ============================================================================
# test_logic.py          Logic bench figures and model parameters
# ============================================================================

import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import logic      # noqa: E402
import run_model  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def read(name):
    return (CASES / name).read_text()


# ---- Known outputs ---------------------------------------------------------

def test_logic_known_output():
    figures = logic.parse_logic(read("logic_bench_good.log"))
    assert figures == {"failures": 2, "cases": 3}


def test_reset_known_output():
    assert logic.parse_reset(read("logic_reset_good.log")) == {"unknown_outputs": 3}


def test_reset_zero_is_read_as_zero():
    assert logic.parse_reset("unknown_outputs = 0\n") == {"unknown_outputs": 0}


# ---- Missing and garbled lines ---------------------------------------------

def test_logic_missing_line():
    with pytest.raises(logic.BenchError, match="cases"):
        logic.parse_logic(read("logic_bench_missing.log"))


def test_logic_garbled_line():
    with pytest.raises(logic.BenchError, match="garbled"):
        logic.parse_logic(read("logic_bench_garbled.log"))


def test_reset_garbled_line():
    with pytest.raises(logic.BenchError, match="garbled"):
        logic.parse_reset(read("logic_reset_garbled.log"))


def test_reset_missing_line():
    with pytest.raises(logic.BenchError, match="unknown_outputs"):
        logic.parse_reset("outputs checked at 69 points\n")


def test_figure_printed_twice():
    with pytest.raises(logic.BenchError, match="twice"):
        logic.parse_reset("unknown_outputs = 0\nunknown_outputs = 0\n")


def test_negative_count_is_garbled():
    with pytest.raises(logic.BenchError, match="garbled"):
        logic.parse_reset("unknown_outputs = -1\n")


# ---- Runs that stopped early -----------------------------------------------

def test_bench_that_died_is_not_zero_failures():
    with pytest.raises(logic.BenchError, match="no figure line"):
        logic.parse_logic(read("logic_bench_died.log"))


def test_case_lines_must_match_the_count():
    with pytest.raises(logic.BenchError, match="case lines"):
        logic.parse_logic(read("logic_bench_short.log"))


def test_failed_case_with_zero_failures():
    text = "case a pass x\ncase b FAIL y\nfailures = 0\ncases = 2\n"
    with pytest.raises(logic.BenchError, match="failed case"):
        logic.parse_logic(text)


def test_no_case_run():
    with pytest.raises(logic.BenchError, match="no case"):
        logic.parse_logic("failures = 0\ncases = 0\n")


def test_run_that_died(tmp_path):
    command = [sys.executable, "-c",
               "import sys; print('failures = 0'); print('cases = 1'); sys.exit(3)"]
    with pytest.raises(logic.BenchError, match="exited with 3"):
        logic.run_step(command, tmp_path / "died.log")


def test_run_that_finished(tmp_path):
    command = [sys.executable, "-c", "print('unknown_outputs = 0')"]
    text = logic.run_step(command, tmp_path / "done.log")
    assert logic.parse_reset(text) == {"unknown_outputs": 0}


def test_missing_source(tmp_path, monkeypatch):
    monkeypatch.setitem(logic.BENCHES, "reset_tb",
                        {"sources": ["tb/nonexistent_tb.sv"], "plusargs": []})
    with pytest.raises(logic.BenchError, match="missing source"):
        logic.run_bench("reset_tb", tmp_path)


def test_case_results_reads_each_case_line():
    text = ("case fallback_slow_n8             pass  LOCK after 7.44 us\n"
            "case fallback_fast_n4             FAIL  worst locked error 160.0 ps\n"
            "  fallback_fast_n4: edge 12 error 160.0 ps\n"
            "failures = 1\n")
    results = logic.case_results(text)
    assert results == {"fallback_slow_n8": "pass", "fallback_fast_n4": "FAIL"}


def test_case_results_misses_a_case_that_printed_nothing():
    assert "fallback_slow_n8" not in logic.case_results("logic_tb died before its cases\n")


# ---- Model parameters -------------------------------------------------------

def test_model_params_are_the_models_keys():
    # the bench's DCO takes codes by the set-up time, not by the older count
    assert sorted(logic.MODEL_PARAMS) == sorted(run_model.REQUIRED_KEYS + ["dco_req_setup_ps"])
    assert logic.MODEL_PARAMS["dco_req_setup_ps"] > 0
    plusargs = logic.BENCHES["logic_tb"]["plusargs"]
    for key in run_model.REQUIRED_KEYS:
        assert sum(arg.startswith(f"+{key}=") for arg in plusargs) == 1


def test_model_latency_is_the_controllers():
    text = (ROOT / "rtl" / "orgat_pkg.sv").read_text()
    found = re.search(r"localparam int DCO_LATENCY\s*=\s*(\d+);", text)
    assert found is not None
    assert logic.MODEL_PARAMS["dco_req_latency_half_periods"] == int(found.group(1))
