# least headroom of each candidate at each point from a saved review.py output, leaving out the devices in their linear region by design
# usage: g_worst.py OUTPUT [COUNT]
import re
import sys

LINEAR = {"m5c", "m5d", "m6c", "m6d", "m25c", "m38c", "m40c", "m27", "m23c", "m24c", "m43", "m43c"}

count = int(sys.argv[2]) if len(sys.argv) > 2 else 2
found = {}
for line in open(sys.argv[1]):
    match = re.match(r"(\S+) (\S+): (m\w+ -?\d+.*)", line)
    if not match:
        continue
    candidate, point, rest = match.groups()
    devices = sorted(((int(value), name) for name, value in re.findall(r"(m\w+) (-?\d+)", rest) if name not in LINEAR))
    found.setdefault(candidate, []).append((devices[0][0], point, ", ".join(f"{name} {value}" for value, name in devices[:count])))
for candidate, rows in found.items():
    least = min(rows)
    print(f"{candidate}: least {least[0]} mV at {least[1]}; " + "; ".join(f"{point} {text}" for _, point, text in rows))
