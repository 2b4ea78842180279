# =============================================================================
# test_ldo_start.py  known-answer tests of the regulator start-up figures
# =============================================================================

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import ldo_start  # noqa: E402
from ldo_start import StartError  # noqa: E402

US = 1e-6
COLUMNS = ["vring", "iring", "ivdd"]


def decay(t, t0, final, step, tau):
    """final + step * exp(-(t - t0) / tau) after t0, step before it."""
    return final + step * np.exp(-np.clip(t - t0, 0, None) / tau)


def start_wave(step=20e-9):
    """EN at 1 us, VRING rises to 0.95 V with a 50 mV overshoot decaying in
    10 us, START at 200 us droops it by 30 mV, recovering in 4 us, to
    0.949 V."""
    t = np.arange(0.0, 300 * US, step)
    v = np.where(t < 1 * US, 0.0, decay(t, 1 * US, 0.95, 0.05, 10 * US))
    after = t >= 200 * US
    v[after] = decay(t[after], 200 * US, 0.949, -0.029, 4 * US)
    return t, v


# ---- Columns ---------------------------------------------------------------

def test_columns_known_answer():
    t, waves = ldo_start.read_columns(CASES / "ldo_start_columns.txt", COLUMNS)
    assert t.tolist() == [0.0, 1e-6, 2e-6]
    assert waves["vring"][2] == pytest.approx(0.9)
    assert waves["iring"][2] == pytest.approx(4.5e-4)
    assert waves["ivdd"][1] == pytest.approx(-2e-4)


def test_columns_garbled_fails():
    with pytest.raises(StartError):
        ldo_start.read_columns(CASES / "ldo_start_columns_garbled.txt", COLUMNS)


def test_columns_skewed_time_fails():
    with pytest.raises(StartError):
        ldo_start.read_columns(CASES / "ldo_start_columns_skewed.txt", COLUMNS)


def test_columns_wrong_count_fails():
    with pytest.raises(StartError):
        ldo_start.read_columns(CASES / "ldo_start_columns.txt", ["vring", "iring"])


def test_columns_missing_file_fails():
    with pytest.raises(StartError):
        ldo_start.read_columns(CASES / "no_such_file.txt", COLUMNS)


# ---- Settling --------------------------------------------------------------

def test_settle_known_answer():
    # 100 mV decaying with 10 us reaches 1 mV after 10 us * ln(100)
    t = np.arange(0.0, 100 * US, 10e-9)
    v = decay(t, 0.0, 0.9, 0.1, 10 * US)
    assert ldo_start.settle_time(t, v, 0.0, 100 * US, 0.9) == pytest.approx(
        10 * US * math.log(100), rel=1e-4)


def test_settle_band_scales():
    t = np.arange(0.0, 100 * US, 10e-9)
    v = decay(t, 0.0, 0.9, 0.1, 10 * US)
    wide = ldo_start.settle_time(t, v, 0.0, 100 * US, 0.9, band=2e-3)
    assert wide == pytest.approx(10 * US * math.log(50), rel=1e-4)


def test_settle_takes_the_last_exit_either_side():
    # a damped swing leaves the band last above in one order and below in
    # the other, and the later exit must win both times
    t = np.arange(0.0, 100 * US, 10e-9)
    ring = 0.02 * np.exp(-t / (8 * US)) * np.cos(2 * math.pi * t / (20 * US))
    above = ldo_start.settle_time(t, 0.9 + ring, 0.0, 100 * US, 0.9)
    below = ldo_start.settle_time(t, 0.9 - ring, 0.0, 100 * US, 0.9)
    last = np.nonzero(np.abs(ring) > 1e-3)[0][-1]
    assert above == pytest.approx(t[last], abs=20e-9)
    assert below == pytest.approx(above, abs=20e-9)
    shifted = 0.9 + np.where(t < 30 * US, ring, -ring)
    assert ldo_start.settle_time(t, shifted, 0.0, 100 * US, 0.9) == pytest.approx(above, abs=20e-9)


def test_settle_measured_from_its_start():
    t = np.arange(0.0, 100 * US, 10e-9)
    v = decay(t, 20 * US, 0.9, 0.1, 10 * US)
    assert ldo_start.settle_time(t, v, 20 * US, 100 * US, 0.9) == pytest.approx(
        10 * US * math.log(100), rel=1e-3)


