# tail output conductance from the tables at the op bench's bias, and the mirror error that each CMRR figure implies
import math
from pathlib import Path

from ddasizer.tables import Table

TABLES = Path(__file__).resolve().parents[5] / "build" / "gmid"
# corner: (ibias node = VDS of m11, tail VDS, R/2 + 1/gm from the injection runs in ohm, CMRR c mode nominal and least of 30)
points = {"ss_cold": (0.352, 0.203, 14.30e3, 61.2, 40.3), "ss_hot": (0.281, 0.310, 16.80e3, 61.5, 46.6), "tt": (0.291, 0.338, 14.02e3, 74.0, 45.3)}
for corner, (vg, vds, refer, nominal, least) in points.items():
    n = Table(TABLES / f"sg13_lv_nmos_{corner}.npz")
    gds = 35 * n.look("gds", 6, vg, vds, 0.0)
    i = 35 * n.look("id", 6, vg, vds, 0.0)
    scale = 4 * gds * refer
    eps = lambda db: 10 ** (-db / 20) / scale
    print(f"{corner}: tail id {i*1e6:.2f} uA gds {gds*1e9:.1f} nS (id/gds {i/gds:.2f} V); 4 gds (R/2+1/gm) = {scale:.2e}; "
          f"mirror error for c mode {nominal} dB: {100*eps(nominal):.2f} %, for {least} dB: {100*eps(least):.2f} %; "
          f"for 58 dB: {100*eps(58):.2f} %")
