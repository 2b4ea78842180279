#!/usr/bin/env python3
# ============================================================================
# supply.py                    Supply ripple figure at one corner
# ============================================================================
"""Regulator, ring and direct paths at one corner, then the model's ripple case.

Under signoff the kit models come from $SIGNOFF_HEADER and the cells from
$SIGNOFF_NETLIST, and the run folder is $SIGNOFF_DIR. Without those
variables it runs at tt on build/cells in build/run/supply.
"""

import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import dco_sweep  # noqa: E402
import measure  # noqa: E402

# ---- Direct-path run -------------------------------------------------------

# A half period of two laps and one stage moves the select by one tap an
# edge, so 16 edges visit every select, and each select comes back 16 edges
# later with the same edge direction. The step follows the 18th measured
# edge, so the first selects are seen again above it.
DIRECT_HI      = 33
DIRECT_HF      = 0
RELEASE_LAPS   = 3
FIRST_LAPS     = 4
SKIPPED_EDGES  = 2
EDGES_BEFORE   = 18
EDGES_AFTER    = 3
MARGIN_HALVES  = 1

# ---- DCO figures the ripple case takes from no run of this bench -----------

# Only the ring-and-DCO sweep of the blocks bench measures the set-up time
# of a code request. Over 1905 to 3648 ps, the range it gave at the three
# corners, the set-up time moved the ripple figure by 4 ps at most, so a
# fixed value from inside that range is passed. The model uses no request
# latency once it has a set-up time.
UNSWEPT_DCO = {"latency": 4, "setup": {"ps": 2800.0}}


class SupplyError(RuntimeError):
    pass


# ============================================================================
# Figures
# ============================================================================

def direct_slope_ps_per_mv(edges, nodes, supply_edges, supply_nodes, groups, step_v):
    """Delay from ring node to CLK_OUT against VDD, in ps per mV.

    Edges whose node and CLK_OUT crossing straddle the step are left out,
    and each group (select times 2 plus 1 for a rising edge) keeps its own
    intercept."""
    arrays = [np.asarray(values, dtype=float)
              for values in (edges, nodes, supply_edges, supply_nodes)]
    groups = np.asarray(groups)
    if len({array.size for array in arrays} | {groups.size}) != 1 or groups.size == 0:
        raise SupplyError("edges, nodes, supplies and groups differ in length or are empty")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise SupplyError("edges, nodes or supplies hold NaN or infinite values")
    if not step_v > 0:
        raise SupplyError(f"the supply step must be positive, not {step_v!r}")
    edges, nodes, supply_edges, supply_nodes = arrays
    if np.any(edges <= nodes):
        raise SupplyError("a CLK_OUT edge comes before the ring node that fired it")
    steady = np.abs(supply_edges - supply_nodes) < 0.1 * step_v
    low = supply_edges < supply_edges.min() + 0.5 * step_v
    spanned = [group for group in np.unique(groups)
               if np.any(steady & low & (groups == group))
               and np.any(steady & ~low & (groups == group))]
    if {int(group) % 2 for group in spanned} != {0, 1}:
        raise SupplyError("rising and falling edges are not both seen on both sides of the "
                          "supply step in one select")
    try:
        slope = dco_sweep.supply_slope(edges[steady] - nodes[steady], supply_edges[steady],
                                       groups[steady])
    except dco_sweep.SweepError as error:
        raise SupplyError(str(error)) from None
    return slope * 1e12 / 1e3


