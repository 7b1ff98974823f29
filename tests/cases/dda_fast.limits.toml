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
min = 500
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
max = 300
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
