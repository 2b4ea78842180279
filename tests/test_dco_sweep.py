# =============================================================================
# test_dco_sweep.py  known-answer tests of the ring-and-DCO figures
# =============================================================================

import math
import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import dco_sweep  # noqa: E402
from dco_sweep import SweepError  # noqa: E402

TD = 60e-12


def dco_edges(hi, hf, first_state, count, td=TD, start=1e-9):
    """Edges of an ideal DCO and the accumulator ahead of each arming."""
    states = [first_state]
    edges = [start]
    for _ in range(count):
        total = states[-1] + hf
        states.append(total % 128)
        edges.append(edges[-1] + td * (hi + (total >= 128)))
    return np.array(edges), np.array(states)


# ---- Codes --------------------------------------------------------------------

def test_code_is_c_over_2n():
    # C = 40 ns / 60 ps = 666.67, H(8) = 41.667, H(4) = 83.333
    assert dco_sweep.code_of(TD, 8) == (41, 85)
    assert dco_sweep.code_of(TD, 4) == (83, 43)
    assert dco_sweep.code_value(*dco_sweep.code_of(TD, 4)) == pytest.approx(
        2 * dco_sweep.code_value(*dco_sweep.code_of(TD, 8)), abs=1 / 128)


def test_code_refuses_nonsense():
    with pytest.raises(SweepError):
        dco_sweep.code_of(0.0, 8)
    with pytest.raises(SweepError):
        dco_sweep.code_of(TD, 0)


def test_band_is_the_first_with_c_at_most_900():
    assert dco_sweep.band_choice([700]) == 0
    assert dco_sweep.band_choice([1100, 950, 700]) == 2
    assert dco_sweep.band_choice([1000, 600]) == 1
    assert dco_sweep.band_choice([1000, 500]) is None
    assert dco_sweep.band_choice([950, 980, 990, 1000]) is None
    assert dco_sweep.band_choice([500]) is None


def test_fraction_states_wrap():
    assert dco_sweep.fraction_states(100, 40, 4).tolist() == [100, 12, 52, 92]


def test_select_cover():
    assert dco_sweep.select_cover(8, 0, 20) == 2
    assert dco_sweep.select_cover(1, 0, 15) == 16
    assert dco_sweep.select_cover(1, 0, 14) == 15
    # 83 + 25/128: three taps a step and four on a carry close a cycle of five
    assert dco_sweep.select_cover(83, 25, 14) == 5


def test_plan_lengthens_one_run_to_visit_every_select():
    # at 60 ps no run of the plain length visits all 16 selects, and N = 6
    # does with 2 more half periods
    plain = [dco_sweep.plan(n, 60e-12, 0) for n in dco_sweep.N_VALUES]
    assert all(dco_sweep.select_cover(step["hi"], step["hf"], step["count"]) < 16
               for step in plain)
    steps = dco_sweep.plan_all(60e-12, 0)
    assert [step["count"] - old["count"] for step, old in zip(steps, plain)] == [0, 0, 2, 0, 0]
    assert dco_sweep.select_cover(steps[2]["hi"], steps[2]["hf"], steps[2]["count"]) == 16
    for step in steps:
        assert step["count"] * step["h"] >= dco_sweep.SPAN_LSB
        parameters = step["parameters"]
        assert parameters["t_drstn"] < parameters["t_req"] < parameters["t_step"] \
            < parameters["t_stop"]


def test_plan_refuses_h_out_of_range():
    with pytest.raises(SweepError):
        dco_sweep.plan(8, 120e-12, 0)


# ---- Frequency ----------------------------------------------------------------

def test_mean_frequency_removes_the_dither_at_every_window_start():
    hi, hf = 41, 85
    h = hi + hf / 128
    edges, states = dco_edges(hi, hf, 0, 60)
    naive_worst = 0.0
    for first in range(30):
        window = slice(first, first + 13)
        frequency = dco_sweep.mean_frequency(edges[window], TD, states[window])
        assert frequency == pytest.approx(1 / (2 * h * TD), rel=1e-9)
        naive = 12 / (2 * (edges[window][-1] - edges[window][0]))
        naive_worst = max(naive_worst, abs(naive * 2 * h * TD - 1))
    # without the correction a 12-edge window is off by up to 1 LSB in 500
    assert naive_worst > 5e-4


def test_mean_frequency_known_200_mhz():
    hi, hf = dco_sweep.code_of(TD, 8)
    edges, states = dco_edges(hi, hf, 17, 40)
    frequency = dco_sweep.mean_frequency(edges, TD, states)
    # H = 5333/128 against C/16 = 41.6667, so the code is 0.0064 % fast
    assert dco_sweep.frequency_error_pct(frequency, 8) == pytest.approx(0.0064, abs=2e-4)


def test_frequency_error_sign_and_scale():
    assert dco_sweep.frequency_error_pct(201e6, 8) == pytest.approx(0.5)
    assert dco_sweep.frequency_error_pct(199e6, 8) == pytest.approx(-0.5)
    assert dco_sweep.frequency_error_pct(100.5e6, 4) == pytest.approx(0.5)
    assert dco_sweep.frequency_error_pct(100e6, 8) == pytest.approx(-50.0)


def test_line_spread_sees_one_displaced_edge():
    edges, states = dco_edges(55, 3, 90, 20)
    assert dco_sweep.line_spread(edges, TD, states) == pytest.approx(0.0, abs=1e-9)
    edges[7] += 0.4 * TD
    assert dco_sweep.line_spread(edges, TD, states) == pytest.approx(0.4, abs=1e-9)


def test_tap_errors_per_kind():
    delays = np.array([800, 860, 900, 805, 895, 905]) * 1e-12
    kinds = np.array([0, 0, 1, 0, 1, 1])
    errors = dco_sweep.tap_errors(delays, kinds)
    assert errors * 1e12 == pytest.approx([-5, 55, 0, 0, -5, 5])
    with pytest.raises(SweepError):
        dco_sweep.tap_errors(delays[:3], kinds)


def test_tap_errors_removed_from_the_window_ends():
    hi, hf = 55, 3
    edges, states = dco_edges(hi, hf, 90, 16)
    late = edges.copy()
    late[[0, -1]] += np.array([-0.9, 0.8]) * TD
    counted = dco_sweep.mean_frequency(late, TD, states)
    assert abs(counted * 2 * (hi + hf / 128) * TD - 1) > 1e-3
    placed = late - np.concatenate([[-0.9 * TD], np.zeros(15), [0.8 * TD]])
    assert dco_sweep.mean_frequency(placed, TD, states) == pytest.approx(
        1 / (2 * (hi + hf / 128) * TD), rel=1e-9)


# ---- Half periods -------------------------------------------------------------

def test_half_period_errors_known_and_signed():
    edges, states = dco_edges(47, 19, 120, 25)
    assert np.max(np.abs(dco_sweep.half_period_errors(edges, TD, 47, states))) < 1e-9
    late = edges.copy()
    late[5] += 0.3 * TD
    errors = dco_sweep.half_period_errors(late, TD, 47, states)
    assert errors[4] == pytest.approx(0.3)
    assert errors[5] == pytest.approx(-0.3)
    assert np.sum(np.abs(errors) > 1e-9) == 2


def test_half_period_errors_need_the_right_states():
    edges, states = dco_edges(47, 19, 120, 25)
    shifted = np.roll(states, 1)
    errors = dco_sweep.half_period_errors(edges, TD, 47, shifted)
    assert np.max(np.abs(errors)) == pytest.approx(1.0)


def test_toggle_faults():
    halves = np.full(12, 50.0)
    assert dco_sweep.toggle_faults(halves, 50.0) == (0, 0)
    lost = np.concatenate([halves[:5], [100.0], halves[7:]])
    assert dco_sweep.toggle_faults(lost, 50.0) == (1, 0)
    two_lost = np.concatenate([halves[:5], [150.0], halves[8:]])
    assert dco_sweep.toggle_faults(two_lost, 50.0) == (2, 0)
    extra = np.concatenate([halves[:5], [15.0, 35.0], halves[6:]])
    assert dco_sweep.toggle_faults(extra, 50.0) == (0, 1)
    runt = np.concatenate([halves[:5], [49.0, 1.0], halves[6:]])
    assert dco_sweep.toggle_faults(runt, 50.0) == (0, 1)
    tail = np.concatenate([halves, [10.0]])
    assert dco_sweep.toggle_faults(tail, 50.0) == (0, 1)
    # one LSB of dither is no fault
    assert dco_sweep.toggle_faults(np.array([41.0, 42.0, 41.0, 42.0]), 41.66) == (0, 0)


