#!/usr/bin/env python3
# ============================================================================
# jitter.py              Random-jitter estimate of the tracking loop
# ============================================================================
"""Random jitter at 200 MHz from the ring's impulse sensitivity and noise.

An estimate from .noise and simulated sensitivities, because ngspice has no
periodic noise analysis and its devices are silent in a transient. The
blocks bench runs it after its model; --plot draws a run's phase noise.
"""

import argparse
import json
import math
import pathlib
import re
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import sampled_loop  # noqa: E402

# ---- Constants -------------------------------------------------------------

F_REF = 25e6
N_OUT = 8
F_OUT = N_OUT * F_REF
BAND_LOW, BAND_HIGH = 10e3, 12.5e6
STAGES = 16

# Kicks sit at these offsets from their node's main-edge crossing, in stage
# delays. The sensitivity is large within about 1.5 stage delays of the
# crossing, and the start node also has a broad tail from the trim, so the
# offsets are dense near the crossing and sparse over the rest of the lap.
# The noise current peaks during the node's own transition, so the noise
# is taken at even phases, more densely, and the sensitivity interpolated.
KICK_OFFSETS = (-3.0, -2.0, -1.5, -1.0, -0.5, 0.0, 0.5, 1.0, 1.5, 2.0, 3.0, 5.0, 8.0, 11.0)
NOISE_PHASES = 48

# One node of each kind is kicked. Every other node borrows the sensitivity
# of the kicked node whose main edge has its direction (odd nodes rise,
# even nodes fall), and keeps its own cell's noise.
KICKED = {"a": 5, "b": 6, "c": 0}
KIND_OF_NODE = {k: ("c" if k == 0 else "a" if k % 2 else "b") for k in range(STAGES)}

KICK_CHARGE = 1e-15          # about 4 % of a node's swing charge
KICK_HALF_WIDTH = 2e-12
KICK_SPACING_LAPS = 2
KICK_SLOTS = 14             # kicks a node in the deck
FIRST_KICK_LAP = 4
HALVING_TOLERANCE = 0.1      # of the ratio 0.5
HALVING_FLOOR = 0.3          # of the largest shift, smaller kicks not compared

NOISE_FREQS = (1e5, 1e6, 1e7)
NOISE_FIT_TOLERANCE = 0.25   # middle point against the white plus 1/f fit
NOISE_FLOOR = 1e-27          # A^2/Hz, below which a device's fit is not checked

# Buffer stages of the buffer bench, by the instance that holds each. An
# even tap has one stage and an odd tap two, and the worse path is taken.
BUFFER_STAGES = {"xtapi": "tapi", "xtapb1": "tapb1", "xtapb2": "tapb2",
                 "xioa": "out1", "xiob": "out2", "xioc": "ref1", "xiod": "ref2"}
BUFFER_PATHS = {"tap_even": ("tapi",), "tap_odd": ("tapb1", "tapb2"),
                "clk_out": ("out1", "out2"), "reference": ("ref1", "ref2")}

# Fallback: the sign moves the period by half an LSB and the kick by one
# LSB of delay each cycle. With the error dithered uniformly over +-A LSB
# the mean of the sign is e / A, so the one-bit loop is taken as linear
# with Kp = 1 / A and 2N Ki = 0.5 / A. A = 2 LSB is the sum of the kick's
# +-1 LSB, the step's +-0.5 LSB and the DCO's own dither of about +-0.7 LSB,
# rounded down; the linear loop is unstable below about A = 1.5.
FALLBACK_KICK_LSB = 1.0
FALLBACK_STEP_LSB = 0.5
FALLBACK_DITHER_LSB = 2.0

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
DEVICE = re.compile(r"^onoise_n\.(x[\w.]+?)\.nsg13_lv_[np]mos$")


class JitterError(RuntimeError):
    pass


# ============================================================================
# Waveforms
# ============================================================================

