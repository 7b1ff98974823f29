Design review
=============

Review of the plan
------------------

The design review of the architecture made twelve findings before any design work. Each is listed below with the fix that the plan took and what in this project covers it. A finding whose part is not built yet is open, with the part of the project that will cover it.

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
     - ac bench at all 7 corners after extraction, and at sf and fs at 1.08 V. ``ddasizer check dda`` holds the full model's GBW and phase margin against ngspice at all 7 corners, and a unit test works the second pole by hand.
   * - R2
     - critical
     - CMRR has a systematic part. A common step moves both first-stage nodes by about 1/(gm7 R_tail), which left the c mode near 50 dB at ss_hot before any mismatch.
     - The tails are 8 um long, and M9 runs at a higher current density than the mirror, so that the first-stage output sits slightly below the diode node and the two parts of the common-mode gain cancel in the main. The input devices keep 105 mV over vdsat at ss_hot. The reports CMRR without and with mismatch and DDA attempts give the runs.
     - cmrr bench, 30 mismatch samples at all 7 corners and at sf and fs at 1.08 V, after extraction. The least value is 55.8 dB (c mode at fs, 125 C, 1.08 V).
   * - R3
     - major
     - A1 <= gm1/(2 gds1) is about 20 dB at ss_hot, so 27 dB per stage is out of reach, and a long M9 puts the second pole below GBW.
     - Cascoded M10 with its bias made on chip, a short M9, a first stage of about 20 dB, gain checked at every hot corner.
     - ac bench at ss_hot and ff_hot after extraction, and gain_db_skew_low at fs and sf, 1.08 V, 125 C. The crossing ff, 125 C, 1.08 V and the sizer test are open.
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
     - offset bench, 100 mismatch samples at all 7 corners and at sf and fs at 1.08 V, after extraction (1.58 mV sigma at most, with 96 um2 inputs). ``ddasizer check dda`` holds the Pelgrom budget to 50 samples at each corner within 25 % (it was 9 % to 10 % low). The factuo and dL terms are not in the budget yet.
   * - R12
     - minor
     - The tail had about 0.15 V of VDS at ss_cold, 15 mV over vdsat.
     - Tails at gm/ID of about 17.
     - Not met. The headroom study bench gives the tails 35 mV over vdsat at ss_cold and 38 mV at ss_hot, because they mirror the same diode as the sink. Wider tails in weaker inversion raised their output conductance in a schematic run (report DDA attempts). The sizer's headroom test is open.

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
     - Skewed transistors are allowed at 1.08 V but run in CI only at 1.2 V. At fs, 1.08 V and 125 C the input devices keep 94 mV over vdsat, less than at ss_hot (124 mV) and under the 100 mV of the CMRR budget.
     - The ac, offset and CMRR rows are held at sf and fs, 1.08 V, -40 C and 125 C by rows of the project's own configuration. The sizer's headroom check must add the same points.
     - The rows named with _skew_low in the dda configuration, and the headroom study bench. The sizer's check is open.
   * - S6
     - major for the release
     - The plan leaves the resistor trim to the next release, while the R and f0 rows can only close with it and no release may be cut with an open row.
     - The trim moves into the resistor and integrator step, with trim pins and switched segments that move R both ways with vg at VDD, and a rule in the benches for choosing the code at each corner.
     - Open, with the resistor. The rule is kept in the pending row of the trim.
