# Second review: short runs

These runs check three cases of the second review of the plan against the DDA of `designs/dda.json` on its schematic, as the record stood before the changes of the report DDA attempts, when it held the second cut of the architecture. The benches are in `benches/study/` and the configuration is `signoff/study.toml`. The BOR, the integrator and the trim are not built yet, so their cases were not simulated.

## Skewed transistors at 1.08 V (case 5)

The input-device margin is VDS(M1) - vdsat(M1) at the operating point of the follower, and the tail margin is VDS(M5) - vdsat(M5). Made by `signoff sim signoff/study.toml headroom --schematic` for the CI corners, and with `--corner fs --at vdd=1.08 --at temp=-40,125` (and the same for sf) for the skewed corners at the low supply.

| corner | VDD (V) | temp (C) | M1 margin (mV) | M3 margin (mV) | tail margin (mV) |
|---|---|---|---|---|---|
| ss_hot | 1.08 | 125 | 126.7 | 123.9 | 38.0 |
| ss_cold | 1.08 | -40 | 221.9 | 217.5 | 40.3 |
| fs | 1.2 | 27 | 213.3 | 207.4 | 149.0 |
| fs | 1.08 | -40 | 190.5 | 185.5 | 94.6 |
| fs | 1.08 | 125 | 97.9 | 94.1 | 93.0 |
| sf | 1.08 | -40 | 272.4 | 267.5 | 60.2 |
| sf | 1.08 | 125 | 182.2 | 178.5 | 59.0 |

The case holds. At fs, 1.08 V and 125 C the input devices keep 94 mV over vdsat, less than at any CI corner and below the 100 mV that the CMRR budget asks for. The ac figures there still meet their rows (`signoff sim signoff/dda.toml ac --corner fs --schematic --at vdd=1.08 --at temp=-40,125`, and the same for sf).

| corner | VDD (V) | temp (C) | gain (dB) | GBW (MHz) | PM (deg) |
|---|---|---|---|---|---|
| fs | 1.08 | -40 | 58.0 | 106.6 | 68.6 |
| fs | 1.08 | 125 | 55.6 | 58.4 | 68.5 |
| sf | 1.08 | -40 | 58.2 | 103.5 | 69.3 |
| sf | 1.08 | 125 | 55.8 | 57.2 | 69.3 |

The ac rows at these four points are kept in `signoff/dda.toml` as `gain_db_skew_low`, `gbw_mhz_skew_low` and `pm_deg_skew_low`, so they are signed off after extraction. The CMRR rows at the same points come with the cmrr bench.

## Input common mode of 1.0 V (case 3)

The cmhigh bench raises the common mode of the P port (vpp, vpn) while the N port closes the follower at VDD/2, and prints the DC gain and the margin of M1. Made by `signoff sim signoff/study.toml cmhigh --schematic --corner C --at cm=0.54,0.8,0.9,1.0` for C in ss_cold, ss_hot and tt.

| corner | gain at 0.54 V (dB) | at 0.8 V | at 0.9 V | at 1.0 V | M1 margin at 1.0 V (mV) |
|---|---|---|---|---|---|
| ss_cold | 57.5 | 54.4 | 31.3 | 16.0 | -144 |
| ss_hot | 55.2 | 40.5 | 27.0 | 17.2 | -213 |
| tt | 59.0 | 58.1 | 55.5 | 37.6 | -87 |

The case holds. Gain falls by 40 dB at 1.0 V at both slow corners, because the input devices leave saturation near 0.8 V. The first stage with NMOS inputs and a diode-connected PMOS load cannot meet the stretch row cmir_high_v, so the row stays open until the first stage changes.

## Capacitance at node x (case 4)

The cx bench drives the vnn pin of a unity-gain follower with a 1 V AC source at 100 kHz and takes the capacitance from the imaginary part of its current. Made by `signoff sim signoff/study.toml cx --schematic`.

| corner | cgg of one input device (fF) | capacitance at vnn in the follower (fF) |
|---|---|---|
| tt | 406 | 146 |
| ss_hot | 405 | 154 |
| ff_cold | 423 | 142 |

The case holds in size, though the numbers differ from the review's estimate. Two such inputs put about 0.3 pF on node x before wiring, against the 0.17 pF (0.087 C for C = 2 pF) that an 85 deg lag allows. The integrator must use a DDA with smaller inputs for DDA1 and the resistor's inverter.
