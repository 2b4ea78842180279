# =============================================================================
# test_measure.py  known-answer tests of the bench measurements
# =============================================================================

import math
import pathlib
import shutil
import subprocess
import sys
import tempfile

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
NS = 1e-9

# The waveform inputs are made by ngspice from rc_pulse.sp when the tests
# start, so no simulation output is kept in the repository.
GENERATED = ("rc_pulse.raw", "rc_pulse.txt", "rc_pulse_pairs.txt", "rc_pulse_pairs_named.txt",
             "truncated.raw")


def _simulate_cases():
    folder = pathlib.Path(tempfile.mkdtemp(prefix="orgat_measure_"))
    shutil.copy(CASES / "rc_pulse.sp", folder)
    result = subprocess.run(["ngspice", "-b", "rc_pulse.sp"], cwd=folder,
                            capture_output=True, text=True)
    if result.returncode != 0 or not (folder / "rc_pulse.raw").is_file():
        raise RuntimeError("ngspice could not make the test waveforms:\n" + result.stdout[-2000:])
    (folder / "truncated.raw").write_bytes((folder / "rc_pulse.raw").read_bytes()[:900])
    return folder


SIM = _simulate_cases()


def case(name):
    """A test input: simulated this session, or written by hand in tests/cases."""
    return SIM / name if name in GENERATED else CASES / name


def trapezoid_clock(period, high, edge, delay, cycles, vdd=1.2, step=1e-12):
    """Clock sampled every step, rising at delay + k * period."""
    t = np.arange(0.0, delay + cycles * period, step)
    phase = np.mod(t - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high) / edge, 0, 1)
    v = vdd * (rise - fall)
    v[t < delay] = 0.0
    return t, v


# =============================================================================
# Readers
# =============================================================================

def test_raw_reads_last_plot_by_default():
    waves = measure.read_raw(case("rc_pulse.raw"))
    assert waves.plotname == "Transient Analysis"
    assert set(waves) == {"time", "v(in)", "v(out)"}
    assert waves["time"].size == 232
    assert waves["time"][0] == 0.0
    assert waves["time"][-1] == pytest.approx(10 * NS)
    assert np.interp(2 * NS, waves["time"], waves["V(IN)"]) == pytest.approx(1.2)


def test_raw_picks_plot_by_name_and_index():
    op = measure.read_raw(case("rc_pulse.raw"), plot="operating")
    assert op["i(vin)"].size == 1
    assert op["v(in)"][0] == pytest.approx(0.0)
    tran = measure.read_raw(case("rc_pulse.raw"), plot=1)
    assert tran.plotname == "Transient Analysis"
    with pytest.raises(MeasureError, match="no plot"):
        measure.read_raw(case("rc_pulse.raw"), plot="ac")
    with pytest.raises(MeasureError, match="no plot 2"):
        measure.read_raw(case("rc_pulse.raw"), plot=2)


def test_wrdata_single_scale_matches_raw():
    raw = measure.read_raw(case("rc_pulse.raw"))
    text = measure.read_wrdata(case("rc_pulse.txt"))
    assert set(text) == {"time", "v(in)", "v(out)"}
    for name in raw:
        np.testing.assert_allclose(text[name], raw[name], rtol=1e-7, atol=1e-18)


def test_wrdata_pairs_with_names():
    text = measure.read_wrdata(case("rc_pulse_pairs.txt"), names=["v(in)", "v(out)"])
    single = measure.read_wrdata(case("rc_pulse.txt"))
    for name in single:
        np.testing.assert_array_equal(text[name], single[name])
    with pytest.raises(MeasureError, match="names must be given"):
        measure.read_wrdata(case("rc_pulse_pairs.txt"))
    with pytest.raises(MeasureError, match="do not fit"):
        measure.read_wrdata(case("rc_pulse_pairs.txt"), names=["v(in)", "v(out)", "v(x)"])
    with pytest.raises(MeasureError, match="not \\['v\\(in\\)'\\]"):
        measure.read_wrdata(case("rc_pulse.txt"), names=["v(in)"])
    assert "v(out)" in measure.read_wrdata(case("rc_pulse.txt"), names=["V(IN)", "v(out)"])


