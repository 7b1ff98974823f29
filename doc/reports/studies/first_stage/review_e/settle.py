# settling of both followers to 1 % and 0.1 % after each edge, and the overshoot, from settle.sp
import sys
from pathlib import Path

import numpy as np

from ddasizer import sim

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[4]
netlist, points, amps = Path(sys.argv[1]).resolve(), sys.argv[2].split(","), sys.argv[3].split(",")
corners = sim.corners(ROOT / "signoff/dda.limits.toml")
everything = {c.name: c for c in corners + sim.stress_points(corners)}
extra = dict(w.split("=", 1) for w in sys.argv[4].split(",")) if len(sys.argv) > 4 else {}
for point in points:
    corner = everything[point]
    for amp in amps:
        deck = sim.bench_deck(HERE / "settle.sp", corner, netlist, params={"ibias": "1e-05", "cload": "5e-13", "amp": amp, **extra})
        folder = ROOT / "build/study/review19e/settle" / netlist.stem / point / f"amp{amp}{''.join(extra.values())}"
        sim.run(deck, folder)
        data = np.loadtxt(folder / "settle.txt")
        t, outs = data[:, 0], {"vnp": data[:, 3], "vpn": data[:, 5]}
        step = float(amp)
        for loop, v in outs.items():
            words = []
            for edge, start, stop, sign in (("rise", 0.1e-6, 1.1e-6, 1), ("fall", 1.1e-6, 2.2e-6, -1)):
                window = (t >= start) & (t < stop)
                tw, vw = t[window], v[window]
                final = vw[-1]
                over = 100 * max(sign * (vw - final)) / step if sign > 0 else 100 * max(final - vw) / step
                found = []
                for band in (0.01, 0.001):
                    outside = np.nonzero(np.abs(vw - final) > band * step)[0]
                    found.append((tw[outside[-1]] - start) * 1e9 if len(outside) else 0.0)
                words.append(f"{edge}: 1 % {found[0]:6.1f} ns, 0.1 % {found[1]:6.1f} ns, overshoot {over:5.1f} %")
            print(f"{netlist.stem} {point} step {float(amp)*1e3:.0f} mV loop {loop}: " + "; ".join(words))
