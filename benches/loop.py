#!/usr/bin/env python3
# ============================================================================
# loop.py                  Closed-loop bench at one corner
# ============================================================================

import argparse
import json
import math
import os
import pathlib
import shutil
import subprocess
import sys
import threading
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import loop_agreement  # noqa: E402
import measure  # noqa: E402
import sampled_loop  # noqa: E402


# ============================================================================
# Conditions
# ============================================================================

N_DEFAULT      = 8
T_REF          = 40e-9
C_LOW          = 544
C_HIGH         = 900
ONE_SHOT_LIMIT = 10
SETTLE_CYCLES  = 32
TEN_CYCLES     = 10
SETTLE_LAG     = 2e-9
TEN_LAG        = 300e-12
LOCK_BOUND     = 150e-12

# The ten-cycle run takes about 85 min at tt and 100 min at ff_cold, so three
# of them do not fit in CI's two hours beside the rest. It is made at tt alone
# until the deck is cut to its budget, and the rows it feeds at the other
# corners stay unmeasured and pending.
TEN_CORNERS    = ("tt",)

# The ring fits, the ten-cycle pre-run and the ten-cycle run follow each
# other and set the length of a whole sign-off run, so every other run of
# every bench yields the processor to them.
NICE_BESIDE_TEN = 10

REF_EDGE       = 100e-12
CTRL_EDGE      = 50e-12

# The truncation error control already holds most steps near 20 ps, so a
# larger maximum step only adds rejected steps. In the first 70 ns of the
# ten-cycle deck on schematic transistors at tt, 40 ps, 80 ps and no limit
# took 16 to 19 % more CPU time than 20 ps and moved CLK_OUT by up to 15 ps.
MAX_STEP       = 20e-12
BRIDGE         = 1e-12
POWER_UP       = 200e-12

# d_cosim output latency, longer than the largest step so that an output is
# placed directly and no step is cut back. At 1 ps every tap edge cuts a step
# and the outputs of ngspice-45's Icarus shim arrive out of order.
COSIM_DELAY    = 25e-12

# Settling run's behavioural ring: phase integrator capacitance, the tanh
# gain that gives a tap the ring fit's 20 to 80 % slope (2 atanh(0.6) over
# 0.6 of the ramp, in eighths of pi), the XSPICE gate delay of the lap
# counters, and the VRING step of the sensitivity fit
PHASE_CAP      = 1e-15
TANH_SPAN      = 2 * math.atanh(0.6) * 8 / math.pi / 0.6
GATE_DELAY     = 1e-12
RING_SHIFT     = 0.01

# A change of the logic's output reaches its node within the d_cosim delay
# and the bridge ramp, plus a kit inverter on the controller's pins. Output
# changes are checked once the controller is out of reset.
OUTPUT_SLACK   = 100e-12
LOG_START      = 1e-9
VRING_MATCH    = 0.01

# The regulator's loop crosses over near 64 kHz, so over a 450 ns run its
# pass device only gives the current of its starting point, and the rest
# comes from the decoupling. The starting point must therefore be taken
# under the ring's own current: a 13 % shortfall (57 uA at tt) drooped VRING
# by 12 mV in the ten-cycle run and slowed the ring by 4.6 %.
CURRENT_MATCH  = 0.002

# one capture D input 2 fF each, two banks, DCO mux 1 fF, wire 3 fF
TAP_LOAD       = 8e-15
CLOCK_LOAD     = 25e-15
PIN_LOAD       = 3e-15
WIRE           = 3e-15

# reference timeline: two short set-up cycles, then the 40 ns grid from R3
T_RST          = 0.1e-9
T_R0           = 0.3e-9
T_F0           = 0.8e-9
T_R1           = 1.3e-9
T_F1           = 1.8e-9
T_R2           = 5.0e-9

# first guess of the ring's load on the regulator, refined by the fits
R_RING_GUESS   = 2200.0
VRING_GUESS    = 1.0
VRING_LOW      = 0.5

# nodes of the delay deck driven by sources, never held by .ic
DRIVEN = ({"vdd", "vdda", "vddb", "vss", "bs0", "bs1"} | {f"hi{bit}" for bit in range(8)}
          | {f"hf{bit}" for bit in range(7)} | {f"n{bit}" for bit in range(4)})

# regulator settled from a supply ramp: 2 us ramp, 100 us run, which covers
# seven of the reference filter's slowest time constants (12.9 us)
LDO_RAMP       = 2e-6
LDO_SETTLE     = 100e-6
LDO_STEP       = 10e-9

# controller activity for its power estimate: the fraction of cells that
# switch in a reference cycle while tracking
CTRL_ACTIVITY  = 0.15
F_CTRL         = 25e6
CTRL_LOAD      = 4e-15
CTRL_VDD       = 1.2

BENCHES  = pathlib.Path(__file__).resolve().parent
ROOT     = BENCHES.parent
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent"))
KIT      = PDK_ROOT / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
LIBERTY  = KIT / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
FRAGMENTS = ["loop_supply.sp", "loop_reference.sp"]
RTL      = [ROOT / "rtl" / "orgat_pkg.sv", ROOT / "rtl" / "orgat_ctrl.sv",
            ROOT / "model" / "loop_behav.sv"]


class BenchError(RuntimeError):
    """A simulation or a measurement that did not give its figure."""


def log(text):
    print(text, flush=True)


# ============================================================================
# Corner and bench parameters
# ============================================================================

