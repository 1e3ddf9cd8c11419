# Corner crossings

The three sign-off corners move the transistors, the supply, the temperature and the passives together: slow transistors with the low supply, cold and high passives, and fast transistors with the high supply, hot and low passives. The crossings take these apart. Each block's shortest bench and the startup bench run once at six further corners, so that a block that only works when its weaknesses cancel shows up.

| Crossing | Process | vdd | Temperature | Passives |
|---|---|---|---|---|
| slow_high_supply | ss | 1.98 V | -40 C | typical |
| fast_low_supply | ff | 1.62 V | 85 C | typical |
| slow_passives_low | ss | 1.62 V | -40 C | res and cap low |
| fast_passives_high | ff | 1.98 V | 85 C | res and cap high |
| typical_low_supply | tt | 1.62 V | 27 C | typical |
| typical_high_supply | tt | 1.98 V | 27 C | typical |

vref is 0.9 V at every crossing. SKY130 moves resistors and capacitors together, so a crossing gives both low, both high, or both typical.

## Running

`make crossings` builds the netlists, the logic and the extracted first integrator, then runs `signoff run signoff/crossings.toml -j 2`. The configuration holds the rows that these benches print, with the same figures and limits as in the sign-off configuration, and includes no limits file, because the locked one would add its own three corners. `make signoff` runs every configuration in signoff/, so the crossings run in CI as well.

The leaves are simulated from their schematics. The startup bench simulates the drawn first integrator from its extraction (capacitance only, fingers joined), as the sign-off configuration does. oa1_loop instantiates oa1 and cmfb1 directly and simulates their schematics.

The comparator row runs its bench with offset ramps of 8 steps of 0.5 mV (nramp = 8, vramp = 2 mV) instead of 120 steps, because the delay is taken from the first two decisions. At slow_passives_low the delay is 2.7737 ns with either ramp, and the run falls from about 53 s to 7 s.

In the CI run behind the results below (commit ab67c8d), the crossings took 90 s of wall time on 8 cores, the start-up bench at the reference tolerance the longest of its runs.

## Results

Every figure below comes from the run of `signoff run signoff/crossings.toml` in the CI run whose figures the README gives, with OA1 chopped, the drawn int1 of findings T7 to T10 and the start-up bench at the reference tolerance. Every row is met at every crossing.

| Row | Limit | slow_high_supply | fast_low_supply | slow_passives_low | fast_passives_high | typical_low_supply | typical_high_supply |
|---|---|---|---|---|---|---|---|
| oa1_pm (deg) | at least 55 | 81.33 | 79.75 | 80.19 | 85.12 | 82.90 | 81.58 |
| oa1_cm_pm (deg) | at least 55 | 127.43 | 127.11 | 127.72 | 123.44 | 127.88 | 128.69 |
| oa2_pm (deg) | at least 55 | 77.73 | 79.90 | 76.65 | 80.79 | 79.27 | 79.09 |
| oa2_cm_pm (deg) | at least 55 | 77.85 | 79.18 | 75.91 | 80.36 | 78.87 | 78.69 |
| comparator_delay (ns) | at most 20 | 1.582 | 2.189 | 2.774 | 1.601 | 2.524 | 1.531 |
| bias_settle (us) | at most 2 | 1.722 | 0.786 | 1.572 | 0.881 | 1.020 | 1.132 |
| nonoverlap_min (ns) | at least 3 | 6.025 | 8.647 | 10.495 | 5.934 | 9.766 | 6.149 |
| nonoverlap_max (ns) | at most 25 | 8.516 | 12.487 | 15.176 | 8.486 | 14.082 | 8.792 |
| switch_s (Ohm) | at most 1000 | 220 | 319 | 297 | 252 | 313 | 240 |
| switch_vocm (Ohm) | at most 20000 | 1560 | 2118 | 13179 | 1107 | 3600 | 1262 |
| plate_settle_up (ns) | at most 100 | 47.36 | 32.73 | 47.34 | 32.79 | 35.54 | 35.58 |
| plate_settle_down (ns) | at most 100 | 20.87 | 21.85 | 21.52 | 21.21 | 21.77 | 21.11 |
| startup (us) | at most 4 | 2.745 | 2.635 | 3.125 | 2.055 | 2.895 | 2.585 |
| startup_stretch (us) | at most 1.5 (stretch) | 2.745 | 2.635 | 3.125 | 2.055 | 2.895 | 2.585 |

