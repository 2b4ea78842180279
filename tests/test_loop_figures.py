# =============================================================================
# test_loop_figures.py  known-answer tests of the loop bench's figure code
# =============================================================================

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
import measure  # noqa: E402
from loop import BenchError  # noqa: E402

PS = 1e-12
NS = 1e-9
T = loop.T_REF


# =============================================================================
# Lock edge, error after lock and the port check
# =============================================================================

def comparison(errors_ps):
    ref = 45 * NS + T * np.arange(len(errors_ps))
    return ref, np.asarray(errors_ps, dtype=float) * PS


def lock_after(ref, first):
    """LOCK's rise for four errors from edge index first: the controller
    raises it on the falling CKI edge after the fourth, plus the output path."""
    return [ref[first + loop.LOCK_EDGES] + T / 2 + 0.2 * NS]


SETTLING = [2000, -800, 300, 120, 90, -60, 40, 30, 20, -10, 15, 5, -20, 10, 0, 5]


def test_lock_on_time():
    ref, errors = comparison(SETTLING)
    result = loop.lock_figures(ref, errors, lock_after(ref, 3), [], True)
    assert result["settled"] == 3
    assert result["lock_cycles"] == 4
    assert result["error_after_lock"] == pytest.approx(120 * PS)
    assert result["held"] and not result["early"] and result["ok"]


def test_first_of_four_counts():
    # 240 ps on the first of the four edges must be reported, not 60 ps
    errors_ps = [2000, -800, 300, 400, 240, 60, 40, 30, 20, -10, 15, 5, -20, 10, 0, 5]
    ref, errors = comparison(errors_ps)
    result = loop.lock_figures(ref, errors, lock_after(ref, 4), [], True)
    assert result["lock_cycles"] == 5
    assert result["error_after_lock"] == pytest.approx(240 * PS)


def test_lock_edge():
    # LOCK rises after reference edge 7 when its four errors start at edge 4
    ref, errors = comparison(SETTLING)
    result = loop.lock_figures(ref, errors, lock_after(ref, 3), [], True)
    assert result["lock_edge"] == 7
    assert result["lock_time"] == pytest.approx(ref[6] + T / 2 + 0.2 * NS)


def test_lock_one_edge_early():
    # LOCK one edge early takes in the 300 ps of edge 3, so it fails
    ref, errors = comparison(SETTLING)
    result = loop.lock_figures(ref, errors, lock_after(ref, 2), [], True)
    assert result["settled"] == 3
    assert result["lock_cycles"] == 3 and result["lock_edge"] == 6
    assert result["error_after_lock"] == pytest.approx(300 * PS)
    assert result["early"] and not result["ok"]


def test_lock_one_edge_late():
    ref, errors = comparison(SETTLING)
    result = loop.lock_figures(ref, errors, lock_after(ref, 4), [], True)
    assert result["lock_cycles"] == 5
    assert result["error_after_lock"] == pytest.approx(90 * PS)
    assert not result["early"] and result["ok"]


def test_lock_before_the_port_errors_settle_fails():
    # 400 ps on the edge after the one whose falling edge raised LOCK
    bad = 4 + loop.LOCK_EDGES
    errors_ps = SETTLING[:bad] + [400] + SETTLING[bad + 1:]
    ref, errors = comparison(errors_ps)
    result = loop.lock_figures(ref, errors, lock_after(ref, 3), [], True)
    assert result["settled"] == bad + 1
    assert result["error_after_lock"] == pytest.approx(400 * PS)
    assert result["early"] and not result["ok"]
    # one edge later the 400 ps edge is still among LOCK's four, so it fails
    late = loop.lock_figures(ref, errors, lock_after(ref, 4), [], True)
    assert late["lock_cycles"] == 5
    assert late["error_after_lock"] == pytest.approx(400 * PS)
    assert late["early"] and not late["ok"]
    # four errors from the edge after it pass, with the 20 ps that follow
    clear = loop.lock_figures(ref, errors, lock_after(ref, bad + 1), [], True)
    assert clear["lock_cycles"] == bad + 2
    assert clear["error_after_lock"] == pytest.approx(20 * PS)
    assert not clear["early"] and clear["ok"]


def test_error_after_lock_either_order():
    for tail in ([-130, 90], [90, -130]):
        ref, errors = comparison(SETTLING[:14] + tail)
        result = loop.lock_figures(ref, errors, lock_after(ref, 3), [], True)
        assert result["error_after_lock"] == pytest.approx(130 * PS)


def test_port_error_leaving_the_window_fails():
    ref, errors = comparison(SETTLING[:15] + [-200])
    result = loop.lock_figures(ref, errors, lock_after(ref, 3), [], True)
    assert result["settled"] is None
    assert result["error_after_lock"] == pytest.approx(200 * PS)
    assert result["early"] and not result["ok"]


