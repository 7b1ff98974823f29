Design review
=============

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
     - The ac rows are held at sf and fs, 1.08 V, -40 C and 125 C by rows of the project's own configuration. The CMRR rows and the sizer's headroom check must add the same points.
     - gain_db_skew_low, gbw_mhz_skew_low and pm_deg_skew_low in the dda configuration, headroom study bench. CMRR open with the cmrr bench.
   * - S6
     - major for the release
     - The plan leaves the resistor trim to the next release, while the R and f0 rows can only close with it and no release may be cut with an open row.
     - The trim moves into the resistor and integrator step, with trim pins and switched segments that move R both ways with vg at VDD, and a rule in the benches for choosing the code at each corner.
     - Open, with the resistor. The rule is kept in the pending row of the trim.