def tap_spread_lsb(edges, supply_edges, supply_nodes, selects, td, step_v):
    """Spread in LSB of the CLK_OUT edges about their straight line, taken
    per select on the edges below the supply step.

    At a static code every edge is one code from the last, so what is left
    off the line is each select's own offset (ring tap spacing and the path
    to CLK_OUT). A half period from one select to another is off its code
    by the difference of their offsets, so at most by this spread."""
    edges = np.asarray(edges, dtype=float)
    selects = np.asarray(selects)
    supply_edges = np.asarray(supply_edges, dtype=float)
    supply_nodes = np.asarray(supply_nodes, dtype=float)
    if not edges.size == selects.size == supply_edges.size == supply_nodes.size:
        raise SupplyError("edges, selects and supplies differ in length")
    if not (td > 0 and step_v > 0):
        raise SupplyError("t_d and the supply step must be positive")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(supply_edges))
            and np.all(np.isfinite(supply_nodes))):
        raise SupplyError("edges or supplies hold NaN or infinite values")
    below = (supply_edges < supply_edges.min() + 0.1 * step_v) & \
            (supply_nodes < supply_edges.min() + 0.1 * step_v)
    index = np.flatnonzero(below)
    missing = sorted(set(range(16)) - set(selects[index].tolist()))
    if missing:
        raise SupplyError(f"no edge below the supply step at select(s) {missing}")
    if np.any(np.diff(index) != 1):
        raise SupplyError("the edges below the supply step are not one run")
    halves = np.diff(edges[index]) / td
    code = np.median(halves)
    if np.any(np.abs(halves - code) > 0.5 * code):
        raise SupplyError("a half period is off the others by half a code or more "
                          "(a lost or extra toggle)")
    basis = np.vstack([np.ones(index.size), index.astype(float)]).T
    solution, *_ = np.linalg.lstsq(basis, edges[index], rcond=None)
    residual = (edges[index] - basis @ solution) / td
    offsets = [residual[selects[index] == select].mean() for select in range(16)]
    return float(max(offsets) - min(offsets))


def ripple_figures(lines):
    """ripple_tie_ps and the model's assertion count from the runner's lines."""
    found = {}
    for line in lines:
        match = re.fullmatch(rf"\s*(ripple_tie_ps|model_assertion_runs)\s*=\s*({blocks.NUMBER})\s*",
                             line)
        if match:
            if match.group(1) in found:
                raise SupplyError(f"the model printed {match.group(1)} twice")
            found[match.group(1)] = float(match.group(2))
    for name in ("ripple_tie_ps", "model_assertion_runs"):
        if name not in found:
            raise SupplyError(f"the model printed no {name}")
    if not math.isfinite(found["ripple_tie_ps"]) or found["ripple_tie_ps"] < 0:
        raise SupplyError(f"ripple_tie_ps {found['ripple_tie_ps']} is not a TIE")
    return found


# ============================================================================
# Runs
# ============================================================================

def direct_plan(td_s, band):
    """Timeline of the direct-path run at a static code."""
    lap = 16 * td_s
    half = (DIRECT_HI + DIRECT_HF / 128) * td_s
    release = dco_sweep.T_START + RELEASE_LAPS * lap
    first = release + FIRST_LAPS * lap
    step = first + (SKIPPED_EDGES + EDGES_BEFORE - 0.5) * half
    stop = first + (SKIPPED_EDGES + EDGES_BEFORE + EDGES_AFTER + MARGIN_HALVES) * half
    parameters = dco_sweep.base_parameters(band, stop)
    parameters.update({"hi_code": DIRECT_HI, "hf_code": DIRECT_HF, "hi_start": DIRECT_HI,
                       "hf_start": DIRECT_HF, "t_drstn": release, "t_step": step,
                       "started": 0})
    return parameters


def direct_run(corner, band, td_ps, vring, iring_a, vdd):
    """Tap buffers, DCO path and CLK_OUT driver with VDD stepped by 10 mV."""
    folder = corner.folder / "direct"
    setup = {"header": corner.header, "netlist": corner.netlist, "folder": folder,
             "vdd": vdd, "walls": []}
    start = time.time()
    state = dco_sweep.regulator_state(setup, band, vring / iring_a, "direct")
    parameters = direct_plan(td_ps * 1e-12, band)
    run = dco_sweep.Run(folder, "direct", corner.header, corner.netlist, parameters,
                        dco_sweep.start_state(setup, band, state))
    waves = run.run()
    corner.wall["direct"] = time.time() - start
    return direct_figures(waves, parameters, vdd)