def test_wrdata_pairs_with_header():
    text = measure.read_wrdata(case("rc_pulse_pairs_named.txt"))
    single = measure.read_wrdata(case("rc_pulse.txt"))
    assert set(text) == {"time", "v(in)", "v(out)"}
    for name in single:
        np.testing.assert_array_equal(text[name], single[name])


def test_missing_vector_names_the_file_contents():
    waves = measure.read_wrdata(case("rc_pulse.txt"))
    with pytest.raises(MeasureError, match="v\\(ckr\\)"):
        waves["v(ckr)"]


@pytest.mark.parametrize("name, message", [
    ("missing.raw", "cannot read"),
    ("empty.txt", "empty"),
    ("truncated.raw", "truncated|ends inside"),
    ("ascii_raw.txt", "ASCII"),
    ("garbled_header_raw.txt", "count"),
])
def test_raw_refuses_bad_files(name, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_raw(case(name))


def test_raw_refuses_binary_noise(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(MeasureError):
        measure.read_raw(path)


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "cannot read"),
    ("empty.txt", "empty"),
    ("header_only.txt", "no data"),
    ("garbled.txt", "line 4 is not numeric"),
    ("ragged.txt", "line 3 has 2 columns"),
    ("rc_pulse.raw", "cannot read|not numeric"),
])
def test_wrdata_refuses_bad_files(name, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_wrdata(case(name))


# =============================================================================
# Crossings and clock edges
# =============================================================================

def test_crossings_of_simulated_pulse():
    waves = measure.read_raw(case("rc_pulse.raw"))
    t, v = waves["time"], waves["v(in)"]
    rise = measure.crossings(t, v, 0.6, "rise")
    fall = measure.crossings(t, v, 0.6, "fall")
    np.testing.assert_allclose(rise, [1.05 * NS, 6.05 * NS], atol=0.01 * PS)
    np.testing.assert_allclose(fall, [3.15 * NS, 8.15 * NS], atol=0.01 * PS)
    both = measure.crossings(t, v, 0.6, "both")
    np.testing.assert_allclose(both, np.sort(np.concatenate([rise, fall])), atol=0.01 * PS)


def test_crossings_interpolate_linearly():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 0.5])
    np.testing.assert_allclose(measure.crossings(t, v, 0.25, "rise"), [0.25, 2.5])
    np.testing.assert_allclose(measure.crossings(t, v, 0.25, "fall"), [1.75])
    assert measure.crossings(t, v, 2.0, "rise").size == 0


def test_crossings_sample_on_level_counts_once():
    t = np.arange(5.0)
    v = np.array([0.0, 0.5, 0.5, 1.0, 1.0])
    np.testing.assert_allclose(measure.crossings(t, v, 0.5, "rise"), [1.0])


def test_rc_delay_matches_closed_form():
    waves = measure.read_raw(case("rc_pulse.raw"))
    t = waves["time"]
    edge_in = measure.clock_edges(t, waves["v(in)"], 1.2)
    edge_out = measure.clock_edges(t, waves["v(out)"], 1.2)
    # RC of 1 ns driven by a 100 ps ramp
    tau, ramp = 1 * NS, 100 * PS
    expected = 1 * NS + tau * math.log(2 * tau * math.expm1(ramp / tau) / ramp)
    assert edge_out[0] == pytest.approx(expected, abs=5 * PS)
    assert edge_out[0] - edge_in[0] == pytest.approx(expected - 1.05 * NS, abs=5 * PS)


def test_clock_edges_rise_and_fall():
    t, v = trapezoid_clock(5 * NS, 2.5 * NS, 100 * PS, 1 * NS, 4)
    rise = measure.clock_edges(t, v, 1.2, "rise")
    fall = measure.clock_edges(t, v, 1.2, "fall")
    np.testing.assert_allclose(rise, 1.05 * NS + 5 * NS * np.arange(4), atol=0.01 * PS)
    np.testing.assert_allclose(fall, 3.55 * NS + 5 * NS * np.arange(4), atol=0.01 * PS)
    assert measure.clock_edges(t, v, 1.2, "both").size == 8


