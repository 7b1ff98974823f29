# the highest pole of an nmos mirror's gate node (two bottoms, gm over both gates' cgg) for a given pair mismatch, from the gm/ID tables
# usage: g_mirror_bound.py CORNERS CURRENT_UA SIGMA_PCT[,SIGMA_PCT]
import math
import sys
from pathlib import Path

import numpy as np

from ddasizer.tables import Table

ROOT = Path(__file__).resolve().parents[4]
# the kit's one-sigma mismatch of one nmos (sg13g2_moslv_mismatch.lib), as in e_budget.py
DELVTO, FACTUO, DL = 3.9e-3, 0.005, 2e-9
VDS = 0.2

corners, current, targets = sys.argv[1].split(","), float(sys.argv[2]) * 1e-6, [float(x) / 100 for x in sys.argv[3].split(",")]
for corner in corners:
    table = Table(ROOT / f"build/gmid/sg13_lv_nmos_{corner}.npz")
    lengths = [length for length in np.load(ROOT / f"build/gmid/sg13_lv_nmos_{corner}.npz")["length"] if length <= 10 + 1e-9]
    best = {target: (0.0, None) for target in targets}
    for length in lengths:
        for vgs in np.arange(0.2, 0.9, 0.005):
            density = table.look("id", length, vgs, VDS)
            if density <= 0:
                continue
            width = current / density
            area = width * length
            gm_id = table.look("gm", length, vgs, VDS) / density
            device = math.sqrt((gm_id * DELVTO / math.sqrt(area)) ** 2 + (FACTUO / math.sqrt(area)) ** 2 + (DL / (length * 1e-6)) ** 2)
            pole = gm_id * current / (2 * math.pi * 2 * table.look("cgg", length, vgs, VDS) * width)
            for target in targets:
                if math.sqrt(2) * device <= target and pole > best[target][0]:
                    best[target] = (pole, (length, width, vgs, gm_id, table.look("vdsat", length, vgs, VDS)))
    for target, (pole, found) in best.items():
        if found is None:
            print(f"{corner}: {current * 1e6:.1f} uA, pair sigma(dI/I) {100 * target:.2f} %: none in the tables")
            continue
        length, width, vgs, gm_id, vdsat = found
        print(f"{corner}: {current * 1e6:.1f} uA, pair sigma(dI/I) {100 * target:.2f} %: pole at most {pole / 1e6:.1f} MHz, "
              f"W {width:.1f} um, L {length:g} um, VGS {vgs * 1e3:.0f} mV, gm/ID {gm_id:.1f}, vdsat {vdsat * 1e3:.0f} mV")
