Design review
=============

Review of the plan
------------------

The design review of the architecture made twelve findings before any design work (R1 to R12). The review of the revised plan, made after the DDA was signed off, added five more (R13 to R17). Each of the seventeen is listed below with the fix that the plan took and what in this project covers it. A finding whose part is not built yet is open, with the part of the project that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 10 28 28 18

   * - finding
     - severity
     - failing case
     - fix or reason for none
     - covered by
   * - R1
     - critical
     - The stability rule took the output pole alone. The first-stage node carries the gate of M9, so the real second pole is near 110 MHz at tt, and a design sized to the old rule had 40 to 54 deg of phase margin.
     - A full two-stage model with C1, C2, Cc, the Rz zero and pole and the mirror doublet. M9 is short, and the phase margin is measured at ff_cold.
     - ac bench, the loops through vnp and vpn, at all 7 corners after RC extraction, and at sf and fs at 1.08 V. ``ddasizer check dda`` holds the nodal model's gain, GBW and phase margin of both loops against ngspice at all 7 corners (finding W1), and unit tests work the second pole and a two-pole loop by hand.
   * - R2
     - critical
     - CMRR has a systematic part. A common step moves both first-stage nodes by about 1/(gm7 R_tail), which left the c mode near 50 dB at ss_hot before any mismatch.
     - M9 runs at a higher current density than the mirror, so that the first-stage output sits slightly below the diode node and the two parts of the common-mode gain cancel in the main. The sizer predicts each mode's CMRR from the nodal model at the operating point that it solves from the tables, and sets M9's density and the tail length with it. The reports CMRR without and with mismatch and DDA attempts give the runs before the sizer.
     - cmrr bench, 30 mismatch samples at all 7 corners and at sf and fs at 1.08 V, after extraction. On the sized record the least value is 56.9 dB (d mode at ss_hot), in the run ``signoff run signoff/dda.toml`` at commit bd17b2e. ``ddasizer check dda`` holds the predicted CMRR of each mode without mismatch within 3 dB at 27 of 28 comparisons, the largest error being 0.60 dB. The p mode at fs, a deep null at 132.73 dB, is a listed miss (106.25 dB predicted, ``make check`` at commit 02b45c5), and the nodal model gives 132.71 dB there with ngspice's own device values (report Studies).
   * - R3
     - major
     - A1 <= gm1/(2 gds1) is about 20 dB at ss_hot, so 27 dB per stage is out of reach, and a long M9 puts the second pole below GBW.
     - Cascoded M10 with its bias made on chip, a short M9, a first stage of about 20 dB, gain checked at every hot corner.
     - ac bench at ss_hot and ff_hot after extraction, and gain_db_skew_low at fs and sf, 1.08 V, 125 C. The sizer holds gain at every corner and skewed point (55.2 dB at ss_hot after extraction on the sized record of commit bd17b2e). At the crossing ff, 125 C, 1.08 V the gain is 55.50 dB after extraction (``signoff sim signoff/crossings.toml ac`` at commit 1c3acec, report Crossings).
   * - R4
     - critical for the BOR
     - An inverter whose input sits at vss drives its output high, so bor_n rises with VDD before the reference starts and releases reset in a dip.
     - The asserted state needs no bias, and the hysteresis switch defaults to brown-out.
     - Open, with the BOR (unbuilt:cell:bor).
   * - R5
     - major
     - E(s) differs from 1 by under 0.03 dB below w0, so a check there passes a halved GB or a flipped sign.
     - Compare at 10 w0 and 30 w0, with the capacitance of node x included.
     - A unit test holds E(j 10 w0) to eq. 3-7 worked by hand (1.0755 dB at GB = 75 MHz) and shows that a halved GB1 moves it by more than 0.5 dB. The integrator check is open.
   * - R6
     - major
     - The grounded resistor needs VDS = 0 and long channels, which the tables did not cover, and the saturation rule of the sizer has no exit for a triode device.
     - Tables to L = 10 um, VDS from 0 and VSB to 0.8 V, interpolation in 1/L, a named error outside the grid, triode devices exempt from the saturation rule.
     - The tables have these axes, and unit tests probe each axis just inside and just outside. The resistor is open.
   * - R7
     - major
     - One ngspice process for each table point would take about 14 h on 2 cores.
     - One process for each device, corner, L and VSB.
     - A unit test counts 130 processes for one corner. A whole ``ddasizer tables`` run of 910 sweeps took 82 s with 2 workers.
   * - R8
     - major
     - The integrator has no DC path around DDA1, so its output rails on offset in about half the samples.
     - A DC servo in the bench only, with its levels printed.
     - Open, with the integrator.
   * - R9
     - major (stretch row)
     - Each pair carries the whole signal in a DDA application, and the pair's linear range limits the inverter error near 0.12 V against 200 mV.
     - The pair is sized from the GBW and the dynamic range together, and the dynamic range stays open where both can't be met.
     - Open, with the inverter bench (stretch:dda:dyn_range_mv).
   * - R10
     - minor (stretch rows)
     - The resistor's overdrive is near 0.3 V and R spans 0.55 to 2 times its tt value, which a trim that only raises vg can't correct.
     - Corrected numbers, and a trim that moves R both ways.
     - Open, with the resistor and the trim (unbuilt:next:trim).
   * - R11
     - minor
     - The offset estimate used a mirror ratio of 0.9 where each mirror device carries two input currents, and left out the current-factor and length terms.
     - Larger inputs and the full Pelgrom budget in the sizer.
     - offset bench, 100 mismatch samples at all 7 corners and at sf and fs at 1.08 V, after extraction (1.83 mV sigma at most, with 96 um2 inputs, in the run ``signoff run signoff/dda.toml`` at commit a063061). ``ddasizer check dda`` holds the Pelgrom budget to 50 samples at each corner within 25 % (it was 10 % to 11 % low at commit a063061). The factuo and dL terms are not in the budget yet.
   * - R12
     - minor
     - The tail had about 0.15 V of VDS at ss_cold, 15 mV over vdsat.
     - Tails at gm/ID of about 17.
     - ``ddasizer size dda`` holds every saturated device at vdsat + 50 mV or more at the 7 corners and at sf and fs at 1.08 V, -40 C and 125 C, from the tables. In the model of the sized record of commit bd17b2e the least is 50.0 mV (the sink at ss_cold). The record tuned on the benches had the tails at 55.1 mV and the sink below vdsat at ss_cold in the same model.
   * - R13
     - major
     - Trim groups shorted next to x put their gate capacitance on x. At ss_hot this is 72 fF with the shorted groups beside x and 4 fF with them at the driven end, out of a budget of 160 fF. Segments 0.3 um to 0.5 um wide are predicted up to 23 % off from tables made at 5 um.
     - The switched groups are placed at the inverter end and the segments are near 0.2 um wide. Cx is counted at the code chosen at each corner, and R is predicted at the drawn width.
     - Open, with the resistor and its trim (unbuilt:next:trim). The rgnd bench is to print the chosen code at every corner, and a run is to print the capacitance of x at the codes of ss_hot and ff_cold.
   * - R14
     - major
     - With GB taken from the model, a GB 20 % low, which is still inside the GBW tolerance, moves E(s) by 0.35 dB at 10 w0 and by 1.27 dB at 30 w0. Both exceed the tolerances of 0.3 dB and 1 dB, and a correct model would fail the check.
     - E(s) is predicted from the GBW simulated for each DDA at the same corner and from the extracted Cx.
     - Open, with the integrator check and its planted half-GB patch (unbuilt:cell:integrator).
   * - R15
     - critical for the sizer
     - The sizer's third pass had no stop rule and could not judge the mismatch rows. The second cut meets every binding row on the schematic without mismatch, with only 0.3 dB of c-mode CMRR and 1.8 % of GBW to spare. A sizer would stop there, and the CMRR row of 30 samples would then fail after extraction.
     - Schematic figures are derated by the measured loss on extraction, and a row passes only under the margin rule of the plan (section Verification). The mismatch rows are held last, at the sample counts of the specification. The sizer's budget is 10 runs a corner and two mismatch passes, and the signed-off record is kept until a new one passes ``signoff run``.
     - ``ddasizer size dda`` (its runs per point and mismatch passes are in the record), and ``signoff run signoff/dda.toml`` on the sized record, which passed. Six margin rows are met and gate CI. gbw_mhz_margin, idd_ua_margin and cmrr_d_db_margin are not met, and they are stretch rows of the dda configuration that stand in ``signoff/pending`` with their best figures.
   * - R16
     - major
     - The c-mode cancellation sets the first-stage output 20 mV to 26 mV below the diode node. The input devices whose drains sit on the first-stage output lose half of their 50 mV headroom margin, and a secant step toward more cancellation can take them out of saturation, where the CMRR drops (49.6 dB in the first cut).
     - The headroom rule of those input devices is written on VDD - VSG(M9), and the CMRR step is bounded by it.
     - The sizer solves the first-stage output from M9's VSG and the input currents that balance M8, so the headroom of the input devices on da is taken at that node, and every step of its search is held to the rule at every corner and at sf and fs at 1.08 V. ``signoff run signoff/dda.toml`` on the sized record passed.
   * - R17
     - major for the BOR
     - The trip sigma was 13 mV. When all 100 samples at each of the 7 corners must lie between 0.96 V and 1.04 V, a run passes with a chance of only about 0.23.
     - The trip sigma is budgeted at 10 mV, with the mean within 5 mV of 1.00 V. The budget gives about 0.8 mV of offset to the reference loop and 2 mV to the comparator.
     - Open, with the BOR (unbuilt:cell:bor), and its bor bench with 100 samples at every corner.

