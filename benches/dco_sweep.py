#!/usr/bin/env python3
# ============================================================================
# dco_sweep.py                 Ring and DCO at the H of every N
# ============================================================================

import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "ring_dco_n.sp"
LIMITS = ROOT / "signoff" / "orgat.limits.toml"


# ============================================================================
# Conditions
# ============================================================================

T_REF          = 40e-9
N_VALUES       = (4, 5, 6, 7, 8)
C_LOW          = 544
C_HIGH         = 900
H_LOW          = 25
H_HIGH         = 125
FRACTION       = 128
TOLERANCE_PCT  = 0.5
RESOLUTION_PCT = 0.1
MUX_TAP_OFFSET = 14

# Window length. With each end moved back by its tap error, the ends carry
# about half an LSB of the ring's own spacing, 0.06 % of 800 LSB.
SPAN_LSB       = 800

EXTRA_HALVES   = 8
T_RAMP         = 200e-12
T_EDGE         = 100e-12
T_START        = 20e-12
DVDD           = 0.01
R_GUESS        = 2000.0
R_OPEN         = 1e12
VRING_LOW      = 0.5
CODE_MIN       = 34 * 128
CODE_MAX       = 255 * 128 + 127
WORKERS        = 2

# Shift and kick runs. A shift of 0.4 of a reference period makes a lag
# drop N/2 counts at N = 4 and 8, and leaves 0.1 of a period between each
# request and the feedback edges around it. CKR follows the DCO's first
# edge at fbdiv's first reload, about 360 ps after CLK_OUT at tt.
SHIFT_DECK     = ROOT / "benches" / "ring_dco_shift.sp"
SHIFT_SIZE     = 0.40
FBDIV_FIRST    = 1
FEEDBACK_DELAY = 400e-12

# The regulator's operating point under a resistor is not its state under
# the ring's pulsed current, and VRING then settles over about 30 ns (3 mV
# and 0.7 % of t_d at tt on the first regulator). Every measured run
# therefore starts from the last point of a warm-up run, ring running.
WARM_TIME      = 50e-9
WARM_KEEP      = 3 * 16 * 90e-12
PRE_LAPS       = 12

# Every transient starts with all nodes but these held at the last
# operating point, with its own state over it. The unpowered logic at ss
# and -40 C leaves ngspice no operating point of its own (singular matrix
# at floating pass-gate and PSP noise nodes), and its fallback, a 10 us
# transient from zero, ends with the regulator still starting.
HELD_OUT         = {"vdd", "vdda", "vddb", "vss", "start", "band0", "band1"}
HELD_OUT_BUFFERS = {"xbst", "xbb0", "xbb1"}


class SweepError(RuntimeError):
    """A run or a measurement that cannot give its figure."""


def log(text):
    print(text, file=sys.stderr, flush=True)


# ============================================================================
# Codes
# ============================================================================

def code_of(td, n):
    """HI and HF for H = C/(2N) with seven fraction bits."""
    if not td > 0 or n <= 0:
        raise SweepError(f"no code for t_d {td!r} and N {n!r}")
    word = int(round(T_REF / td / (2 * n) * FRACTION))
    return word // FRACTION, word % FRACTION


def code_value(hi, hf):
    return hi + hf / FRACTION


def band_choice(counts):
    """Band the sequencer settles in, from C of each band in order, or None."""
    for band, count in enumerate(counts):
        if count > C_HIGH and band < 3:
            continue
        return band if C_LOW <= count <= C_HIGH else None
    return None


def fraction_states(first, hf, count):
    """Accumulator ahead of each of count armings, from first."""
    states = [int(first)]
    for _ in range(count - 1):
        states.append((states[-1] + hf) % FRACTION)
    return np.array(states)


def select_cover(hi, hf, count):
    """Fewest distinct selects that count half periods visit, over every
    accumulator start."""
    fewest = 16
    for first in range(FRACTION):
        tap, state, seen = 0, first, {0}
        for _ in range(count):
            total = state + hf
            tap = (tap + hi + (total >= FRACTION)) % 16
            state = total % FRACTION
            seen.add(tap)
        fewest = min(fewest, len(seen))
    return fewest


# ============================================================================
# Figure code
# ============================================================================

def checked_edges(edges, minimum=2):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < minimum:
        raise SweepError(f"{edges.size} edges, at least {minimum} needed")
    if not np.all(np.isfinite(edges)):
        raise SweepError("edge times hold NaN or infinite values")
    if np.any(np.diff(edges) <= 0):
        raise SweepError("edge times are not in increasing order")
    return edges


def toggle_faults(halves, h):
    """Lost and extra toggles in a list of half periods (any unit, h in it).

    Half periods are merged until they make at least half of h. A merged
    piece of m half periods' length holds m - 1 lost toggles, and every
    piece merged into another is an extra toggle."""
    if not h > 0:
        raise SweepError(f"half period {h!r} is not positive")
    halves = np.asarray(halves, dtype=float)
    if halves.size == 0 or np.any(halves <= 0) or not np.all(np.isfinite(halves)):
        raise SweepError("half periods must be positive and finite")
    lost = extra = 0
    total, pieces = 0.0, 0
    for value in halves:
        total += value
        pieces += 1
        if total >= 0.5 * h:
            lost += max(int(round(total / h)) - 1, 0)
            extra += pieces - 1
            total, pieces = 0.0, 0
    return lost, extra + pieces


def lap_clock_levels(t, v, ca_rises, vdd):
    """Highest low level and lowest high level of a lap clock, lap by lap.

    Each lap runs from one rising CA edge to the next, moved by the lap
    clock's median delay behind CA at half supply, so that it holds one
    high and one low phase of the lap clock. A lap clock that never crosses
    half supply is taken with no delay. It must reach both rails in every
    lap, or the flops it clocks are left half driven."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise SweepError("lap clock times and values differ in length or are too short")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise SweepError("the lap clock holds NaN or infinite values, or its time runs back")
    if not vdd > 0:
        raise SweepError(f"vdd {vdd!r} is not positive")
    ca = checked_edges(ca_rises, 3)
    if ca[0] < t[0] or ca[-1] > t[-1]:
        raise SweepError("CA edges lie outside the lap clock's waveform")
    rises = measure.crossings(t, v, vdd / 2, "rise")
    lags = [rises[rises >= edge][0] - edge for edge in ca[:-1] if np.any(rises >= edge)]
    lag = float(np.median(lags)) if lags else 0.0
    lows, highs = [], []
    for start, stop in zip(ca[:-1] + lag, ca[1:] + lag):
        inside = (t >= start) & (t < min(stop, t[-1]))
        if not np.any(inside):
            raise SweepError(f"no lap clock point in the lap from {start:.4g} s")
        lows.append(v[inside].min())
        highs.append(v[inside].max())
    return float(max(lows)), float(min(highs))


def counted_faults(faults, missing):
    """Lost and extra toggles of a run with the CLK_OUT edges missing from
    its window. A toggle lost inside the window shows in both counts, and a
    DCO that stops shows only in the missing edges."""
    lost, extra = faults
    if missing < 0 or lost < 0 or extra < 0:
        raise SweepError(f"toggle counts {faults!r} and missing edges {missing!r} must not be negative")
    return max(int(lost), int(missing)), int(extra)


def edge_shortfall(edges, start, stop, half):
    """CLK_OUT edges missing from a window against the half period asked.

    A window of length L holds at least floor(L / half) edges of a DCO that
    keeps every toggle, so only a count below that is a loss."""
    edges = np.asarray(edges, dtype=float)
    if not (half > 0 and stop > start) or not np.all(np.isfinite(edges)):
        raise SweepError("the edge window or half period is not positive, or edges are not finite")
    count = int(np.sum((edges >= start) & (edges <= stop)))
    expected = int(math.floor((stop - start) / half))
    return max(expected - count, 0), count, expected


def half_period_errors(edges, td, hi, states):
    """Half-period errors in LSB against the code.

    states[k] is the accumulator ahead of the arming that placed edge k.
    The half period from edge k to k + 1 is HI plus the carry of that
    arming's addition, which shows as a fall from states[k] to states[k + 1]."""
    edges = checked_edges(edges)
    states = np.asarray(states)
    if states.size != edges.size:
        raise SweepError(f"{states.size} accumulator states for {edges.size} edges")
    if not td > 0:
        raise SweepError(f"t_d {td!r} is not positive")
    carry = (states[1:] < states[:-1]).astype(float)
    return np.diff(edges) / td - (hi + carry)


