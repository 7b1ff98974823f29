# Bench checks

`tests/test_benches.py` compares each newer kind of figure at tt on the schematic with a hand figure worked from the device values that ngspice prints at the operating point. The bench figures below were printed by `signoff sim signoff/dda.toml BENCH --corner tt --schematic` at commit a89223e, and the 10 MHz noise and the device values by the tests' own runs.

| figure | bench | hand | test bound |
|---|---|---|---|
| slew_rise_vus | 46.7 V/us | tail current over Cc, 34.9 uA / 0.666 pF = 52.4 V/us | 0.7 to 1.3 times |
| slew_fall_vus | 42.4 V/us | the lesser of the above and the sink current over Cc plus the load | 0.7 to 1.3 times |
| rout_ohm | 36.8 Ohm | 1 / (gds9 + the cascoded sink's conductance) over the DC loop gain, 34.2 kOhm / 832 = 41 Ohm | 0.7 to 1.4 times |
| noise_nv | 18.3 nV/rtHz at 10 MHz, 23.2 at 1 MHz | 4kT (2/3) (sum of 1/gm of the four inputs + (gm7 + gm8) / gm_in^2), 14.6 nV/rtHz, which the 1 MHz figure must exceed | 0.8 to 1.6 times |
| gain_err_pct | 0.089 % | 100 / (1 + A0), 0.12 % | 0.6 to 1.6 times |
| cmir and swing edges | 0.194 V, 0.978 V (first pair), 0.247 V, 0.915 V (out) | the gain gm1 / (gds1 + gds4 + gds8) times gm9 / (gds9 + the sink's conductance) at each edge, 6.0 dB below its value at VDD/2 | 6 dB +- 1.5 dB |

The edges are checked by the gain that the device values give there, because the headroom relations of the architecture do not place them. The tail leaves saturation at VGS1 + vdsat5 = 0.43 V, but the first stage's gain hardly depends on its current in weak inversion, so the gain falls 6 dB only at 0.19 V. The output moves 0.14 V inside VDD - vdsat9 before ro9 has fallen by half. The inverter's slope also carries the d-mode rejection of the two pairs, which is why it lies below 1 / (1 + A0).