The stretch row startup_stretch (1.5 us) is missed at every crossing, as at the sign-off corners.

The startup figure is the latest of three parts, which the startup bench also prints. Reset is released 4.05 us after enable at every crossing. The last two columns give the largest cycle-mean error of each integrator's output common mode against its level at the end of the run (the mean of the last four cycles' means), taken from 3.05 us after enable to one cycle after the release. The bench holds this error to 10 mV through that cycle.

| Crossing | t_bias_us | t_reset_us | t_common_mode_us | int1 error (mV) | int2 error (mV) |
|---|---|---|---|---|---|
| slow_high_supply | 1.585 | 0.995 | 2.745 | 6.9 | 3.2 |
| fast_low_supply | 1.625 | 0.995 | 2.635 | 7.1 | 5.7 |
| slow_passives_low | 1.485 | 2.575 | 3.125 | 12.1 | 2.6 |
| fast_passives_high | 1.735 | 1.005 | 2.055 | 9.7 | 6.2 |
| typical_low_supply | 1.595 | 0.995 | 2.895 | 5.2 | 3.2 |
| typical_high_supply | 1.615 | 1.005 | 2.585 | 7.2 | 5.5 |

## Thin margins

At fast_passives_high the first integrator's output common mode lies 9.7 mV under its running level at the release of reset, within 0.3 mV of the band, because its level in reset sits that far under the running one (failure note "Start-up that waited for the clock edge after enable"). At slow_passives_low the table's largest error, 12.1 mV, falls early in the window, during reset, and the common mode enters the band for the last time 3.125 us after enable, before the release at 4.05 us.

The row has moved with every drawing of int1 and with the chopper block's timing. At the harness's tolerance (xtrtol = 7) the crossing typical_high_supply missed it with 4.115 us, and 2.855 us at the reference tolerance, which the start-up bench now uses (failure note "Chopper latches that flipped and raced the logic").

## Other figures

These figures are not rows, but they show where a block runs closest to its edge at the crossings. They come from an earlier CI run, before OA1 was chopped, and were not taken again.

| Figure | Least | Greatest | Where the worst is |
|---|---|---|---|
| oa1_loop gain_db | 84.7 dB | 98.1 dB | fast_low_supply |
| oa2_loop gain_db | 62.7 dB | 68.7 dB | fast_low_supply |
| oa2_loop ocm_err_mv | 7.2 mV | 27.1 mV | fast_passives_high |
| bias_start vcmi_v | 0.221 V | 0.331 V | slow_passives_low and fast_passives_high |
| bias_start vocm_v | 0.783 V | 0.981 V | slow_passives_low and fast_passives_high |
| bias_start vcmi_refresh_mv | 2.6 mV | 23.1 mV | slow_high_supply |
| noc idd_stop_na | 0.068 nA | 0.593 nA | fast_passives_high |
| cmp idd_ua | 0.058 uA | 0.210 uA | fast_passives_high |

The step of vcmi after a refresh of the two floating sense nodes is 23.1 mV at slow_high_supply and 14.1 mV at slow_passives_low, against 2.7 mV at the slow sign-off corner (`signoff sim signoff/cdc.toml bias_start --corner slow`). The step is common to both halves and no row judges it, as described in the failure note "bias: slow oscillation of the vcmi follower". The switch at vocm is at its highest resistance, 13.2 kOhm, at slow_passives_low. The passives do not enter that figure, so the slow sign-off corner gives the same value.