def test_clock_edges_ignore_glitch_and_midlevel_start():
    t, v = trapezoid_clock(5 * NS, 2.5 * NS, 100 * PS, 1 * NS, 3)
    v[t < 1 * NS] = 0.6
    glitch = (t > 2 * NS) & (t < 2.05 * NS)
    v[glitch] = 0.55
    dip = (t > 12.2 * NS) & (t < 12.3 * NS)
    v[dip] = 0.65
    rise = measure.clock_edges(t, v, 1.2, "rise")
    np.testing.assert_allclose(rise, 1.05 * NS + 5 * NS * np.arange(3), atol=0.01 * PS)


def test_clock_edges_take_last_middle_crossing():
    t = np.arange(0, 1001) * PS
    v = np.interp(t, np.array([0, 100, 200, 300, 400, 1000]) * PS, [0.0, 0.7, 0.5, 0.5, 1.2, 1.2])
    rise = measure.clock_edges(t, v, 1.2, "rise")
    np.testing.assert_allclose(rise, [300 * PS + 100 * PS * 0.1 / 0.7], atol=1e-3 * PS)


def test_clock_edges_at_other_threshold():
    t, v = trapezoid_clock(5 * NS, 2.5 * NS, 100 * PS, 1 * NS, 2)
    rise = measure.clock_edges(t, v, 1.2, "rise", fraction=0.4, hysteresis=0.2)
    np.testing.assert_allclose(rise, [1.04 * NS, 6.04 * NS], atol=0.01 * PS)


def test_edges_refuse_bad_input():
    t = np.linspace(0, 1 * NS, 11)
    with pytest.raises(MeasureError, match="never swings"):
        measure.clock_edges(t, np.full(11, 0.6), 1.2)
    with pytest.raises(MeasureError, match="at least 2"):
        measure.crossings(t[:1], t[:1], 0.6)
    with pytest.raises(MeasureError, match="NaN"):
        measure.crossings(t, np.where(t > 0.5 * NS, np.nan, 0.0), 0.6)
    with pytest.raises(MeasureError, match="points"):
        measure.crossings(t, t[:-1], 0.6)
    with pytest.raises(MeasureError, match="increasing"):
        measure.crossings(t[::-1], t, 0.6)
    with pytest.raises(MeasureError, match="edge must be"):
        measure.crossings(t, t, 0.6, "up")
    with pytest.raises(MeasureError, match="number"):
        measure.crossings(t, t, "half")
    with pytest.raises(MeasureError, match="no rise edge|never swings"):
        measure.clock_edges(t, np.linspace(1.2, 0, 11), 1.2, "rise")
    with pytest.raises(MeasureError, match="positive"):
        measure.clock_edges(t, t, -1.2)


# =============================================================================
# Phase errors
# =============================================================================

def test_phase_error_sign_follows_output():
    ref = 40 * NS * np.arange(1, 6)
    out = 5 * NS * np.arange(0, 50)
    late = measure.phase_errors(ref, out + 120 * PS)
    early = measure.phase_errors(ref, out - 120 * PS)
    np.testing.assert_allclose(late, 120 * PS, atol=1e-3 * PS)
    np.testing.assert_allclose(early, -120 * PS, atol=1e-3 * PS)


def test_phase_error_picks_nearest_edge():
    ref = np.array([40.0, 80.0, 120.0]) * NS
    out = np.array([37.0, 41.5, 78.9, 83.0, 119.0, 121.2]) * NS
    np.testing.assert_allclose(measure.phase_errors(ref, out, max_error=3 * NS),
                               np.array([1.5, -1.1, -1.0]) * NS, atol=1e-3 * PS)


def test_phase_error_needs_an_edge_for_every_reference_edge():
    ref = 40 * NS * np.arange(1, 4)
    out = 5 * NS * np.arange(0, 30)
    gap = out[(out < 78 * NS) | (out > 82 * NS)]
    with pytest.raises(MeasureError, match="8e-08"):
        measure.phase_errors(ref, gap)
    with pytest.raises(MeasureError, match="max_error must be given"):
        measure.phase_errors(ref, [40 * NS])
    with pytest.raises(MeasureError, match="increasing"):
        measure.phase_errors(ref, out[::-1])
    with pytest.raises(MeasureError, match="at least 1"):
        measure.phase_errors([], out)


