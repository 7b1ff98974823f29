# DDA first stage for the paper's uses

The signed-off DDA meets its binding rows with all four inputs at VDD/2, but the paper's inverter, level shifter, grounded resistor and integrator put its two ports at different common modes, and there its first stage fails. This note sets out the first stage proposed to replace it (candidate C of the study `doc/reports/studies/first_stage/`), in the terms of the plan's sections DDA and Sizing, and the present stage (candidate A) stays as the rival that the sizer sizes from the same specification. The figures are schematic figures without mismatch unless a sample count is named. Those named R1 to R9 come from the study on the tree of commit 2b839c4, and those named F1 to F10 from its review (design review, section Review of the first stage), whose scripts are kept in `doc/reports/studies/first_stage/review/`.

The review found that C does not go forward as written. Its CMRR with mismatch misses the binding rows by up to 15 dB, its offset sigma is 8.2 mV against 3 mV, its phase margin at ff_hot is 57.2 deg against the 60 deg of the margin rule, and a device of its mirror leaves saturation at the hot points. The sections below give C as it was studied, with each fault beside the figure that it corrects, and the study's second iteration answers them.

## What the uses ask

In the inverter (vpp and vnn at VDD/2, the input VDD/2 + x on vpn, the output on vnp) each pair carries the differential -x, the P pair at a common mode of VDD/2 + x/2 and the N pair at VDD/2 - x/2. The loop forces f_p(dVp) = f_n(dVn) (eq. 2-2), so the inverter is exact while the two ports have the same transfer. Its error has two sources.

1. The two ports' transconductance differs, because they sit up to 0.1 V apart in common mode (0.2 V in the shifter and the integrator). The tails' output resistance, the body effect and the tails' headroom move each port's current.
2. The loop gain falls when the pairs leave their linear range, sqrt(2 Ic / beta) in eq. 2-4, which is tens of mV for pairs near weak inversion.

The present cell (candidate A) holds 1 % over 26 mV to 36 mV of input at the four corners of R1, and 126 mV at tt and 120 mV at ss_cold with ideal tails (F10). The rows that the new stage serves are dyn_range_mv (at least 200 mV), inv_gain_err_pct (at most 1 %), shift_err_mv (at most 3 mV), cmir_low_v (at most 0.5 V), cmir_high_v (at least 1.0 V) and psrr_db (at least 50 dB), each at every corner, and every binding row must keep its margin.

## Circuit

The inputs stay NMOS. Each input device has a tail of its own, and an rppd resistor joins the two sources of each pair, so that no DC current flows in it and the pair's transconductance approaches 1/R over a linear range of about I R. The drains fold into PMOS sources, so the input drains sit near VDD and the common mode can reach 1.0 V at 1.08 V, and PMOS cascodes carry the two branches into an NMOS cascode mirror whose output (da) drives M9 as now. The second stage, its cascoded sink and the bias of vcas are the present ones (their change is a separate piece of work). The compensation moves from Miller into da to Cc from out into the source of the output-side NMOS cascode, because the pairs' transconductance of about 70 uS asks for a Cc of only about 0.14 pF, which against the gate of M9 on da splits the poles too little (37.0 deg at ff_cold with the Miller capacitor, 62.7 deg with the new one, R1).

| device | function | study size (W/L, fingers) | current at tt |
|---|---|---|---|
| m1 to m4 | input quad, NMOS | 40/1 um, 8 | 12.6 uA each |
| m5a, m5b, m6a, m6b | split tails under m1, m2, m4, m3, gates on ibias | 35/6 um, 7 | 12.6 uA each |
| rp, rn | degeneration between the sources of each pair (rppd) | 1/77 um, about 20 kOhm | none at DC |
| m17, m18 | PMOS sources of the fold nodes fa and fb, gates on pb | 77/1 um, 16 | 37.6 uA |
| m19, m20 | PMOS cascodes of the folded branches, gates on vcp | 22/0.35 um, 4 | 12.3 uA |
| m21, m22 | NMOS cascodes of the mirror | 24/0.35 um, 4 | 12.3 uA |
| m23, m24 | NMOS mirror bottoms | 2/1 um, 1 | 12.3 uA |
| rc | lifts the mirror cascodes' gates above the bottoms' (rppd) | 1/35 um, about 9 kOhm | 12.3 uA |
| m9, m10, m12 | second stage and cascoded sink, as now | M9 65/0.35 um, 13 | 167.6 uA |
| m13, m14, rb | pb and vcp (rppd, about 36 kOhm, 0.2 V) | m14 10.725/1 um, 2 | 5.4 uA |
| m15, m16 | the bias of vcas, m15 at pb's density | m15 10.725/1 um, 2 | 5.5 uA |
| m11 | the ibias diode, as now | as now | 10 uA |
| cc | from out to the source of m22 | 9.5 x 9.5 um | |