def read_wrdata(path, columns):
    """Time and the named columns of an ngspice wrdata file with vector names."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise JitterError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise JitterError(f"{path} is empty")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise JitterError(f"{path} has no vector names")
    missing = [name for name in columns if name not in names]
    if missing:
        raise JitterError(f"{path} lacks " + ", ".join(missing))
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise JitterError(f"{path}: unparsed line ({error})") from error
    if data.ndim != 2 or data.shape[0] < 10 or data.shape[1] != len(names):
        raise JitterError(f"{path} holds no whole table")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise JitterError(f"{path}: time does not rise")
    return data[:, 0], {name: data[:, names.index(name)] for name in columns}


def crossings(time, value, level, rising):
    """Linearly interpolated times where value crosses level in one direction."""
    before, after = value[:-1], value[1:]
    if rising:
        index = np.nonzero((before < level) & (after >= level))[0]
    else:
        index = np.nonzero((before > level) & (after <= level))[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = before[index], after[index]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


# ============================================================================
# Impulse sensitivity
# ============================================================================

def main_phase(p0_rises, node_time, node_value, level, node, lap_index):
    """Main-edge crossing of a node within one lap, as a fraction of it.

    Odd nodes rise and even nodes fall with the main edge."""
    start, end = p0_rises[lap_index], p0_rises[lap_index + 1]
    times = crossings(node_time, node_value, level, node % 2 == 1)
    inside = times[(times >= start) & (times < end)]
    if inside.size != 1:
        raise JitterError(f"node {node} makes {inside.size} main crossings in lap {lap_index}")
    return (inside[0] - start) / (end - start)


def kick_plan(p0_rises, phases, kicks_of=KICKED, offsets=KICK_OFFSETS,
              first=FIRST_KICK_LAP, spacing=KICK_SPACING_LAPS):
    """Kick times by kind at offsets from its node's crossing, one kick a lap."""
    plan = {}
    index = 0
    for kind in kicks_of:
        rows = []
        for offset in offsets:
            lap_index = first + spacing * index
            if lap_index + spacing >= len(p0_rises):
                raise JitterError(f"the reference run has no lap {lap_index + spacing}")
            length = p0_rises[lap_index + 1] - p0_rises[lap_index]
            relative = (offset / STAGES) % 1.0
            phase = (phases[kind] + relative) % 1.0
            rows.append({"phase": relative, "lap": lap_index, "sign": -1.0 if len(rows) % 2 else 1.0,
                         "time": p0_rises[lap_index] + phase * length, "length": length})
            index += 1
        plan[kind] = rows
    return plan


def kick_shifts(reference_rises, kicked_rises, plan, spacing=KICK_SPACING_LAPS):
    """Delay of P0 added by each kick (positive is later), and its true offset.

    The kicked ring already lags the reference by the earlier kicks, so each
    kick lands that much earlier in the kicked ring's own cycle."""
    shifts = {}
    for kind, rows in plan.items():
        out = []
        for row in rows:
            lap = row["lap"]
            if lap + spacing >= min(len(reference_rises), len(kicked_rises)):
                raise JitterError(f"a kicked run stops before lap {lap + spacing}")
            lag_before = kicked_rises[lap] - reference_rises[lap]
            lag_after = kicked_rises[lap + spacing] - reference_rises[lap + spacing]
            out.append(dict(row, shift=lag_after - lag_before, lag=lag_before))
        shifts[kind] = out
    return shifts


def halving_ratios(full, half, floor=HALVING_FLOOR):
    """Shift at half the charge over the shift at the full charge, large kicks only."""
    peak = max(abs(row["shift"]) for row in full)
    if peak <= 0:
        raise JitterError("no kick moved the ring")
    ratios = []
    for a, b in zip(full, half):
        if abs(a["shift"]) >= floor * peak:
            ratios.append(b["shift"] / a["shift"])
    if not ratios:
        raise JitterError("no kick large enough to compare at half charge")
    return ratios


def check_halving(ratios, tolerance=HALVING_TOLERANCE):
    worst = max(ratios, key=lambda r: abs(r - 0.5))
    if abs(worst - 0.5) > tolerance:
        raise JitterError(f"halving the kick gave {worst:.3f} of the shift, so the kick is not small")
    return worst


def sensitivity(rows, charge):
    """Phases from the node's crossing (as the kicked ring saw them) and h in s/C.

    Odd kicks of the deck carry the opposite charge."""
    phase = np.array([(row["phase"] - row["lag"] / row["length"]) % 1.0 for row in rows])
    values = np.array([row["shift"] / (charge * row.get("sign", 1.0)) for row in rows])
    order = np.argsort(phase)
    return phase[order], values[order]


def sensitivity_at(isf, phases):
    """Sensitivity interpolated over the lap, which wraps."""
    known, values = isf
    return np.interp(np.asarray(phases, float) % 1.0, known, values, period=1.0)


# ============================================================================
# Noise
# ============================================================================

