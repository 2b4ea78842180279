# =============================================================================
# test_model.py  known-answer tests of the model's figure code
# =============================================================================

import cmath
import json
import math
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import run_model  # noqa: E402
from run_model import FigureError  # noqa: E402

T_REF = 40000.0
MHZ = 1e6


# ---- Synthetic inputs --------------------------------------------------------

def edge_sequence(errors, locks, start=1000.0):
    """Edges every reference period with the given true errors and LOCK."""
    return [(start + i * T_REF, 0.0, True, error, lock, 0)
            for i, (error, lock) in enumerate(zip(errors, locks))]


def modulated_edges(response, frequency, amplitude=250.0, cycles=200):
    """Edges whose output phase is the input modulation through `response`."""
    edges = []
    for i in range(cycles):
        nominal = 1000.0 + i * T_REF
        angle = 2 * math.pi * frequency * nominal * 1e-12
        phase_in = amplitude * math.sin(angle)
        phase_out = amplitude * abs(response) * math.sin(angle + cmath.phase(response))
        edges.append((nominal + phase_in, phase_in, True, phase_out - phase_in, True, 0))
    return edges


def first_order(frequency, bandwidth):
    return 1 / (1 + 1j * frequency / bandwidth)


def second_order(frequency, natural, damping):
    s = 2j * math.pi * frequency
    wn = 2 * math.pi * natural
    return (2 * damping * wn * s + wn ** 2) / (s ** 2 + 2 * damping * wn * s + wn ** 2)


# ---- Lock time ---------------------------------------------------------------

def test_lock_time_counts_from_start_to_final_locked_edge():
    errors = [3000.0] * 40 + [100.0] * 100
    locks = [False] * 44 + [True] * 96
    edges = edge_sequence(errors, locks)
    assert run_model.lock_time_us(edges, start_ps=1000.0) == pytest.approx(44 * 0.04)


def test_lock_time_follows_lock_raised_one_edge_late():
    errors = [3000.0] * 40 + [100.0] * 100
    early = run_model.lock_time_us(edge_sequence(errors, [False] * 44 + [True] * 96), 1000.0)
    late = run_model.lock_time_us(edge_sequence(errors, [False] * 45 + [True] * 95), 1000.0)
    assert late - early == pytest.approx(0.04)


def test_lock_time_takes_the_last_entry_into_lock():
    errors = [100.0] * 20 + [400.0] * 10 + [-120.0] * 100
    locks = [True] * 130
    assert run_model.lock_time_us(edge_sequence(errors, locks), 1000.0) == pytest.approx(30 * 0.04)


def test_lock_time_sees_a_negative_error_outside_the_window():
    errors = [-151.0] * 30 + [149.0] * 100
    assert run_model.lock_time_us(edge_sequence(errors, [True] * 130), 1000.0) == pytest.approx(1.2)


def test_lock_time_fails_when_lock_is_not_held():
    errors = [100.0] * 100 + [500.0]
    with pytest.raises(FigureError):
        run_model.lock_time_us(edge_sequence(errors, [True] * 101), 1000.0)
    with pytest.raises(FigureError):
        run_model.lock_time_us(edge_sequence([100.0] * 30, [True] * 30), 1000.0)
    with pytest.raises(FigureError):
        run_model.lock_time_us([], 1000.0)


def test_worst_in_both_orders():
    assert run_model.worst([3.5, 9.25, 7.0]) == 9.25
    assert run_model.worst([9.25, 7.0, 3.5]) == 9.25
    with pytest.raises(FigureError):
        run_model.worst([])
    with pytest.raises(FigureError):
        run_model.worst([3.0, math.inf])


# ---- Transfer, bandwidth and peaking -------------------------------------------

def test_transfer_of_a_known_response():
    response = 0.5 * cmath.exp(-1j * math.pi / 3)
    measured = run_model.phase_transfer(modulated_edges(response, 1.25 * MHZ), 1.25 * MHZ)
    assert abs(measured) == pytest.approx(0.5, abs=1e-3)
    assert cmath.phase(measured) == pytest.approx(-math.pi / 3, abs=1e-3)


def test_transfer_sign_of_the_error():
    # an output that follows the input exactly has zero error and unit gain
    measured = run_model.phase_transfer(modulated_edges(1.0, 2.5 * MHZ), 2.5 * MHZ)
    assert abs(measured) == pytest.approx(1.0, abs=1e-6)
    # a loop that holds the output still leaves the whole input as error
    measured = run_model.phase_transfer(modulated_edges(1e-9, 2.5 * MHZ), 2.5 * MHZ)
    assert abs(measured) < 1e-3


