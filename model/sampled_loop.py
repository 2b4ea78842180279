#!/usr/bin/env python3
# ============================================================================
# sampled_loop.py        Tracker bandwidth and peaking of the sampled loop
# ============================================================================

import argparse
import math
import pathlib
import re
import sys

import numpy as np

F_REF = 25e6
N_RANGE = range(4, 9)
KP_SCALE = 2048       # KP field is Kp / 2N in 2^-11 code per LSB
KI_SCALE = 65536      # KI field is Ki in 2^-16 code per LSB
POINTS = 25001

# Latency models. "one" is the ideal loop, in which a correction made on the
# falling CKI edge is complete before the next comparison. "split" is the DCO
# as built: a share of each kick lands before the next comparison and the
# rest after it, and the integrator acts on the held error, one cycle later
# than the kick. The share follows from N and the DCO's request latency.
LATENCIES = ("one", "split")

# Request latency of the DCO in half periods, counted from the one under way
# at the REQ toggle, as the controller takes it (DCO_LATENCY in orgat_pkg.sv).
PACKAGE = pathlib.Path(__file__).resolve().parent.parent / "rtl" / "orgat_pkg.sv"


def read_latency(package):
    """DCO_LATENCY of the controller's package."""
    text = pathlib.Path(package).read_text()
    match = re.search(r"localparam int DCO_LATENCY\s*=\s*(\d+)\s*;", text)
    if match is None:
        raise ValueError(f"{package}: no DCO_LATENCY")
    return int(match.group(1))


DCO_LATENCY = read_latency(PACKAGE)


# ---- Gains ------------------------------------------------------------------

def gains_of_fields(kp_field, ki_field, n):
    """Kp and 2N*Ki (LSB of feedback delay per LSB of error) of the register fields."""
    if n not in N_RANGE:
        raise ValueError(f"N = {n} is outside 4 to 8")
    if kp_field < 0 or ki_field < 0:
        raise ValueError("gain fields are unsigned")
    return 2 * n * kp_field / KP_SCALE, 2 * n * ki_field / KI_SCALE


# ---- Loop -------------------------------------------------------------------

def dco_split(n, latency=DCO_LATENCY):
    """Share of a correction that lands before the next comparison.

    REQ toggles on the falling CKI edge, just after the DCO's N-th edge of
    the cycle, and the DCO takes the new code for the half period that starts
    latency - 1 edges later. The offset then lasts 2N half periods, of which
    N - latency + 1 end at or before the feedback edge.
    """
    if n not in N_RANGE:
        raise ValueError(f"N = {n} is outside 4 to 8")
    if not 2 <= latency <= n + 1:
        raise ValueError(f"a request latency of {latency} half periods is outside 2 to N + 1")
    return (n - latency + 1) / (2 * n)


def open_loop(kp, ki2n, latency, zinv, split=0.5):
    """Open-loop gain from error to feedback phase at the points zinv = z^-1."""
    if latency == "one":
        spread, integ_delay = 1.0, 1.0
    elif latency == "split":
        spread, integ_delay = split + (1.0 - split) * zinv, zinv
    else:
        raise ValueError(f"unknown latency {latency!r}")
    correction = kp + ki2n * integ_delay / (1.0 - zinv)
    return correction * spread * zinv / (1.0 - zinv)


def characteristic(kp, ki2n, latency, split=0.5):
    """(1 - zinv)^2 (1 + G) as coefficients of zinv^0, zinv^1, ..."""
    if latency == "one":
        spread, integ_delay = [1.0], [1.0]
    elif latency == "split":
        spread, integ_delay = [split, 1.0 - split], [0.0, 1.0]
    else:
        raise ValueError(f"unknown latency {latency!r}")
    correction = _add([kp, -kp], [ki2n * c for c in integ_delay])
    feedback = np.convolve([0.0, 1.0], np.convolve(correction, spread))
    return _add([1.0, -2.0, 1.0], feedback)


def _add(a, b):
    size = max(len(a), len(b))
    return np.pad(np.asarray(a, float), (0, size - len(a))) + np.pad(np.asarray(b, float), (0, size - len(b)))


def is_stable(kp, ki2n, latency, split=0.5):
    """Every pole inside the unit circle, so every root in zinv outside it."""
    roots = np.roots(characteristic(kp, ki2n, latency, split)[::-1])
    return bool(np.all(np.abs(roots) > 1.0 + 1e-9))


