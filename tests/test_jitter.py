# ============================================================================
# test_jitter.py         Random-jitter estimate figure code
# ============================================================================

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import jitter  # noqa: E402
from jitter import JitterError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def flat_isf(h, count=16):
    return np.arange(count) / count, np.full(count, h)


def one_device(white, flicker, count=16):
    return {5: {"xs5.xmn": [(white, flicker)] * count}}


# ---- Known answers ----------------------------------------------------------

def test_white_flat_sensitivity_gives_hajimiri():
    # Gamma_rms = 0.5, q_max = 20 fC, 1 GHz ring, i_n^2/df = 1e-23 A^2/Hz:
    # L(1 MHz) = Gamma_rms^2 S / (2 q_max^2 (2 pi 1 MHz)^2) at 1 GHz
    f0, gamma, q_max, s_i = 1e9, 0.5, 20e-15, 1e-23
    h = gamma / (2 * math.pi * f0 * q_max)
    white, flicker, _ = jitter.ring_coefficients({"a": flat_isf(h)}, one_device(s_i, 0.0),
                                                 kind_of_node={5: "a"})
    assert flicker == 0.0
    expected = 10 * math.log10(gamma ** 2 * s_i / (2 * q_max ** 2 * (2 * math.pi * 1e6) ** 2))
    got = float(jitter.phase_noise_dbc(1e6, jitter.ring_psd(1e6, white, 0.0), f_out=f0))
    assert got == pytest.approx(expected, abs=0.01)


def test_white_integral_known_answer():
    # S_tau = A / (2 pi f)^2 integrates to A (1/f1 - 1/f2) / (4 pi^2)
    a = 1e-9
    freq = jitter.band_grid(20001)
    got = jitter.integrate_ps(freq, jitter.ring_psd(freq, a, 0.0))
    expected = 1e12 * math.sqrt(a * (1 / 10e3 - 1 / 12.5e6) / (4 * math.pi ** 2))
    assert got == pytest.approx(expected, rel=1e-3)


def test_flicker_flat_sensitivity():
    h, k = 1e3, 1e-18
    _, flicker, _ = jitter.ring_coefficients({"a": flat_isf(h)}, one_device(0.0, k),
                                             kind_of_node={5: "a"})
    assert flicker == pytest.approx(h * h * k, rel=1e-9)


