# ============================================================================
# test_stamp.py          Capture word decoder and bench post-processing
# ============================================================================

import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import stamp  # noqa: E402


# ---- Helpers ---------------------------------------------------------------

STATES = [0x01]
for _ in range(126):
    STATES.append(stamp.lfsr_next(STATES[-1]))


def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


def run(position, length=8):
    return [1 if (position - i) % 16 < length else 0 for i in range(16)]


def word(lap, position, a_turned=True, b_turned=False, taps=None):
    """Capture word as the hardware leaves it at this lap and position.

    Counter A may or may not have turned over in positions 0..6, and counter
    B in positions 8..14. The flags pick which.
    """
    if position < 7:
        a = lap if a_turned else lap - 1
        b = lap - 1
    elif position < 8:
        a, b = lap, lap - 1
    elif position < 15:
        a = lap
        b = lap if b_turned else lap - 1
    else:
        a, b = lap, lap
    taps = run(position) if taps is None else taps
    return taps + bits(STATES[a % 127], 7) + bits(STATES[b % 127], 7)


def write_words(path, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{v:.6e}" for v in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# ---- Lap counter -----------------------------------------------------------

def test_lfsr_known_states():
    assert STATES[:9] == [0x01, 0x02, 0x04, 0x08, 0x10, 0x20, 0x41, 0x03, 0x06]
    assert stamp.lfsr_next(0x40) == 0x01
    assert stamp.lfsr_next(0x60) == 0x40


def test_lfsr_period_and_index():
    assert len(set(STATES)) == 127
    assert stamp.lfsr_next(STATES[-1]) == 0x01
    assert stamp.lap_index(0x01) == 0
    assert stamp.lap_index(0x02) == 1
    assert stamp.lap_index(0x41) == 6
    assert stamp.lap_index(0x03) == 7
    assert stamp.STAMPS == 2032


def test_lap_table_matches_controller_package():
    # The controller decodes the same counter, so its generated table and
    # counter width must agree with this one entry for entry.
    text = (ROOT / "rtl" / "orgat_pkg.sv").read_text()
    width = re.search(r"localparam\s+int\s+LAP_BITS\s*=\s*(\d+)\s*;", text)
    assert width and int(width.group(1)) == stamp.LAP_BITS
    table = {int(state, 16): int(index) for state, index in
             re.findall(r"\d+'h([0-9a-f]+):\s+lap_index = \d+'d(\d+);", text)}
    assert table == stamp.LAP_INDEX


def test_lock_up_state_raises():
    with pytest.raises(ValueError):
        stamp.lap_index(0x00)


# ---- Known answers ---------------------------------------------------------

@pytest.mark.parametrize("position", range(16))
def test_each_position(position):
    assert stamp.decode(word(37, position)) == 16 * 37 + position


@pytest.mark.parametrize("position", range(16))
def test_counter_in_transition_is_ignored(position):
    # Whatever the counter that is not read holds, the stamp must not move.
    expected = 16 * 100 + position
    for a_turned in (False, True):
        for b_turned in (False, True):
            assert stamp.decode(word(100, position, a_turned, b_turned)) == expected


def test_counter_a_read_in_middle_window():
    good = word(50, 9)
    wrong_a = good[:16] + bits(STATES[51], 7) + good[23:]
    assert stamp.decode(wrong_a) == 16 * 51 + 9


def test_counter_b_read_near_wrap():
    good = word(50, 15)
    wrong_b = good[:23] + bits(STATES[49], 7)
    assert stamp.decode(wrong_b) == 16 * 49 + 15
    early = word(50, 2)
    assert stamp.decode(early) == 16 * 50 + 2
    wrong_early = early[:23] + bits(STATES[50], 7)
    assert stamp.decode(wrong_early) == 16 * 51 + 2


# ---- Wrap ------------------------------------------------------------------

def test_rises_one_lsb_per_tap_over_every_stamp():
    previous = stamp.decode(word(0, 0))
    for step in range(1, 2032 + 40):
        current = stamp.decode(word(step // 16, step % 16))
        assert stamp.difference(current, previous) == 1
        previous = current


def test_counter_wrap_gives_stamp_zero():
    assert stamp.decode(word(126, 15)) == 2031
    assert stamp.decode(word(127, 0)) == 0
    assert stamp.decode(word(127, 2)) == 2


def test_difference_is_signed_both_orders():
    assert stamp.difference(5, 2027) == 10
    assert stamp.difference(2027, 5) == -10
    assert stamp.difference(1000, 100) == 900
    assert stamp.difference(100, 1000) == -900


def test_difference_wraps_at_half_the_stamps():
    assert stamp.difference(1015, 0) == 1015
    assert stamp.difference(1016, 0) == -1016
    assert stamp.difference(1100, 0) == -932


# ---- Bubbles and tap edges -------------------------------------------------

@pytest.mark.parametrize("flip", range(16))
def test_single_bubble(flip):
    taps = run(9)
    taps[flip] ^= 1
    assert stamp.tap_position(taps) in (8, 9, 10)
    if flip in (4, 5, 6, 7, 12, 13, 14, 15):
        assert stamp.tap_position(taps) == 9


def test_tap_edge_samples():
    assert stamp.tap_position(run(5, 9)) == 5
    assert stamp.tap_position(run(5, 7)) == 5
    assert stamp.tap_position(run(5, 10)) == 5


# ---- Garbled input ---------------------------------------------------------

@pytest.mark.parametrize("length", [0, 16, 29, 31, 32])
def test_wrong_length_raises(length):
    with pytest.raises(ValueError):
        stamp.decode([0] * length)


@pytest.mark.parametrize("taps", [
    [0] * 16,
    [1] * 16,
    [1, 0] * 8,
    [1, 1, 1, 1, 0, 0, 0, 0] * 2,
    run(3, 3),
    run(3, 13),
])
def test_impossible_tap_code_raises(taps):
    with pytest.raises(ValueError):
        stamp.decode(taps + bits(0x02, 7) + bits(0x01, 7))


def test_two_bubbles_raise():
    taps = run(9)
    taps[5] ^= 1
    taps[13] ^= 1
    with pytest.raises(ValueError):
        stamp.tap_position(taps)


def test_non_binary_bit_raises():
    bad = word(3, 5)
    bad[20] = 2
    with pytest.raises(ValueError):
        stamp.decode(bad)


def test_stopped_counter_raises():
    bad = word(3, 6)[:16] + [0] * 14
    with pytest.raises(ValueError):
        stamp.decode(bad)


# ---- Sweep check -----------------------------------------------------------

def test_sweep_known_staircase():
    stamps = [34, 51, 68, 86, 103]
    assert stamp.check_sweep(stamps, 17.25, 2) == 0


def test_sweep_allows_one_lsb_at_tap_edge():
    assert stamp.check_sweep([34, 50, 69, 86], 17.25, 2) == 0
    assert stamp.check_sweep([34, 49, 68], 17.25, 2) == 1
    assert stamp.check_sweep([34, 54, 71], 17.25, 2) == 1


def test_sweep_catches_lost_lap_and_double_step():
    assert stamp.check_sweep([34, 51, 52, 69], 17.25, 2) == 1
    assert stamp.check_sweep([34, 51, 85, 102], 17.25, 2) == 1
    assert stamp.check_sweep([18, 35, 52], 17.25, 2) == 1


def test_sweep_across_stamp_wrap():
    assert stamp.check_sweep([2022, 7, 24], 17.25, 126) == 0


# ---- Waveform reading ------------------------------------------------------

def bench_file(path, words, period=1e-9, swing=1.2):
    """Two banks clocked together, each word held inverted from its edge on."""
    header = ["time", "v(xref.ckd)", "v(xfb.ckd)"] + \
        [f"v(qr{i})" for i in range(30)] + [f"v(qf{i})" for i in range(30)]
    rows = []
    for k, bits_now in enumerate(words):
        start = k * period
        for share, clock in ((0.0, 0.0), (0.1, swing), (0.5, swing), (0.6, 0.0)):
            t = start + share * period + 0.2e-9
            held = words[k - 1] if share == 0.0 and k else bits_now
            rows.append([t, clock, clock] + [swing * (1 - b) for b in held] * 2)
    rows.append([len(words) * period + 0.2e-9, 0.0, 0.0]
                + [swing * (1 - b) for b in words[-1]] * 2)
    write_words(path, header, rows)


def test_sample_bank_known_answer(tmp_path):
    words = [word(4, 6), word(5, 7), word(6, 8)]
    path = tmp_path / "words.txt"
    bench_file(path, words)
    columns = stamp.read_words(path)
    sampled = stamp.sample_bank(columns, "v(xref.ckd)", "qr")
    assert [bits_now for _, bits_now in sampled] == words
    assert sampled[0][0] == pytest.approx(0.25e-9, abs=1e-12)
    assert [stamp.decode(b) for _, b in sampled] == [70, 87, 104]


def test_missing_column_raises(tmp_path):
    path = tmp_path / "words.txt"
    bench_file(path, [word(4, 6), word(5, 7)])
    columns = stamp.read_words(path)
    with pytest.raises(ValueError):
        stamp.sample_bank(columns, "v(xref.ckd)", "qx")


def test_garbled_file_raises(tmp_path):
    path = tmp_path / "words.txt"
    path.write_text("time v(a)\n0 1\n1e-9\n")
    with pytest.raises(ValueError):
        stamp.read_words(path)
    path.write_text("")
    with pytest.raises(ValueError):
        stamp.read_words(path)
    path.write_text("0 1\n1 2\n")
    with pytest.raises(ValueError):
        stamp.read_words(path)


# ---- Timing ----------------------------------------------------------------

def ramp(times, edges, start):
    """Wave toggling at each edge time with a 10 ps linear ramp."""
    wave = []
    for t in times:
        value = start
        for edge in edges:
            if t >= edge + 5e-12:
                value = 1.2 - value
            elif t > edge - 5e-12:
                value += (1.2 - 2 * value) * (t - edge + 5e-12) / 10e-12
                break
        wave.append(value)
    return wave


def ramp_columns(clock_edges, outputs):
    """Clock high for 0.4 ns from each edge, outputs as {name: (edges, start)}."""
    clock = sorted(clock_edges + [e + 0.4e-9 for e in clock_edges])
    marks = clock + [e for edges, _ in outputs.values() for e in edges]
    times = sorted({0.0, 5e-9} | {t + d for t in marks for d in (-5e-12, 5e-12)})
    columns = {"time": times, "v(ck)": ramp(times, clock, 0.0)}
    for name, (edges, start) in outputs.items():
        columns[name] = ramp(times, edges, start)
    return columns


def test_settle_known_answer():
    columns = ramp_columns([1e-9, 2e-9], {"v(q)": ([1.06e-9, 2.09e-9], 0.0)})
    settles = stamp.settle_times(columns, "v(ck)", ["v(q)"], 0.3e-9)
    assert settles == pytest.approx([60e-12, 90e-12], abs=1e-13)


def test_settle_ignores_falling_clock_and_late_moves():
    # An output move after the falling clock edge or outside the window
    # must not count as settling.
    columns = ramp_columns([1e-9], {"v(q)": ([1.05e-9, 1.45e-9], 1.2)})
    settles = stamp.settle_times(columns, "v(ck)", ["v(q)"], 0.3e-9)
    assert settles == pytest.approx([50e-12], abs=1e-13)


@pytest.mark.parametrize("early, late", [("v(a)", "v(b)"), ("v(b)", "v(a)")])
def test_settle_picks_latest_output_both_orders(early, late):
    columns = ramp_columns([1e-9], {early: ([1.03e-9], 0.0), late: ([1.08e-9], 1.2)})
    settles = stamp.settle_times(columns, "v(ck)", ["v(a)", "v(b)"], 0.3e-9)
    assert settles == pytest.approx([80e-12], abs=1e-13)


def test_settle_with_no_move_raises():
    columns = ramp_columns([1e-9], {"v(q)": ([3e-9], 0.0)})
    with pytest.raises(ValueError):
        stamp.settle_times(columns, "v(ck)", ["v(q)"], 0.3e-9)