def test_transfer_fails_on_a_missing_output_edge():
    edges = modulated_edges(1.0, 1.0 * MHZ)
    edges[7] = (edges[7][0], edges[7][1], False, 0.0, True, 0)
    with pytest.raises(FigureError):
        run_model.phase_transfer(edges, 1.0 * MHZ)


def test_bandwidth_of_a_first_order_loop():
    frequencies = [25 * MHZ / k for k in (100, 40, 25, 20, 17, 15, 13, 12, 11, 10, 9, 8, 7, 6)]
    gains = [abs(first_order(f, 1.8 * MHZ)) for f in frequencies]
    bandwidth, peaking = run_model.bandwidth_peaking(frequencies, gains)
    assert bandwidth == pytest.approx(1.8 * MHZ, rel=0.02)
    assert peaking == pytest.approx(0.0, abs=1e-9)


def test_bandwidth_and_peaking_of_a_second_order_loop_in_both_orders():
    natural = 0.9 * MHZ
    damping = 1 / math.sqrt(2)
    frequencies = [0.1 * MHZ * 1.01 ** i for i in range(300)]
    gains = [abs(second_order(f, natural, damping)) for f in frequencies]
    # closed forms for this damping: -3 dB at 2.058 fn, peak |H|^2 the golden ratio
    expected_bandwidth = natural * math.sqrt(2 + math.sqrt(5))
    expected_peaking = 10 * math.log10((1 + math.sqrt(5)) / 2)
    for order in (1, -1):
        bandwidth, peaking = run_model.bandwidth_peaking(frequencies[::order], gains[::order])
        assert bandwidth == pytest.approx(expected_bandwidth, rel=0.005)
        assert peaking == pytest.approx(expected_peaking, abs=0.01)


def test_bandwidth_from_measured_edges():
    frequencies = [25 * MHZ / k for k in (100, 40, 25, 20, 17, 15, 13, 12, 11, 10, 9, 8, 7, 6)]
    gains = []
    for frequency in frequencies:
        edges = modulated_edges(first_order(frequency, 1.6 * MHZ), frequency, cycles=300)
        gains.append(abs(run_model.phase_transfer(edges, frequency)))
    bandwidth, _ = run_model.bandwidth_peaking(frequencies, gains)
    assert bandwidth == pytest.approx(1.6 * MHZ, rel=0.03)


def test_bandwidth_fails_without_a_crossing():
    with pytest.raises(FigureError):
        run_model.bandwidth_peaking([1e6, 2e6, 3e6], [1.0, 0.9, 0.8])
    with pytest.raises(FigureError):
        run_model.bandwidth_peaking([1e6, 2e6], [0.5, 0.4])
    with pytest.raises(FigureError):
        run_model.bandwidth_peaking([1e6], [1.0])


# ---- TIE -----------------------------------------------------------------------

def ripple_edges(pp, dither=0.0, count=2000, period=5000.0, offset=0.37):
    """Edges at 200 MHz with a 2 MHz TIE of known peak to peak and a drift."""
    times = []
    for i in range(count):
        nominal = i * period * (1 + 1e-4)
        wobble = 0.5 * pp * math.sin(2 * math.pi * 2e6 * nominal * 1e-12 + offset)
        times.append(nominal + wobble + (dither if i % 3 == 0 else -dither))
    return times


def test_tie_peak_to_peak_of_a_known_wobble():
    assert run_model.tie_pp(ripple_edges(100.0), 2e6) == pytest.approx(100.0, rel=0.01)
    assert run_model.tie_pp(ripple_edges(0.0, dither=20.0)) == pytest.approx(40.0, rel=0.01)


def test_synchronous_tie_keeps_the_ripple_and_drops_dither():
    times = ripple_edges(100.0, dither=30.0)
    assert run_model.tie_pp(times) > 150.0
    assert run_model.synchronous_tie_pp(times, 2e6) == pytest.approx(100.0, rel=0.03)


def test_tie_fails_on_short_input():
    with pytest.raises(FigureError):
        run_model.tie_pp([1.0, 2.0])
    with pytest.raises(FigureError):
        run_model.synchronous_tie_pp(ripple_edges(100.0, count=200), 2e6)


# ---- Logs and parameters ---------------------------------------------------------

def test_parse_edges_reads_and_refuses():
    text = "model_edge 3 121000.000 0.000 1 -42.500 1 -1\nmodel_edges_over_150 = 0\n"
    assert run_model.parse_edges(text) == [(121000.0, 0.0, True, -42.5, True, -1)]
    with pytest.raises(FigureError):
        run_model.parse_edges("model_edge 3 121000.000 0.000 1 -42.500\n")
    with pytest.raises(FigureError):
        run_model.parse_edges("model_edge 3 121000.000 0.000 1 x 1 -1\n")


