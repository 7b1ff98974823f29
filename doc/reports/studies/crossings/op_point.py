import sys
from pathlib import Path

from ddasizer import sim

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[3]
NAMES = ("v(out)", "v(xdut.da)", "v(xdut.db)", "m9_gds_us", "m12_head_mv", "m12_gds_us", "m5_head_mv")


def main(names):
    points = {corner.name: corner for corner in sim.corners(ROOT / "signoff/dda.limits.toml") + sim.corners(ROOT / "signoff/crossings.toml")}
    for name in names:
        deck = sim.bench_deck(HERE / "op_point.sp", points[name], ROOT / "cells/dda.spice")
        log = sim.run(deck, ROOT / "build/study/crossings" / name)
        found = sim.figures(log, NAMES)
        vsd9 = points[name].vdd - found["v(out)"]
        imbalance = 1e3 * (found["v(xdut.db)"] - found["v(xdut.da)"])
        print(f"{name:13s} VSD9 {vsd9:.3f} V, gds9 {found['m9_gds_us']:.1f} uS, m12 headroom {found['m12_head_mv']:.1f} mV, "
              f"gds12 {found['m12_gds_us']:.1f} uS, m5 headroom {found['m5_head_mv']:.1f} mV, db - da {imbalance:.1f} mV")


if __name__ == "__main__":
    main(sys.argv[1].split(",") if len(sys.argv) > 1 else ("ff_hot", "ff_hot_low", "ss_hot", "ss_cold", "ss_cold_high"))