Second review of the plan
-------------------------

The second review worked six cases from the plan and the specification without simulation. Each case below was rechecked here, by a short run where the block exists and by reading the plan where it does not. The runs are described in the report Second review: short runs.

.. list-table::
   :header-rows: 1
   :widths: 4 10 28 28 18

   * - case
     - severity
     - failing case
     - fix or reason for none
     - covered by
   * - S1
     - critical for the BOR
     - A current-mode reference can rest with both PNPs off while its mirrors carry current. If start-up and ready both sense mirror current, ready is asserted on a reference near 0.17 V, and the trip point falls to about 0.33 V.
     - Ready and the end of start-up must sense PNP current, not branch current. Start-up is tested with offset of both signs and several initial node voltages at -40 C.
     - Open, with the BOR. The rule is kept in the pending row of the BOR cell.
   * - S2
     - major for the BOR
     - No BOR row has mismatch samples. An offset of about 2.5 mV sigma in the reference loop moves the trip by about 20 mV, so the 0.96 V to 1.04 V window is under 2 sigma.
     - A BOR offset budget and a mismatch bench of 100 samples at every corner, each sample held to the trip rows, with the reference loop and comparator sized from it.
     - Open, with the BOR. The rule is kept in the pending row of the BOR cell.
   * - S3
     - major (stretch row)
     - With NMOS inputs and a diode-connected PMOS load the input devices leave saturation near a common mode of 0.8 V at 1.08 V. The cmhigh run gave 16.0 dB at ss_cold and 17.2 dB at ss_hot at 1.0 V, against about 57 dB at VDD/2.
     - None yet. Meeting cmir_high_v needs a new first stage (for example folded, with PMOS sources holding the input drains near VDD), with the current, CMRR and offset budgets done again.
     - cmhigh study bench. Still open, listed under stretch:dda:cmir_high_v.
   * - S4
     - major for the integrator
     - Capacitance on node x leaves a feedthrough Cx/C in the integrator output. One 48/2 um input of the current DDA adds about 0.15 pF in a follower (cx run), so two put about 0.3 pF on x against 0.17 pF for an 85 deg lag with C = 2 pF.
     - All capacitance at x is held below 0.08 C, so DDA1 and the resistor's inverter use a DDA with small inputs, and the MIM bottom plate goes on v.
     - cx study bench. Open, with the integrator. The rule is kept in its pending row.
   * - S5
     - major
     - Skewed transistors are allowed at 1.08 V but run in CI only at 1.2 V. At fs, 1.08 V and 125 C the input device M1 kept 74.7 mV over vdsat with the record of commit 940c525, less than at ss_hot (105 mV) and under the 100 mV of the CMRR budget. The 94 mV and 124 mV first written here were the margins of M3 with the record from before the report DDA attempts. The record of commit f6ff7d8 kept 64.2 mV and 94.7 mV, and that of commit a063061 keeps 65.8 mV and 94.7 mV.
     - The ac, offset and CMRR rows are held at sf and fs, 1.08 V, -40 C and 125 C by rows of the project's own configuration. The sizer's headroom check must add the same points.
     - The rows named with _skew_low in the dda configuration, and the headroom study bench (``signoff sim signoff/study.toml headroom --schematic --corner fs --at vdd=1.08 --at temp=125``, and ``--corner ss_hot``). The sizer's check is open.
   * - S6
     - major for the release
     - The plan leaves the resistor trim to the next release, while the R and f0 rows can only close with it and no release may be cut with an open row.
     - The trim moves into the resistor and integrator step, with trim pins and switched segments that move R both ways with vg at VDD, and a rule in the benches for choosing the code at each corner.
     - Open, with the resistor. The rule is kept in the pending row of the trim.