def test_windows_must_close():
    text = "model_window pm 10 2.5e6\nmodel_edge 1 1 0 1 0 1 0\nmodel_window end\n"
    assert run_model.windows(text)[0][:3] == ("pm", 10, 2.5e6)
    with pytest.raises(FigureError):
        run_model.windows("model_window pm 10 2.5e6\n")
    with pytest.raises(FigureError):
        run_model.windows("model_window end\n")


SUMMARY = ("model_fail_lock_mean = 0\nmodel_fail_period = 0\nmodel_fail_code = 0\n"
           "model_fail_integ = 0\nmodel_lock_checks = 12\nmodel_period_checks = 0\n"
           "model_code_checks = 40\nmodel_integ_checks = 3\n")


def test_summary_needs_every_count():
    assert run_model.summary_counts(SUMMARY)["model_code_checks"] == 40
    with pytest.raises(FigureError):
        run_model.summary_counts(SUMMARY.replace("model_fail_integ = 0\n", ""))


def test_idle_assertion_fails():
    run_model.require_checks("case", SUMMARY, ["lock", "code", "integ"])
    with pytest.raises(FigureError):
        run_model.require_checks("case", SUMMARY, ["lock", "period"])


def test_params_load_and_pass_as_plusargs():
    params = run_model.load_params(CASES / "model_params_tt.json")
    assert params["td_band1_ps"] == 77.5
    arguments = run_model.plusargs(params)
    assert "+td_band1_ps=77.5" in arguments
    assert "+capture_lead_ps=0" in arguments
    assert len(arguments) == len(run_model.REQUIRED_KEYS) + len(run_model.OPTIONAL_KEYS)
    assert "+dco_req_setup_ps=0" in arguments
    assert run_model.unmeasured_note(params) == [
        "# not in model_params_tt.json, so set to capture_lead_ps 0, dco_req_setup_ps 0"]


def test_request_setup_from_the_file(tmp_path):
    data = json.loads((CASES / "model_params_tt.json").read_text())
    path = tmp_path / "setup.json"
    path.write_text(json.dumps(dict(data, dco_req_setup_ps=3130.0)))
    params = run_model.load_params(path)
    assert "+dco_req_setup_ps=3130" in run_model.plusargs(params)
    assert run_model.unmeasured_note(params) == [
        "# not in setup.json, so set to capture_lead_ps 0"]
    path.write_text(json.dumps(dict(data, dco_req_setup_ps="3130 ps")))
    with pytest.raises(FigureError):
        run_model.load_params(path)


def test_model_refuses_a_negative_request_setup(tmp_path):
    data = json.loads((CASES / "model_params_tt.json").read_text())
    path = tmp_path / "negative.json"
    path.write_text(json.dumps(dict(data, dco_req_setup_ps=-3130.0)))
    model = run_model.Model(run_model.load_params(path), tmp_path)
    model.compile()
    with pytest.raises(FigureError):
        model.run("fallback", ["+case=fallback", "+n=8", "+sign=1", "+phase=0.5"])


def test_capture_lead_from_the_file(tmp_path):
    data = json.loads((CASES / "model_params_tt.json").read_text())
    path = tmp_path / "lead.json"
    path.write_text(json.dumps(dict(data, capture_lead_ps=-47.3)))
    params = run_model.load_params(path)
    assert params["capture_lead_ps"] == -47.3
    assert "+capture_lead_ps=-47.3" in run_model.plusargs(params)
    assert run_model.unmeasured_note(params) == [
        "# not in lead.json, so set to dco_req_setup_ps 0"]
    for value in ("47 ps", None, float("nan"), True):
        path.write_text(json.dumps(dict(data, capture_lead_ps=value)))
        with pytest.raises(FigureError):
            run_model.load_params(path)


@pytest.mark.parametrize("name", ["model_params_missing.json", "model_params_garbled.json",
                                  "model_params_text.json", "no_such_file.json"])
def test_params_refused(name):
    with pytest.raises(FigureError):
        run_model.load_params(CASES / name)


def test_runner_exits_non_zero_on_missing_key(capsys):
    assert run_model.main([str(CASES / "model_params_missing.json")]) == 1
    assert "dco_direct_vdd_ps_per_mv" in capsys.readouterr().err


# ---- One model run ------------------------------------------------------------------