def corner_from_environment():
    names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
             "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment lacks {', '.join(missing)}")
    corner = {
        "name":    os.environ["SIGNOFF_CORNER"],
        "vdd":     float(os.environ["SIGNOFF_VDD"]),
        "temp":    float(os.environ["SIGNOFF_TEMP"]),
        "header":  pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve(),
        "netlist": pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
        "dir":     pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve(),
    }
    for key in ("header", "netlist"):
        if not corner[key].is_file():
            raise BenchError(f"{key} file {corner[key]} is missing")
    if not (KIT / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        raise BenchError(f"no kit under PDK_ROOT {PDK_ROOT}")
    return corner


def bench_arguments(argv=None):
    """N and the settling run's start lag, from the command line or from
    LOOP_N and LOOP_LAG_PS."""
    try:
        n = int(os.environ.get("LOOP_N") or N_DEFAULT)
        lag_ps = float(os.environ.get("LOOP_LAG_PS") or SETTLE_LAG * 1e12)
    except ValueError:
        raise BenchError("LOOP_N or LOOP_LAG_PS is not a number") from None
    parser = argparse.ArgumentParser(description="Orgat loop bench at one corner")
    parser.add_argument("--only", choices=["settle", "ten"], help="run one of the two loop runs")
    parser.add_argument("--agreement", action="store_true",
                        help="compare the model with the ten-cycle run already in the folder, "
                             "without simulating")
    parser.add_argument("--n", type=int, default=n, help="multiplication factor N, 4 to 8")
    parser.add_argument("--lag-ps", type=float, default=lag_ps,
                        help="CKR behind CKI at the settling run's first comparison, ps; "
                             "any value is taken modulo the reference period")
    arguments = parser.parse_args(argv)
    if not 4 <= arguments.n <= 8:
        raise BenchError(f"N = {arguments.n} is outside 4 to 8")
    if not math.isfinite(arguments.lag_ps):
        raise BenchError("the start lag is not a number")
    return arguments


def ctrl_word(n):
    """CTRL: EN, one-shot mode, AUTORELOCK and N."""
    return 0x0001 | 0x0004 | (n << 4)


def code_of(td, n):
    """PRESET and HI/HF code for N: H = C/(2N) with 7 fraction bits."""
    return int(round(T_REF / td / (2 * n) * 128))


def wrapped_lag(lag):
    """A lag taken into [-T_REF/2, T_REF/2)."""
    return (lag + T_REF / 2) % T_REF - T_REF / 2


# ============================================================================
# Runs
# ============================================================================

def parameter_lines(corner, values, stop=None, step=MAX_STEP):
    lines = [f"* {'loop_param.sp':<23}Parameters of this run", "",
             f".temp {corner['temp']:g}"]
    common = {"vsup": corner["vdd"], "vdd_start": corner["vdd"], "t_up": POWER_UP,
              "t_ramp": REF_EDGE, "tap_load": TAP_LOAD, "clock_load": CLOCK_LOAD,
              "wire": WIRE, "pin_load": PIN_LOAD, "bridge": BRIDGE, "ctrl_edge": CTRL_EDGE,
              "cosim_delay": COSIM_DELAY}
    common.update(values)
    if stop is not None:
        common.update(t_stop=stop, t_step=step)
    lines += [f".param {name:<12} = {value:.9g}" for name, value in common.items()]
    if stop is not None:
        lines += [".csparam t_stop = {t_stop}", ".csparam t_step = {t_step}"]
    return lines + [""]


def state_lines(state, places, kind):
    """The regulator's operating point as .ic or .nodeset for each
    (instance, output) pair. Every node of the instance is taken from the
    operating point, whatever its name."""
    lines = [f"* {'ldo_state.sp':<23}Regulator operating point"]
    for instance, output in places:
        values = [f"v({output})={state['vring']:.6f}"]
        values += [f"v({instance}.{node})={value:.6f}" for node, value in state["nodes"].items()]
        for start in range(0, len(values), 6):
            lines.append(f".{kind} " + " ".join(values[start:start + 6]))
    return lines + [""]


class Run:
    """One ngspice process on one plain deck in its own folder."""

    def __init__(self, corner, name, deck, raw, parameters, state=None):
        self.name = name
        self.folder = corner["dir"] / name
        if self.folder.exists():
            shutil.rmtree(self.folder)
        self.folder.mkdir(parents=True)
        shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", self.folder / ".spiceinit")
        shutil.copy(BENCHES / deck, self.folder / deck)
        links = {"corner_header.sp": corner["header"], "corner_netlist.sp": corner["netlist"],
                 "stdcells.sp": STDCELLS, "spice": ROOT / "spice"}
        links.update({fragment: BENCHES / fragment for fragment in FRAGMENTS})
        for link, target in links.items():
            (self.folder / link).symlink_to(target)
        (self.folder / "loop_param.sp").write_text("\n".join(parameters))
        (self.folder / "ldo_state.sp").write_text("\n".join(state or [""]))
        self.deck = deck
        self.raw = self.folder / raw
        self.process = None
        self.wall = None

    def start(self, nice=0):
        environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        self.log_file = open(self.folder / f"{self.name}.log", "w")
        self.started = time.monotonic()
        self.process = subprocess.Popen(["nice", "-n", str(nice), "ngspice", "-b", self.deck],
                                        cwd=self.folder,
                                        env=environment, stdout=self.log_file,
                                        stderr=subprocess.STDOUT)

        # The runs are collected in a fixed order, so each run's end is
        # stamped by a watcher of its own, not when it is collected.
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
        text = self.log_text()
        errors = [line for line in text.splitlines()
                  if line.lower().startswith("error") or "event is in the past" in line]
        if code != 0 or errors or not self.raw.is_file():
            detail = "; ".join(errors[:3]) or f"exit {code}"
            raise BenchError(f"{self.name} run failed ({detail}), see {self.folder}")
        return measure.read_raw(self.raw)

    def log_text(self):
        return (self.folder / f"{self.name}.log").read_text(errors="replace")

    def run(self):
        return self.start().wait()


def compile_top(folder, top, parameters):
    arguments = ["iverilog", "-g2012", "-s", top, "-o", str(folder / "loop.vvp")]
    arguments += [f"-P{top}.{key}={value}" for key, value in parameters.items()]
    arguments += [str(path) for path in RTL]
    result = subprocess.run(arguments, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed for {top}: {result.stderr.strip()}")


def bits(prefix, value, count):
    return {f"{prefix}{bit}": value >> bit & 1 for bit in range(count)}


# ============================================================================
# Edges
# ============================================================================

def edges(waves, node, vdd, edge="rise"):
    return measure.clock_edges(waves["time"], waves[f"v({node})"], vdd, edge)


def first_after(times, moment):
    later = times[times > moment]
    if later.size == 0:
        raise BenchError(f"no edge after {moment:.4g} s")
    return float(later[0])


def last_before(times, moment):
    earlier = times[times < moment]
    if earlier.size == 0:
        raise BenchError(f"no edge before {moment:.4g} s")
    return float(earlier[-1])


def ramp_time(waves, node, vdd, edge="rise"):
    """0 to 100 % ramp with the 20 to 80 % slope of the first full edge."""
    t, v = waves["time"], waves[f"v({node})"]
    low = measure.crossings(t, v, 0.2 * vdd, edge)
    high = measure.crossings(t, v, 0.8 * vdd, edge)
    if edge == "rise":
        end = first_after(high, float(low[0]) if low.size else t[-1])
        span = end - last_before(low, end)
    else:
        end = first_after(low, float(high[0]) if high.size else t[-1])
        span = end - last_before(high, end)
    return span / 0.6


# ============================================================================
# Fits on transistors
# ============================================================================

def ldo_op(corner, resistance, name="ldo_op"):
    """Operating point of the regulator under a resistive load, every node
    of the instance read back by name from the raw file. Where the operating
    point finds no solution, the regulator is settled from a supply ramp."""
    parameters = parameter_lines(corner, {"r_ring": resistance, "vring_guess": VRING_GUESS})
    try:
        waves = Run(corner, name, "loop_ldo.sp", "ldo_op.raw", parameters).run()
        if "v(vring)" not in {key.lower() for key in waves}:
            raise BenchError("no VRING in the operating point")
        point = 0
    except (BenchError, measure.MeasureError) as error:
        log(f"regulator: no operating point ({error}), settling it from a supply ramp")
        parameters = parameter_lines(corner, {"r_ring": resistance, "t_ramp_up": LDO_RAMP},
                                     LDO_SETTLE, LDO_STEP)
        waves = Run(corner, f"{name}_ramp", "loop_ldo_ramp.sp", "ldo_ramp.raw",
                    parameters).run()
        point = -1
    nodes = {}
    for key, values in waves.items():
        name_lower = key.lower()
        if name_lower.startswith("v(xldo.") and "#" not in name_lower:
            nodes[name_lower[len("v(xldo."):-1]] = float(values[point])
    if not nodes or "v(vring)" not in {key.lower() for key in waves}:
        raise BenchError("the regulator's operating point holds no regulator nodes")
    vring = float(waves["v(VRING)"][point])
    if not VRING_LOW <= vring <= corner["vdd"]:
        raise BenchError(f"the regulator settles at VRING {vring:.4f} V")
    log(f"regulator: VRING {vring:.4f} V at {vring / resistance * 1e3:.3f} mA, "
        f"{len(nodes)} nodes of the instance taken")
    return {"vring": vring, "nodes": nodes, "resistance": resistance}


def ring_fit(corner, state, name="ring_fit"):
    vdd = corner["vdd"]
    stop = 12e-9
    parameters = parameter_lines(corner, {"vdd_start": 0.0, "t_r0": T_R0}, stop)
    places = [(f"xldo{band}", f"vreg{band}") for band in range(4)]
    run = Run(corner, name, "loop_ring.sp", "ring_fit.raw", parameters,
              state_lines(state, places, "ic"))
    return ring_figures(run.run(), vdd, name, stop)


def ring_figures(waves, vdd, name, stop=12e-9):
    start = first_after(edges(waves, "START", vdd), 0)
    bands = []
    for band in range(4):
        p0 = edges(waves, f"p{band}_0", vdd)
        if p0.size < 5:
            raise BenchError(f"band {band}: {p0.size} laps in {stop} s")
        laps = np.diff(p0[2:])
        td = float(np.median(laps)) / 16
        current = measure.mean_power(waves["time"], waves[f"i(vring{band})"], 1.0, p0[2], p0[-1])
        vring = measure.mean_power(waves["time"], waves[f"v(vr{band})"], 1.0, p0[2], p0[-1])
        ca = edges(waves, f"ca{band}", vdd)
        bands.append({"td": td, "c": T_REF / td, "current": current, "vring": vring,
                      "t_start": float(p0[0] - start),
                      "t_ca": first_after(ca, p0[0] - 8 * td) - float(p0[0]),
                      "ramp": ramp_time(waves, f"p{band}_0", vdd, "rise")})
        log(f"{name}: band {band} t_d {td * 1e12:.2f} ps C {T_REF / td:.1f} "
            f"I(VRING) {current * 1e3:.3f} mA VRING {vring:.4f} V "
            f"START->P0 {bands[-1]['t_start'] * 1e12:.1f} ps")

    chosen = 0
    while chosen < 3 and bands[chosen]["c"] > C_HIGH:
        chosen += 1
    if not C_LOW <= bands[chosen]["c"] <= C_HIGH:
        raise BenchError(f"no band puts C in {C_LOW}..{C_HIGH}: "
                         + ", ".join(f"{band['c']:.0f}" for band in bands))
    log(f"{name}: band {chosen} chosen, C {bands[chosen]['c']:.1f}")
    return bands, chosen


def settled_ring_fit(corner, attempts=5):
    """Regulator operating points and ring fits in turn, each operating
    point under the current the last fit drew, until VRING and the current
    agree."""
    resistance = R_RING_GUESS
    for attempt in range(attempts):
        state = ldo_op(corner, resistance, name=f"ldo_op{attempt}")
        ring, band = ring_fit(corner, state, name=f"ring_fit{attempt}")
        current = state["vring"] / resistance
        mismatch = abs(ring[band]["current"] - current) / ring[band]["current"]
        if abs(ring[band]["vring"] - state["vring"]) < 0.01 and mismatch < CURRENT_MATCH:
            return ring, band, state
        resistance = ring[band]["vring"] / ring[band]["current"]
    raise BenchError(f"VRING and the ring's current did not settle in {attempts} ring fits")


def delay_fit(corner, ring, band, state, n):
    """Counter, DCO, divider and iobuf delays on transistors."""
    vdd = corner["vdd"]
    td = ring[band]["td"]
    code = code_of(td, n)
    hi, hf = code >> 7, code & 127
    t_drstn = 3e-9
    t_edge = 1e-9
    stop = t_drstn + 32 * td + 5 * (hi + 1) * td + 1e-9
    values = {"vdd_start": 0.0, "t_start": 0.5e-9, "t_drstn": t_drstn, "t_edge": t_edge,
              **bits("band", band, 2), **bits("hi", hi, 8), **bits("hf", hf, 7), **bits("n", n, 4)}

    # The unpowered logic at ss and -40 C leaves the deck no operating point
    # of its own, so the fit starts with every node held at one taken first
    # with 1 TOhm shunts and the regulator held at its own operating point.
    ic = state_lines(state, [("xldo", "VRING")], "ic")
    first = Run(corner, "delay_op", "loop_delay.sp", "delay_op.raw",
                parameter_lines(corner, {**values, "op_only": 1}, stop), ic)
    point = first.run()
    if "transient op started" in first.log_text().lower():
        raise BenchError(f"the delay deck's operating point fell back to a transient, "
                         f"see {first.folder}")
    vring = float(point["v(VRING)"][0])
    if abs(vring - state["vring"]) > 0.01:
        raise BenchError(f"the delay deck's operating point has VRING {vring:.4f} V against "
                         f"{state['vring']:.4f} V in the regulator's own")
    held = held_lines(point, state)
    run = Run(corner, "delay_fit", "loop_delay.sp", "delay_fit.raw",
              parameter_lines(corner, {**values, "op_only": 0}, stop), held + ic)
    return delay_figures(run.run(), vdd, td, code, t_edge)


def held_lines(waves, state):
    """.ic lines for every node of an operating point that no source drives
    and the regulator's state does not give."""
    given = {"vring"} | {f"xldo.{node}".lower() for node in state["nodes"]}
    values = [f"v({node.lower()})={value:.6f}"
              for node, value in measure.circuit_nodes(waves).items()
              if node.lower() not in given | DRIVEN]
    if len(values) < 2:
        raise BenchError("the delay deck's operating point holds no nodes to start from")
    return [".ic " + " ".join(values[start:start + 6]) for start in range(0, len(values), 6)]


def delay_figures(waves, vdd, td, code, t_edge=1e-9):
    ca = edges(waves, "CA", vdd)
    p8 = edges(waves, "P8", vdd)
    cko = edges(waves, "CKO", vdd, "both")
    cko_rise = edges(waves, "CKO", vdd)
    ckf = edges(waves, "CKF", vdd)
    ckr = edges(waves, "CKR", vdd)
    drstn = first_after(edges(waves, "DRSTN", vdd), 0)
    start = first_after(edges(waves, "START", vdd), 0)

    first = float(cko_rise[0])
    fire = last_before(p8, first)
    arm = last_before(ca, fire)
    first_arm = int(np.sum((ca > drstn) & (ca <= arm)))
    halves = np.diff(cko) / td
    ckr_first = float(ckr[0])
    clk_out = last_before(edges(waves, "CLK_OUT", vdd), ckr_first)
    ref_rise = (first_after(edges(waves, "CKI", vdd), t_edge)
                - first_after(edges(waves, "REF_CLK", vdd), 0))
    fit = {
        "t_cq": first_after(edges(waves, "A1", vdd), first_after(ca, start)) - first_after(ca, start),
        "first_arm": first_arm,
        "t_out": first - fire,
        "cko_ramp": ramp_time(waves, "CKO", vdd, "rise"),
        "ckr_ramp": ramp_time(waves, "CKR", vdd, "rise"),
        "cko_to_ckf": first_after(ckf, first) - first,
        "t_ckr": ckr_first - last_before(ckf, ckr_first),
        "ref_rise": ref_rise,
        "ref_fall": (first_after(edges(waves, "CKI", vdd, "fall"), t_edge)
                     - first_after(edges(waves, "REF_CLK", vdd, "fall"), 0)),
        "code": code,
        "static_offset": ref_rise - (ckr_first - clk_out),
    }
    hi, hf = code >> 7, code & 127
    log(f"delay fit: code {hi}+{hf}/128, first arming on CA edge {first_arm} after DRSTN, "
        f"tap->CKO {fit['t_out'] * 1e12:.1f} ps, CKO->CKF {fit['cko_to_ckf'] * 1e12:.1f} ps, "
        f"CKF->CKR {fit['t_ckr'] * 1e12:.1f} ps, CA->A {fit['t_cq'] * 1e12:.1f} ps, "
        f"REF_CLK->CKI {fit['ref_rise'] * 1e12:.1f}/{fit['ref_fall'] * 1e12:.1f} ps")
    log("delay fit: half periods (LSB) " + " ".join(f"{value:.2f}" for value in halves))
    log(f"delay fit: static offset {fit['static_offset'] * 1e12:.1f} ps "
        "(REF_CLK->CKI less CLK_OUT->CKR)")
    return fit


# ============================================================================
# Reference timeline
# ============================================================================

def timeline(td, fit, lag, start_path, drstn_path, cycles, tail, shift=0.0, regular=False):
    """Reference edges that put the first feedback edge lag behind the
    reference at the captures. DRSTN sits 0.3 lap after a CA edge so the DCO
    arms FIRST_ARM CA edges later. A lag is taken modulo the reference
    period, so DRSTN always falls in the cycle before the comparison. A
    measured start error is removed by shift.

    By default START moves by up to a lap to set the ring phase, R2 comes
    early and the cycle from R2 to the comparison is at least a reference
    period, stretched when the comparison is too close to R2. With regular,
    the reference keeps its 40 ns grid from START to DRSTN, as a start with
    SETTLE 0 sees it: the cycle that START opens is lengthened by less than
    a lap to set the ring phase, R2 comes half a period before DRSTN, and
    the comparison alone is moved to give the lag, so the cycle from R2 to
    it is T_REF/2 plus the time from DRSTN to the comparison."""
    lap = 16 * td
    to_ckr = 8 * td - fit["t_ca"] + fit["t_out"] + fit["cko_to_ckf"] + fit["t_ckr"]
    to_drstn = (fit["first_arm"] - 0.3) * lap + fit["ref_fall"] + drstn_path
    to_ca = fit["ref_fall"] + start_path + fit["t_start"] + fit["t_ca"]

    # DRSTN's falling reference edge relative to the comparison edge
    offset = fit["ref_rise"] + lag + shift - to_ckr - to_drstn
    offset = (offset + 0.25e-9) % T_REF - T_REF - 0.25e-9
    if regular:
        f2 = T_F1 + T_REF + lap
        f1 = f2 - T_REF - (to_ca - T_REF - to_drstn) % lap
        r2 = f2 - T_REF / 2
        compare = f2 - offset
    else:
        r2 = T_R2
        compare = max(T_R2 + T_REF, T_R2 + 1e-9 - offset)
        f2 = compare + offset
        f1 = T_F1 + (f2 + to_drstn - (T_F1 + to_ca)) % lap
    stop = compare + (cycles - 1) * T_REF + tail
    values = {"t_rst": T_RST, "t_r0": T_R0, "t_f0": T_F0, "t_r1": T_R1, "t_f1": f1,
              "t_r2": r2, "t_f2": f2, "t_r3": compare, "t_ref": T_REF}
    log(f"timeline: START edge {f1 * 1e9:.3f} ns, DRSTN edge {f2 * 1e9:.3f} ns, "
        f"first comparison {compare * 1e9:.3f} ns, stop {stop * 1e9:.3f} ns")
    return {"values": values, "compare": compare, "stop": stop}


# ============================================================================
# Settling run
# ============================================================================

def settle_run(corner, ring, band, fit, state, n, lag, sensitivity):
    # The ring fit's t_d holds at its own mean VRING, while the deck settles
    # at the regulator's operating point under the ring's current, 0.3 mV
    # lower at tt. The preset and the timeline take t_d there, so the run
    # starts without a frequency error (0.1 % at tt, 40 ps a cycle).
    td = ring[band]["td"] * math.exp(sensitivity * 1e3 * (state["vring"] - ring[band]["vring"]))
    code = code_of(td, n)
    settle_word = (1 << 14) | (band << 12)
    tap_ramp = ring[band]["ramp"]

    # The bridges from the analog taps into the logic add BRIDGE and up to
    # one time step (MAX_STEP), never less, so CKO and the counters lag
    # their fitted delays by at most a step.
    t_cq = ring[band]["t_ca"] + fit["t_cq"]
    t_cq_gate = t_cq - BRIDGE - GATE_DELAY - tap_ramp / 2
    t_out = fit["t_out"] - BRIDGE - COSIM_DELAY - fit["cko_ramp"] / 2
    t_ckr = fit["t_ckr"] - BRIDGE - COSIM_DELAY - fit["ckr_ramp"] / 2
    if min(t_out, t_ckr, t_cq_gate) < 0:
        raise BenchError("a fitted delay is shorter than the bridges in front of it")

    # RUN leaves the logic through d_cosim and a bridge, and the phase starts
    # at the midpoint of its ramp, half a stage before P0 crosses. Where the
    # ring's START to P0 delay is shorter than that path (ff_cold), the ring
    # starts late by the difference. That moves every tap and counter alike,
    # which the loop measures away.
    run_path = BRIDGE + COSIM_DELAY + CTRL_EDGE / 2 + td / 2
    t_start = ring[band]["t_start"] - run_path
    if t_start < 0:
        log(f"settling run: START to P0 {ring[band]['t_start'] * 1e12:.1f} ps is shorter than "
            f"the path to the ring, so the behavioural ring starts {-t_start * 1e12:.1f} ps late")
        t_start = 0.0
    model = {
        "T_START": f"{t_start * 1e12:.6g}", "FIRST_ARM": fit["first_arm"],
        "T_OUT": f"{t_out * 1e12:.6g}", "T_CKR": f"{t_ckr * 1e12:.6g}",
        "CTRL_WORD": ctrl_word(n), "SETTLE_WORD": settle_word, "PRESET_WORD": code,
    }
    log(f"settling run: t_d {td * 1e12:.3f} ps at the regulator's {state['vring']:.4f} V "
        f"against {ring[band]['td'] * 1e12:.3f} ps at the ring fit's {ring[band]['vring']:.4f} V")
    log(f"settling run: N {n}, start lag {lag * 1e12:.0f} ps, P0 to counter outputs "
        f"{t_cq * 1e12:.1f} ps ({t_cq / td:.2f} t_d), tap ramp {tap_ramp * 1e12:.1f} ps, "
        f"stage delay {sensitivity * 100:+.4f} % a mV of VRING")
    log("settling run: model delays (ps) " + ", ".join(
        f"{key} {value}" for key, value in model.items() if key.startswith("T"))
        + f", counter flops {t_cq_gate * 1e12:.1f}")

    timing = dict(fit, t_start=t_start + run_path, t_ca=BRIDGE)
    plan = timeline(td, timing, lag, 0.0, BRIDGE, SETTLE_CYCLES, T_REF / (2 * n) + 0.5e-9,
                    regular=True)
    values = dict(plan["values"], td_ring=ring[band]["td"], ring_k=sensitivity * 1e3,
                  vring_fit=ring[band]["vring"], i_ring=ring[band]["current"],
                  phase_cap=PHASE_CAP, tap_gain=TANH_SPAN * ring[band]["td"] / tap_ramp,
                  tap_ramp=tap_ramp, t_cq_gate=t_cq_gate, gate_delay=GATE_DELAY,
                  cko_ramp=fit["cko_ramp"], ckr_ramp=fit["ckr_ramp"])
    run = Run(corner, "settle", "settle.sp", "settle.raw",
              parameter_lines(corner, values, plan["stop"]),
              state_lines(state, [("xldo", "VRING")], "nodeset"))
    compile_top(run.folder, "orgat_settle", model)
    plan.update(code=code, td=td, tap_ramp=tap_ramp, n=n, t_cq=t_cq, vring=ring[band]["vring"])
    return run, plan


def ring_sensitivity(corner, state, ring, band):
    """Relative change of the stage delay a volt of VRING, from a second
    ring fit started with VRING RING_SHIFT higher. The regulator's loop is
    far slower than the fit, so VRING stays near its start, and the fit's
    own mean VRING is taken."""
    shifted = dict(state, vring=state["vring"] + RING_SHIFT)
    moved, _ = ring_fit(corner, shifted, name="ring_shift")
    sensitivity = stage_sensitivity(ring[band], moved[band])
    log(f"ring sensitivity: t_d {ring[band]['td'] * 1e12:.3f} ps at {ring[band]['vring']:.4f} V, "
        f"{moved[band]['td'] * 1e12:.3f} ps at {moved[band]['vring']:.4f} V, "
        f"{sensitivity * 100:+.4f} % a mV")
    return sensitivity


def stage_sensitivity(base, moved, least_step=RING_SHIFT / 4):
    """Relative change of t_d a mV of VRING between two ring fits. A ring
    must slow as VRING falls, and by less than 1 % a mV."""
    step = (moved["vring"] - base["vring"]) * 1e3
    if not abs(step) >= least_step * 1e3:
        raise BenchError(f"the ring fits lie {step:.3f} mV apart, too close for a sensitivity")
    sensitivity = (moved["td"] / base["td"] - 1) / step
    if not -0.01 < sensitivity < 0:
        raise BenchError(f"ring sensitivity {sensitivity * 100:+.4f} % a mV is not a ring that "
                         "slows as VRING falls")
    return sensitivity


# ============================================================================
# Ten-cycle transistor run
# ============================================================================

# CKI falling edge to a controller output at its block: bridge, d_cosim,
# half the ramp and the kit inverter
CTRL_PATH = BRIDGE + COSIM_DELAY + CTRL_EDGE / 2 + 25e-12

TEN_BLOCKS = ["ldo", "ring", "lapcount", "capture", "dco", "fbdiv", "iobuf", "orgat_top"]


def ten_run(corner, ring, band, fit, state, n, code, name, shift=0.0, tail=None):
    td = ring[band]["td"]
    settle_word = (1 << 15) | (1 << 14) | (band << 12)
    model = {"CTRL_WORD": ctrl_word(n), "SETTLE_WORD": settle_word, "PRESET_WORD": code}
    timing = dict(fit, t_start=ring[band]["t_start"], t_ca=max(ring[band]["t_ca"], 0))
    plan = timeline(td, timing, TEN_LAG, CTRL_PATH, CTRL_PATH, TEN_CYCLES + 1, 0.5e-9, shift)
    if tail is not None:
        plan["stop"] = plan["compare"] + tail
        log(f"{name}: stop {plan['stop'] * 1e9:.3f} ns")
    values = dict(plan["values"], vdd_start=0.0)
    run = Run(corner, name, "ten.sp", "ten.raw",
              parameter_lines(corner, values, plan["stop"]),
              state_lines(state, [("xtop.xldo", "xtop.VRING")], "ic"))
    compile_top(run.folder, "orgat_ten", model)
    plan.update(code=code, td=td, n=n)
    return run, plan


def measured_lap(waves, vdd, plan):
    """The ring's lap in the deck itself, from the P0 edges of the last
    reference cycle before the first comparison."""
    p0 = edges(waves, "xtop.P0", vdd)
    window = p0[(p0 > plan["compare"] - T_REF) & (p0 < plan["compare"])]
    if window.size < 5:
        raise BenchError(f"{window.size} P0 edges in the cycle before the first comparison")
    return float(np.median(np.diff(window)))


# ============================================================================
# Transistor count
# ============================================================================

def is_transistor(model):
    """A kit MOS device, by the kit's naming."""
    return model.startswith("sg13_") and model.endswith(("_nmos", "_pmos"))


def spice_lines(text):
    joined = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def instance_model(tokens):
    plain = [token for token in tokens[1:] if "=" not in token]
    return plain[-1].lower() if plain else ""


def count_transistors(deck_lines, sources):
    subckts = {}
    for path in sources:
        name, body = None, []
        for line in spice_lines(pathlib.Path(path).read_text(errors="replace")):
            tokens = line.split()
            head = tokens[0].lower()
            if head == ".subckt":
                name, body = tokens[1].lower(), []
            elif head == ".ends" and name:
                subckts[name] = body
                name = None
            elif name and head[0] == "x":
                body.append(instance_model(tokens))

    memo = {}

    def count(model):
        if is_transistor(model):
            return 1
        if model not in subckts:
            return 0
        if model not in memo:
            memo[model] = sum(count(child) for child in subckts[model])
        return memo[model]

    total = 0
    for line in spice_lines("\n".join(deck_lines)):
        if line[0].lower() == "x":
            total += count(instance_model(line.split()))
    return total


def deck_sources(corner, blocks):
    return [STDCELLS, corner["netlist"]] + [ROOT / "spice" / f"{block}.sp" for block in blocks]


# ============================================================================
# Figures
# ============================================================================

# The controller takes an edge's error on the falling CKI edge of the same
# cycle and raises LOCK there with the fourth, so the first of the four lies
# three edges before the last reference edge ahead of LOCK's rise (the fourth
# edge counted back from the rise).
LOCK_EDGES = 3


def lock_figures(ref, errors, lock_rises, lock_falls, lock_final, bound=LOCK_BOUND):
    """Lock edge, error after lock and the port check, from the comparison
    edges, the port error at each of them and LOCK's crossings.

    LOCK is judged against the first edge from which every port error stays
    within bound. A LOCK whose four errors start before that edge, that fell
    again or that is low at the end fails. lock_edge is the last reference
    edge (counted from 1) ahead of the LOCK pin's rise.
    """
    ref = np.asarray(ref, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if ref.size != errors.size or ref.size < LOCK_EDGES + 1:
        raise BenchError(f"{ref.size} comparison edges against {errors.size} errors")
    settled = measure.settled_cycle(errors, bound)
    result = {"settled": settled, "rose": False, "held": False, "early": False,
              "lock_cycles": None, "error_after_lock": None, "ok": False}
    rises = np.asarray(lock_rises, dtype=float)
    if rises.size == 0:
        return result
    lock_time = float(rises[0])
    before = np.flatnonzero(ref < lock_time)
    if before.size == 0 or before[-1] - LOCK_EDGES < 0:
        raise BenchError(f"LOCK rose at {lock_time:.4g} s, before four comparisons")
    first = int(before[-1]) - LOCK_EDGES
    falls = np.asarray(lock_falls, dtype=float)
    result.update(rose=True, lock_time=lock_time, lock_edge=int(before[-1]) + 1, first=first,
                  lock_cycles=first + 1,
                  error_after_lock=float(np.max(np.abs(errors[first:]))),
                  held=bool(falls[falls > lock_time].size == 0 and lock_final))
    result["early"] = settled is None or first < settled
    result["ok"] = result["held"] and not result["early"]
    return result


def lock_lines(result):
    """The settling run's lock figures as printed. lock_cycles and
    error_after_lock_ps stand only for a LOCK that held to the end."""
    if not result["rose"]:
        return ["settling run: LOCK never rose, so lock_cycles and error_after_lock_ps "
                "are not given"]
    lines = [f"settling run: LOCK pin rose at {result['lock_time'] * 1e9:.3f} ns, after "
             f"reference edge {result['lock_edge']}, first of its four errors at edge "
             f"{result['lock_cycles']}"]
    if not result["held"]:
        return lines + ["settling run: LOCK fell again or is low at the end, so lock_cycles "
                        "and error_after_lock_ps are not given"]
    return lines + [f"lock_cycles = {result['lock_cycles']}",
                    f"error_after_lock_ps = {result['error_after_lock'] * 1e12:.1f}"]


LAP_BITS = 7


def lfsr_next(word):
    return ((word << 1) & 0x7F) | ((word >> 6 ^ word >> 5) & 1)


def lap_problems(p0, td, tolerance=0.25):
    """Ring laps that are not 16 t_d of the fitted band."""
    laps = np.diff(np.asarray(p0, dtype=float)) / td
    return [f"ring lap {index} of {value:.2f} t_d at {p0[index + 1] * 1e9:.3f} ns"
            for index, value in enumerate(laps) if abs(value - 16) > tolerance]


def counter_problems(words, name):
    """Counter words taken once a lap that do not follow the LFSR."""
    problems = []
    for index in range(1, len(words)):
        if words[index] != lfsr_next(words[index - 1]):
            problems.append(f"counter {name} read {words[index]:#04x} after "
                            f"{words[index - 1]:#04x} at lap {index}")
    return problems


def counter_start_problems(words, name, start=0x01):
    """A counter word taken after the clock's first edge that is not one
    step on from the word it holds while the ring is stopped: a counter that
    missed the first edge, or took one more, stands a lap off the other."""
    if not words:
        return [f"counter {name} has no word after the ring's first lap"]
    if words[0] != lfsr_next(start):
        return [f"counter {name} read {words[0]:#04x} after its first clock edge, "
                f"{lfsr_next(start):#04x} expected"]
    return []


def half_period_problems(cko, td, codes, n):
    """CKO half periods outside what the codes the controller sent allow.
    A lost toggle doubles a half period and an extra one leaves a sliver.
    The one-shot delay is spread over 2N half periods, so each may grow by
    up to H/N."""
    low = 0.6 * min(codes) - 2
    high = max(codes) * (1 + 1 / n) + 2
    halves = np.diff(np.asarray(cko, dtype=float)) / td
    return [f"CKO half period {value:.2f} t_d at {cko[index + 1] * 1e9:.3f} ns "
            f"outside {low:.1f} to {high:.1f}"
            for index, value in enumerate(halves) if not low <= value <= high]


def divider_problems(cko_rise, ckr_rise, n):
    """CKO periods between CKR rising edges outside N - N/2 to N."""
    problems = []
    cko_rise = np.asarray(cko_rise, dtype=float)
    for index in range(1, len(ckr_rise)):
        count = int(np.sum((cko_rise > ckr_rise[index - 1]) & (cko_rise <= ckr_rise[index])))
        if not n - n // 2 <= count <= n:
            problems.append(f"{count} CKO periods between CKR edges at "
                            f"{ckr_rise[index] * 1e9:.3f} ns")
    return problems


def requests_from_log(text):
    """Requests the controller sent, from the run log: time (s), code
    (HI + HF/128) and M of each, in order."""
    requests = []
    for line in text.splitlines():
        if "loop:" not in line:
            continue
        fields = line[line.index("loop:"):].split()
        if len(fields) < 4 or fields[3] != "REQ":
            continue
        try:
            when = float(fields[1]) * 1e-12
            hi, hf, m = (fields[fields.index(name) + 1] for name in ("HI", "HF", "M"))
        except (ValueError, IndexError):
            raise BenchError(f"unreadable request line: {line.strip()}") from None
        # the controller's outputs are unknown until its reset
        if hi.lower() == "x" and hf.lower() == "x":
            continue
        try:
            requests.append({"time": when, "code": int(hi) + int(hf) / 128, "m": int(m)})
        except ValueError:
            raise BenchError(f"unreadable request line: {line.strip()}") from None
    return requests


def codes_from_log(text):
    """Codes (HI + HF/128) the controller sent, from the run log."""
    return [request["code"] for request in requests_from_log(text)]


def shift_from_log(text):
    """The first one-shot shift in the run log: the time of the rising CKI
    edge before it (s), the C and the held error (LSB) the controller
    computed it from, and the code and M of the first request after it.
    None when the log holds no shift."""
    shift = None
    for line in text.splitlines():
        if "loop:" not in line:
            continue
        fields = line[line.index("loop:"):].split()
        if len(fields) > 3 and fields[3] == "SHIFT":
            if len(fields) != 8 or fields[2] != "ps" or fields[4] != "C" or fields[6] != "E":
                raise BenchError(f"unreadable shift line: {line.strip()}")
            try:
                shift = {"time": float(fields[1]) * 1e-12, "count": int(fields[5]),
                         "error": int(fields[7])}
            except ValueError:
                raise BenchError(f"unreadable shift line: {line.strip()}") from None
            break
    if shift is None:
        return None
    later = [request for request in requests_from_log(text) if request["time"] > shift["time"]]
    if not later:
        raise BenchError("the log holds a shift but no request after it")
    shift.update(code=later[0]["code"], m=later[0]["m"], request=later[0]["time"])
    return shift


def shift_landing(shift, ref, errors):
    """Port error at the second comparison after the shift's request, the
    first that holds the whole shift (the one between holds part of it)."""
    ref = np.asarray(ref, dtype=float)
    after = np.flatnonzero(ref > shift["request"])
    if after.size < 2 or after[1] >= len(errors):
        raise BenchError("the run ends before the second comparison after the shift")
    return int(after[1]) + 1, float(errors[after[1]])


def word_at(waves, names, moments, vdd):
    t = waves["time"]
    words = np.zeros(len(moments), dtype=int)
    for bit, name in enumerate(names):
        words += (np.interp(moments, t, waves[f"v({name})"]) > vdd / 2).astype(int) << bit
    return [int(word) for word in words]


def tap_problems(rises, falls, td, tolerance=0.25):
    """Ring taps against the fitted stage delay. Taken in time order, every
    rising edge must belong to the tap after the last one, one t_d later,
    and every falling edge must sit where the tap eight ahead rises."""
    events = sorted((float(moment), tap) for tap, times in enumerate(rises) for moment in times)
    if len(events) < 2:
        return [f"{len(events)} rising tap edges"]
    problems = []
    for (before, tap_before), (after, tap) in zip(events, events[1:]):
        if tap != (tap_before + 1) % 16 or abs((after - before) / td - 1) > tolerance:
            problems.append(f"P{tap} rose at {after * 1e9:.3f} ns, {(after - before) / td:.2f} "
                            f"t_d after P{tap_before}")
    rising = [np.asarray(times, dtype=float) for times in rises]
    for tap, times in enumerate(falls):
        partner = rising[(tap + 8) % 16]
        for moment in np.asarray(times, dtype=float):
            if partner.size == 0 or np.min(np.abs(partner - moment)) > tolerance * td:
                problems.append(f"P{tap} fell at {moment * 1e9:.3f} ns without P{(tap + 8) % 16} "
                                "rising")
    for tap, times in enumerate(rising):
        partner = np.asarray(falls[(tap + 8) % 16], dtype=float)
        for moment in times:
            if moment > events[0][0] + 8 * td and (
                    partner.size == 0 or np.min(np.abs(partner - moment)) > tolerance * td):
                problems.append(f"P{tap} rose at {moment * 1e9:.3f} ns without "
                                f"P{(tap + 8) % 16} falling")
    return problems


def counter_bit_problems(words, samples, bit_edges, name):
    """Edges of each counter bit between the lap samples against the change
    of the sampled word, so a lost, extra or late update on any bit fails."""
    problems = []
    for bit, times in enumerate(bit_edges):
        times = np.asarray(times, dtype=float)
        for index in range(1, len(words)):
            count = int(np.sum((times > samples[index - 1]) & (times <= samples[index])))
            expected = (words[index - 1] ^ words[index]) >> bit & 1
            if count != expected:
                problems.append(f"{name}{bit} changed {count} times in lap {index}, "
                                f"{expected} expected, before {samples[index] * 1e9:.3f} ns")
    return problems


LOGGED_PINS = {"CKO": "CKO", "CKR": "CKR", "LOCK": "LOCK", "CAL_FAIL": "CAL_FAIL",
               "LDO_EN": "LDO_EN", "RUN": "RUN"}


def logged_changes(text, names=tuple(LOGGED_PINS)):
    """Changes of the logic's outputs to the deck, from the run log: for
    each name a list of (time in s, level). Unknown levels are left out."""
    changes = {name: [] for name in names}
    for line in text.splitlines():
        # ngspice's progress lines carry no line break of their own
        if "loop:" not in line:
            continue
        fields = line[line.index("loop:"):].split()
        if len(fields) < 4 or fields[3] not in changes:
            continue
        if len(fields) != 5 or fields[2] != "ps":
            raise BenchError(f"unreadable output line: {line.strip()}")
        if fields[4].lower() in ("x", "z"):
            continue
        try:
            changes[fields[3]].append((float(fields[1]) * 1e-12, int(fields[4])))
        except ValueError:
            raise BenchError(f"unreadable output line: {line.strip()}") from None
    return changes


def output_problems(name, changes, rises, falls, latency, start=0.0):
    """Edges of a node driven by the logic through d_cosim against the
    changes the logic made: each change must reach the node within latency,
    with the right direction, and the node has no other edge after start."""
    level, expected = None, []
    for moment, value in changes:
        if value != level and level is not None and moment > start:
            expected.append((moment, value))
        level = value
    seen = sorted([(float(moment), 1) for moment in rises if moment > start]
                  + [(float(moment), 0) for moment in falls if moment > start])
    problems = []
    for moment, value in expected:
        match = [edge for edge in seen if edge[1] == value and moment <= edge[0] <= moment + latency]
        if not match:
            problems.append(f"{name} change to {value} at {moment * 1e9:.3f} ns never reached "
                            "its node")
        else:
            seen.remove(match[0])
    problems += [f"{name} {'rose' if value else 'fell'} at {moment * 1e9:.3f} ns with no change "
                 "of the logic" for moment, value in seen]
    return problems


def tap_edges(waves, vdd, edge):
    """Edges of the 16 taps as the logic and the lap counters see them.
    Their bridges switch at half the supply with no hysteresis, and a parked
    tap need not sit outside the edge finder's levels (P0 parks at 36 % of
    the supply at ss_hot, where its ramp spans four stages), so the edges
    are taken at the bridges' own level."""
    return [measure.crossings(waves["time"], waves[f"v(P{tap})"], vdd / 2, edge)
            for tap in range(16)]


def behavioural_problems(waves, vdd, plan, log_text):
    """Edges of the behavioural ring, counters, DCO and divider against
    their fitted periods, and every output of the logic against its log."""
    td, n = plan["td"], plan["n"]
    rises = tap_edges(waves, vdd, "rise")
    falls = tap_edges(waves, vdd, "fall")
    p0, p8 = rises[0], rises[8]
    problems = tap_problems(rises, falls, td)
    problems += lap_problems(p0, td)
    settle = plan["t_cq"] + plan["tap_ramp"] + td
    for name, clock in (("A", p0), ("B", p8)):
        samples = clock[:-1] + settle
        names = [f"{name}{bit}" for bit in range(LAP_BITS)]
        words = word_at(waves, names, samples, vdd)
        problems += counter_start_problems(words, name)
        problems += counter_problems(words, name)
        bit_edges = [edges(waves, bit_name, vdd, "both") for bit_name in names]
        problems += counter_bit_problems(words, samples, bit_edges, name)

    changes = logged_changes(log_text)
    latency = COSIM_DELAY + max(plan["tap_ramp"], CTRL_EDGE) + OUTPUT_SLACK
    for name, node in LOGGED_PINS.items():
        # a pin may never move (CAL_FAIL), so its crossings may be none
        level = waves[f"v({node})"]
        problems += output_problems(
            name, changes[name], measure.crossings(waves["time"], level, vdd / 2, "rise"),
            measure.crossings(waves["time"], level, vdd / 2, "fall"), latency, LOG_START)

    codes = codes_from_log(log_text) + [plan["code"] / 128]
    cko = edges(waves, "CKO", vdd, "both")
    cko_rise = edges(waves, "CKO", vdd)
    ckr_rise = edges(waves, "CKR", vdd)
    if cko_rise.size < 2 * n or ckr_rise.size < 2:
        problems.append(f"{cko_rise.size} CKO and {ckr_rise.size} CKR edges")
    else:
        problems += half_period_problems(cko, td, codes, n)
        problems += divider_problems(cko_rise, ckr_rise, n)
    log(f"settling run: {p0.size} ring laps on all 16 taps, both counters bit by bit, "
        f"{cko_rise.size} CKO and {ckr_rise.size} CKR periods checked, "
        + ", ".join(f"{len(changes[name])} {name}" for name in LOGGED_PINS)
        + f" changes of the logic matched to their nodes, codes {min(codes):.3f} to "
        f"{max(codes):.3f}")
    return problems


def vring_excursion(waves, start):
    """Lowest and highest VRING from start to the end of the run."""
    t, v = waves["time"], waves["v(VRING)"]
    window = v[t >= start]
    if window.size < 2:
        raise BenchError("no VRING samples after the ring started")
    return float(np.min(window)), float(np.max(window))


def comparison_edges(waves, vdd, plan, count):
    ref = edges(waves, "REF_CLK", vdd)
    chosen = ref[ref > plan["compare"] - 1e-9][:count]
    if chosen.size < count:
        raise BenchError(f"{chosen.size} reference edges after the start, {count} needed")
    return chosen


def first_feedback_error(waves, vdd, plan, ckr_node):
    """First CKR rising edge after DRSTN against the nearest CKI rising edge."""
    cki = edges(waves, "CKI", vdd)
    ckr = edges(waves, ckr_node, vdd)
    first = first_after(ckr, plan["values"]["t_f2"])
    return first - cki[np.argmin(np.abs(cki - first))]


def settle_figures(waves, vdd, plan, log_text):
    ref = comparison_edges(waves, vdd, plan, SETTLE_CYCLES)
    out = edges(waves, "CLK_OUT", vdd)
    errors = measure.phase_errors(ref, out, T_REF / 2)
    log("settling run: first CKR vs CKI %.0f ps"
        % (first_feedback_error(waves, vdd, plan, "CKR") * 1e12))
    log("settling run: error REF_CLK vs CLK_OUT by cycle (ps) "
        + " ".join(f"{value * 1e12:.0f}" for value in errors))

    shift = shift_from_log(log_text)
    if shift is None:
        log("settling run: the controller made no one-shot shift, so shift_landing_ps is not "
            "given")
    else:
        edge, landing = shift_landing(shift, ref, errors)
        log(f"settling run: shift requested at {shift['request'] * 1e9:.3f} ns from C "
            f"{shift['count']} and a held error of {shift['error']} LSB: code "
            f"{shift['code']:.4f}, M {shift['m']}, port error {landing * 1e12:.0f} ps at "
            f"edge {edge}, the first that holds the whole shift")
        log(f"shift_count = {shift['count']}")
        log(f"shift_error_lsb = {shift['error']}")
        log(f"shift_code_lsb = {shift['code']:.4f}")
        log(f"shift_m = {shift['m']}")
        log(f"shift_landing_ps = {abs(landing) * 1e12:.1f}")

    lock = waves["v(LOCK)"]
    rises = measure.crossings(waves["time"], lock, vdd / 2, "rise")
    falls = measure.crossings(waves["time"], lock, vdd / 2, "fall")
    result = lock_figures(ref, errors, rises, falls, lock[-1] > vdd / 2)
    settled = result["settled"]
    log("settling run: every port error within 150 ps from edge "
        + (str(settled + 1) if settled is not None else "none"))
    if result["rose"]:
        log(f"settling run: LOCK held to the end: {result['held']}, its four errors start "
            f"before the port errors settled: {result['early']}")

    start = first_after(edges(waves, "RUN", vdd), 0)
    low, high = vring_excursion(waves, start)
    result["vring"] = (low, high)
    log(f"settling run: VRING {low:.7f} to {high:.7f} V from the ring's start to the end, "
        f"excursion {(high - low) * 1e6:.3f} uV, {plan['vring'] * 1e3 - high * 1e3:+.3f} to "
        f"{plan['vring'] * 1e3 - low * 1e3:+.3f} mV below the ring fit")
    if max(abs(high - plan["vring"]), abs(low - plan["vring"])) > VRING_MATCH:
        raise BenchError(f"VRING left the ring fit's {plan['vring']:.4f} V by more than "
                         f"{VRING_MATCH * 1e3:.0f} mV")

    problems = behavioural_problems(waves, vdd, plan, log_text)
    for problem in problems[:10]:
        log(f"settling run: {problem}")
    result["edges_ok"] = not problems
    return result


def code_at(waves, moment, vdd):
    t = waves["time"]
    value = 0.0
    for bit in range(8):
        value += (np.interp(moment, t, waves[f"v(HI{bit})"]) > vdd / 2) * 2 ** bit
    for bit in range(7):
        value += (np.interp(moment, t, waves[f"v(HF{bit})"]) > vdd / 2) * 2 ** (bit - 7)
    return value


def ten_figures(waves, vdd, plan):
    n = plan["n"]
    ref = comparison_edges(waves, vdd, plan, TEN_CYCLES + 1)
    out = edges(waves, "CLK_OUT", vdd)
    errors = measure.phase_errors(ref[:TEN_CYCLES], out, T_REF / 2)
    log("ten-cycle run: error REF_CLK vs CLK_OUT by cycle (ps) "
        + " ".join(f"{value * 1e12:.0f}" for value in errors))

    offset = T_REF / (2 * n)
    counts = [int(np.sum((out >= ref[k] - offset) & (out < ref[k + 1] - offset)))
              for k in range(TEN_CYCLES)]
    log("ten-cycle run: CLK_OUT edges by cycle " + " ".join(str(count) for count in counts))

    first_error = first_feedback_error(waves, vdd, plan, "xtop.CKR")
    correction = plan["compare"] + T_REF / 2
    before = code_at(waves, correction - 2e-9, vdd)
    after = code_at(waves, correction + 2e-9, vdd)
    right_sign = (after - before) * first_error < 0
    log(f"ten-cycle run: first CKR vs CKI {first_error * 1e12:.0f} ps, code {before:.4f} -> "
        f"{after:.4f}, correction of the right sign: {bool(right_sign)}")

    mean = measure.mean_phase_error(errors, 4, TEN_CYCLES)
    log(f"ten-cycle run: mean error over cycles 5 to 10 {mean * 1e12:.1f} ps")
    start, stop = float(ref[0]), float(ref[TEN_CYCLES])
    drawn = -waves["i(vdd)"] - waves["i(vdda)"]
    power = measure.mean_power(waves["time"], drawn, vdd, start, stop)
    return {"counts_ok": all(count == n for count in counts), "right_sign": bool(right_sign),
            "static_error": abs(mean), "jitter": measure.period_jitter_pp(out[out > ref[0]]),
            "power": power, "errors": errors, "first_error": first_error,
            "correction": (before, after)}


# ============================================================================
# DCO timing in the ten-cycle run
# ============================================================================

LATENCIES      = (2, 3, 4)
OFFSET_LIMIT   = 500e-12


def ring_positions(cko, p0, t_out):
    """Tap crossings of the CKO edges and the ring's phase (steps) at each,
    interpolated between P0 edges."""
    cko = np.asarray(cko, dtype=float) - t_out
    p0 = np.asarray(p0, dtype=float)
    cko = cko[(cko > p0[0]) & (cko < p0[-1])]
    if cko.size < 3:
        raise BenchError(f"{cko.size} CKO edges inside the ring's P0 edges")
    return cko, 16 * np.interp(cko, p0, np.arange(p0.size))


def half_period_errors(positions):
    """Smallest and largest CKO half period off a whole number of steps.
    CKO rises and falls through paths that differ by most of a step at tt,
    so each polarity is first moved by its own mean offset, and every edge
    is then taken to its nearest step."""
    positions = np.asarray(positions, dtype=float)
    if positions.size < 3:
        raise BenchError(f"{positions.size} CKO edges, three needed")
    placed = positions.copy()
    for parity in (0, 1):
        turns = np.exp(2j * np.pi * positions[parity::2])
        placed[parity::2] -= np.angle(np.mean(turns)) / (2 * np.pi)
    errors = np.diff(placed - np.round(placed))
    return float(errors.min()), float(errors.max())


# ============================================================================
# Model from the same start
# ============================================================================

# Parameters that this bench does not measure. None acts on the ten-cycle
# case: VDD is held at its corner value without ripple, VRING starts
# settled, and with no output impedance or sensitivity the ring keeps the
# t_d it is given. A finite output impedance would move VRING by the gap
# between the deck's lap and the ring fit, and so the ring's t_d.
UNMEASURED = {
    "ring_s_pct_per_mv":        0.0,
    "psrr_2mhz_db":             0.0,
    "zout_ohm":                 0.0,
    "line_v_per_v":             0.0,
    "ref_tau_us":               1.0,
    "dco_direct_vdd_ps_per_mv": 0.0,
}


def model_parameters(corner, ring, band, offset, dco):
    """The model's parameter file for the ten-cycle case, from this bench's
    fits at its corner and the ten-cycle run's static offset."""
    parameters = {"corner": corner["name"]}
    parameters.update({f"td_band{index}_ps": ring[index]["td"] * 1e12 for index in range(4)})
    parameters.update(UNMEASURED)
    parameters.update({
        "vring_v":                      ring[band]["vring"],
        "iring_band0_ua":               ring[0]["current"] * 1e6,
        "vdd_v":                        corner["vdd"],
        "dco_half_error_min_lsb":       dco["error_min"],
        "dco_half_error_max_lsb":       dco["error_max"],
        "dco_req_latency_half_periods": dco["latency"],
        "static_offset_ps":             offset * 1e12,
        "capture_lead_ps":              dco["capture_lead"] * 1e12,
    })
    return parameters


def model_ten_errors(folder, parameters, td, code, lag, n):
    """Port errors (ps) of the model's ten-cycle case from the given start."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "model_params.json"
    path.write_text(json.dumps(parameters, indent=2) + "\n")
    command = [sys.executable, str(ROOT / "model" / "run_model.py"), str(path),
               "--folder", str(folder / "model_ten"),
               "--ten", f"{td * 1e12:.6f}", str(code), f"{lag * 1e12:.3f}", str(n)]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "model_ten.txt").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        detail = (result.stderr.strip().splitlines() or ["no message"])[-1]
        raise BenchError(f"the model's ten-cycle run failed ({detail}), see {folder}")
    try:
        return loop_agreement.model_errors(result.stdout)
    except loop_agreement.AgreementError as error:
        raise BenchError(f"model output: {error}") from None


def model_codes(text):
    """Codes (1/128 LSB) the model's controller sent after each falling CKI
    edge of its ten-cycle case."""
    codes = []
    for line in text.splitlines():
        if line.startswith("model_code "):
            fields = line.split()
            try:
                codes.append(int(fields[2]))
            except (IndexError, ValueError):
                raise BenchError(f"unreadable model code line: {line.strip()}") from None
    if not codes:
        raise BenchError("the model's ten-cycle case printed no code")
    return codes


def ring_gaps(waves, vdd, plan):
    """Ring phase (LSB) from each of the ten CKI edges to its CKR edge,
    interpolated between P0 edges."""
    ref = comparison_edges(waves, vdd, plan, TEN_CYCLES)
    cki = edges(waves, "CKI", vdd)
    ckr = edges(waves, "xtop.CKR", vdd)
    p0 = edges(waves, "xtop.P0", vdd)
    cki = np.array([cki[np.argmin(np.abs(cki - moment))] for moment in ref])
    ckr = np.array([ckr[np.argmin(np.abs(ckr - moment))] for moment in cki])
    if cki[0] < p0[0] or ckr[-1] > p0[-1]:
        raise BenchError("the ten-cycle captures lie outside the ring's P0 edges")
    if np.max(np.abs(ckr - cki)) > T_REF / 4:
        raise BenchError("a CKR edge lies more than a quarter period from its CKI edge")
    phase = 16 * np.interp(np.concatenate([cki, ckr]), p0, np.arange(p0.size))
    return phase[TEN_CYCLES:] - phase[:TEN_CYCLES]


def sent_codes(waves, vdd, plan):
    """Codes (1/128 LSB) on HI and HF after each of the ten falling CKI edges."""
    ref = comparison_edges(waves, vdd, plan, TEN_CYCLES)
    return [int(round(code_at(waves, moment + T_REF / 2 + 2e-9, vdd) * 128)) for moment in ref]


def measured_capture_lead(waves, vdd, plan, start):
    """Capture lead (s) of the ten-cycle run: the ring's phase between the
    capture clocks less the tracker's error, decoded from its codes."""
    fields = sampled_loop.read_table(sampled_loop.PACKAGE)[start["n"]]
    codes = sent_codes(waves, vdd, plan)
    try:
        errors = loop_agreement.tracker_errors(codes, start["code"], fields["kp_table"],
                                               fields["ki_table"])
        gaps = ring_gaps(waves, vdd, plan)
        lead = loop_agreement.capture_lead(gaps, errors)
    except loop_agreement.AgreementError as error:
        raise BenchError(f"capture lead: {error}") from None
    log("ten-cycle run: ring phase CKI to CKR by cycle (LSB) "
        + " ".join(f"{gap:.2f}" for gap in gaps) + ", tracker errors "
        + " ".join(str(error) for error in errors) + f", capture lead {lead:.3f} LSB "
        f"({lead * start['td'] * 1e12:.1f} ps)")
    return lead * start["td"]


def model_agreement(corner, ring, band, fit, start, ten, waves, plan):
    """The model's ten-cycle case from the ten-cycle run's start, and the
    agreement figure between the two. This bench does not measure the DCO's
    request latency, so the model is run at every latency it takes and the
    worst agreement is the figure."""
    vdd, n = corner["vdd"], start["n"]
    _, positions = ring_positions(edges(waves, "xtop.CKO", vdd, "both"),
                                  edges(waves, "xtop.P0", vdd), fit["t_out"])
    error_min, error_max = half_period_errors(positions)
    lead = measured_capture_lead(waves, vdd, plan, start)

    # The static offset is taken in the deck itself, from the first port
    # error less the first CKR lag, so that the model starts from the same
    # error. At tt the delay fit's deck gave 40 ps less, which would start
    # the model 40 ps low.
    offset = ten["errors"][0] - ten["first_error"]
    if abs(offset) > OFFSET_LIMIT:
        raise BenchError(f"first port error {ten['errors'][0] * 1e12:.0f} ps and first CKR lag "
                         f"{ten['first_error'] * 1e12:.0f} ps are not from one cycle")
    transistors = np.asarray(ten["errors"]) * 1e12

    log(f"model ten-cycle run (real-number model at {corner['name']} with this bench's own "
        f"parameters in model_params.json) from the ten-cycle run's start: t_d "
        f"{start['td'] * 1e12:.3f} ps from the lap in the deck, preset {start['code'] / 128:.4f}, "
        f"first CKR {ten['first_error'] * 1e12:.1f} ps behind CKI, N {n}")
    log(f"model ten-cycle run: t_d of every band, VRING {ring[band]['vring']:.4f} V and band 0 "
        f"current {ring[0]['current'] * 1e6:.1f} uA from the ring fit, static offset "
        f"{offset * 1e12:.1f} ps from the ten-cycle run's first comparison "
        f"({fit['static_offset'] * 1e12:.1f} ps in the delay fit), half periods "
        f"{error_min:+.3f} to {error_max:+.3f} LSB off a whole step from the ten-cycle run's "
        f"CKO edges, capture lead {lead * 1e12:.1f} ps from the ten-cycle run's stamps")
    log("model ten-cycle run: not measured by this bench and set without effect on the case: "
        "ring sensitivity, supply rejection, output impedance and line regulation 0 (VRING and "
        "VDD held, no ripple), filter time constant 1 us (the regulator starts settled), direct "
        "path supply slope 0")
    log("model ten-cycle run: request latency not measured by this bench, so the case is run "
        f"at {', '.join(str(value) for value in LATENCIES)} half periods and the worst taken")

    values = []
    for latency in LATENCIES:
        dco = {"latency": latency, "error_min": error_min, "error_max": error_max,
               "capture_lead": lead}
        folder = corner["dir"] / f"model_latency{latency}"
        model = model_ten_errors(folder, model_parameters(corner, ring, band, offset, dco),
                                 start["td"], start["code"], ten["first_error"], n)
        codes = model_codes((folder / "model_ten" / f"ten_n{n}.log").read_text())
        try:
            values.append(loop_agreement.agreement_pct(transistors, model))
        except loop_agreement.AgreementError as error:
            raise BenchError(str(error)) from None
        log(f"ten-cycle run on schematic transistors against the model from the same start, "
            f"latency {latency}, by cycle (ps): "
            + " ".join(f"{a:.0f}/{b:.0f}" for a, b in zip(transistors, model))
            + f", {values[-1]:.1f} %, model code {start['code'] / 128:.4f} -> "
              f"{codes[0] / 128:.4f} at the first correction against "
              f"{ten['correction'][0]:.4f} -> {ten['correction'][1]:.4f}")
    return max(values)


# ============================================================================
# Controller power estimate
# ============================================================================

def synthesised_cells(folder):
    """Cell counts of orgat_ctrl mapped onto the kit's standard cells."""
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / "stat.txt"
    sources = " ".join(str(path) for path in RTL[:2])
    script = (f"read_slang {sources} --top orgat_ctrl; synth -top orgat_ctrl -flatten; "
              f"dfflibmap -liberty {LIBERTY}; abc -liberty {LIBERTY}; opt_clean; "
              f"tee -o {report} stat -liberty {LIBERTY}")
    with open(folder / "yosys.log", "w") as output:
        result = subprocess.run(["yosys", "-q", "-p", script], stdout=output,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0 or not report.is_file():
        raise BenchError(f"yosys failed on orgat_ctrl, see {folder}")
    return stat_cells(report.read_text())


def stat_cells(text):
    cells = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[-1].startswith("sg13g2_") and fields[0].isdigit():
            cells[fields[-1]] = int(fields[0])
    if not cells:
        raise BenchError("the synthesis report lists no kit cells")
    return cells


def liberty_energies(text):
    """Per cell, the mean internal energy of one output transition (J) at the
    second slew and load of each table, and the leakage (W)."""
    cells = {}
    name, tables, leakage = None, [], 0.0
    lines = iter(text.splitlines())
    for line in lines:
        stripped = line.strip()
        if stripped.startswith("cell (") or stripped.startswith("cell("):
            if name:
                cells[name] = (float(np.mean(tables)) * 1e-12 if tables else 0.0, leakage)
            name = stripped.split("(", 1)[1].split(")", 1)[0].strip().strip('"')
            tables, leakage = [], 0.0
        elif name and stripped.startswith("cell_leakage_power"):
            leakage = float(stripped.split(":")[1].strip(" ;")) * 1e-12
        elif name and (stripped.startswith("rise_power") or stripped.startswith("fall_power")):
            rows = []
            for inner in lines:
                inner = inner.strip()
                if inner.startswith("values"):
                    inner = inner.split("(", 1)[1]
                    while True:
                        row = inner.strip(' \\);"')
                        if row:
                            rows.append([float(value) for value in row.replace('"', "").split(",")
                                         if value.strip()])
                        if inner.rstrip().endswith(");"):
                            break
                        inner = next(lines).strip()
                    break
            if rows:
                row = rows[min(1, len(rows) - 1)]
                tables.append(row[min(1, len(row) - 1)])
    if name:
        cells[name] = (float(np.mean(tables)) * 1e-12 if tables else 0.0, leakage)
    return cells


def controller_power(folder, liberty=LIBERTY):
    """Estimate of orgat_ctrl's supply power at 25 MHz from its synthesised
    cells. Flops see two clock transitions a cycle and the other cells
    CTRL_ACTIVITY output transitions, each with its internal energy and half
    of CTRL_LOAD charged to CTRL_VDD (two gate inputs and wire)."""
    cells = synthesised_cells(folder)
    if not pathlib.Path(liberty).is_file():
        raise BenchError(f"no Liberty at {liberty}")
    energies = liberty_energies(pathlib.Path(liberty).read_text())
    missing = [cell for cell in cells if cell not in energies]
    if missing:
        raise BenchError(f"cells {missing} are not in {liberty}")
    dynamic = leakage = 0.0
    for cell, count in cells.items():
        energy, leak = energies[cell]
        energy += 0.5 * CTRL_LOAD * CTRL_VDD ** 2
        activity = 2.0 if cell.startswith(("sg13g2_df", "sg13g2_dl", "sg13g2_sdf")) \
            else CTRL_ACTIVITY
        dynamic += count * activity * energy * F_CTRL
        leakage += count * leak
    log(f"controller estimate: {sum(cells.values())} cells from Yosys on the kit's typical "
        f"Liberty, {dynamic * 1e3:.3f} mW switching at {F_CTRL / 1e6:.0f} MHz with activity "
        f"{CTRL_ACTIVITY} and {CTRL_LOAD * 1e15:.0f} fF a cell (flops clocked every cycle), "
        f"{leakage * 1e6:.3f} uW leakage")
    return dynamic + leakage


# ============================================================================
# Main
# ============================================================================

def deck_lines(deck):
    lines = (BENCHES / deck).read_text().splitlines()
    for fragment in FRAGMENTS:
        lines += (BENCHES / fragment).read_text().splitlines()
    return lines


def run_parameters(path):
    """The .param values of a run's loop_param.sp."""
    values = {}
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.replace("=", " ").split()
        if len(fields) == 3 and fields[0] == ".param":
            try:
                values[fields[1]] = float(fields[2])
            except ValueError:
                raise BenchError(f"unreadable parameter line in {path}: {line}") from None
    return values


def saved_plan(folder, n):
    values = run_parameters(folder / "loop_param.sp")
    missing = [name for name in ("t_r3", "t_f2") if name not in values]
    if missing:
        raise BenchError(f"{folder} holds no {', '.join(missing)}")
    return {"compare": values["t_r3"], "values": values, "n": n}


def agreement_from_folder(corner, n):
    """The model agreement from the fits and ten-cycle runs already in the
    corner's folder, without simulating them again."""
    folder = corner["dir"]
    vdd = corner["vdd"]
    fits = sorted(folder.glob("ring_fit*/ring_fit.raw"),
                  key=lambda path: int(path.parent.name[len("ring_fit"):]))
    if not fits:
        raise BenchError(f"no ring fit in {folder}")
    ring, band = ring_figures(measure.read_raw(fits[-1]), vdd, fits[-1].parent.name)
    fit = delay_figures(measure.read_raw(folder / "delay_fit" / "delay_fit.raw"), vdd,
                        ring[band]["td"], code_of(ring[band]["td"], n))
    plan = saved_plan(folder / "ten_start", n)
    lap = measured_lap(measure.read_raw(folder / "ten_start" / "ten.raw"), vdd, plan)
    start = {"td": lap / 16, "code": code_of(lap / 16, n), "n": n}
    log(f"ten-cycle start: lap {lap * 1e12:.1f} ps in the deck, start code "
        f"{start['code'] / 128:.4f}")
    waves = measure.read_raw(folder / "ten" / "ten.raw")
    plan = saved_plan(folder / "ten", n)
    ten = ten_figures(waves, vdd, plan)
    agreement = model_agreement(corner, ring, band, fit, start, ten, waves, plan)
    log(f"agreement_pct = {agreement:.1f}")
    return 0


def main(argv=None):
    arguments = bench_arguments(argv)
    n = arguments.n
    settle_lag = wrapped_lag(arguments.lag_ps * 1e-12)
    corner = corner_from_environment()
    if arguments.agreement:
        return agreement_from_folder(corner, n)
    corner["dir"].mkdir(parents=True, exist_ok=True)
    ten_here = arguments.only == "ten" or (arguments.only is None
                                           and corner["name"] in TEN_CORNERS)
    if not ten_here:
        os.nice(NICE_BESIDE_TEN)
    vdd = corner["vdd"]
    log(f"corner {corner['name']}: {vdd} V, {corner['temp']} C, schematic with wire estimates, "
        f"N {n}")

    # block fits
    ring, band, state = settled_ring_fit(corner)
    fit = delay_fit(corner, ring, band, state, n)

    # runs
    runs, plans = {}, {}
    if arguments.only in (None, "settle"):
        sensitivity = ring_sensitivity(corner, state, ring, band)
        runs["settle"], plans["settle"] = settle_run(corner, ring, band, fit, state, n,
                                                     settle_lag, sensitivity)
        transistors = count_transistors(deck_lines("settle.sp"),
                                        deck_sources(corner, ["ldo", "capture", "iobuf"]))
        log(f"settling run: preset code {plans['settle']['code'] / 128:.4f}, "
            f"{transistors} transistors")
    if not ten_here and arguments.only is None:
        log(f"ten-cycle run: not made at {corner['name']}, only at {', '.join(TEN_CORNERS)}")
    if ten_here:
        fit_code = code_of(ring[band]["td"], n)
        lines = deck_lines("ten.sp")
        transistors = count_transistors(lines, deck_sources(corner, TEN_BLOCKS))
        bench_cells = count_transistors([line for line in lines if "sg13g2_" in line],
                                        deck_sources(corner, []))
        log(f"ten-cycle run: {transistors} transistors, {bench_cells} of them in the "
            "bench's kit cells")

        # The pre-run goes up to the first comparison. It gives the ring's lap
        # in this deck, for the preset code, and the first error, which
        # depends on where the transistor DCO arms after DRSTN.
        runs["ten_start"], plans["ten_start"] = ten_run(
            corner, ring, band, fit, state, n, fit_code, "ten_start", tail=3e-9)

    # the settling run and the ten-cycle pre-run side by side, one thread each
    for name, run in runs.items():
        run.start(NICE_BESIDE_TEN if name == "settle" and ten_here else 0)
    results, failures = {}, {}
    if "ten_start" in runs:
        try:
            waves = runs["ten_start"].wait()
            plan = plans["ten_start"]
            lap = measured_lap(waves, vdd, plan)
            code = code_of(lap / 16, n)
            first = first_feedback_error(waves, vdd, plan, "xtop.CKR")
            log(f"ten-cycle start: lap {lap * 1e12:.1f} ps in the deck against "
                f"{16 * ring[band]['td'] * 1e12:.1f} ps in the ring fit, start code "
                f"{code / 128:.4f} against {fit_code / 128:.4f}")
            log(f"ten-cycle start: first CKR vs CKI {first * 1e12:.0f} ps, moved by "
                f"{(TEN_LAG - first) * 1e12:.0f} ps")
            start = {"td": lap / 16, "code": code, "n": n}
            runs["ten"], plans["ten"] = ten_run(corner, ring, band, fit, state, n, code, "ten",
                                                shift=TEN_LAG - first)
            runs["ten"].start()
        except (BenchError, measure.MeasureError) as error:
            failures["ten_start"] = str(error)
    for name, run in runs.items():
        if name == "ten_start" or run.process is None:
            continue
        try:
            results[name] = run.wait()
        except BenchError as error:
            failures[name] = str(error)
        log(f"{name} run: wall time {run.wall:.0f} s")
    if failures:
        raise BenchError("; ".join(failures.values()))

    # figures
    settle = ten = None
    if "settle" in results:
        settle = settle_figures(results["settle"], vdd, plans["settle"],
                                runs["settle"].log_text())
        log("settling run (behavioural ring, DCO, counters and fbdiv; schematic regulator, "
            "captures and iobuf):")
        for line in lock_lines(settle):
            log(line)
        log(f"settle_wall_s = {runs['settle'].wall:.0f}")
    if "ten" in results:
        ten = ten_figures(results["ten"], vdd, plans["ten"])
        controller = controller_power(corner["dir"] / "ctrl_power")
        log("ten-cycle run (every analog block on schematic transistors):")
        # The row is stated on the extracted ring, so the figure keeps its own
        # name while the ring is a schematic and the row stays unmeasured.
        log(f"static_error_schematic_ps = {ten['static_error'] * 1e12:.1f}")
        log(f"period_jitter_pp_ps = {ten['jitter'] * 1e12:.1f}")
        log(f"power_transistors_mw = {ten['power'] * 1e3:.3f}")
        log(f"power_controller_estimate_mw = {controller * 1e3:.3f}")
        log(f"power_mw = {(ten['power'] + controller) * 1e3:.3f}")
        log(f"transistors = {transistors}")
        log(f"ten_wall_s = {runs['ten'].wall + runs['ten_start'].wall:.0f}")
        try:
            agreement = model_agreement(corner, ring, band, fit, start, ten, results["ten"],
                                        plans["ten"])
            log(f"agreement_pct = {agreement:.1f}")
        except (BenchError, measure.MeasureError) as error:
            # The comparison is a measurement of runs that did complete, so
            # its failure leaves agreement_pct unprinted and the row
            # unmeasured, while the loop's own figures stand.
            log(f"model agreement: {error}; agreement_pct not measured")
    if settle and ten:
        locked = settle["ok"] and ten["counts_ok"] and ten["right_sign"]
        log("settling and ten-cycle runs together:")
        log(f"locked = {int(locked)}")
    elif settle:
        log(f"settling run alone holds lock on its port errors: {int(settle['ok'])}")
    if settle and not settle["edges_ok"]:
        raise BenchError("the behavioural blocks lost or gained an edge in the settling run")
    if failures:
        raise BenchError("; ".join(failures.values()))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
