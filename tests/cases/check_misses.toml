# comparisons of ddasizer check that miss their tolerance on the committed record, each with its cause;
# the check prints them and fails once one of them falls within its tolerance

[[miss]]
corner = "fs"
figure = "cmrr_p_db"
reason = "the p mode sits in a deep null at fs (132.7 dB simulated, 106.2 dB predicted, 78 dB over its row), where the two parts of the common-mode gain cancel almost whole; ngspice's own device values in the same nodal model give 132.7 dB (doc/reports/studies), so the error lies in the tables, whose differences between the two devices of a pair fall below their resolution there"

# headroom of the devices on vcas, set by the narrow m16

[[miss]]
corner = "tt"
figure = "m10_headroom_mv"
reason = "ngspice 98.7 mV, model 82.4 mV: vcas, the VGS of the diode m16 drawn 0.44 um wide, is 622.7 mV in ngspice and 601.1 mV from the 5 um tables, which miss the narrow device's higher VGS"

[[miss]]
corner = "tt"
figure = "m12_headroom_mv"
reason = "ngspice 213.6 mV, model 231.3 mV: vcas, the VGS of the diode m16 drawn 0.44 um wide, is 622.7 mV in ngspice and 601.1 mV from the 5 um tables, which miss the narrow device's higher VGS"

[[miss]]
corner = "tt"
figure = "m15_headroom_mv"
reason = "ngspice 384.5 mV, model 405.3 mV: vcas, the VGS of the diode m16 drawn 0.44 um wide, is 622.7 mV in ngspice and 601.1 mV from the 5 um tables, which miss the narrow device's higher VGS"

[[miss]]
corner = "ss_hot"
figure = "m10_headroom_mv"
reason = "ngspice 122.4 mV, model 101.5 mV: vcas, the VGS of the diode m16 drawn 0.44 um wide, is 711.6 mV in ngspice and 683.2 mV from the 5 um tables, which miss the narrow device's higher VGS"

[[miss]]
corner = "ss_hot"
figure = "m12_headroom_mv"
reason = "ngspice 38.5 mV, model 61.5 mV: vcas, the VGS of the diode m16 drawn 0.44 um wide, is 711.6 mV in ngspice and 683.2 mV from the 5 um tables, which miss the narrow device's higher VGS"

[[miss]]
corner = "ss_hot"
figure = "m15_headroom_mv"
reason = "ngspice 135.6 mV, model 163.2 mV: vcas, the VGS of the diode m16 drawn 0.44 um wide, is 711.6 mV in ngspice and 683.2 mV from the 5 um tables, which miss the narrow device's higher VGS"

[[miss]]
corner = "ss_cold"
figure = "m10_headroom_mv"
reason = "ngspice 83.4 mV, model 50.0 mV: vcas, the VGS of the diode m16 drawn 0.44 um wide, is 647.2 mV in ngspice and 605.2 mV from the 5 um tables, which miss the narrow device's higher VGS"

[[miss]]
corner = "ss_cold"
figure = "m12_headroom_mv"
reason = "ngspice 228.1 mV, model 263.6 mV: vcas, the VGS of the diode m16 drawn 0.44 um wide, is 647.2 mV in ngspice and 605.2 mV from the 5 um tables, which miss the narrow device's higher VGS"

[[miss]]
corner = "ss_cold"
figure = "m15_headroom_mv"
reason = "ngspice 272.0 mV, model 313.3 mV: vcas, the VGS of the diode m16 drawn 0.44 um wide, is 647.2 mV in ngspice and 605.2 mV from the 5 um tables, which miss the narrow device's higher VGS"

[[miss]]
corner = "ff_cold"
figure = "m12_headroom_mv"
reason = "ngspice 344.2 mV, model 355.1 mV: vcas, the VGS of the diode m16 drawn 0.44 um wide, is 554.6 mV in ngspice and 541.3 mV from the 5 um tables, which miss the narrow device's higher VGS"

[[miss]]
corner = "ff_cold"
figure = "m15_headroom_mv"
reason = "ngspice 599.5 mV, model 612.1 mV: vcas, the VGS of the diode m16 drawn 0.44 um wide, is 554.6 mV in ngspice and 541.3 mV from the 5 um tables, which miss the narrow device's higher VGS"

[[miss]]
corner = "sf"
figure = "m10_headroom_mv"
reason = "ngspice 104.5 mV, model 82.0 mV: vcas, the VGS of the diode m16 drawn 0.44 um wide, is 652.5 mV in ngspice and 623.5 mV from the 5 um tables, which miss the narrow device's higher VGS"

