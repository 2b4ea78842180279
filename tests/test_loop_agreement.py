# =============================================================================
# test_loop_agreement.py  known-answer tests of the model agreement figure
# =============================================================================

import json
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import loop  # noqa: E402
import loop_agreement  # noqa: E402
import measure  # noqa: E402
import run_model  # noqa: E402
from loop import BenchError  # noqa: E402
from loop_agreement import AgreementError  # noqa: E402

PS = 1e-12
NS = 1e-9
BASE = np.array([300, 150, 80, 40, 20, 10, 5, 0, 0, 0], dtype=float)


# =============================================================================
# Figure
# =============================================================================

def test_known_answer():
    transistors = loop_agreement.bench_errors((CASES / "loop_ten_bench.txt").read_text())
    model = loop_agreement.model_errors((CASES / "loop_ten_runner.txt").read_text())
    assert transistors[0] == 300 and model[3] == 16
    # largest difference 24 ps at the fourth cycle, against a 300 ps step
    assert loop_agreement.agreement_pct(transistors, model) == pytest.approx(8.0, abs=1e-9)


def test_offset_sequence():
    # a model 45 ps late on every cycle is 15 % of the 300 ps step
    assert loop_agreement.agreement_pct(BASE, BASE + 45) == pytest.approx(15.0, abs=1e-9)
    assert loop_agreement.agreement_pct(BASE, BASE) == 0.0


def test_difference_in_either_direction():
    for sign in (1, -1):
        model = BASE.copy()
        model[4] += sign * 60
        assert loop_agreement.agreement_pct(BASE, model) == pytest.approx(20.0)
    # a negative step is scaled by its size
    assert loop_agreement.agreement_pct(-BASE, -BASE + 30) == pytest.approx(10.0)


def test_worst_cycle_in_either_order():
    early, late = BASE.copy(), BASE.copy()
    early[2] += 36
    early[7] -= 12
    late[2] -= 12
    late[7] += 36
    assert loop_agreement.agreement_pct(BASE, early) == pytest.approx(12.0)
    assert loop_agreement.agreement_pct(BASE, late) == pytest.approx(12.0)


def test_no_step_refused():
    with pytest.raises(AgreementError):
        loop_agreement.agreement_pct(np.zeros(10), np.zeros(10))


# =============================================================================
# Inputs
# =============================================================================

# loop_ten_model.txt carries the key that the model runner never printed
@pytest.mark.parametrize("name", ["loop_ten_runner_short.txt", "loop_ten_runner_garbled.txt",
                                  "loop_ten_model.txt", "loop_ten_bench.txt", "empty.txt"])
def test_bad_model_output(name):
    with pytest.raises(AgreementError):
        loop_agreement.model_errors((CASES / name).read_text())


def test_bad_bench_output():
    with pytest.raises(AgreementError):
        loop_agreement.bench_errors((CASES / "loop_ten_runner.txt").read_text())
    text = (CASES / "loop_ten_bench.txt").read_text().replace(" 95 ", " 9x5 ")
    with pytest.raises(AgreementError):
        loop_agreement.bench_errors(text)
    text = (CASES / "loop_ten_bench.txt").read_text().replace(" -3 0", "")
    with pytest.raises(AgreementError):
        loop_agreement.bench_errors(text)
    with pytest.raises(AgreementError):
        loop_agreement.agreement_pct(BASE, np.append(BASE[:9], np.nan))


def test_command_line(capsys):
    code = loop_agreement.main([str(CASES / "loop_ten_bench.txt"),
                                str(CASES / "loop_ten_runner.txt")])
    assert code == 0
    assert "agreement_pct = 8.0" in capsys.readouterr().out
    assert loop_agreement.main([str(CASES / "loop_ten_bench.txt"),
                                str(CASES / "missing.txt")]) == 1
    assert loop_agreement.main([]) == 2


# =============================================================================
# DCO timing in the ten-cycle run
# =============================================================================

TD = 70 * PS


def test_half_period_errors():
    # rising edges 0.3 step late, falling edges 0.45 early, and one tap
    # error of +0.2 on edge 5
    positions = 32 + np.cumsum([0] + [35, 36] * 20).astype(float)
    positions[0::2] += 0.3
    positions[1::2] -= 0.45
    positions[5] += 0.2
    low, high = loop.half_period_errors(positions)
    assert low == pytest.approx(-0.2, abs=0.01)
    assert high == pytest.approx(0.2, abs=0.01)
    # the same edges in the other polarity order
    low, high = loop.half_period_errors(positions[1:])
    assert low == pytest.approx(-0.2, abs=0.01) and high == pytest.approx(0.2, abs=0.01)
    with pytest.raises(BenchError):
        loop.half_period_errors(positions[:2])


