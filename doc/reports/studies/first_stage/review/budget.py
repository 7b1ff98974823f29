# offset budget of candidate C per current-source pair: referral from inject.py, currents from the op bench (review.py --operating)
import math
inputs = 4 ** 0.5 * 3.9 / math.sqrt(40 * 1)          # mV, the plan's A_VT for the four 40/1 um inputs
share = math.sqrt(2.7 ** 2 - inputs ** 2) / 2         # mV, four pairs in equal parts
print(f"inputs {inputs:.2f} mV, each of four current-source pairs {share:.2f} mV")
points = {  # corner: (current uA, referral kOhm) for pmos sources, mirror bottoms, tails
    "tt": ((37.55, 14.02), (12.32, 14.64), (12.62, 10.81)),
    "ss_cold": ((34.23, 14.30), (10.82, 14.81), (11.70, 11.58)),
    "ss_hot": ((36.51, 16.80), (11.53, 17.71), (12.49, 12.46)),
    "ff_cold": ((39.30, 11.95), (13.40, 12.47), (12.95, 9.49)),
}
for corner, rows in points.items():
    cells = []
    for label, (current, refer) in zip(("pmos sources", "mirror bottoms", "tails"), rows):
        volts = current * refer * 1e-3
        cells.append(f"{label} I x 1/Gm {volts:.3f} V (note 0.25 V), sigma(dI/I) <= {100 * share / (volts * 1e3):.2f} %")
    print(corner + ": " + "; ".join(cells))
