#!/usr/bin/env python3
# ============================================================================
# logic.py                 Controller bench and reset test in Icarus
# ============================================================================

import argparse
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]

CONTROLLER = ["rtl/orgat_pkg.sv", "rtl/orgat_ctrl.sv"]
MODEL      = ["model/orgat_model.sv"]

# The ten-cycle chain of the loop bench at tt sets the length of a whole
# sign-off run, so this bench yields the processor to it.
NICE_BESIDE_TEN = 10

# The controller bench has no corner, so the model runs with one fixed
# parameter set, typed in from the blocks bench, tt, schematic.
MODEL_PARAMS = {
    "td_band0_ps":                  70.01,
    "td_band1_ps":                  90.43,
    "td_band2_ps":                  116.53,
    "td_band3_ps":                  138.53,
    "ring_s_pct_per_mv":            0.3825,
    "psrr_2mhz_db":                 -38.65,
    "zout_ohm":                     7.60,
    "line_v_per_v":                 0.0289,
    "vring_v":                      0.856,
    "iring_band0_ua":               445.7,
    "ref_tau_us":                   7.88,
    "vdd_v":                        1.2,
    "dco_half_error_min_lsb":       -1.127,
    "dco_half_error_max_lsb":       0.984,
    "dco_req_latency_half_periods": 4,
    "dco_req_setup_ps":             3648,
    "dco_direct_vdd_ps_per_mv":     -1.59,
    "static_offset_ps":             15.63,
}

BENCHES = {
    "logic_tb": {
        "sources":  CONTROLLER + MODEL + ["tb/logic_tb.sv"],
        "plusargs": [f"+{key}={value}" for key, value in MODEL_PARAMS.items()],
    },
    "reset_tb": {
        "sources":  CONTROLLER + ["tb/reset_tb.sv"],
        "plusargs": [],
    },
}

CASE_LINE = re.compile(r"^case\s+(\S+)\s+(pass|FAIL)\b")
DETAIL_LINE = re.compile(r"^  \S+: ")


class BenchError(RuntimeError):
    """A compile, a run or a figure that did not come out whole."""


# ============================================================================
# Parsing
# ============================================================================

def parse_figures(text, names):
    """Read each `name = count` line once, as a non-negative integer."""
    figures = {}
    for line in text.splitlines():
        for name in names:
            if not re.match(rf"^\s*{name}\b", line):
                continue
            found = re.fullmatch(rf"\s*{name}\s*=\s*(\d+)\s*", line)
            if found is None:
                raise BenchError(f"garbled figure line: {line!r}")
            if name in figures:
                raise BenchError(f"{name} printed twice")
            figures[name] = int(found.group(1))
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"no figure line for {', '.join(missing)}")
    return figures


def parse_logic(text):
    """Figures of the controller bench, checked against its case lines."""
    figures = parse_figures(text, ("failures", "cases"))
    results = [found.group(2) for found in map(CASE_LINE.match, text.splitlines()) if found]
    failed = results.count("FAIL")
    if len(results) != figures["cases"]:
        raise BenchError(f"cases = {figures['cases']} but {len(results)} case lines")
    if figures["cases"] == 0:
        raise BenchError("the bench ran no case")
    if (failed == 0) != (figures["failures"] == 0) or failed > figures["failures"]:
        raise BenchError(f"failures = {figures['failures']} but {failed} failed case lines")
    return figures


def parse_reset(text):
    return parse_figures(text, ("unknown_outputs",))


PARSERS = {"logic_tb": parse_logic, "reset_tb": parse_reset}


# ============================================================================
# Runs
# ============================================================================

def run_step(command, log_path):
    """Run one command to its end, its output kept in log_path."""
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = pathlib.Path(log_path).read_text(errors="replace").splitlines()[-10:]
        raise BenchError(f"{command[0]} exited with {result.returncode}:\n" + "\n".join(tail))
    return pathlib.Path(log_path).read_text(errors="replace")


def run_bench(name, folder):
    bench = BENCHES[name]
    image = folder / f"{name}.vvp"
    for source in bench["sources"]:
        if not (ROOT / source).is_file():
            raise BenchError(f"missing source {source}")
    run_step(["iverilog", "-g2012", "-s", name, "-o", str(image)] + bench["sources"],
             folder / f"{name}.compile.log")
    text = run_step(["vvp", "-n", str(image)] + bench["plusargs"], folder / f"{name}.log")
    return PARSERS[name](text), text


def case_results(text):
    """Result of every case line, by case name."""
    return {found.group(1): found.group(2)
            for found in map(CASE_LINE.match, text.splitlines()) if found}


def run_cases(names, folder):
    """Named cases of the controller bench, each run alone. Returns the failed
    ones; a case that printed no result line counts as failed."""
    bench = BENCHES["logic_tb"]
    image = folder / "logic_tb.vvp"
    run_step(["iverilog", "-g2012", "-s", "logic_tb", "-o", str(image)] + bench["sources"],
             folder / "logic_tb.compile.log")
    failed = []
    for name in names:
        text = run_step(["vvp", "-n", str(image)] + bench["plusargs"] + [f"+only={name}"],
                        folder / f"logic_tb.{name}.log")
        result = case_results(text).get(name)
        print(f"case {name} {result or 'gave no result line'}", flush=True)
        if result != "pass":
            failed.append(name)
    return failed


def main():
    parser = argparse.ArgumentParser(description="controller bench and reset test")
    parser.add_argument("--only", action="append", default=[], metavar="CASE",
                        help="run these cases of the controller bench alone and exit 1 "
                             "unless every one passes")
    arguments = parser.parse_args()
    os.nice(NICE_BESIDE_TEN)
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    if arguments.only:
        try:
            failed = run_cases(arguments.only, folder)
        except (BenchError, OSError) as error:
            print(f"logic bench: {error}", file=sys.stderr)
            return 1
        if failed:
            print(f"logic bench: cases failed: {', '.join(failed)}", flush=True)
            return 1
        return 0

    figures = {}
    try:
        for name in BENCHES:
            started = time.time()
            found, text = run_bench(name, folder)
            for line in text.splitlines():
                if CASE_LINE.match(line) or DETAIL_LINE.match(line):
                    print(line, flush=True)
            print(f"{name} ran in {time.time() - started:.0f} s", flush=True)
            figures.update(found)
    except (BenchError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for name in ("failures", "cases", "unknown_outputs"):
        print(f"{name} = {figures[name]}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