def test_ring_positions():
    lap = 16 * TD
    p0 = 1 * NS + lap * np.arange(30)
    t_out = 80 * PS
    cko = p0[2] + np.array([0, 35, 71, 106, 142]) * TD + t_out
    crossings, positions = loop.ring_positions(cko, p0, t_out)
    assert np.diff(positions) == pytest.approx([35, 36, 35, 36])
    assert positions[0] == pytest.approx(32)
    assert crossings[0] == pytest.approx(p0[2])
    with pytest.raises(BenchError):
        loop.ring_positions(cko + lap * 40, p0, t_out)


# =============================================================================
# Model parameters and the model's run
# =============================================================================

CORNER = {"name": "tt", "vdd": 1.2}
RING = [{"td": td * PS, "vring": 0.8563, "current": current * 1e-6}
        for td, current in ((70.19, 446.8), (90.51, 441.5), (116.57, 435.1), (138.35, 430.9))]
OFFSET = -41.4 * PS
DCO = {"latency": 3, "error_min": -0.31, "error_max": 0.27, "capture_lead": 47.3 * PS}


def test_model_parameters(tmp_path):
    parameters = loop.model_parameters(CORNER, RING, 0, OFFSET, DCO)
    assert parameters["td_band0_ps"] == pytest.approx(70.19)
    assert parameters["td_band3_ps"] == pytest.approx(138.35)
    assert parameters["iring_band0_ua"] == pytest.approx(446.8)
    assert parameters["vring_v"] == pytest.approx(0.8563)
    assert parameters["static_offset_ps"] == pytest.approx(-41.4)
    assert parameters["dco_req_latency_half_periods"] == 3
    assert parameters["dco_half_error_min_lsb"] == -0.31
    assert parameters["zout_ohm"] == 0.0 and parameters["ring_s_pct_per_mv"] == 0.0
    assert parameters["capture_lead_ps"] == pytest.approx(47.3)

    # the model runner takes the file whole
    path = tmp_path / "model_params.json"
    path.write_text(json.dumps(parameters))
    loaded = run_model.load_params(path)
    assert loaded["corner"] == "tt"
    assert loaded["td_band1_ps"] == pytest.approx(90.51)
    assert loaded["capture_lead_ps"] == pytest.approx(47.3)


def test_model_parameters_need_every_fit():
    with pytest.raises(KeyError):
        loop.model_parameters(CORNER, RING[:1] + [{}] + RING[2:], 0, OFFSET, DCO)
    with pytest.raises(KeyError):
        loop.model_parameters(CORNER, RING, 0, OFFSET, {"latency": 2})
    with pytest.raises(KeyError):
        loop.model_parameters(CORNER, RING, 0, OFFSET,
                              {"latency": 2, "error_min": -0.31, "error_max": 0.27})


def typed_parameters():
    parameters = json.loads((CASES / "model_params_tt.json").read_text())
    parameters.pop("_comment")
    return parameters


@pytest.mark.parametrize("lag_ps", [300, -200])
def test_model_starts_at_the_lag(tmp_path, lag_ps):
    # first port error is the start lag plus the static offset (-20 ps)
    errors = loop.model_ten_errors(tmp_path, typed_parameters(), 60.1 * PS, 5325,
                                   lag_ps * PS, 8)
    assert errors.size == 10
    assert errors[0] == pytest.approx(lag_ps - 20, abs=1.0)
    assert (tmp_path / "model_params.json").is_file()
    # a late feedback edge shortens the code at the first correction
    codes = loop.model_codes((tmp_path / "model_ten" / "ten_n8.log").read_text())
    assert (codes[0] - 5325) * lag_ps < 0


def test_model_codes():
    text = "model_start 281000.000 band 0 code 41.602\nmodel_code 301181.000 5314\n" \
           "model_edge 9 321000.000 0.000 1 255.706 0 4\nmodel_code 341181.000 5315\n"
    assert loop.model_codes(text) == [5314, 5315]
    with pytest.raises(BenchError):
        loop.model_codes(text.replace("5315", "53l5"))
    with pytest.raises(BenchError):
        loop.model_codes("model_start 281000.000 band 0 code 41.602\n")


def test_model_run_failure_is_reported(tmp_path):
    parameters = typed_parameters()
    parameters["td_band0_ps"] = -1.0
    with pytest.raises(BenchError):
        loop.model_ten_errors(tmp_path, parameters, 60.1 * PS, 5325, 300 * PS, 8)