def test_feedback_edges_select_divided_output_edges():
    period = 5 * NS
    out = 0.3 * NS + period * np.arange(0, 40)
    latency = 265 * PS
    divided = out[3::8] + latency
    chosen = measure.feedback_edges(out, divided, max_latency=period / 2)
    np.testing.assert_allclose(chosen, out[3::8])
    ref = 40 * NS * np.arange(0, 5) + 15 * NS + 100 * PS
    errors = measure.phase_errors(ref, chosen)
    np.testing.assert_allclose(errors, 200 * PS, atol=1e-3 * PS)
    with pytest.raises(MeasureError, match="no output edge within"):
        measure.feedback_edges(out, divided + period, max_latency=100 * PS)
    with pytest.raises(MeasureError, match="no output edge before"):
        measure.feedback_edges(out, [0.1 * NS], max_latency=period)


def test_mean_phase_error_window():
    errors = np.array([900, -40, 10, 30, 20, -500]) * PS
    assert measure.mean_phase_error(errors, 1, 5) == pytest.approx(5 * PS)
    assert measure.mean_phase_error(errors, 2, 5) == pytest.approx(20 * PS)
    for start, stop in ((3, 3), (-1, 4), (2, 7), (1.0, 4)):
        with pytest.raises(MeasureError):
            measure.mean_phase_error(errors, start, stop)
    with pytest.raises(MeasureError):
        measure.mean_phase_error([], 0, 1)


# =============================================================================
# Lock
# =============================================================================

def test_settled_cycle():
    errors = np.array([2000, -700, 300, -160, 140, -90, 60, 20]) * PS
    assert measure.settled_cycle(errors, 150 * PS) == 4
    assert measure.settled_cycle(errors, 100 * PS) == 5
    assert measure.settled_cycle(errors, 5000 * PS) == 0
    assert measure.settled_cycle(np.append(errors, 200 * PS), 150 * PS) is None
    with pytest.raises(MeasureError):
        measure.settled_cycle([], 150 * PS)
    with pytest.raises(MeasureError):
        measure.settled_cycle(errors, 0)


def test_lock_cycle_needs_sum_and_window():
    # each within W = 2 from cycle 2, but the sum of four stays above 4
    errors = np.array([6, 3, 2, 1.5, 1.5, 1.5, -1, 0.5, 0, 0])
    assert measure.lock_cycle(errors, 4, 2) == 3
    # sum within bound from cycle 0, yet one error outside W
    spread = np.array([3, -3, 1, 0, 0, 0, 0])
    assert measure.lock_cycle(spread, 4, 2) == 2
    assert measure.lock_cycle(-errors, 4, 2) == 3
    assert measure.lock_cycle(np.full(8, 1.5), 4, 2) is None


def test_lock_cycle_refuses_short_input():
    with pytest.raises(MeasureError, match="at least 4"):
        measure.lock_cycle([0, 0, 0], 4, 2)
    with pytest.raises(MeasureError, match="positive"):
        measure.lock_cycle([0, 0, 0, 0], 4, -2)


# =============================================================================
# Jitter, power, worst case
# =============================================================================

def test_period_jitter_peak_to_peak():
    periods = np.array([5.0, 5.1, 4.95, 5.0, 5.02]) * NS
    edges = np.concatenate([[1 * NS], 1 * NS + np.cumsum(periods)])
    assert measure.period_jitter_pp(edges) == pytest.approx(150 * PS, abs=1e-3 * PS)
    inside = measure.period_jitter_pp(edges, start=11 * NS, stop=27 * NS)
    assert inside == pytest.approx(70 * PS, abs=1e-3 * PS)


def test_period_jitter_of_edges_from_waveform():
    t, v = trapezoid_clock(5 * NS, 2.5 * NS, 100 * PS, 1 * NS, 6)
    late = (t > 16.04 * NS) & (t < 16.2 * NS)
    v[late] = np.minimum(v[late], 0.5)
    edges = measure.clock_edges(t, v, 1.2)
    assert measure.period_jitter_pp(edges) == pytest.approx(2 * (16.2 - 16.05) * NS, abs=2 * PS)


