#!/usr/bin/env python3
# ============================================================================
# ldo_start.py                 Regulator start-up and the ring's start
# ============================================================================
"""Regulator start from EN and the ring's start at one corner.

The loop gain is taken with and without the start load. The transistor
ring then starts from the regulator's settled operating point and runs
for 100 ns, and its last 50 ns give the ring's mean current. The run from
EN draws that current from VRING after START as a model, because the
regulator needs tens of microseconds to recover. Not run in CI.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# ---- Constants -------------------------------------------------------------

T_EN         = 1e-6
RING_START   = 2e-9
RING_RUN     = 100e-9
RING_WINDOW  = 50e-9
SETTLE_BAND  = 1e-3
FINAL_WINDOW = 2e-6
DRIFT_MAX    = 0.1e-3
T_MAX        = 20e-9
T_REF        = 40e-9
NUMBER       = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
COLUMNS      = ["vring", "iring", "ivdd"]


class StartError(RuntimeError):
    pass


# ============================================================================
# Figures
# ============================================================================

def read_columns(path, names):
    """wrdata output: a time column before every vector. Every row must
    hold all of them and share one time."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise StartError(f"{path}: {error}")
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise StartError(f"{path}: {data.shape[1]} columns for {len(names)} vectors")
    t = data[:, 0]
    for index in range(1, len(names)):
        if not np.array_equal(t, data[:, 2 * index]):
            raise StartError(f"{path}: the time columns differ")
    if np.any(np.diff(t) <= 0):
        raise StartError(f"{path}: time does not rise")
    return t, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def window(t, v, t_from, t_to):
    chosen = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(chosen) < 2:
        raise StartError(f"fewer than two points from {t_from:.4g} to {t_to:.4g} s")
    return t[chosen], v[chosen]


def window_mean(t, v, t_from, t_to):
    """Time average, so an uneven time step does not weight it."""
    tw, vw = window(t, v, t_from, t_to)
    return float(np.trapezoid(vw, tw) / (tw[-1] - tw[0]))


def final_value(t, v, t_end, length=FINAL_WINDOW, drift_max=DRIFT_MAX):
    """The mean of the last window before t_end, refused while VRING still
    drifts across it."""
    mean = window_mean(t, v, t_end - length, t_end)
    first = window_mean(t, v, t_end - length, t_end - length / 2)
    last = window_mean(t, v, t_end - length / 2, t_end)
    if abs(last - first) > drift_max:
        raise StartError(f"VRING still moves {abs(last - first) * 1e3:.3f} mV before "
                         f"{t_end * 1e6:.1f} us")
    return mean


def settle_time(t, v, t_from, t_to, final, band=SETTLE_BAND):
    """Time from t_from until v stays within band of final up to t_to,
    with the last crossing into the band interpolated."""
    tw, vw = window(t, v, t_from, t_to)
    error = np.abs(vw - final)
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == len(tw) - 1:
        raise StartError(f"not within {band * 1e3:g} mV by {t_to * 1e6:.1f} us")
    e0, e1 = error[last], error[last + 1]
    crossing = tw[last] + (tw[last + 1] - tw[last]) * (e0 - band) / (e0 - e1)
    return float(crossing - t_from)


def start_figures(t, vring, t_en, t_start, t_stop):
    """Overshoot and settling from EN, droop and recovery from START."""
    before = final_value(t, vring, t_start)
    after = final_value(t, vring, t_stop)
    _, rising = window(t, vring, t_en, t_start)
    _, started = window(t, vring, t_start, t_stop)
    return {
        "vring_before_start_v": before,
        "overshoot_v": float(rising.max()),
        "overshoot_mv": float(rising.max() - before) * 1e3,
        "settle_en_us": settle_time(t, vring, t_en, t_start, before) * 1e6,
        "vring_after_start_v": after,
        "droop_min_v": float(started.min()),
        "droop_mv": max(float(before - started.min()), 0.0) * 1e3,
        "rise_mv": max(float(started.max() - before), 0.0) * 1e3,
        "recovery_us": settle_time(t, vring, t_start, t_stop, after) * 1e6,
    }


def ring_current(t, current, vring, t_stop, length=RING_WINDOW):
    """The ring's mean current and VRING over the run's last window."""
    if length <= 0 or length >= t_stop:
        raise StartError("the ring window must lie inside the run")
    amps = window_mean(t, current, t_stop - length, t_stop)
    if amps <= 0:
        raise StartError("the ring drew no current")
    return amps, window_mean(t, vring, t_stop - length, t_stop)


def cycles(seconds, t_ref=T_REF):
    return int(np.ceil(seconds / t_ref - 1e-9))


# ============================================================================
# Runs
# ============================================================================

def deck(folder, title, header, netlist, blocks, params, parts):
    stdcells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    lines = [title, Path(header).read_text().rstrip(), f".include {stdcells}",
             f".include {netlist}"]
    lines += [f".include {ROOT / 'spice' / block}.sp" for block in blocks]
    lines += [f".param {key:<8} = {value:.9g}" for key, value in params.items()]
    lines += [f".include {ROOT / 'benches' / part}" for part in parts]
    lines += [".end", ""]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ldo_start.sp").write_text("\n".join(lines))