def closed_loop(kp, ki2n, latency, split=0.5, f_ref=F_REF, points=POINTS):
    """Frequencies and |T| in dB from reference phase to output phase, up to f_ref/2."""
    if not (kp > 0 and ki2n > 0):
        raise ValueError("Kp and 2N*Ki must be positive")
    if not is_stable(kp, ki2n, latency, split):
        raise ValueError(f"loop unstable with Kp = {kp}, 2N*Ki = {ki2n}, latency {latency}")
    freq = np.linspace(f_ref / points, f_ref / 2, points)
    zinv = np.exp(-2j * math.pi * freq / f_ref)
    gain = open_loop(kp, ki2n, latency, zinv, split)
    return freq, 20 * np.log10(np.abs(gain / (1 + gain)))


def bandwidth_peaking(kp, ki2n, latency, split=0.5):
    """-3 dB bandwidth in MHz and peaking in dB."""
    freq, level = closed_loop(kp, ki2n, latency, split)
    below = np.nonzero(level < -10 * math.log10(2))[0]
    if below.size == 0:
        raise ValueError("no -3 dB point below half the reference rate")
    i = below[0]
    # interpolate between the two points around the crossing
    f0, f1, l0, l1 = freq[i - 1], freq[i], level[i - 1], level[i]
    crossing = f0 + (f1 - f0) * (-10 * math.log10(2) - l0) / (l1 - l0)
    return crossing / 1e6, max(0.0, float(level.max()))


# ---- Package table -----------------------------------------------------------

def read_table(package):
    """KP and KI fields by N from the kp_table and ki_table functions."""
    text = pathlib.Path(package).read_text()
    table = {}
    for name in ("kp_table", "ki_table"):
        body = re.search(rf"function automatic logic \[\d+:0\] {name}\(.*?endfunction", text, re.S)
        if body is None:
            raise ValueError(f"{package}: no {name}")
        entries = dict((int(n), int(v)) for n, v in
                       re.findall(rf"4'd(\d):\s+{name} = \d+'d(\d+);", body.group(0)))
        default = re.search(rf"default:\s+{name} = \d+'d(\d+);", body.group(0))
        if default is None or len(entries) != 4:
            raise ValueError(f"{package}: {name} does not list N = 4 to 7 and a default")
        for n in N_RANGE:
            table.setdefault(n, {})[name] = entries.get(n, int(default.group(1)))
    return table


def table_figures(table, latency=DCO_LATENCY):
    """Gains, share, bandwidth and peaking of every N of a gain table."""
    rows = {}
    for n, fields in table.items():
        kp, ki2n = gains_of_fields(fields["kp_table"], fields["ki_table"], n)
        share = dco_split(n, latency)
        bandwidth, peaking = bandwidth_peaking(kp, ki2n, "split", share)
        rows[n] = (kp, ki2n, share, bandwidth, peaking)
    return rows


# ---- Command line ------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Bandwidth and peaking of the sampled tracking loop")
    parser.add_argument("--package", help="orgat_pkg.sv whose gain table is evaluated")
    parser.add_argument("--kp", type=float, help="Kp, LSB of delay per LSB of error")
    parser.add_argument("--ki2n", type=float, help="2N*Ki, LSB of period per LSB of error")
    parser.add_argument("--latency", choices=LATENCIES, default="split")
    parser.add_argument("--split", type=float,
                        help="share of a kick that lands before the next comparison")
    parser.add_argument("--n", type=int, help="N, which sets the share with --dco-latency")
    parser.add_argument("--dco-latency", type=int, default=DCO_LATENCY,
                        help="DCO request latency in half periods")
    args = parser.parse_args(argv)

    if args.package:
        print(f"split latency, DCO request latency {args.dco_latency} half periods")
        print(f"{'N':>2} {'KP':>4} {'KI':>4} {'Kp':>7} {'2N*Ki':>7} {'share':>6} {'BW MHz':>7}"
              f" {'peak dB':>7}")
        table = read_table(args.package)
        for n, (kp, ki2n, share, bandwidth, peaking) in table_figures(table, args.dco_latency).items():
            print(f"{n:>2} {table[n]['kp_table']:>4} {table[n]['ki_table']:>4} {kp:7.4f} {ki2n:7.4f}"
                  f" {share:6.3f} {bandwidth:7.3f} {peaking:7.2f}")
    elif args.kp is not None and args.ki2n is not None:
        share = 0.5
        if args.split is not None:
            share = args.split
        elif args.latency == "split":
            if args.n is None:
                parser.error("the split latency needs --split or --n")
            share = dco_split(args.n, args.dco_latency)
        bandwidth, peaking = bandwidth_peaking(args.kp, args.ki2n, args.latency, share)
        print(f"bandwidth_mhz = {bandwidth:.3f}")
        print(f"peaking_db = {peaking:.2f}")
    else:
        parser.error("give --package, or --kp and --ki2n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