def direct_figures(waves, parameters, vdd):
    t = waves["time"]
    out = measure.clock_edges(t, waves["v(CLK_OUT)"], vdd, "both")
    out = out[out > parameters["t_drstn"]][SKIPPED_EDGES:]
    ckp = measure.clock_edges(t, waves["v(xdco.CKP)"], vdd, "rise")
    toggles = np.array([ckp[ckp < edge][-1] if np.any(ckp < edge) else np.nan for edge in out])
    if toggles.size < EDGES_BEFORE + EDGES_AFTER or np.any(~np.isfinite(toggles)):
        raise SupplyError(f"{out.size} CLK_OUT edges with a tap edge before them, "
                          f"{EDGES_BEFORE + EDGES_AFTER} needed")
    selects = dco_sweep.bits_at(waves, [f"v(xdco.SEL{bit})" for bit in range(4)], toggles, vdd)
    nodes = np.array([dco_sweep.node_edges(waves, select, toggle, vdd)
                      for select, toggle in zip(selects, toggles)])
    rising = np.interp(out + 50e-12, t, waves["v(CLK_OUT)"]) > vdd / 2
    supply_edges = np.interp(out, t, waves["v(VDD)"])
    supply_nodes = np.interp(nodes, t, waves["v(VDD)"])
    slope = direct_slope_ps_per_mv(out, nodes, supply_edges, supply_nodes,
                                   selects * 2 + rising, parameters["dvdd"])
    td = dco_sweep.ring_figures(waves, vdd, 0, out[0], out[-1])["td"]
    spread = tap_spread_lsb(out, supply_edges, supply_nodes, selects, td, parameters["dvdd"])
    return {"slope": slope, "delay_ps": float(np.mean(out - nodes)) * 1e12, "spread": spread,
            "selects": len(set(selects.tolist())), "edges": int(out.size), "td_ps": td * 1e12}


# ============================================================================
# Main
# ============================================================================

def main():
    os.nice(blocks.NICE_BESIDE_TEN)
    try:
        corner = blocks.Corner("supply")
        vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
        figures, td, sens, used, regulator, ring = blocks.regulator_and_ring(corner)
        if figures["band_chosen"] < 0:
            raise SupplyError("no band puts C in its window")
        iobuf = blocks.iobuf_run(corner, vdd)
        direct = direct_run(corner, used, td[used], regulator["op_vring_v"],
                            ring[f"iring_ua_band{used}"] * 1e-6, vdd)
        dco = dict(UNSWEPT_DCO, direct_slope=direct["slope"], error_min=-direct["spread"],
                   error_max=direct["spread"])
        params = blocks.model_params(corner, td, sens, used, regulator, ring, dco, iobuf, vdd)
        model = blocks.model_run(corner, params, cases="ripple")
        if model is None:
            raise SupplyError("the model's ripple case gave no figures")
        ripple_figures(model)
    except (SupplyError, blocks.BenchError, dco_sweep.SweepError, measure.MeasureError,
            OSError, KeyError) as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1

    print("# regulator-and-ring run (schematic)")
    for name in ("td_band0_ps", "band_chosen", "band0_margin_pct", "vring_v", "psrr_2mhz_db",
                 "ring_sens_pct_per_mv", "line_reg_v_per_v", "ring_tie_ps"):
        print(f"{name} = {figures[name]:.6g}")
    print(f"# direct paths at HI {DIRECT_HI}, {direct['edges']} CLK_OUT edges on "
          f"{direct['selects']} select(s), VDD stepped by 10 mV (schematic)")
    print(f"direct_vdd_ps_per_mv = {direct['slope']:.4f}")
    print(f"direct_td_ps = {direct['td_ps']:.3f}")
    print(f"tap_spread_lsb = {direct['spread']:.3f}")
    print(f"direct_delay_ps = {direct['delay_ps']:.1f}")
    print(f"static_offset_ps = {iobuf['static_offset_ps']:.6g}")
    print("# model's ripple case at N = 8 (real-number model)")
    print("\n".join(model))
    for name, wall in corner.wall.items():
        print(f"{name}_wall_s = {wall:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
