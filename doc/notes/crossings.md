# Crossings of the specification's ranges

Each block's shortest bench was run once, outside CI, on the whole amplifier with lna_core extracted, at the crossings that the specification's ranges allow. The corners are defined in `tools/crossings.toml`, which includes the project's configuration and adds them. The crossing of hbt at wcs against res and cap at bcs at 2.25 V and 85 C is not repeated there, because it is the corner skew_hot of the configuration itself, with its 30 mismatch samples in CI.

| Corner | Process | Supply (V) | Temperature (C) | res and cap | hbt |
|---|---|---|---|---|---|
| ss_cold_high | ss | 2.75 | -40 | wcs | wcs |
| ff_hot_low | ff | 2.25 | 85 | bcs | bcs |
| tt_cold_low, tt_cold_high | tt | 2.25, 2.75 | -40 | typ | typ |
| tt_hot_low, tt_hot_high | tt | 2.25, 2.75 | 85 | typ | typ |
| hbt_wcs_27 | tt | 2.5 | 27 | bcs | wcs |
| hbt_bcs_27 | tt | 2.5 | 27 | wcs | bcs |
| hbt_bcs_85 | tt | 2.25 | 85 | wcs | bcs |
| hbt_bcs_cold | tt | 2.75 | -40 | wcs | bcs |

The commands, from the project's root after `make layout`:

    signoff sim tools/crossings.toml ac noise sparam dc loop mirror_loop startup --corner CORNERS --samples 0 -j 7 --out build/crossings
    signoff sim tools/crossings.toml startup --corner CORNERS --samples 0 -j 3 --out build/x_su
    signoff sim tools/crossings.toml loop --corner CORNERS --samples 0 -j 5 --out build/x_lp
    signoff sim tools/crossings.toml dc --corner hbt_bcs_cold --samples 30 -j 5 --out build/x_vce

with CORNERS the ten names above, separated by commas. The first run, about 61 CPU-minutes, missed one row: the start-up overshoot on the 10 us ramp read 1.237 at tt_hot_high and 1.236 at hbt_bcs_cold, over the project's limit of 1.2 (see the note on the ramp overshoot). The Miller capacitor of ptat_bias went from 7.5 to 5 pF, and the start-up and loop benches were run again. The table takes start-up and the bias loop from those second runs and the rest from the first, made with 7.5 pF. The change moves no DC level, and the other benches were not run again at the crossings.

| Corner | Gain, lowest (dB) | NF, highest (dB) | S11, highest (dB) | Imbalance (dB) | Phase, lowest (deg) | VCE, highest (V) | Offset (mV) | K, lowest | Bias loop (deg) | Mirror loop (deg) | Start-up settling (us) | Start-up overshoot |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_high | 21.73 | 1.71 | -15.0 | 0.054 | 176.4 | 1.363 | -0.34 | 560 | 69.7 | 96.3 | 2.63 | 1.123 |
| ff_hot_low | 22.24 | 1.86 | -12.6 | 0.022 | 174.8 | 1.102 | 0.85 | 245 | 50.4 | 106.8 | 2.85 | 1.046 |
| tt_cold_low | 22.07 | 1.46 | -14.0 | 0.051 | 175.7 | 1.007 | 0.16 | 420 | 73.4 | 103.2 | 4.54 | 1.148 |
| tt_cold_high | 22.09 | 1.46 | -14.0 | 0.065 | 175.6 | 1.359 | -0.06 | 419 | 64.3 | 95.4 | 2.07 | 1.107 |
| tt_hot_low | 21.94 | 2.14 | -14.5 | 0.018 | 175.9 | 1.101 | 0.16 | 343 | 57.4 | 111.2 | 3.83 | 1.051 |
| tt_hot_high | 21.97 | 2.14 | -14.4 | 0.034 | 175.8 | 1.234 | 0.02 | 343 | 65.5 | 97.9 | 1.41 | 1.067 |
| hbt_wcs_27 | 21.43 | 2.03 | -14.6 | 0.136 | 175.0 | 1.130 | 0.51 | 269 | 70.7 | 103.2 | 2.46 | 1.066 |
| hbt_bcs_27 | 22.57 | 1.68 | -13.8 | 0.030 | 176.3 | 0.994 | -0.43 | 517 | 61.2 | 97.2 | 3.03 | 1.114 |
| hbt_bcs_85 | 22.50 | 1.97 | -14.0 | 0.052 | 176.4 | 1.100 | -0.39 | 479 | 52.8 | 104.8 | 4.11 | 1.086 |
| hbt_bcs_cold | 22.63 | 1.34 | -13.7 | 0.005 | 176.2 | 1.361 | -0.53 | 576 | 62.9 | 93.5 | 2.30 | 1.141 |

Every row holds at every crossing. The smallest margins are the bias loop at ff_hot_low (50.4 deg against 45), the start-up overshoot at tt_cold_low (1.148 against 1.2), the highest VCE at ss_cold_high (1.363 V against 1.5) and S11 at ff_hot_low (-12.6 dB against -8). The supply power exceeds 30 mW at tt_hot_high (35.5 mW), but the specification sets that limit at typical and 2.5 V alone.

VCE is highest at hbt_bcs_cold (hbt at bcs against res and cap at wcs, 2.75 V, -40 C). Its 30 mismatch samples read at most 1.373 V (sample 8), with the Q1 current at 2.0 % sigma over mean.