def test_settle_never_inside_fails():
    t = np.arange(0.0, 20 * US, 10e-9)
    v = decay(t, 0.0, 0.9, 0.1, 10 * US)
    with pytest.raises(StartError):
        ldo_start.settle_time(t, v, 0.0, 20 * US, 0.9)


def test_final_value_drifting_fails():
    t = np.arange(0.0, 20 * US, 10e-9)
    v = decay(t, 0.0, 0.9, 0.1, 10 * US)
    with pytest.raises(StartError):
        ldo_start.final_value(t, v, 20 * US)


def test_empty_window_fails():
    t = np.arange(0.0, 20 * US, 1 * US)
    with pytest.raises(StartError):
        ldo_start.window_mean(t, t, 5.1 * US, 5.2 * US)


# ---- Start-up figures --------------------------------------------------------

def test_start_figures_known_answer():
    t, v = start_wave()
    figures = ldo_start.start_figures(t, v, 1 * US, 200 * US, 300 * US)
    assert figures["vring_before_start_v"] == pytest.approx(0.95, abs=1e-6)
    assert figures["overshoot_v"] == pytest.approx(1.0, abs=1e-6)
    assert figures["overshoot_mv"] == pytest.approx(50.0, abs=1e-3)
    assert figures["settle_en_us"] == pytest.approx(10 * math.log(50), rel=1e-3)
    assert figures["vring_after_start_v"] == pytest.approx(0.949, abs=1e-6)
    assert figures["droop_min_v"] == pytest.approx(0.92, abs=1e-6)
    assert figures["droop_mv"] == pytest.approx(30.0, abs=1e-3)
    assert figures["rise_mv"] == 0.0
    assert figures["recovery_us"] == pytest.approx(4 * math.log(29), rel=1e-3)


def test_start_figures_rise_after_start():
    # a start load heavier than the ring lifts VRING instead, by
    # 4 mV * (3^-0.5 - 3^-1.5) at 3 ln 3 us
    t, v = start_wave()
    after = t >= 200 * US
    since = t[after] - 200 * US
    v[after] = 0.95 + 0.004 * (np.exp(-since / (6 * US)) - np.exp(-since / (2 * US)))
    figures = ldo_start.start_figures(t, v, 1 * US, 200 * US, 300 * US)
    assert figures["rise_mv"] == pytest.approx(4 * (3 ** -0.5 - 3 ** -1.5), rel=1e-3)
    assert figures["droop_mv"] == pytest.approx(0.0, abs=1e-6)
    # exp(-t/6) - exp(-t/2) = 1/4 at t = 7.865 us
    assert figures["recovery_us"] == pytest.approx(7.865, rel=2e-3)


def test_start_figures_unsettled_fails():
    t, v = start_wave()
    with pytest.raises(StartError):
        ldo_start.start_figures(t, v, 1 * US, 20 * US, 300 * US)


# ---- Ring current and cycles -----------------------------------------------

def test_ring_current_is_a_time_average():
    # 1 mA for the first quarter of the window on a coarse step, 0 after
    t = np.concatenate([np.linspace(0.0, 25e-9, 251), np.linspace(25.1e-9, 100e-9, 4)])
    current = np.where(t <= 25e-9, 1e-3, 0.0)
    vring = np.full_like(t, 0.9)
    amps, volts = ldo_start.ring_current(t, current, vring, 100e-9, length=100e-9 - 1e-15)
    assert amps == pytest.approx(0.25e-3, rel=0.01)
    assert volts == pytest.approx(0.9)


def test_ring_current_none_fails():
    t = np.linspace(0.0, 100e-9, 101)
    with pytest.raises(StartError):
        ldo_start.ring_current(t, -np.full_like(t, 1e-4), np.full_like(t, 0.9), 100e-9)


def test_cycles_round_up():
    assert ldo_start.cycles(96 * US) == 2400
    assert ldo_start.cycles(96.01 * US) == 2401


def test_printed_missing_fails():
    assert ldo_start.printed("phase_margin_deg = 52.5\n", ["phase_margin_deg"]) == {
        "phase_margin_deg": 52.5}
    with pytest.raises(StartError):
        ldo_start.printed("phase_margin_deg = \n", ["phase_margin_deg"])
