#!/usr/bin/env python3
# ============================================================================
# run_model.py                 Model figures at one corner
# ============================================================================

import argparse
import cmath
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent

RTL = ROOT / "rtl"
MODEL_SOURCES = [ROOT / "model/orgat_model.sv", ROOT / "model/orgat_model_cases.sv"]

# Keys of the corner's parameter file, each passed to the model as a plusarg
REQUIRED_KEYS = [
    "td_band0_ps", "td_band1_ps", "td_band2_ps", "td_band3_ps",
    "ring_s_pct_per_mv", "psrr_2mhz_db", "zout_ohm", "line_v_per_v",
    "vring_v", "iring_band0_ua", "ref_tau_us", "vdd_v",
    "dco_half_error_min_lsb", "dco_half_error_max_lsb", "dco_req_latency_half_periods",
    "dco_direct_vdd_ps_per_mv", "static_offset_ps",
]

# The capture lead comes from the loop bench's ten-cycle run alone, and the
# set-up time is missing from the blocks bench's older files, so a file may
# leave them out. A set-up time of 0 makes the model's DCO count half periods
# from REQ instead.
OPTIONAL_KEYS = {"capture_lead_ps": 0.0, "dco_req_setup_ps": 0.0}

N_VALUES        = [4, 5, 6, 7, 8]
FALLBACK_PHASES = [i / 8 for i in range(8)]
FALLBACK_SIGNS  = [1, -1]
LOCK_WINDOW_PS  = 150.0
LOCK_HOLD_EDGES = 64
RIPPLE_HZ       = 2.0e6
RIPPLE_BINS     = 50

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FigureError(RuntimeError):
    pass


class NotLocked(FigureError):
    """A run that did not hold lock to its end."""


# ============================================================================
# Parameters
# ============================================================================

