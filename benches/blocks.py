#!/usr/bin/env python3
# ============================================================================
# blocks.py                    Block measurements at one corner
# ============================================================================
"""Block runs at the corner that signoff names, one function a run.

Under signoff the kit models come from $SIGNOFF_HEADER and the cells from
$SIGNOFF_NETLIST, and the run folder is $SIGNOFF_DIR. Without those
variables it runs at tt on build/cells in build/run/blocks. A crossing is
run by hand with its own header in $SIGNOFF_HEADER. With --regulator it
makes the regulator-and-ring runs alone and fails when a figure misses the
regulator's own budget. The supply bench uses the same runs.
"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import dco_sweep  # noqa: E402

KIT_HEADER_TT = """.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.temp 25
.param vdd=1.2
"""

# ---- Constants -------------------------------------------------------------

T_REF_PS = 40000.0
COUNT_MIN, COUNT_MAX = 544, 900
BAND0_END_PS = 73.5
RIPPLE_MV = 10.0
RIPPLE_HZ = 2e6
SETTLE_TAUS = 7

# The regulator's own budgets (architecture, Supply and Budgets): the ring's
# 2 MHz TIE, saturation margin, phase margin, load and line regulation.
RING_TIE_BUDGET_PS = 95.0
PASS_MARGIN_MIN_MV = 50.0
PHASE_MARGIN_MIN_DEG = 45.0
LOAD_REG_MAX_MV = 2.0
LINE_REG_MAX_V_PER_V = 0.05

# The ten-cycle chain of the loop bench at tt sets the length of a whole
# sign-off run, so this bench and its simulations yield the processor to it.
NICE_BESIDE_TEN = 10

# The first operating point only has to put VRING within the load
# regulation of its final value, so any load near the ring's will do.
RLOAD_START = 2000.0

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# ngspice writes "Error: ..." for a failed meas or a missing vector, and the
# decks write "ERROR ..." for a missing event
ERROR_LINE = re.compile(r"^\s*error\b|\berror\s*:", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


# ============================================================================
# Figures
# ============================================================================

def sensitivity_pct_per_mv(td_ps, td_plus_ps, td_minus_ps, step_mv=10.0):
    """Fractional delay change per mV of VRING, from rings at +-step_mv."""
    if td_ps <= 0 or step_mv <= 0:
        raise BenchError("sensitivity needs a positive delay and step")
    slope = (td_minus_ps - td_plus_ps) / (2 * step_mv)
    if slope <= 0:
        raise BenchError("the ring did not slow down at the lower VRING")
    return 100 * slope / td_ps


def ring_tie_ps(sens_pct_per_mv, psrr_db, ripple_mv=RIPPLE_MV, freq_hz=RIPPLE_HZ):
    """Peak-to-peak time interval error of the ring from a supply ripple.

    psrr_db is the VRING response to VDD (negative when it rejects)."""
    if psrr_db > 0:
        raise BenchError(f"the regulator amplifies the ripple ({psrr_db:.1f} dB)")
    delay_pp = sens_pct_per_mv / 100 * ripple_mv * 10 ** (psrr_db / 20)
    return delay_pp / (2 * math.pi * freq_hz) * 1e12


def regulator_misses(figures):
    """The regulator's budgets that its figures miss, one line each."""
    checks = [
        ("ring_tie_ps", "over its budget of", RING_TIE_BUDGET_PS, 1),
        ("pass_margin_mv", "under its least of", PASS_MARGIN_MIN_MV, -1),
        ("phase_margin_deg", "under its least of", PHASE_MARGIN_MIN_DEG, -1),
        ("load_reg_mv", "over its budget of", LOAD_REG_MAX_MV, 1),
        ("line_reg_v_per_v", "over its budget of", LINE_REG_MAX_V_PER_V, 1),
    ]
    misses = []
    for name, words, bound, sign in checks:
        if name not in figures:
            raise BenchError(f"the regulator check has no {name}")
        value = figures[name]
        if sign * (value - bound) > 0:
            misses.append(f"regulator: {name} {value:.4g} {words} {bound:g}")
    return misses


def band0_margin_pct(td_ps, end_ps=BAND0_END_PS):
    """Band 0's distance to the slow end of the t_d window, in % of that end."""
    if not math.isfinite(td_ps) or td_ps <= 0:
        raise BenchError(f"band 0 has no positive stage delay ({td_ps!r})")
    return 100 * (end_ps - td_ps) / end_ps


