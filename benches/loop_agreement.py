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
KICK_ROUND = 8
KICK_SHIFT = 4
INTEG_BITS = 9
ERROR_SPAN = 32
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


# ============================================================================
# Capture lead
# ============================================================================

def kick(error, kp):
    """Proportional kick (1/128 LSB) of the tracker for an error in LSB."""
    return -((error * kp + KICK_ROUND) >> KICK_SHIFT)


def tracker_errors(codes, preset, kp, ki):
    """The tracker's error (LSB) on each comparison, decoded from the code it
    sent after it. The integrator starts at the preset and takes each error
    one comparison later, and the kick is the rest of the code."""
    integrator = preset << INTEG_BITS
    errors = []
    for code in codes:
        if errors:
            integrator -= errors[-1] * ki
        rest = code - (integrator >> INTEG_BITS)
        matches = [error for error in range(-ERROR_SPAN, ERROR_SPAN + 1)
                   if kick(error, kp) == rest]
        if len(matches) != 1:
            raise AgreementError(f"code {code} after {len(errors)} comparisons is no "
                                 "tracker step from the preset")
        errors.append(matches[0])
    return errors


def capture_lead(ring_gaps, errors):
    """Mean of the ring's phase (LSB) between the reference and feedback
    capture clocks less the error the tracker took from the stamps. A
    positive lead is a feedback stamp short of the ring's phase."""
    ring_gaps = np.asarray(ring_gaps, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if ring_gaps.size != errors.size or ring_gaps.size < CYCLES:
        raise AgreementError(f"{ring_gaps.size} ring phases and {errors.size} errors, "
                             f"{CYCLES} of each needed")
    if not np.all(np.isfinite(ring_gaps)):
        raise AgreementError("ring phases are not all finite")
    return float(np.mean(ring_gaps - errors))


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
