# DDA first stage for the paper's uses

The signed-off DDA meets its binding rows with all four inputs at VDD/2, but the paper's inverter, level shifter, grounded resistor and integrator put its two ports at different common modes, and there its first stage fails. This note sets out the first stage proposed to replace it, candidate E of the study `doc/reports/studies/first_stage/`, in the terms of the plan's sections DDA and Sizing. The present stage (candidate A) stays as the rival that the sizer sizes from the same specification. Every figure is a schematic figure. CMRR is the least of 30 samples and the offset the sigma of 100, with the kit's MOS mismatch, and rppd mismatch where it is named. Runs E1 to E13 are those of the study's section Second iteration, on the tree of commit 1c3acec.

The first proposal, candidate C, was reviewed and did not go forward. Its CMRR with mismatch missed the binding rows by up to 15 dB, its offset sigma was 8.2 mV, its phase margin at ff_hot 57.2 deg, and a cascode of its mirror left saturation at the hot points (design review, section Review of the first stage, F1 to F10). E answers each of those findings on the schematic, and its own review (section Review of candidate E, G1 to G7) found that it does not go forward either: the mirror's doublet at 3 MHz to 4 MHz halves the loop gain below the crossover and slows the settling, the phase margin leans on the parasitic capacitance of the source nodes, the headroom rule fails with bcs passives, and the offset margin row fails with rppd mismatch over 200 samples. The sections below give E as it stands. Nothing of it is drawn, extracted or known to the sizer.

The study's third iteration (its section Third iteration, runs T1 to T11) took up that review and did not reach a candidate that holds the headroom rule. Driving the mirror bottoms' gate from a follower removes the doublet (|L| f flat at 54 MHz from 0.1 MHz to 5 MHz at tt), but a VGS moves against the headroom window over temperature and process, and m23 falls 13 mV below its vdsat at ff_hot. Wide-swing cascode mirrors leave m21 in triode at ff_hot. A drawn capacitor across rp and rn does not take the phase margin off the wiring, because with R near 28 kOhm 100 fF on the source nodes alone puts the zero near the crossover. A mirror pole above the crossover is out of reach at the matching that the CMRR and offset rows need (10 MHz to 20 MHz at a pair sigma of 0.43 %). The stage therefore needs a drop from db to nm that is flat in temperature, MOS process, resistor corner and ibias (for example rc fed by a current VGS / R with R of rppd), and a smaller R, or a lower crossover, before the loop is one-pole and stands off the wiring, and each of those trades against the range or GBW rows.

The fourth iteration (runs U1 to U14) held nm a fixed drop below db with a behavioural buffer, to learn what the rest of the stage does once such a drop exists, and doubled the mirror bottoms (64/10 um). A drop of 0.26 V to 0.28 V then holds the headroom rule at every point, passive crossing and bias but one (m19 48 mV at ff_hot and 9 uA), the loop gain times frequency stays within 6 % of the crossing, and 100 fF on each source node raises the phase margin instead of lowering it. Without the source-node zero, however, GBW at ss_hot is 42.8 MHz, and no Cc holds both margin rows: 11 um a side gives 42.8 MHz at ss_hot with 64.8 deg at ff_hot, 9.5 um gives 57.1 MHz with 50.3 deg, because GBW spreads 1.46 times from ss_hot to ff_hot. The stage as drawn therefore gives way on gbw_mhz (12.2 MHz short of the margin row at ss_hot) or on pm_deg at ff_hot. Closing it needs a transconductance that follows Cc over temperature and process, or a narrower spread of GBW, and a transistor circuit for the drop that is flat to about 10 mV, neither of which the study has drawn.

## What the uses ask

In the inverter (vpp and vnn at VDD/2, the input VDD/2 + x on vpn, the output on vnp) each pair carries the differential -x, the P pair at a common mode of VDD/2 + x/2 and the N pair at VDD/2 - x/2. The loop forces f_p(dVp) = f_n(dVn) (eq. 2-2), so the inverter is exact while the two ports have the same transfer. Its error has two sources.