@pytest.mark.parametrize("lead_ps", [60.1, -60.1])
def test_model_takes_the_capture_lead(tmp_path, lead_ps):
    # A lead of one whole step takes exactly one LSB off every error the
    # tracker sees, so its first kick is 2/128 smaller, while CKR still lands
    # at the lag.
    plain = typed_parameters()
    leading = dict(plain, capture_lead_ps=lead_ps)
    errors_plain = loop.model_ten_errors(tmp_path / "plain", plain, 60.1 * PS, 5325, 300 * PS, 8)
    errors_lead = loop.model_ten_errors(tmp_path / "lead", leading, 60.1 * PS, 5325, 300 * PS, 8)
    assert errors_lead[0] == pytest.approx(errors_plain[0], abs=1.0)
    codes_plain = loop.model_codes((tmp_path / "plain" / "model_ten" / "ten_n8.log").read_text())
    codes_lead = loop.model_codes((tmp_path / "lead" / "model_ten" / "ten_n8.log").read_text())
    kp = loop.sampled_loop.read_table(loop.sampled_loop.PACKAGE)[8]["kp_table"]
    first = [int(line.split()[-1]) for line in
             (tmp_path / "plain" / "model_ten" / "ten_n8.log").read_text().splitlines()
             if line.startswith("model_edge ")][0]
    step = ((first * kp + 8) >> 4) - (((first - int(np.sign(lead_ps))) * kp + 8) >> 4)
    assert codes_lead[0] - codes_plain[0] == step


# =============================================================================
# Capture lead
# =============================================================================

# codes after the ten comparisons of the tt ten-cycle run, from the preset
# 35 + 93/128, with the N = 8 gains KP 33 and KI 49
TT_CODES = [4565, 4564, 4568, 4570, 4571, 4571, 4567, 4571, 4571, 4571]
TT_ERRORS = [4, 4, 2, 1, 0, 0, 2, 0, 0, 0]


def test_kick():
    assert [loop_agreement.kick(error, 33) for error in (-2, -1, 0, 1, 2, 5)] == \
        [4, 2, 0, -2, -4, -10]


def test_tracker_errors_known_answer():
    assert loop_agreement.tracker_errors(TT_CODES, 4573, 33, 49) == TT_ERRORS
    # twice the gain reads the same codes as half the errors, or not at all
    with pytest.raises(AgreementError):
        loop_agreement.tracker_errors(TT_CODES, 4573, 66, 49)


# Codes worked by hand from the preset 4573 with KP 62 and KI 98: the first
# is 4573 + 12, because (-3 * 62 + 8) >> 4 is -12, the second 4573 - 19 after
# the integrator took +294/512, and -4 kicks by 15 where +4 kicks by -16.
SIGNED_ERRORS = [-3, 5, -1, 0, 2, -2, 1, -4, 3, 0]
SIGNED_CODES = {1:  [4585, 4554, 4576, 4572, 4564, 4580, 4568, 4587, 4561, 4572],
                -1: [4561, 4591, 4569, 4573, 4581, 4565, 4577, 4557, 4584, 4573]}


def test_tracker_errors_either_sign():
    for sign, codes in SIGNED_CODES.items():
        wanted = [sign * error for error in SIGNED_ERRORS]
        assert loop_agreement.tracker_errors(codes, 4573, 62, 98) == wanted


def test_tracker_errors_refuse_a_code_no_step_gives():
    codes = list(TT_CODES)
    codes[3] -= 1
    with pytest.raises(AgreementError):
        loop_agreement.tracker_errors(codes, 4573, 33, 49)
    with pytest.raises(AgreementError):
        loop_agreement.tracker_errors([4573 - 200], 4573, 33, 49)


def test_capture_lead_known_answer():
    errors = np.array(TT_ERRORS, dtype=float)
    assert loop_agreement.capture_lead(errors + 0.7, errors) == pytest.approx(0.7)
    assert loop_agreement.capture_lead(errors - 0.3, errors) == pytest.approx(-0.3)
    gaps = [4.38, 3.91, 2.37, 1.62, 1.26, 1.14, 2.11, 1.19, 1.05, 0.73]
    assert loop_agreement.capture_lead(gaps, TT_ERRORS) == pytest.approx(0.676)


