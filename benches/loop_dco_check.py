#!/usr/bin/env python3
# ============================================================================
# loop_dco_check.py        Behavioural DCO against the transistor DCO
# ============================================================================
"""Runs the transistor DCO through the controller's first code change, which
lands with DRSTN, and the behavioural DCO through the same sequence, and
compares their CKO edges. Reads the SIGNOFF_* variables as the loop bench
does.

Usage: loop_dco_check.py [--n N] [--model PATH]
"""

import argparse
import pathlib
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import loop  # noqa: E402
import measure  # noqa: E402

# controller code before its first acquisition
RESET_HI       = 34
RESET_HF       = 0
EDGES          = 12
TOLERANCE      = 1.5


def transistor_run(corner, ring, band, state, code):
    vdd = corner["vdd"]
    td = ring[band]["td"]
    t_drstn = 3e-9
    stop = t_drstn + 48 * td + (EDGES + 1) * (code / 128 + 1) * td + 1e-9
    values = {"vdd_start": 0.0, "t_start": 0.5e-9, "t_drstn": t_drstn,
              **loop.bits("band", band, 2),
              **{f"{name}a": value for name, value in loop.bits("hi", RESET_HI, 8).items()},
              **{f"{name}a": value for name, value in loop.bits("hf", RESET_HF, 7).items()},
              **{f"{name}b": value for name, value in loop.bits("hi", code >> 7, 8).items()},
              **{f"{name}b": value for name, value in loop.bits("hf", code & 127, 7).items()}}
    run = loop.Run(corner, "dco_check", "loop_dco_check.sp", "dco_check.raw",
                   loop.parameter_lines(corner, values, stop),
                   loop.state_lines(state, [("xldo", "VRING")], "ic"))
    waves = run.run()
    loop.log(f"dco check: transistor run {run.wall:.0f} s")

    start = loop.first_after(loop.edges(waves, "START", vdd), 0)
    drstn = loop.first_after(loop.edges(waves, "DRSTN", vdd), 0)
    p0 = loop.edges(waves, "P0", vdd)
    p8 = loop.edges(waves, "P8", vdd)
    ca = loop.edges(waves, "CA", vdd)
    cko = loop.edges(waves, "CKO", vdd, "both")
    if cko.size < EDGES:
        raise loop.BenchError(f"{cko.size} CKO edges on transistors, {EDGES} needed")
    fire = loop.last_before(p8, float(cko[0]))
    arm = loop.last_before(ca, fire)
    lap = float(np.median(np.diff(p0[2:])))
    return {"start": start, "drstn": drstn, "td": lap / 16, "t_start": float(p0[0]) - start,
            "t_out": float(cko[0]) - fire,
            "first_arm": int(np.sum((ca > drstn) & (ca <= arm))), "cko": cko[:EDGES]}


def model_run(folder, measured, code, model):
    parameters = {"TD": measured["td"] * 1e12, "T_START": measured["t_start"] * 1e12,
                  "T_OUT": measured["t_out"] * 1e12, "FIRST_ARM": measured["first_arm"],
                  "AT_START": measured["start"] * 1e12, "AT_DRSTN": measured["drstn"] * 1e12,
                  "AT_CODE": measured["drstn"] * 1e12, "HI_A": RESET_HI, "HF_A": RESET_HF,
                  "HI_B": code >> 7, "HF_B": code & 127,
                  "STOP": float(measured["cko"][-1]) * 1e12 + 5000}
    top = "loop_dco_check_tb"
    binary = folder / "dco_check_tb.vvp"
    arguments = ["iverilog", "-g2012", "-s", top, "-o", str(binary)]
    arguments += [f"-P{top}.{key}={value:.6g}" if isinstance(value, float)
                  else f"-P{top}.{key}={value}" for key, value in parameters.items()]
    arguments += [str(model), str(loop.BENCHES / "loop_dco_check_tb.sv")]
    result = subprocess.run(arguments, capture_output=True, text=True)
    if result.returncode != 0:
        raise loop.BenchError(f"iverilog failed: {result.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    if result.returncode != 0:
        raise loop.BenchError(f"vvp failed: {result.stderr.strip()}")
    return model_edges(result.stdout)


def model_edges(text):
    """CKO edge times (s) from the testbench's log, the reset level left out."""
    times, level = [], 0
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "cko":
            continue
        if len(fields) != 3 or fields[2] not in ("0", "1"):
            raise loop.BenchError(f"unreadable testbench line: {line}")
        value = int(fields[2])
        if value != level:
            times.append(float(fields[1]) * 1e-12)
            level = value
    return np.asarray(times)


def compare(transistor, model, td, tolerance=TOLERANCE):
    """Differences in t_d of the first edge and of every half period after
    it, and whether each is within tolerance. Half periods are compared
    rather than edge times, so the tap spread of the transistor ring does not
    add up over the run."""
    if model.size < transistor.size:
        return None, False
    model = model[:transistor.size]
    difference = np.concatenate(([model[0] - transistor[0]],
                                 np.diff(model) - np.diff(transistor))) / td
    return difference, bool(np.all(np.abs(difference) <= tolerance))


def main(argv=None):
    parser = argparse.ArgumentParser(description="behavioural DCO against the transistor DCO")
    parser.add_argument("--n", type=int, default=loop.N_DEFAULT)
    parser.add_argument("--model", default=str(loop.ROOT / "model" / "loop_behav.sv"))
    arguments = parser.parse_args(argv)
    corner = loop.corner_from_environment()
    corner["dir"].mkdir(parents=True, exist_ok=True)

    ring, band, state = loop.settled_ring_fit(corner)
    code = loop.code_of(ring[band]["td"], arguments.n)
    measured = transistor_run(corner, ring, band, state, code)
    model = model_run(corner["dir"], measured, code, arguments.model)
    td = measured["td"]
    difference, ok = compare(measured["cko"], model, td)
    halves = np.diff(measured["cko"]) / td
    loop.log(f"dco check: code {RESET_HI}+{RESET_HF}/128 to {code >> 7}+{code & 127}/128 "
             f"with DRSTN, first arming on CA edge {measured['first_arm']}")
    loop.log("dco check: transistor half periods (t_d) "
             + " ".join(f"{value:.2f}" for value in halves))
    if difference is None:
        loop.log(f"dco check: the model gave {model.size} CKO edges, {measured['cko'].size} "
                 "needed")
    else:
        loop.log("dco check: model half periods (t_d) "
                 + " ".join(f"{value:.2f}" for value in np.diff(model[:EDGES]) / td))
        loop.log("dco check: model minus transistors, first edge and half periods (t_d) "
                 + " ".join(f"{value:.2f}" for value in difference))
    loop.log(f"dco_check_ok = {int(ok)}")
    return 0 if ok else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (loop.BenchError, measure.MeasureError) as error:
        print(f"loop_dco_check: {error}", file=sys.stderr)
        sys.exit(1)
