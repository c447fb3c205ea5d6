# Crossings of the specification's ranges

Each block's shortest bench was run once, outside CI, on the IP extracted whole, at the crossings that the specification's ranges allow. The corners are defined in `tools/crossings.toml`, which includes the project's configuration and adds them. The crossing of hbt at wcs against res and cap at bcs at 2.25 V and 85 C is not repeated there, because it is the corner skew_hot of the configuration itself, with its 30 mismatch samples in CI.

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
    signoff sim tools/crossings.toml dc --corner hbt_bcs_cold --samples 30 -j 3 --out build/x_vce

with CORNERS the ten names above, separated by commas. The figures below are from one run of the first command on the design with side a and side b of ptat_bias at 64 units each (about 7 minutes on 8 cores). Start-up settling is the longest of the 100 ns, 10 us and 1 ms ramps, and the overshoot is that of the 10 us ramp, the largest of the three at every crossing.

| Corner | Gain, lowest (dB) | NF, highest (dB) | S11, highest (dB) | Imbalance (dB) | Phase, lowest (deg) | VCE, highest (V) | Offset (mV) | K, lowest | Bias loop (deg) | Mirror loop (deg) | Start-up settling (us) | Start-up overshoot |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_high | 21.70 | 1.72 | -15.0 | 0.008 | 179.6 | 1.416 | -0.41 | 418 | 85.5 | 93.9 | 2.95 | 1.160 |
| ff_hot_low | 22.21 | 1.87 | -12.5 | 0.067 | 177.6 | 1.268 | 0.73 | 146 | 54.5 | 105.3 | 3.13 | 1.043 |
| tt_cold_low | 21.98 | 1.48 | -13.9 | 0.005 | 178.7 | 1.423 | 0.09 | 289 | 88.8 | 101.4 | 4.74 | 1.198 |
| tt_cold_high | 22.02 | 1.47 | -13.9 | 0.013 | 178.6 | 1.423 | -0.15 | 286 | 80.0 | 92.9 | 2.31 | 1.149 |
| tt_hot_low | 21.98 | 2.14 | -14.4 | 0.078 | 178.9 | 1.262 | 0.08 | 234 | 62.1 | 109.3 | 3.97 | 1.093 |
| tt_hot_high | 22.01 | 2.14 | -14.4 | 0.060 | 178.8 | 1.262 | -0.07 | 231 | 78.6 | 95.5 | 1.73 | 1.095 |
| hbt_wcs_27 | 21.33 | 2.05 | -14.5 | 0.090 | 178.0 | 1.308 | 0.43 | 171 | 81.2 | 100.8 | 2.63 | 1.083 |
| hbt_bcs_27 | 22.62 | 1.69 | -13.8 | 0.121 | 179.2 | 1.353 | -0.52 | 371 | 81.0 | 95.1 | 3.39 | 1.155 |
| hbt_bcs_85 | 22.59 | 1.97 | -14.0 | 0.160 | 179.4 | 1.283 | -0.49 | 344 | 57.0 | 103.1 | 4.30 | 1.124 |
| hbt_bcs_cold | 22.62 | 1.35 | -13.7 | 0.080 | 179.0 | 1.437 | -0.62 | 412 | 78.5 | 90.8 | 2.61 | 1.180 |

Every row holds at every crossing. The smallest margin is the start-up overshoot at tt_cold_low, 1.198 against the project's limit of 1.2. There the cell comes up only in the last microsecond of the 10 us ramp, and the comparator is still slewing when the current passes its final value. The wiring of ptat_bias adds about 0.03 to it, since the schematics read 1.167 there (see the note on the layout of ptat_bias), and that margin stays open. The next smallest are the bias loop at ff_hot_low (54.5 deg against 45), the highest VCE at hbt_bcs_cold (1.437 V against 1.5) and S11 at ff_hot_low (-12.5 dB against -8). The supply power exceeds 30 mW at ff_hot_low (31.5 mW) and tt_hot_high (36.3 mW), but the specification sets that limit at typical and 2.5 V alone.

VCE is highest at hbt_bcs_cold (hbt at bcs against res and cap at wcs, 2.75 V, -40 C), where the buffer tails set it. Its 30 mismatch samples read at most 1.451 V (sample 6), with the Q1 current at 2.3 % sigma over mean (the second command).

The ramp bench was run at the same ten crossings on the design with the n1 clamp of ptat_bias (`signoff sim tools/crossings.toml ramp startup --corner CORNERS --samples 0 -j 3`, about 8 minutes), each at 2.75 V as its rows set. The 10 us and 1 ms ramps read at most 1.449 V, at hbt_bcs_cold on the 10 us ramp, where the buffer tails set it, and the 100 ns ramp reads 2.738 to 2.741 V at every crossing, as row ramp_vce_fast does at the corners. The start-up overshoot at tt_cold_low read 1.195 on the 10 us ramp in the same run.