1. The two ports' transconductance differs, because they sit up to 0.1 V apart in common mode (0.2 V in the shifter and the integrator). The tails' output resistance, the body effect and the tails' headroom move each port's current.
2. The loop gain falls when the pairs leave their linear range, sqrt(2 Ic / beta) in eq. 2-4, which is tens of mV for pairs near weak inversion.

The present cell holds 1 % over 26 mV to 36 mV of input (study, run R1), and 126 mV at tt and 120 mV at ss_cold with ideal tails (F10). The rows that the new stage serves are dyn_range_mv (at least 200 mV), inv_gain_err_pct (at most 1 %), shift_err_mv (at most 3 mV), cmir_low_v (at most 0.5 V), cmir_high_v (at least 1.0 V) and psrr_db (at least 50 dB), each at every corner, and every binding row must keep its margin.

## Circuit

The inputs stay NMOS. Each input device has a tail of its own, and an rppd resistor joins the two sources of each pair, so that no DC current flows in it and the pair's transconductance approaches 1/R over a linear range of about I R. The drains fold into PMOS sources, so the input drains sit near VDD and the common mode can reach 1.0 V at 1.08 V, and PMOS cascodes carry the two branches into an NMOS cascode mirror whose output (da) drives M9. The second stage, its cascoded sink and the bias of vcas keep the present topology (their change is a separate piece of work). Cc runs from out into the source of the output-side mirror cascode, because the pairs' transconductance of about 70 uS asks for a Cc of only 0.14 pF to 0.18 pF (9.5 um to 11 um a side), which against the gate of M9 on da splits the poles too little (37.0 deg at ff_cold for C with the Miller capacitor, R1).

| device | function | size (W/L, fingers) | current at tt |
|---|---|---|---|
| m1 to m4 | input quad, NMOS | 40/1 um, 8 | 11.8 uA each |
| rp, rn | degeneration between the sources of each pair (rppd) | 1/77 um | none at DC |
| m5a, m5b, m6a, m6b over m5c, m5d, m6c, m6d | split tails, each two 10 um devices in series with one gate on nt | 120/10 um, 12, each | 11.8 uA |
| m25 over m25c, m26 | the tails' diode (the same stack) and its feed from pb | 48/10 um, 5, and PMOS 17/2 um, 3 | 4.6 uA |
| m17, m18 | PMOS sources of the fold nodes fa and fb, gates on pb | 150/2 um, 30 | 38.9 uA |
| m19, m20 | PMOS cascodes of the folded branches, gates on vcp | 44/0.35 um, 8 | 15.3 uA |
| m21, m22 | NMOS mirror cascodes on db, m21 diode-connected | 36/0.35 um, 6 | 13.5 uA |
| m23, m24 | mirror bottoms, gates on nm | 32/10 um, 4 | 13.5 uA |
| rc, m38 over m38c | nm held below db by rc (rppd) and its sink on nt | 0.5/240 um, and 24/10 um, 5, each | 1.8 uA |
| m39, m40 over m40c | the same current taken from da, so the two sides of the mirror match | 3.5/0.35 um, and 24/10 um, 5, each | 1.8 uA |
| m27, m28, m29 | vcp from a replica of m17 (m27, in its linear region) and a denser diode of m19 (m28) | 15/2 um, 2; 1/1 um; 7.15/6 um, 2 | 2.5 uA |
| m9, m10, m12 | second stage and cascoded sink | M9 32/0.35 um, 5; m10 290/4 um, 58; m12 as now | 133.5 uA |
| m13, m14, m15, m16 | pb and vcas | m14, m15 21.5/2 um, 4; m16 0.55/2 um | 5.7 uA, 5.8 uA |
| m11 | the ibias diode, as now | as now | 10 uA |
| cc | from out to the source of m22 | 11 x 11 um | |

The kit allows 10 um of gate length at most, so a 20 um tail is two devices in series with one gate. The lower one works in its linear region by design, as does m27, and the headroom rule leaves them out with that reason.

## Headroom budget at VDD = 1.08 V