def number(path, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FigureError(f"{path}: {key} is not a number ({value!r})")
    return float(value)


def load_params(path):
    """Parameter file as a dict of floats, every required key present."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise FigureError(f"cannot read parameters from {path}: {error}") from error
    if not isinstance(data, dict):
        raise FigureError(f"{path} does not hold one object")
    missing = [key for key in REQUIRED_KEYS if key not in data]
    if missing:
        raise FigureError(f"{path} has no " + ", ".join(missing))
    params = {}
    for key in REQUIRED_KEYS:
        params[key] = number(path, key, data[key])
    params["measured"] = [key for key in OPTIONAL_KEYS if key in data]
    for key, default in OPTIONAL_KEYS.items():
        params[key] = number(path, key, data.get(key, default))
    params["corner"] = str(data.get("corner", "unnamed"))
    params["source"] = Path(path).name
    return params


def plusargs(params):
    return [f"+{key}={params[key]:.9g}" for key in REQUIRED_KEYS + list(OPTIONAL_KEYS)]


def unmeasured_note(params):
    missing = [key for key in OPTIONAL_KEYS if key not in params["measured"]]
    if not missing:
        return []
    return [f"# not in {params['source']}, so set to " + ", ".join(
        f"{key} {OPTIONAL_KEYS[key]:g}" for key in missing)]


# ============================================================================
# Figure code
# ============================================================================

def parse_edges(text):
    """Reference edges from model_edge lines: (time, input phase, found, error, lock, e)."""
    edges = []
    for line in text.splitlines():
        if not line.startswith("model_edge "):
            continue
        fields = line.split()
        if len(fields) != 8:
            raise FigureError(f"unparsed edge line: {line!r}")
        try:
            edges.append((float(fields[2]), float(fields[3]), int(fields[4]) == 1,
                          float(fields[5]), int(fields[6]) == 1, int(fields[7])))
        except ValueError as error:
            raise FigureError(f"unparsed edge line: {line!r}") from error
    return edges


def lock_time_us(edges, start_ps, window_ps=LOCK_WINDOW_PS, hold=LOCK_HOLD_EDGES):
    """Time from start to the first edge of the final locked run.

    An edge is locked when LOCK is high and its true error is within the
    window. The run must last to the end and hold at least `hold` edges.
    """
    if not edges:
        raise FigureError("no reference edges")
    first = None
    for index, (when, _, found, error, lock, _) in enumerate(edges):
        good = lock and found and abs(error) <= window_ps
        if good and first is None:
            first = index
        elif not good:
            first = None
    if first is None or len(edges) - first < hold:
        raise NotLocked("the loop did not hold lock to the end of the run")
    return (edges[first][0] - start_ps) * 1e-6


def lock_time_or_bound_us(edges, start_ps):
    """Lock time, or the run's length where the loop did not hold lock, which
    the true lock time can only exceed. The second value says which."""
    try:
        return lock_time_us(edges, start_ps), True
    except NotLocked:
        return (edges[-1][0] - start_ps) * 1e-6, False


def worst(values):
    """Largest of the figures of several cases."""
    values = list(values)
    if not values:
        raise FigureError("no case gave a figure")
    if any(not math.isfinite(value) for value in values):
        raise FigureError("a case gave no finite figure")
    return max(values)


def phase_transfer(edges, frequency_hz):
    """Closed-loop phase transfer at one modulation frequency.

    The output phase of an edge is its true error plus the input phase, and
    both are projected on the modulation over the nominal reference times.
    """
    if len(edges) < 8:
        raise FigureError("too few edges for a transfer")
    if not all(found for _, _, found, _, _, _ in edges):
        raise FigureError("an edge had no output edge beside it")
    input_sum = 0j
    output_sum = 0j
    for when, phase_in, _, error, _, _ in edges:
        nominal = (when - phase_in) * 1e-12
        rotation = cmath.exp(-2j * math.pi * frequency_hz * nominal)
        input_sum += phase_in * rotation
        output_sum += (error + phase_in) * rotation
    if abs(input_sum) == 0:
        raise FigureError(f"no input modulation at {frequency_hz:g} Hz")
    return output_sum / input_sum


def bandwidth_peaking(frequencies, gains):
    """-3 dB frequency (log-interpolated) and peaking in dB from |H| samples."""
    if len(frequencies) != len(gains) or len(frequencies) < 2:
        raise FigureError("transfer needs two or more points")
    pairs = sorted(zip(frequencies, gains))
    if any(gain <= 0 or not math.isfinite(gain) for _, gain in pairs):
        raise FigureError("transfer gain is not positive")
    levels = [(freq, 20 * math.log10(gain)) for freq, gain in pairs]
    if levels[0][1] < -3.0:
        raise FigureError("transfer is below -3 dB at its lowest frequency")
    bandwidth = None
    for (f_low, db_low), (f_high, db_high) in zip(levels, levels[1:]):
        if db_low >= -3.0 > db_high:
            share = (db_low + 3.0) / (db_low - db_high)
            bandwidth = math.exp(math.log(f_low) + share * (math.log(f_high) - math.log(f_low)))
            break
    if bandwidth is None:
        raise FigureError("transfer never falls below -3 dB")
    peaking = max(0.0, max(db for _, db in levels))
    return bandwidth, peaking


def tie(times_ps, frequency_hz=None):
    """Time interval error of edge times against their ideal clock.

    The ideal clock is the least-squares line through the edges. With a
    disturbance frequency the line is fitted together with a sinusoid of that
    frequency, so that a record of a few periods does not tilt the line.
    """
    count = len(times_ps)
    if count < 3:
        raise FigureError("too few edges for a TIE")
    times = numpy.asarray(times_ps, dtype=float)
    index = numpy.arange(count, dtype=float)
    columns = [numpy.ones(count), index - index.mean()]
    if frequency_hz is not None:
        angle = 2 * math.pi * frequency_hz * (times - times[0]) * 1e-12
        columns += [numpy.sin(angle), numpy.cos(angle)]
    basis = numpy.stack(columns, axis=1)
    solution, *_ = numpy.linalg.lstsq(basis, times - times[0], rcond=None)
    line = basis[:, :2] @ solution[:2]
    return list(times - times[0] - line)


def tie_pp(times_ps, frequency_hz=None):
    errors = tie(times_ps, frequency_hz)
    return max(errors) - min(errors)


def synchronous_tie_pp(times_ps, frequency_hz, bins=RIPPLE_BINS):
    """Peak-to-peak TIE that follows a disturbance of the given frequency.

    The TIE is averaged in bins of the disturbance's phase, which keeps what
    repeats with it and averages out dither and quantisation.
    """
    errors = tie(times_ps, frequency_hz)
    period_ps = 1e12 / frequency_hz
    if times_ps[-1] - times_ps[0] < 4 * period_ps:
        raise FigureError("fewer than four disturbance periods")
    sums = [0.0] * bins
    counts = [0] * bins
    for when, error in zip(times_ps, errors):
        index = int((when % period_ps) / period_ps * bins) % bins
        sums[index] += error
        counts[index] += 1
    if min(counts) == 0:
        raise FigureError("a phase bin holds no edge")
    means = [total / count for total, count in zip(sums, counts)]
    return max(means) - min(means)


def windows(text):
    """Named windows of the log: (kind, key, value, lines between)."""
    result = []
    current = None
    for line in text.splitlines():
        if line.startswith("model_window end"):
            if current is None:
                raise FigureError("window end without a start")
            result.append(current)
            current = None
        elif line.startswith("model_window"):
            fields = line.split()
            if len(fields) != 4:
                raise FigureError(f"unparsed window line: {line!r}")
            current = (fields[1], int(fields[2]), float(fields[3]), [])
        elif current is not None:
            current[3].append(line)
    if current is not None:
        raise FigureError("window without an end")
    return result


def summary_counts(text):
    counts = {}
    for line in text.splitlines():
        match = re.match(r"^(model_\w+) = (\d+)$", line)
        if match:
            counts[match.group(1)] = int(match.group(2))
    for name in ("model_fail_lock_mean", "model_fail_period", "model_fail_code",
                 "model_fail_integ", "model_lock_checks", "model_period_checks",
                 "model_code_checks", "model_integ_checks"):
        if name not in counts:
            raise FigureError(f"the model printed no {name}")
    return counts


# ============================================================================
# Runs
# ============================================================================

class Model:
    def __init__(self, params, folder, rtl=RTL):
        self.params = params
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.image = self.folder / "orgat_model.vvp"
        self.sources = [Path(rtl) / "orgat_pkg.sv", Path(rtl) / "orgat_ctrl.sv"] + MODEL_SOURCES
        self.failures = []
        self.seconds = 0.0

    def compile(self):
        for source in self.sources:
            if not source.is_file():
                raise FigureError(f"missing source {source}")
        command = ["iverilog", "-g2012", "-o", str(self.image)] + [str(s) for s in self.sources]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0 or not self.image.is_file():
            raise FigureError("iverilog failed:\n" + result.stdout + result.stderr)

    def run(self, name, extra):
        log = self.folder / f"{name}.log"
        command = ["vvp", "-n", str(self.image)] + plusargs(self.params) + extra
        start = time.time()
        result = subprocess.run(command, capture_output=True, text=True, cwd=self.folder)
        self.seconds += time.time() - start
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0 or "model_done" not in result.stdout:
            raise FigureError(f"simulation {name} failed, see {log}")
        counts = summary_counts(result.stdout)
        fired = {key: value for key, value in counts.items()
                 if key.startswith("model_fail") and value}
        if fired:
            self.failures.append(f"{name}: " + ", ".join(f"{k} {v}" for k, v in fired.items()))
        return result.stdout


def require_checks(name, text, checks):
    """Fail a run whose assertions were never evaluated."""
    counts = summary_counts(text)
    idle = [check for check in checks if counts.get(f"model_{check}_checks", 0) == 0]
    if idle:
        raise FigureError(f"{name}: no {', '.join(idle)} check was made")


def start_time(text):
    match = re.search(rf"^model_start ({NUMBER})", text, re.M)
    if not match:
        raise FigureError("the model printed no start time")
    return float(match.group(1))


def fallback_figure(model, n_value):
    times = []
    unlocked = []
    for sign in FALLBACK_SIGNS:
        for phase in FALLBACK_PHASES:
            name = f"fallback_n{n_value}_{'p' if sign > 0 else 'm'}{int(phase * 8)}"
            text = model.run(name, ["+case=fallback", f"+n={n_value}", f"+sign={sign}",
                                    f"+phase={phase}"])
            try:
                require_checks(name, text, ["lock", "code"])
                value, locked = lock_time_or_bound_us(parse_edges(text), start_time(text))
            except FigureError as error:
                raise FigureError(f"{name}: {error}") from error
            times.append(value)
            if not locked:
                unlocked.append(name)
    return worst(times), unlocked


def transfer_figures(model, n_value):
    text = model.run(f"transfer_n{n_value}", ["+case=transfer", f"+n={n_value}"])
    require_checks(f"transfer_n{n_value}", text, ["period", "code", "integ"])
    frequencies = []
    gains = []
    for kind, _, frequency, lines in windows(text):
        if kind != "pm":
            continue
        response = phase_transfer(parse_edges("\n".join(lines)), frequency)
        frequencies.append(frequency)
        gains.append(abs(response))
    return bandwidth_peaking(frequencies, gains)


def ripple_figures(model):
    text = model.run("ripple_n8", ["+case=ripple", "+n=8"])
    require_checks("ripple_n8", text, ["lock", "period", "code", "integ"])
    result = {}
    for kind, _, _, lines in windows(text):
        times = [float(line.split()[1]) for line in lines if line.startswith("model_out")]
        result[kind] = times
    if "ripple" not in result or "quiet" not in result:
        raise FigureError("the ripple case printed no windows")
    return (synchronous_tie_pp(result["ripple"], RIPPLE_HZ), tie_pp(result["ripple"], RIPPLE_HZ),
            tie_pp(result["quiet"]))


def ten_cycle_errors(params, folder, rtl, td_ps, preset, lag_ps, n_value):
    """Port error of each of the ten reference edges from a warm start."""
    model = Model(params, folder, rtl)
    model.compile()
    text = model.run(f"ten_n{n_value}", ["+case=ten", f"+n={n_value}", f"+td_ps={td_ps}",
                                         f"+preset={preset}", f"+lag_ps={lag_ps}"])
    edges = parse_edges(text)
    if len(edges) < 10 or not all(found for _, _, found, _, _, _ in edges[:10]):
        raise FigureError("the ten-cycle case gave fewer than ten output edges")
    if model.failures:
        raise FigureError("assertion fired in " + "; ".join(model.failures))
    return [error for _, _, _, error, _, _ in edges[:10]]


def run_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "model"
    return ROOT / "build/model/run"


def figures(params, folder, cases, rtl=RTL):
    model = Model(params, folder, rtl)
    model.compile()
    lines = [f"# model figures at corner {params['corner']}, real-number model with the "
             f"parameters of {params['source']}"] + unmeasured_note(params)
    if "fallback" in cases:
        results = [fallback_figure(model, n_value) for n_value in N_VALUES]
        lines.append("# fallback_lock_us for N = " + ", ".join(map(str, N_VALUES)))
        for n_value, (value, unlocked) in zip(N_VALUES, results):
            if unlocked:
                lines.append(f"# N = {n_value}: no lock held to the end of "
                             f"{', '.join(unlocked)}, so the run's length is printed")
            lines.append(f"fallback_lock_us = {value:.3f}")
    if "transfer" in cases:
        values = [transfer_figures(model, n_value) for n_value in N_VALUES]
        lines.append("# bandwidth_mhz and peaking_db for N = " + ", ".join(map(str, N_VALUES)))
        lines += [f"bandwidth_mhz = {bandwidth * 1e-6:.3f}" for bandwidth, _ in values]
        lines += [f"peaking_db = {peaking:.3f}" for _, peaking in values]
    if "ripple" in cases:
        synchronous, total, quiet = ripple_figures(model)
        lines.append(f"ripple_tie_ps = {synchronous:.1f}")
        lines.append(f"ripple_tie_total_ps = {total:.1f}")
        lines.append(f"quiet_tie_ps = {quiet:.1f}")
    lines.append(f"model_wall_s = {model.seconds:.0f}")
    return lines, model.failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="model figures at one corner")
    parser.add_argument("params")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--cases", default="fallback,transfer,ripple")
    parser.add_argument("--plusargs", action="store_true")
    parser.add_argument("--rtl", default=str(RTL), help="folder of orgat_pkg.sv and orgat_ctrl.sv")
    parser.add_argument("--ten", nargs=4, metavar=("TD_PS", "PRESET", "LAG_PS", "N"),
                        help="ten reference cycles from a warm start; PRESET in 1/128 LSB")
    args = parser.parse_args(argv)
    try:
        params = load_params(args.params)
        if args.plusargs:
            print(" ".join(plusargs(params)))
            return 0
        folder = Path(args.folder) if args.folder else run_folder()
        if args.ten:
            td_ps, preset, lag_ps, n_value = args.ten
            errors = ten_cycle_errors(params, folder, args.rtl, float(td_ps), int(preset),
                                      float(lag_ps), int(n_value))
            print(f"# ten-cycle model run at corner {params['corner']}: t_d {float(td_ps):g} ps, "
                  f"preset {int(preset) / 128:.4f}, lag {float(lag_ps):g} ps, N {n_value}, "
                  f"capture lead {params['capture_lead_ps']:g} ps")
            for line in unmeasured_note(params):
                print(line)
            print("\n".join(f"model_ten_error_ps = {error:.1f}" for error in errors))
            return 0
        cases = set(args.cases.split(","))
        unknown = cases - {"fallback", "transfer", "ripple"}
        if unknown:
            raise FigureError("unknown case " + ", ".join(sorted(unknown)))
        lines, failures = figures(params, folder, cases, args.rtl)
    except (FigureError, OSError, ValueError) as error:
        print(f"run_model: {error}", file=sys.stderr)
        return 1
    # Assertions are counted and printed with the figures, because a fallback
    # case that breaks the code range must not hide the other figures.
    lines += [f"# assertion fired in {failure}" for failure in failures]
    lines.append(f"model_assertion_runs = {len(failures)}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