def mean_frequency(edges, td, states):
    """Mean frequency of a clock whose every edge ends one DCO half period.

    The two ends of the window sit at different points of the dither, so
    each is moved onto the code's straight line by its accumulator state
    before the half periods are counted."""
    edges = checked_edges(edges)
    states = np.asarray(states, dtype=float)
    if states.size != edges.size:
        raise SweepError(f"{states.size} accumulator states for {edges.size} edges")
    if not td > 0:
        raise SweepError(f"t_d {td!r} is not positive")
    span = edges[-1] - edges[0] + td * (states[-1] - states[0]) / FRACTION
    return (edges.size - 1) / (2 * span)


def line_spread(edges, td, states):
    """Peak-to-peak distance in LSB of the corrected edges from their line."""
    edges = checked_edges(edges, 3)
    corrected = edges + td * np.asarray(states, dtype=float) / FRACTION
    index = np.arange(edges.size)
    slope = (corrected[-1] - corrected[0]) / index[-1]
    residual = (corrected - corrected[0] - slope * index) / td
    return float(residual.max() - residual.min())


def tap_errors(delays, kinds):
    """Deviation of every delay from the median of its kind."""
    delays = np.asarray(delays, dtype=float)
    kinds = np.asarray(kinds)
    if delays.size != kinds.size or delays.size == 0 or not np.all(np.isfinite(delays)):
        raise SweepError("delays and kinds differ in length, are empty or not finite")
    errors = np.empty_like(delays)
    for kind in np.unique(kinds):
        mask = kinds == kind
        errors[mask] = delays[mask] - np.median(delays[mask])
    return errors


def ring_scale(times, nodes):
    """Ring node crossings in order of the stage they mark.

    times and nodes list the main wavefront's crossings, one per stage, as
    node_edges finds them. The result is indexed by ring step, so that step k
    of the ring is reached at result[k]."""
    times = np.asarray(times, dtype=float)
    nodes = np.asarray(nodes)
    if times.ndim != 1 or times.shape != nodes.shape or times.size < 17:
        raise SweepError("ring crossings and nodes differ in length or cover less than a lap")
    if not np.all(np.isfinite(times)):
        raise SweepError("ring crossings hold NaN or infinite values")
    order = np.argsort(times, kind="stable")
    times, nodes = times[order], nodes[order]
    steps = (np.diff(nodes) % 16)
    if np.any(steps != 1) or np.any(np.diff(times) <= 0):
        where = int(np.flatnonzero((steps != 1) | (np.diff(times) <= 0))[0])
        raise SweepError(f"the ring's wavefront skips from node {nodes[where]} to "
                         f"{nodes[where + 1]} at {times[where]:.4g} s")
    return times


def asked_steps(first, hi, states):
    """Ring step the code asks for at every edge, from the step of the first.

    states are the accumulator ahead of every arming, as in
    half_period_errors, so a carry shows as a fall between neighbours."""
    states = np.asarray(states)
    if states.ndim != 1 or states.size == 0 or hi <= 0:
        raise SweepError("no accumulator states or no whole part of the code")
    carry = (states[1:] < states[:-1]).astype(int)
    return int(first) + np.concatenate([[0], np.cumsum(hi + carry)])


def edge_errors(edges, ideal, groups, td):
    """Error in LSB of every edge against the ring step the code asks for.

    Every edge also passes the path from its ring node to the output, so
    one delay per group (the supply's side of its step) is taken out: the
    median of the group. Rising and falling edges share it, so a duty error
    counts."""
    edges = np.asarray(edges, dtype=float)
    ideal = np.asarray(ideal, dtype=float)
    groups = np.asarray(groups)
    if not edges.size == ideal.size == groups.size or edges.size == 0:
        raise SweepError("edges, ideal places and groups differ in length or are empty")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(ideal))) or not td > 0:
        raise SweepError("edges, ideal places or t_d are not finite")
    delay = edges - ideal
    errors = np.empty_like(delay)
    for group in np.unique(groups):
        mask = groups == group
        errors[mask] = delay[mask] - np.median(delay[mask])
    return errors / td


def reciprocal(n):
    """The controller's 1/n with 16 fraction bits."""
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or not 3 <= n <= 16:
        raise SweepError(f"no reciprocal for {n!r} half periods")
    return int(round(65536 / int(n)))


