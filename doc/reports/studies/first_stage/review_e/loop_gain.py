# |L| f of the loop through vnp from the ac bench's loop_vnp.txt, against the unity-gain crossing
# usage: loop_gain.py RUNS CANDIDATE CORNERS, the files read from RUNS/CANDIDATE/CORNER/ac/loop_vnp.txt
import sys
from pathlib import Path

import numpy as np

FREQUENCIES = (0.1e6, 0.3e6, 1e6, 2e6, 3e6, 5e6, 10e6, 20e6)

runs, candidate, corners = Path(sys.argv[1]), sys.argv[2], sys.argv[3].split(",")
print("corner, |L| f in MHz at " + ", ".join(f"{f / 1e6:g}" for f in FREQUENCIES) + " MHz, crossing MHz, least |L| f from 0.1 MHz to 3 MHz against the crossing")
for corner in corners:
    data = np.loadtxt(runs / candidate / corner / "ac" / "loop_vnp.txt")
    frequency, gain = data[:, 0], 10 ** (data[:, 1] / 20)
    product = gain * frequency
    above = np.nonzero(gain < 1)[0][0]
    crossing = np.exp(np.interp(0, -np.log(gain[above - 1 : above + 1]), np.log(frequency[above - 1 : above + 1])))
    values = np.interp(np.log(FREQUENCIES), np.log(frequency), product)
    band = (frequency >= 0.1e6) & (frequency <= 3e6)
    least = product[band].min()
    print(f"{corner:12s} " + " ".join(f"{v / 1e6:6.1f}" for v in values) + f"  {crossing / 1e6:6.1f}  {least / crossing:.2f}")
