# Sizing

`ddasizer size` writes a record in three passes, a first cut, a search on the model and verification on the benches with two mismatch passes (README, section Sizing). Besides the DDA it was run on the points of our own below. The committed record misses the headroom rule on the cascode m12 in ngspice, and two changes of the sizer were tried and not taken.

## Points of our own

The specifications below are in `tests/cases/`. `make cases` sizes the 1 pF point in CI.

| specification | load | result |
|---|---|---|
| `dda_1pf.limits.toml`, the rows of the specification with GBW at least 30 MHz | 1 pF (`--load 1p`) | exit code 3 after both mismatch passes, cmrr_d_db 54.79 dB at ss_hot, derated, against 55, a listed miss of `tests/cases/dda_1pf.misses`. `make cases` sizes the point again and fails unless it ends with exactly that line |
| `dda_low.limits.toml`, supply current at most 130 uA, GBW at least 25 MHz, the other rows as the specification's | 0.5 pF | exit code 3 after both mismatch passes, cmrr_p_db 51.98 dB and cmrr_c_db 51.76 dB at ss_hot, cmrr_d_db 49.87 dB at ss_cold, each derated |
| `dda_60ua.limits.toml`, supply current at most 60 uA, GBW at least 8 MHz | 0.5 pF | exit code 3, idd_ua 60.66 uA at ff_hot, vos_sigma_mv 3.03 mV at ss_hot, cmrr_p_db 54.74 dB and cmrr_c_db 54.29 dB at ff_hot, cmrr_d_db 53.26 dB at ss_cold, each derated |
| `dda_200ua.limits.toml`, supply current at most 200 uA, GBW at least 30 MHz | 0.5 pF | sized, least margin 0.02 (cmrr_c_db) |
| `dda_600ua.limits.toml`, supply current at most 600 uA, GBW at least 55 MHz | 0.5 pF | exit code 3, cmrr_p_db 53.68 dB and cmrr_d_db 54.15 dB at ss_hot, derated |
| `dda_fast.limits.toml`, 500 MHz at 300 uA | 0.5 pF | exit code 3 after the model passes, with seven rows that the model misses past its tolerance (GBW 334.6 MHz at tt), and `tests/test_size.py` runs an equal point and checks that an existing record is left untouched |

The three points across a decade of current (60 uA, 200 uA and 600 uA) were each sized once, by the sizer of commit c938b40, and are not run in CI. At 60 uA the first cut spends what the supply row leaves after the 20 uA of the two bias branches, and the search then finds too little current for the other rows, so the supply row itself is missed by 1 %.

### The 1 pF point

The 1 pF point was met up to commit e5935c1 with a least margin of 0.49 on the d mode. The run `signoff run tests/cases/dda_1pf.toml --only spec` at commit bd17b2e held that record on the schematic at the 7 corners.

| figure | worst value | at |
|---|---|---|
| gain_db | 56.6 dB | ss_hot |
| gbw_mhz | 33.7 MHz | ss_hot |
| cmrr_d_db | 56.5 dB | ss_hot |
| pm_deg | 69.2 deg | ff_cold |
| idd_ua | 263 uA | ff_hot |
| vos_sigma_mv | 1.74 mV | ss_hot |

With the benches' node sets and tighter tolerance (commit bd7c403) round 2 ended with a least margin of 0.65 on the supply current, where it had ended with 0.61 on the phase margin. The search after the first mismatch pass then took another path, and the point now misses its d mode by 0.21 dB. That search already expected a least margin of -0.05, where the old one expected -0.12 and then measured 0.49, so the point sits at the edge of what two mismatch passes can reach, and the old pass was not a margin. The record of commit bd17b2e and its configuration were removed with the point's pass.

### The low-power point

With straight lines along VDS the low-power point missed only cmrr_d_db, with 53.58 dB. Before the lookup along VDS changed, the same check on the schematic as for the 1 pF point, with the low-power point's CMRR rows at 50 dB, was run once outside CI and met every row, with CMRR d 52.7 dB at ss_cold as its least figure. It was not run again. CI holds the 1 pF point instead.

## Headroom of the cascode

The op bench of every verification round prints VDS over vdsat of every saturated device, and the record keeps the least at each point and every point below the rule. The sizer does not hold the rule on these figures, because the committed record misses it. The record of commit b86a8ef, written by `make size`, gives the figures below for m12.

| point | m12 in ngspice (mV) | m12 in the model (mV) |
|---|---|---|
| ss_hot | 38.5 | 61.5 |
| sf, 1.08 V, 125 C (sf_low_hot) | 36.7 | 53.8 |
| fs, 1.08 V, 125 C (fs_low_hot) | 46.0 | 50.8 |

The run `ddasizer check dda --listed tests/cases/check_misses.toml` at commit bd7c403 gave the same figures in ngspice and in the model. The model's error comes from m16, drawn 0.44 um wide against the tables' 5 um (README, section Tables and model).

A sizer that drew every finger within 4.5 um to 5.5 um, with the current of the vcas branch as a thirteenth knob, was tried and not taken. Its first cut could find no length and current of a one-finger m16 that left m12 more than 1.5 mV at fs_low_hot and 11.0 mV at sf_low_hot while m10 kept its own at the cold points, against 50 mV. With out at VDD/2 the two headrooms add up to VDD/2 - vdsat10 - vdsat12, so vcas only splits them. The VGS of a diode at another length and current density than m12 moves across temperature otherwise than VGS12 + vdsat10 does, and the hot points starve m12 while the cold ones starve m10. The rule needs a bias whose vcas tracks VGS12 plus VDS10 (a replica of m12 over a device in the sink's place). That is a change of the cell's topology, and the rule stays open until then.

## First cut from the rows

A first cut that took the current of each branch from the rows was tried and not taken. It set the tails from the input gm that GBW needs with Cc against the load, the sink from the phase margin, and both from the slew rows, with the supply row held only as a limit.

| point | the first cut from the supply row (committed) | the first cut from the rows |
|---|---|---|
| 60 uA | idd_ua 60.66 uA at ff_hot | 11.7 uA under the supply row, cmrr_d_db 50.69 dB at ss_cold |
| 200 uA | sized, least margin 0.02 | GBW 27.16 MHz, cmrr_d_db 49.86 dB |
| the DDA | sized | GBW 47.29 MHz and cmrr_d_db 52.98 dB at ss_hot |

The budget that the committed first cut fills gives the inputs two to four times the area that the offset row asks, and the CMRR rows under mismatch live on that area. The search after a mismatch pass can move a knob by only 1.22 times. The repair needs the input area sized from the CMRR rows with mismatch as well. A first attempt at that lengthened the inputs to 3 um to 4 um and cost about 20 deg of the model's phase margin. The bias current also stays at the benches' 10 uA, because sign-off runs the benches as they are written.