Findings of the work
--------------------

Findings made while the DDA was built and signed off, each with the case that showed it, the fix and what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 10 28 28 18

   * - finding
     - severity
     - failing case
     - fix or reason for none
     - covered by
   * - W1
     - critical
     - The ac bench drove vpp open loop with vnp at ac ground, so its path skipped the mirror's diode node. The op and offset benches and the integrator's N port close the loop through vnp, whose drain sits on that node. With a Tian probe in the follower, the extracted layout of commit 940c525 gave 46.2 deg at ff_cold (44.5 deg with wire resistance) where the bench gave 61.4 deg, and the closed follower overshot 24 % on a 10 mV step.
     - The ac bench reads the loop gain of the followers closed through vnp and through vpn with a Tian probe and 0.5 pF on out, and sign-off judges both. The DDA is extracted with wire resistance. The tracks of each row are spread over its height, out is kept off pb and vcas in the bias row, and the mirror, M9 and Cc were sized again (report DDA attempts).
     - ac bench at all 7 corners and at sf and fs, 1.08 V, after RC extraction: 58.4 deg at ff_cold, the least over both loops, in the run ``signoff run signoff/dda.toml`` at commit a063061. ``ddasizer check dda`` predicts the gain, GBW and phase margin of both loops within tolerance at every corner. A unit test holds the closed follower's gain at the loop's crossover to 1/(2 sin(PM/2)) at ff_cold.
   * - W2
     - major
     - The CMRR rows held only near a common mode of VDD/2. With the record of commit 940c525, at fs, 125 C, 1.08 V all inputs 50 mV above VDD/2 gave 46.6 dB in the c mode without mismatch, and at ss_cold 50 mV below gave 49.9 dB, because the tails kept 35 mV over vdsat at ss_cold and the input devices 75 mV at fs, 125 C, 1.08 V.
     - Own rows for the four modes at VDD/2 - 50 mV and + 50 mV, 30 samples at every corner. The bias diode, the tails, M10 and M13 were made twice as wide, so that the tails keep at least 55 mV over vdsat. The record of commit bd17b2e meets the rows, and they gate CI.
     - cmrr bench with dcm at -0.05 and 0.05. In the run ``signoff run signoff/dda.toml`` at commit a063061 the least values over 30 samples were 54.2 dB (p), 53.8 dB (n) and 51.3 dB (c), all at ss_cold and VDD/2 - 50 mV, and 55.5 dB (d). At commit bd17b2e they were 58.4 dB (p), 57.0 dB (n) and 57.2 dB (c) at ss_cold and 55.9 dB (d) at ss_hot, all at VDD/2 - 50 mV. The headroom study bench gives the margins.
   * - W3
     - major
     - The mirror was drawn m7 m8 m8 m7 in one row with one dummy finger a side and off centre in its N-well, and M9, whose current density against the mirror's sets the c-mode null, had no dummies. The kit's Monte Carlo has no stress or well-proximity terms, so no sample run shows this.
     - The mirror is drawn in two rows, m7 m8 over m8 m7, with two dummy fingers a side, centred in its well, and M9 has two dummy fingers a side. The centroid check on the GDS covers the mirror pair and the tail pair.
     - ``ddasizer centroid dda`` on every layout. Unit tests place a pair 49 nm and 51 nm apart in both orders, and a layout with both mirror rows in the same order fails.
   * - W4
     - major
     - The record drew the sink M10 as 272/4 um in 20 fingers of 13.6 um, where the kit's PCell parameters allow at most 10 um in one finger, and neither the record check nor the generator refused it. The kit's model takes the width of one finger into the current per um and into its change over the corners, so the c-mode null rested on that finger width: the same M10 in 32 fingers of 8.5 um carried 17 % less current at ss_cold, and the c mode fell to 50.8 dB.
     - The record check holds every size to the kit's range for its device (README). M10 is 340/5 um in 34 fingers of 10 um, 5 um long against the 4 um of the bias diode M11, so that its current rises from ss_cold to fs, 125 C, 1.08 V about as little as before, and M9 is 55.2 um (report DDA attempts, section The sink within the kit's finger width).
     - ``tests/test_record.py`` holds each limit with a case just inside and just past it, and compares the limits with the kit's PCell parameters. cmrr bench over 30 samples after RC extraction: 56.2 dB at ss_cold and 57.0 dB at fs, 125 C, 1.08 V in the c mode, in the run ``signoff run signoff/dda.toml`` at commit a063061.