def read_noise_raw(path):
    """Frequencies and every device's noise density of an ascii noise raw file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise JitterError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise JitterError(f"{path} is not an ascii raw file") from error
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 2:
            raise JitterError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1])
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError as error:
            raise JitterError(f"{path}: unparsed value {line!r}") from error
    if len(numbers) != count * points or points < 1 or count < 2:
        raise JitterError(f"{path} holds {len(numbers)} values, {count * points} needed")
    table = np.array(numbers).reshape(points, count)
    if names[0] != "frequency":
        raise JitterError(f"{path} has no frequency")
    devices = {}
    for index, name in enumerate(names):
        match = DEVICE.match(name)
        if match:
            devices[match.group(1)] = table[:, index]
    if not devices:
        raise JitterError(f"{path} names no device")
    return table[:, 0], devices


def white_flicker(freq, density, tolerance=NOISE_FIT_TOLERANCE):
    """One-sided white level (A^2/Hz) and flicker K (A^2) of S = W + K / f.

    Fitted on the lowest and highest point, checked on the one between.
    A spectrum that rises over all three points gives its highest point as
    white, an upper bound."""
    freq = np.asarray(freq, float)
    power = np.asarray(density, float) ** 2
    if freq.size != 3 or not np.all(np.isfinite(power)) or np.any(power < 0):
        raise JitterError("a noise spectrum needs three finite points")
    f1, f2, f3 = freq
    s1, s2, s3 = power
    # A device that reaches the node only through an internal node of a
    # stack rises with frequency; it is taken as white at its highest point
    if s1 < s2 < s3:
        return float(s3), 0.0
    flicker = (s1 - s3) / (1 / f1 - 1 / f3)
    white = s3 - flicker / f3
    if flicker < 0 or white < 0:
        if max(s1, s3) == 0:
            return 0.0, 0.0
        flicker, white = max(flicker, 0.0), max(white, 0.0)
    expected = white + flicker / f2
    if max(expected, s2) > NOISE_FLOOR and abs(s2 - expected) > tolerance * expected:
        raise JitterError(f"noise at {f2:g} Hz is {s2:.3g}, the white plus 1/f fit gives {expected:.3g}")
    return white, flicker


def stage_of_device(name):
    """Ring stage of a device path such as xs5.xmn or xb5.xms0."""
    match = re.match(r"^x([sb])(\d+)\.", name)
    if not match:
        return None
    stage = int(match.group(2))
    return stage if 0 <= stage < STAGES else None


def noise_by_phase(raw_paths):
    """{stage: {device: [(white, flicker) at each phase]}}, one raw file a phase."""
    result = {}
    for index, path in enumerate(raw_paths):
        freq, devices = read_noise_raw(path)
        if freq.size != len(NOISE_FREQS) or not np.allclose(freq, NOISE_FREQS, rtol=1e-6):
            raise JitterError(f"{path} is not at {NOISE_FREQS}")
        for name, density in devices.items():
            stage = stage_of_device(name)
            if stage is None:
                continue
            result.setdefault(stage, {}).setdefault(name, [None] * len(raw_paths))[index] = \
                white_flicker(freq, density)
    missing = [k for k in range(STAGES) if k not in result]
    if missing:
        raise JitterError("no noise for stages " + ", ".join(map(str, missing)))
    for stage in result.values():
        for name, rows in stage.items():
            if any(row is None for row in rows):
                raise JitterError(f"{name} is missing at a phase")
    return result


# ============================================================================
# Phase noise
# ============================================================================

def ring_coefficients(isf_by_kind, noise, kind_of_node=KIND_OF_NODE):
    """White A (1/Hz) and flicker F of the ring's timing error rate.

    S_tau(f) = A / (2 pi f)^2 + F / (f (2 pi f)^2), one-sided, in s^2/Hz.
    The noise of every stage is given at even phases of the lap from its
    own crossing, so each cycle mean is a plain mean. Devices are
    independent, and a device's flicker keeps its sign over the cycle, so
    its low-frequency gain is the cycle mean of h sqrt(K)."""
    white_total = 0.0
    flicker_total = 0.0
    by_stage = {}
    for stage, devices in noise.items():
        count = len(next(iter(devices.values())))
        h = sensitivity_at(isf_by_kind[kind_of_node[stage]], np.arange(count) / count)
        a_stage = f_stage = 0.0
        for rows in devices.values():
            white = np.array([row[0] for row in rows])
            root = np.sqrt(np.array([row[1] for row in rows]))
            a_stage += float(np.mean(h * h * white))
            f_stage += float(np.mean(h * root)) ** 2
        by_stage[stage] = (a_stage, f_stage)
        white_total += a_stage
        flicker_total += f_stage
    return white_total, flicker_total, by_stage


def ring_psd(freq, white, flicker):
    """One-sided timing-error spectrum in s^2/Hz."""
    omega2 = (2 * math.pi * np.asarray(freq, float)) ** 2
    return white / omega2 + flicker / (np.asarray(freq, float) * omega2)


def supply_psd(freq, vring_freq, vring_density, sens_pct_per_mv):
    """Timing-error spectrum of VRING noise through the ring's delay sensitivity."""
    if sens_pct_per_mv <= 0:
        raise JitterError("the ring's VRING sensitivity must be positive")
    per_volt = sens_pct_per_mv / 100 * 1000
    density = np.interp(np.log(freq), np.log(vring_freq), np.asarray(vring_density, float))
    return per_volt ** 2 * density ** 2 / (2 * math.pi * np.asarray(freq, float)) ** 2