def test_lock_falling_or_low_at_the_end_fails():
    ref, errors = comparison(SETTLING)
    rise = lock_after(ref, 3)
    fallen = loop.lock_figures(ref, errors, rise, [rise[0] + 3 * T], True)
    assert not fallen["held"] and not fallen["ok"]
    low = loop.lock_figures(ref, errors, rise, [], False)
    assert not low["held"] and not low["ok"]
    # a fall before the rise is the reset level, not a loss of lock
    before = loop.lock_figures(ref, errors, rise, [1 * NS], True)
    assert before["held"] and before["ok"]


def test_lock_lines_on_time():
    ref, errors = comparison(SETTLING)
    lines = loop.lock_lines(loop.lock_figures(ref, errors, lock_after(ref, 3), [], True))
    assert "after reference edge 7" in lines[0] and "at edge 4" in lines[0]
    assert lines[1:] == ["lock_cycles = 4", "error_after_lock_ps = 120.0"]


def test_lock_lines_after_a_fall():
    # LOCK rose at edge 7 and fell two cycles later: the rise is printed,
    # the figures are not
    ref, errors = comparison(SETTLING)
    rise = lock_after(ref, 3)
    result = loop.lock_figures(ref, errors, rise, [rise[0] + 2 * T], True)
    lines = loop.lock_lines(result)
    assert "after reference edge 7" in lines[0]
    assert len(lines) == 2 and "not given" in lines[1]
    assert not any(line.startswith(("lock_cycles", "error_after_lock")) for line in lines)


def test_lock_lines_one_edge_early():
    # an early LOCK that holds prints its figures, and the row judges them
    ref, errors = comparison(SETTLING)
    lines = loop.lock_lines(loop.lock_figures(ref, errors, lock_after(ref, 2), [], True))
    assert "after reference edge 6" in lines[0]
    assert lines[1:] == ["lock_cycles = 3", "error_after_lock_ps = 300.0"]


def test_lock_lines_without_lock():
    ref, errors = comparison(SETTLING)
    lines = loop.lock_lines(loop.lock_figures(ref, errors, [], [], False))
    assert len(lines) == 1 and "never rose" in lines[0]


def test_no_lock():
    ref, errors = comparison(SETTLING)
    result = loop.lock_figures(ref, errors, [], [], False)
    assert not result["rose"] and not result["ok"] and result["lock_cycles"] is None


def test_lock_inputs_refused():
    ref, errors = comparison(SETTLING)
    with pytest.raises(BenchError):
        loop.lock_figures(ref[:-1], errors, lock_after(ref, 3), [], True)
    with pytest.raises(BenchError):
        loop.lock_figures(ref, errors, [ref[2] + T / 2], [], True)


# =============================================================================
# Edges of the behavioural blocks
# =============================================================================

TD = 60 * PS


def test_laps():
    p0 = 1 * NS + 16 * TD * np.arange(40)
    assert loop.lap_problems(p0, TD) == []
    lost = loop.lap_problems(np.delete(p0, 17), TD)
    assert len(lost) == 1 and "32.00 t_d" in lost[0]
    extra = loop.lap_problems(np.sort(np.append(p0, p0[5] + 7 * TD)), TD)
    assert len(extra) == 2


def lfsr_words(count, start=1):
    words = [start]
    for _ in range(count - 1):
        words.append(loop.lfsr_next(words[-1]))
    return words


def ring_edges(laps, start=1 * NS):
    """Rising and falling edges of the 16 taps for the given laps."""
    rises = [start + tap * TD + 16 * TD * np.arange(laps) for tap in range(16)]
    falls = [rises[(tap + 8) % 16] for tap in range(16)]
    return rises, falls


def test_taps():
    rises, falls = ring_edges(20)
    assert loop.tap_problems(rises, falls, TD) == []


def test_tap_rise_lost_or_extra():
    rises, falls = ring_edges(20)
    lost = [np.delete(times, 7) if tap == 5 else times for tap, times in enumerate(rises)]
    problems = loop.tap_problems(lost, falls, TD)
    assert any("P6 rose" in problem and "2.00 t_d after P4" in problem for problem in problems)
    extra = [np.sort(np.append(times, times[3] + 0.5 * TD)) if tap == 11 else times
             for tap, times in enumerate(rises)]
    assert any("0.50 t_d after P11" in problem for problem in loop.tap_problems(extra, falls, TD))


def test_tap_fall_lost_or_moved():
    rises, falls = ring_edges(20)
    lost = [np.delete(times, 9) if tap == 2 else times for tap, times in enumerate(falls)]
    problems = loop.tap_problems(rises, lost, TD)
    assert len(problems) == 1 and problems[0].startswith("P10 rose") and "P2 falling" in problems[0]
    moved = [times + (0.4 * TD if tap == 13 else 0) for tap, times in enumerate(falls)]
    problems = loop.tap_problems(rises, moved, TD)
    assert all("P13 fell" in problem or "P5 rose" in problem for problem in problems)
    assert sum("P13 fell" in problem for problem in problems) == 20