Audit of the sized DDA in its uses
----------------------------------

After the sizer's first record was signed off, one reviewer worked the cell as the reference paper uses it (inverter, level shifter, follower on one input), on the schematic and after RC extraction. Its four findings are listed below with what now covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 10 28 28 18

   * - finding
     - severity
     - failing case
     - fix or reason for none
     - covered by
   * - U1
     - critical for the integrator
     - The inverter holds 1 % over 36.1 mV at tt, 34.6 mV at ss_hot and 28.4 mV at ss_cold against 200 mV. The tails split the pair currents when the two pairs sit 0.1 V to 0.2 V apart, and with ideal tails the range is 136 mV.
     - A first stage of degenerated split-tail pairs into a folded cascode, set out in the design note DDA first stage for the paper's uses and under review. At ss_cold no input pair reaches 200 mV at 1.08 V, so the row is expected to stay open there.
     - inverter bench at every corner after extraction, stretch row dyn_range_mv (28 mV at ss_cold, ``signoff run signoff/dda.toml`` at commit a89223e). The study ``doc/reports/studies/first_stage/`` gives 128 mV to 228 mV on the schematic for the new stage (run R1).
   * - U2
     - major
     - M16 is drawn 0.44 um wide from tables swept at 5 um. M12 keeps 36.7 mV over vdsat at sf, 1.08 V, 125 C where the model says 53.8 mV.
     - The op bench of the check and of the sizer's rounds prints VDS - vdsat of every saturated device, and the check holds the model against it within 10 mV. The tables at the drawn width and a cascode bias that tracks the sink are not built yet.
     - ``make check`` with 26 listed misses on m10, m12 and m15, the record's ``headroom_mv_below_rule_ngspice``, and the own rows ``stretch:dda:headroom_mv`` and ``stretch:dda:headroom_model_mv`` of ``signoff/pending``.
   * - U3
     - major
     - With ibias 10 % low GBW is 47.9 MHz at ss_hot, and 10 % high the supply is 315.5 uA at ff_hot, after extraction.
     - Own rows with ibias at 9 uA and 11 uA. Gain, phase margin and the four CMRR modes over 30 samples at ss_hot and ss_cold gate CI. GBW and the supply are stretch rows, because the sizer does not size for the bias tolerance yet.
     - ac, op and cmrr benches with ``at = {ibias = ["9u", "11u"]}`` in ``signoff run signoff/dda.toml`` at commit 6307647: GBW 47.65 MHz at ss_hot (9 uA) and 309.7 uA at ff_hot (11 uA), both in ``signoff/pending``, and the d mode 56.15 dB at ss_hot (11 uA) the least CMRR.
   * - U4
     - minor (stretch row)
     - PSRR at 1 kHz is 49.5 dB to 50.5 dB over 30 samples at ss_hot against 50 dB, a cost of M9's higher current density.
     - The psrr row is held without mismatch so far, and the bench joins sign-off with samples together with the new first stage.
     - psrr bench at every corner after extraction, stretch row psrr_db (49.4 dB at ss_hot, ``signoff run signoff/dda.toml`` at commit a89223e).

