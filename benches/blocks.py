#!/usr/bin/env python3
# ============================================================================
# blocks.py                    Block measurements at one corner
# ============================================================================
"""Runs the regulator-and-ring bench at the corner that signoff names.

Under signoff the kit models come from $SIGNOFF_HEADER and the cells from
$SIGNOFF_NETLIST. Without those variables it runs at tt on build/cells.
"""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ---- Regulator presets -------------------------------------------------------

# Settled node voltages of the regulator at each process corner, taken from
# runs of the same bench, so the transient needs no start-up.
PRESETS = {
    "tt": {"vringpre": 0.951, "vfpre": 0.598, "vpgpre": 0.645, "racload": 2190},
    "ss": {"vringpre": 1.030, "vfpre": 0.644, "vpgpre": 0.544, "racload": 2550},
    "ff": {"vringpre": 0.858, "vfpre": 0.549, "vpgpre": 0.742, "racload": 1430},
}

KIT_HEADER_TT = """.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.temp 25
.param vdd=1.2
"""

# Figures taken over from the ring bench, with the names they are printed as
FIGURES = [(f"td_ps_band{band}", f"td_band{band}_ps") for band in range(4)] + [
    ("vring_v_band0", "vring_v"),
    ("iring_ua_band0", "iring_band0_ua"),
    ("inl_min_ps_band0", "tap_inl_min_ps"),
    ("inl_max_ps_band0", "tap_inl_max_ps"),
    ("run_min_band0", "run_min_taps"),
    ("run_max_band0", "run_max_taps"),
    ("start_p0_first", "start_p0_first"),
    ("psrr_2mhz_db", "psrr_2mhz_db"),
    ("line_step_dvring_mv", "line_step_mv"),
]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(RuntimeError):
    pass


def corner_setup():
    """Header, netlist, run folder and process of this run."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    process = os.environ.get("SIGNOFF_PROCESS", "tt")
    if header and netlist:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header_text = Path(header).read_text()
    else:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise BenchError("PDK_ROOT is not set")
        models = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/models"
        netlist = str(ROOT / "build/cells/all.spice")
        folder = ROOT / "build/run/blocks"
        header_text = KIT_HEADER_TT.format(models=models)
        process = "tt"
    if process not in PRESETS:
        raise BenchError(f"no regulator presets for process '{process}'")
    cells = Path(netlist).read_text()
    if ".subckt ring_" not in cells.lower():
        raise BenchError(f"{netlist} holds no ring cells")
    folder.mkdir(parents=True, exist_ok=True)
    return header_text, netlist, folder, process


def write_deck(folder, header_text, netlist, process):
    pdk_root = os.environ["PDK_ROOT"]
    stdcells = Path(pdk_root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    presets = PRESETS[process]
    lines = ["* Orgat block bench, regulator and ring", header_text.rstrip()]
    if ".param vdd" not in header_text:
        lines.append(f".param vdd={os.environ.get('SIGNOFF_VDD', '1.2')}")
    lines += [
        f".include {stdcells}",
        f".include {netlist}",
        f".include {ROOT / 'spice/ldo.sp'}",
        f".include {ROOT / 'spice/ring.sp'}",
    ]
    lines += [f".param {name:<9}= {value}" for name, value in presets.items()]
    lines += [f".include {ROOT / 'benches/ring.sp'}", ".end", ""]
    deck = folder / "ring_corner.sp"
    deck.write_text("\n".join(lines))
    return deck


def run(deck, folder):
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(spiceinit, folder / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2")
    log = folder / "ring_corner.log"
    start = time.time()
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                                stdout=out, stderr=subprocess.STDOUT)
    wall = time.time() - start
    text = log.read_text()
    if result.returncode != 0:
        raise BenchError(f"ngspice failed ({result.returncode}), see {log}")
    return text, wall


def parse(text):
    values = {}
    for line in text.splitlines():
        match = re.match(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def main():
    try:
        header_text, netlist, folder, process = corner_setup()
        deck = write_deck(folder, header_text, netlist, process)
        text, wall = run(deck, folder)
        values = parse(text)
        missing = [name for name, _ in FIGURES if name not in values]
        if missing:
            raise BenchError("ring bench printed no " + ", ".join(missing))
    except (BenchError, OSError, KeyError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1

    print("# regulator-and-ring run (schematic)")
    for source, name in FIGURES:
        print(f"{name} = {values[source]:.6g}")
    print(f"ring_wall_s = {wall:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