def test_reached_needs_error_and_whole_edges():
    errors = {4: 0.49, 5: -0.49, 6: 0.51, 7: -0.51, 8: 0.0}
    faults = {4: (0, 0), 5: (0, 0), 6: (0, 0), 7: (0, 0), 8: (0, 1)}
    assert dco_sweep.reached(errors, faults) == [4, 5]
    faults[8] = (0, 0)
    assert dco_sweep.reached(errors, faults) == [4, 5, 8]
    errors[8] = math.nan
    assert dco_sweep.reached(errors, faults) == [4, 5]
    with pytest.raises(SweepError):
        dco_sweep.reached({4: 0.0}, {5: (0, 0)})


def test_first_changed_half_period():
    halves = [47.1, 47.5, 46.8, 48.1, 53.96, 55.25, 54.35]
    assert dco_sweep.first_changed(halves, 47.15, 55.02) == 4
    assert dco_sweep.first_changed(halves, 55.02, 47.15) == 0
    with pytest.raises(SweepError):
        dco_sweep.first_changed(halves, 47.15, 47.15)
    with pytest.raises(SweepError):
        dco_sweep.first_changed(halves[:4], 47.15, 55.02)


# ---- Request set-up --------------------------------------------------------

def test_arming_edge_is_the_lap_clock_edge_ahead_of_the_tap():
    ca = 1e-9 + 16 * TD * np.arange(6)
    # SEL 3 fires 17 t_d after its arming edge and reaches CKP 9 t_d later
    toggles = [ca[1] + 26 * TD, ca[3] + 33 * TD]
    arms = dco_sweep.arming_edges(ca, toggles, [3, 10], TD)
    assert arms == pytest.approx([ca[1], ca[3]])
    assert dco_sweep.arming_edges(ca, [ca[2] + 17.5 * TD], [0], TD) == pytest.approx([ca[2]])


@pytest.mark.parametrize("toggles, selects", [
    ([], []),
    ([2e-9], [3, 4]),
    ([1e-9 + 16 * TD + 14.5 * TD], [0]),
    ([1e-9 + 16 * TD + 29.5 * TD], [0]),
    ([0.5e-9], [0]),
    ([math.nan], [0]),
])
def test_arming_edge_refuses_bad_or_ambiguous_taps(toggles, selects):
    ca = 1e-9 + 16 * TD * np.arange(6)
    with pytest.raises(SweepError):
        dco_sweep.arming_edges(ca, toggles, selects, TD)


def test_request_setup_known_answer():
    # old code 47.5, new 55.0: the arming 2.1 ns after REQ kept the old code
    # and every one from 3.3 ns on took the new one
    arms = [-1.0e-9, 0.9e-9, 2.1e-9, 3.3e-9, 4.5e-9]
    halves = [47.3, 48.1, 47.0, 55.2, 54.6]
    held, taken = dco_sweep.request_setup(0.0, arms, halves, 47.5, 55.0)
    assert held == pytest.approx(2.1e-9)
    assert taken == pytest.approx(3.3e-9)
    held, taken = dco_sweep.request_setup(0.0, arms, [55.3, 54.8, 55.1, 47.4, 47.8], 55.0, 47.5)
    assert held == pytest.approx(2.1e-9)
    assert taken == pytest.approx(3.3e-9)


def test_request_setup_counts_a_mixed_half_period_as_held():
    # a half period far from both codes, as the one armed at the REQ
    # synchroniser's last lap, is not the new code
    arms = [-1.0e-9, 0.9e-9, 2.1e-9, 3.3e-9, 4.5e-9]
    held, taken = dco_sweep.request_setup(0.0, arms, [35.6, 35.9, 49.2, 40.7, 40.6], 35.6, 40.7)
    assert held == pytest.approx(2.1e-9)
    assert taken == pytest.approx(3.3e-9)


@pytest.mark.parametrize("arms, halves, old, new", [
    ([], [], 47.5, 55.0),
    ([1e-9, 2e-9], [47.5], 47.5, 55.0),
    ([1e-9, 2e-9, 3e-9], [47.5, 55.0, 55.1], 47.5, 47.5),
    ([1e-9, 3e-9, 2e-9], [47.5, 55.0, 55.1], 47.5, 55.0),
    ([1e-9, 2e-9, 3e-9], [47.5, 47.6, 47.4], 47.5, 55.0),
    ([1e-9, 2e-9, 3e-9], [55.1, 55.0, 55.1], 47.5, 55.0),
    ([-1e-9, 2e-9, 3e-9], [55.1, 47.5, 55.1], 47.5, 55.0),
    ([1e-9, math.nan, 3e-9], [47.5, 55.0, 55.1], 47.5, 55.0),
])
def test_request_setup_refuses_garbled_runs(arms, halves, old, new):
    with pytest.raises(SweepError):
        dco_sweep.request_setup(0.0, arms, halves, old, new)


# The second pair races: one run kept its old code 2704 ps after REQ and
# another took its new one 2294 ps after it, less than a lap of 1124 ps apart.
SETUP_CASES = [
    ([(2.79e-9, 7.28e-9), (1.13e-9, 4.50e-9)], (2790, 4500, 3645)),
    ([(2.704e-9, 7.198e-9), (0.047e-9, 2.294e-9)], (2704, 2294, 2499)),
]


@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("pairs, answer", SETUP_CASES)
def test_request_setup_of_the_runs_in_either_order(pairs, answer, swap):
    runs = [{"setup_held": held, "setup_taken": taken, "td": 70.25e-12}
            for held, taken in pairs]
    if swap:
        runs.reverse()
    setup = dco_sweep.request_setup_of(runs)
    assert (setup["held_ps"], setup["taken_ps"], setup["ps"]) == pytest.approx(answer)


def test_request_setup_of_runs_that_disagree_by_more_than_a_lap_fails():
    with pytest.raises(SweepError):
        dco_sweep.request_setup_of([{"setup_held": 3.79e-9, "setup_taken": 7.28e-9, "td": 70e-12},
                                    {"setup_held": 1.13e-9, "setup_taken": 2.21e-9, "td": 70e-12}])
    with pytest.raises(SweepError):
        dco_sweep.request_setup_of([{"setup_held": 1.13e-9, "setup_taken": 2.21e-9, "td": 0.0}])


# ---- Supply sensitivity -------------------------------------------------------

def test_supply_slope_per_group_in_both_step_directions():
    slope = -0.5e-12 / 1e-3
    # group 0 at 800 ps seen mostly low, group 1 at 900 ps mostly high, so a
    # fit without intercepts per group would rise with the supply
    supplies = np.array([1.20, 1.20, 1.20, 1.21, 1.20, 1.21, 1.21, 1.21])
    groups = np.array([0, 0, 0, 0, 1, 1, 1, 1])
    base = np.where(groups == 0, 800e-12, 900e-12)
    delays = base + slope * (supplies - 1.2)
    assert dco_sweep.supply_slope(delays, supplies, groups) == pytest.approx(slope)
    assert np.polyfit(supplies, delays, 1)[0] > 0
    down = 2.41 - supplies
    assert dco_sweep.supply_slope(base + slope * (down - 1.2), down, groups) == pytest.approx(slope)
    assert dco_sweep.supply_slope(base + 2 * slope * (supplies - 1.2), supplies, groups) \
        == pytest.approx(2 * slope)


def test_grouped_slope_falls_back_to_edge_direction():
    slope = -0.5e-12 / 1e-3
    supplies = np.array([1.20, 1.20, 1.21, 1.21])
    groups = np.array([2, 5, 4, 7])
    delays = np.where(groups % 2, 820e-12, 800e-12) + slope * (supplies - 1.2)
    assert dco_sweep.grouped_slope(delays, supplies, groups) == pytest.approx(slope)
    with pytest.raises(SweepError):
        dco_sweep.grouped_slope(delays[:2], supplies[:2], groups[:2])