def test_taps_swapped():
    rises, falls = ring_edges(4)
    rises[3], rises[4] = rises[4], rises[3]
    problems = loop.tap_problems(rises, falls, TD)
    assert any("P4 rose" in problem and "after P2" in problem for problem in problems)


def counter_run(words, lap=16 * TD, delay=3 * TD):
    """Bit edges of a counter that takes each word delay after its clock,
    and the lap samples between."""
    clocks = 1 * NS + lap * np.arange(len(words))
    bit_edges = [[] for _ in range(8)]
    for index in range(1, len(words)):
        for bit in range(8):
            if (words[index - 1] ^ words[index]) >> bit & 1:
                bit_edges[bit].append(clocks[index] + delay)
    return clocks + delay + TD, bit_edges


def test_counter_bits():
    words = lfsr_words(30)
    samples, bit_edges = counter_run(words)
    assert loop.counter_bit_problems(words, samples, bit_edges, "A") == []


def test_counter_bit_update_lost():
    # as on B in design failures 7.12: bits 1 and 3 miss the update to 0x0C
    # and show it one lap late
    words = [0x03, 0x06, 0x0C, 0x19, 0x32, 0x64]
    samples, bit_edges = counter_run(words)
    for bit in (1, 3):
        bit_edges[bit] = [moment + 16 * TD if samples[1] < moment <= samples[2] else moment
                          for moment in bit_edges[bit]]
    problems = loop.counter_bit_problems(words, samples, bit_edges, "B")
    assert [problem.split(", before")[0] for problem in problems] == [
        "B1 changed 0 times in lap 2, 1 expected", "B1 changed 1 times in lap 3, 0 expected",
        "B3 changed 0 times in lap 2, 1 expected", "B3 changed 1 times in lap 3, 0 expected"]


def test_counter_bit_glitch():
    words = lfsr_words(12)
    samples, bit_edges = counter_run(words)
    bit_edges[6] = sorted(bit_edges[6] + [samples[4] + 2 * TD, samples[4] + 3 * TD])
    problems = loop.counter_bit_problems(words, samples, bit_edges, "A")
    assert len(problems) == 1 and problems[0].startswith("A6 changed 2 times in lap 5")


def test_logged_changes():
    changes = loop.logged_changes((CASES / "loop_settle_outputs_log.txt").read_text())
    assert changes["CKO"] == [(0.0, 0), (pytest.approx(47014.0 * PS), 1),
                              (pytest.approx(49522.0 * PS), 0)]
    assert changes["LOCK"] == [(0.0, 0), (pytest.approx(365327.0 * PS), 1)]
    assert changes["RUN"] == [(0.0, 0), (pytest.approx(2478.0 * PS), 1)]
    assert changes["CAL_FAIL"] == [(0.0, 0)]


def test_logged_changes_garbled():
    with pytest.raises(BenchError):
        loop.logged_changes((CASES / "loop_settle_outputs_garbled.txt").read_text())


LATENCY = 150 * PS


def test_output_changes_reach_their_node():
    changes = [(0.0, 0), (10 * NS, 1), (12 * NS, 0), (14 * NS, 1)]
    rises = [10 * NS + 40 * PS, 14 * NS + 40 * PS]
    falls = [12 * NS + 45 * PS]
    assert loop.output_problems("CKO", changes, rises, falls, LATENCY, 1 * NS) == []


def test_output_change_lost():
    changes = [(0.0, 0), (10 * NS, 1), (12 * NS, 0), (14 * NS, 1)]
    problems = loop.output_problems("CKO", changes, [10 * NS + 40 * PS], [12 * NS + 45 * PS],
                                    LATENCY, 1 * NS)
    assert problems == ["CKO change to 1 at 14.000 ns never reached its node"]


def test_output_change_late_wrong_or_extra():
    changes = [(0.0, 0), (10 * NS, 1), (12 * NS, 0)]
    late = loop.output_problems("CKR", changes, [10 * NS + 400 * PS], [12 * NS + 45 * PS],
                                LATENCY, 1 * NS)
    assert len(late) == 2 and "never reached" in late[0] and "rose at 10.400" in late[1]
    wrong = loop.output_problems("CKR", changes, [10 * NS + 40 * PS, 12 * NS + 45 * PS], [],
                                 LATENCY, 1 * NS)
    assert len(wrong) == 2 and "change to 0 at 12.000" in wrong[0]
    extra = loop.output_problems("LOCK", changes, [10 * NS + 40 * PS, 20 * NS],
                                 [12 * NS + 45 * PS, 19 * NS], LATENCY, 1 * NS)
    assert extra == ["LOCK fell at 19.000 ns with no change of the logic",
                     "LOCK rose at 20.000 ns with no change of the logic"]


def test_vring_excursion():
    t = np.linspace(0, 100 * NS, 1001)
    v = 0.856 + 0.002 * np.sin(t / (5 * NS)) * (t > 20 * NS) - 0.01 * (t < 10 * NS)
    low, high = loop.vring_excursion({"time": t, "v(VRING)": v}, 20 * NS)
    assert low == pytest.approx(0.854, abs=2e-5) and high == pytest.approx(0.858, abs=2e-5)
    with pytest.raises(BenchError):
        loop.vring_excursion({"time": t, "v(VRING)": v}, 200 * NS)


