# hand figures from the gm/ID tables (W = 5 um fingers, per-um values)
from pathlib import Path

from scipy.optimize import brentq

from ddasizer.tables import Table

TABLES = Path(__file__).resolve().parents[5] / "build" / "gmid"
n = Table(TABLES / "sg13_lv_nmos_ss_cold.npz")
p = Table(TABLES / "sg13_lv_pmos_ss_cold.npz")
W = 40.0
# quiescent input at ss_cold: source 0.203 V, gate 0.54 V, drain 0.89 V
vs = 0.203
print("m3 quiescent: id %.2f uA, gm/id %.1f" % (W * n.look("id", 1, 0.54 - vs, 0.89 - vs, vs) * 1e6,
      n.look("gm", 1, 0.54 - vs, 0.89 - vs, vs) / n.look("id", 1, 0.54 - vs, 0.89 - vs, vs)))
# source of m3 at x = 0.2 V with the quiescent current and with the simulated 3.64 uA
for current in (11.70e-6, 3.64e-6):
    f = lambda s: W * n.look("id", 1, 0.34 - s, 0.89 - s, s) - current
    s = brentq(f, 0.0, 0.3)
    print("gate 0.34 V, %.2f uA: source %.1f mV, VGS %.1f mV" % (current * 1e6, s * 1e3, (0.34 - s) * 1e3))
# pmos: VSG at the same gm/ID of about 31 and at a current density for 11.7 uA, body on source and on vdd
for vsb in (0.0, 0.2, 0.4):
    for vsg in (0.30, 0.35, 0.40, 0.45, 0.47, 0.50):
        i = p.look("id", 1, vsg, 0.4, vsb)
        print("pmos ss_cold L 1 vsb %.1f vsg %.2f: id %.3g A/um gm/id %.1f" % (vsb, vsg, i, p.look("gm", 1, vsg, 0.4, vsb) / i))