## Headroom budget at VDD = 1.08 V

At ss_cold the inputs in the study run at gm/ID 31 with a VGS of 0.337 V, so with the gate at VDD/2 the sources sit at 0.2 V and each tail keeps 83 mV over its vdsat. Every saturated device keeps the rule's 50 mV at ss_cold (the least are the mirror bottoms, 52 mV). At the hot points C misses the rule in several places (F5, F6). The diode-side mirror cascode m21 is in triode at ff_hot (-66 mV), fs_low_hot and sf_low_hot, and no bias of its gate can mend it, because its drain is the gate of the bottom m23, so VDS21 + VDS23 = VGS23, which would have to exceed vdsat21 + vdsat23 + 100 mV. The PMOS sources keep 15 mV to 28 mV at ff_hot and at sf and fs at 1.08 V, 125 C, and m23 39 mV to 46 mV at the skewed points. da has a window at every point: VDD - da must hold vdsat17 + vdsat19 + 100 mV, and da itself the mirror's output cascode. The mirror needs a diode side that does not stack within one VGS, vcp needs a replica of m17 and m19, and the sizer must hold the rule on ngspice's figures, which it does not do today.

The inverter's range at ss_cold is set by the same headroom. For a positive input vnp falls, and the tail under m3 follows it down. The study holds 1 % up to 128 mV there, 164 mV with tails at L = 10 um biased at a third of the density, and the whole sweep of 300 mV with ideal tails (R2). The note first took the quiescent VGS3 to argue that no NMOS pair reaches 200 mV at ss_cold. At +200 mV, however, m3 carries only 3.64 uA at a lower VSB, and its source (the tail's VDS) sits at 65.6 mV. A MOS tail needs about 4.4 Ut, 89 mV at -40 C, to hold its current within 1.2 %, so the row is a trade of I R against the tails' bias and the resistor's corners, not a wall. With C's own tail bias and rp, rn of 60 um the range is 200 mV at ss_cold (176 mV at tt), and with 70 um it is at least 200 mV at six corners and 182 mV at ss_cold (F8). A PMOS pair has no such room at the other end (0.74 V of gate plus about 0.41 V of VSG is above VDD), and complementary pairs draw the two ports' transconductance from different pairs, which do not match to 1 %.

## Gain, bandwidth and stability

The pair's transconductance is gm / (1 + (gm + gmb) R / 2), about 71 uS against gm of 311 uS at tt, and it follows R, so GBW follows the rppd sheet resistance and Cc rather than the bias (52.4 MHz, 53.8 MHz and 54.8 MHz at ss_hot with ibias at 9 uA, 10 uA and 11 uA). The folded first stage has the gain of a cascode, 75 dB to 81 dB in all (R1), so the gain row has a wide margin. The loops that count are still those through vnp and vpn, which now both pass the mirror of the folded stage and its pole on the diode side. The fold nodes carry the input drains, the PMOS sources and the cascodes' sources. Their pole follows gm19, which falls with temperature, so it is closest to the GBW at ff_hot (226 MHz against 71.5 MHz, 3.2 times), not at ff_cold, and the phase margin there is 57.2 deg on both loops against the margin rule's 60 deg (55.8 deg at the crossing ff, 1.08 V, 125 C, F4). The fold pole is wanted near five times the GBW at ff_hot.

## Offset budget

Every current error on the fold nodes or in the mirror is referred to the input through the pair's transconductance, each with its own current: the offset is the root sum of (dI / I)k Ik / Gm over the current sources, with R / 2 in place of 1 / Gm for the tails (F2). At tt Ik / Gm is 0.526 V for the PMOS sources, which carry 37.6 uA, 0.180 V for the mirror bottoms and 0.136 V for the tails, and at ss_hot 0.613 V, 0.204 V and 0.156 V. The study's C gives 8.20 mV over 100 samples at ss_cold, most of it from the 2/1 um mirror bottoms (sigma(dI / I) of 3.6 % to 4.6 % in the kit). With sixteen times their area it falls to 3.7 mV to 4.1 mV. Four times the area on the PMOS sources as well gives 2.61 mV to 3.31 mV over 100 samples (F3), which misses the 3 mV row at ss_cold and ff_cold, and the larger gates took GBW at ss_hot to 37.5 MHz (R1). For the margin rule's 2.7 mV, with 1.23 mV from the four inputs, each pair of current sources may give about 1.2 mV, which asks about 0.2 % of the PMOS sources, 0.6 % of the mirror bottoms and 0.8 % of each tail pair at ss_hot. The sizer must therefore size the current sources at low gm/ID and with area from the offset row, and Cc and the fold pole from the loops, as one trade.