Review of the first stage
-------------------------

The design note DDA first stage for the paper's uses proposed degenerated split-tail NMOS pairs into a folded cascode (candidate C of the study ``doc/reports/studies/first_stage/``). One reviewer who had no part in it worked the cases below on the schematic, with the kit's MOS mismatch and fixed seeds, and found that C does not go forward as written. The scripts and netlists of each run are kept in ``doc/reports/studies/first_stage/review/``, whose README gives the command of every figure. The second iteration of the study answers the findings, and a finding is closed only by a run of the stage that is finally built.

.. list-table::
   :header-rows: 1
   :widths: 4 10 28 28 18

   * - finding
     - severity
     - failing case
     - fix or reason for none
     - covered by
   * - F1
     - critical
     - CMRR with mismatch misses the binding rows. The least of 30 samples at ss_cold is 40.3 dB in the c mode, 46.4 dB (p), 45.3 dB (n) and 58.0 dB (d), and the c mode misses 55 dB at every corner and skewed point, where the present cell keeps 59.3 dB. A common step moves each tail's current through its output conductance onto both fold nodes, and the mirror's current-gain error eps turns it into an output, A_c / A_d of about 4 g_tail eps / Gm. The note had put the common-mode gain on the tails' match.
     - Budget the CMRR with mismatch by that relation. Take the tails' common-mode current out before the mirror (a tail regulated by a replica of the input common mode), or make the mirror far more exact (eps under 0.39 % in the worst of 30 samples for 58 dB at ss_cold).
     - Open. ``mc.py cmrr`` at the 7 corners and 4 skewed points, 30 samples. The note corrected (section CMRR and PSRR).
   * - F2
     - major
     - The offset referral (dI / I) I R with I R = 0.25 V is wrong for every source. Injected currents give I_k / Gm of 0.526 V for the PMOS sources, 0.180 V for the mirror bottoms and 0.136 V for the tails at tt. Most of C's offset comes from the 2/1 um mirror bottoms, not from the PMOS sources: sixteen times their area alone takes the sigma from 8.2 mV to 3.7 mV to 4.1 mV.
     - The offset as the root sum of (dI / I)_k I_k / Gm (R / 2 for the tails), sized with the kit's mismatch, the mirror bottoms first.
     - Open. ``inject.py``, ``budget.py``, ``mc.py offset`` with the bottoms and the sources enlarged apart. The note corrected (section Offset budget).
   * - F3
     - major
     - The 2.46 mV of the variant with larger load devices was a 30-sample figure at tt. Over 100 samples it is 2.61 mV to 3.31 mV, which misses the 3 mV row at ss_cold and ff_cold, and C itself gives 8.20 mV at ss_cold.
     - Quote the offset over 100 samples at every corner and skewed point.
     - Open. ``mc.py offset`` with 100 samples, ``subset.py``. The note corrected.
   * - F4
     - major
     - The phase margin at ff_hot is 57.2 deg on both loops, below the margin rule's 60 deg, and 55.8 deg at the crossing ff, 1.08 V, 125 C. The fold pole follows gm19, which falls with temperature, so it comes closest to the GBW at ff_hot (3.2 times), not at ff_cold.
     - Hold the phase margin at ff_hot and at the crossing, with the fold pole near five times the GBW at ff_hot.
     - Open. ``review.py --benches ac`` at 11 points, ``poles.py``. The note corrected (section Gain, bandwidth and stability).
   * - F5
     - major
     - The diode-side mirror cascode m21 is in triode at ff_hot (-66 mV), fs_low_hot and sf_low_hot. Its drain is the gate of m23, so VDS21 + VDS23 = VGS23, and no bias of its gate can give both devices the rule.
     - A mirror whose diode side does not stack within one VGS, or an exemption of m21 written with its reason and held by the offset and CMRR runs.
     - Open. ``review.py --benches op`` at 11 points, ``hand3.py``.
   * - F6
     - major
     - The note listed the headroom breaches at ss_hot only. The PMOS sources keep 15 mV to 28 mV at ff_hot and at sf and fs at 1.08 V, 125 C, and m23 39 mV to 46 mV at the skewed points. At ff_hot no vcp gives both m17 and m19 the rule with C's M9, and a narrower M9 puts m22 in triode at ss_hot, so da has a window at every point.
     - vcp from a replica of m17 and m19, da held inside its window at every corner and skewed point, and the rule held on ngspice's figures.
     - Open. ``review.py --benches op`` at 11 points with M9 at 16.25 um to 130 um. The note corrected (section Headroom budget).
   * - F7
     - major
     - shift_err_mv is 4.14 mV at ff_hot against 3 mV, and the systematic offset 4.16 mV there and 2.24 mV at ff_cold against 2 mV. da sits 0.40 V above db, and the offset moves about 9.4 mV per volt of that difference.
     - Hold da near db across the corners, which also serves F6, or list the rows open.
     - Open. ``review.py --benches offset,shifter`` at 11 points with the M9 variants.
   * - F8
     - major
     - The note's argument that no NMOS pair reaches 200 mV of inverter range at ss_cold took the quiescent VGS. At +200 mV the low input carries 3.64 uA and its source sits at 65.6 mV. With C's own tail bias and rp, rn of 60 um the range is 200 mV at ss_cold (176 mV at tt), and of 70 um at least 200 mV at six corners.
     - Treat the row as a trade of I R against the tails' bias over the resistor corners, searched by the sizer and checked with rppd mismatch.
     - Open. ``run.py --limits c``, ``hand1.py``, ``review.py --benches inverter`` with the resistor variants. The note corrected.
   * - F9
     - minor
     - With ibias at 11 uA the supply is 317.5 uA at ff_hot, against the own row's 300 uA, and the note's budget left that row out.
     - The second stage gives up at least 19.2 uA at 10 uA (the 270 uA margin row) and 17.5 uA at 11 uA.
     - Open. ``review.py --ibias 1.1e-05 --benches op``. The note corrected (section Current budget).
   * - F10
     - minor
     - Figures without their run. The present cell with ideal tails gives 126 mV at tt and 120 mV at ss_cold, not 136 mV. The 37.5 MHz is a figure of R1, not R5. The sign-off cost of about 8 min rested on an inverter run time that was not measured.
     - Each figure names its run, or is measured.
     - ``review.py --benches inverter`` on the present cell with ideal tails. The note corrected.

