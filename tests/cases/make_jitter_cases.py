#!/usr/bin/env python3
# ============================================================================
# make_jitter_cases.py   Writes the jitter script's test inputs
# ============================================================================

import math
import pathlib

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent

# ---- Noise raw files --------------------------------------------------------

NAMES = ["frequency", "inoise_spectrum", "onoise_n.xs5.xmn.nsg13_lv_nmos",
         "onoise_n.xs5.xmn.nsg13_lv_nmos_flicker", "onoise_n.xs5.xmp.nsg13_lv_pmos",
         "onoise_n.xb6.xms0.nsg13_lv_nmos", "onoise_spectrum"]
WHITE, FLICKER = 4e-24, 4e-18     # A^2/Hz and A^2, corner at 1 MHz


def write_raw(path, rows, names, points=None):
    out = ["Title: * test case", "Date: none", "Plotname: Noise Spectral Density Curves",
           "Flags: real", f"No. Variables: {len(names)}",
           f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    out += [f"\t{i}\t{name}\tvoltage-density" for i, name in enumerate(names)]
    out.append("Values:")
    for i, row in enumerate(rows):
        out.append(f" {i}\t{row[0]:.15e}")
        out += [f"\t{value:.15e}" for value in row[1:]]
        out.append("")
    (HERE / path).write_text("\n".join(out) + "\n")


rows = []
for f in (1e5, 1e6, 1e7):
    density = math.sqrt(WHITE + FLICKER / f)
    rows.append([f, 1.0, density, math.sqrt(FLICKER / f), 2 * math.sqrt(WHITE), 1e-15, density])
write_raw("jitter_noise_good_raw.txt", rows, NAMES)
write_raw("jitter_noise_truncated_raw.txt", rows[:2], NAMES, points=3)
bent = [list(row) for row in rows]
bent[1][2] *= 3
write_raw("jitter_noise_not_flicker_raw.txt", bent, NAMES)

# ---- Regulator spectrum -----------------------------------------------------

write_raw("jitter_ldo_good_raw.txt", [[10 ** (3 + i / 10), 1e-7] for i in range(61)],
          ["frequency", "onoise_spectrum"])
lines = (HERE / "jitter_ldo_good_raw.txt").read_text().splitlines()
lines[20] = "\tnan-ish"
(HERE / "jitter_ldo_garbled_raw.txt").write_text("\n".join(lines) + "\n")

# ---- wrdata table -----------------------------------------------------------

time = np.arange(0, 400) * 1e-12
p0 = 0.6 + 0.6 * np.sin(2 * np.pi * time / 100e-12)
with open(HERE / "jitter_kick_good.txt", "w") as out:
    out.write(" time             v(p0)            v(vring)\n")
    for t, v in zip(time, p0):
        out.write(f" {t:.9e}  {v:.9e}  {0.85:.9e}\n")
lines = (HERE / "jitter_kick_good.txt").read_text().splitlines()
lines[50] = lines[50][:20]
(HERE / "jitter_kick_garbled.txt").write_text("\n".join(lines) + "\n")