def test_stage_sensitivity():
    # the tt ring fits: 70.19 ps at 0.8563 V and 65.42 ps at 0.8761 V
    base = {"td": 70.19 * PS, "vring": 0.8563}
    moved = {"td": 65.42 * PS, "vring": 0.8761}
    assert loop.stage_sensitivity(base, moved) == pytest.approx(-0.003432, abs=2e-6)
    assert loop.stage_sensitivity(moved, base) == pytest.approx(-0.003682, abs=2e-6)
    lower = {"td": 75.60 * PS, "vring": 0.8365}
    assert loop.stage_sensitivity(base, lower) == pytest.approx(-0.003892, abs=2e-6)


def test_stage_sensitivity_refused():
    base = {"td": 70.19 * PS, "vring": 0.8563}
    with pytest.raises(BenchError):
        loop.stage_sensitivity(base, {"td": 70.0 * PS, "vring": 0.8565})
    with pytest.raises(BenchError):
        loop.stage_sensitivity(base, {"td": 72.0 * PS, "vring": 0.8763})
    with pytest.raises(BenchError):
        loop.stage_sensitivity(base, {"td": float("nan"), "vring": 0.8763})
    with pytest.raises(BenchError):
        loop.stage_sensitivity(base, {"td": 65.0 * PS, "vring": float("nan")})


def test_lfsr_sequence():
    words = lfsr_words(300)
    # x^7 + x^6 + 1 is maximal: 127 states, then the start again
    assert len(set(words[:127])) == 127
    assert words[127] == words[0]
    assert words[:8] == [0x01, 0x02, 0x04, 0x08, 0x10, 0x20, 0x41, 0x03]
    assert loop.lfsr_next(0x40) == 0x01
    assert loop.lfsr_next(0x28) == 0x51
    assert loop.lfsr_next(0x68) == 0x50


def test_counter_words():
    words = lfsr_words(30)
    assert loop.counter_problems(words, "A") == []
    assert len(loop.counter_problems(words[:10] + words[11:], "A")) == 1
    assert len(loop.counter_problems(words[:10] + [words[9]] + words[10:], "B")) == 1


def test_counter_start():
    # the word after the first edge is one step on from the held 0x01
    words = lfsr_words(30)[1:]
    assert loop.counter_start_problems(words, "A") == []
    # a counter that missed the first edge (ss_hot, failure note 7.15)
    missed = loop.counter_start_problems(lfsr_words(30), "A")
    assert len(missed) == 1 and "0x01" in missed[0] and "0x02 expected" in missed[0]
    # one that took an extra edge, on counter B
    extra = loop.counter_start_problems(lfsr_words(30)[2:], "B")
    assert len(extra) == 1 and "counter B read 0x04" in extra[0]
    assert loop.counter_start_problems([], "A") == ["counter A has no word after the ring's "
                                                    "first lap"]


def test_tap_edges_from_a_parked_level():
    # P0 parks at 0.41 V of 1.14 V, as at ss_hot, rises at 3.0 ns, falls
    # to 0 V at 3.5 ns and rises again at 4.0 ns; P8 parks high, falls at
    # 3.0 ns and rises at 3.5 ns
    t = np.linspace(0, 5 * NS, 5001)
    p0 = np.where(t > 3 * NS, 1.14, 0.41)
    p0 = np.where((t > 3.5 * NS) & (t < 4 * NS), 0.0, p0)
    p8 = np.where((t > 3 * NS) & (t < 3.5 * NS), 0.0, 0.73)
    p8 = np.where(t > 3.5 * NS, 1.14, p8)
    waves = {"time": t, "v(P0)": p0, "v(P8)": p8}
    waves.update({f"v(P{tap})": np.zeros_like(t) for tap in range(16) if tap not in (0, 8)})
    rises = loop.tap_edges(waves, 1.14, "rise")
    falls = loop.tap_edges(waves, 1.14, "fall")
    assert np.allclose(rises[0], [3 * NS, 4 * NS], atol=2e-12)
    assert np.allclose(rises[8], [3.5 * NS], atol=2e-12)
    assert np.allclose(falls[0], [3.5 * NS], atol=2e-12)
    assert np.allclose(falls[8], [3 * NS], atol=2e-12)
    assert all(rises[tap].size == 0 for tap in range(16) if tap not in (0, 8))
    # the edge finder with its hysteresis misses the first P0 edge
    assert loop.edges(waves, "P0", 1.14).size == 1
    with pytest.raises(KeyError):
        loop.tap_edges({"time": t, "v(P0)": p0}, 1.14, "rise")