Review of candidate E
---------------------

The design note was written anew around candidate E, the second iteration of the study, which answers F1 to F10 on the schematic. A second reviewer who had no part in it worked the note through the study's netlists and found that E does not go forward either. The scripts and netlists of each run are kept in ``doc/reports/studies/first_stage/review_e/``, whose README gives the command of every figure.

.. list-table::
   :header-rows: 1
   :widths: 4 10 28 28 18

   * - finding
     - severity
     - failing case
     - fix or reason for none
     - covered by
   * - G1
     - major
     - The headroom rule fails off the transistors' passive corner, because the drop across rc from db to nm follows the rppd sheet resistance while the VGS it is set against does not: m24 21 mV and m23 24 mV with ss transistors and bcs passives at 1.08 V, -40 C, and m24 37 mV at ss_cold with typical passives.
     - A drop from db to nm that tracks a VGS (a MOS level shift, or a replica of m21 over m23), and the passive crossings run in the study and in the sizer's headroom check.
     - Open. ``review.py`` at the passive crossings (op, ac, inverter, offset).
   * - G2
     - major
     - With rppd mismatch the offset sigma at ss_cold is 2.61 mV over seeds 1 to 100, 2.86 mV over seeds 101 to 200 and 2.74 mV over all 200, so the margin row (2.7 mV) is not held. The note's 0.09 mV of margin was below the sampling error of a 100-sample sigma. Drawing rppd mismatch also changes every MOS sample, so the rise can't yet be put on one resistor.
     - Size for about 2.4 mV, and find the resistor behind the rise by setting mm_ok=0 on one at a time.
     - Open. ``mc.py offset`` at ss_cold over 200 samples with and without rppd mismatch, and with mm_ok=0 on rp, rn and rc.
   * - G3
     - major
     - GBW and phase margin lean on the capacitance of the source nodes s1 to s4, which the layout will set: 100 fF on each gives 63.3 deg at ff_hot and 150 MHz at ff_cold, and 300 fF gives 14.0 deg at ff_cold. The zero that this capacitance makes across R carries part of E's margin.
     - Set the zero with a drawn capacitor across rp and rn, or a split R, so that the wiring is a small share of it, and bound the s-node capacitance in the ac bench.
     - Open. ``review.py --benches ac`` with 30 fF, 100 fF and 300 fF on each source node.
   * - G4
     - major
     - The loop is not one-pole below the crossover. The mirror's doublet at 3 MHz to 4 MHz halves the loop gain there: at ss_hot |L| f is 40.8 MHz at 0.1 MHz and 25.4 MHz at 5 MHz, against a GBW of 55.1 MHz that the source-node zero lifts back. The integrator's check at 10 w0 and 30 w0 takes GB from the simulated GBW and would be off by an estimated 0.5 dB and 3.5 dB against its 0.3 dB and 1 dB.
     - The mirror's pole above the crossover (bottoms with less gate, or nm driven from a low-impedance node), or GB for E(s) taken from |L| f at the check frequency.
     - Open. |L| f from the ac bench's ``loop_vnp.txt`` at tt, ss_hot, ff_hot and ss_cold.
   * - G5
     - major
     - A 10 mV step settles to 0.1 % in 196 ns to 311 ns with a 45 ns tail, where a one-pole loop at 74 MHz would take about 15 ns, and a 0.4 V step at ss_cold overshoots 61 % rising and 57 % falling. The tran bench's fall figure of 0.6 V/us is the edge spike at tt, which falls 155 mV within 1.6 ns of its peak.
     - Mend G4, which removes the slow tail, and trace the edge spike with ideal tails at ss_cold.
     - Open. ``settle.py`` with 10 mV and 0.4 V steps at tt, ss_cold, ss_hot and ff_hot.
   * - G6
     - minor
     - The note's bound on the range at ss_cold (4.4 Ut for a tail in weak inversion) does not describe E's tails, which run in moderate inversion: at the 1 % point the upper tail device has 84 mV of VDS against 104 mV of vdsat and the tail current is down 3.5 %. Shorter R alone (55 um) reaches 204 mV at ss_cold, but costs the phase margin (51.8 deg at ff_hot) and the range at tt and sf, 1.08 V, -40 C.
     - The row restated as limited by the tails' output conductance at low VDS, traded against the phase margin.
     - Open. ``tails.py``, ``hand_tail.py`` and ``review.py`` with rp and rn at 45 um, 55 um and 66 um.
   * - G7
     - minor
     - The offset budget leaves out the sinks m38 and m40 that set the balance of da against db, about 0.17 mV by hand at ss_cold.
     - Add them and the rppd term to the budget.
     - Open. The budget script of the study.
