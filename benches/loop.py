#!/usr/bin/env python3
# ============================================================================
# loop.py                  Closed-loop bench at one corner
# ============================================================================

import argparse
import math
import os
import pathlib
import shutil
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402


# ============================================================================
# Conditions
# ============================================================================

N_OUT          = 8
T_REF          = 40e-9
C_LOW          = 544
C_HIGH         = 900
SETTLE_CYCLES  = 14
TEN_CYCLES     = 10
SETTLE_LAG     = 2e-9
TEN_LAG        = 300e-12

# The ten-cycle run takes about 85 min at tt and 100 min at ff_cold, so three
# of them do not fit in CI's two hours beside the rest. It is made at tt alone
# until the deck is cut to its budget, and the rows it feeds at the other
# corners stay unmeasured and pending.
TEN_CORNERS    = ("tt",)
REF_EDGE       = 100e-12
CTRL_EDGE      = 50e-12
MAX_STEP       = 20e-12
BRIDGE         = 1e-12
POWER_UP       = 200e-12

# d_cosim output latency, longer than the largest step so that an output is
# placed directly and no step is cut back. At 1 ps every tap edge cuts a step
# and the outputs of ngspice-45's Icarus shim arrive out of order. Note that
# an input event between two output batches in one step can still cancel the
# first batch (one counter edge in 135 ns at tt).
COSIM_DELAY    = 25e-12

# one capture D input 2 fF each, two banks, DCO mux 1 fF, wire 3 fF
TAP_LOAD       = 8e-15
CLOCK_LOAD     = 25e-15
PIN_LOAD       = 3e-15
WIRE           = 3e-15

# reference timeline: two short set-up cycles, then the 40 ns grid from R2
T_RST          = 0.1e-9
T_R0           = 0.3e-9
T_R1           = 1.3e-9
T_F1           = 1.8e-9
T_R2           = 5.0e-9

ROOT     = pathlib.Path.cwd()
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent"))
KIT      = PDK_ROOT / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
RTL      = [ROOT / "rtl" / "orgat_pkg.sv", ROOT / "rtl" / "orgat_ctrl.sv",
            ROOT / "model" / "loop_behav.sv"]


class BenchError(RuntimeError):
    """A simulation or a measurement that did not give its figure."""


def log(text):
    print(text, flush=True)