def shift_code(word, n, kind, size):
    """Code word, dropped counts and wanted move of the feedback edge (LSB)
    for one shift or kick, with the controller's rounded count of half
    periods, which it takes when no count of drops gives an exact one.

    A lead L delays the feedback by L, spread over the 2N - D/H half periods
    that one reference period holds. A lag L drops m = ceil(L/P) counts and
    delays by mP - L. A kick of size K LSB is K/2N on every half period of
    one reference period."""
    if n not in N_VALUES or not CODE_MIN <= word <= CODE_MAX:
        raise SweepError(f"no shift from code word {word!r} at N {n!r}")
    if kind == "kick":
        if size == 0 or (size * FRACTION) % (2 * n):
            raise SweepError(f"a kick of {size!r} LSB is no whole code step at N = {n}")
        kicked = min(max(word + size * FRACTION // (2 * n), CODE_MIN), CODE_MAX)
        return kicked, 0, (kicked - word) * 2 * n / FRACTION
    if kind not in ("lead", "lag") or not isinstance(size, (int, np.integer)) or size <= 0:
        raise SweepError(f"no {kind!r} shift of {size!r} LSB")
    wanted = size * FRACTION
    drop, delay = 0, wanted
    if kind == "lag":
        drop = next((m for m in range(1, 5) if m * 2 * word >= wanted), 0)
        if not 0 < drop <= n // 2:
            raise SweepError(f"a lag of {size} LSB needs more than N/2 = {n // 2} dropped counts")
        delay = drop * 2 * word - wanted
    halves = min(sum(2 * delay >= (2 * j + 1) * word for j in range(8)), n)
    shifted = min(word + (delay * reciprocal(2 * n - halves) >> 16), CODE_MAX)
    return shifted, drop, float(size if kind == "lead" else -size)


def feedback_pair(ckr, moment, after=2):
    """The last feedback edge before a moment and the one after edges later."""
    ckr = checked_edges(ckr)
    index = int(np.searchsorted(ckr, moment)) - 1
    if index < 0:
        raise SweepError(f"no feedback edge before {moment:.4g} s")
    if index + after >= ckr.size:
        raise SweepError(f"no feedback edge {after} after the one at {ckr[index]:.4g} s")
    return float(ckr[index]), float(ckr[index + after])


def feedback_error(before, after, cycles, n, h, move):
    """Error in LSB of a feedback edge against its ideal place.

    before and after are ring steps with the accumulator's fraction added
    (step + state / 128), so that each lies on the code's straight line. The
    ideal place is cycles feedback periods of 2N half periods of H on from
    before, moved by move."""
    if not all(math.isfinite(value) for value in (before, after, h, move)) or not h > 0:
        raise SweepError("feedback steps, H or the move are not finite")
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles <= 0 or n <= 0:
        raise SweepError(f"{cycles!r} feedback periods of N {n!r} between the edges")
    return after - before - cycles * 2 * n * h - move


def shortest_half(steps):
    """Shortest distance in LSB between neighbouring output edges."""
    steps = np.asarray(steps, dtype=float)
    if steps.ndim != 1 or steps.size < 2 or not np.all(np.isfinite(steps)):
        raise SweepError("fewer than two output edges or edges that are not finite")
    if np.any(np.diff(steps) <= 0):
        raise SweepError("output edges are not in increasing order")
    return float(np.diff(steps).min())


def frequency_error_pct(frequency, n):
    target = n / T_REF
    return (frequency - target) / target * 100


def reached(errors_pct, faults, tolerance=TOLERANCE_PCT):
    """The N whose error is within the tolerance and whose edges are whole."""
    if set(errors_pct) != set(faults):
        raise SweepError("frequency errors and toggle counts name different N")
    return sorted(n for n, error in errors_pct.items()
                  if math.isfinite(error) and abs(error) <= tolerance and faults[n] == (0, 0))


def first_changed(halves, old, new):
    """Index of the first half period nearer the new code than the old one."""
    if old == new:
        raise SweepError("the old and new codes are equal")
    halves = np.asarray(halves, dtype=float)
    nearer = np.abs(halves - new) < np.abs(halves - old)
    if not nearer.any():
        raise SweepError("no half period took the new code")
    return int(np.flatnonzero(nearer)[0])


def arming_edges(ca, toggles, selects, td):
    """Lap-clock edge that armed each DCO edge. The selected tap fires
    MUX_TAP_OFFSET + SEL stages after that edge and reaches CKP within the
    following lap."""
    ca = checked_edges(ca)
    toggles = np.asarray(toggles, dtype=float)
    selects = np.asarray(selects, dtype=float)
    if toggles.ndim != 1 or toggles.shape != selects.shape or toggles.size == 0:
        raise SweepError("tap edges and selects differ in length or are empty")
    if not (np.all(np.isfinite(toggles)) and np.all(np.isfinite(selects))) or not td > 0:
        raise SweepError("tap edges, selects or t_d are not finite")
    fired = toggles - (MUX_TAP_OFFSET + selects) * td
    index = np.searchsorted(ca, fired, side="right") - 1
    if np.any(index < 0):
        raise SweepError("a DCO edge has no lap-clock edge ahead of its tap")
    gap = (fired - ca[index]) / td
    if np.any((gap < 1) | (gap > 15)):
        raise SweepError(f"a tap reached CKP {float(gap[(gap < 1) | (gap > 15)][0]):.1f} t_d "
                         f"into a lap, so its arming edge is ambiguous")
    return ca[index]


def request_setup(req, arms, halves, old, new):
    """Time from a REQ toggle to the armings that take the new code, as
    (held, taken). A half period follows the new code when it lies within half
    the codes' difference of it. held is the time to the last arming whose half
    period does not follow it, and taken to the first from which every one does."""
    arms = np.asarray(arms, dtype=float)
    halves = np.asarray(halves, dtype=float)
    if arms.ndim != 1 or arms.shape != halves.shape or arms.size == 0:
        raise SweepError("arming edges and half periods differ in length or are empty")
    if not (np.all(np.isfinite(arms)) and np.all(np.isfinite(halves))) or not math.isfinite(req):
        raise SweepError("REQ, arming edges or half periods hold NaN or infinite values")
    if np.any(np.diff(arms) <= 0):
        raise SweepError("arming edges are not in increasing order")
    if old == new:
        raise SweepError("the old and new codes are equal")
    follows = np.abs(halves - new) < 0.5 * abs(new - old)
    if np.any(follows & (arms <= req)):
        raise SweepError("a half period armed ahead of REQ took the new code")
    held = np.flatnonzero(~follows)
    if held.size == 0:
        raise SweepError("no half period kept the old code")
    last = int(held[-1])
    if last + 1 >= arms.size:
        raise SweepError("no half period follows the new code to the end")
    return arms[last] - req, arms[last + 1] - req


def supply_slope(delays, supplies, groups):
    """Least-squares slope of delay on supply with one intercept per group."""
    delays = np.asarray(delays, dtype=float)
    supplies = np.asarray(supplies, dtype=float)
    groups = np.asarray(groups)
    if not delays.size == supplies.size == groups.size or delays.size == 0:
        raise SweepError("delays, supplies and groups differ in length or are empty")
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(supplies))):
        raise SweepError("delays or supplies hold NaN or infinite values")
    across = along = 0.0
    for group in np.unique(groups):
        mask = groups == group
        x = supplies[mask] - supplies[mask].mean()
        y = delays[mask] - delays[mask].mean()
        across += float(np.sum(x * x))
        along += float(np.sum(x * y))
    if across <= 0:
        raise SweepError("no group was seen at two supplies")
    return along / across


def combine(figures):
    """Sweep figures from the figures of each N."""
    if not figures:
        raise SweepError("no run gave figures")
    runs = [figures[n] for n in sorted(figures)]
    errors = np.concatenate([one["errors"] for one in runs])
    if errors.size == 0:
        raise SweepError("no half period was measured")
    steady = [one["steady"] for one in runs]
    direct = np.concatenate([one["direct"][mask] for one, mask in zip(runs, steady)])
    toggle = np.concatenate([one["toggle"][mask] for one, mask in zip(runs, steady)])
    supply = np.concatenate([one["supply"][mask] for one, mask in zip(runs, steady)])
    groups = np.concatenate([np.asarray(one["groups"])[mask] + 64 * one["n"]
                             for one, mask in zip(runs, steady)])
    hit = reached({one["n"]: one["error_pct"] for one in runs},
                  {one["n"]: tuple(one["faults"]) for one in runs})
    return {
        "n_reached":    len(hit),
        "reached":      hit,
        "per_n":        {one["n"]: one for one in runs},
        "error_min":    float(errors.min()),
        "error_max":    float(errors.max()),
        "latency":      max(one["latency"] for one in runs),
        "setup":        request_setup_of(runs),
        "lost":         sum(one["faults"][0] for one in runs),
        "extra":        sum(one["faults"][1] for one in runs),
        "selects":      len(set(np.concatenate([one["selects"] for one in runs]).tolist())),
        "edge":         worst_edges(runs),
        "bound_pct":    max((one["bound_pct"] for one in runs if tuple(one["faults"]) == (0, 0)),
                            default=None),
        "direct_slope": grouped_slope(direct, supply, groups) * 1e12 / 1e3,
        "toggle_slope": grouped_slope(toggle, supply, groups) * 1e12 / 1e3,
    }


def lap_clocks(clocks):
    """Worst lap clock levels over every run."""
    if not clocks:
        raise SweepError("no run gave its lap clock")
    return {"cas_low": max(one["cas_low"] for one in clocks.values()),
            "cas_high": min(one["cas_high"] for one in clocks.values())}


def sweep_summary(figures, clocks):
    """Sweep figures from the runs that gave figures and the lap clocks of
    every run. A run without figures is not reached, and its missing edges
    count as lost toggles."""
    result = lap_clocks(clocks)
    if set(figures) - set(clocks):
        raise SweepError("a run gave figures but no lap clock")
    result.update(combine(figures) if figures else {"n_reached": 0, "lost": 0})
    stopped = [clocks[n]["missing"] for n in clocks if n not in figures]
    result["stopped"] = len(stopped)
    result["lost"] += sum(stopped)
    return result


def worst_edges(runs):
    """Worst edge error of either sign over every run, and the selects seen."""
    errors = np.concatenate([np.asarray(one["edge_errors"], dtype=float) for one in runs])
    selects = np.concatenate([np.asarray(one["edge_selects"]) for one in runs])
    if errors.size == 0 or errors.size != selects.size:
        raise SweepError("no edge was placed against its ring step")
    return {"min": float(errors.min()), "max": float(errors.max()),
            "selects": len(set(selects.tolist()))}


def request_setup_of(runs):
    """REQ set-up time ahead of an arming edge, midway between the latest
    arming that kept an old code and the earliest that took a new one.

    The arming two laps after REQ's sampling edge races the HI latches, so
    it can keep the old code in one run and take the new one in another.
    Such an overlap of up to one lap gives the middle of the racing band,
    and a wider one fails."""
    held = max(one["setup_held"] for one in runs)
    taken = min(one["setup_taken"] for one in runs)
    lap = 16 * min(one["td"] for one in runs)
    if not lap > 0:
        raise SweepError(f"a run's t_d {lap / 16!r} is not positive")
    if held - taken > lap:
        raise SweepError(f"one run kept its old code at an arming {held * 1e12:.0f} ps after REQ "
                         f"where another took its new one {taken * 1e12:.0f} ps after it, more "
                         f"than a lap ({lap * 1e12:.0f} ps) apart")
    if held >= taken:
        log(f"armings from {taken * 1e12:.0f} to {held * 1e12:.0f} ps after REQ took the new "
            "code in one run and kept the old one in another; the set-up is the middle of "
            "that band")
    return {"ps": 0.5 * (held + taken) * 1e12, "held_ps": held * 1e12, "taken_ps": taken * 1e12}