def test_half_periods():
    code = 42.0
    cko = 2 * NS + code * TD * np.arange(60)
    assert loop.half_period_problems(cko, TD, [code], 8) == []
    lost = loop.half_period_problems(np.delete(cko, 30), TD, [code], 8)
    assert len(lost) == 1 and "84.00 t_d" in lost[0]
    # the sliver is caught, the 39 t_d left of that half period is a legal one
    extra = loop.half_period_problems(np.sort(np.append(cko, cko[10] + 3 * TD)), TD, [code], 8)
    assert len(extra) == 1 and "3.00 t_d" in extra[0]
    # a one-shot delay of H/N on each half period stays inside
    stretched = 2 * NS + code * (1 + 1 / 8) * TD * np.arange(20)
    assert loop.half_period_problems(stretched, TD, [code], 8) == []


def test_divider_counts():
    cko = 2 * NS + 84 * TD * np.arange(100)
    for n in (8, 4):
        ckr = cko[::n] + 10 * PS
        assert loop.divider_problems(cko, ckr, n) == []
        assert len(loop.divider_problems(cko, np.delete(ckr, 3), n)) == 1
        extra = loop.divider_problems(cko, np.sort(np.append(ckr, cko[2 * n + 1])), n)
        assert len(extra) == 1 and extra[0].startswith("1 CKO periods")
    # a drop of N/2 counts is allowed once, more is not
    ckr = np.concatenate((cko[:17:8], cko[20::8])) + 10 * PS
    assert loop.divider_problems(cko, ckr, 8) == []
    ckr = np.concatenate((cko[:17:8], cko[19::8])) + 10 * PS
    assert len(loop.divider_problems(cko, ckr, 8)) == 1


def test_codes_from_log():
    codes = loop.codes_from_log((CASES / "loop_settle_log.txt").read_text())
    assert codes == pytest.approx([42 + 5 / 128, 41 + 96 / 128])


def test_codes_from_garbled_log():
    with pytest.raises(BenchError):
        loop.codes_from_log((CASES / "loop_garbled_log.txt").read_text())


def test_shift_from_log():
    # the first shift and the request after it, not the later ones
    shift = loop.shift_from_log((CASES / "loop_shift_log.txt").read_text())
    assert shift["count"] == 318 and shift["error"] == 30
    assert shift["time"] == pytest.approx(64 * NS)
    assert shift["request"] == pytest.approx(84 * NS)
    assert shift["code"] == pytest.approx(69 + 20 / 128) and shift["m"] == 0


def test_shift_from_log_without_shift():
    assert loop.shift_from_log((CASES / "loop_settle_log.txt").read_text()) is None


@pytest.mark.parametrize("name", ["loop_shift_garbled_log.txt", "loop_shift_no_request_log.txt",
                                  "loop_shift_request_garbled_log.txt"])
def test_shift_from_log_refused(name):
    with pytest.raises(BenchError):
        loop.shift_from_log((CASES / name).read_text())


def test_shift_landing_takes_the_second_comparison():
    ref = 43.5 * NS + 40 * NS * np.arange(8)
    errors = np.array([1983, 2049, 17183, -150, 60, 20, -10, 5]) * PS
    shift = {"request": 84 * NS}
    # comparisons at 83.5 and 123.5 ns lie before and after the request, so
    # the first after it (123.5) holds part and the second (163.5) all
    assert loop.shift_landing(shift, ref, errors) == (4, pytest.approx(-150 * PS))
    shift = {"request": 83 * NS}
    assert loop.shift_landing(shift, ref, errors) == (3, pytest.approx(17183 * PS))


def test_shift_landing_past_the_end():
    ref = 43.5 * NS + 40 * NS * np.arange(3)
    with pytest.raises(BenchError):
        loop.shift_landing({"request": 84 * NS}, ref, np.zeros(3))


# =============================================================================
# Timeline over the reference period
# =============================================================================

FIT = {"t_ca": -60 * PS, "t_out": 237 * PS, "cko_to_ckf": 248 * PS, "t_ckr": 88 * PS,
       "first_arm": 2, "ref_rise": 307 * PS, "ref_fall": 316 * PS, "t_start": 62 * PS}


def first_feedback(plan, td):
    """CKR's first edge from the timeline's own DRSTN and ring phase."""
    lap = 16 * td
    values = plan["values"]
    to_ca = FIT["ref_fall"] + loop.BRIDGE + FIT["t_start"] + FIT["t_ca"]
    drstn = values["t_f2"] + FIT["ref_fall"] + loop.BRIDGE
    ca = values["t_f1"] + to_ca + lap * np.arange(200)
    arm = ca[ca > drstn][FIT["first_arm"] - 1]
    return arm + 8 * td - FIT["t_ca"] + FIT["t_out"] + FIT["cko_to_ckf"] + FIT["t_ckr"]