def test_supply_slope_needs_a_group_at_two_supplies():
    with pytest.raises(SweepError):
        dco_sweep.supply_slope([1e-9, 2e-9], [1.2, 1.21], [0, 1])
    with pytest.raises(SweepError):
        dco_sweep.supply_slope([1e-9, math.nan], [1.2, 1.21], [0, 0])
    with pytest.raises(SweepError):
        dco_sweep.supply_slope([], [], [])


# ---- Sweep summary ------------------------------------------------------------

def one_run(n, errors, latency, bound, error_pct=0.0, faults=(0, 0)):
    supply = np.array([1.2, 1.2, 1.21, 1.21])
    delay = 800e-12 - 0.4e-12 / 1e-3 * (supply - 1.2)
    return {"n": n, "td": TD, "errors": np.array(errors), "latency": latency, "bound_pct": bound,
            "setup_held": 1e-9 * n, "setup_taken": 5e-9 + 1e-9 * n,
            "error_pct": error_pct, "faults": faults, "selects": np.array([n, n + 1]),
            "direct": delay, "toggle": delay / 2, "supply": supply,
            "steady": np.array([True, True, True, True]), "groups": np.zeros(4, dtype=int),
            "edge_errors": np.array(errors) / 2, "edge_selects": n + np.arange(len(errors))}


@pytest.mark.parametrize("swap", [False, True])
def test_combine_takes_the_worst_in_either_order(swap):
    first = {"errors": [-0.9, 0.2], "latency": 3, "bound": 0.05, "error_pct": 0.1}
    second = {"errors": [-0.1, 0.7], "latency": 1, "bound": 0.08, "error_pct": 0.6}
    if swap:
        first, second = second, first
    figures = {4: one_run(4, first["errors"], first["latency"], first["bound"], first["error_pct"]),
               5: one_run(5, second["errors"], second["latency"], second["bound"],
                          second["error_pct"])}
    summary = dco_sweep.combine(figures)
    assert summary["error_min"] == pytest.approx(-0.9)
    assert summary["error_max"] == pytest.approx(0.7)
    assert summary["latency"] == 3
    assert summary["bound_pct"] == pytest.approx(0.08)
    assert summary["reached"] == ([5] if swap else [4])
    assert summary["lost"] == 0 and summary["extra"] == 0
    assert summary["selects"] == 3
    assert summary["direct_slope"] == pytest.approx(-0.4)
    assert summary["toggle_slope"] == pytest.approx(-0.2)


def test_combine_leaves_runs_with_lost_toggles_out_of_the_bound():
    whole = one_run(4, [0.1], 1, 0.05)
    broken = one_run(5, [0.2], 1, 9.0, error_pct=-13.0, faults=(2, 0))
    summary = dco_sweep.combine({4: whole, 5: broken})
    assert summary["bound_pct"] == pytest.approx(0.05)
    assert summary["lost"] == 2
    assert summary["n_reached"] == 1
    summary = dco_sweep.combine({5: broken})
    assert summary["bound_pct"] is None
    assert all("bound" not in line for line in dco_sweep.figure_lines(
        dict(summary, band=0, td=TD, wall_s=1.0, core_s=1.0, shifts=SHIFTS, shift_core_s=1.0)))


def test_combine_refuses_nothing():
    with pytest.raises(SweepError):
        dco_sweep.combine({})


def test_vdd_from_the_corner_header():
    header = ".lib models/cornerMOSlv.lib mos_ss\n.temp 125\n.param vdd=1.14\n"
    assert dco_sweep.header_vdd(header) == pytest.approx(1.14)
    with pytest.raises(SweepError):
        dco_sweep.header_vdd(".temp 125\n")
    with pytest.raises(SweepError):
        dco_sweep.header_vdd(header + ".param vdd=1.26\n")
    with pytest.raises(SweepError):
        dco_sweep.header_vdd(".param vdd=1.1.4\n")


def test_figure_lines_without_a_band():
    assert dco_sweep.figure_lines({"n_reached": 0, "band": None}) == ["n_reached = 0"]


# ---- Ring node behind a select -------------------------------------------------

def node_table(name):
    """Waveforms of a case table whose first line names the vectors."""
    lines = (CASES / name).read_text().splitlines()
    values = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    return dco_sweep.measure.Waveforms(zip(lines[0].split(), values.T))


@pytest.mark.parametrize("select, before, expected", [
    (0, 1e-9, 220e-12),
    (1, 1e-9, 280e-12),
    (2, 1e-9, 340e-12),
    (3, 1e-9, 400e-12),
    (0, 0.3e-9, 220e-12),
])
def test_node_is_the_tap_on_the_mux_input(select, before, expected):
    # main edges: node 14 falls at 220 ps, 15 rises at 280, 0 falls at 340,
    # 1 rises at 400; the reset edges follow 480 ps later
    waves = node_table("dco_nodes.txt")
    assert dco_sweep.node_edges(waves, select, before, 1.2) == pytest.approx(expected, abs=0.1e-12)


@pytest.mark.parametrize("select, before", [(0, 0.2e-9), (1, 0.25e-9)])
def test_node_without_an_edge_before_the_moment_fails(select, before):
    with pytest.raises(SweepError):
        dco_sweep.node_edges(node_table("dco_nodes.txt"), select, before, 1.2)


@pytest.mark.parametrize("select", [16, -1, 2.0, True, None])
def test_node_of_an_impossible_select_fails(select):
    with pytest.raises(SweepError):
        dco_sweep.node_edges(node_table("dco_nodes.txt"), select, 1e-9, 1.2)


@pytest.mark.parametrize("select", [0, 1])
def test_missing_or_stuck_node_fails(select):
    waves = node_table("dco_nodes_stuck.txt")
    with pytest.raises((SweepError, dco_sweep.measure.MeasureError)):
        dco_sweep.node_edges(waves, select, 1e-9, 1.2)


# ---- Missing and garbled inputs -----------------------------------------------

@pytest.mark.parametrize("name", ["dco_garbled_raw.txt", "dco_empty_raw.txt", "dco_missing_raw.txt"])
def test_bad_run_files_fail(name):
    assert name != "dco_missing.raw" or not (CASES / name).exists()
    with pytest.raises(SweepError):
        dco_sweep.read_run(CASES / name)


@pytest.mark.parametrize("edges", [[], [1e-9], [2e-9, 1e-9, 3e-9], [1e-9, math.nan, 3e-9]])
def test_bad_edge_lists_fail(edges):
    with pytest.raises(SweepError):
        dco_sweep.mean_frequency(edges, TD, np.zeros(len(edges)))


def test_states_must_match_the_edges():
    edges, states = dco_edges(41, 85, 0, 10)
    with pytest.raises(SweepError):
        dco_sweep.mean_frequency(edges, TD, states[:-1])
    with pytest.raises(SweepError):
        dco_sweep.half_period_errors(edges, TD, 41, states[1:])
    with pytest.raises(SweepError):
        dco_sweep.toggle_faults([50.0, -1.0], 50.0)


def test_run_without_its_vectors_fails():
    step = dco_sweep.plan(8, TD, 0)
    waves = dco_sweep.measure.Waveforms(time=np.linspace(0, 1e-9, 5), **{"v(P0)": np.zeros(5)})
    with pytest.raises(SweepError):
        dco_sweep.analyse(waves, step, 1.2)


def test_held_nodes_leave_out_sources_and_the_band_inputs():
    waves = dco_sweep.measure.Waveforms(**{
        "v(vring)": np.array([0.959]), "v(xldo.pg)": np.array([0.673]),
        "v(start)": np.array([0.0]), "v(xbst.net1)": np.array([1.14]),
        "v(band1)": np.array([0.0]), "v(xbb0.net1)": np.array([1.14]),
        "v(hi2_src)": np.array([1.14]), "v(vdda)": np.array([1.14]),
        "v(cko)": np.array([2e-5]), "v(xring.xb3.x0)": np.array([0.2]),
        "v(xldo.xrs.dt)": np.array([0.0]), "i(vsense)": np.array([1e-9]),
        "v(n.xdco.xtd1.xmn1.nsg13_lv_nmos#noi)": np.array([0.0])})
    held = dco_sweep.held_nodes(waves)
    assert held == {"vring": 0.959, "xldo.pg": 0.673, "cko": 2e-5, "xring.xb3.x0": 0.2}