def chosen_band(td_ps):
    """First band, from band 0, whose count C = T_ref / t_d lies in the window."""
    for band, td in enumerate(td_ps):
        if td > 0 and COUNT_MIN <= T_REF_PS / td <= COUNT_MAX:
            return band
    return -1


def settle_cycles(tau_us, taus=SETTLE_TAUS, t_ref_ns=T_REF_PS / 1000):
    if tau_us <= 0:
        raise BenchError("filter time constant must be positive")
    return math.ceil(taus * tau_us * 1000 / t_ref_ns)


def parse_figures(text):
    values = {}
    for line in text.splitlines():
        match = re.match(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def require(values, names, run):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{run} printed no " + ", ".join(missing))


def checked_log(name, text):
    """Figures of an ngspice log, or BenchError on its first error line."""
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            raise BenchError(f"{name}: {line.strip()}")
    return parse_figures(text)


def model_lines(text):
    """The model runner's lines, checked for its assertion count.

    A runner that printed no count, or more than one, gives no lines at all,
    so every model row stays unmeasured instead of reading a zero."""
    counts = [line for line in text.splitlines()
              if re.match(r"^\s*model_assertion_runs\s*=", line)]
    if len(counts) != 1 or not re.fullmatch(r"\s*model_assertion_runs\s*=\s*\d+\s*", counts[0]):
        raise BenchError(f"the model printed {len(counts)} assertion counts, one needed")
    return text.rstrip().splitlines()


# ============================================================================
# Decks
# ============================================================================

class Corner:
    def __init__(self, name="blocks"):
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise BenchError("PDK_ROOT is not set")
        self.pdk_root = Path(pdk_root)
        if header and netlist:
            self.folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
            self.header = Path(header).read_text()
            self.netlist = Path(netlist).resolve()
        else:
            models = self.pdk_root / "ihp-sg13g2/libs.tech/ngspice/models"
            self.folder = ROOT / "build/run" / name
            self.header = KIT_HEADER_TT.format(models=models)
            self.netlist = ROOT / "build/cells/all.spice"
        if ".param vdd" not in self.header:
            vdd = os.environ.get("SIGNOFF_VDD")
            if not vdd:
                raise BenchError("the header gives no vdd and SIGNOFF_VDD is not set")
            self.header = self.header.rstrip() + f"\n.param vdd={vdd}\n"
        if ".subckt ring_" not in self.netlist.read_text().lower():
            raise BenchError(f"{self.netlist} holds no ring cells")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.wall = {}

    def deck(self, name, title, blocks, params, bench):
        stdcells = self.pdk_root / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        lines = [title, self.header.rstrip(), f".include {stdcells}", f".include {self.netlist}"]
        lines += [f".include {ROOT / 'spice' / block}.sp" for block in blocks]
        lines += [f".param {key:<10} = {value:.6g}" for key, value in params.items()]
        lines += [f".include {ROOT / 'benches' / bench}", ".end", ""]
        (self.folder / f"{name}.sp").write_text("\n".join(lines))

    def run(self, name):
        shutil.copy(self.pdk_root / "ihp-sg13g2/libs.tech/ngspice/.spiceinit",
                    self.folder / ".spiceinit")
        env = dict(os.environ, PDK="ihp-sg13g2")
        log = self.folder / f"{name}.log"
        start = time.time()
        with open(log, "w") as out:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder,
                                    env=env, stdout=out, stderr=subprocess.STDOUT)
        self.wall[name] = time.time() - start
        text = log.read_text(errors="replace")
        if result.returncode != 0:
            raise BenchError(f"ngspice failed ({result.returncode}), see {log}")
        return checked_log(name, text)


# ============================================================================
# Runs
# ============================================================================

def regulator_op(corner, rload):
    """The regulator's own operating point under a resistive load."""
    corner.deck("ldo_op", "* Orgat regulator bench, operating point", ["ldo"],
                {"rload": rload, "rload_slow": rload, "full": 0}, "ldo_reg.sp")
    values = corner.run("ldo_op")
    require(values, ["op_vring_v", "op_pass_margin_mv"], "regulator operating point")
    return values


