# =============================================================================
# test_band.py  known-answer tests of the band 0 count
# =============================================================================

import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import band  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
NS = 1e-9
VDD = 1.26


def _p0(t, lap, start=0.0, duty=0.5):
    """A tap that rises once a lap from ``start``, with 20 ps edges."""
    phase = np.mod(t - start, lap) / lap
    level = np.where(phase < duty, VDD, 0.0)
    return np.convolve(level, np.ones(5) / 5, mode="same")


def _grid(stop=18.5 * NS, step=4 * PS):
    return np.arange(0.0, stop, step)


# ---- Figures ---------------------------------------------------------------

def test_known_stage_delay_and_count():
    t = _grid()
    figures = band.band0_figures(t, _p0(t, 16 * 70 * PS), np.full(t.size, 0.8),
                                 VDD, 8 * NS, 18 * NS)
    assert figures["band0_td_ps"] == pytest.approx(70.0, abs=0.05)
    assert figures["band0_count"] == pytest.approx(571.4, abs=0.5)


def test_only_laps_inside_the_window_count():
    t = _grid()
    slow = _p0(t, 16 * 90 * PS)
    fast = _p0(t, 16 * 60 * PS)
    p0 = np.where(t < 7.5 * NS, slow, fast)
    figures = band.band0_figures(t, p0, np.full(t.size, 0.8), VDD, 8 * NS, 18 * NS)
    assert figures["band0_td_ps"] == pytest.approx(60.0, abs=0.05)


def test_faster_ring_gives_larger_count():
    t = _grid()
    slow = band.band0_figures(t, _p0(t, 16 * 73.5 * PS), np.full(t.size, 0.8),
                              VDD, 8 * NS, 18 * NS)
    fast = band.band0_figures(t, _p0(t, 16 * 44.4 * PS), np.full(t.size, 0.8),
                              VDD, 8 * NS, 18 * NS)
    assert slow["band0_count"] == pytest.approx(544.2, abs=0.5)
    assert fast["band0_count"] == pytest.approx(900.9, abs=0.5)


def test_vring_mean_over_the_laps():
    t = _grid()
    vring = 0.80 + 0.01 * (t > 13 * NS)
    figures = band.band0_figures(t, _p0(t, 16 * 70 * PS), vring, VDD, 8 * NS, 18 * NS)
    assert 0.803 < figures["vring_run_v"] < 0.807


def test_too_few_laps_fail():
    t = _grid()
    with pytest.raises(MeasureError):
        band.band0_figures(t, _p0(t, 16 * 70 * PS), np.full(t.size, 0.8),
                           VDD, 8 * NS, 12 * NS)


def test_stopped_ring_fails():
    t = _grid()
    with pytest.raises(MeasureError):
        band.band0_figures(t, np.zeros(t.size), np.full(t.size, 0.8), VDD, 8 * NS, 18 * NS)


# ---- Settings --------------------------------------------------------------

def test_settings_read():
    values = band.settings((CASES / "band_run.log").read_text())
    assert values == {"band_from_s": 8e-9, "band_to_s": 18e-9, "band_vdd_v": 1.26}


def test_garbled_setting_fails():
    with pytest.raises(MeasureError):
        band.settings((CASES / "band_run_garbled.log").read_text())


def test_missing_or_repeated_setting_fails():
    text = (CASES / "band_run.log").read_text()
    with pytest.raises(MeasureError):
        band.settings(text.replace("band_vdd_v = 1.26\n", ""))
    with pytest.raises(MeasureError):
        band.settings(text + "band_to_s = 2E-08\n")


def test_window_out_of_order_fails():
    text = (CASES / "band_run.log").read_text().replace("band_to_s = 1.8E-08", "band_to_s = 7E-09")
    with pytest.raises(MeasureError):
        band.settings(text)


# ---- Main ------------------------------------------------------------------

def _main(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches/band.py")], env=env,
                          capture_output=True, text=True)


def _write_run(folder):
    (folder / "run.log").write_text((CASES / "band_run.log").read_text())
    t = _grid()
    columns = np.column_stack([t, _p0(t, 16 * 70 * PS), t, np.full(t.size, 0.8)])
    np.savetxt(folder / "band.txt", columns)


def test_main_prints_figures(tmp_path):
    _write_run(tmp_path)
    result = _main(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["band0_count"]) == pytest.approx(571.4, abs=0.5)
    assert float(printed["band0_td_ps"]) == pytest.approx(70.0, abs=0.05)


def test_main_without_waveforms_fails(tmp_path):
    _write_run(tmp_path)
    (tmp_path / "band.txt").unlink()
    assert _main(tmp_path).returncode == 1


def test_main_with_garbled_waveforms_fails(tmp_path):
    _write_run(tmp_path)
    (tmp_path / "band.txt").write_text((CASES / "garbled.txt").read_text())
    assert _main(tmp_path).returncode == 1
