#!/usr/bin/env python3
# ============================================================================
# loop_agreement.py        Ten-cycle run against the model run
# ============================================================================
"""Usage: loop_agreement.py TEN_RUN_LOG MODEL_OUTPUT

TEN_RUN_LOG is the loop bench's output with its line of ten-cycle errors,
MODEL_OUTPUT the output of run_model.py --ten from the same start.
"""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

CYCLES = 10
TEN_LINE = "ten-cycle run: error REF_CLK vs CLK_OUT by cycle (ps)"
MODEL_KEY = "model_ten_error_ps"


class AgreementError(RuntimeError):
    """Inputs that do not give the figure."""


# ============================================================================
# Inputs
# ============================================================================

def bench_errors(text):
    """The ten port errors (ps) of the bench's ten-cycle run."""
    lines = [line for line in text.splitlines() if line.startswith(TEN_LINE)]
    if len(lines) != 1:
        raise AgreementError(f"{len(lines)} lines of ten-cycle errors, one needed")
    try:
        values = [float(value) for value in lines[0][len(TEN_LINE):].split()]
    except ValueError:
        raise AgreementError(f"unreadable ten-cycle errors: {lines[0]}") from None
    return checked(values, "bench")


def model_errors(text):
    """The ten port errors (ps) of the model's ten-cycle case."""
    values = []
    for line in text.splitlines():
        if line.startswith("#") or not line.strip():
            continue
        name, equals, value = line.partition("=")
        if not equals or name.strip() != MODEL_KEY:
            raise AgreementError(f"unexpected line in the model output: {line}")
        try:
            values.append(float(value))
        except ValueError:
            raise AgreementError(f"unreadable model error: {line}") from None
    return checked(values, "model")


def checked(values, source):
    values = np.asarray(values, dtype=float)
    if values.size != CYCLES:
        raise AgreementError(f"{values.size} {source} errors, {CYCLES} needed")
    if not np.all(np.isfinite(values)):
        raise AgreementError(f"{source} errors are not all finite")
    return values


# ============================================================================
# Figure
# ============================================================================

def agreement_pct(transistors, model):
    """Largest difference between the two error sequences, cycle by cycle,
    as a percentage of the phase step both start from (the transistors'
    first error)."""
    transistors = checked(transistors, "bench")
    model = checked(model, "model")
    step = abs(transistors[0])
    if step == 0:
        raise AgreementError("the ten-cycle run starts without a phase step")
    return float(100 * np.max(np.abs(transistors - model)) / step)


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        transistors = bench_errors(pathlib.Path(argv[0]).read_text())
        model = model_errors(pathlib.Path(argv[1]).read_text())
        value = agreement_pct(transistors, model)
    except (AgreementError, measure.MeasureError, OSError) as error:
        print(f"loop_agreement: {error}", file=sys.stderr)
        return 1
    print("ten-cycle errors, schematic against model (ps): "
          + " ".join(f"{a:.0f}/{b:.0f}" for a, b in zip(transistors, model)))
    print(f"agreement_pct = {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