def phase_noise_dbc(freq, psd_tau, f_out=F_OUT):
    """Single-sideband phase noise of a timing-error spectrum at f_out."""
    return 10 * np.log10((2 * math.pi * f_out) ** 2 * np.asarray(psd_tau) / 2)


def buffer_stage(current, cap, white, flicker, swing):
    """Edge jitter variance (s^2) and flicker coefficient (s^2) of one stage.

    The stage's own current I slews its node C over half the swing in
    t_w = C V / 2I. White noise collected in that window moves the crossing
    by its charge over I, so the variance is S_w t_w / 2I^2. Flicker moves
    I slowly, and with it the delay by t_w dI / I, so S_tau = (t_w / I)^2 K / f."""
    if current <= 0 or cap <= 0 or swing <= 0:
        raise JitterError("a buffer stage needs a positive current, capacitance and swing")
    window = cap * swing / (2 * current)
    return white * window / (2 * current ** 2), (window / current) ** 2 * flicker


def buffer_noise(devices, freq):
    """White and flicker sums of every buffer stage from one noise raw file."""
    sums = {stage: [0.0, 0.0] for stage in BUFFER_STAGES.values()}
    for name, density in devices.items():
        stage = BUFFER_STAGES.get(name.split(".")[0])
        if stage is None:
            continue
        white, flicker = white_flicker(freq, density)
        sums[stage][0] += white
        sums[stage][1] += flicker
    empty = [stage for stage, (white, _) in sums.items() if white <= 0]
    if empty:
        raise JitterError("no noise for buffer stages " + ", ".join(empty))
    return sums


def buffer_paths(values, sums, swing):
    """(variance, flicker coefficient) of every path, from the bench's figures."""
    stages = {}
    for stage, (white, flicker) in sums.items():
        current = figure_of(values, f"buffer_current_{stage}", "buffer run")
        cap = figure_of(values, f"buffer_cap_{stage}", "buffer run")
        stages[stage] = buffer_stage(current, cap, white, flicker, swing)
    return {path: tuple(sum(stages[stage][i] for stage in members) for i in range(2))
            for path, members in BUFFER_PATHS.items()}


def worse_tap(paths):
    """The tap path with the larger variance over the band."""
    return max((paths["tap_even"], paths["tap_odd"]), key=lambda row: row[0] + row[1] * 1e-7)


def edge_psd(freq, variance, flicker, rate):
    """Timing spectrum of independent edges at rate plus a flicker term."""
    freq = np.asarray(freq, float)
    return variance / (rate / 2) + flicker / freq


# ============================================================================
# Loop
# ============================================================================

def error_transfer(freq, kp, ki2n, share, f_ref=F_REF, reference=False):
    """|1 / (1 + G)|^2 of the sampled loop, from the ring's phase to the output's.

    With reference set, |G / (1 + G)|^2 from the reference's phase instead."""
    if not sampled_loop.is_stable(kp, ki2n, "split", share):
        raise JitterError(f"the loop is unstable at Kp = {kp:.4g}, 2N Ki = {ki2n:.4g}, share {share:.3f}")
    zinv = np.exp(-2j * math.pi * np.asarray(freq, float) / f_ref)
    gain = sampled_loop.open_loop(kp, ki2n, "split", zinv, share)
    return np.abs((gain if reference else 1.0) / (1.0 + gain)) ** 2


