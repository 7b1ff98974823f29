# CMRR without and with mismatch

The cmrr bench measures the differential gain of the p port at 10 Hz, then the gain from a common step in each of four modes, with the loop closed at DC through the bench's inductor. The modes are a common step on vpp and vpn (p), on vnp and vnn (n), on all four inputs (c), and opposite common steps on the two ports (d). Every figure below is from the extracted layout at the corner named, made with `signoff sim signoff/dda.toml cmrr --corner C --samples 0` for the rows without mismatch and `--samples 30` for the rows with mismatch, where C is ss_hot, ss_cold or tt.

## First sizing

The record of the first layout had 24/4 um tails, a 16/0.5 um mirror, an 80/0.5 um M9 and a 120/4 um sink.

| corner | p (dB) | n (dB) | c (dB) | d (dB) |
|---|---|---|---|---|
| ss_hot | 55.6 | 55.9 | 49.7 | 83.6 |
| ss_cold | 57.9 | 58.5 | 52.2 | 82.0 |
| tt | 58.4 | 59.1 | 52.7 | 81.3 |

With 30 mismatch samples, the least value of each mode was as follows.

| corner | p (dB) | n (dB) | c (dB) | d (dB) |
|---|---|---|---|---|
| ss_hot | 53.0 | 54.1 | 49.1 | 57.5 |
| ss_cold | 54.7 | 56.2 | 51.5 | 58.3 |
| tt | 55.7 | 57.2 | 52.0 | 60.2 |

The c mode misses its 55 dB row at every corner before any mismatch, which confirms finding R2 of the plan's review. Mismatch costs the c mode only about 0.7 dB, because its common-mode gain is mostly systematic. The d mode is high without mismatch and falls by more than 20 dB with it, so its common-mode gain comes from mismatch.

## Sizing of commit 940c525

The record of commit 940c525 had 38/8 um tails, a 15/0.5 um mirror, an 84/0.5 um M9 and a 144/4 um sink, with Cc of 19 x 19 um and a 10 um Rz.

| corner | p (dB) | n (dB) | c (dB) | d (dB) |
|---|---|---|---|---|
| ss_hot | 72.3 | 71.9 | 98.9 | 66.1 |
| ss_cold | 67.1 | 64.7 | 59.8 | 77.0 |
| tt | 79.5 | 79.7 | 109.4 | 73.6 |

| corner | p (dB) | n (dB) | c (dB) | d (dB) |
|---|---|---|---|---|
| ss_hot | 65.4 | 63.4 | 67.6 | 58.4 |
| ss_cold | 62.4 | 60.6 | 58.7 | 62.1 |
| tt | 69.6 | 68.7 | 71.0 | 63.1 |

The common-mode gain of the first stage has two parts of opposite sign. A common step raises both tail currents, so the mirror diode and with it the first-stage output move by about 1/(gm7 R_tail). The same step also changes the input devices' VDS, and where the two first-stage nodes sit at different voltages, the two sides answer with different currents. That record ran M9 at a higher current density than the mirror, so the output node sits slightly below the diode node and the second part cancels much of the first. The price is a systematic input offset of 1.4 mV at tt and 2.3 mV at ss_hot, against the 2 mV of the stretch row vos_sys_mv. Near the point of cancellation, a few per cent of tail current moves the c mode by several dB. The report DDA attempts lists the sizes that were tried.

## Sizing of commit f6ff7d8

The record of commit f6ff7d8 has 80/8 um tails mirrored from a 16/4 um diode, a 12.16/0.38 um mirror, a 56.64/0.35 um M9 and a 272/4 um sink (report DDA attempts). The figures come from the RC-extracted layout, without mismatch from `signoff sim signoff/dda.toml cmrr --samples 0 --corner ss_hot,ss_cold,tt`, and with mismatch from the 30 samples of the run `signoff run signoff/dda.toml`, both at commit f6ff7d8.

| corner | p (dB) | n (dB) | c (dB) | d (dB) |
|---|---|---|---|---|
| ss_hot | 74.5 | 70.8 | 80.0 | 66.5 |
| ss_cold | 63.4 | 62.1 | 56.7 | 79.1 |
| tt | 77.5 | 68.9 | 66.1 | 72.9 |

| corner | p (dB) | n (dB) | c (dB) | d (dB) |
|---|---|---|---|---|
| ss_hot | 66.0 | 61.6 | 66.5 | 57.5 |
| ss_cold | 58.9 | 57.9 | 55.2 | 60.8 |
| tt | 65.3 | 62.2 | 62.6 | 61.0 |

The c mode at ss_cold is the least figure, with 1.5 dB lost to mismatch. Common modes 50 mV off VDD/2 take the tails or the input devices toward the edge of saturation: the least values over 30 samples at VDD/2 - 50 mV and + 50 mV are 54.7 dB (p), 53.5 dB (n), 50.8 dB (c) and 55.2 dB (d), at ss_cold and 50 mV below, except d at ss_hot.
