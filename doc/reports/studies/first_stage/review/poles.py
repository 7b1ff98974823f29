# fold pole (fa into m19) and mirror pole (db into m22) at each point, from poles.sp; candidate c unless a probe netlist is given
import sys
from pathlib import Path

from ddasizer import sim

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[4]
corners = sim.corners(ROOT / "signoff/dda.limits.toml")
everything = {c.name: c for c in corners + sim.stress_points(corners)}
probe = Path(sys.argv[2]).resolve() if len(sys.argv) > 2 else HERE / "c_probe.spice"
for name in sys.argv[1].split(","):
    deck = sim.bench_deck(HERE / "poles.sp", everything[name], probe, params={"ibias": "1e-05", "cload": "5e-13"})
    log = sim.run(deck, ROOT / "build/study/review19/poles" / probe.stem / name)
    f = sim.figures(log, ["vout", "fold0", "mirror0", "fold_pole_hz", "mirror_pole_hz"])
    print(f"{name:12s} out {f['vout']:.3f} V, low-frequency gain fold {f['fold0']:.3f} mirror {f['mirror0']:.3f}, fold pole {f['fold_pole_hz']/1e6:.0f} MHz, mirror pole {f['mirror_pole_hz']/1e6:.0f} MHz")