@pytest.mark.parametrize("lag_ns", [-20, -13.3, -5, -1, 0, 0.3, 2, 2.6, 3, 4, 11.7, 19.9])
def test_every_start_phase(lag_ns):
    td = 59.5 * PS
    plan = loop.timeline(td, FIT, lag_ns * NS, loop.BRIDGE, loop.BRIDGE, 16, 3 * NS)
    values = plan["values"]
    assert loop.T_R2 + 1 * NS <= values["t_f2"] < plan["compare"] - 0.25 * NS
    assert loop.T_F1 <= values["t_f1"] < loop.T_F1 + 16 * td
    assert values["t_f1"] + 0.2 * NS < values["t_r2"]
    lag = first_feedback(plan, td) - (plan["compare"] + FIT["ref_rise"])
    assert loop.wrapped_lag(lag - lag_ns * NS) == pytest.approx(0, abs=0.05 * PS)


@pytest.mark.parametrize("lag_ns", [-20, -13.3, -5, -1, 0, 0.3, 2, 2.6, 3, 4, 11.7, 19.9])
def test_regular_start(lag_ns):
    td = 59.5 * PS
    plan = loop.timeline(td, FIT, lag_ns * NS, loop.BRIDGE, loop.BRIDGE, 16, 3 * NS,
                         regular=True)
    values = plan["values"]
    # START's cycle is the grid lengthened by less than a lap, R2 sits half
    # a period before DRSTN, and only the comparison moves
    assert 0 <= values["t_f2"] - values["t_f1"] - loop.T_REF < 16 * td
    assert values["t_f2"] - values["t_r2"] == pytest.approx(loop.T_REF / 2)
    assert loop.T_F1 <= values["t_f1"] and values["t_r1"] < values["t_f1"]
    assert values["t_f2"] + 0.25 * NS < plan["compare"] <= values["t_f2"] + loop.T_REF + 0.25 * NS
    lag = first_feedback(plan, td) - (plan["compare"] + FIT["ref_rise"])
    assert loop.wrapped_lag(lag - lag_ns * NS) == pytest.approx(0, abs=0.05 * PS)


def test_regular_start_shortens_the_counted_cycle():
    # CA edge to CKR 8 t_d + 60 + 237 + 248 + 88 = 1109 ps, DRSTN edge to the
    # arming 1.7 laps + 316 + 1 = 1935.4 ps, so a 2 ns lag seen through the
    # 307 ps input path puts the comparison 307 + 2000 - 1109 - 1935.4 =
    # -737.4 ps, that is 737.4 ps after DRSTN, and the cycle from R2 holds
    # 20.7374 ns
    plan = loop.timeline(59.5 * PS, FIT, 2 * NS, loop.BRIDGE, loop.BRIDGE, 16, 3 * NS,
                         regular=True)
    values = plan["values"]
    assert plan["compare"] - values["t_f2"] == pytest.approx(0.7374 * NS, abs=0.1 * PS)
    assert plan["compare"] - values["t_r2"] == pytest.approx(20.7374 * NS, abs=0.1 * PS)


def test_default_lag_keeps_the_grid():
    plan = loop.timeline(59.5 * PS, FIT, 2 * NS, loop.BRIDGE, loop.BRIDGE, 16, 3 * NS)
    assert plan["compare"] == pytest.approx(45 * NS)
    assert plan["stop"] == pytest.approx(648 * NS)


def test_wrapped_lag():
    assert loop.wrapped_lag(25 * NS) == pytest.approx(-15 * NS)
    assert loop.wrapped_lag(-20 * NS) == pytest.approx(-20 * NS)
    assert loop.wrapped_lag(20 * NS) == pytest.approx(-20 * NS)
    assert loop.wrapped_lag(-3 * NS) == pytest.approx(-3 * NS)


# =============================================================================
# Bench parameters and written files
# =============================================================================

def test_ctrl_word_and_code():
    assert loop.ctrl_word(8) == 0x85
    assert loop.ctrl_word(5) == 0x55
    assert loop.code_of(59.47 * PS, 8) == 5381
    assert loop.code_of(59.47 * PS, 4) == 10762


def test_arguments(monkeypatch):
    monkeypatch.delenv("LOOP_N", raising=False)
    monkeypatch.delenv("LOOP_LAG_PS", raising=False)
    arguments = loop.bench_arguments([])
    assert arguments.n == 8 and arguments.lag_ps == pytest.approx(2000)
    monkeypatch.setenv("LOOP_N", "5")
    monkeypatch.setenv("LOOP_LAG_PS", "-12500")
    arguments = loop.bench_arguments([])
    assert arguments.n == 5 and arguments.lag_ps == pytest.approx(-12500)
    assert loop.bench_arguments(["--n", "7"]).n == 7
    with pytest.raises(BenchError):
        loop.bench_arguments(["--n", "9"])
    with pytest.raises(BenchError):
        loop.bench_arguments(["--lag-ps", "nan"])
    monkeypatch.setenv("LOOP_N", "eight")
    with pytest.raises(BenchError):
        loop.bench_arguments([])