def test_one_fallback_case_locks(tmp_path):
    params = run_model.load_params(CASES / "model_params_tt.json")
    model = run_model.Model(params, tmp_path)
    model.compile()
    text = model.run("fallback", ["+case=fallback", "+n=8", "+sign=1", "+phase=0.5"])
    assert model.failures == []
    value = run_model.lock_time_us(run_model.parse_edges(text), run_model.start_time(text))
    assert 1.0 < value < 12.0


def test_ten_cycle_start_shows_the_lag(tmp_path, capsys):
    # the first port error is the start lag plus the static offset (-20 ps)
    arguments = [str(CASES / "model_params_tt.json"), "--folder", str(tmp_path),
                 "--ten", "60.1", "5325", "300", "8"]
    assert run_model.main(arguments) == 0
    errors = [float(line.split("=")[1]) for line in capsys.readouterr().out.splitlines()
              if line.startswith("model_ten_error_ps")]
    assert len(errors) == 10
    assert errors[0] == pytest.approx(280.0, abs=2.0)
    assert abs(errors[-1]) < errors[0] / 2


def test_lock_bound_is_the_run_length_when_lock_is_not_held():
    errors = [400.0] * 60
    edges = edge_sequence(errors, [True] * 60)
    value, locked = run_model.lock_time_or_bound_us(edges, start_ps=1000.0)
    assert not locked
    assert value == pytest.approx((edges[-1][0] - 1000.0) * 1e-6)


def test_lock_bound_gives_the_lock_time_when_lock_is_held():
    errors = [400.0] * 44 + [20.0] * 96
    value, locked = run_model.lock_time_or_bound_us(edge_sequence(errors, [True] * 140), 1000.0)
    assert locked
    assert value == pytest.approx(44 * 0.04)


# ---- Integrator assertion --------------------------------------------------------

def integ_counts(tmp_path, image, loop_word):
    params = run_model.load_params(CASES / "model_params_tt.json")
    result = subprocess.run(["vvp", "-n", str(image)] + run_model.plusargs(params)
                            + [f"+loop={loop_word}"], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0 and "model_done" in result.stdout, result.stdout + result.stderr
    return run_model.summary_counts(result.stdout)


def test_integrator_assertion_holds_only_with_ki(tmp_path):
    image = tmp_path / "integ.vvp"
    sources = [ROOT / "rtl/orgat_pkg.sv", ROOT / "rtl/orgat_ctrl.sv", ROOT / "model/orgat_model.sv",
               CASES / "model_integ_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(s) for s in sources], check=True)
    # OVERRIDE with KP = KI = 0, then KP = 0 and KI = 98, after lock on the table gains
    held = integ_counts(tmp_path, image, "8000")
    moving = integ_counts(tmp_path, image, "8062")
    assert held["model_fail_integ"] == 0
    assert moving["model_fail_integ"] == 0
    assert 0 < held["model_integ_checks"] < moving["model_integ_checks"]


# ---- DCO request set-up -------------------------------------------------------

def dco_halves(image, tmp_path, setup):
    params = dict(run_model.load_params(CASES / "model_params_tt.json"), dco_req_setup_ps=setup)
    result = subprocess.run(["vvp", "-n", str(image)] + run_model.plusargs(params),
                            capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0 and "model_done" in result.stdout, result.stdout + result.stderr
    old = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("dco_code")]
    halves = [line.split()[1:] for line in result.stdout.splitlines()
              if line.startswith("dco_half")]
    assert len(old) == 1 and len(halves) == 5
    hi_old, hf_old = map(int, old[0])
    return [(int(hi) - hi_old, (int(hf) - hf_old) % 128) for _, hi, hf in halves]


def test_request_setup_sets_the_first_half_period_on_the_new_code(tmp_path):
    # H is 2.5 ns at N = 8 and each arming falls 0.84 to 1.74 ns ahead of its
    # edge, so with REQ 10 ps after an edge a set-up of 2.5 ns puts HI on the
    # second half period after it and 5 ns on the third. HF is unlatched and
    # comes with the first. Without the set-up the typed count of 2 half
    # periods puts both on the first.
    image = tmp_path / "dco_req.vvp"
    sources = [ROOT / "rtl/orgat_pkg.sv", ROOT / "rtl/orgat_ctrl.sv", ROOT / "model/orgat_model.sv",
               CASES / "model_dco_req_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(s) for s in sources],
                   check=True, capture_output=True)
    new = (3, 40)
    assert dco_halves(image, tmp_path, 0.0) == [new] * 5
    assert dco_halves(image, tmp_path, 2500.0) == [(0, 40)] + [new] * 4
    assert dco_halves(image, tmp_path, 5000.0) == [(0, 40)] * 2 + [new] * 3