def grouped_slope(delays, supplies, groups):
    """Supply slope per select and edge direction, or per edge direction
    alone where no select was seen on both sides of the step."""
    try:
        return supply_slope(delays, supplies, groups)
    except SweepError:
        log("no select was seen on both sides of the supply step; the slope is "
            "taken per edge direction alone")
        return supply_slope(delays, supplies, np.asarray(groups) % 2)


# ============================================================================
# Corner
# ============================================================================

def signoff_header(corner, models):
    """The model header in the form signoff writes it."""
    process = corner["process"]
    lines = [f".lib {models}/cornerMOSlv.lib mos_{process}",
             f".lib {models}/cornerMOShv.lib mos_{process}",
             f".lib {models}/cornerRES.lib res_{corner.get('res', 'typ')}",
             f".lib {models}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
             f".lib {models}/cornerHBT.lib hbt_{corner.get('hbt', 'typ')}",
             f".lib {models}/cornerDIO.lib dio_{process if process in ('ss', 'ff') else 'tt'}",
             f".include {models}/sg13g2_bondpad.lib",
             ".option seed=1 ",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def kit_root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SweepError("PDK_ROOT is not set")
    kit = pathlib.Path(pdk_root) / "ihp-sg13g2"
    if not (kit / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        raise SweepError(f"no ihp-sg13g2 kit under {pdk_root}")
    return kit


def named_corner(name):
    corners = tomllib.loads(LIMITS.read_text()).get("corner", [])
    for corner in corners:
        if corner.get("name") == name:
            return corner
    raise SweepError(f"{LIMITS} has no corner {name!r}")


# ============================================================================
# Runs
# ============================================================================

def si(value):
    return f"{value:.6g}"


def read_run(path):
    """Waveforms of one run, or SweepError."""
    try:
        return measure.read_raw(path)
    except measure.MeasureError as error:
        raise SweepError(str(error)) from None


class Run:
    """One ngspice process of the deck in its own folder."""

    def __init__(self, folder, name, header_text, netlist, parameters, state=None, deck=DECK):
        kit = kit_root()
        self.name = name
        self.deck = pathlib.Path(deck)
        stem = self.deck.stem
        self.folder = pathlib.Path(folder) / name
        if self.folder.exists():
            shutil.rmtree(self.folder)
        self.folder.mkdir(parents=True)
        shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", self.folder / ".spiceinit")
        stdcells = kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
        (self.folder / "corner.spice").write_text(
            header_text.rstrip() + f"\n.include {stdcells}\n.include {netlist}\n")
        lines = [f".param {key:<9}= {si(value) if isinstance(value, float) else value}"
                 for key, value in parameters.items()]
        if state:
            lines.append(".ic " + " ".join(f"v({node})={value:.6f}" for node, value in state.items()))
        (self.folder / f"{stem}.param").write_text("\n".join(lines) + "\n")
        self.raw = self.folder / f"{stem}.raw"
        self.log_path = self.folder / f"{stem}.log"
        self.process = None
        self.wall = None

    def start(self):
        environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        self.log_file = open(self.log_path, "w")
        self.started = time.monotonic()
        self.process = subprocess.Popen(["ngspice", "-b", str(self.deck)], cwd=self.folder,
                                        env=environment, stdout=self.log_file,
                                        stderr=subprocess.STDOUT)

        # Runs are collected in the order they started, so each run's end
        # is stamped by a watcher of its own, not when it is collected.
        self.watcher = threading.Thread(target=self.watch, daemon=True)
        self.watcher.start()
        return self

    def watch(self):
        self.code = self.process.wait()
        self.wall = time.monotonic() - self.started

    def wait(self):
        self.watcher.join()
        code = self.code
        self.log_file.close()
        text = self.log_path.read_text(errors="replace")
        # A transient operating point starts from zero and ignores .ic, so
        # its state is never the one the run was given.
        errors = [line for line in text.splitlines()
                  if line.lower().startswith("error") or "timestep too small" in line.lower()
                  or "simulation(s) aborted" in line.lower()
                  or "transient op started" in line.lower()]
        if code != 0 or errors or not self.raw.is_file():
            detail = "; ".join(errors[:3]) or f"exit {code}"
            raise SweepError(f"{self.name} failed ({detail}), see {self.folder}")
        return read_run(self.raw)

    def run(self):
        return self.start().wait()


def base_parameters(band, stop, mode=1, r_hold=R_OPEN):
    return {"mode": mode, "band": band, "r_hold": float(r_hold),
            "hi_code": 0, "hf_code": 0, "hi_start": 0, "hf_start": 0,
            "t_ramp": T_RAMP, "t_edge": T_EDGE, "t_start": T_START,
            "t_drstn": float(stop + 1e-9), "t_req": float(stop + 1e-9),
            "t_step": float(stop + 1e-9), "dvdd": DVDD, "t_stop": float(stop), "t_keep": 0.0,
            "started": 1 if mode == 1 else 0}


def regulator_nodes(waves):
    """Regulator nodes of an operating point."""
    state = {}
    for name, values in waves.items():
        node = name[2:-1] if name.lower().startswith("v(") else ""
        lower = node.lower()
        if lower == "vring" or (lower.startswith("xldo.") and not lower.endswith(".dt")):
            state[node] = float(values[0])
    if "vring" not in {node.lower() for node in state} or len(state) < 2:
        raise SweepError("the operating point holds no regulator nodes")
    return state


def held_nodes(waves):
    """Every node of an operating point that a transient may start from.

    Sources, supplies, device-internal and thermal nodes are left out, and so
    are START and the band bits with their buffers, which differ between the
    runs that start from one operating point."""
    held = {node: value for node, value in measure.circuit_nodes(waves).items()
            if node.lower() not in HELD_OUT
            and node.lower().split(".")[0] not in HELD_OUT_BUFFERS}
    if "vring" not in {node.lower() for node in held} or len(held) < 2:
        raise SweepError("the operating point holds no nodes to start from")
    return held


def start_state(setup, band, state):
    """Nodes a transient starts from: the last operating point, with the
    given state over it. The band capacitors' switch nodes are left out when
    the band differs from that of the operating point."""
    base, base_band = setup.get("held", ({}, band))
    merged = {node: value for node, value in base.items()
              if band == base_band or not node.lower().startswith("xring.xb")}
    merged.update(state)
    return merged


def regulator_state(setup, band, load, tag):
    """Regulator at its operating point under a resistor, the ring held."""
    parameters = base_parameters(band, 1e-9, mode=0, r_hold=load)
    run = Run(setup["folder"], f"op_{tag}", setup["header"], setup["netlist"], parameters)
    waves = run.run()
    setup["walls"].append(run.wall)
    setup["held"] = (held_nodes(waves), band)
    state = regulator_nodes(waves)
    vring = next(value for node, value in state.items() if node.lower() == "vring")
    if not VRING_LOW < vring < setup["vdd"]:
        raise SweepError(f"the regulator's operating point has VRING {vring:.4f} V, see "
                         f"{run.folder}")
    return state


def warm_state(setup, band, state, tag):
    """Ring and regulator nodes at the last point of a warm-up run, and the
    ring's laps at its end."""
    parameters = base_parameters(band, T_START + WARM_TIME, mode=2)
    parameters["t_keep"] = T_START + WARM_TIME - WARM_KEEP
    run = Run(setup["folder"], f"warm_{tag}", setup["header"], setup["netlist"],
              parameters, start_state(setup, band, state))
    waves = run.run()
    setup["walls"].append(run.wall)
    snapshot = {}
    for name, values in waves.items():
        node = name[2:-1] if name.lower().startswith("v(") else ""
        lower = node.lower()
        if lower in ("vring", "vringr") or (lower.startswith(("xldo.", "xring."))
                                            and not lower.endswith(".dt")):
            snapshot[node] = float(values[-1])
    if not any(node.lower().startswith("xring.") for node in snapshot):
        raise SweepError(f"the warm-up run holds no ring nodes, see {setup['folder']}")
    return snapshot, ring_figures(waves, setup["vdd"], 0)


def ring_run(setup, band, state, laps_time, tag):
    """t_d, mean VRING and ring current from the warm state, DCO in reset."""
    stop = T_START + PRE_LAPS * laps_time
    run = Run(setup["folder"], f"td_{tag}", setup["header"], setup["netlist"],
              base_parameters(band, stop), start_state(setup, band, state))
    waves = run.run()
    setup["walls"].append(run.wall)
    return ring_figures(waves, setup["vdd"], 1)


def time_mean(t, values, start, stop):
    inside = (t >= start) & (t <= stop)
    times = np.concatenate([[start], t[inside], [stop]])
    points = np.interp(times, t, values)
    return float(np.trapezoid(points, times) / (stop - start))


def ring_figures(waves, vdd, skip, start=None, stop=None):
    try:
        return lap_figures(waves, vdd, skip, start, stop)
    except measure.MeasureError as error:
        raise SweepError(f"ring laps: {error}") from None


def lap_figures(waves, vdd, skip, start, stop):
    t = waves["time"]
    p0 = measure.clock_edges(t, waves["v(P0)"], vdd)
    if start is not None:
        p0 = p0[(p0 >= start) & (p0 <= stop)]
    else:
        p0 = p0[skip:]
    if p0.size < 3:
        raise SweepError(f"{p0.size} ring laps to measure, at least 3 needed")
    laps = p0.size - 1
    td = (p0[-1] - p0[0]) / (16 * laps)
    inside = (t >= p0[0]) & (t <= p0[-1])
    current = time_mean(t, waves["i(vsense)"], p0[0], p0[-1])
    vring = time_mean(t, waves["v(VRING)"], p0[0], p0[-1])
    if not current > 0:
        raise SweepError(f"the ring draws {current:.4g} A from VRING")
    return {"td": float(td), "current": float(current), "vring": float(vring),
            "laps": laps, "vring_span": float(np.ptp(waves["v(VRING)"][inside]))}


def settled_band(setup):
    """Sequencer's band, its t_d and the state the measured runs start from.

    A warm-up run from the regulator's operating point under a guessed load
    finds the band and the ring's current. The operating point is then
    taken again under the ring's own current and warmed up once more,
    because a regulator with a slow loop otherwise drifts for microseconds
    (1 mV in 100 ns for a 4 % load error)."""
    state = regulator_state(setup, 0, R_GUESS, "b0")
    counts = []
    for band in range(4):
        snapshot, ring = warm_state(setup, band, state, f"b{band}")
        counts.append(T_REF / ring["td"])
        log(f"band {band} after {WARM_TIME * 1e9:.0f} ns: t_d {ring['td'] * 1e12:.2f} ps, "
            f"C {counts[-1]:.1f}, VRING {ring['vring']:.4f} V, ring {ring['current'] * 1e3:.3f} mA")
        if counts[-1] <= C_HIGH:
            break
    band = band_choice(counts)
    if band is None:
        return None, counts, None, None

    load = ring["vring"] / ring["current"]
    state = regulator_state(setup, band, load, f"b{band}_load")
    snapshot, ring = warm_state(setup, band, state, f"b{band}_load")
    ring = ring_run(setup, band, snapshot, 16 * ring["td"], f"b{band}")
    snapshot = start_state(setup, band, snapshot)
    log(f"band {band} measured: t_d {ring['td'] * 1e12:.3f} ps, C {T_REF / ring['td']:.2f}, "
        f"VRING {ring['vring']:.4f} V (span {ring['vring_span'] * 1e3:.2f} mV), ring "
        f"{ring['current'] * 1e3:.4f} mA against {ring['vring'] / load * 1e3:.4f} mA in the "
        f"operating point")
    return band, counts, snapshot, ring


def plan(n, td, band, count=None):
    """Codes and timeline of the run at N."""
    hi, hf = code_of(td, n)
    start_hi, start_hf = code_of(td, n + 1 if n < N_VALUES[-1] else n - 1)
    h, h_start = code_value(hi, hf), code_value(start_hi, start_hf)
    if not H_LOW <= h <= H_HIGH:
        raise SweepError(f"N = {n}: H = {h:.3f} is outside {H_LOW} to {H_HIGH}")
    lap = 16 * td
    count = count or math.ceil(SPAN_LSB / h) + 1
    t_drstn = T_START + 3 * lap
    t_req = t_drstn + 3 * lap + 1.5 * h_start * td
    settle = t_req + 6 * lap + 3 * h * td
    stop = settle + (count + 1) * h * td
    parameters = base_parameters(band, stop)
    parameters.update({"hi_code": hi, "hf_code": hf, "hi_start": start_hi, "hf_start": start_hf,
                       "t_drstn": t_drstn, "t_req": t_req,
                       "t_step": settle + 0.5 * count * h * td})
    return {"n": n, "hi": hi, "hf": hf, "h": h, "h_start": h_start, "count": count,
            "td": td, "settle": settle, "parameters": parameters}


def plan_all(td, band):
    """Runs at every N. Where a few more half periods let one run visit every
    select whatever its start, the cheapest such run is lengthened, and
    otherwise the five runs together are left to cover the selects."""
    steps = [plan(n, td, band) for n in N_VALUES]
    if any(select_cover(step["hi"], step["hf"], step["count"]) == 16 for step in steps):
        return steps
    best = None
    for index, step in enumerate(steps):
        for count in range(step["count"] + 1, step["count"] + EXTRA_HALVES + 1):
            if select_cover(step["hi"], step["hf"], count) == 16:
                cost = (count - step["count"]) * step["h"]
                if best is None or cost < best[0]:
                    best = (cost, index, count)
                break
    if best is not None:
        steps[best[1]] = plan(steps[best[1]]["n"], td, band, best[2])
    return steps


def bits_at(waves, names, moments, vdd):
    t = waves["time"]
    value = np.zeros(len(moments), dtype=int)
    for weight, name in enumerate(names):
        value += (np.interp(moments, t, waves[name]) > vdd / 2).astype(int) << weight
    return value


def node_edges(waves, select, before, vdd):
    """Crossing of the ring node behind mux input select just before a moment.

    Mux input j carries tap (j + 14) mod 16."""
    if isinstance(select, bool) or not isinstance(select, (int, np.integer)) \
            or not 0 <= select < 16:
        raise SweepError(f"select {select!r} is not a mux input from 0 to 15")
    node = (int(select) + MUX_TAP_OFFSET) % 16
    t = waves["time"]
    level = 0.5 * float(np.interp(before, t, waves["v(VRING)"]))
    edge = "fall" if node % 2 == 0 else "rise"
    crossings = measure.crossings(t, waves[f"v(xring.N{node})"], level, edge)
    crossings = crossings[crossings < before]
    if crossings.size == 0:
        raise SweepError(f"ring node {node} (select {select}) has no {edge} edge "
                         f"before {before:.4g} s")
    return float(crossings[-1])


def ring_steps(waves, start, stop, vdd):
    """Ring step times from start to stop, from every ring node."""
    t = waves["time"]
    level = 0.5 * time_mean(t, waves["v(VRING)"], start, stop)
    times, nodes = [], []
    for node in range(16):
        edge = "fall" if node % 2 == 0 else "rise"
        found = measure.crossings(t, waves[f"v(xring.N{node})"], level, edge)
        found = found[(found >= start) & (found <= stop)]
        times.append(found)
        nodes.append(np.full(found.size, node))
    return ring_scale(np.concatenate(times), np.concatenate(nodes))


def lap_clock_run(waves, step, vdd, slack=0.01):
    """Lap clock levels and CLK_OUT edges against the code, over the run's
    window from the settled code to its end. Half periods up to slack longer
    than the code's still count whole."""
    t = waves["time"]
    start, stop = step["settle"], step["parameters"]["t_stop"]
    try:
        ca = measure.clock_edges(t, waves["v(CA)"], vdd, "rise")
    except measure.MeasureError as error:
        raise SweepError(f"N = {step['n']}: CA: {error}") from None
    ca = ca[(ca >= start) & (ca <= stop)]
    low, high = lap_clock_levels(t, waves["v(xdco.CAS)"], ca, vdd)
    try:
        out = measure.clock_edges(t, waves["v(CLK_OUT)"], vdd, "both")
    except measure.MeasureError:
        out = np.array([])
    missing, count, expected = edge_shortfall(out, start, stop,
                                              step["h"] * step["td"] * (1 + slack))
    return {"cas_low": low, "cas_high": high, "missing": missing, "edges": count,
            "expected": expected}


def analyse(waves, step, vdd):
    """Figures of one run at one N."""
    try:
        return run_figures(waves, step, vdd)
    except measure.MeasureError as error:
        raise SweepError(f"N = {step['n']}: {error}") from None


def run_figures(waves, step, vdd):
    t = waves["time"]
    n, hi, hf, h = step["n"], step["hi"], step["hf"], step["h"]
    parameters = step["parameters"]
    out = measure.clock_edges(t, waves["v(CLK_OUT)"], vdd, "both")
    ckp = measure.clock_edges(t, waves["v(xdco.CKP)"], vdd, "rise")
    req = measure.clock_edges(t, waves["v(REQ)"], vdd, "rise")
    req = req[req > parameters["t_req"]]
    if req.size == 0:
        raise SweepError(f"N = {n}: REQ never toggled at the DCO")

    # request latency
    after = out[out > req[0]]
    if after.size < 3:
        raise SweepError(f"N = {n}: {after.size} CLK_OUT edges after the request")
    before = out[out <= req[0]]
    if before.size == 0:
        raise SweepError(f"N = {n}: no CLK_OUT edge before the request")
    starts = np.concatenate([before[-1:], after])
    halves = np.diff(starts) / step["td"]
    changed = first_changed(halves, step["h_start"], h)
    latency = changed + 1
    latency_ps = (starts[changed] - req[0]) * 1e12

    # Each half period takes its code at the arming of the edge that starts
    # it, so the time from REQ to those armings is taken as well. Only the
    # first three half periods past the change are used, so that a lost or
    # extra toggle later in the run is counted below instead of stopping here.
    near = min(halves.size, changed + 4)
    ca = measure.clock_edges(t, waves["v(CA)"], vdd, "rise")
    taps = np.array([ckp[ckp < edge][-1] if np.any(ckp < edge) else np.nan
                     for edge in starts[:near]])
    arms = arming_edges(ca, taps, bits_at(waves, [f"v(xdco.SEL{bit})" for bit in range(4)],
                                          np.nan_to_num(taps), vdd), step["td"])
    held, taken = request_setup(req[0], arms, halves[:near], step["h_start"], h)

    # Window from the edge after the first changed one to the end. A lost
    # toggle leaves fewer half periods than planned, and is counted below.
    edges = after[changed + 1:]
    if edges.size < 4:
        raise SweepError(f"N = {n}: {edges.size - 1} half periods in the window, "
                         f"{step['count']} planned")
    ring = ring_figures(waves, vdd, 0, edges[0], edges[-1])
    td = ring["td"]

    # tap and accumulator state behind every edge
    toggles = np.array([ckp[ckp < edge][-1] if np.any(ckp < edge) else np.nan for edge in edges])
    if np.any(~np.isfinite(toggles)):
        raise SweepError(f"N = {n}: a CLK_OUT edge has no tap edge before it")
    selects = bits_at(waves, [f"v(xdco.SEL{bit})" for bit in range(4)], toggles, vdd)

    # F read 10 t_d ahead of a tap edge is past the arming that placed it
    # and ahead of the next one, so it is the state the next edge starts from.
    states = bits_at(waves, [f"v(xdco.F{bit})" for bit in range(7)], toggles - 10 * td, vdd)
    model = fraction_states((states[0] - hf) % FRACTION, hf, edges.size)
    mismatches = int(np.sum(model[1:] != states[:-1]))

    halves_lsb = np.diff(edges) / td
    lost, extra = toggle_faults(halves_lsb, h)

    # direct path delays on both sides of the supply step
    nodes = np.array([node_edges(waves, select, toggle, vdd)
                      for select, toggle in zip(selects, toggles)])
    supply = np.interp(edges, t, waves["v(VDD)"])
    supply_start = np.interp(nodes, t, waves["v(VDD)"])
    steady = np.abs(supply - supply_start) < 0.1 * DVDD

    # The tap error is taken up to the first lost or extra toggle, after
    # which the accumulator no longer follows the edges, and without the
    # half period across the supply step.
    errors = half_period_errors(edges, td, hi, model)
    whole = np.cumprod((halves_lsb > 0.5 * h) & (halves_lsb < 1.5 * h)).astype(bool)
    errors = errors[whole & steady[:-1] & steady[1:] & (np.abs(np.diff(supply)) < 0.1 * DVDD)]
    rising = np.interp(edges + 50e-12, t, waves["v(CLK_OUT)"]) > vdd / 2

    # Each edge is moved back by its own tap error, the deviation of its
    # delay from the ring node that fired it, so the window's two ends carry
    # only the ring's own spacing. The supply step's few picoseconds are
    # removed with it. After a lost or extra toggle an edge can carry another
    # edge's tap, so the edges then keep their own times. Such a run is out
    # of the count anyway.
    direct = edges - nodes
    tap_error = tap_errors(direct, rising)

    # Every edge against the ring step the code asks for, counted from the
    # step that fired the first edge, up to the first lost or extra toggle
    scale = ring_steps(waves, edges[0] - 3 * 16 * td, edges[-1], vdd)
    first = int(np.argmin(np.abs(scale - nodes[0])))
    if abs(scale[first] - nodes[0]) > 0.5 * td:
        raise SweepError(f"N = {n}: the first edge's ring node is not on the ring's wavefront")
    kept = np.concatenate([[True], whole]) & steady
    asked = asked_steps(first, hi, model)[kept]
    if asked.max() >= scale.size:
        raise SweepError(f"N = {n}: the code asks for ring step {asked.max()} beyond the run")
    placed_errors = edge_errors(edges[kept], scale[asked], supply[kept] > vdd + 0.5 * DVDD, td)
    placed = edges - tap_error if (lost, extra) == (0, 0) else edges
    frequency = mean_frequency(placed, td, model)
    counted = mean_frequency(edges, td, model)
    spread = line_spread(placed, td, model)
    bound = spread * td / (placed[-1] - placed[0]) * 100
    return {"n": n, "hi": hi, "hf": hf, "h": h, "td": td, "vring": ring["vring"],
            "first_rise": float(measure.clock_edges(t, waves["v(CLK_OUT)"], vdd, "rise")[0]),
            "error_pct": frequency_error_pct(frequency, n), "bound_pct": bound,
            "counted_pct": frequency_error_pct(counted, n),
            "tap_spread": line_spread(edges, td, model),
            "faults": (lost, extra), "latency": latency, "latency_ps": latency_ps,
            "setup_held": held, "setup_taken": taken, "errors": errors,
            "selects": selects, "mismatches": mismatches,
            "edge_errors": placed_errors, "edge_selects": selects[kept],
            "direct": direct, "toggle": edges - toggles, "supply": supply,
            "steady": steady, "groups": selects * 2 + rising, "count": edges.size - 1}


# ============================================================================
# Shift and kick runs
# ============================================================================

# Three requests a run hold its cost near 250 ns of simulated time. The kick
# goes down at N = 8, where H is shortest and the safety rule is tightest,
# and up at N = 4.
SHIFT_CASES = {4: (("lag", "lag", 1), ("lead", "lead", 1), ("kick_up", "kick", 1)),
               8: (("lag", "lag", 1), ("lead", "lead", 1), ("kick_down", "kick", -1))}
SHIFT_SLOTS = 4


def shift_plan(n, td, band, first_rise):
    """Requests of one run at N: its cases of SHIFT_CASES in turn.

    The first feedback edge follows the DCO's first rising edge, which the
    sweep's runs show, because both decks release the DCO at the same point
    of the same ring. The reference edge of a shift lies where the shift
    moves the feedback edge (L before it for a lag, L after it for a lead),
    and of a kick on the feedback edge. Each request comes half a reference
    period after that edge, on the controller's falling CKI edge, and the
    base code returns one reference period later. The next case starts from
    the feedback edge two periods on, which holds the whole move."""
    hi, hf = code_of(td, n)
    word = hi * FRACTION + hf
    h = word / FRACTION
    size = int(round(SHIFT_SIZE * T_REF / td))
    period = 2 * n * h * td
    lap = 16 * td
    t_drstn = T_START + 3 * lap
    if not t_drstn < first_rise < t_drstn + 8 * lap:
        raise SweepError(f"N = {n}: the DCO's first edge at {first_rise:.4g} s is not within "
                         f"eight laps of its release")
    feedback = first_rise + FEEDBACK_DELAY + (FBDIV_FIRST - 1) * 2 * h * td
    if n not in SHIFT_CASES:
        raise SweepError(f"no shift cases at N = {n}")
    cases, slots = [], {}
    for slot, (name, kind, sign) in enumerate(SHIFT_CASES[n], 1):
        shifted, drop, move = shift_code(word, n, kind, sign * (2 * n if kind == "kick" else size))
        t_on = feedback + (0 if kind == "kick" else move * td) + 0.5 * period
        cases.append({"name": name, "kind": kind, "word": shifted, "drop": drop, "move": move,
                      "t_on": t_on, "feedback": feedback})
        slots.update({f"w{slot}": shifted, f"m{slot}": drop, f"t_on{slot}": t_on,
                      f"t_off{slot}": t_on + T_REF})
        feedback += 2 * period + move * td
    stop = feedback + 2 * lap
    for slot in range(len(SHIFT_CASES[n]) + 1, SHIFT_SLOTS + 1):
        slots.update({f"w{slot}": word, f"m{slot}": 0, f"t_on{slot}": stop + (2 * slot) * 1e-9,
                      f"t_off{slot}": stop + (2 * slot + 1) * 1e-9})
    parameters = {"band": band, "n": n, "wb": word, "t_ramp": T_RAMP, "t_edge": T_EDGE,
                  "t_drstn": t_drstn, "t_stop": float(stop)}
    parameters.update({key: float(value) if key.startswith("t_") else value
                       for key, value in slots.items()})
    return {"n": n, "hi": hi, "hf": hf, "h": h, "td": td, "size": size, "period": period,
            "cases": cases, "parameters": parameters}


def shift_analyse(waves, plan, vdd):
    try:
        return shift_figures(waves, plan, vdd)
    except measure.MeasureError as error:
        raise SweepError(f"shift run at N = {plan['n']}: {error}") from None


def shift_figures(waves, plan, vdd):
    """Feedback edge error and shortest half period of every case of a run."""
    t = waves["time"]
    n, h, hf = plan["n"], plan["h"], plan["hf"]
    ckr = measure.clock_edges(t, waves["v(CKR)"], vdd, "rise")
    cko = measure.clock_edges(t, waves["v(CKO)"], vdd, "rise")
    ckp = measure.clock_edges(t, waves["v(xdco.CKP)"], vdd, "rise")
    out = measure.clock_edges(t, waves["v(CLK_OUT)"], vdd, "both")
    ring = ring_figures(waves, vdd, 0, out[0], t[-1])
    td = ring["td"]
    scale = ring_steps(waves, out[0] - 3 * 16 * td, t[-1], vdd)
    f_bits = [f"v(xdco.F{bit})" for bit in range(7)]

    def steps_at(moments):
        moments = np.atleast_1d(np.asarray(moments, dtype=float))
        if moments.min() < scale[0] or moments.max() > scale[-1]:
            raise SweepError(f"shift run at N = {n}: an edge lies outside the ring's steps")
        return np.interp(moments, scale, np.arange(scale.size))

    # Ring step of a feedback edge on the code's line. The accumulator ahead
    # of the arming of the DCO edge behind it is read before the tap edge
    # of the DCO edge ahead of that one, because the code of the half period
    # that the edge starts may still be a shifted one. The DCO's first edge
    # has none ahead of it, and its own reading less the base HF is taken,
    # as the sweep does, because the base code is in place from reset.
    def placed(edge):
        rises = cko[cko < edge]
        toggles = ckp[ckp < rises[-1]] if rises.size else ckp[:0]
        if toggles.size == 0:
            raise SweepError(f"shift run at N = {n}: no DCO edge behind the feedback edge "
                             f"at {edge:.4g} s")
        if toggles.size == 1:
            state = (int(bits_at(waves, f_bits, toggles - 10 * td, vdd)[0]) - hf) % FRACTION
        else:
            state = int(bits_at(waves, f_bits, [toggles[-2] - 10 * td], vdd)[0])
        return float(steps_at(edge)[0]) + state / FRACTION

    floor = math.floor(h) - 1
    cases = []
    for case in plan["cases"]:
        before, after = feedback_pair(ckr, case["t_on"])
        phase = case["t_on"] - before
        planned = case["t_on"] - case["feedback"]
        if abs(phase - planned) > h * td:
            raise SweepError(f"shift run at N = {n}, {case['name']}: the request came "
                             f"{phase * 1e9:.2f} ns after a feedback edge, not "
                             f"{planned * 1e9:.2f} ns as planned")
        error = feedback_error(placed(before), placed(after), 2, n, h, case["move"])
        inside = out[(out > before - 2 * h * td) & (out <= after)]
        shortest = shortest_half(steps_at(inside))
        cases.append({"name": case["name"], "move": case["move"], "drop": case["drop"],
                      "error_lsb": error, "error_ps": error * td * 1e12,
                      "shortest": shortest, "floor": floor, "phase_ps": phase * 1e12})
    return {"n": n, "h": h, "td": td, "cases": cases}


def shift_lines(shifts):
    """Figure lines of the shift and kick runs."""
    if not shifts:
        raise SweepError("no shift run gave figures")
    lines, errors, margins = [], [], []
    for n in sorted(shifts):
        one = shifts[n]
        if "failed" in one:
            lines.append(f"# shift run at N = {n} gave no figures: {one['failed']}")
            continue
        if not one["cases"]:
            raise SweepError(f"the shift run at N = {n} holds no case")
        lines.append(f"shift_half_floor_n{n}_lsb = {one['cases'][0]['floor']}")
        for case in one["cases"]:
            name = f"shift_{case['name']}_n{n}"
            lines += [f"{name}_ckr_error_ps = {case['error_ps']:.1f}",
                      f"{name}_ckr_error_lsb = {case['error_lsb']:.3f}",
                      f"{name}_shortest_half_lsb = {case['shortest']:.3f}"]
            errors.append(case["error_lsb"])
            margins.append(case["shortest"] - case["floor"])
    if not any("failed" in one for one in shifts.values()):
        worst = max(errors, key=abs)
        lines += [f"shift_ckr_error_worst_lsb = {worst:.3f}",
                  f"shift_half_margin_min_lsb = {min(margins):.3f}"]
    return lines


def header_vdd(header_text):
    """vdd of a corner header."""
    found = re.findall(r"^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$", header_text,
                       re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        raise SweepError(f"the corner header gives vdd {len(found)} times, once needed")
    try:
        vdd = float(found[0])
    except ValueError:
        raise SweepError(f"the corner header's vdd {found[0]!r} is not a number") from None
    if not 0.5 < vdd < 2.0:
        raise SweepError(f"the corner header's vdd {vdd} V is not a supply of this kit")
    return vdd


def run(header_text, netlist, folder, vdd=None, workers=WORKERS):
    """Ring and DCO at the H of every N at one corner, from transistors."""
    vdd = header_vdd(header_text) if vdd is None else vdd
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not pathlib.Path(netlist).is_file():
        raise SweepError(f"netlist {netlist} is missing")
    for deck in (DECK, SHIFT_DECK):
        if not deck.is_file():
            raise SweepError(f"deck {deck} is missing")
    setup = {"header": header_text, "netlist": pathlib.Path(netlist).resolve(),
             "folder": folder, "vdd": float(vdd), "walls": []}
    started = time.monotonic()
    shifts_planned = False

    band, counts, state, ring = settled_band(setup)
    result = {"counts": counts, "band": band}
    if band is None:
        log("no band puts C in its range: " + ", ".join(f"{count:.0f}" for count in counts))
        result.update({"n_reached": 0, "wall_s": time.monotonic() - started,
                       "core_s": sum(setup["walls"])})
        return result
    td = ring["td"]
    steps = plan_all(td, band)

    # The shift runs wait for the first sweep run, which shows when the
    # DCO's first edge comes after its release.
    pending = [("sweep", step) for step in steps]
    running = []
    figures, shifts, clocks = {}, {}, {}
    shift_walls = []
    try:
        while pending or running:
            while pending and len(running) < workers:
                kind, step = pending.pop(0)
                name, deck = (f"n{step['n']}", DECK) if kind == "sweep" else \
                    (f"shift_n{step['n']}", SHIFT_DECK)
                running.append((kind, step, Run(folder, name, header_text, setup["netlist"],
                                                step["parameters"], state, deck).start()))
            kind, step, process = running.pop(0)
            if kind == "shift":
                shifts[step["n"]] = shift_outcome(process, step, setup, shift_walls)
                continue
            waves = process.wait()
            setup["walls"].append(process.wall)
            if kind == "sweep":
                # A run that loses its edges leaves that N unreached, with
                # its shortfall counted, and the other runs stand.
                clock = clocks[step["n"]] = lap_clock_run(waves, step, setup["vdd"])
                log(f"N = {step['n']}: lap clock CAS from {clock['cas_low']:.3f} to "
                    f"{clock['cas_high']:.3f} V, {clock['edges']} CLK_OUT edges where the "
                    f"code asks at least {clock['expected']}")
                try:
                    one = analyse(waves, step, setup["vdd"])
                    one["faults"] = counted_faults(one["faults"], clock["missing"])
                    figures[step["n"]] = one
                    report(step, one, process.wall)
                    if not shifts_planned:
                        shifts_planned = True
                        pending[0:0] = [("shift", shift_plan(n, td, band, one["first_rise"]))
                                        for n in sorted(SHIFT_CASES)]
                except SweepError as error:
                    log(f"N = {step['n']}: no figures ({error}), not reached")
    except BaseException:
        for _, process in running:
            process.process.kill()
            process.process.wait()
        raise

    result.update(sweep_summary(figures, clocks))
    result.update({"td": td, "c": T_REF / td, "wall_s": time.monotonic() - started,
                   "core_s": sum(setup["walls"]), "shifts": shifts,
                   "shift_core_s": sum(shift_walls)})
    return result


def shift_outcome(process, step, setup, walls):
    """Figures of one shift run, or the reason it gave none.

    The shift runs print figures that no row holds, so a failed one is
    reported in its own line and leaves the sweep's figures standing."""
    try:
        waves = process.wait()
    except SweepError as error:
        log(f"shift run N = {step['n']}: no figures ({error})")
        return {"n": step["n"], "failed": str(error)}
    finally:
        setup["walls"].append(process.wall)
        walls.append(process.wall)
    try:
        one = shift_analyse(waves, step, setup["vdd"])
    except SweepError as error:
        log(f"shift run N = {step['n']}: no figures ({error})")
        return {"n": step["n"], "failed": str(error)}
    shift_report(one, process.wall)
    return one


def shift_report(one, wall):
    for case in one["cases"]:
        log(f"shift run N = {one['n']}, {case['name']}: move {case['move']:+.1f} LSB with "
            f"{case['drop']} dropped, request {case['phase_ps'] / 1e3:.2f} ns after CKR, CKR "
            f"error {case['error_ps']:+.1f} ps ({case['error_lsb']:+.3f} LSB), shortest half "
            f"{case['shortest']:.2f} LSB against {case['floor']}, wall {wall:.0f} s")


def report(step, one, wall):
    if one["bound_pct"] > RESOLUTION_PCT:
        log(f"N = {step['n']}: the mean frequency is known to {one['bound_pct']:.3f} % only")
    log(f"N = {step['n']}: H {step['h']:.4f}, {one['count']} half periods, t_d "
        f"{one['td'] * 1e12:.3f} ps, error {one['error_pct']:+.4f} % (within "
        f"{one['bound_pct']:.3f} %; {one['counted_pct']:+.4f} % from the edges alone, "
        f"{one['tap_spread']:.2f} LSB of tap error), edges {one['edge_errors'].min():+.3f} to "
        f"{one['edge_errors'].max():+.3f} LSB off their ring steps, lost {one['faults'][0]}, "
        f"extra {one['faults'][1]}, latency {one['latency']} ({one['latency_ps']:.0f} ps, "
        f"armings {one['setup_held'] * 1e12:.0f} ps after REQ kept the old code, "
        f"{one['setup_taken'] * 1e12:.0f} ps took the new), accumulator mismatches "
        f"{one['mismatches']}, wall {wall:.0f} s")


def figure_lines(result):
    """Figure lines of a result, 'name = number' each."""
    lines = [f"n_reached = {result['n_reached']}"]
    if "cas_low" in result:
        lines += [f"dco_cas_low_v = {result['cas_low']:.3f}",
                  f"dco_cas_high_v = {result['cas_high']:.3f}",
                  f"dco_stopped_runs = {result['stopped']}"]
    if "per_n" not in result:
        if "lost" in result:
            lines.append(f"dco_lost_toggles = {result['lost']}")
        return lines
    lines.append(f"dco_band = {result['band']}")
    for n, one in result["per_n"].items():
        lines.append(f"freq_error_pct_n{n} = {one['error_pct']:.4f}")
    lines.append(f"dco_td_ps = {result['td'] * 1e12:.3f}")
    if result["bound_pct"] is not None:
        lines.append(f"dco_freq_bound_pct = {result['bound_pct']:.4f}")
    lines += [f"dco_half_error_min_lsb = {result['error_min']:.3f}",
              f"dco_half_error_max_lsb = {result['error_max']:.3f}",
              f"dco_req_latency_half_periods = {result['latency']}",
              f"dco_req_setup_ps = {result['setup']['ps']:.0f}",
              f"dco_req_setup_held_ps = {result['setup']['held_ps']:.0f}",
              f"dco_req_setup_taken_ps = {result['setup']['taken_ps']:.0f}",
              f"dco_edge_error_min_lsb = {result['edge']['min']:.3f}",
              f"dco_edge_error_max_lsb = {result['edge']['max']:.3f}",
              f"dco_edge_error_selects = {result['edge']['selects']}",
              f"dco_lost_toggles = {result['lost']}",
              f"dco_extra_toggles = {result['extra']}",
              f"dco_selects_used = {result['selects']}",
              f"dco_direct_vdd_ps_per_mv = {result['direct_slope']:.4f}",
              f"dco_toggle_vdd_ps_per_mv = {result['toggle_slope']:.4f}",
              *shift_lines(result["shifts"]),
              f"dco_shift_core_s = {result['shift_core_s']:.0f}",
              f"dco_wall_s = {result['wall_s']:.0f}",
              f"dco_core_s = {result['core_s']:.0f}"]
    return lines


# ============================================================================
# Main
# ============================================================================

def main():
    parser = argparse.ArgumentParser(description="Ring and DCO at the H of every N")
    parser.add_argument("--corner", help="corner of the locked limits, when signoff sets none")
    parser.add_argument("--netlist", default=str(ROOT / "build" / "cells" / "all.spice"),
                        help="leaf-cell netlist, when signoff sets none")
    parser.add_argument("--folder", help="run folder, when signoff sets none")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs side by side")
    arguments = parser.parse_args()

    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header and netlist:
        header_text = pathlib.Path(header).read_text()
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "dco"
        vdd = float(os.environ["SIGNOFF_VDD"])
        name = os.environ.get("SIGNOFF_CORNER", "")
    else:
        name = arguments.corner or "tt"
        corner = named_corner(name)
        models = kit_root() / "libs.tech" / "ngspice" / "models"
        header_text = signoff_header(corner, models)
        netlist = arguments.netlist
        folder = pathlib.Path(arguments.folder or ROOT / "build" / "dco_sweep" / name)
        vdd = float(corner["vdd"])
    log(f"corner {name}: ring and DCO at the H of every N (schematic with wire estimates)")
    result = run(header_text, netlist, folder, vdd, arguments.workers)
    for line in figure_lines(result):
        print(line, flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SweepError, measure.MeasureError, OSError) as error:
        print(f"dco_sweep: {error}", file=sys.stderr)
        sys.exit(1)
