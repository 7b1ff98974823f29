# offset of the follower through vnp with a DC current injected at one node of candidate C,
# against the same bench without it: the referral of each current error to the input, in ohm
import sys
from pathlib import Path

from ddasizer import sim

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[4]
NETLIST = HERE / "c_inject.spice"
RUNS = ROOT / "build/study/review19/inject"
STEP = 1e-7
everything = {c.name: c for c in sim.corners(ROOT / "signoff/dda.limits.toml")}
for name in sys.argv[1].split(","):
    corner = everything[name]
    found = {}
    for node in ("none", "dfa", "dfb", "dq2", "ds1", "ds3"):
        params = {"ibias": "1e-05", "cload": "5e-13"}
        if node != "none":
            params[node] = f"{STEP:g}"
        deck = sim.bench_deck(ROOT / "benches/offset.sp", corner, NETLIST, params=params)
        found[node] = sim.figures(sim.run(deck, RUNS / name / node), ["vos_mv"])["vos_mv"]
    print(name, "vos %+.3f mV;" % found["none"], ", ".join(f"{node} {abs(found[node] - found['none']) * 1e-3 / STEP / 1e3:.2f} kOhm" for node in found if node != "none"))
