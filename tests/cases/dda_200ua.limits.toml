kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 125
res = "wcs"
cap = "wcs"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
cap = "wcs"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 125
res = "bcs"
cap = "bcs"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.32
temp = -40
res = "bcs"
cap = "bcs"

[[corner]]
name = "sf"
process = "sf"
vdd = 1.2
temp = 27

[[corner]]
name = "fs"
process = "fs"
vdd = 1.2
temp = 27

[[spec]]
name = "gain_db"
figure = "ac.gain_db"
min = 50
unit = "dB"
about = "open-loop DC differential gain, inputs at VDD/2, 0.5 pF load"

[[spec]]
name = "gbw_mhz"
figure = "ac.gbw_mhz"
min = 30
unit = "MHz"
about = "unity-gain frequency of the open-loop gain, 0.5 pF load"

[[spec]]
name = "pm_deg"
figure = "ac.pm_deg"
min = 55
unit = "deg"
about = "phase margin at the unity-gain frequency, 0.5 pF load"

[[spec]]
name = "idd_ua"
figure = "op.idd_ua"
max = 200
unit = "uA"
about = "supply current plus the bias current fed into ibias"

[[spec]]
name = "vos_sigma_mv"
figure = "offset.vos_mv"
max = 3
unit = "mV"
about = "input offset of the unity-gain follower, sigma over mismatch samples"
samples = 100
statistic = "sigma"
corners = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "sf", "fs"]
reason = "mismatch is sampled at every corner of the specification"

[[spec]]
name = "cmrr_p_db"
figure = "cmrr.cmrr_p_db"
min = 55
unit = "dB"
about = "differential gain over the gain from a common step on vpp and vpn"
samples = 30
corners = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "sf", "fs"]
reason = "mismatch is sampled at every corner of the specification"

[[spec]]
name = "cmrr_n_db"
figure = "cmrr.cmrr_n_db"
min = 55
unit = "dB"
about = "differential gain over the gain from a common step on vnp and vnn"
samples = 30
corners = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "sf", "fs"]
reason = "mismatch is sampled at every corner of the specification"

[[spec]]
name = "cmrr_c_db"
figure = "cmrr.cmrr_c_db"
min = 55
unit = "dB"
about = "differential gain over the gain from a common step on all four inputs"
samples = 30
corners = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "sf", "fs"]
reason = "mismatch is sampled at every corner of the specification"

[[spec]]
name = "cmrr_d_db"
figure = "cmrr.cmrr_d_db"
min = 55
unit = "dB"
about = "differential gain over the gain from opposite common steps on the two ports"
samples = 30
corners = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "sf", "fs"]
reason = "mismatch is sampled at every corner of the specification"

[[spec]]
name = "vos_sys_mv"
figure = "offset.vos_abs_mv"
max = 2
unit = "mV"
about = "magnitude of the systematic input offset, no mismatch"
stretch = true

[[spec]]
name = "slew_rise_vus"
figure = "tran.slew_rise_vus"
min = 25
unit = "V/us"
about = "rising slew rate of the unity-gain follower, 0.4 V step, 0.5 pF"
stretch = true

[[spec]]
name = "slew_fall_vus"
figure = "tran.slew_fall_vus"
min = 25
unit = "V/us"
about = "falling slew rate of the unity-gain follower, 0.4 V step, 0.5 pF"
stretch = true

[[spec]]
name = "cmir_low_v"
figure = "range.cmir_low_v"
max = 0.5
unit = "V"
about = "lowest input common mode at which the DC gain is within 6 dB of its value at VDD/2"
stretch = true

[[spec]]
name = "cmir_high_v"
figure = "range.cmir_high_v"
min = 1.0
unit = "V"
about = "highest input common mode at which the DC gain is within 6 dB of its value at VDD/2"
stretch = true

[[spec]]
name = "swing_low_v"
figure = "range.swing_low_v"
max = 0.15
unit = "V"
about = "lowest output at which the DC gain is within 6 dB of its value at VDD/2"
stretch = true

[[spec]]
name = "swing_high_v"
figure = "range.swing_high_v"
min = 1.05
unit = "V"
about = "highest output at which the DC gain is within 6 dB of its value at VDD/2"
stretch = true

[[spec]]
name = "dyn_range_mv"
figure = "inverter.dyn_range_mv"
min = 200
unit = "mV"
about = "input amplitude about VDD/2 at which the DDA inverter error reaches 1 %"
stretch = true

[[spec]]
name = "inv_gain_err_pct"
figure = "inverter.gain_err_pct"
max = 1
unit = "%"
about = "magnitude of the DC gain error of the DDA voltage inverter"
stretch = true

[[spec]]
name = "shift_err_mv"
figure = "shifter.shift_err_mv"
max = 3
unit = "mV"
about = "magnitude of the error of the DDA level shifter for a 100 mV shift"
stretch = true

[[spec]]
name = "rout_ohm"
figure = "rout.rout_ohm"
max = 200
unit = "Ohm"
about = "output resistance of the unity-gain follower at 100 kHz"
stretch = true

[[spec]]
name = "psrr_db"
figure = "psrr.psrr_db"
min = 50
unit = "dB"
about = "rejection of a VDD ripple at 1 kHz, referred to the input"
stretch = true

[[spec]]
name = "noise_nv"
figure = "noise.noise_nv"
max = 40
unit = "nV/rtHz"
about = "input-referred noise density at 1 MHz"
stretch = true

[[spec]]
name = "area_um2"
figure = "dda.area_um2"
max = 5000
unit = "um2"
about = "area of the DDA layout"
stretch = true