def test_held_nodes_need_vring():
    waves = dco_sweep.measure.Waveforms(**{"v(xldo.pg)": np.array([0.673]),
                                           "v(cko)": np.array([0.0])})
    with pytest.raises(SweepError):
        dco_sweep.held_nodes(waves)


def test_start_state_puts_the_run_state_over_the_operating_point():
    setup = {"held": ({"vring": 0.95, "cko": 0.0, "xring.xb3.x0": 0.2, "xring.n4": 0.9}, 0)}
    same = dco_sweep.start_state(setup, 0, {"vring": 0.96, "xldo.pg": 0.67})
    assert same == {"vring": 0.96, "cko": 0.0, "xring.xb3.x0": 0.2, "xring.n4": 0.9,
                    "xldo.pg": 0.67}
    other = dco_sweep.start_state(setup, 2, {"vring": 0.96})
    assert "xring.xb3.x0" not in other and other["xring.n4"] == 0.9 and other["vring"] == 0.96
    assert dco_sweep.start_state({}, 1, {"vring": 0.96}) == {"vring": 0.96}


# ---- Whole run ----------------------------------------------------------------

def square(t, rises, falls, low, high, ramp=20e-12):
    """A waveform that ramps up at each rise and down at each fall."""
    times = sorted([(when, 1) for when in rises] + [(when, 0) for when in falls])
    level = np.zeros_like(t)
    state = 0.0
    start = 0.0
    for when, target in times:
        level = np.where(t >= start, np.where(t < when, state, level), level)
        ramp_part = np.clip((t - when) / ramp, 0, 1)
        level = np.where(t >= when, state + (target - state) * ramp_part, level)
        state, start = float(target), when + ramp
    level = np.where(t >= start, state, level)
    return low + (high - low) * level


def bus(t, changes, bits, vdd):
    """Bits of a word that takes value v from each change time on."""
    vectors = []
    for bit in range(bits):
        level = np.zeros_like(t)
        for when, value in changes:
            level = np.where(t >= when, vdd * (value >> bit & 1), level)
        vectors.append(level)
    return vectors


