# DDA attempts

This report lists the changes of `designs/dda.json` that were tried to close the binding rows of the DDA, with the runs that measured them. Every binding row is now met after extraction at all 7 corners and over its mismatch samples, so no row of the DDA specification is left pending for the reasons below.

## Starting point

The first layout (24/4 um tails, 16/0.5 um mirror, 80/0.5 um M9, 120/4 um sink, Cc 20 x 20 um, Rz 7.5 um) was measured by `signoff run signoff/dda.toml`. It met gain (55.2 dB at ss_hot), GBW (51.3 MHz at ss_hot), phase margin (58.6 deg at ff_cold) and current (243 uA at ff_hot). The phase margin held 3.6 deg over its row, less than the 5 deg that the margin rule asks for, and the c mode of CMRR missed at every corner (report CMRR without and with mismatch, section First sizing).

## Tried on the schematic

Each variant below was written as a copy of the record, turned into a netlist with `ddasizer netlist dda --record COPY --out NETLIST`, and run with `signoff sim CONFIG BENCH --schematic --samples 0`, where CONFIG is a copy of `signoff/dda.toml` whose schematic is that netlist. The c mode and the phase margin are the least values over tt, ss_hot, ss_cold, ff_hot and ff_cold unless a corner is named.

| change from the first sizing | c mode (dB) | GBW at ss_hot (MHz) | PM (deg) | result |
|---|---|---|---|---|
| none | 49.7 | 52.5 | 61.4 | the c mode misses |
| tails 48/4 um | 35.3 at ss_hot | 89.3 | 41.3 at ff_cold | the tails mirror the bias diode, so the tail current doubled |
| tails 40/8 um | 53.8 | 49.3 | 63.0 | longer tails help, GBW misses |
| tails 36/8 um | 59.2 | 44.9 | 65.0 | the c mode is met, GBW misses by 10 % |
| mirror 32/0.5 um | 47.8 at ss_hot | 52.8 | 59.0 at ff_cold | the mirror's current density falls below M9's |
| inputs 72/3 um | 51.3 at ss_hot | 57.6 | 35.6 at ff_cold | the larger input drains lower the mirror pole |
| bias diode, tails, M10 and M13 four times wider | 47.9 at ss_hot | 57.3 | 59.8 at ff_cold | the tail conductance rose from 10.0 to 13.6 uS at ss_hot |
| M9 60 um | 62.9 | 52.3 | 61.3 | systematic offset 3.0 mV |
| M9 72 um | 53.5 | 52.4 | 61.4 | systematic offset 0.9 mV |

The runs with M9 as the only change show that the c mode is set by the ratio of the current densities of the mirror and M9, which also sets the systematic offset. A coordinate search then varied the tail width (at 8 um), M10, M9, Cc, Rz and the mirror width, with the least margin over the rows as its score. It ended at 38/8 um tails in 8 fingers, M10 of 136 um to 144 um, M9 of 80 um to 84 um, Cc of 19 x 19 um, a 10 um Rz and a 15 um mirror. The same tails in 4 fingers carried more current (GBW 60.7 MHz at ss_hot), and their c mode fell to 50.7 dB under mismatch at ss_cold, so the tails keep 8 fingers.

## Current sizing

The record now holds the result of the search, with a 144 um M10 and an 84 um M9. The run `signoff run signoff/dda.toml` gave the figures below after extraction, with the mismatch rows over 100 samples (offset) and 30 samples (CMRR) at each corner.

| row | worst value | at | limit | margin |
|---|---|---|---|---|
| gain_db | 53.7 dB | ss_hot | at least 50 | 3.7 dB |
| gbw_mhz | 53.2 MHz | ss_hot | at least 50 | 6 % |
| pm_deg | 61.4 deg | ff_cold | at least 55 | 6.4 deg |
| idd_ua | 266 uA | ff_hot | at most 300 | 11 % |
| vos_sigma_mv | 1.57 mV | ff_hot | at most 3 | 5.6 dB |
| cmrr_p_db | 62.2 dB | ff_hot | at least 55 | 7.2 dB |
| cmrr_n_db | 60.6 dB | ss_cold | at least 55 | 5.6 dB |
| cmrr_c_db | 58.5 dB | ff_hot | at least 55 | 3.5 dB |
| cmrr_d_db | 58.4 dB | ss_hot | at least 55 | 3.4 dB |

The project's own rows at sf and fs, 1.08 V, -40 C and 125 C are met as well, but the c mode there has the least margin of all: 55.8 dB at fs, 125 C, 1.08 V. The stretch row vos_sys_mv misses (2.35 mV at ss_hot against 2 mV), because the cancellation of the c mode needs the first-stage nodes apart. The tails keep only 35 mV over vdsat at ss_cold, less than the 50 mV of finding R12, and they are not at the gm/ID of about 17 that the plan gives them.