## CMRR and PSRR

A common step moves every tail's current through its output conductance, and the four currents land on the two fold nodes alike. The mirror's current-gain error eps then turns them into an output, so A_c / A_d is about 4 g_tail eps / Gm, and the p and n modes carry half of it (F1). Without mismatch eps is 0.27 % and the c mode is 61.2 dB at ss_cold (R1). With mismatch eps reaches about 3 %, and the least of 30 samples is 40.3 dB (c), 46.4 dB (p), 45.3 dB (n) and 58.0 dB (d) at ss_cold, and the c mode misses 55 dB at every corner and skewed point, where A keeps 59.3 dB. For 58 dB at ss_cold eps must stay under 0.39 % in the worst of 30 samples. The common-mode current of the tails must therefore be taken out before the mirror (a tail regulated against the input common mode by a replica), or the mirror made far more exact, and the CMRR rows are the first budget of the stage. The PMOS sources hang on VDD through pb, whose diode m14 follows VDD only in part, and C gives 40.9 dB of PSRR at ss_hot against 50 dB (R6). The psrr row is expected open until pb follows VDD (a source of pb from the supply or a cascoded fold source).

## Noise

The same 1/Gm refers the current noise of the PMOS sources, the mirror and the tails to the input, and C gives 115.9 nV/rtHz at ss_hot against the 40 nV/rtHz row (R6). Lower gm/ID on the current sources lowers it with the offset, but the row is expected open while the pairs' transconductance is a fifth of the present one.

## Current budget

| branch | tt | ff_hot |
|---|---|---|
| ibias diode m11 | 10.0 uA | 10.0 uA |
| pb and vcp | 5.4 uA | 5.7 uA |
| bias of vcas | 5.5 uA | 5.9 uA |
| second stage | 167.6 uA | 186.9 uA |
| PMOS sources (four inputs and two folded branches) | 75.1 uA | 80.6 uA |
| total | 263.7 uA | 289.2 uA |

The supply row leaves 10.8 uA at ff_hot, and its margin row (270 uA) is not met, as it is not met now. With ibias at 11 uA the supply is 317.5 uA at ff_hot (F9), against the own row's 300 uA. The second stage's share is the place to find current (at least 19.2 uA at 10 uA for the margin row), because the folded stage's gain lets M9 run at a lower current for the same phase margin. M9's width also sets da, and with it the systematic offset: da sits 0.40 V above db at ff_hot, and the offset moves about 9.4 mV per volt of that difference, so vos_sys is 4.16 mV and the shifter errs by 4.14 mV there (F7). da must be held near db across the corners, inside its headroom window.

## Sizing

The sizer sizes both first stages from the same specification. For the new one its knobs are the input W and L, the tail current, length and area, R, the fold current and the PMOS sources' gm/ID and area, the mirror's size, Cc and the second stage as now. Its model solves the operating point of the folded stage from the tables, stamps the nodal model from the cell's devices, and predicts the inverter's range from the tails' headroom and output conductance and the pair's linear range, held against the inverter bench within a stated tolerance with one point worked by hand in a test. The inverter, shifter and range benches join its verification rounds, and their rows are held after the binding rows.

## Sign-off

The inverter, shifter and psrr benches join sign-off with 30 mismatch samples at every corner, 630 runs after extraction, and rppd mismatch must be drawn in them, because the inverter's gain error rests on rp against rn. Sign-off's spec stage took 1531 s on two cores at commit f9e7f24 (README, section Use), nearly all of it in its 1857 mismatch samples, one ngspice process each. What the three benches add has not been measured after extraction. A schematic inverter run takes 0.66 s (F10), and the cost must be measured before the rows are written, because the integrator and the BOR must fit beside them.

## Rows expected open

| row | why |
|---|---|
| dyn_range_mv at ss_cold and at tt | I R that reaches 200 mV at ss_cold leaves tt and sf near 176 mV, and the other way round (F8), so the sizer must find the resistor that holds every corner, with rppd mismatch |
| noise_nv | current noise of the sources referred through a fifth of the present transconductance |
| psrr_db | pb follows VDD only in part |
| swing_low_v, swing_high_v | the output stage, a separate piece of work |
| area_um2 | as now |
