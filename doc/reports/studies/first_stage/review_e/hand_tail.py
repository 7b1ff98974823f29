# tail current at the stack's vds against its value at 0.2 V, ss_cold, from the gm/ID tables
# the 20 um stack is taken as a 10 um device at half the current per um of width (W/L kept)
from pathlib import Path

from scipy.optimize import brentq

from ddasizer.tables import Table

ROOT = Path(__file__).resolve().parents[5]
n = Table(ROOT / "build/gmid/sg13_lv_nmos_ss_cold.npz")
for label, density in (("E, 10.7 uA in 120/20 um", 10.7e-6 / 120 / 2), ("half density (e_range)", 10.7e-6 / 240 / 2),
                       ("a quarter", 10.7e-6 / 480 / 2), ("an eighth", 10.7e-6 / 960 / 2)):
    vgs = brentq(lambda v: n.look("id", 10, v, 0.2) - density, 0.05, 0.9)
    gmid = n.look("gm", 10, vgs, 0.2) / n.look("id", 10, vgs, 0.2)
    ratios = [n.look("id", 10, vgs, vds) / n.look("id", 10, vgs, 0.2) for vds in (0.15, 0.11, 0.1, 0.067, 0.05)]
    print(f"{label}: vgs {vgs*1e3:.0f} mV, gm/id {gmid:.1f}, vdsat {n.look('vdsat', 10, vgs, 0.2)*1e3:.0f} mV, id/id(0.2 V) at vds 150, 110, 100, 67, 50 mV: " + ", ".join(f"{r:.3f}" for r in ratios))