def test_period_jitter_refuses_short_or_unordered_input():
    with pytest.raises(MeasureError, match="at least 3"):
        measure.period_jitter_pp([1 * NS, 6 * NS])
    with pytest.raises(MeasureError, match="at least 3"):
        measure.period_jitter_pp([1 * NS, 6 * NS, 11 * NS], start=2 * NS)
    with pytest.raises(MeasureError, match="increasing"):
        measure.period_jitter_pp([1 * NS, 11 * NS, 6 * NS])


def test_mean_power_trapezoidal():
    t = np.linspace(0, 10 * NS, 101)
    current = 1e-3 + 0.5e-3 * np.sin(2 * np.pi * t / (5 * NS))
    assert measure.mean_power(t, current, 1.2, 0, 10 * NS) == pytest.approx(1.2e-3, rel=1e-3)
    # ramp of current, window between samples
    ramp = 1e-3 * t / (10 * NS)
    power = measure.mean_power(t, ramp, 1.2, 2.05 * NS, 6.05 * NS)
    assert power == pytest.approx(1.2 * 1e-3 * 0.405, rel=1e-9)
    supply = np.where(t < 5 * NS, 1.2, 1.0)
    mixed = measure.mean_power(t, np.full_like(t, 2e-3), supply, 0, 10 * NS)
    assert mixed == pytest.approx(2e-3 * 1.1, rel=0.02)


def test_mean_power_refuses_wrong_sign_and_window():
    t = np.linspace(0, 10 * NS, 101)
    branch = np.full_like(t, -1e-3)
    with pytest.raises(MeasureError, match="negative"):
        measure.mean_power(t, branch, 1.2, 0, 10 * NS)
    assert measure.mean_power(t, -branch, 1.2, 0, 10 * NS) == pytest.approx(1.2e-3)
    with pytest.raises(MeasureError, match="outside"):
        measure.mean_power(t, -branch, 1.2, 0, 11 * NS)
    with pytest.raises(MeasureError, match="empty"):
        measure.mean_power(t, -branch, 1.2, 5 * NS, 5 * NS)
    with pytest.raises(MeasureError, match="points"):
        measure.mean_power(t, -branch, t[:-1], 0, 5 * NS)
    with pytest.raises(MeasureError, match="number"):
        measure.mean_power(t, -branch, 1.2, None, 5 * NS)


def test_worst_is_independent_of_order():
    values = [30.0, -75.0, 60.0]
    assert measure.worst(values) == -75.0
    assert measure.worst(values[::-1]) == -75.0
    assert measure.worst([80.0, -75.0]) == 80.0
    assert measure.worst([-75.0, 80.0]) == 80.0
    assert measure.worst([50.0, -50.0]) == 50.0
    assert measure.worst([-50.0, 50.0]) == 50.0


def test_worst_refuses_empty_and_nan():
    with pytest.raises(MeasureError):
        measure.worst([])
    with pytest.raises(MeasureError, match="NaN"):
        measure.worst([1.0, float("nan")])
    with pytest.raises(MeasureError, match="not numeric"):
        measure.worst(["high", 1.0])


# ---- Operating-point nodes ----------------------------------------------------

def test_circuit_nodes_keep_circuit_nodes_only():
    waves = measure.Waveforms(**{
        "v(VRING)": np.array([0.95, 0.2]), "v(xdco.net1)": np.array([-2e-6]),
        "v(start_src)": np.array([0.0]), "v(xldo.xrf.dt)": np.array([0.0]),
        "v(n.xring.xt1.xmn2.nsg13_lv_nmos#noi)": np.array([0.0]),
        "i(vdd)": np.array([1e-3])})
    assert measure.circuit_nodes(waves) == {"VRING": 0.95, "xdco.net1": -2e-6}


def test_circuit_nodes_of_no_voltage_are_empty():
    assert measure.circuit_nodes(measure.Waveforms(**{"i(vdd)": np.array([1e-3])})) == {}