def ring_run(corner, vring, iload):
    """Ring in every band on the regulator, with rings at VRING +- 10 mV."""
    corner.deck("ring", "* Orgat regulator and ring bench", ["ldo", "ring"],
                {"vring_op": vring, "iload": iload}, "ring.sp")
    values = corner.run("ring")
    names = []
    for band in range(4):
        names += [f"{name}_band{band}" for name in
                  ("td_ps", "td_plus10mv_ps", "td_minus10mv_ps", "iring_ua",
                   "vring_run_v", "inl_min_ps", "inl_max_ps", "run_min", "run_max")]
    names += ["start_p0_first", "start_p0_delay_ps"]
    require(values, names, "ring run")
    return values


def regulator_run(corner, rload, rload_slow):
    """Loop, supply rejection, filter, output impedance and the 60 mV step."""
    corner.deck("ldo", "* Orgat regulator bench", ["ldo"],
                {"rload": rload, "rload_slow": rload_slow, "full": 1}, "ldo_reg.sp")
    values = corner.run("ldo")
    require(values, ["op_vring_v", "op_pass_margin_mv", "load_reg_mv", "phase_margin_deg",
                     "loop_ugf_khz", "line_reg_v_per_v", "psrr_2mhz_db", "filter_tau_us",
                     "zout_dc_ohm", "zout_2mhz_ohm", "line_step_mv"], "regulator run")
    return values


def iobuf_run(corner, vdd):
    """Input buffer, CLK_OUT driver and replica paths with their loads."""
    corner.deck("iobuf", "* Orgat iobuf bench, path delays", ["iobuf"], {"vsup": vdd},
                "iobuf_paths.sp")
    values = corner.run("iobuf")
    require(values, ["static_offset_ps", "ref_cki_rise_ps", "iobuf_power_uw"], "iobuf run")
    return values


def model_params(corner, td, sens, band, regulator, ring, dco, iobuf, vdd):
    """Parameters of the real-number model at this corner, from the runs above."""
    return {
        "corner":                       os.environ.get("SIGNOFF_CORNER", "tt"),
        "td_band0_ps":                  td[0],
        "td_band1_ps":                  td[1],
        "td_band2_ps":                  td[2],
        "td_band3_ps":                  td[3],
        "ring_s_pct_per_mv":            sens[band],
        "psrr_2mhz_db":                 regulator["psrr_2mhz_db"],
        "zout_ohm":                     regulator["zout_dc_ohm"],
        "line_v_per_v":                 regulator["line_reg_v_per_v"],
        "vring_v":                      regulator["op_vring_v"],
        "iring_band0_ua":               ring["iring_ua_band0"],
        "ref_tau_us":                   regulator["filter_tau_us"],
        "vdd_v":                        vdd,
        "dco_half_error_min_lsb":       dco["error_min"],
        "dco_half_error_max_lsb":       dco["error_max"],
        "dco_req_latency_half_periods": dco["latency"],
        "dco_req_setup_ps":             dco["setup"]["ps"],
        "dco_direct_vdd_ps_per_mv":     dco["direct_slope"],
        "static_offset_ps":             iobuf["static_offset_ps"],
    }


def model_run(corner, params, cases=None):
    """The real-number model's figure lines, or None with the reason logged."""
    path = corner.folder / "model_params.json"
    path.write_text(json.dumps(params, indent=2) + "\n")
    command = [sys.executable, str(ROOT / "model/run_model.py"), str(path),
               "--folder", str(corner.folder / "model")]
    if cases:
        command += ["--cases", cases]
    start = time.time()
    result = subprocess.run(command, capture_output=True, text=True)
    corner.wall["model_runner"] = time.time() - start
    if result.returncode != 0:
        print(result.stdout + result.stderr, file=sys.stderr)
        return None
    try:
        return model_lines(result.stdout)
    except BenchError as error:
        print(result.stdout + f"\n{error}", file=sys.stderr)
        return None


# ============================================================================
# Main
# ============================================================================

