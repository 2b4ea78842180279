#!/usr/bin/env python3
# ============================================================================
# plot_lock.py                 Lock transient plot of the settling run
# ============================================================================
"""Usage: plot_lock.py RUN_FOLDER OUT.png

RUN_FOLDER is the loop bench's folder at one corner, which holds
settle/settle.raw. The plot shows the phase error REF_CLK to CLK_OUT at each
reference edge and the LOCK output.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

T_REF = 40e-9


def main(folder, out):
    waves = measure.read_raw(Path(folder) / "settle" / "settle.raw")
    t = waves["time"]
    vdd = float(np.max(waves["v(REF_CLK)"]))
    ref = measure.clock_edges(t, waves["v(REF_CLK)"], vdd)
    clk = measure.clock_edges(t, waves["v(CLK_OUT)"], vdd)
    if clk.size == 0:
        raise measure.MeasureError("CLK_OUT never rose")

    # compare from the first reference edge after CLK_OUT runs
    ref = ref[(ref > clk[0] + T_REF / 2) & (ref < clk[-1] - T_REF / 2)]
    errors = measure.phase_errors(ref, clk, T_REF / 2)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2))
    top.plot(ref[: errors.size] * 1e9, errors * 1e12, "o-", markersize=3)
    top.axhspan(-150, 150, color="tab:green", alpha=0.15, label="lock window")
    top.set_ylabel("REF_CLK to CLK_OUT (ps)")
    top.legend(loc="upper right", fontsize=8)
    bottom.plot(t * 1e9, waves["v(LOCK)"])
    bottom.set_ylabel("LOCK (V)")
    bottom.set_xlabel("time (ns)")
    figure.suptitle("Settling run at tt (behavioural ring and DCO, schematic captures)",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(sys.argv[1], sys.argv[2]))
    except (measure.MeasureError, OSError, KeyError) as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        sys.exit(1)