def synthetic_run(late_edge=None, late_lsb=0.0, setup=2.4e-9, extra_after=None,
                  fall_skew=0.0):
    """A ring-and-DCO run built from the DCO's own rules, with its answers."""
    vdd, td, n = 1.2, TD, 8
    step = dco_sweep.plan(n, td, 0)
    parameters = step["parameters"]
    t = np.arange(0, parameters["t_stop"], 2e-12)
    lap = 16 * td
    laps = int(parameters["t_stop"] / lap) + 2
    base = 0.2e-9

    # ring nodes and P0
    waves = dco_sweep.measure.Waveforms(time=t)
    for node in range(16):
        main = [base + (node + 16 * m) * td for m in range(laps)]
        reset = [when + 8 * td for when in main]
        rises, falls = (reset, main) if node % 2 == 0 else (main, reset)
        waves[f"v(xring.N{node})"] = square(t, rises, falls, 0.0, 0.95)
    p0 = [base + 16 * m * td + 30e-12 for m in range(laps)]
    waves["v(P0)"] = square(t, p0, [when + 8 * td for when in p0], 0.0, vdd)
    ca = [base + 16 * m * td + 20e-12 for m in range(laps)]
    waves["v(CA)"] = square(t, ca, [when + 8 * td for when in ca], 0.0, vdd)
    waves["v(VRING)"] = np.full_like(t, 0.95)
    waves["i(vsense)"] = np.full_like(t, 0.45e-3)
    supply = np.where(t >= parameters["t_step"], vdd + dco_sweep.DVDD, vdd)
    waves["v(VDD)"] = supply

    # DCO edges: start code until the request has passed, then the run's
    # code. The edge at ring step p is armed by the lap-clock edge of the lap
    # that holds step p - 14, because mux input j carries tap (j + 14) mod 16.
    req = parameters["t_req"] + 50e-12
    waves["v(REQ)"] = square(t, [req], [], 0.0, vdd)
    codes = [(step["hi"], step["hf"]), (parameters["hi_start"], parameters["hf_start"])]
    position, state, tap = 48, 0, 0
    ring_times, arm_times, selects, states, halves = [], [], [], [], []
    while base + position * td + 1e-9 < parameters["t_stop"]:
        ring_times.append(base + position * td)
        arm_times.append(ca[(position - dco_sweep.MUX_TAP_OFFSET) // 16])
        selects.append(tap)
        hi, hf = codes[0] if arm_times[-1] >= req + setup else codes[1]
        total = state + hf
        state = total % 128
        states.append(state)
        halves.append(hi + (total >= 128))
        position += halves[-1]
        tap = (position - dco_sweep.MUX_TAP_OFFSET) % 16
    ring_times = np.array(ring_times)
    ckp = ring_times + 400e-12
    delay = 380e-12 - 0.5e-12 / 1e-3 * (np.interp(ckp, t, supply) - vdd)
    out = ckp + delay
    if late_edge is not None:
        out[late_edge] += late_lsb * td
    if extra_after is not None:
        # a toggle with no CKP edge of its own, 9 LSB after an edge
        out = np.insert(out, extra_after + 1, out[extra_after] + 9 * td)
    out[1::2] += fall_skew
    edges_up = out[0::2]
    edges_down = out[1::2]
    waves["v(CLK_OUT)"] = square(t, edges_up, edges_down, 0.0, vdd)
    waves["v(xdco.CKP)"] = square(t, ckp, ckp + 4 * td, 0.0, vdd)
    for bit, vector in enumerate(bus(t, [(when + 100e-12, value) for when, value in
                                         zip(np.concatenate([[0.0], ckp[:-1]]), selects)],
                                     4, vdd)):
        waves[f"v(xdco.SEL{bit})"] = vector
    for bit, vector in enumerate(bus(t, [(when - 15 * td, value) for when, value in
                                         zip(ckp, states)], 7, vdd)):
        waves[f"v(xdco.F{bit})"] = vector
    first_new = int(np.flatnonzero(np.array(arm_times) >= req + setup)[0])
    latency = int(np.sum((out > req) & (np.arange(out.size) <= first_new + 1)))
    answers = {"latency": latency, "held": arm_times[first_new - 1] - req,
               "taken": arm_times[first_new] - req}
    return waves, step, answers


def test_whole_run_known_answers():
    waves, step, answers = synthetic_run()
    figures = dco_sweep.analyse(waves, step, 1.2)
    h = step["h"]
    assert figures["error_pct"] == pytest.approx(
        dco_sweep.frequency_error_pct(1 / (2 * h * TD), 8), abs=0.002)
    assert figures["faults"] == (0, 0)
    assert figures["mismatches"] == 0
    assert np.max(np.abs(figures["errors"])) < 0.05
    assert figures["latency"] == answers["latency"]
    assert figures["setup_held"] == pytest.approx(answers["held"], abs=1e-12)
    assert figures["setup_taken"] == pytest.approx(answers["taken"], abs=1e-12)
    assert answers["held"] < 2.4e-9 <= answers["taken"]
    assert figures["td"] == pytest.approx(TD, rel=1e-4)
    assert np.all(np.abs(figures["direct"] - 777.5e-12) < 3e-12)
    summary = dco_sweep.combine({8: figures})
    assert summary["direct_slope"] == pytest.approx(-0.5, abs=0.02)
    assert summary["toggle_slope"] == pytest.approx(-0.5, abs=0.02)


def test_whole_run_sees_a_late_edge_with_its_sign():
    waves, step, _ = synthetic_run()
    clean = dco_sweep.analyse(waves, step, 1.2)
    waves, step, _ = synthetic_run(late_edge=20, late_lsb=0.6)
    late = dco_sweep.analyse(waves, step, 1.2)
    worst = int(np.argmax(late["errors"]))
    assert late["errors"][worst] == pytest.approx(0.6, abs=0.05)
    assert late["errors"][worst + 1] == pytest.approx(-0.6, abs=0.05)
    assert late["error_pct"] == pytest.approx(clean["error_pct"], abs=0.01)


@pytest.mark.parametrize("after", [21, 22])
def test_whole_run_counts_an_extra_toggle(after):
    # The extra edge shares the previous edge's CKP and ring node. With
    # falling edges 20 ps later than rising ones, moving a rising extra edge
    # back by its tap error puts it ahead of the falling edge before it.
    waves, step, _ = synthetic_run(extra_after=after, fall_skew=20e-12)
    figures = dco_sweep.analyse(waves, step, 1.2)
    assert figures["faults"] == (0, 1)
    summary = dco_sweep.combine({8: figures})
    assert summary["extra"] == 1 and summary["n_reached"] == 0


# ---- Lap clock and edge count -------------------------------------------------

LAP = 16 * TD


def lap_clock(low_in_lap=None, low=0.4, high_in_lap=None, high=0.9, laps=6, vdd=1.2):
    """CA and a lap clock CAS that follows it 100 ps late with 20 ps ramps,
    with one lap's low or high phase held off its rail."""
    t = np.arange(0, laps * LAP, 1e-12)
    ca = np.array([m * LAP for m in range(laps)])
    times, levels = [0.0], [0.0]
    for m in range(laps):
        top = high if m == high_in_lap else vdd
        bottom = low if m == low_in_lap else 0.0
        rise = m * LAP + 100e-12
        times += [rise, rise + 20e-12, rise + 8 * TD, rise + 8 * TD + 20e-12]
        levels += [levels[-1], top, top, bottom]
    return t, np.interp(t, times, levels), ca


def test_lap_clock_levels_of_a_clean_clock():
    t, cas, ca = lap_clock()
    low, high = dco_sweep.lap_clock_levels(t, cas, ca, 1.2)
    assert low == pytest.approx(0.0, abs=1e-9)
    assert high == pytest.approx(1.2, abs=1e-9)


@pytest.mark.parametrize("lap", [1, 3])
def test_lap_clock_levels_take_the_worst_lap(lap):
    # a lap that stops at 0.4 V low and another that reaches only 0.9 V high,
    # in either order
    other = 4 - lap
    t, cas, ca = lap_clock(low_in_lap=lap, high_in_lap=other)
    low, high = dco_sweep.lap_clock_levels(t, cas, ca, 1.2)
    assert low == pytest.approx(0.4, abs=1e-6)
    assert high == pytest.approx(0.9, abs=1e-6)
    t, cas, ca = lap_clock(low_in_lap=lap, low=0.2)
    assert dco_sweep.lap_clock_levels(t, cas, ca, 1.2)[0] == pytest.approx(0.2, abs=1e-6)


def test_lap_clock_levels_refuse_garbled_input():
    t, cas, ca = lap_clock()
    with pytest.raises(SweepError):
        dco_sweep.lap_clock_levels(t, cas[:-1], ca, 1.2)
    with pytest.raises(SweepError):
        dco_sweep.lap_clock_levels(t, np.where(t > 2 * LAP, np.nan, cas), ca, 1.2)
    with pytest.raises(SweepError):
        dco_sweep.lap_clock_levels(t, cas, ca[:2], 1.2)
    with pytest.raises(SweepError):
        dco_sweep.lap_clock_levels(t, cas, ca[::-1], 1.2)
    with pytest.raises(SweepError):
        dco_sweep.lap_clock_levels(t, cas, ca + 2 * LAP, 1.2)


def test_edge_shortfall_counts_lost_edges():
    half = 40 * TD
    edges = 1e-9 + half * np.arange(30)
    assert dco_sweep.edge_shortfall(edges, 1e-9, 1e-9 + 20.5 * half, half) == (0, 21, 20)
    assert dco_sweep.edge_shortfall(np.delete(edges, [5, 9]), 1e-9, 1e-9 + 20.5 * half,
                                    half) == (1, 19, 20)
    # a DCO that stops after two edges
    assert dco_sweep.edge_shortfall(edges[:2], 1e-9, 1e-9 + 20.5 * half, half) == (18, 2, 20)
    assert dco_sweep.edge_shortfall([], 1e-9, 1e-9 + 20.5 * half, half) == (20, 0, 20)


def test_edge_shortfall_refuses_garbled_input():
    with pytest.raises(SweepError):
        dco_sweep.edge_shortfall([1e-9], 1e-9, 1e-9, 1e-9)
    with pytest.raises(SweepError):
        dco_sweep.edge_shortfall([1e-9], 1e-9, 2e-9, 0.0)
    with pytest.raises(SweepError):
        dco_sweep.edge_shortfall([np.nan], 1e-9, 2e-9, 1e-10)


def with_lap_clock(waves, vdd=1.2):
    """The synthetic run's CA as the DCO's lap clock, 100 ps later."""
    t = waves["time"]
    waves["v(xdco.CAS)"] = np.interp(t - 100e-12, t, waves["v(CA)"], left=0.0)
    return waves


def test_lap_clock_run_of_a_whole_run():
    waves, step, _ = synthetic_run()
    clock = dco_sweep.lap_clock_run(with_lap_clock(waves), step, 1.2)
    assert clock["missing"] == 0
    assert clock["edges"] >= clock["expected"] > 10
    assert clock["cas_low"] == pytest.approx(0.0, abs=1e-6)
    assert clock["cas_high"] == pytest.approx(1.2, abs=1e-6)


def test_lap_clock_run_of_a_dco_that_stops():
    waves, step, _ = synthetic_run()
    whole = dco_sweep.lap_clock_run(with_lap_clock(waves), step, 1.2)
    t = waves["time"]
    stop = step["settle"] + 5.2 * step["h"] * TD
    waves["v(CLK_OUT)"] = np.where(t > stop, waves["v(CLK_OUT)"][np.searchsorted(t, stop)],
                                   waves["v(CLK_OUT)"])
    stopped = dco_sweep.lap_clock_run(waves, step, 1.2)
    assert stopped["expected"] == whole["expected"]
    assert stopped["edges"] in (5, 6)
    assert stopped["missing"] == whole["expected"] - stopped["edges"]

    # The edges that are there look whole, so only the count shows the stop.
    figures = dco_sweep.analyse(waves, step, 1.2)
    assert figures["faults"] == (0, 0)
    assert dco_sweep.counted_faults(figures["faults"], stopped["missing"]) == \
        (stopped["missing"], 0)


def test_counted_faults_count_a_lost_toggle_once():
    assert dco_sweep.counted_faults((0, 0), 0) == (0, 0)
    assert dco_sweep.counted_faults((1, 0), 1) == (1, 0)
    assert dco_sweep.counted_faults((0, 1), 14) == (14, 1)
    assert dco_sweep.counted_faults((3, 0), 2) == (3, 0)
    with pytest.raises(SweepError):
        dco_sweep.counted_faults((0, 0), -1)


def test_lap_clocks_take_the_worst_run_in_either_order():
    first = {"cas_low": 0.36, "cas_high": 1.10}
    second = {"cas_low": 0.01, "cas_high": 1.14}
    for clocks in ({4: first, 8: second}, {4: second, 8: first}):
        assert dco_sweep.lap_clocks(clocks) == {"cas_low": 0.36, "cas_high": 1.10}
    with pytest.raises(SweepError):
        dco_sweep.lap_clocks({})


@pytest.mark.parametrize("order", [(4, 5), (5, 4)])
def test_sweep_summary_counts_a_stopped_run_as_unreached_and_lost(order):
    whole = one_run(4, [0.1, -0.2], 1, 0.05)
    clocks = {4: {"cas_low": 0.01, "cas_high": 1.19, "missing": 0},
              5: {"cas_low": 0.41, "cas_high": 1.15, "missing": 14}}
    summary = dco_sweep.sweep_summary({4: whole}, {n: clocks[n] for n in order})
    assert summary["n_reached"] == 1 and summary["reached"] == [4]
    assert summary["stopped"] == 1 and summary["lost"] == 14
    assert summary["cas_low"] == 0.41 and summary["cas_high"] == 1.15
    summary = dco_sweep.sweep_summary({}, clocks)
    assert summary["n_reached"] == 0 and summary["stopped"] == 2 and summary["lost"] == 14
    with pytest.raises(SweepError):
        dco_sweep.sweep_summary({4: whole}, {})
    with pytest.raises(SweepError):
        dco_sweep.sweep_summary({4: whole}, {5: clocks[5]})


def test_figure_lines_of_a_sweep_whose_runs_all_stopped():
    lines = dco_sweep.figure_lines({"n_reached": 0, "band": 0, "cas_low": 0.41,
                                    "cas_high": 1.15, "stopped": 5, "lost": 90})
    assert lines == ["n_reached = 0", "dco_cas_low_v = 0.410", "dco_cas_high_v = 1.150",
                     "dco_stopped_runs = 5", "dco_lost_toggles = 90"]


# ---- Edges against the ring steps the code asks for ---------------------------

def test_ring_scale_orders_the_wavefront():
    times = 1e-9 + TD * np.arange(20)
    nodes = (np.arange(20) + 5) % 16
    order = np.random.default_rng(3).permutation(20)
    scale = dco_sweep.ring_scale(times[order], nodes[order])
    assert scale == pytest.approx(times)


@pytest.mark.parametrize("drop", [0, 7, 20])
def test_ring_scale_with_a_missing_crossing_fails(drop):
    times = 1e-9 + TD * np.arange(21)
    nodes = np.arange(21) % 16
    keep = np.arange(21) != drop
    if drop in (0, 20):
        # an end missing leaves the order whole, and 20 steps are still a lap
        assert dco_sweep.ring_scale(times[keep], nodes[keep]).size == 20
        return
    with pytest.raises(SweepError):
        dco_sweep.ring_scale(times[keep], nodes[keep])


@pytest.mark.parametrize("times, nodes", [
    (np.arange(10) * TD, np.arange(10)),
    (np.arange(20) * TD, np.arange(19)),
    (np.where(np.arange(20) == 4, np.nan, np.arange(20) * TD), np.arange(20) % 16),
    (np.arange(20) * TD, (2 * np.arange(20)) % 16),
])
def test_ring_scale_refuses_garbled_crossings(times, nodes):
    with pytest.raises(SweepError):
        dco_sweep.ring_scale(times, nodes)


def test_asked_steps_count_the_carries():
    # HI 3 and HF 40 from 100: a carry on the first arming only
    assert dco_sweep.asked_steps(7, 3, [100, 12, 52, 92]).tolist() == [7, 11, 14, 17]
    assert dco_sweep.asked_steps(0, 41, [0]).tolist() == [0]
    with pytest.raises(SweepError):
        dco_sweep.asked_steps(0, 41, [])
    with pytest.raises(SweepError):
        dco_sweep.asked_steps(0, 0, [1, 2])


@pytest.mark.parametrize("late", [0.6, -0.4])
def test_edge_errors_known_and_signed(late):
    ideal = 1e-9 + TD * np.array([0, 41, 83, 124, 166])
    edges = ideal + 800e-12
    edges[2] += late * TD
    errors = dco_sweep.edge_errors(edges, ideal, np.zeros(5), TD)
    assert errors == pytest.approx([0, 0, late, 0, 0], abs=1e-9)


def test_edge_errors_take_one_delay_a_group_and_count_the_duty():
    ideal = 1e-9 + TD * np.arange(8) * 41
    edges = ideal + 800e-12
    edges[1::2] += 0.3 * TD
    edges[4:] += 5e-12
    errors = dco_sweep.edge_errors(edges, ideal, np.arange(8) >= 4, TD)
    assert errors == pytest.approx([-0.15, 0.15] * 4, abs=1e-9)


@pytest.mark.parametrize("edges, ideal, groups, td", [
    ([1e-9, 2e-9], [0.2e-9], [0, 0], TD),
    ([1e-9, math.nan], [0.2e-9, 1.2e-9], [0, 0], TD),
    ([1e-9, 2e-9], [0.2e-9, 1.2e-9], [0, 0], 0.0),
    ([], [], [], TD),
])
def test_edge_errors_refuse_garbled_input(edges, ideal, groups, td):
    with pytest.raises(SweepError):
        dco_sweep.edge_errors(edges, ideal, groups, td)


@pytest.mark.parametrize("swap", [False, True])
def test_worst_edges_in_either_order(swap):
    runs = [{"edge_errors": np.array([-0.31, 0.12]), "edge_selects": np.array([1, 2])},
            {"edge_errors": np.array([-0.05, 0.44]), "edge_selects": np.array([2, 9])}]
    if swap:
        runs.reverse()
    assert dco_sweep.worst_edges(runs) == {"min": pytest.approx(-0.31),
                                           "max": pytest.approx(0.44), "selects": 3}


def test_worst_edges_need_edges():
    with pytest.raises(SweepError):
        dco_sweep.worst_edges([{"edge_errors": np.array([]), "edge_selects": np.array([])}])


def test_whole_run_places_a_late_edge_against_its_ring_step():
    waves, step, _ = synthetic_run(late_edge=20, late_lsb=0.6)
    figures = dco_sweep.analyse(waves, step, 1.2)
    errors = figures["edge_errors"]
    assert errors.max() == pytest.approx(0.6, abs=0.05)
    assert np.sort(np.abs(errors))[-2] < 0.05
    assert figures["edge_selects"].size == errors.size


def test_whole_run_counts_the_duty_error_in_the_edge_error():
    # Falling edges 0.3 LSB late. Ahead of the supply step the group holds as
    # many of each kind, so its median lies between them, and after it one
    # more falling edge than rising, so the median is a falling edge's.
    waves, step, _ = synthetic_run(fall_skew=0.3 * TD)
    errors = dco_sweep.analyse(waves, step, 1.2)["edge_errors"]
    assert errors[:12] == pytest.approx([-0.15, 0.15] * 6, abs=0.02)
    assert errors[12:] == pytest.approx([0.0, -0.3] * 5 + [0.0], abs=0.02)


# ---- Shift and kick -----------------------------------------------------------

WORD_8 = 41 * 128 + 85
WORD_4 = 83 * 128 + 43


@pytest.mark.parametrize("word, n, kind, size, expected", [
    # one LSB on every half period of one reference period
    (WORD_8, 8, "kick", 16, (WORD_8 + 128, 0, 16.0)),
    (WORD_8, 8, "kick", -16, (WORD_8 - 128, 0, -16.0)),
    (WORD_4, 4, "kick", 8, (WORD_4 + 128, 0, 8.0)),
    # 300 LSB over 16 - 7 half periods: 38400 * 7282 >> 16
    (WORD_8, 8, "lead", 300, (WORD_8 + 4266, 0, 300.0)),
    # four counts of 2H dropped and 4264 codes delayed over 15 half periods
    (WORD_8, 8, "lag", 300, (WORD_8 + 284, 4, -300.0)),
    # two counts dropped and 4268 codes over 8 half periods
    (WORD_4, 4, "lag", 300, (WORD_4 + 533, 2, -300.0)),
])
def test_shift_code_known_answers(word, n, kind, size, expected):
    assert dco_sweep.shift_code(word, n, kind, size) == expected


@pytest.mark.parametrize("word, n, kind, size", [
    (WORD_4, 4, "lag", 500),
    (WORD_8, 6, "kick", 1),
    (WORD_8, 8, "kick", 0),
    (WORD_8, 8, "lead", 0),
    (WORD_8, 8, "lead", -20),
    (WORD_8, 8, "drift", 20),
    (WORD_8, 9, "lead", 20),
    (20 * 128, 8, "lead", 20),
])
def test_shift_code_refuses_what_the_controller_cannot_make(word, n, kind, size):
    with pytest.raises(SweepError):
        dco_sweep.shift_code(word, n, kind, size)


def test_feedback_pair_brackets_the_request():
    ckr = np.array([1, 41, 81, 121]) * 1e-9
    assert dco_sweep.feedback_pair(ckr, 61e-9) == (41e-9, 121e-9)
    assert dco_sweep.feedback_pair(ckr, 21e-9, after=1) == (1e-9, 41e-9)
    with pytest.raises(SweepError):
        dco_sweep.feedback_pair(ckr, 0.5e-9)
    with pytest.raises(SweepError):
        dco_sweep.feedback_pair(ckr, 101e-9)
    with pytest.raises(SweepError):
        dco_sweep.feedback_pair(ckr[::-1], 61e-9)


@pytest.mark.parametrize("move, extra", [(300.0, 0.5), (-300.0, -0.25), (16.0, 0.0)])
def test_feedback_error_known_and_signed(move, extra):
    before = 10.25
    after = before + 2 * 2 * 8 * 41.5 + move + extra
    assert dco_sweep.feedback_error(before, after, 2, 8, 41.5, move) == pytest.approx(extra)
    # the same edges read as one period or as a move of the other sign miss by a lot
    assert abs(dco_sweep.feedback_error(before, after, 1, 8, 41.5, move)) > 600
    if move:
        assert abs(dco_sweep.feedback_error(before, after, 2, 8, 41.5, -move)) > 30


@pytest.mark.parametrize("before, after, cycles, h", [
    (math.nan, 10.0, 2, 41.5),
    (1.0, 10.0, 0, 41.5),
    (1.0, 10.0, 2, 0.0),
    (1.0, 10.0, 2.5, 41.5),
])
def test_feedback_error_refuses_garbled_input(before, after, cycles, h):
    with pytest.raises(SweepError):
        dco_sweep.feedback_error(before, after, cycles, 8, h, 0.0)


@pytest.mark.parametrize("steps", [[0, 40, 79, 120], [0, 39, 80, 120]])
def test_shortest_half_in_either_place(steps):
    assert dco_sweep.shortest_half(steps) == pytest.approx(39)


@pytest.mark.parametrize("steps", [[5.0], [0, math.nan, 80], [[0, 40], [80, 120]], [],
                                   [0, 40, 30]])
def test_shortest_half_refuses_garbled_input(steps):
    with pytest.raises(SweepError):
        dco_sweep.shortest_half(steps)


def shift_case(name, error, shortest, floor=40):
    return {"name": name, "move": 0.0, "drop": 0, "error_lsb": error, "error_ps": error * TD * 1e12,
            "shortest": shortest, "floor": floor, "phase_ps": 2e4}


SHIFTS = {8: {"n": 8, "h": 41.7, "td": TD,
              "cases": [shift_case("lag", 0.25, 41.0), shift_case("lead", -0.75, 40.5)]}}


@pytest.mark.parametrize("swap", [False, True])
def test_shift_lines_pick_the_worst_in_either_order(swap):
    one = {"n": 4, "h": 83.3, "td": TD,
           "cases": [shift_case("lag", 0.5, 83.0, 82), shift_case("kick_up", -0.1, 81.6, 82)]}
    shifts = {8: SHIFTS[8], 4: one}
    if swap:
        shifts = {4: one, 8: SHIFTS[8]}
    lines = dco_sweep.shift_lines(shifts)
    assert lines[0] == "shift_half_floor_n4_lsb = 82"
    assert "shift_lag_n4_ckr_error_ps = 30.0" in lines
    assert "shift_lead_n8_ckr_error_lsb = -0.750" in lines
    assert "shift_kick_up_n4_shortest_half_lsb = 81.600" in lines
    assert lines[-2:] == ["shift_ckr_error_worst_lsb = -0.750",
                          "shift_half_margin_min_lsb = -0.400"]


def test_shift_lines_need_runs():
    with pytest.raises(SweepError, match="no shift run"):
        dco_sweep.shift_lines({})


def test_shift_lines_need_cases():
    with pytest.raises(SweepError, match="N = 4 holds no case"):
        dco_sweep.shift_lines({4: {"n": 4, "cases": []}})


def test_failed_shift_run_is_named_and_drops_the_worst():
    shifts = {4: {"n": 4, "failed": "shift_n4 failed (exit 1)"}, 8: SHIFTS[8]}
    lines = dco_sweep.shift_lines(shifts)
    assert lines[0] == "# shift run at N = 4 gave no figures: shift_n4 failed (exit 1)"
    assert "shift_lead_n8_ckr_error_lsb = -0.750" in lines
    assert not [line for line in lines if line.startswith("shift_ckr_error_worst")]
    assert not [line for line in lines if line.startswith("shift_half_margin_min")]


def test_shift_plan_places_each_request_half_a_period_after_its_reference_edge():
    plan = dco_sweep.shift_plan(8, TD, 0, 4e-9)
    parameters = plan["parameters"]
    period = 2 * 8 * plan["h"] * TD
    assert plan["size"] == 267
    assert [case["name"] for case in plan["cases"]] == ["lag", "lead", "kick_down"]
    feedback = 4e-9 + dco_sweep.FEEDBACK_DELAY
    for slot, case in enumerate(plan["cases"], 1):
        assert case["feedback"] == pytest.approx(feedback)
        lead_in = period / 2 + (case["move"] * TD if case["kind"] != "kick" else 0.0)
        assert parameters[f"t_on{slot}"] == pytest.approx(feedback + lead_in)
        assert parameters[f"t_off{slot}"] - parameters[f"t_on{slot}"] == pytest.approx(40e-9)
        assert parameters[f"w{slot}"] == case["word"] and parameters[f"m{slot}"] == case["drop"]
        feedback += 2 * period + case["move"] * TD
    assert parameters["t_stop"] == pytest.approx(feedback + 32 * TD)
    assert parameters["t_on4"] > parameters["t_stop"] and parameters["w4"] == parameters["wb"]
    assert parameters["m4"] == 0


def test_shift_plan_needs_a_first_edge_near_the_release():
    with pytest.raises(SweepError):
        dco_sweep.shift_plan(8, TD, 0, 0.5e-9)
    with pytest.raises(SweepError):
        dco_sweep.shift_plan(6, TD, 0, 4e-9)


def steps_wave(t, rises, falls, low, high, ramp=20e-12):
    """A clock that ramps up at each rise and down at each fall."""
    changes = sorted([(when, 1.0) for when in rises] + [(when, 0.0) for when in falls])
    points, values, level = [0.0], [0.0], 0.0
    for when, target in changes:
        points += [when, when + ramp]
        values += [level, target]
        level = target
    points.append(t[-1] + 1e-9)
    values.append(level)
    return low + (high - low) * np.interp(t, points, values)


def shift_run(n=8, ckr_late=None, late_lsb=0.0, lost_feedback=None):
    """A shift run built from the DCO's and fbdiv's own rules, with the true
    ring step and accumulator state of every feedback edge."""
    vdd, td = 1.2, TD
    first_rise = 5e-9
    plan = dco_sweep.shift_plan(n, td, 0, first_rise)
    parameters = plan["parameters"]
    base = 0.2e-9
    t = np.arange(0, parameters["t_stop"] + 1e-9, 5e-12)
    laps = int(t[-1] / (16 * td)) + 2

    waves = dco_sweep.measure.Waveforms(time=t)
    for node in range(16):
        main = [base + (node + 16 * m) * td for m in range(laps)]
        reset = [when + 8 * td for when in main]
        rises, falls = (reset, main) if node % 2 == 0 else (main, reset)
        waves[f"v(xring.N{node})"] = steps_wave(t, rises, falls, 0.0, 0.95)
    p0 = [base + 16 * m * td + 30e-12 for m in range(laps)]
    waves["v(P0)"] = steps_wave(t, p0, [when + 8 * td for when in p0], 0.0, vdd)
    waves["v(VRING)"] = np.full_like(t, 0.95)
    waves["i(vsense)"] = np.full_like(t, 0.45e-3)

    # DCO: a code takes effect on the half period that starts three edges
    # after its request, and the states are the accumulator after each
    # arming's addition
    delay = 400e-12
    step0 = int(round((first_rise - delay - base) / td))
    toggles = sorted([(parameters[f"t_on{slot}"], parameters[f"w{slot}"], parameters[f"m{slot}"])
                      for slot in range(1, 5)]
                     + [(parameters[f"t_off{slot}"], parameters["wb"], 0) for slot in range(1, 5)])
    position, state = step0, 0
    times, after_add, words = [], [], []
    while base + position * td + delay < t[-1]:
        now = base + position * td + delay
        times.append(now)
        pending = [word for when, word, _ in toggles if when < now]
        word = parameters["wb"] if len(times) < 4 else \
            ([parameters["wb"]] + [w for when, w, _ in toggles if when < times[-4]])[-1]
        words.append(word)
        total = state + word % 128
        state = total % 128
        after_add.append(state)
        position += word // 128 + (total >= 128)
    times = np.array(times)
    steps = (times - delay - base) / td
    ahead = np.concatenate([[0], after_add[:-1]])

    # fbdiv: a reload every N rising edges, shortened by m once at the
    # first reload two rising edges after its request
    rises = np.arange(0, times.size, 2)
    reloads, index, used = [], 0, set()
    while index < times.size:
        reloads.append(index)
        length = n
        for when, _, drop in toggles:
            if drop and when not in used and times[index] > when and \
                    np.sum((times[rises] > when) & (times[rises] <= times[index])) >= 2:
                length, _ = n - drop, used.add(when)
        index += 2 * length
    reloads = np.array(reloads)
    ckr = times[reloads] + 150e-12
    if ckr_late is not None:
        ckr[ckr_late] += late_lsb * td
    if lost_feedback is not None:
        ckr = np.delete(ckr, lost_feedback)

    waves["v(CKO)"] = steps_wave(t, times[0::2] + 50e-12, times[1::2] + 50e-12, 0.0, vdd)
    waves["v(CLK_OUT)"] = steps_wave(t, times[0::2] + 100e-12, times[1::2] + 100e-12, 0.0, vdd)
    waves["v(xdco.CKP)"] = steps_wave(t, times - 300e-12, times - 300e-12 + 4 * td, 0.0, vdd)
    waves["v(CKR)"] = steps_wave(t, ckr, ckr + 2e-9, 0.0, vdd)
    for bit, vector in enumerate(bus(t, [(when - 300e-12 - 15 * td, value) for when, value in
                                         zip(times, after_add)], 7, vdd)):
        waves[f"v(xdco.F{bit})"] = vector
    truth = steps + ahead / 128
    return waves, plan, {"reloads": reloads, "truth": truth, "words": words, "times": times}


def test_whole_shift_run_known_answers():
    waves, plan, truth = shift_run()
    figures = dco_sweep.shift_analyse(waves, plan, 1.2)
    reloads = truth["reloads"]
    assert [case["name"] for case in figures["cases"]] == ["lag", "lead", "kick_down"]
    for slot, case in enumerate(figures["cases"]):
        before = np.flatnonzero(truth["times"][reloads] + 150e-12 < plan["cases"][slot]["t_on"])[-1]
        expected = (truth["truth"][reloads[before + 2]] - truth["truth"][reloads[before]]
                    - 4 * 8 * plan["h"] - plan["cases"][slot]["move"])
        assert case["error_lsb"] == pytest.approx(expected, abs=0.02)
        assert case["error_ps"] == pytest.approx(expected * TD * 1e12, abs=2)
        assert case["floor"] == 40
    # the kick down shortens half periods to H - 1, the lag's drop none
    assert figures["cases"][2]["shortest"] == pytest.approx(40, abs=0.05)
    assert figures["cases"][0]["shortest"] == pytest.approx(41, abs=0.05)


@pytest.mark.parametrize("late", [0.5, -0.7])
def test_whole_shift_run_sees_a_late_feedback_edge_with_its_sign(late):
    waves, plan, truth = shift_run()
    clean = dco_sweep.shift_analyse(waves, plan, 1.2)["cases"]
    # the edge after the first case's request by two
    before = np.flatnonzero(truth["times"][truth["reloads"]] + 150e-12
                            < plan["cases"][0]["t_on"])[-1]
    waves, plan, _ = shift_run(ckr_late=before + 2, late_lsb=late)
    moved = dco_sweep.shift_analyse(waves, plan, 1.2)["cases"]
    assert moved[0]["error_lsb"] - clean[0]["error_lsb"] == pytest.approx(late, abs=0.02)
    # that edge starts the second case, so its error shows there with the other sign
    assert moved[1]["error_lsb"] - clean[1]["error_lsb"] == pytest.approx(-late, abs=0.02)


def test_whole_shift_run_with_a_lost_feedback_edge_fails():
    waves, plan, truth = shift_run()
    before = np.flatnonzero(truth["times"][truth["reloads"]] + 150e-12
                            < plan["cases"][0]["t_on"])[-1]
    waves, plan, _ = shift_run(lost_feedback=before)
    with pytest.raises(SweepError):
        dco_sweep.shift_analyse(waves, plan, 1.2)


@pytest.mark.parametrize("n, expected", [(4, 16384), (7, 9362), (9, 7282), (15, 4369), (16, 4096)])
def test_reciprocal_is_the_controllers_table(n, expected):
    assert dco_sweep.reciprocal(n) == expected


def test_reciprocal_and_code_range_match_the_package():
    text = (ROOT / "rtl" / "orgat_pkg.sv").read_text()
    body = text[text.index("function automatic logic [14:0] recip_n"):]
    body = body[:body.index("endfunction")]
    table = {int(n): int(value) for n, value in re.findall(r"5'd(\d+):\s*recip_n = 15'd(\d+);", body)}
    table[16] = int(re.search(r"default:\s*recip_n = 15'd(\d+);", body).group(1))
    assert sorted(table) == list(range(3, 17))
    for n, value in table.items():
        assert dco_sweep.reciprocal(n) == value
    for name in ("CODE_MIN", "CODE_MAX"):
        found = re.search(rf"localparam int {name}\s*=\s*(\d+) \* 128(?: \+ (\d+))?;", text)
        assert found is not None, name
        value = int(found.group(1)) * 128 + int(found.group(2) or 0)
        assert getattr(dco_sweep, name) == value


@pytest.mark.parametrize("n", [2, 17, True, 8.0])
def test_reciprocal_refuses_other_counts(n):
    with pytest.raises(SweepError):
        dco_sweep.reciprocal(n)


def test_figure_lines_hold_the_edge_and_shift_figures():
    summary = dco_sweep.combine({4: one_run(4, [-0.9, 0.3], 3, 0.05),
                                 5: one_run(5, [0.5, 1.4], 4, 0.02)})
    lines = dco_sweep.figure_lines(dict(summary, band=0, td=TD, wall_s=10.0, core_s=20.0,
                                        shifts=SHIFTS, shift_core_s=12.0))
    assert "dco_edge_error_min_lsb = -0.450" in lines
    assert "dco_edge_error_max_lsb = 0.700" in lines
    assert "dco_edge_error_selects = 3" in lines
    assert "shift_lead_n8_ckr_error_ps = -45.0" in lines
    assert "shift_half_floor_n8_lsb = 40" in lines
    assert "dco_shift_core_s = 12" in lines


# =============================================================================
# Wall time of each run
# =============================================================================

def fake_run(folder, name, seconds):
    run = object.__new__(dco_sweep.Run)
    run.folder = folder
    run.name = name
    run.deck = f"{seconds}"
    run.raw = folder / f"{name}.raw"
    run.log_path = folder / f"{name}.log"
    return run


def test_wall_time_is_stamped_when_the_run_ends(tmp_path, monkeypatch):
    real = dco_sweep.subprocess.Popen

    def sleeper(arguments, **options):
        seconds = arguments[-1]
        return real([sys.executable, "-c", f"import time; time.sleep({seconds})"], **options)

    monkeypatch.setattr(dco_sweep.subprocess, "Popen", sleeper)
    long, short = fake_run(tmp_path, "long", 1.5), fake_run(tmp_path, "short", 0.0)
    long.start(), short.start()

    # Neither run writes its raw file, so both must fail when collected.
    for run in (long, short):
        with pytest.raises(SweepError):
            run.wait()
    assert long.wall >= 1.5
    assert short.wall < long.wall / 2