def run(folder):
    """ngspice on the folder's deck, which fails on any error line."""
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit",
                folder / ".spiceinit")
    output = folder / "ldo_start.txt"
    if output.exists():
        output.unlink()
    started = time.time()
    with open(folder / "ldo_start.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "ldo_start.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=dict(os.environ, PDK="ihp-sg13g2"))
    wall = time.time() - started
    text = (folder / "ldo_start.log").read_text(errors="replace")
    if result.returncode != 0 or "transient op started" in text.lower():
        raise StartError(f"ngspice failed or fell back to a transient op, see {folder}")
    for line in text.splitlines():
        if line.lower().startswith("error"):
            raise StartError(f"{folder.name}: {line}")
    return text, wall


def printed(text, names):
    """Figures the deck echoed as name = value, every one required."""
    values = {}
    for line in text.splitlines():
        match = re.match(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise StartError("the deck printed no " + ", ".join(missing))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--header", required=True, help="kit corner header with .param vdd")
    parser.add_argument("--netlist", default=str(ROOT / "build/cells/all.spice"))
    parser.add_argument("--folder", required=True)
    parser.add_argument("--preload", type=int, choices=[0, 1], required=True)
    parser.add_argument("--sens", type=float, required=True,
                        help="ring delay sensitivity, percent per mV, from the blocks bench")
    parser.add_argument("--t-start", type=float, default=450e-6)
    parser.add_argument("--tail", type=float, default=100e-6)
    parser.add_argument("--ring-scale", type=float, default=1.0,
                        help="scales the ring model's current, to test the wait against a "
                             "larger mismatch with the start load")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder).resolve()
    try:
        loops = {}
        for preload in (0, 1):
            deck(folder / f"loop{preload}", "* Orgat regulator start-up bench, loop gain",
                 arguments.header, arguments.netlist, ["ldo"], {"preload": preload},
                 ["ldo_start_loop.sp"])
            text, _ = run(folder / f"loop{preload}")
            loops[preload] = printed(text, ["loop_vring_v", "loop_pass_current_ua",
                                            "loop_ugf_khz", "phase_margin_deg"])

        # Ring run from the settled regulator with the ring held
        deck(folder / "ring", "* Orgat regulator start-up bench, transistor ring",
             arguments.header, arguments.netlist, ["ldo", "ring"],
             {"t_en": 0.0, "en_high": 1, "t_start": RING_START, "t_stop": RING_START + RING_RUN,
              "t_max": T_MAX, "preload": arguments.preload,
              "vring_op": loops[arguments.preload]["loop_vring_v"]},
             ["ldo_start_ring.sp", "ldo_start.sp"])
        _, wall_ring = run(folder / "ring")
        t, waves = read_columns(folder / "ring/ldo_start.txt", COLUMNS)
        ring_i, ring_v = ring_current(t, waves["iring"], waves["vring"], RING_START + RING_RUN)
        ring_droop = (window_mean(t, waves["vring"], 0.0, RING_START)
                      - window(t, waves["vring"], RING_START, RING_START + RING_RUN)[1].min())

        # Model run from EN, the ring's current fitted to the ring run
        t_stop = arguments.t_start + arguments.tail
        deck(folder / "model", "* Orgat regulator start-up bench, ring model",
             arguments.header, arguments.netlist, ["ldo"],
             {"t_en": T_EN, "en_high": 0, "t_start": arguments.t_start, "t_stop": t_stop,
              "t_max": T_MAX, "preload": arguments.preload,
              "ring_i": ring_i * arguments.ring_scale, "ring_v": ring_v,
              "ring_s": arguments.sens * 10.0},
             ["ldo_start_model.sp", "ldo_start.sp"])
        _, wall_model = run(folder / "model")
        t, waves = read_columns(folder / "model/ldo_start.txt", COLUMNS)
        figures = start_figures(t, waves["vring"], T_EN, arguments.t_start, t_stop)
        supply = -window_mean(t, waves["ivdd"], t_stop - FINAL_WINDOW, t_stop)
        model_droop = (figures["vring_before_start_v"]
                       - window(t, waves["vring"], arguments.t_start,
                                arguments.t_start + RING_RUN)[1].min())
    except StartError as error:
        print(f"ldo_start: {error}", file=sys.stderr)
        return 1

    print(f"# regulator start-up, preload {arguments.preload} (schematic; recovery with "
          f"the ring's mean current as a model)")
    print(f"ring_current_ua = {ring_i * 1e6:.6g}")
    print(f"ring_model_scale = {arguments.ring_scale:.6g}")
    print(f"ring_vring_v = {ring_v:.6g}")
    print(f"ring_droop_100ns_mv = {ring_droop * 1e3:.6g}")
    print(f"model_droop_100ns_mv = {model_droop * 1e3:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for preload, name in ((0, "divider"), (1, "preload")):
        print(f"pass_current_{name}_ua = {loops[preload]['loop_pass_current_ua']:.6g}")
        print(f"loop_ugf_{name}_khz = {loops[preload]['loop_ugf_khz']:.6g}")
        print(f"phase_margin_{name}_deg = {loops[preload]['phase_margin_deg']:.6g}")
    print(f"supply_after_start_ua = {supply * 1e6:.6g}")
    print(f"settle_en_cycles = {cycles(figures['settle_en_us'] * 1e-6)}")
    print(f"recovery_cycles = {cycles(figures['recovery_us'] * 1e-6)}")
    print(f"ring_wall_s = {wall_ring:.0f}")
    print(f"model_wall_s = {wall_model:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