Every saturated device keeps 51 mV or more over vdsat at the 7 corners and the 4 skewed points with ibias at 10 uA (E1). The window is narrow. M9's VSG sets da, whose floor at ss_hot is the mirror's output cascode (m22 keeps 51 mV there) and whose ceiling at ff_hot is VDD less the saturation of m17 and m19 (m19 keeps 51 mV there), and VSG9 falls by about 0.1 V from ss_hot to ff_hot. With ibias at 9 uA or 11 uA the rule is missed (m24 36 mV at ss_cold and 9 uA, m22 13 mV at ss_hot and 11 uA, E2), because the drop across rc follows ibias while the VGS that it is set against does not. A drop that follows a VGS is the fix to try, and the sizer must hold the rule on ngspice's figures at every point, which it does not do today.

The inverter's range at ss_cold is set by the same headroom. For a positive input vnp falls, and the tail under m3 follows it down. In C at +200 mV, m3 carried 3.64 uA of its 11.7 uA and its source sat at 65.6 mV, and a MOS tail needs about 4.4 Ut, 89 mV at -40 C, to hold its current within 1.2 % (F8). E holds 1 % up to 124 mV at ss_cold and 164 mV at sf, 1.08 V, -40 C, and 216 mV or more at the other nine points (E1). Shorter R and tails at a lower density reach 168 mV at ss_cold, but miss the headroom rule (m22 41 mV at ss_hot) and spread GBW from 69.5 MHz to 153 MHz (E12). No NMOS pair of the study has reached 200 mV at ss_cold with every device inside the rule. A PMOS pair has no room at the other end (0.74 V of gate plus about 0.41 V of VSG is above VDD), and complementary pairs draw the two ports' transconductance from different pairs, which do not match to 1 %.

rp against rn sets most of the inverter's error once rppd mismatch is drawn: over 30 samples the error rises from 0.081 % to 0.575 % at ss_cold, and the least range falls to 202 mV at tt, 182 mV at ss_hot and 192 mV at ff_cold (E8). Their area therefore belongs to the dyn_range_mv row.

## Gain, bandwidth and stability

The pair's transconductance is gm / (1 + (gm + gmb) R / 2), about 70 uS, and it follows R, so GBW follows the rppd sheet resistance and Cc more than the bias. The folded first stage gives 76.9 dB of gain at ss_hot, its worst point, and GBW at ss_hot is 55.1 MHz (E1). The phase margin of both loops is at least 65.4 deg (ff_hot) at 10 uA, 63.8 deg at 9 uA (E2) and 64.5 deg at the crossing ff, 1.08 V, 125 C with 9 uA (E3). The fold pole follows gm19, which falls with temperature, and is closest to the GBW at ff_hot, 198 MHz or 2.6 times GBW (E9).

Two faults of the loop are open. The follower rings after the rising 0.4 V step of the tran bench, so the bench's fall figure is 0.6 V/us at six of the seven corners, the first falling crossing of the 80 % level 7 ns after the edge (E5). With ideal tails the ringing goes and the phase margin at tt falls from 76.2 deg to 64.9 deg (E13), so the tails' capacitance on the source nodes, which bypasses R at high frequency, carries both. The mirror's own transfer from db falls off at 3 MHz to 4 MHz, below the crossover, because the bottoms' gates carry about 5 pF (E9). It costs no phase margin in the ac bench, but it leaves a slow doublet whose settling was not measured, and the integrator's f0 lies near it.

## Offset budget

Every current error on the fold nodes or in the mirror is referred to the input through the pair's transconductance with its own current, so the offset is the root sum of (dI / I)k Ik / Gm over the current sources, with R / 2 in place of 1 / Gm for the tails (F2). The sigma of each pair below comes from the kit's mismatch parameters at the op bench's gm/ID, and the referral from a current injected at each node (E10).

| point | PMOS sources | mirror bottoms | tails | inputs | sum | 100 samples |
|---|---|---|---|---|---|---|
| tt | 1.67 mV | 0.70 mV | 0.39 mV | 1.23 mV | 2.22 mV | 2.11 mV |
| ss_cold | 1.83 mV | 0.86 mV | 0.48 mV | 1.23 mV | 2.42 mV | 2.30 mV |
| ss_hot | 1.70 mV | 0.63 mV | 0.32 mV | 1.23 mV | 2.21 mV | 2.10 mV |
| ff_hot | 1.53 mV | 0.53 mV | 0.29 mV | 1.23 mV | 2.06 mV | 1.96 mV |