def integrate_ps(freq, psd, transfer=None, low=BAND_LOW, high=BAND_HIGH):
    """rms of a timing-error spectrum over [low, high] in ps."""
    freq = np.asarray(freq, float)
    psd = np.asarray(psd, float)
    if freq[0] > low or freq[-1] < high:
        raise JitterError("the frequency grid does not cover the band")
    if np.any(~np.isfinite(psd)) or np.any(psd < 0):
        raise JitterError("a spectrum is negative or not finite")
    shaped = psd if transfer is None else psd * transfer
    inside = (freq >= low) & (freq <= high)
    return 1e12 * math.sqrt(float(np.trapezoid(shaped[inside], freq[inside])))


def band_grid(points=4001):
    return np.geomspace(BAND_LOW, BAND_HIGH, points)


def tracking_gains(n=N_OUT):
    fields = sampled_loop.read_table(sampled_loop.PACKAGE)[n]
    return sampled_loop.gains_of_fields(fields["kp_table"], fields["ki_table"], n)


def fallback_gains(dither_lsb=FALLBACK_DITHER_LSB):
    if dither_lsb <= 0:
        raise JitterError("the fallback's dither amplitude must be positive")
    return FALLBACK_KICK_LSB / dither_lsb, FALLBACK_STEP_LSB / dither_lsb


def worst_jitter(freq, sources, kp, ki2n, shares, reference=()):
    """Total rms and each source's rms at the share that gives the larger total.

    Sources named in reference reach the output through the loop's
    reference transfer, every other through its error transfer."""
    best = None
    for share in shares:
        transfer = error_transfer(freq, kp, ki2n, share)
        passed = error_transfer(freq, kp, ki2n, share, reference=True)
        parts = {name: integrate_ps(freq, psd, passed if name in reference else transfer)
                 for name, psd in sources.items()}
        total = math.sqrt(sum(value ** 2 for value in parts.values()))
        if best is None or total > best[0]:
            best = (total, parts, share)
    if best is None:
        raise JitterError("no share of the DCO's request was given")
    return best


# ============================================================================
# Runs
# ============================================================================

def figure_of(values, name, run):
    if name not in values:
        raise JitterError(f"{run} printed no {name}")
    return values[name]


def kick_params(base, plan, charges, tstop, far=1.0):
    """Deck parameters; unused slots sit past the run, 1 ms apart to keep each PWL rising."""
    params = dict(base, tstop=tstop, kw=KICK_HALF_WIDTH)
    for kind in KICKED:
        params[f"q{kind}"] = charges.get(kind, 0.0)
        rows = plan.get(kind, []) if kind in charges else []
        for j in range(KICK_SLOTS):
            params[f"k{kind}{j}"] = rows[j]["time"] if j < len(rows) else far + 1e-3 * j
    return params


def p0_rises(path, vdd):
    time, columns = read_wrdata(path, ["v(p0)"])
    rises = crossings(time, columns["v(p0)"], vdd / 2, True)
    if rises.size < FIRST_KICK_LAP + 2:
        raise JitterError("P0 rose too few times")
    return rises