def regulator_and_ring(corner):
    """Regulator and ring runs, and the figures taken from them."""
    start = regulator_op(corner, RLOAD_START)
    vring_start = start["op_vring_v"]
    ring = ring_run(corner, vring_start, vring_start / RLOAD_START)

    # The ring's own current at the regulator's VRING, in band 0 and band 3
    iring = [ring[f"iring_ua_band{band}"] * 1e-6 for band in range(4)]
    if min(iring) <= 0:
        raise BenchError("the ring drew no current")
    regulator = regulator_run(corner, vring_start / iring[0], vring_start / iring[3])

    td = [ring[f"td_ps_band{band}"] for band in range(4)]
    sens = [sensitivity_pct_per_mv(td[band], ring[f"td_plus10mv_ps_band{band}"],
                                   ring[f"td_minus10mv_ps_band{band}"]) for band in range(4)]
    band = chosen_band(td)
    used = max(band, 0)

    figures = {}
    for index in range(4):
        figures[f"td_band{index}_ps"] = td[index]
    figures["band_chosen"] = band
    figures["band0_margin_pct"] = band0_margin_pct(td[0])
    figures["vring_v"] = regulator["op_vring_v"]
    figures["vring_ring_run_v"] = ring["vring_run_v_band0"]
    figures["iring_band0_ua"] = ring["iring_ua_band0"]
    figures["iring_band3_ua"] = ring["iring_ua_band3"]
    figures["tap_inl_min_ps"] = ring["inl_min_ps_band0"]
    figures["tap_inl_max_ps"] = ring["inl_max_ps_band0"]
    figures["run_min_taps"] = ring["run_min_band0"]
    figures["run_max_taps"] = ring["run_max_band0"]
    figures["start_p0_first"] = ring["start_p0_first"]
    figures["pass_margin_mv"] = regulator["op_pass_margin_mv"]
    figures["phase_margin_deg"] = regulator["phase_margin_deg"]
    figures["loop_ugf_khz"] = regulator["loop_ugf_khz"]
    figures["psrr_2mhz_db"] = regulator["psrr_2mhz_db"]
    figures["ring_sens_pct_per_mv"] = sens[used]
    figures["load_reg_mv"] = abs(regulator["load_reg_mv"])
    figures["line_reg_v_per_v"] = regulator["line_reg_v_per_v"]
    figures["line_step_mv"] = regulator["line_step_mv"]
    figures["ring_tie_ps"] = ring_tie_ps(sens[used], regulator["psrr_2mhz_db"])
    figures["filter_tau_us"] = regulator["filter_tau_us"]
    figures["settle_cycles"] = settle_cycles(regulator["filter_tau_us"])
    return figures, td, sens, used, regulator, ring


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--regulator", action="store_true",
                        help="the regulator-and-ring runs alone, checked against their budgets")
    arguments = parser.parse_args(argv)
    os.nice(NICE_BESIDE_TEN)
    try:
        corner = Corner()
        figures, td, sens, used, regulator, ring = regulator_and_ring(corner)
        misses = regulator_misses(figures) if arguments.regulator else []
        dco = iobuf = model = None
        if not arguments.regulator:
            vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
            dco = dco_sweep.run(corner.header, corner.netlist, corner.folder / "dco", vdd)
            iobuf = iobuf_run(corner, vdd)
            if "per_n" in dco:
                model = model_run(corner, model_params(corner, td, sens, used, regulator, ring,
                                                       dco, iobuf, vdd))
    except (BenchError, dco_sweep.SweepError, OSError, KeyError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1

    print("# regulator-and-ring run (schematic)")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if arguments.regulator:
        for line in misses:
            print(line)
        print(f"regulator: {len(misses)} budgets missed")
        return 1 if misses else 0
    print("# ring-and-DCO runs at the H of every N (schematic)")
    print("\n".join(dco_sweep.figure_lines(dco)))
    print("# iobuf run (schematic, fbdiv replaced by one toggle flop)")
    print(f"static_offset_ps = {iobuf['static_offset_ps']:.6g}")
    print(f"iobuf_power_uw = {iobuf['iobuf_power_uw']:.6g}")
    if model is None:
        # Left unprinted, so the model's rows show as not measured
        print("# real-number model: no figures, see the log above")
    else:
        print("\n".join(model))

    # Random-jitter estimate, which takes the loop's request timing from model_params.json
    sys.path.insert(0, str(ROOT / "model"))
    import jitter
    try:
        print("\n".join(jitter.run(corner, used, figures["vring_v"],
                                   ring[f"iring_ua_band{used}"] * 1e-6, td[used], sens[used], vdd)))
    except (jitter.JitterError, BenchError, OSError, ValueError) as error:
        print(f"blocks: jitter: {error}", file=sys.stderr)
        return 1
    for name, wall in corner.wall.items():
        print(f"{name}_wall_s = {wall:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