def test_state_lines_take_every_node():
    state = {"vring": 0.9591, "nodes": {"nb": 0.412, "amp.out": 0.7, "xcd.1": 0.9591}}
    lines = loop.state_lines(state, [("xtop.xldo", "xtop.VRING")], "ic")
    text = " ".join(lines)
    assert "v(xtop.VRING)=0.959100" in text
    assert "v(xtop.xldo.nb)=0.412000" in text
    assert "v(xtop.xldo.amp.out)=0.700000" in text
    assert all(line.startswith(("*", ".ic")) for line in lines if line)
    both = loop.state_lines(state, [("xldo0", "vreg0"), ("xldo1", "vreg1")], "nodeset")
    text = " ".join(both)
    assert "v(xldo0.nb)=0.412000" in text and "v(xldo1.nb)=0.412000" in text
    assert "v(vreg1)=0.959100" in text
    assert all(line.startswith(("*", ".nodeset")) for line in both if line)


def test_parameter_lines():
    corner = {"temp": -40.0, "vdd": 1.26}
    lines = loop.parameter_lines(corner, {"t_f2": 44.16e-9}, stop=648e-9)
    assert ".temp -40" in lines
    assert any(line.startswith(".param vsup") and line.endswith("1.26") for line in lines)
    assert any(line.startswith(".param t_f2") and "4.416e-08" in line for line in lines)
    assert ".csparam t_stop = {t_stop}" in lines
    assert not any("csparam" in line for line in loop.parameter_lines(corner, {}))


# =============================================================================
# Controller power estimate
# =============================================================================

def test_stat_cells():
    cells = loop.stat_cells((CASES / "loop_yosys_stat.txt").read_text())
    assert cells == {"sg13g2_nand2_1": 8, "sg13g2_dfrbpq_1": 4}
    with pytest.raises(BenchError):
        loop.stat_cells((CASES / "loop_garbled_log.txt").read_text())


def test_liberty_energies():
    energies = loop.liberty_energies((CASES / "loop_cells.lib").read_text())
    energy, leakage = energies["sg13g2_nand2_1"]
    assert energy == pytest.approx(0.020e-12)
    assert leakage == pytest.approx(100e-12)
    energy, leakage = energies["sg13g2_dfrbpq_1"]
    assert energy == pytest.approx(0.050e-12)
    assert leakage == pytest.approx(1000e-12)


def test_controller_power(monkeypatch, tmp_path):
    monkeypatch.setattr(loop, "synthesised_cells",
                        lambda folder: {"sg13g2_nand2_1": 8, "sg13g2_dfrbpq_1": 4})
    power = loop.controller_power(tmp_path, CASES / "loop_cells.lib")
    load = 0.5 * loop.CTRL_LOAD * 1.2 ** 2
    dynamic = (8 * loop.CTRL_ACTIVITY * (0.020e-12 + load) + 4 * 2 * (0.050e-12 + load)) * 25e6
    assert power == pytest.approx(dynamic + 8 * 100e-12 + 4 * 1000e-12)
    monkeypatch.setattr(loop, "synthesised_cells", lambda folder: {"sg13g2_nokit_1": 1})
    with pytest.raises(BenchError):
        loop.controller_power(tmp_path, CASES / "loop_cells.lib")


# =============================================================================
# Delay fit and saved runs
# =============================================================================

def square(t, rises, falls=(), vdd=1.2, ramp=20 * PS):
    """A logic wave that crosses vdd/2 at each given rise and fall."""
    points = sorted([(moment, 1) for moment in rises] + [(moment, 0) for moment in falls])
    times, levels, level = [0.0], [0.0], 0
    for moment, new in points:
        times += [moment - ramp / 2, moment + ramp / 2]
        levels += [level * vdd, new * vdd]
        level = new
    times.append(t[-1])
    levels.append(level * vdd)
    return np.interp(t, times, levels)


def delay_waves(clk_out_to_ckr=287 * PS, clk_out=True):
    td = 70 * PS
    lap = 16 * td
    t = np.arange(0, 20 * NS, 1 * PS)
    ca = 0.6 * NS + lap * np.arange(17)
    p8 = ca + 8 * td
    cko_rise = p8[4] + 71.5 * PS + 2 * 35.6 * td * np.arange(3)
    cko_fall = cko_rise + 35.6 * td
    ckf = cko_rise + 248 * PS
    ckr = ckf[:1] + 189 * PS
    waves = {"time": t}
    waves["v(CA)"] = square(t, ca, ca + lap / 2)
    waves["v(P8)"] = square(t, p8, p8 + lap / 2)
    waves["v(CKO)"] = square(t, cko_rise, cko_fall)
    waves["v(CKF)"] = square(t, ckf, ckf + 2 * NS)
    waves["v(CKR)"] = square(t, ckr, ckr + 3 * NS)
    waves["v(CLK_OUT)"] = square(t, ckr - clk_out_to_ckr if clk_out else [], [])
    waves["v(DRSTN)"] = square(t, [3 * NS])
    waves["v(START)"] = square(t, [0.5 * NS])
    waves["v(A1)"] = square(t, [ca[0] + 112 * PS])
    waves["v(REF_CLK)"] = square(t, [0.7 * NS], [10 * NS])
    waves["v(CKI)"] = square(t, [1.007 * NS], [10.316 * NS])
    return waves, td