def run_kicks(corner, band, vring, iload, td_ps, vdd):
    """Reference, full-charge and half-charge kick runs; sensitivities and bias."""
    lap_guess = STAGES * td_ps * 1e-12
    kicks = len(KICKED) * len(KICK_OFFSETS)
    base = {"vring_op": vring, "iload": iload, "band0": band & 1, "band1": band >> 1}
    tstop = 1e-9 + (FIRST_KICK_LAP + KICK_SPACING_LAPS * kicks + 3) * lap_guess

    corner.deck("jitter_ref", "* Orgat ring kick bench, reference", ["ldo", "ring"],
                kick_params(base, {}, {}, tstop), "jitter_kick.sp")
    corner.run("jitter_ref")
    columns = ["v(p0)", "v(vring)"] + [f"v(xring.n{k})" for k in range(STAGES)]
    ref_time, ref = read_wrdata(corner.folder / "kick.txt", columns)
    (corner.folder / "kick.txt").replace(corner.folder / "kick_ref.txt")
    rises = crossings(ref_time, ref["v(p0)"], vdd / 2, True)
    if rises.size < FIRST_KICK_LAP + KICK_SPACING_LAPS * kicks + 2:
        raise JitterError(f"the reference ring rose {rises.size} times, too few for the kicks")
    lap = float(np.mean(np.diff(rises[FIRST_KICK_LAP:])))
    level = float(np.mean(ref["v(vring)"][ref_time > rises[FIRST_KICK_LAP]])) / 2
    phases = [main_phase(rises, ref_time, ref[f"v(xring.n{k})"], level, k, FIRST_KICK_LAP)
              for k in range(STAGES)]
    plan = kick_plan(rises, {kind: phases[node] for kind, node in KICKED.items()})

    charges = {kind: KICK_CHARGE for kind in KICKED}
    corner.deck("jitter_kick", "* Orgat ring kick bench, full charge", ["ldo", "ring"],
                kick_params(base, plan, charges, tstop), "jitter_kick.sp")
    corner.run("jitter_kick")
    (corner.folder / "kick.txt").replace(corner.folder / "kick_full.txt")
    full = kick_shifts(rises, p0_rises(corner.folder / "kick_full.txt", vdd), plan)

    # Half charge on the first kind only, so the run stops after its kicks
    first = next(iter(KICKED))
    half_stop = rises[plan[first][-1]["lap"] + KICK_SPACING_LAPS] + lap / 2
    corner.deck("jitter_half", "* Orgat ring kick bench, half charge", ["ldo", "ring"],
                kick_params(base, plan, {first: KICK_CHARGE / 2}, half_stop), "jitter_kick.sp")
    corner.run("jitter_half")
    (corner.folder / "kick.txt").replace(corner.folder / "kick_half.txt")
    half = kick_shifts(rises, p0_rises(corner.folder / "kick_half.txt", vdd), {first: plan[first]})
    ratios = halving_ratios(full[first], half[first])
    worst_ratio = check_halving(ratios)

    isf = {kind: sensitivity(full[kind], KICK_CHARGE) for kind in KICKED}
    bias = bias_points(ref_time, ref, rises[FIRST_KICK_LAP], rises[FIRST_KICK_LAP + 1], phases, band)
    return {"isf": isf, "shifts": full, "half": half, "ratios": ratios, "worst_ratio": worst_ratio,
            "lap": lap, "bias": bias}


def bias_points(time, waves, start, end, phases, band, count=NOISE_PHASES):
    """Deck parameters of every noise phase: each stage at its own phase of one lap."""
    bias = []
    for j in range(count):
        values = {"band0": band & 1, "band1": band >> 1}
        at = {}
        for k in range(STAGES):
            at[k] = start + ((phases[k] + j / count) % 1.0) * (end - start)
            values[f"vo{k}"] = float(np.interp(at[k], time, waves[f"v(xring.n{k})"]))
            values[f"vi{k}"] = float(np.interp(at[k], time, waves[f"v(xring.n{(k - 1) % STAGES})"]))
        values["vx"] = float(np.interp(at[0], time, waves["v(xring.n4)"]))
        values["vr"] = float(np.mean([np.interp(t, time, waves["v(vring)"]) for t in at.values()]))
        bias.append(values)
    return bias


def run_noise(corner, bias):
    """One noise run a phase. They share a deck name, so a failed run leaves its own deck and log."""
    paths = []
    for index, values in enumerate(bias):
        corner.deck("jitter_noise", "* Orgat ring stage noise bench", ["ring"], values, "jitter_noise.sp")
        figure_of(corner.run("jitter_noise"), "noise_points", f"noise run {index}")
        path = corner.folder / f"noise{index}.raw"
        (corner.folder / "noise.raw").replace(path)
        paths.append(path)
    return noise_by_phase(paths)


def run_ldo_noise(corner, vring, iload):
    corner.deck("jitter_ldo", "* Orgat regulator noise bench", ["ldo"],
                {"vring_op": vring, "iload": iload}, "jitter_ldo.sp")
    figure_of(corner.run("jitter_ldo"), "ldo_noise_vring_v", "regulator noise run")
    freq, spectra = read_spectrum(corner.folder / "ldo_noise.raw")
    return freq, spectra


def run_buffers(corner, vring, vdd):
    corner.deck("jitter_buffers", "* Orgat buffer noise bench", ["ring", "iobuf"],
                {"vr": vring}, "jitter_buffers.sp")
    values = corner.run("jitter_buffers")
    freq, devices = read_noise_raw(corner.folder / "buffers_noise.raw")
    if freq.size != len(NOISE_FREQS) or not np.allclose(freq, NOISE_FREQS, rtol=1e-6):
        raise JitterError(f"the buffer noise is not at {NOISE_FREQS}")
    return buffer_paths(values, buffer_noise(devices, freq), vdd)


