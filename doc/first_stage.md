# DDA first stage for the paper's uses

The signed-off DDA meets its binding rows with all four inputs at VDD/2, but the paper's inverter, level shifter, grounded resistor and integrator put its two ports at different common modes, and there its first stage fails. This note sets out the first stage that replaces it, in the terms of the plan's sections DDA and Sizing, and the present stage stays as the rival that the sizer sizes from the same specification. The figures are schematic figures without mismatch unless a sample count is named, and they come from the study `doc/reports/studies/first_stage/` (runs R1 to R9 there) on the tree of commit 2b839c4.

## What the uses ask

In the inverter (vpp and vnn at VDD/2, the input VDD/2 + x on vpn, the output on vnp) each pair carries the differential -x, the P pair at a common mode of VDD/2 + x/2 and the N pair at VDD/2 - x/2. The loop forces f_p(dVp) = f_n(dVn) (eq. 2-2), so the inverter is exact while the two ports have the same transfer. Its error has two sources.

1. The two ports' transconductance differs, because they sit up to 0.1 V apart in common mode (0.2 V in the shifter and the integrator). The tails' output resistance, the body effect and the tails' headroom move each port's current.
2. The loop gain falls when the pairs leave their linear range, sqrt(2 Ic / beta) in eq. 2-4, which is tens of mV for pairs near weak inversion.

The present cell (candidate A) holds 1 % over 26 mV to 36 mV of input at the four corners of R1, and 136 mV at tt with ideal tails. The rows that the new stage serves are dyn_range_mv (at least 200 mV), inv_gain_err_pct (at most 1 %), shift_err_mv (at most 3 mV), cmir_low_v (at most 0.5 V), cmir_high_v (at least 1.0 V) and psrr_db (at least 50 dB), each at every corner, and every binding row must keep its margin.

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

At ss_cold the inputs in the study run at gm/ID 31 with a VGS of 0.337 V, so with the gate at VDD/2 the sources sit at 0.2 V and each tail keeps 83 mV over its vdsat. Every saturated device keeps the rule's 50 mV at ss_cold (the least are the mirror bottoms, 52 mV). At ss_hot the diode-side mirror cascode m21 keeps 19 mV, the PMOS sources 38 mV, m12 44 mV and m23 49 mV, so the bias of vcp and of the mirror cascodes must track temperature better than a fixed rppd drop does, and the sizer holds the rule at every corner and skewed point as it does now.

The inverter's range at ss_cold is set by the same headroom. For a positive input vnp falls, and the tail under m3 follows it down. Its VDS is VDD/2 - x - VGS3, and at ss_cold it meets vdsat near x = 0.11 V, where the tail's current starts to fall. The study holds 1 % up to 128 mV there, 164 mV with tails at L = 10 um biased at a third of the density, and the whole sweep of 300 mV with ideal tails (R2). An NMOS pair cannot reach 200 mV at ss_cold: the source of the low input would sit 3 mV above vss (0.34 V of gate less 0.337 V of VGS). A PMOS pair meets the same wall at the other end (0.74 V of gate plus 0.47 V of VSG is above VDD), and complementary pairs draw the two ports' transconductance from different pairs, which do not match to 1 %. The row dyn_range_mv is therefore expected to stay open at ss_cold with its best figure, and to hold at the other corners (224 mV at ss_hot, 228 mV at tt, 208 mV at ff_cold in R1).

## Gain, bandwidth and stability

The pair's transconductance is gm / (1 + (gm + gmb) R / 2), about 70 uS against gm of 311 uS at tt, and it follows R, so GBW follows the rppd sheet resistance and Cc rather than the bias. The folded first stage has the gain of a cascode, 75 dB to 81 dB in all (R1), so the gain row has a wide margin. The loops that count are still those through vnp and vpn, which now both pass the mirror of the folded stage and its pole on the diode side. The fold nodes carry the input drains, the PMOS sources and the cascodes' sources, and their pole must stay above three times the GBW at ff_cold.

## Offset budget

Every current error on the fold nodes or in the mirror is referred to the input through the pair's transconductance, so with a linear range V = I R the offset is about (dI / I) V. For 2.7 mV of offset sigma (the margin rule's figure of the 3 mV row) at V = 0.25 V, the combined current error of the tails, the PMOS sources and the mirror must stay near 1 % sigma. The study's C gives 7.97 mV at tt over 30 samples, because the PMOS sources run at gm/ID 14.5 (dI / I = gm/ID sigma(VT)). Four times the area on the sources and sixteen times on the mirror bottoms gave 2.46 mV, but the larger gates took GBW at ss_hot to 37.5 MHz (R5). The sizer must therefore size the current sources at low gm/ID and with area from the offset row, and Cc and the fold pole from the loops, as one trade. The tails are bounded the other way, because their vdsat sets the range, so their area comes from the offset row alone.

## CMRR and PSRR

A common step moves both ports' sources, and with split tails each tail's output conductance moves its own device's current. The two halves of each pair see the same step, so the common-mode gain is set by the match of the tails and of the folded branches, not by a cancellation against M9's density as now. The study gives 61.2 dB in the c mode at ss_cold without mismatch (R1), short of the margin row's 58 dB only after mismatch, which the sizer's passes measure. The PMOS sources hang on VDD through pb, whose diode m14 follows VDD only in part, and C gives 40.9 dB of PSRR at ss_hot against 50 dB (R6). The psrr row is expected open until pb follows VDD (a source of pb from the supply or a cascoded fold source).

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

The supply row leaves 10.8 uA at ff_hot, and its margin row (270 uA) is not met, as it is not met now. The second stage's share is the place to find current, because the folded stage's gain lets M9 run at a lower current for the same phase margin.

## Sizing

The sizer sizes both first stages from the same specification. For the new one its knobs are the input W and L, the tail current, length and area, R, the fold current and the PMOS sources' gm/ID and area, the mirror's size, Cc and the second stage as now. Its model solves the operating point of the folded stage from the tables, stamps the nodal model from the cell's devices, and predicts the inverter's range from the tails' headroom and output conductance and the pair's linear range, held against the inverter bench within a stated tolerance with one point worked by hand in a test. The inverter, shifter and range benches join its verification rounds, and their rows are held after the binding rows.

## Sign-off

The inverter, shifter and psrr benches join sign-off with 30 mismatch samples at every corner, 630 runs after extraction, and rppd mismatch must be drawn in them, because the inverter's gain error rests on rp against rn. Sign-off's spec stage took 1531 s on two cores at commit f9e7f24 (README, section Use), nearly all of it in its 1857 mismatch samples, one ngspice process each. The three benches would add about 8 min there if an inverter sweep after extraction takes about 2.5 s, which the integrator and the BOR must leave room for.

## Rows expected open

| row | why |
|---|---|
| dyn_range_mv at ss_cold | the tail under the falling input leaves saturation near 0.11 V of input, and no input pair reaches 0.2 V at 1.08 V and -40 C |
| noise_nv | current noise of the sources referred through a fifth of the present transconductance |
| psrr_db | pb follows VDD only in part |
| swing_low_v, swing_high_v | the output stage, a separate piece of work |
| area_um2 | as now |
