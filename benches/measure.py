# =============================================================================
# measure.py  waveform measurements for the block and loop benches
# =============================================================================
"""Measurements on ngspice results, in SI units (s, V, A, W).

Waveform files are read into a Waveforms mapping from vector name to a
numpy array. ngspice raw files must be binary (ngspice's default
``filetype``), and wrdata files may be written with or without
``wr_singlescale`` and ``wr_vecnames``. Every function raises
MeasureError when its input is missing, empty, garbled or too short to
give an answer.
"""

import math
import pathlib

import numpy as np


class MeasureError(ValueError):
    """An input that cannot give a measurement."""


class Waveforms(dict):
    """Vector name to array. Names are looked up without regard to case."""

    plotname = ""

    def __missing__(self, key):
        for name in self:
            if name.lower() == str(key).lower():
                return dict.__getitem__(self, name)
        raise MeasureError(f"no vector {key!r}, the file holds {sorted(self)}")


# =============================================================================
# Input checks
# =============================================================================

def _vector(name, values, min_length=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < min_length:
        raise MeasureError(f"{name} holds {array.size} values, at least {min_length} needed")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return array


def _waveform(t, v, min_length=2):
    t = _vector("time", t, min_length)
    v = _vector("signal", v, min_length)
    if t.size != v.size:
        raise MeasureError(f"time has {t.size} points and the signal {v.size}")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not in increasing order")
    return t, v


def _edge_kind(edge):
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"edge must be 'rise', 'fall' or 'both', not {edge!r}")
    return edge


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} must be finite, not {value!r}")
    return number


def _positive(name, value):
    number = _number(name, value)
    if number <= 0:
        raise MeasureError(f"{name} must be positive, not {value!r}")
    return number


def _increasing(name, edges):
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} are not in increasing order")
    return edges


# =============================================================================
# File readers
# =============================================================================

def read_raw(path, plot=None):
    """Read a binary ngspice raw file of real vectors.

    A file may hold several plots (an operating point before a transient,
    for example). ``plot`` picks one by index or by a part of its Plotname
    (case-insensitive); by default the last plot is returned. ASCII raw
    files and complex plots are refused with MeasureError, so write them
    with ``set filetype=binary`` from a real analysis.
    """
    path = pathlib.Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise MeasureError(f"cannot read raw file {path}: {error}") from None
    if not data:
        raise MeasureError(f"raw file {path} is empty")

    plots = []
    position = 0
    while position < len(data):
        header, position = _raw_header(data, position, path)
        count = header["variables"] * header["points"]
        size = 8 * count
        if position + size > len(data):
            raise MeasureError(
                f"raw file {path} is truncated: plot {header['plotname']!r} needs "
                f"{size} bytes of data, {len(data) - position} are left")
        values = np.frombuffer(data, dtype="<f8", count=count, offset=position)
        values = values.reshape(header["points"], header["variables"])
        position += size
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"raw file {path} holds NaN or infinite values")
        waves = Waveforms()
        for column, name in enumerate(header["names"]):
            waves[name] = values[:, column].copy()
        waves.plotname = header["plotname"]
        plots.append(waves)
        while position < len(data) and data[position:position + 1] in (b"\n", b"\r"):
            position += 1

    return _pick_plot(plots, plot, path)


def _raw_header(data, position, path):
    fields = {}
    names = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"raw file {path} ends inside a header")
        try:
            line = data[position:end].decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            raise MeasureError(f"raw file {path} has a garbled header") from None
        position = end + 1

        if line.startswith("Binary:"):
            break
        if line.startswith("Values:"):
            raise MeasureError(
                f"raw file {path} is ASCII, only binary raw files are read "
                "(set filetype=binary)")
        if line.startswith("\t") or line.startswith(" "):
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise MeasureError(f"raw file {path} has a garbled variable line {line!r}")
            names.append(parts[1])
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise MeasureError(f"raw file {path} has a garbled header line {line!r}")
        fields[key.strip().lower()] = value.strip()

    try:
        variables = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"raw file {path} lacks its variable or point count") from None
    if "complex" in fields.get("flags", "").lower():
        raise MeasureError(f"raw file {path} holds a complex plot, only real plots are read")
    if variables < 1 or points < 1 or len(names) != variables:
        raise MeasureError(
            f"raw file {path} lists {len(names)} names for {variables} variables "
            f"and {points} points")
    header = {"variables": variables, "points": points, "names": names,
              "plotname": fields.get("plotname", "")}
    return header, position