[[miss]]
corner = "sf"
figure = "m12_headroom_mv"
reason = "ngspice 209.3 mV, model 233.4 mV: vcas, the VGS of the diode m16 drawn 0.44 um wide, is 652.5 mV in ngspice and 623.5 mV from the 5 um tables, which miss the narrow device's higher VGS"

[[miss]]
corner = "sf"
figure = "m15_headroom_mv"
reason = "ngspice 355.4 mV, model 383.7 mV: vcas, the VGS of the diode m16 drawn 0.44 um wide, is 652.5 mV in ngspice and 623.5 mV from the 5 um tables, which miss the narrow device's higher VGS"

[[miss]]
corner = "fs"
figure = "m10_headroom_mv"
reason = "ngspice 93.1 mV, model 83.0 mV: vcas, the VGS of the diode m16 drawn 0.44 um wide, is 593.7 mV in ngspice and 579.5 mV from the 5 um tables, which miss the narrow device's higher VGS"

[[miss]]
corner = "fs"
figure = "m12_headroom_mv"
reason = "ngspice 218.6 mV, model 230.0 mV: vcas, the VGS of the diode m16 drawn 0.44 um wide, is 593.7 mV in ngspice and 579.5 mV from the 5 um tables, which miss the narrow device's higher VGS"

[[miss]]
corner = "fs"
figure = "m15_headroom_mv"
reason = "ngspice 412.9 mV, model 426.3 mV: vcas, the VGS of the diode m16 drawn 0.44 um wide, is 593.7 mV in ngspice and 579.5 mV from the 5 um tables, which miss the narrow device's higher VGS"

[[miss]]
corner = "sf_low_cold"
figure = "m10_headroom_mv"
reason = "ngspice 82.3 mV, model 55.0 mV: vcas, the VGS of the diode m16 drawn 0.44 um wide, is 623.5 mV in ngspice and 588.7 mV from the 5 um tables, which miss the narrow device's higher VGS"

[[miss]]
corner = "sf_low_cold"
figure = "m12_headroom_mv"
reason = "ngspice 227.6 mV, model 256.9 mV: vcas, the VGS of the diode m16 drawn 0.44 um wide, is 623.5 mV in ngspice and 588.7 mV from the 5 um tables, which miss the narrow device's higher VGS"

[[miss]]
corner = "sf_low_cold"
figure = "m15_headroom_mv"
reason = "ngspice 295.0 mV, model 329.1 mV: vcas, the VGS of the diode m16 drawn 0.44 um wide, is 623.5 mV in ngspice and 588.7 mV from the 5 um tables, which miss the narrow device's higher VGS"

[[miss]]
corner = "sf_low_hot"
figure = "m10_headroom_mv"
reason = "ngspice 123.0 mV, model 107.8 mV: vcas, the VGS of the diode m16 drawn 0.44 um wide, is 688.7 mV in ngspice and 667.2 mV from the 5 um tables, which miss the narrow device's higher VGS"

[[miss]]
corner = "sf_low_hot"
figure = "m12_headroom_mv"
reason = "ngspice 36.7 mV, model 53.8 mV: vcas, the VGS of the diode m16 drawn 0.44 um wide, is 688.7 mV in ngspice and 667.2 mV from the 5 um tables, which miss the narrow device's higher VGS"

[[miss]]
corner = "sf_low_hot"
figure = "m15_headroom_mv"
reason = "ngspice 160.7 mV, model 181.3 mV: vcas, the VGS of the diode m16 drawn 0.44 um wide, is 688.7 mV in ngspice and 667.2 mV from the 5 um tables, which miss the narrow device's higher VGS"

[[miss]]
corner = "fs_low_cold"
figure = "m10_headroom_mv"
reason = "ngspice 70.9 mV, model 55.9 mV: vcas, the VGS of the diode m16 drawn 0.44 um wide, is 565.3 mV in ngspice and 545.3 mV from the 5 um tables, which miss the narrow device's higher VGS"

[[miss]]
corner = "fs_low_cold"
figure = "m12_headroom_mv"
reason = "ngspice 236.8 mV, model 253.1 mV: vcas, the VGS of the diode m16 drawn 0.44 um wide, is 565.3 mV in ngspice and 545.3 mV from the 5 um tables, which miss the narrow device's higher VGS"

[[miss]]
corner = "fs_low_cold"
figure = "m15_headroom_mv"
reason = "ngspice 352.7 mV, model 371.9 mV: vcas, the VGS of the diode m16 drawn 0.44 um wide, is 565.3 mV in ngspice and 545.3 mV from the 5 um tables, which miss the narrow device's higher VGS"
