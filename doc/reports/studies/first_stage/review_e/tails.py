# inverter a swept with the source nodes, the mid-stack nodes and the tails' currents printed, any netlist and point
import sys
from pathlib import Path

from ddasizer import sim

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[4]
netlist, points = Path(sys.argv[1]).resolve(), sys.argv[2].split(",")
corners = sim.corners(ROOT / "signoff/dda.limits.toml")
everything = {c.name: c for c in corners + sim.stress_points(corners)}
for word in points:
    if ":" in word:
        n, p, v, t, r, c = word.split(":")
        everything[n] = sim.Corner(n, p, float(v), float(t), r, c)
        word = n
    corner = everything[word]
    quantities = ["v(in)", "v(outa)", "v(xa.s1)", "v(xa.s2)", "v(xa.s3)", "v(xa.s4)", "v(xa.t3)",
                  "@n.xa.xm6b.nsg13_lv_nmos[ids]", "@n.xa.xm6b.nsg13_lv_nmos[vdss]", "@n.xa.xm6d.nsg13_lv_nmos[vdss]",
                  "@n.xa.xm5b.nsg13_lv_nmos[ids]", "@n.xa.xm3.nsg13_lv_nmos[ids]"]
    lines = ["destroy all", "save " + " ".join(quantities), "dc vin -0.3 0.3 0.01", "wrdata tails.txt " + " ".join(quantities)]
    deck = sim.bench_deck(ROOT / "benches/inverter.sp", corner, netlist, lines, params={"ibias": "1e-05", "cload": "5e-13"})
    folder = ROOT / "build/study/review19e/tails" / netlist.stem / word
    sim.run(deck, folder)
    rows = [[float(x) for x in line.split()] for line in (folder / "tails.txt").read_text().splitlines() if line.strip() and not line.lstrip()[0].isalpha()]
    print(f"{netlist.stem} {word}: vin mV, err % of vin, s3 mV, t3 mV, m6b ids uA, m6b vds mV, m6b vdsat, m6d vdsat, m3 ids uA")
    centre = rows[len(rows) // 2]
    e0 = centre[3] - (corner.vdd - centre[1])
    for r in rows:
        vin = r[0]
        vals = r[1::2]
        err = vals[1] - (corner.vdd - vals[0]) - e0
        s3, t3 = vals[4], vals[6]
        print(f"{vin*1e3:6.0f} {100*err/abs(vin) if abs(vin)>1e-9 else 0:8.3f} {s3*1e3:7.1f} {t3*1e3:7.1f} {abs(vals[7])*1e6:7.2f} {(s3-t3)*1e3:7.1f} {vals[8]*1e3:6.1f} {vals[9]*1e3:6.1f} {abs(vals[11])*1e6:6.2f}")