def test_delay_figures():
    waves, td = delay_waves()
    fit = loop.delay_figures(waves, 1.2, td, loop.code_of(td, 8))
    assert fit["ref_rise"] == pytest.approx(307 * PS, abs=0.5 * PS)
    assert fit["ref_fall"] == pytest.approx(316 * PS, abs=0.5 * PS)
    assert fit["t_out"] == pytest.approx(71.5 * PS, abs=0.5 * PS)
    assert fit["t_ckr"] == pytest.approx(189 * PS, abs=0.5 * PS)
    # REF_CLK to CKI 307 ps less CLK_OUT to CKR 287 ps
    assert fit["static_offset"] == pytest.approx(20 * PS, abs=0.5 * PS)
    slow, _ = delay_waves(clk_out_to_ckr=347 * PS)
    assert loop.delay_figures(slow, 1.2, td, 4559)["static_offset"] == \
        pytest.approx(-40 * PS, abs=0.5 * PS)


def test_delay_figures_without_clk_out():
    waves, td = delay_waves(clk_out=False)
    with pytest.raises((BenchError, measure.MeasureError)):
        loop.delay_figures(waves, 1.2, td, 4559)


def test_saved_plan(tmp_path):
    lines = loop.parameter_lines({"temp": 25.0, "vdd": 1.2},
                                 {"t_r3": 45e-9, "t_f2": 41.216e-9}, stop=445.5e-9)
    (tmp_path / "loop_param.sp").write_text("\n".join(lines))
    plan = loop.saved_plan(tmp_path, 8)
    assert plan["compare"] == pytest.approx(45e-9)
    assert plan["values"]["t_f2"] == pytest.approx(41.216e-9)
    assert plan["values"]["t_stop"] == pytest.approx(445.5e-9)
    assert plan["n"] == 8
    (tmp_path / "loop_param.sp").write_text("\n".join(line for line in lines
                                                      if "t_r3" not in line))
    with pytest.raises(BenchError):
        loop.saved_plan(tmp_path, 8)
    (tmp_path / "loop_param.sp").write_text(".param t_r3 = 4.5e-8x\n")
    with pytest.raises(BenchError):
        loop.saved_plan(tmp_path, 8)


def test_held_lines_leave_out_sources_and_the_regulator():
    state = {"vring": 0.9591, "nodes": {"nb": 0.412, "pg": 0.67}}
    waves = measure.Waveforms(**{
        "v(VRING)": np.array([0.95]), "v(xldo.nb)": np.array([0.41]),
        "v(xldo.PG)": np.array([0.66]), "v(cko)": np.array([1.5e-5]),
        "v(xdco.xmx10.net1)": np.array([-2e-6]), "v(hi3)": np.array([1.14]),
        "v(start_src)": np.array([0.0]), "v(vdda)": np.array([1.14]),
        "v(xldo.xrf.dt)": np.array([0.0]), "i(vdd)": np.array([1e-3]),
        "v(n.xring.xt1.xmn2.nsg13_lv_nmos#noi)": np.array([0.0]),
        "v(xring.n4)": np.array([0.95])})
    text = " ".join(loop.held_lines(waves, state))
    assert "v(cko)=0.000015" in text
    assert "v(xdco.xmx10.net1)=-0.000002" in text
    assert "v(xring.n4)=0.950000" in text
    for absent in ("vring", "xldo", "hi3", "start_src", "vdda", "#noi", "i(vdd"):
        assert absent not in text


def test_held_lines_need_nodes():
    state = {"vring": 0.9591, "nodes": {"nb": 0.412}}
    waves = measure.Waveforms(**{"v(VRING)": np.array([0.95]), "v(vdd)": np.array([0.0])})
    with pytest.raises(BenchError):
        loop.held_lines(waves, state)


# =============================================================================
# Wall time of each run
# =============================================================================

def fake_run(folder, name, seconds):
    run = object.__new__(loop.Run)
    run.folder = folder
    run.name = name
    run.deck = f"{seconds}"
    run.raw = folder / f"{name}.raw"
    return run


def test_wall_time_is_stamped_when_the_run_ends(tmp_path, monkeypatch):
    real = loop.subprocess.Popen

    def sleeper(arguments, **options):
        seconds = arguments[-1]
        return real([sys.executable, "-c", f"import time; time.sleep({seconds})"], **options)

    monkeypatch.setattr(loop.subprocess, "Popen", sleeper)
    long, short = fake_run(tmp_path, "long", 1.5), fake_run(tmp_path, "short", 0.0)
    long.start(), short.start()

    # Neither run writes its raw file, so both must fail when collected.
    for run in (long, short):
        with pytest.raises(BenchError):
            run.wait()
    assert long.wall >= 1.5
    assert short.wall < long.wall / 2