def test_capture_lead_refuses_bad_inputs():
    errors = np.zeros(10)
    with pytest.raises(AgreementError):
        loop_agreement.capture_lead(np.zeros(9), errors)
    with pytest.raises(AgreementError):
        loop_agreement.capture_lead(np.zeros(9), np.zeros(9))
    with pytest.raises(AgreementError):
        loop_agreement.capture_lead(np.append(np.zeros(9), np.nan), errors)


# ---- Ring phase and codes in a run ---------------------------------------------

RAMP = 20 * PS
COMPARE = 45 * NS
T_REF = 40 * NS


def square(times, edges_at, high_first=False):
    """A 0 to 1.2 V wave with linear ramps centred on the given edges."""
    points_t, points_v = [0.0], [1.2 if high_first else 0.0]
    level = high_first
    for moment in edges_at:
        points_t += [moment - RAMP / 2, moment + RAMP / 2]
        points_v += [1.2 if level else 0.0, 0.0 if level else 1.2]
        level = not level
    return np.interp(times, points_t, points_v)


def level_wave(times, changes, values):
    """A code bit that takes each value from its change time on."""
    wave = np.full(times.shape, 1.2 * values[0])
    for moment, value in zip(changes, values[1:]):
        wave[times >= moment] = 1.2 * value
    return wave


def run_waves(lag_steps, codes, preset=4573):
    """Ten cycles with CKR lag_steps ring steps behind CKI and the given
    codes on HI and HF after each falling CKI edge."""
    stop = COMPARE + 10.5 * T_REF
    times = np.arange(0.0, stop, 5 * PS)
    ref = COMPARE + T_REF * np.arange(-1, 11)
    cki = ref + 180 * PS
    ckr = cki + np.asarray(lag_steps, dtype=float) * TD
    p0 = 0.5 * NS + 16 * TD * np.arange(int(stop / (16 * TD)))
    waves = measure.Waveforms({"time": times,
             "v(ref_clk)": square(times, np.sort(np.concatenate([ref, ref + T_REF / 2]))),
             "v(cki)": square(times, np.sort(np.concatenate([cki, cki + T_REF / 2]))),
             "v(xtop.ckr)": square(times, np.sort(np.concatenate([ckr, ckr + 2 * NS]))),
             "v(xtop.p0)": square(times, np.sort(np.concatenate([p0, p0 + 8 * TD])))})
    changes = ref[1:11] + T_REF / 2 + 300 * PS
    for bit in range(8):
        waves[f"v(hi{bit})"] = level_wave(times, changes,
                                          [(code >> 7 >> bit) & 1 for code in [preset] + codes])
    for bit in range(7):
        waves[f"v(hf{bit})"] = level_wave(times, changes,
                                          [(code >> bit) & 1 for code in [preset] + codes])
    return waves


def test_ring_gaps_known_answer():
    plan = {"compare": COMPARE}
    for lag in (2.5, -1.25):
        waves = run_waves(np.full(12, lag), TT_CODES)
        assert loop.ring_gaps(waves, 1.2, plan) == pytest.approx(np.full(10, lag), abs=0.02)


def test_ring_gaps_refuse_a_lost_feedback_edge():
    waves = run_waves(np.full(12, 2.5), TT_CODES)
    times = waves["time"]
    waves["v(xtop.ckr)"][times > COMPARE + 3 * T_REF] = 0.0
    with pytest.raises(BenchError):
        loop.ring_gaps(waves, 1.2, {"compare": COMPARE})
    waves["v(xtop.ckr)"] = np.zeros_like(times)
    with pytest.raises(measure.MeasureError):
        loop.ring_gaps(waves, 1.2, {"compare": COMPARE})


def test_measured_capture_lead(monkeypatch):
    monkeypatch.setattr(loop, "log", lambda text: None)
    lags = np.array([np.nan] + [error + 0.6 for error in TT_ERRORS] + [np.nan])
    waves = run_waves(np.nan_to_num(lags, nan=1.0), TT_CODES)
    start = {"n": 8, "code": 4573, "td": TD}
    plan = {"compare": COMPARE}
    assert loop.sent_codes(waves, 1.2, plan) == TT_CODES
    monkeypatch.setattr(loop.sampled_loop, "read_table",
                        lambda package: {8: {"kp_table": 33, "ki_table": 49},
                                         4: {"kp_table": 62, "ki_table": 98}})
    assert loop.measured_capture_lead(waves, 1.2, plan, start) == pytest.approx(0.6 * TD,
                                                                               abs=0.02 * TD)
    # the same run read with another N's gains does not decode
    with pytest.raises(BenchError):
        loop.measured_capture_lead(waves, 1.2, plan, dict(start, n=4))
