#!/usr/bin/env python3
# ============================================================================
# band.py                      Band 0 count from one band run
# ============================================================================
"""Band 0's stage delay and count from one run of band.sp.

Runs after the deck in its folder ($SIGNOFF_DIR), reads the deck's window
and supply from run.log and P0 and VRING from band.txt, and prints
band0_td_ps, band0_count and vring_run_v.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, clock_edges, read_wrdata  # noqa: E402

# ---- Constants -------------------------------------------------------------

T_REF    = 40e-9
STAGES   = 16
MIN_LAPS = 5
SETTINGS = ("band_from_s", "band_to_s", "band_vdd_v")
NUMBER   = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# ============================================================================
# Figures
# ============================================================================

def settings(text):
    """The deck's window and supply, each printed exactly once."""
    values = {}
    for name in SETTINGS:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1 or not re.fullmatch(NUMBER, found[0]):
            raise MeasureError(f"the run printed {name} {len(found)} times or not as a number")
        values[name] = float(found[0])
    if not 0 <= values["band_from_s"] < values["band_to_s"] or values["band_vdd_v"] <= 0:
        raise MeasureError("the run's window or supply is out of order")
    return values


def band0_figures(t, p0, vring, vdd, t_from, t_to):
    """Stage delay from P0's whole laps in the window, the count of one
    reference period in stage delays, and VRING's mean over those laps."""
    t = np.asarray(t, dtype=float)
    vring = np.asarray(vring, dtype=float)
    rises = clock_edges(t, p0, vdd, "rise")
    rises = rises[(rises >= t_from) & (rises <= t_to)]
    laps = len(rises) - 1
    if laps < MIN_LAPS:
        raise MeasureError(f"P0 made {max(laps, 0)} whole laps in the window, {MIN_LAPS} needed")

    td = (rises[-1] - rises[0]) / laps / STAGES
    inside = (t >= rises[0]) & (t <= rises[-1])
    if np.count_nonzero(inside) < 2:
        raise MeasureError("VRING has fewer than two samples over the laps")
    times, levels = t[inside], vring[inside]
    area = np.sum((levels[1:] + levels[:-1]) / 2 * np.diff(times))
    vring_mean = area / (times[-1] - times[0])
    return {
        "band0_td_ps": td * 1e12,
        "band0_count": T_REF / td,
        "vring_run_v": vring_mean,
    }


# ============================================================================
# Main
# ============================================================================

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        text = (folder / "run.log").read_text(errors="replace")
        window = settings(text)
        waves = read_wrdata(folder / "band.txt", ["p0", "vring"])
        figures = band0_figures(waves["time"], waves["p0"], waves["vring"],
                                window["band_vdd_v"], window["band_from_s"],
                                window["band_to_s"])
    except (OSError, MeasureError) as error:
        print(f"band: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