# ============================================================================
# Corner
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
        "seed":    int(os.environ.get("SIGNOFF_SEED") or 1),
    }
    for key in ("header", "netlist"):
        if not corner[key].is_file():
            raise BenchError(f"{key} file {corner[key]} is missing")
    if not (KIT / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        raise BenchError(f"no kit under PDK_ROOT {PDK_ROOT}")
    return corner


# ============================================================================
# Deck helpers
# ============================================================================

def si(value):
    return f"{value:.6g}"


def bus(name, count, first=0):
    return [f"{name}{index}" for index in range(first, first + count)]


def rail(bit):
    return "VDD" if bit else "VSS"


def preamble(corner, title, blocks, power_up=False):
    lines = [title,
             f".include {corner['header']}",
             f".include {STDCELLS}",
             f".include {corner['netlist']}"]
    lines += [f".include {ROOT / 'spice' / block}.sp" for block in blocks]
    lines += [f".temp {si(corner['temp'])}",
              ".option klu",
              ".options method=trap",
              "",
              "* ---- Supplies " + "-" * 62]
    if power_up:
        # The dynamic nodes of the DCO leave no operating point at full
        # supply, so the logic supplies ramp up from zero while the
        # regulator, on its own source, holds its loaded operating point.
        supply = f"PWL(0 0 {si(POWER_UP)} {si(corner['vdd'])})"
    else:
        supply = si(corner["vdd"])
    lines += [f"vdd    VDD   0  {supply}",
              f"vdda   VDDA  0  {si(corner['vdd'])}",
              f"vddb   VDDB  0  {supply}",
              "vss    VSS   0  0",
              ""]
    return lines


def pwl(edges, vdd, ramp):
    """PWL points for a list of (time, level) steps from a low start."""
    points = ["0 0"]
    level = 0.0
    for when, high in edges:
        target = vdd if high else 0.0
        if target == level:
            continue
        points.append(f"{si(when)} {si(level)}")
        points.append(f"{si(when + ramp)} {si(target)}")
        level = target
    return "PWL(" + " ".join(points) + ")"


def driven(name, node, edges, vdd, ramp=REF_EDGE):
    """A PWL behind a kit buffer on the bench supply."""
    return [f"v{name}  {name}_src  0  {pwl(edges, vdd, ramp)}",
            f"x{name}buf  {node}  {name}_src  VDDB  VSS  sg13g2_buf_1"]


def loads(nodes, value, comment, tag="w"):
    lines = [f"* {comment}"]
    lines += [f"c{tag}_{node}  {node}  VSS  {si(value)}" for node in nodes]
    return lines


# Starting points for the regulator's operating point, which does not
# converge from zero. They only guide the solver.
LDO_GUESS = {"VF": 0.67, "VR": 0.67, "PG": 0.5, "NB": 0.41, "PB": 0.4}


LDO_NODES = ["NB", "PB", "RS", "SU", "VR", "VX", "VF", "TAIL", "PD1", "PG", "FB"]


def ldo_nodeset(instance, output):
    guesses = [f"v({output})=1.0"]
    guesses += [f"v({instance}.{node})={value}" for node, value in LDO_GUESS.items()]
    return [".nodeset " + " ".join(guesses)]


def ldo_ic(instance, output, state):
    """Regulator nodes at their loaded operating point, for a powered-up run."""
    values = [f"v({output})={state['VRING']:.6f}"]
    values += [f"v({instance}.{node})={state[node]:.6f}" for node in LDO_NODES]
    return [".ic " + " ".join(values)]


def control(corner, stop, vectors, raw):
    return ["",
            ".control",
            "set num_threads=1",
            f"set rndseed={corner['seed']}",
            "save " + " ".join(vectors),
            f"tran {si(MAX_STEP)} {si(stop)} 0 {si(MAX_STEP)}",
            f"write {raw}",
            "quit",
            ".endc",
            ".end",
            ""]


# ============================================================================
# Runs
# ============================================================================

class Run:
    """One ngspice process in its own folder."""

    def __init__(self, corner, name, deck):
        self.name = name
        self.folder = corner["dir"] / name
        if self.folder.exists():
            shutil.rmtree(self.folder)
        self.folder.mkdir(parents=True)
        shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", self.folder / ".spiceinit")
        (self.folder / f"{name}.sp").write_text("\n".join(deck))
        self.raw = self.folder / f"{name}.raw"
        self.process = None
        self.wall = None

    def start(self):
        environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        self.log_file = open(self.folder / f"{self.name}.log", "w")
        self.started = time.monotonic()
        self.process = subprocess.Popen(["ngspice", "-b", f"{self.name}.sp"], cwd=self.folder,
                                        env=environment, stdout=self.log_file,
                                        stderr=subprocess.STDOUT)
        return self

    def wait(self):
        code = self.process.wait()
        self.wall = time.monotonic() - self.started
        self.log_file.close()
        text = (self.folder / f"{self.name}.log").read_text(errors="replace")
        errors = [line for line in text.splitlines()
                  if line.lower().startswith("error") or "event is in the past" in line]
        if code != 0 or errors or not self.raw.is_file():
            detail = "; ".join(errors[:3]) or f"exit {code}"
            raise BenchError(f"{self.name} run failed ({detail}), see {self.folder}")
        return measure.read_raw(self.raw)

    def run(self):
        return self.start().wait()


def compile_top(folder, top, parameters):
    arguments = ["iverilog", "-g2012", "-s", top, "-o", str(folder / f"{top}.vvp")]
    arguments += [f"-P{top}.{key}={value}" for key, value in parameters.items()]
    arguments += [str(path) for path in RTL]
    result = subprocess.run(arguments, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed for {top}: {result.stderr.strip()}")
    return f"{top}.vvp"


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

def ldo_op(corner, resistance):
    """Operating point of the regulator under a resistive load."""
    deck = preamble(corner, "* Orgat loop bench: regulator operating point", ["ldo"])
    deck += ["xldo  VDDA  VDDA  VRING  VSS  ldo",
             *ldo_nodeset("xldo", "VRING"),
             f"rload  VRING  VSS  {si(resistance)}",
             ".control",
             "op",
             "print v(VRING) " + " ".join(f"v(xldo.{node})" for node in LDO_NODES),
             "quit",
             ".endc",
             ".end"]
    run = Run(corner, "ldo_op", deck)
    run.start()
    run.process.wait()
    run.log_file.close()
    state = {}
    for line in (run.folder / "ldo_op.log").read_text(errors="replace").splitlines():
        name, equals, value = line.partition("=")
        name = name.strip().lower()
        if equals and name.startswith("v("):
            key = name[2:-1].split(".")[-1].upper()
            try:
                state[key] = float(value)
            except ValueError:
                pass
    missing = [node for node in ["VRING"] + LDO_NODES if node not in state]
    if missing:
        raise BenchError(f"regulator operating point lacks {missing}, see {run.folder}")
    log(f"regulator: VRING {state['VRING']:.4f} V at {state['VRING'] / resistance * 1e3:.3f} mA")
    return state


def ring_fit(corner, state=None, name="ring_fit"):
    vdd = corner["vdd"]
    stop = 12e-9
    deck = preamble(corner, "* Orgat loop bench: ring fit in every band", ["ldo", "ring"],
                    power_up=state is not None)
    deck += ["* ---- Start " + "-" * 65]
    deck += driven("start", "START", [(T_R0, 1)], vdd)
    vectors = ["v(START)"]
    for band in range(4):
        taps = bus(f"p{band}_", 16)
        deck += ["", f"* ---- Band {band} " + "-" * 63,
                 f"xldo{band}  VDDA  VDDA  vreg{band}  VSS  ldo",
                 *(ldo_ic(f"xldo{band}", f"vreg{band}", state) if state
                   else ldo_nodeset(f"xldo{band}", f"vreg{band}")),
                 f"vring{band}  vreg{band}  vr{band}  0",
                 f"xring{band}  START  {rail(band & 1)}  {rail(band >> 1)}  " + "  ".join(taps)
                 + f"  ca{band}  cb{band}  vr{band}  VDD  VSS  ring"]
        deck += loads(taps, TAP_LOAD, "two capture inputs, the DCO mux and wire")
        deck += loads([f"ca{band}", f"cb{band}"], CLOCK_LOAD, "counter and DCO clock inputs")
        vectors += [f"v(p{band}_0)", f"v(ca{band})", f"v(vr{band})", f"i(vring{band})"]
    waves = Run(corner, name, deck + control(corner, stop, vectors, f"{name}.raw")).run()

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


def settled_ring_fit(corner, attempts=4):
    """Ring fits repeated from the regulator's operating point under the
    ring's own current, until that current and VRING agree."""
    ring, band = ring_fit(corner, name="ring_start")
    for attempt in range(attempts):
        resistance = ring[band]["vring"] / ring[band]["current"]
        state = ldo_op(corner, resistance)
        ring, band = ring_fit(corner, state, name=f"ring_fit{attempt}")
        if abs(ring[band]["vring"] - state["VRING"]) < 0.01:
            return ring, band, state
    raise BenchError(f"VRING did not settle in {attempts} ring fits")


def code_of(td):
    """PRESET and HI/HF code for N_OUT: H = C/(2N) with 7 fraction bits."""
    return int(round(T_REF / td / (2 * N_OUT) * 128))


def delay_fit(corner, ring, band, state):
    """Counter, DCO, divider and iobuf delays on transistors."""
    vdd = corner["vdd"]
    td = ring[band]["td"]
    code = code_of(td)
    hi, hf = code >> 7, code & 127
    t_drstn = 3e-9
    t_ref = 1e-9
    stop = t_drstn + 32 * td + 5 * (hi + 1) * td + 1e-9

    taps = bus("P", 16)
    lap_bits = bus("A", 8) + bus("B", 8)
    deck = preamble(corner, "* Orgat loop bench: counter, DCO, divider and iobuf delays",
                    ["ldo", "ring", "lapcount", "dco", "fbdiv", "iobuf"], power_up=True)
    deck += ["* ---- Stimulus " + "-" * 62]
    deck += driven("start", "START", [(0.5e-9, 1)], vdd)
    deck += driven("drstn", "DRSTN", [(t_drstn, 1)], vdd)
    deck += driven("ref", "REF_CLK", [(t_ref, 1), (t_ref + 2e-9, 0)], vdd)
    deck += ["",
             "* ---- Blocks " + "-" * 64,
             "xldo  VDDA  VDDA  VRING  VSS  ldo",
             *ldo_ic("xldo", "VRING", state),
             f"xring  START  {rail(band & 1)}  {rail(band >> 1)}  " + "  ".join(taps)
             + "  CA  CB  VRING  VDD  VSS  ring",
             "xlap  CA  CB  START  " + "  ".join(lap_bits) + "  VDD  VSS  lapcount",
             "xdco  " + "  ".join(taps) + "  CA  CB  "
             + "  ".join(rail(hi >> bit & 1) for bit in range(8)) + "  "
             + "  ".join(rail(hf >> bit & 1) for bit in range(7))
             + "  VSS  DRSTN  CKO  VDD  VSS  dco",
             "xfb  CKF  " + "  ".join(rail(N_OUT >> bit & 1) for bit in range(4))
             + "  VSS  VSS  VSS  VSS  DRSTN  CKR  VDD  VSS  fbdiv",
             "xio  REF_CLK  CKO  CKI  CLK_OUT  CKF  VDD  VSS  iobuf",
             "",
             "* ---- Loads " + "-" * 65,
             "xtree  TREE  CLK_OUT  VDDB  VSS  sg13g2_buf_8",
             "cout  CLK_OUT  VSS  100f",
             "ctree  TREE  VSS  20f"]
    deck += loads(taps, TAP_LOAD - 1e-15, "two capture inputs and wire")
    deck += loads(lap_bits, TAP_LOAD - 1e-15, "two capture inputs and wire")
    deck += loads(["CKI", "CKR"], 8e-15, "capture clock buffer and wire")
    vectors = ["v(START)", "v(DRSTN)", "v(REF_CLK)", "v(CKI)", "v(P0)", "v(P8)", "v(CA)",
               "v(A1)", "v(CKO)", "v(CLK_OUT)", "v(CKF)", "v(CKR)"]
    waves = Run(corner, "delay_fit", deck + control(corner, stop, vectors, "delay_fit.raw")).run()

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
    fit = {
        "t_cq": first_after(edges(waves, "A1", vdd), first_after(ca, start)) - first_after(ca, start),
        "first_arm": first_arm,
        "t_out": first - fire,
        "cko_ramp": ramp_time(waves, "CKO", vdd, "rise"),
        "ckr_ramp": ramp_time(waves, "CKR", vdd, "rise"),
        "cko_to_ckf": first_after(ckf, first) - first,
        "t_ckr": float(ckr[0]) - last_before(ckf, float(ckr[0])),
        "ref_rise": first_after(edges(waves, "CKI", vdd), t_ref) - first_after(edges(waves, "REF_CLK", vdd), 0),
        "ref_fall": (first_after(edges(waves, "CKI", vdd, "fall"), t_ref)
                     - first_after(edges(waves, "REF_CLK", vdd, "fall"), 0)),
        "code": code,
    }
    log(f"delay fit: code {hi}+{hf}/128, first arming on CA edge {first_arm} after DRSTN, "
        f"tap->CKO {fit['t_out'] * 1e12:.1f} ps, CKO->CKF {fit['cko_to_ckf'] * 1e12:.1f} ps, "
        f"CKF->CKR {fit['t_ckr'] * 1e12:.1f} ps, CA->A {fit['t_cq'] * 1e12:.1f} ps, "
        f"REF_CLK->CKI {fit['ref_rise'] * 1e12:.1f}/{fit['ref_fall'] * 1e12:.1f} ps")
    log("delay fit: half periods (LSB) " + " ".join(f"{value:.2f}" for value in halves))
    return fit


# ============================================================================
# Reference timeline
# ============================================================================

def timeline(td, fit, lag, start_path, drstn_path, cycles, tail, shift=0.0):
    """Rising edges on a 40 ns grid from R2, with the START and DRSTN falling
    edges placed so that the first feedback edge is lag behind the reference
    at the captures. START moves by up to a lap to set the ring phase, and
    DRSTN sits 0.3 lap after a CA edge so the DCO arms two CA edges later.
    A measured start error is removed by shift: whole laps move DRSTN to
    another CA edge and the rest moves the ring's start."""
    lap = 16 * td
    rise = [T_R0, T_R1] + [T_R2 + k * T_REF for k in range(cycles + 2)]
    compare = rise[3]
    to_ckr = 8 * td - fit["t_ca"] + fit["t_out"] + fit["cko_to_ckf"] + fit["t_ckr"]
    arm = compare + fit["ref_rise"] + lag - to_ckr

    laps = round(shift / lap)
    to_ca = fit["ref_fall"] + start_path + fit["t_start"] + fit["t_ca"]
    f1 = T_F1 + (arm + shift - laps * lap - (T_F1 + to_ca)) % lap
    armed_after = arm + shift - (fit["first_arm"] - 0.3) * lap
    f2 = armed_after - fit["ref_fall"] - drstn_path
    if not rise[2] + 1e-9 < f2 < compare - 0.25e-9:
        raise BenchError(f"a lag of {lag * 1e12:.0f} ps needs DRSTN {(compare - f2) * 1e12:.0f} ps "
                         "before the comparison edge, which the reference cannot give")

    steps = []
    fall = {0: T_R0 + 0.5e-9, 1: f1, 2: f2}
    for index, when in enumerate(rise):
        steps.append((when, 1))
        steps.append((fall.get(index, when + T_REF / 2), 0))
    stop = rise[2] + cycles * T_REF + tail
    steps = [(when, level) for when, level in steps if when < stop]
    log(f"timeline: START edge {f1 * 1e9:.3f} ns, DRSTN edge {f2 * 1e9:.3f} ns, "
        f"first comparison {compare * 1e9:.3f} ns, stop {stop * 1e9:.3f} ns")
    return {"steps": steps, "compare": compare, "stop": stop, "rise": rise}


# ============================================================================
# Settling run
# ============================================================================

def settle_deck(corner, ring, band, fit):
    vdd = corner["vdd"]
    td = ring[band]["td"]
    code = code_of(td)
    settle_word = (1 << 14) | (band << 12)

    # Tap ramps are a whole number of t_d, so every ramp ends where another
    # tap's starts, and the counter outputs are moved back onto the same grid.
    # This halves the breakpoints that set the run time.
    tap_ramp = max(1, round(ring[band]["ramp"] / td)) * td
    latency = COSIM_DELAY + tap_ramp / 2
    t_start = ring[band]["t_start"] - BRIDGE - latency
    t_cq = max(1, math.floor((ring[band]["t_ca"] + fit["t_cq"]) / td)) * td
    t_out = fit["t_out"] + tap_ramp / 2 - fit["cko_ramp"] / 2
    t_ckr = fit["t_ckr"] - BRIDGE - COSIM_DELAY - fit["ckr_ramp"] / 2
    if min(t_start, t_out, t_ckr) < 0:
        raise BenchError("a fitted delay is shorter than the bridges in front of it")
    parameters = {
        "TD0": si(ring[0]["td"] * 1e12), "TD1": si(ring[1]["td"] * 1e12),
        "TD2": si(ring[2]["td"] * 1e12), "TD3": si(ring[3]["td"] * 1e12),
        "T_START": si(t_start * 1e12), "T_CA": 0, "T_CQ": si(t_cq * 1e12),
        "FIRST_ARM": fit["first_arm"], "T_OUT": si(t_out * 1e12), "T_CKR": si(t_ckr * 1e12),
        "SETTLE_WORD": settle_word, "PRESET_WORD": code,
    }
    log(f"settling run: P0 to counter outputs {(ring[band]['t_ca'] + fit['t_cq']) / td:.2f} t_d "
        f"on transistors, {t_cq / td:.0f} t_d in the model")
    log("settling run: model delays (ps) " + ", ".join(
        f"{key} {value}" for key, value in parameters.items() if key.startswith("T")))

    # CA is the P0 event in the model, ahead of P0 at the captures by the latency
    timing = dict(fit, t_start=ring[band]["t_start"], t_ca=-latency)
    plan = timeline(td, timing, SETTLE_LAG, BRIDGE, BRIDGE, SETTLE_CYCLES, 3e-9)
    resistance = ring[band]["vring"] / ring[band]["current"]

    taps = bus("P", 16)
    lap_bits = bus("A", 8) + bus("B", 8)
    ref_q, fb_q = bus("RQ", 32), bus("FQ", 32)
    deck = preamble(corner, "* Orgat loop bench: settling run", ["ldo", "capture", "iobuf"])
    deck += ["* ---- Reference and reset " + "-" * 51]
    deck += driven("ref", "REF_CLK", plan["steps"], vdd)
    deck += driven("rst", "RST_N", [(T_RST, 1)], vdd)
    deck += ["",
             "* ---- Regulator " + "-" * 60,
             "* The run starts from the regulator's operating point, so EN is held",
             "* high and the controller's LDO_EN only drives its own load.",
             "xldo  VDDA  VDDA  VRING  VSS  ldo",
             *ldo_nodeset("xldo", "VRING"),
             "* plain resistor drawing the behavioural ring's fitted current",
             f"rring  VRING  VSS  {si(resistance)}",
             "",
             "* ---- Captures and iobuf " + "-" * 52,
             "xcapr  CKI  " + "  ".join(taps + lap_bits + ref_q) + "  RTG  VDD  VSS  capture",
             "xcapf  CKR  " + "  ".join(taps + lap_bits + fb_q) + "  FTG  VDD  VSS  capture",
             "xio  REF_CLK  CKO  CKI  CLK_OUT  CKF  VDD  VSS  iobuf",
             "xtree  TREE  CLK_OUT  VDDB  VSS  sg13g2_buf_8",
             "cout  CLK_OUT  VSS  100f",
             "ctree  TREE  VSS  20f",
             ""]
    deck += loads(taps + lap_bits, WIRE, "wire estimate")
    deck += loads(["CKO", "CKR", "CKI", "CKF"], WIRE, "wire estimate")
    deck += loads(ref_q + fb_q + ["RTG", "FTG", "CKI", "CKF", "RST_N"], PIN_LOAD + 5e-15,
                  "controller input gate and wire", "g")
    deck += ["",
             "* ---- Controller and behavioural blocks " + "-" * 37,
             f".model to_logic adc_bridge in_low={si(vdd / 2)} in_high={si(vdd / 2)}"
             f" rise_delay={si(BRIDGE)} fall_delay={si(BRIDGE)}",
             f".model tap_edge dac_bridge out_low=0 out_high={si(vdd)} out_undef={si(vdd / 2)}"
             f" t_rise={si(tap_ramp)} t_fall={si(tap_ramp)}",
             f".model cko_edge dac_bridge out_low=0 out_high={si(vdd)} out_undef={si(vdd / 2)}"
             f" t_rise={si(fit['cko_ramp'])} t_fall={si(fit['cko_ramp'])}",
             f".model ckr_edge dac_bridge out_low=0 out_high={si(vdd)} out_undef={si(vdd / 2)}"
             f" t_rise={si(fit['ckr_ramp'])} t_fall={si(fit['ckr_ramp'])}",
             f".model ctrl_edge dac_bridge out_low=0 out_high={si(vdd)} out_undef={si(vdd / 2)}"
             f" t_rise={si(CTRL_EDGE)} t_fall={si(CTRL_EDGE)}",
             f".model loop_logic d_cosim simulation=\"ivlng\" sim_args=[\"orgat_settle.vvp\"]"
             f" delay={si(COSIM_DELAY)}"]
    inputs_analog = ["RST_N", "CKI", "CKF", "RTG", "FTG"] + ref_q[::-1] + fb_q[::-1]
    inputs = [f"d_{node.lower()}" for node in inputs_analog]
    taps_out = [f"d_{node.lower()}" for node in taps[::-1]]
    laps_out = [f"d_{node.lower()}" for node in (bus("B", 8)[::-1] + bus("A", 8)[::-1])]
    ctl_out = ["d_cko", "d_ckr", "d_ldo_en_b", "d_lock_b", "d_cal_fail_b"]
    deck += [f"ain  [{' '.join(inputs_analog)}]  [{' '.join(inputs)}]  to_logic",
             f"alogic  [{' '.join(inputs)}]  [{' '.join(taps_out + laps_out + ctl_out)}]  loop_logic",
             f"atap  [{' '.join(taps_out)}]  [{' '.join(taps[::-1])}]  tap_edge",
             f"alap  [{' '.join(laps_out)}]  [{' '.join(bus('B', 8)[::-1] + bus('A', 8)[::-1])}]  tap_edge",
             "acko  [d_cko]  [CKO]  cko_edge",
             "ackr  [d_ckr]  [CKR]  ckr_edge",
             "actl  [d_ldo_en_b d_lock_b d_cal_fail_b]  [ldo_en_b lock_b cal_fail_b]  ctrl_edge",
             "* controller outputs through kit inverters",
             "xinv_ldo_en  LDO_EN  ldo_en_b  VDDB  VSS  sg13g2_inv_1",
             "xinv_lock  LOCK  lock_b  VDDB  VSS  sg13g2_inv_1",
             "xinv_cal_fail  CAL_FAIL  cal_fail_b  VDDB  VSS  sg13g2_inv_1"]
    deck += loads(["LDO_EN", "LOCK", "CAL_FAIL"], PIN_LOAD, "kit gate input", "g")
    vectors = ["v(REF_CLK)", "v(CKI)", "v(CKR)", "v(CKO)", "v(CLK_OUT)", "v(LOCK)",
               "v(CAL_FAIL)", "v(VRING)", "v(P0)"]
    deck += control(corner, plan["stop"], vectors, "settle.raw")
    return deck, parameters, plan, code


# ============================================================================
# Ten-cycle transistor run
# ============================================================================

CTRL_BITS = (["LDO_EN", "START", "BAND1", "BAND0", "DRSTN", "REQ"] + bus("N", 4)[::-1]
             + bus("M", 3)[::-1] + bus("HI", 8)[::-1] + bus("HF", 7)[::-1] + ["LOCK", "CAL_FAIL"])

# CKI falling edge to a controller output at its block: bridge, d_cosim,
# half the ramp and the kit inverter
CTRL_PATH = BRIDGE + COSIM_DELAY + CTRL_EDGE / 2 + 25e-12


def ten_deck(corner, ring, band, fit, state, shift=0.0, stop=None, raw="ten.raw"):
    vdd = corner["vdd"]
    td = ring[band]["td"]
    code = code_of(td)
    settle_word = (1 << 15) | (1 << 14) | (band << 12)
    parameters = {"SETTLE_WORD": settle_word, "PRESET_WORD": code}
    timing = dict(fit, t_start=ring[band]["t_start"], t_ca=max(ring[band]["t_ca"], 0))
    plan = timeline(td, timing, TEN_LAG, CTRL_PATH, CTRL_PATH, TEN_CYCLES + 1, 0.5e-9, shift)
    if stop:
        plan["stop"] = stop

    ref_q, fb_q = bus("RQ", 32), bus("FQ", 32)
    controls = ["START", "BAND0", "BAND1", "DRSTN"] + bus("HI", 8) + bus("HF", 7) + ["REQ"] \
        + bus("N", 4) + bus("M", 3)
    deck = preamble(corner, "* Orgat loop bench: ten-cycle transistor run",
                    ["ldo", "ring", "lapcount", "capture", "dco", "fbdiv", "iobuf", "orgat_top"],
                    power_up=True)
    deck += ["* ---- Reference and reset " + "-" * 51]
    deck += driven("ref", "REF_CLK", plan["steps"], vdd)
    deck += driven("rst", "RST_N", [(T_RST, 1)], vdd)
    deck += ["",
             "* ---- Orgat " + "-" * 65,
             "* The run starts from the regulator's operating point, so its EN is held",
             "* high and the controller's LDO_EN only drives its own load.",
             "xtop  REF_CLK  CLK_OUT  VDDA  " + "  ".join(controls) + "  CKI  RTG  FTG  "
             + "  ".join(ref_q + fb_q) + "  VDDA  VDD  VSS  orgat_top",
             *ldo_ic("xtop.xldo", "xtop.VRING", state),
             "xtree  TREE  CLK_OUT  VDDB  VSS  sg13g2_buf_8",
             "cout  CLK_OUT  VSS  100f",
             "ctree  TREE  VSS  20f",
             ""]
    deck += loads(CTRL_BITS, WIRE, "wire estimate")
    deck += loads(ref_q + fb_q + ["RTG", "FTG", "CKI", "RST_N"], PIN_LOAD + 5e-15,
                  "controller input gate and wire", "g")
    deck += loads(["LDO_EN", "LOCK", "CAL_FAIL"], PIN_LOAD, "kit gate input", "k")

    inputs_analog = ["RST_N", "CKI", "RTG", "FTG"] + ref_q[::-1] + fb_q[::-1]
    inputs = [f"d_{node.lower()}" for node in inputs_analog]
    outputs = [f"d_{node.lower()}_b" for node in CTRL_BITS]
    inverted = [f"{node.lower()}_b" for node in CTRL_BITS]
    deck += ["",
             "* ---- Controller " + "-" * 59,
             f".model to_logic adc_bridge in_low={si(vdd / 2)} in_high={si(vdd / 2)}"
             f" rise_delay={si(BRIDGE)} fall_delay={si(BRIDGE)}",
             f".model ctrl_edge dac_bridge out_low=0 out_high={si(vdd)} out_undef={si(vdd / 2)}"
             f" t_rise={si(CTRL_EDGE)} t_fall={si(CTRL_EDGE)}",
             f".model loop_logic d_cosim simulation=\"ivlng\" sim_args=[\"orgat_ten.vvp\"]"
             f" delay={si(COSIM_DELAY)}",
             f"ain  [{' '.join(inputs_analog)}]  [{' '.join(inputs)}]  to_logic",
             f"alogic  [{' '.join(inputs)}]  [{' '.join(outputs)}]  loop_logic",
             f"actl  [{' '.join(outputs)}]  [{' '.join(inverted)}]  ctrl_edge",
             "* controller outputs through kit inverters"]
    deck += [f"xinv_{node.lower()}  {node}  {node.lower()}_b  VDDB  VSS  sg13g2_inv_1"
             for node in CTRL_BITS]
    vectors = (["v(REF_CLK)", "v(CKI)", "v(xtop.CKR)", "v(xtop.CKO)", "v(CLK_OUT)", "v(LOCK)",
                "v(xtop.VRING)", "v(DRSTN)", "i(vdd)", "i(vdda)"]
               + [f"v({node})" for node in bus("HI", 8) + bus("HF", 7)])
    deck += control(corner, plan["stop"], vectors, raw)
    return deck, parameters, plan, code


# ============================================================================
# Transistor count
# ============================================================================

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")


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
        if model in DEVICES:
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

def comparison_edges(waves, vdd, plan, count):
    ref = edges(waves, "REF_CLK", vdd)
    chosen = ref[ref > plan["compare"] - 1e-9][:count]
    if chosen.size < count:
        raise BenchError(f"{chosen.size} reference edges after the start, {count} needed")
    return chosen


def settle_figures(waves, vdd, plan):
    ref = comparison_edges(waves, vdd, plan, SETTLE_CYCLES)
    out = edges(waves, "CLK_OUT", vdd)
    errors = measure.phase_errors(ref, out, T_REF / 2)
    cki = edges(waves, "CKI", vdd)
    ckr = edges(waves, "CKR", vdd)
    first_cki = first_after(cki, plan["compare"] - 1e-9)
    first_ckr = first_after(ckr, plan["compare"] - 5e-9)
    log("settling run: first CKR vs CKI %.0f ps" % ((first_ckr - first_cki) * 1e12))
    log("settling run: error REF_CLK vs CLK_OUT by cycle (ps) "
        + " ".join(f"{value * 1e12:.0f}" for value in errors))

    lock = waves["v(LOCK)"]
    rises = measure.crossings(waves["time"], lock, vdd / 2, "rise")
    falls = measure.crossings(waves["time"], lock, vdd / 2, "fall")
    if rises.size == 0:
        log("settling run: LOCK never rose")
        return {"held": False, "lock_cycles": None, "error_after_lock": None, "errors": errors}
    lock_time = float(rises[0])
    held = falls[falls > lock_time].size == 0 and lock[-1] > vdd / 2
    last_edge = int(np.flatnonzero(ref < lock_time)[-1])
    first_of_four = last_edge - 3
    after = errors[max(first_of_four, 0):]
    result = {"held": held, "lock_cycles": first_of_four + 1,
              "error_after_lock": abs(measure.worst(after)), "errors": errors}
    log(f"settling run: LOCK rose at {lock_time * 1e9:.2f} ns, held to the end: {held}")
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
    ref = comparison_edges(waves, vdd, plan, TEN_CYCLES + 1)
    out = edges(waves, "CLK_OUT", vdd)
    errors = measure.phase_errors(ref[:TEN_CYCLES], out, T_REF / 2)
    log("ten-cycle run: error REF_CLK vs CLK_OUT by cycle (ps) "
        + " ".join(f"{value * 1e12:.0f}" for value in errors))

    offset = T_REF / (2 * N_OUT)
    counts = [int(np.sum((out >= ref[k] - offset) & (out < ref[k + 1] - offset)))
              for k in range(TEN_CYCLES)]
    log("ten-cycle run: CLK_OUT edges by cycle " + " ".join(str(count) for count in counts))

    cki = edges(waves, "CKI", vdd)
    ckr = edges(waves, "xtop.CKR", vdd)
    first_error = first_after(ckr, plan["compare"] - 5e-9) - first_after(cki, plan["compare"] - 1e-9)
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
    return {"counts_ok": all(count == N_OUT for count in counts), "right_sign": bool(right_sign),
            "static_error": abs(mean), "jitter": measure.period_jitter_pp(out),
            "power": power}


# ============================================================================
# Main
# ============================================================================

def main():
    parser = argparse.ArgumentParser(description="Orgat loop bench at one corner")
    parser.add_argument("--only", choices=["settle", "ten"], help="run one of the two loop runs")
    arguments = parser.parse_args()

    corner = corner_from_environment()
    corner["dir"].mkdir(parents=True, exist_ok=True)
    vdd = corner["vdd"]
    log(f"corner {corner['name']}: {vdd} V, {corner['temp']} C, schematic with wire estimates")

    # block fits
    ring, band, state = settled_ring_fit(corner)
    fit = delay_fit(corner, ring, band, state)

    # decks
    runs = {}
    if arguments.only in (None, "settle"):
        deck, parameters, settle_plan, code = settle_deck(corner, ring, band, fit)
        run = Run(corner, "settle", deck)
        compile_top(run.folder, "orgat_settle", parameters)
        runs["settle"] = run
        log(f"settling run: preset code {code / 128:.4f}, "
            f"{count_transistors(deck, deck_sources(corner, ['ldo', 'capture', 'iobuf']))} transistors")
    ten_here = arguments.only == "ten" or (arguments.only is None
                                           and corner["name"] in TEN_CORNERS)
    if not ten_here and arguments.only is None:
        log(f"ten-cycle run: not made at {corner['name']}, only at {', '.join(TEN_CORNERS)}")
    if ten_here:
        deck, parameters, ten_plan, code = ten_deck(corner, ring, band, fit, state,
                                                    stop=None)
        blocks = ["ldo", "ring", "lapcount", "capture", "dco", "fbdiv", "iobuf", "orgat_top"]
        transistors = count_transistors(deck, deck_sources(corner, blocks))
        bench_cells = count_transistors([line for line in deck if "sg13g2_" in line],
                                        deck_sources(corner, []))
        log(f"ten-cycle run: preset code {code / 128:.4f}, {transistors} transistors, "
            f"{bench_cells} of them in the bench's kit cells")

        # The first error depends on where the transistor DCO arms after
        # DRSTN, so the run is started once up to the first comparison and
        # the reference edges are then moved to give the wanted lag.
        deck, parameters, start_plan, code = ten_deck(corner, ring, band, fit, state,
                                                      stop=ten_plan["compare"] + 3e-9,
                                                      raw="ten_start.raw")
        runs["ten_start"] = Run(corner, "ten_start", deck)
        compile_top(runs["ten_start"].folder, "orgat_ten", parameters)

    # both runs side by side, one thread each
    for run in runs.values():
        run.start()
    results = {}
    failures = []
    if "ten_start" in runs:
        try:
            waves = runs["ten_start"].wait()
            cki = edges(waves, "CKI", vdd)
            ckr = edges(waves, "xtop.CKR", vdd)
            first = (first_after(ckr, start_plan["compare"] - 5e-9)
                     - first_after(cki, start_plan["compare"] - 1e-9))
            log(f"ten-cycle start: first CKR vs CKI {first * 1e12:.0f} ps, moved by "
                f"{(TEN_LAG - first) * 1e12:.0f} ps")
            deck, parameters, ten_plan, code = ten_deck(corner, ring, band, fit, state,
                                                        shift=TEN_LAG - first)
            runs["ten"] = Run(corner, "ten", deck)
            compile_top(runs["ten"].folder, "orgat_ten", parameters)
            runs["ten"].start()
        except BenchError as error:
            failures.append(str(error))
    for name, run in runs.items():
        if name == "ten_start":
            continue
        try:
            results[name] = run.wait()
        except BenchError as error:
            failures.append(str(error))
        log(f"{name} run: wall time {run.wall:.0f} s")
    if failures:
        raise BenchError("; ".join(failures))
    ten_wall = runs["ten"].wall + runs["ten_start"].wall if "ten" in runs else None

    # figures
    settle = ten = None
    if "settle" in results:
        settle = settle_figures(results["settle"], vdd, settle_plan)
        log("settling run (behavioural ring, DCO, counters and fbdiv; schematic regulator, "
            "captures and iobuf):")
        if settle["lock_cycles"] is not None:
            log(f"lock_cycles = {settle['lock_cycles']}")
            log(f"error_after_lock_ps = {settle['error_after_lock'] * 1e12:.1f}")
        log(f"settle_wall_s = {runs['settle'].wall:.0f}")
    if "ten" in results:
        ten = ten_figures(results["ten"], vdd, ten_plan)
        log("ten-cycle run (every analog block on schematic transistors):")
        # The row is stated on the extracted ring, so the figure keeps its own
        # name while the ring is a schematic and the row stays unmeasured.
        log(f"static_error_schematic_ps = {ten['static_error'] * 1e12:.1f}")
        log(f"period_jitter_pp_ps = {ten['jitter'] * 1e12:.1f}")
        log(f"power_mw = {ten['power'] * 1e3:.3f}")
        log(f"transistors = {transistors}")
        log(f"ten_wall_s = {ten_wall:.0f}")
    if settle and ten:
        locked = settle["held"] and ten["counts_ok"] and ten["right_sign"]
        log("settling and ten-cycle runs together:")
        log(f"locked = {int(locked)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
