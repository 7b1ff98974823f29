# the diode side of C's mirror stacks m21 over m23 within VGS23 (nm is both m21's drain and m23's gate),
# so VDS21 + VDS23 = VGS23 and the rule needs VGS23 - vdsat23 >= vdsat21 + 100 mV; both sides from the tables
from pathlib import Path

from ddasizer.tables import Table

TABLES = Path(__file__).resolve().parents[5] / "build" / "gmid"
for corner in ("ss_cold", "tt", "ss_hot", "ff_hot", "fs_low_hot", "sf_low_hot"):
    n = Table(TABLES / f"sg13_lv_nmos_{corner}.npz")
    best = max((vgs - n.look("vdsat", length, vgs, 0.3, 0.0), vgs, length) for length in (0.5, 1, 2, 4, 10) for vgs in [0.2 + 0.01 * k for k in range(60)])
    floor = min((n.look("vdsat", 0.35, vgs, 0.2, 0.3), vgs) for vgs in [0.15 + 0.01 * k for k in range(50)])
    print(f"{corner:11s} bottom: largest VGS - vdsat {best[0]*1e3:.0f} mV (VGS {best[1]:.2f} V, L {best[2]} um); "
          f"cascode L 0.35 um, VSB 0.3 V: least vdsat {floor[0]*1e3:.0f} mV; short by {1e3*(floor[0] + 0.1 - best[0]):.0f} mV")
print("VGS23 at L = 1 um where VGS - vdsat reaches the least cascode vdsat + 100 mV, and gm/ID there")
for corner in ("ss_cold", "tt", "ss_hot", "ff_hot", "fs_low_hot", "sf_low_hot"):
    n = Table(TABLES / f"sg13_lv_nmos_{corner}.npz")
    floor = min(n.look("vdsat", 0.35, vgs, 0.2, 0.3) for vgs in [0.15 + 0.01 * k for k in range(50)])
    for k in range(60):
        vgs = 0.3 + 0.01 * k
        if vgs - n.look("vdsat", 1, vgs, 0.3, 0.0) >= floor + 0.1:
            print(f"  {corner:11s} VGS {vgs:.2f} V, gm/ID {n.look('gm', 1, vgs, 0.3, 0)/n.look('id', 1, vgs, 0.3, 0):.1f}")
            break