The margin rule asks 2.7 mV. With rppd mismatch drawn the sigma at ss_cold is 2.61 mV (E8), 0.09 mV inside it. The PMOS sources are the largest share left.

## CMRR and PSRR

A common step moves every tail's current through its output conductance onto both fold nodes, and the mirror's current-gain error eps turns it into an output, so A_c / A_d is about 4 g_tail eps / Gm, with half of it in the p and n modes (F1). E lowers g_tail with 20 um tails and eps with 32/10 um mirror bottoms, and the least of 30 samples is 65.1 dB (c, ff_hot), 71.0 dB (p and n) and 73.9 dB (d) over the 11 points, 64.1 dB at VDD/2 + 50 mV and 65.2 dB with ibias at 11 uA (E6, E7). The CMRR runs drew MOS mismatch only.

The PMOS sources hang on VDD through pb, whose diode m14 follows VDD only in part, and E gives 43.0 dB of PSRR at ss_hot against 50 dB (E1). It was not worked on.

## Noise

The same 1/Gm refers the current noise of the PMOS sources, the mirror and the tails to the input, and E gives 80 nV/rtHz to 125 nV/rtHz (E5) against the 40 nV/rtHz row, which is expected to stay open while the pairs' transconductance is a fifth of the present one.

## Current budget

| branch | tt | ff_hot |
|---|---|---|
| ibias diode m11 | 10.0 uA | 10.0 uA |
| pb | 5.7 uA | 5.9 uA |
| bias of vcas | 5.8 uA | 6.0 uA |
| tail bias | 4.6 uA | 4.8 uA |
| vcp | 2.5 uA | 2.7 uA |
| second stage | 133.5 uA | 148.7 uA |
| PMOS sources (four inputs and two folded branches) | 77.9 uA | 82.4 uA |
| total | 239.9 uA | 260.6 uA |

The supply keeps the margin row's 270 uA at ff_hot, and takes 285.8 uA with ibias at 11 uA against the own row's 300 uA (E2). M9's width sets da, and da against db sets the systematic offset, which E holds to 1.69 mV and the shifter's error to 1.74 mV at their worst (E1).

## Area

E's gates cover 14628 um2 against the present 3243 um2 (E11), most of it in the 20 um tails, and the area row (5000 um2) stays open.

## Sizing

The sizer sizes both first stages from the same specification. For the new one its knobs are the input W and L, the tails' length and density, R, the fold current, the PMOS sources' gm/ID and area, the mirror's size, rc, Cc and the second stage. Its model solves the operating point of the folded stage from the tables, stamps the nodal model from the cell's devices, and predicts the inverter's range from the tails' headroom and output conductance and the pair's linear range, held against the inverter bench within a stated tolerance with one point worked by hand in a test. The inverter, shifter and range benches join its verification rounds, and their rows are held after the binding rows. Its mismatch passes must draw rppd mismatch as sign-off does: the header of `ddasizer.sim` loads the resistor section without mismatch, while the decks that sign-off runs load `res_CORNER_mismatch`.

## Sign-off

The inverter, shifter and psrr benches join sign-off with 30 mismatch samples at every corner, 630 runs after extraction. Sign-off's spec stage took 1421 s on two cores at commit 943794c (README, section Use), nearly all of it in its 1977 mismatch samples, one ngspice process each. What the three benches add after extraction has not been measured. A schematic inverter run takes 0.66 s (F10), and the cost must be measured before the rows are written, because the integrator and the BOR must fit beside them.

## Rows expected open

| row | why |
|---|---|
| dyn_range_mv at ss_cold and sf, 1.08 V, -40 C | the tail under the falling input leaves saturation near 0.12 V of input, and moving that point costs the headroom rule |
| slew_fall_vus | the ringing of the loop, until it is mended |
| noise_nv | current noise of the sources referred through a fifth of the present transconductance |
| psrr_db | pb follows VDD only in part |
| swing_low_v, swing_high_v | the output stage, a separate piece of work |
| area_um2 | 14628 um2 of gate before any wiring |