def read_spectrum(path):
    """Frequency and onoise_spectrum of an ascii noise raw file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise JitterError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if "Values:" not in lines or not any(l.strip().endswith("onoise_spectrum\tvoltage-density")
                                         or l.split()[1:2] == ["onoise_spectrum"] for l in lines if l.strip()):
        raise JitterError(f"{path} has no onoise_spectrum")
    numbers = []
    for line in lines[lines.index("Values:") + 1:]:
        fields = line.split()
        if fields:
            try:
                numbers.append(float(fields[-1]))
            except ValueError as error:
                raise JitterError(f"{path}: unparsed value {line!r}") from error
    if len(numbers) < 20 or len(numbers) % 2:
        raise JitterError(f"{path} holds {len(numbers)} values, pairs needed")
    table = np.array(numbers).reshape(-1, 2)
    if not np.all(np.diff(table[:, 0]) > 0) or np.any(table[:, 1] < 0):
        raise JitterError(f"{path} is garbled")
    return table[:, 0], table[:, 1]


# ============================================================================
# Figures
# ============================================================================

def estimate(corner, band, vring, iload, td_ps, sens_pct_per_mv, vdd, params):
    """Every run and figure; the figure lines and the spectra for the plot."""
    kicks = run_kicks(corner, band, vring, iload, td_ps, vdd)
    noise = run_noise(corner, kicks["bias"])
    white, flicker, by_stage = ring_coefficients(kicks["isf"], noise)
    ldo_freq, ldo_density = run_ldo_noise(corner, vring, iload)
    buffers = run_buffers(corner, vring, vdd)
    return figures(white, flicker, ldo_freq, ldo_density, sens_pct_per_mv, params, buffers, kicks)


def shares_of(params, n=N_OUT):
    try:
        request = sampled_loop.corner_request(params)
    except ValueError as error:
        raise JitterError(str(error)) from error
    return sampled_loop.request_shares(n, *request)


def spectra(freq, white, flicker, ldo_freq, ldo_density, sens_pct_per_mv, buffers):
    """Timing-error spectrum of every source, one-sided, in s^2/Hz."""
    return {
        "ring_white": ring_psd(freq, white, 0.0),
        "ring_flicker": ring_psd(freq, 0.0, flicker),
        "supply": supply_psd(freq, ldo_freq, ldo_density, sens_pct_per_mv),
        "tap_buffer": edge_psd(freq, *worse_tap(buffers), F_OUT),
        "clk_out": edge_psd(freq, *buffers["clk_out"], F_OUT),
        "reference_buffer": edge_psd(freq, *buffers["reference"], F_REF),
    }


REFERENCE_SIDE = ("reference_buffer",)


def figures(white, flicker, ldo_freq, ldo_density, sens_pct_per_mv, params, buffers, kicks=None):
    freq = band_grid()
    sources = spectra(freq, white, flicker, ldo_freq, ldo_density, sens_pct_per_mv, buffers)
    shares = shares_of(params)
    kp, ki2n = tracking_gains()
    total, parts, share = worst_jitter(freq, sources, kp, ki2n, shares, REFERENCE_SIDE)
    kp_fb, ki2n_fb = fallback_gains()
    total_fb, parts_fb, share_fb = worst_jitter(freq, sources, kp_fb, ki2n_fb, shares, REFERENCE_SIDE)
    free = {name: integrate_ps(freq, psd) for name, psd in sources.items()}

    lines = ["# random jitter (estimate from .noise and simulated ring sensitivity, schematic)"]
    if kicks is not None:
        for kind, node in KICKED.items():
            values = kicks["isf"][kind][1]
            lines.append(f"isf_peak_n{node}_ps_per_fc = {1e-3 * max(values, key=abs):.6g}")
        lines.append(f"kick_half_ratio_worst = {kicks['worst_ratio']:.6g}")
        lines.append(f"kick_lap_ps = {kicks['lap'] * 1e12:.6g}")
    lines.append(f"ring_white_coeff = {white:.6g}")
    lines.append(f"ring_flicker_coeff = {flicker:.6g}")
    lines.append(f"ring_pn_1mhz_dbc = {float(phase_noise_dbc(1e6, ring_psd(1e6, white, flicker))):.6g}")
    lines.append(f"rj_tracking_kp = {kp:.6g}")
    lines.append(f"rj_tracking_ki2n = {ki2n:.6g}")
    lines.append(f"rj_tracking_share = {share:.6g}")
    for name, value in parts.items():
        lines.append(f"rj_tracking_{name}_ps = {value:.6g}")
    lines.append(f"rj_tracking_ps = {total:.6g}")
    lines.append(f"rj_fallback_dither_lsb = {FALLBACK_DITHER_LSB:.6g}")
    for name, value in parts_fb.items():
        lines.append(f"rj_fallback_{name}_ps = {value:.6g}")
    lines.append(f"rj_fallback_ps = {total_fb:.6g}")
    for name, value in free.items():
        lines.append(f"rj_free_{name}_ps = {value:.6g}")

    for path, (variance, coefficient) in buffers.items():
        lines.append(f"buffer_{path}_edge_ps = {1e12 * math.sqrt(variance):.6g}")
    if kicks is not None:
        for kind, rows in kicks["shifts"].items():
            lines.append(f"# kicks on N{KICKED[kind]}, offset in stage delays and shift in ps: "
                         + " ".join(f"{offset:g}:{row['shift'] * 1e12:.3f}"
                                    for offset, row in zip(KICK_OFFSETS, rows)))
        lines.append("# half-charge shifts on N5: "
                     + " ".join(f"{row['shift'] * 1e12:.3f}" for row in kicks["half"][next(iter(KICKED))]))
    record = {"white": white, "flicker": flicker, "sens_pct_per_mv": sens_pct_per_mv,
              "buffers": {path: list(row) for path, row in buffers.items()},
              "ldo_freq": list(map(float, ldo_freq)), "ldo_density": list(map(float, ldo_density)),
              "kp": kp, "ki2n": ki2n, "share": share, "kp_fallback": kp_fb,
              "ki2n_fallback": ki2n_fb, "share_fallback": share_fb, "lines": lines}
    return lines, record


def run(corner, band, vring, iload, td_ps, sens_pct_per_mv, vdd):
    """Figure lines at the corner; JitterError when a run or figure fails."""
    path = corner.folder / "model_params.json"
    if not path.is_file():
        raise JitterError(f"{path} is missing, so the loop's request shares are unknown")
    params = json.loads(path.read_text())
    lines, record = estimate(corner, band, vring, iload, td_ps, sens_pct_per_mv, vdd, params)
    (corner.folder / "jitter.json").write_text(json.dumps(record, indent=1) + "\n")
    return lines


# ============================================================================
# Plot
# ============================================================================

def plot(record_path, image_path, caption="estimate from .noise and simulated sensitivity"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    record = json.loads(pathlib.Path(record_path).read_text())
    freq = np.geomspace(1e3, F_REF / 2, 801)
    buffers = {path: tuple(row) for path, row in record["buffers"].items()}
    sources = spectra(freq, record["white"], record["flicker"], record["ldo_freq"],
                      record["ldo_density"], record["sens_pct_per_mv"], buffers)
    transfer = error_transfer(freq, record["kp"], record["ki2n"], record["share"])
    passed = error_transfer(freq, record["kp"], record["ki2n"], record["share"], reference=True)
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    total = np.zeros_like(freq)
    for name, psd in sources.items():
        shaped = psd * (passed if name in REFERENCE_SIDE else transfer)
        total += shaped
        line, = axis.semilogx(freq, phase_noise_dbc(freq, shaped), lw=1.5, label=name.replace("_", " "))
        if name not in REFERENCE_SIDE:
            axis.semilogx(freq, phase_noise_dbc(freq, psd), lw=0.8, ls="--", color=line.get_color())
    axis.semilogx(freq, phase_noise_dbc(freq, total), lw=2, color="k", label="total, tracking")
    axis.axvspan(BAND_LOW, BAND_HIGH, color="0.94", zorder=0)
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("L(f) at 200 MHz (dBc/Hz)")
    axis.set_title("Phase noise estimate at 200 MHz, free-running dashed, in tracking solid", fontsize=9)
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=8)
    figure.text(0.01, 0.005, f"model/jitter.py --plot, {caption}", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(image_path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--plot", nargs=2, metavar=("JITTER_JSON", "PNG"),
                        help="draw the phase noise of a run's jitter.json")
    parser.add_argument("--caption", default="estimate from .noise and simulated sensitivity",
                        help="the run the plot comes from, printed under it")
    arguments = parser.parse_args(argv)
    if arguments.plot:
        plot(*arguments.plot, caption=arguments.caption)
        return 0
    parser.error("the estimate is run by the blocks bench; give --plot by hand")


if __name__ == "__main__":
    sys.exit(main())
