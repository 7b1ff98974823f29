# the window of the drop from db to nm: at each point and ibias, the drops that keep every saturated device 50 mV over vdsat
# usage: h_window.py FOLDER, reading the review.py outputs FOLDER/win_VDROP_IBIAS.txt of h_window.sh
import re
import sys
from collections import defaultdict
from pathlib import Path

LINEAR = {"m5c", "m5d", "m6c", "m6d", "m25c", "m38c", "m40c", "m27"}

least = defaultdict(dict)
for path in sorted(Path(sys.argv[1]).glob("win_*.txt")):
    _, drop, ibias = path.stem.split("_")
    for line in path.read_text().splitlines():
        match = re.match(r"W (\S+): (m\w+ -?\d+.*)", line)
        if match:
            devices = sorted((int(value), name) for name, value in re.findall(r"(m\w+) (-?\d+)", match.group(2)) if name not in LINEAR)
            least[(match.group(1), ibias)][float(drop)] = devices[0]
for (point, ibias), row in sorted(least.items()):
    held = [drop for drop, (value, _) in row.items() if value >= 50]
    window = f"{min(held):.2f} V to {max(held):.2f} V" if held else "none"
    print(f"{point:18s} {ibias:8s} {window:16s} " + " ".join(f"{drop:.2f}:{name} {value}" for drop, (value, name) in sorted(row.items())))