def _pick_plot(plots, plot, path):
    if plot is None:
        return plots[-1]
    if isinstance(plot, int):
        if not -len(plots) <= plot < len(plots):
            raise MeasureError(f"raw file {path} has {len(plots)} plots, no plot {plot}")
        return plots[plot]
    matches = [waves for waves in plots if str(plot).lower() in waves.plotname.lower()]
    if not matches:
        raise MeasureError(
            f"raw file {path} has no plot named like {plot!r}: "
            f"{[waves.plotname for waves in plots]}")
    return matches[-1]


def read_wrdata(path, names=None):
    """Read a text file written by ngspice's ``wrdata``.

    Both layouts are read: one scale column followed by the vectors
    (``set wr_singlescale``), and a scale column before every vector
    (the default). Names come from the header line that
    ``set wr_vecnames`` writes, or else from ``names``, the vectors in the
    order given to wrdata. Names given for a file with a header must agree
    with it. The scale is returned under its header name, or
    as ``time`` when the file has no header.
    """
    path = pathlib.Path(path)
    try:
        lines = path.read_text(encoding="ascii").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read wrdata file {path}: {error}") from None
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise MeasureError(f"wrdata file {path} is empty")

    header = None
    first = lines[0].split()
    try:
        [float(token) for token in first]
    except ValueError:
        header = first
        lines = lines[1:]
    if not lines:
        raise MeasureError(f"wrdata file {path} has a header and no data")

    rows = []
    for number, line in enumerate(lines, start=2 if header else 1):
        tokens = line.split()
        try:
            rows.append([float(token) for token in tokens])
        except ValueError:
            raise MeasureError(f"wrdata file {path} line {number} is not numeric: {line!r}") from None
        if len(rows[-1]) != len(rows[0]):
            raise MeasureError(
                f"wrdata file {path} line {number} has {len(rows[-1])} columns, "
                f"the first row {len(rows[0])}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"wrdata file {path} holds NaN or infinite values")
    if table.shape[0] < 2:
        raise MeasureError(f"wrdata file {path} holds a single point")
    columns = table.shape[1]

    # a repeated scale column marks the paired layout
    paired = columns % 2 == 0 and columns > 2 and all(
        np.array_equal(table[:, k], table[:, 0]) for k in range(2, columns, 2))
    if header is not None:
        if len(header) != columns:
            raise MeasureError(f"wrdata file {path} names {len(header)} columns and holds {columns}")
        scale_name = header[0]
        vector_names = header[1::2] if paired else header[1:]
    else:
        if not names:
            raise MeasureError(f"wrdata file {path} has no header, so names must be given")
        scale_name = "time"
        vector_names = list(names)
    if columns != (2 * len(vector_names) if paired else len(vector_names) + 1):
        raise MeasureError(
            f"wrdata file {path} has {columns} columns, which do not fit "
            f"{len(vector_names)} names in the {'paired' if paired else 'single-scale'} layout")
    if header is not None and names is not None:
        if [str(name).lower() for name in names] != [name.lower() for name in vector_names]:
            raise MeasureError(f"wrdata file {path} holds {vector_names}, not {list(names)}")

    waves = Waveforms()
    waves[scale_name] = table[:, 0].copy()
    for index, name in enumerate(vector_names):
        if paired:
            waves[name] = table[:, 2 * index + 1].copy()
        else:
            waves[name] = table[:, index + 1].copy()
    return waves


# =============================================================================
# Edges
# =============================================================================

def circuit_nodes(waves):
    """Node voltages at the first point of a run, keyed by node name as
    saved, without device-internal, noise, thermal and source nodes."""
    nodes = {}
    for name, values in waves.items():
        if not name.lower().startswith("v("):
            continue
        node = name[2:-1]
        lower = node.lower()
        if ("#" in lower or lower.startswith("n.") or lower.endswith(".dt")
                or lower.endswith("_src")):
            continue
        nodes[node] = float(values[0])
    return nodes


def crossings(t, v, level, edge="rise"):
    """Times at which v passes level, found by linear interpolation.

    ``edge`` is "rise", "fall" or "both". A sample that lands exactly on
    the level counts once. The result may be empty.
    """
    t, v = _waveform(t, v)
    _edge_kind(edge)
    level = _number("level", level)

    before, after = v[:-1], v[1:]
    rising = (before < level) & (after >= level)
    falling = (before > level) & (after <= level)
    mask = {"rise": rising, "fall": falling, "both": rising | falling}[edge]
    index = np.flatnonzero(mask)

    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def clock_edges(t, v, vdd, edge="rise", fraction=0.5, hysteresis=0.2):
    """Edge times of a clock at ``fraction * vdd``.

    An edge counts only when the signal goes from below
    ``(fraction - hysteresis) * vdd`` to above ``(fraction + hysteresis) * vdd``
    (or back for a falling edge), so glitches and a start between the
    levels give no edge. When the signal crosses the middle level more than
    once on its way, the last crossing counts. At least one edge must be
    found.
    """
    t, v = _waveform(t, v)
    _edge_kind(edge)
    vdd = _positive("vdd", vdd)
    low = (fraction - hysteresis) * vdd
    high = (fraction + hysteresis) * vdd
    middle = fraction * vdd
    if not 0 < low < middle < high < vdd:
        raise MeasureError(f"fraction {fraction} and hysteresis {hysteresis} leave no band")

    # samples that settle a state
    state = np.where(v >= high, 1, np.where(v <= low, -1, 0))
    settled = np.flatnonzero(state)
    if settled.size < 2:
        raise MeasureError("the clock never swings between its low and high levels")
    change = np.flatnonzero(np.diff(state[settled]) != 0) + 1

    # last middle crossing before each settled change
    found = []
    for direction, name in ((1, "rise"), (-1, "fall")):
        if edge not in (name, "both"):
            continue
        segments = np.flatnonzero(
            (v[:-1] < middle) & (v[1:] >= middle) if direction > 0
            else (v[:-1] > middle) & (v[1:] <= middle))
        for k in change[state[settled[change]] == direction]:
            start, stop = settled[k - 1], settled[k]
            last = np.searchsorted(segments, stop, side="left") - 1
            if last < 0 or segments[last] < start:
                raise MeasureError(f"no {name} crossing between t = {t[start]} and {t[stop]}")
            i = segments[last]
            found.append(t[i] + (middle - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))

    if not found:
        raise MeasureError(f"the clock has no {edge} edge")
    return np.sort(np.array(found))


# =============================================================================
# Phase
# =============================================================================

def feedback_edges(out_edges, divided_edges, max_latency):
    """Output edges that produced each edge of a divided clock.

    For every edge of the divided clock (CKR, for example) the latest output
    edge (CLK_OUT) no more than ``max_latency`` earlier is returned, so the
    result holds the output edges that belong to the divided feedback.
    """
    out_edges = _increasing("output edges", _vector("output edges", out_edges))
    divided_edges = _vector("divided edges", divided_edges)
    max_latency = _positive("max_latency", max_latency)

    index = np.searchsorted(out_edges, divided_edges, side="right") - 1
    if np.any(index < 0):
        first = divided_edges[np.argmax(index < 0)]
        raise MeasureError(f"divided edge at {first} has no output edge before it")
    chosen = out_edges[index]
    late = divided_edges - chosen > max_latency
    if np.any(late):
        first = divided_edges[np.argmax(late)]
        raise MeasureError(f"divided edge at {first} has no output edge within {max_latency} s")
    return chosen


def phase_errors(ref_edges, out_edges, max_error=None):
    """Phase error for every reference edge, positive when the output is late.

    Each reference edge is paired with the nearest output edge. Every
    reference edge must find one within ``max_error``, which defaults to half
    the median output spacing. Trim the reference edges to the window
    of interest before the call.
    """
    ref_edges = _vector("reference edges", ref_edges)
    out_edges = _increasing("output edges", _vector("output edges", out_edges))
    if max_error is None:
        if out_edges.size < 2:
            raise MeasureError("max_error must be given when there is one output edge")
        max_error = 0.5 * float(np.median(np.diff(out_edges)))
    max_error = _positive("max_error", max_error)

    after = np.clip(np.searchsorted(out_edges, ref_edges), 0, out_edges.size - 1)
    before = np.clip(after - 1, 0, out_edges.size - 1)
    late = out_edges[after] - ref_edges
    early = out_edges[before] - ref_edges
    errors = np.where(np.abs(early) < np.abs(late), early, late)

    missing = np.abs(errors) > max_error
    if np.any(missing):
        first = ref_edges[np.argmax(missing)]
        raise MeasureError(f"reference edge at {first} has no output edge within {max_error} s")
    return errors


def mean_phase_error(errors, start, stop):
    """Mean of errors[start:stop] (cycle indices counted from 0)."""
    errors = _vector("errors", errors)
    if not (isinstance(start, (int, np.integer)) and isinstance(stop, (int, np.integer))):
        raise MeasureError("start and stop must be cycle indices")
    if not 0 <= start < stop <= errors.size:
        raise MeasureError(f"cycles {start} to {stop} lie outside the {errors.size} errors")
    return float(np.mean(errors[start:stop]))


# =============================================================================
# Lock
# =============================================================================

def settled_cycle(errors, bound):
    """First cycle from which every later |error| is within bound, or None."""
    errors = _vector("errors", errors)
    bound = _positive("bound", bound)
    outside = np.flatnonzero(np.abs(errors) > bound)
    if outside.size == 0:
        return 0
    first = int(outside[-1]) + 1
    return first if first < errors.size else None


def lock_cycle(errors, sum_bound, window, run=4):
    """First cycle of the first run that the lock detector accepts, or None.

    The detector accepts ``run`` consecutive errors whose sum lies within
    ``sum_bound`` and each of which lies within ``window`` (W).
    """
    errors = _vector("errors", errors, min_length=run)
    sum_bound = _positive("sum_bound", sum_bound)
    window = _positive("window", window)
    for first in range(errors.size - run + 1):
        group = errors[first:first + run]
        if abs(group.sum()) <= sum_bound and np.all(np.abs(group) <= window):
            return first
    return None


# =============================================================================
# Jitter, power, worst case
# =============================================================================

def period_jitter_pp(edges, start=None, stop=None):
    """Peak-to-peak spread of the periods between edges inside [start, stop]."""
    edges = _increasing("edges", _vector("edges", edges))
    low = -np.inf if start is None else _number("start", start)
    high = np.inf if stop is None else _number("stop", stop)
    inside = edges[(edges >= low) & (edges <= high)]
    if inside.size < 3:
        raise MeasureError(f"{inside.size} edges in the window, at least 3 needed for two periods")
    periods = np.diff(inside)
    return float(periods.max() - periods.min())


def mean_power(t, current, voltage, start, stop):
    """Mean supply power over [start, stop] by the trapezoidal rule.

    ``current`` is the current drawn from the supply, positive into the
    circuit. ngspice gives the branch current of a voltage source the other
    way round, so pass ``-i(vdd)``. ``voltage`` is a number or a waveform on
    the same time axis. A negative result is refused because it means that
    the sign of the current is wrong.
    """
    t, current = _waveform(t, current)
    if np.ndim(voltage) == 0:
        voltage = np.full_like(t, _positive("voltage", voltage))
    else:
        voltage = _vector("voltage", voltage, min_length=2)
        if voltage.size != t.size:
            raise MeasureError(f"voltage has {voltage.size} points and time {t.size}")
    start, stop = _number("start", start), _number("stop", stop)
    if not start < stop:
        raise MeasureError(f"window {start} to {stop} is empty")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"window {start} to {stop} is outside the data {t[0]} to {t[-1]}")

    power = current * voltage
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, power)], power[inside],
                             [np.interp(stop, t, power)]))
    mean = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (stop - start))
    if mean < 0:
        raise MeasureError(f"mean power {mean} W is negative, pass the current drawn (-i(vdd))")
    return mean


def worst(values):
    """The value of largest magnitude, with its sign.

    Between +x and -x the positive one is returned, so the answer does
    not depend on the order of the values.
    """
    values = _vector("values", values)
    magnitude = np.abs(values)
    largest = magnitude.max()
    return float(values[magnitude == largest].max())