def test_flicker_keeps_sign_of_sensitivity():
    # h is +h0 then -h0 over the lap; a device noisy all lap cancels, one
    # noisy in the first half alone gives (h0 sqrt(K) / 2)^2
    count, h0, k = 16, 1e3, 1e-18
    isf = (np.arange(count) / count, np.where(np.arange(count) < count // 2, h0, -h0))
    both = {5: {"xs5.xmn": [(0.0, k)] * count}}
    first = {5: {"xs5.xmn": [(0.0, k if j < count // 2 else 0.0) for j in range(count)]}}
    _, cancelled, _ = jitter.ring_coefficients({"a": isf}, both, kind_of_node={5: "a"})
    _, kept, _ = jitter.ring_coefficients({"a": isf}, first, kind_of_node={5: "a"})
    assert cancelled == pytest.approx(0.0, abs=1e-30)
    assert kept == pytest.approx((h0 * math.sqrt(k) / 2) ** 2, rel=1e-9)


def test_devices_add_in_power():
    h, k = 1e3, 1e-18
    two = {5: {"xs5.xmn": [(1e-24, k)] * 16, "xs5.xmp": [(1e-24, k)] * 16}}
    white, flicker, _ = jitter.ring_coefficients({"a": flat_isf(h)}, two, kind_of_node={5: "a"})
    assert white == pytest.approx(2 * h * h * 1e-24)
    assert flicker == pytest.approx(2 * h * h * k)


def test_supply_known_answer():
    # 0.1 %/mV is 1 per volt; 1 uV/rtHz flat gives 1e-12 / (2 pi f)^2
    freq = np.array([1e4, 1e6])
    got = jitter.supply_psd(freq, [1e3, 1e9], [1e-6, 1e-6], 0.1)
    assert got == pytest.approx(1e-12 / (2 * math.pi * freq) ** 2, rel=1e-9)


def test_crossings_direction_and_place():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert list(jitter.crossings(time, value, 0.25, True)) == pytest.approx([0.25, 2.25])
    assert list(jitter.crossings(time, value, 0.25, False)) == pytest.approx([1.75, 3.75])


def test_kick_shift_sign_and_lag():
    reference = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0]) * 1e-9
    kicked = reference + np.array([0, 0, 0.5, 0.5, 1.7, 1.7]) * 1e-12
    plan = {"a": [{"phase": 0.0, "lap": 0, "time": 0.2e-9, "length": 1e-9},
                  {"phase": 0.5, "lap": 2, "time": 2.7e-9, "length": 1e-9}]}
    rows = jitter.kick_shifts(reference, kicked, plan)["a"]
    assert rows[0]["shift"] == pytest.approx(0.5e-12)
    assert rows[1]["shift"] == pytest.approx(1.2e-12)
    assert rows[1]["lag"] == pytest.approx(0.5e-12)
    phase, h = jitter.sensitivity(rows, 1e-15)
    # the second kick landed 0.5 ps early in the kicked ring's own lap
    assert phase[1] == pytest.approx(0.5 - 0.5e-12 / 1e-9)
    assert h[1] == pytest.approx(1.2e3)


def test_kick_plan_places_offsets():
    rises = np.arange(40) * 1e-9
    plan = jitter.kick_plan(rises, {"a": 0.25}, kicks_of={"a": 5}, offsets=(-4.0, 0.0, 8.0))
    rows = plan["a"]
    assert [row["lap"] for row in rows] == [4, 6, 8]
    assert [row["time"] for row in rows] == pytest.approx([4.0e-9, 6.25e-9, 8.75e-9])
    assert [row["sign"] for row in rows] == [1.0, -1.0, 1.0]
    with pytest.raises(JitterError):
        jitter.kick_plan(rises[:8], {"a": 0.25}, kicks_of={"a": 5}, offsets=(0.0, 1.0))


def test_main_phase_direction():
    time = np.linspace(0, 2e-9, 2001)
    rises = np.array([0.0, 1e-9, 2e-9])
    # a node high until 0.3 ns, low until 0.7 ns, high again: it falls at 0.3
    node = np.where((time % 1e-9 >= 0.3e-9) & (time % 1e-9 < 0.7e-9), 0.0, 1.0)
    assert jitter.main_phase(rises, time, node, 0.5, 6, 0) == pytest.approx(0.3, abs=2e-3)
    assert jitter.main_phase(rises, time, node, 0.5, 5, 0) == pytest.approx(0.7, abs=2e-3)
    with pytest.raises(JitterError):
        jitter.main_phase(rises, time, np.ones_like(time), 0.5, 6, 0)


def test_sensitivity_wraps_over_the_lap():
    isf = (np.array([0.0, 0.5]), np.array([2.0, 4.0]))
    assert jitter.sensitivity_at(isf, [0.75, 0.25, 1.25]) == pytest.approx([3.0, 3.0, 3.0])


def test_white_flicker_fit():
    freq, devices = jitter.read_noise_raw(CASES / "jitter_noise_good_raw.txt")
    white, flicker = jitter.white_flicker(freq, devices["xs5.xmn"])
    assert white == pytest.approx(4e-24, rel=1e-6)
    assert flicker == pytest.approx(4e-18, rel=1e-6)
    assert jitter.white_flicker(freq, devices["xs5.xmp"]) == pytest.approx((16e-24, 0.0), abs=1e-30)
    assert set(devices) == {"xs5.xmn", "xs5.xmp", "xb6.xms0"}
    assert jitter.stage_of_device("xb6.xms0") == 6


def test_rising_spectrum_is_white_bound():
    freq = np.array([1e5, 1e6, 1e7])
    density = np.sqrt([1e-30, 1e-28, 1e-26])
    assert jitter.white_flicker(freq, density) == pytest.approx((1e-26, 0.0))


def test_buffer_stage_known_answer():
    # 100 uA slews 10 fF over 0.6 V in 60 ps; 1e-23 A^2/Hz gives
    # 1e-23 * 60e-12 / (2 * 1e-8) = 3e-26 s^2
    variance, coefficient = jitter.buffer_stage(100e-6, 10e-15, 1e-23, 1e-18, 1.2)
    assert variance == pytest.approx(3e-26, rel=1e-9)
    assert coefficient == pytest.approx((60e-12 / 100e-6) ** 2 * 1e-18, rel=1e-9)
    with pytest.raises(JitterError):
        jitter.buffer_stage(0.0, 10e-15, 1e-23, 0.0, 1.2)


def test_edge_spectrum_integrates_to_variance():
    freq = np.linspace(1.0, 100e6, 10001)
    psd = jitter.edge_psd(freq, 4e-24, 0.0, 200e6)
    assert np.trapezoid(psd, freq) == pytest.approx(4e-24, rel=1e-6)


def test_reference_side_takes_closed_loop():
    freq = jitter.band_grid(2001)
    low = 1e-12 / freq ** 3
    flat = {"reference_buffer": low, "other": low}
    kp, ki2n = jitter.tracking_gains()
    _, parts, _ = jitter.worst_jitter(freq, flat, kp, ki2n, [0.3], reference=("reference_buffer",))
    # well below the 1.8 MHz bandwidth the reference passes and the ring's error is cancelled
    assert parts["reference_buffer"] > parts["other"]
    assert parts["reference_buffer"] == pytest.approx(
        1e12 * math.sqrt(np.trapezoid(low * jitter.error_transfer(freq, kp, ki2n, 0.3, reference=True), freq)))


def test_buffer_figures_missing_fail():
    sums = {stage: [1e-23, 0.0] for stage in jitter.BUFFER_STAGES.values()}
    values = {f"buffer_current_{stage}": 1e-4 for stage in sums}
    values.update({f"buffer_cap_{stage}": 1e-14 for stage in sums})
    paths = jitter.buffer_paths(values, sums, 1.2)
    assert paths["tap_odd"][0] == pytest.approx(2 * paths["tap_even"][0])
    del values["buffer_cap_out2"]
    with pytest.raises(JitterError):
        jitter.buffer_paths(values, sums, 1.2)
    with pytest.raises(JitterError):
        jitter.buffer_noise({"xtapi.xmp": np.ones(3)}, np.array(jitter.NOISE_FREQS))


# ---- Worst of two -----------------------------------------------------------

def test_worse_tap_either_order():
    small, large = (1e-26, 0.0), (4e-26, 0.0)
    assert jitter.worse_tap({"tap_even": small, "tap_odd": large}) == large
    assert jitter.worse_tap({"tap_even": large, "tap_odd": small}) == large


def test_halving_worst_either_order():
    full = [{"shift": 1.0}, {"shift": 2.0}]
    for half in ([{"shift": 0.5}, {"shift": 1.4}], [{"shift": 0.7}, {"shift": 1.0}]):
        ratios = jitter.halving_ratios(full, half)
        with pytest.raises(JitterError):
            jitter.check_halving(ratios)
    assert jitter.check_halving([0.52, 0.47]) == pytest.approx(0.47)
    assert jitter.check_halving([0.47, 0.52]) == pytest.approx(0.47)


def test_worst_share_either_order():
    freq = jitter.band_grid(2001)
    sources = {"ring_white": jitter.ring_psd(freq, 1e-9, 0.0)}
    kp, ki2n = jitter.tracking_gains()
    low = jitter.worst_jitter(freq, sources, kp, ki2n, [0.1])
    high = jitter.worst_jitter(freq, sources, kp, ki2n, [0.45])
    assert low[0] != pytest.approx(high[0])
    worse = max(low, high, key=lambda row: row[0])
    for shares in ([0.1, 0.45], [0.45, 0.1]):
        total, _, share = jitter.worst_jitter(freq, sources, kp, ki2n, shares)
        assert total == pytest.approx(worse[0])
        assert share == worse[2]


def test_error_transfer_shapes():
    kp, ki2n = jitter.tracking_gains()
    low, high = jitter.error_transfer([10e3, 12.5e6], kp, ki2n, 0.4)
    assert low < 1e-3
    assert 0.5 < high < 2.0
    with pytest.raises(JitterError):
        jitter.error_transfer([1e6], 3.0, 2.0, 0.4)


def test_fallback_linearisation():
    assert jitter.fallback_gains(2.0) == pytest.approx((0.5, 0.25))
    with pytest.raises(JitterError):
        jitter.fallback_gains(0.0)


# ---- Bad inputs -------------------------------------------------------------

def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(JitterError):
        jitter.read_wrdata(tmp_path / "kick.txt", ["v(p0)"])


def test_garbled_wrdata_fails():
    time, columns = jitter.read_wrdata(CASES / "jitter_kick_good.txt", ["v(p0)"])
    assert list(jitter.crossings(time, columns["v(p0)"], 0.6, True)) == pytest.approx([1e-10, 2e-10, 3e-10])
    with pytest.raises(JitterError):
        jitter.read_wrdata(CASES / "jitter_kick_garbled.txt", ["v(p0)"])
    with pytest.raises(JitterError):
        jitter.read_wrdata(CASES / "jitter_kick_good.txt", ["v(p1)"])


def test_empty_wrdata_fails():
    with pytest.raises(JitterError):
        jitter.read_wrdata(CASES / "empty.txt", ["v(p0)"])


def test_truncated_noise_fails():
    with pytest.raises(JitterError):
        jitter.read_noise_raw(CASES / "jitter_noise_truncated_raw.txt")


def test_missing_noise_fails(tmp_path):
    with pytest.raises(JitterError):
        jitter.read_noise_raw(tmp_path / "noise.raw")
    with pytest.raises(JitterError):
        jitter.noise_by_phase([tmp_path / "noise0.raw"])


def test_noise_not_white_plus_flicker_fails():
    freq, devices = jitter.read_noise_raw(CASES / "jitter_noise_not_flicker_raw.txt")
    with pytest.raises(JitterError):
        jitter.white_flicker(freq, devices["xs5.xmn"])


def test_noise_without_every_stage_fails():
    with pytest.raises(JitterError):
        jitter.noise_by_phase([CASES / "jitter_noise_good_raw.txt"])


def test_regulator_spectrum():
    freq, density = jitter.read_spectrum(CASES / "jitter_ldo_good_raw.txt")
    assert freq[0] == pytest.approx(1e3)
    assert density == pytest.approx(np.full(61, 1e-7))
    with pytest.raises(JitterError):
        jitter.read_spectrum(CASES / "jitter_ldo_garbled_raw.txt")
    with pytest.raises(JitterError):
        jitter.read_spectrum(CASES / "jitter_noise_good_raw.txt")


def test_band_not_covered_fails():
    with pytest.raises(JitterError):
        jitter.integrate_ps(np.geomspace(1e5, 1e7, 11), np.ones(11))
    freq = jitter.band_grid(11)
    with pytest.raises(JitterError):
        jitter.integrate_ps(freq, -np.ones(11))
