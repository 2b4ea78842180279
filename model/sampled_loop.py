#!/usr/bin/env python3
# ============================================================================
# sampled_loop.py        Tracker bandwidth and peaking of the sampled loop
# ============================================================================

import argparse
import json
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
# than the kick. The share follows from N and from when the DCO takes a new
# code after REQ.
LATENCIES = ("one", "split")

# Older request rule, a count of half periods from the one under way at the
# REQ toggle, as the controller's fallback takes it (DCO_LATENCY).
PACKAGE = pathlib.Path(__file__).resolve().parent.parent / "rtl" / "orgat_pkg.sv"


MODEL = pathlib.Path(__file__).resolve().parent / "orgat_model.sv"


def read_localparam(path, name, kind="int"):
    """A localparam of a SystemVerilog file, as int or real."""
    text = pathlib.Path(path).read_text()
    number = r"\d+" if kind == "int" else r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
    match = re.search(rf"localparam {kind} {name}\s*=\s*({number})\s*;", text)
    if match is None:
        raise ValueError(f"{path}: no {name}")
    return int(match.group(1)) if kind == "int" else float(match.group(1))


def read_latency(package):
    """DCO_LATENCY of the controller's package."""
    return read_localparam(package, "DCO_LATENCY")


DCO_LATENCY = read_latency(PACKAGE)

# Request timing as the model places it: the band window of the band search,
# and REF_CLK to CKI plus crossing to CLK_OUT, from their own sources.
T_REF_PS          = 1e12 / F_REF
ARM_LEAD          = range(14, 30)     # ring steps from arming edge to DCO edge
C_WINDOW          = (read_localparam(PACKAGE, "C_MIN"), read_localparam(PACKAGE, "C_MAX"))
MODEL_REQ_PATH_PS = (read_localparam(MODEL, "T_IN", "real")
                     + read_localparam(MODEL, "T_DIRECT", "real"))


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


def request_shares(n, stage_ps, setup_ps, req_lag_ps):
    """Shares of a kick that land before the next comparison with HF and with HI.

    REQ toggles req_lag_ps after the DCO's N-th edge of the cycle. The half
    period that starts at the k-th edge after it takes HF when its arming
    lap-clock edge falls after REQ, and HI when that edge falls at least
    setup_ps after REQ. The arming edge is 14 to 29 ring steps ahead of the
    DCO edge, each position taken as equally likely, and the N-th edge after
    REQ is the feedback edge.
    """
    if n not in N_RANGE:
        raise ValueError(f"N = {n} is outside 4 to 8")
    if not (stage_ps > 0 and setup_ps > 0 and req_lag_ps >= 0):
        raise ValueError("stage delay and set-up time must be positive, the REQ lag not negative")
    half_ps = T_REF_PS / (2 * n)
    if req_lag_ps >= half_ps:
        raise ValueError(f"a REQ lag of {req_lag_ps} ps is not inside the half period at N = {n}")

    def share(taken_by):
        waiting = 1.0
        landed = 0.0
        for edge in range(1, n + 1):
            armings = [edge * half_ps - req_lag_ps - lead * stage_ps for lead in ARM_LEAD]
            taken = sum(1 for armed in armings if taken_by(armed)) / len(armings)
            landed += waiting * taken * (n - edge)
            waiting *= 1.0 - taken
        return landed / (2 * n)

    return share(lambda armed: armed > 0.0), share(lambda armed: armed >= setup_ps)


def corner_request(params):
    """Stage delay, set-up time and REQ lag of a model parameter file.

    The ring runs on the first band whose count C lies in the band window,
    and REQ on the falling CKI edge follows the N-th DCO edge by the CKI and
    CLK_OUT paths less the static offset.
    """
    try:
        setup_ps = float(params["dco_req_setup_ps"])
        offset_ps = float(params["static_offset_ps"])
        delays = [float(params[f"td_band{band}_ps"]) for band in range(4)]
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"parameter file lacks a request figure: {error}") from error
    bands = [td for td in delays if td > 0 and C_WINDOW[0] <= T_REF_PS / td <= C_WINDOW[1]]
    if not bands:
        raise ValueError("no band puts C inside the band window")
    return bands[0], setup_ps, MODEL_REQ_PATH_PS - offset_ps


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


def latency_shares(latency=DCO_LATENCY):
    """Share of every N with a code taken after a count of half periods."""
    return {n: [dco_split(n, latency)] for n in N_RANGE}


def corner_shares(param_files):
    """HF and HI shares of every N at each corner's parameter file."""
    shares = {n: [] for n in N_RANGE}
    for path in param_files:
        text = pathlib.Path(path).read_text()
        try:
            params = json.loads(text)
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}: {error}") from error
        if not isinstance(params, dict):
            raise ValueError(f"{path} does not hold one object")
        request = corner_request(params)
        for n in N_RANGE:
            shares[n] += request_shares(n, *request)
    return shares


def table_figures(table, shares):
    """Gains and, for each share, bandwidth and peaking of every N of a gain table."""
    rows = {}
    for n, fields in table.items():
        kp, ki2n = gains_of_fields(fields["kp_table"], fields["ki_table"], n)
        if not shares.get(n):
            raise ValueError(f"no share given for N = {n}")
        rows[n] = (kp, ki2n, [(share,) + bandwidth_peaking(kp, ki2n, "split", share)
                              for share in shares[n]])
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
    parser.add_argument("--params", nargs="+",
                        help="model parameter files whose request timing sets the shares")
    args = parser.parse_args(argv)

    if args.package:
        if args.params:
            print("split latency, HF and HI shares of the DCO's request at "
                  + ", ".join(pathlib.Path(path).name for path in args.params))
            shares = corner_shares(args.params)
        else:
            print(f"split latency, DCO request latency {args.dco_latency} half periods")
            shares = latency_shares(args.dco_latency)
        print(f"{'N':>2} {'KP':>4} {'KI':>4} {'Kp':>7} {'2N*Ki':>7} {'share':>6} {'BW MHz':>7}"
              f" {'peak dB':>7}")
        table = read_table(args.package)
        for n, (kp, ki2n, figures) in table_figures(table, shares).items():
            for share, bandwidth, peaking in figures:
                print(f"{n:>2} {table[n]['kp_table']:>4} {table[n]['ki_table']:>4} {kp:7.4f}"
                      f" {ki2n:7.4f} {share:6.3f} {bandwidth:7.3f} {peaking:7.2f}")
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
