# Loop bandwidth and peaking: design notes

## 1. Design

The bandwidth and peaking of the bang-bang loop are set by three numbers: the phase that one decision moves, the detector's equivalent gain, and the share of the integral path. The detector's gain depends on the error at its input, which the loop itself sets from the DCO wander that it leaves, so the bandwidth follows the noise. This note takes the loop model of the model notes (doc/notes-model.md), fitted to the schematic (pre-layout) at each corner, and finds the proportional step Kp that meets model.bandwidth_min_mhz (3.0 MHz or more), model.bandwidth_max_mhz (8.0 MHz or less) and model.peaking_db (2.0 dB or less) at every setting and corner, with the plan's noise allocation and with less wander.

### 1.1 Linear analysis

A decision holds the ring Kp/2 above or below its mean for one reference period, so it moves the output phase by

    β = Kp·T_ref/2

which is 0.27 ps at the 134 ppm of strength 1 in the 4 GHz band at tt, half of the 0.5 ps that the plan sized the bandwidth on. On a Gaussian error of rms σ_e the detector has the equivalent gain

    K = √(2/π)/σ_e

and the model measures 0.96 of it (Bussgang gain over 72 runs, spread 0.02). The proportional gain a period and the integral ratio are

    a = K·β,    r = γ·2^−SHIFT/β

with γ the phase that one fine LSB moves in a reference period. The error at the detector holds the wander that the loop leaves and a floor that does not depend on the loop,

    σ_e² ≈ σ_w²/(2a) + σ_0²

where σ_w is the DCO wander a reference period (1.18 ps in the allocation) and σ_0 holds the detector noise, the pair's INL residue, the dither and the limit cycle (1.6 ps rms, fitted over the runs of section 4). Where the wander dominates,

    a ≈ (4/π)·(β/σ_w)²

so the loop gain goes as the square of Kp over the wander. The closed-loop transfer is H(z) of the model notes (section 3.1), and it gives the window of a in the following table (share of the proportional step after the edge 0.49).

| Integral ratio r | a for 3.0 MHz | a for 8.0 MHz | a for 2.0 dB of peaking |
|---|---|---|---|
| 1/32 | 0.046 | 0.148 | 0.082 |
| 1/64 | 0.057 | 0.157 | 0.037 |
| 1/128 | 0.064 | 0.161 | 0.018 |

Peaking stays under 2 dB above the a in the last column, so with r at 1/64 or less the peaking row is met wherever the bandwidth reaches 3 MHz. The window of a is 2.7:1, which the square law turns into about 1.65:1 in Kp. The sign-off fit puts a between 0.0044 (ff_cold, 2.0 GHz) and 0.084 (ss_hot, 3.996 GHz), and SHIFT 7 gives r between 1/51 and 1/65, which is why the narrow settings also peak.

## 2. Method

Every figure in this note comes from the loop model fitted to the schematic (pre-layout), in plain ngspice runs of a development script (study.py, not part of the project) whose run folders are named below under gain/. The committed bench, model, logic and options (benches/model_bench.py, parterre/loop_model.py, parterre/model_measure.py, model/, rtl/, spice/loop_options.sp of commit ea56fd9, the same as those of the sign-off run) were copied there, and the script study.py refits the model from the transistor records that the sign-off run of the model bench (model11) left at each corner (band_table, tuning and dtc_pair, with the bench's own fit). The transistor decks were not rerun. Each model run settles for 512 reference periods and measures over 4096, with the start aligned on the fifth edge, the seeded noise sources of the bench (seeds 2i and 2i + 1 for setting i), num_threads=1, xtrtol 100 equal to the options' trtol, and one ngspice process in each run folder, at most two at a time. The study made 336 model runs at 21 CPU-s each on average, 7135 CPU-s in all (4.6 ms a reference period).

A run with a changed Kp replaces the Kp of the hold strength in the DCO and leaves the fitted tuning line, the presets and the acquisition gear as they are. Where a shift is marked as chosen, it is the least shift whose integral step is at most 1/64 of the proportional step, taken from the fitted tuning line and the Kp of the run. A run with less wander scales the wander source and keeps the detector noise at 1.1 ps.

The refit gave the sign-off run's fit values (Kp at every strength, pair step and INL, detector and divider delays, each setting's band, fine preset and gain word) to every printed digit, and the model runs at tt with the bench's seeds gave the sign-off figures to every printed digit (1.15731 MHz and 3.78202 dB at 2.0 GHz, 1.95153 MHz and 2.28322 dB at 3.004 GHz, 2.42579 MHz and 1.84704 dB at 3.996 GHz). The following table gives the same runs with three other seed sets (run folders gain/repro/tt/s0 to s3), as bandwidth (MHz) and peaking (dB).

| Seed set (seeds of the three settings) | 2.000 GHz | 3.004 GHz | 3.996 GHz |
|---|---|---|---|
| 0 (1, 2, 3), the sign-off seeds | 1.16, 3.78 | 1.95, 2.28 | 2.43, 1.85 |
| 1 (11, 12, 13) | 1.34, 3.30 | 1.76, 2.52 | 2.93, 1.57 |
| 2 (21, 22, 23) | 1.16, 3.79 | 1.60, 2.74 | 2.73, 1.66 |
| 3 (31, 32, 33) | 1.07, 4.08 | 1.64, 2.69 | 2.52, 1.78 |

The seeds move a bandwidth by up to 13 % from the mean of the four sets and a peaking by up to 0.4 dB, so a single-seed figure within about 10 % of a limit is not taken as met or missed with confidence.

## 3. Attempt 1: twice the plan's Kp

The plan asked for 0.5 ps a period, which with β = Kp·T_ref/2 is Kp = 2.4e-4. The attempt was run in two forms at every setting and corner, with the shift chosen by the 1/64 rule: the present strength bank's hold strength nearest 240 ppm (strengths 0 to 2, run folders gain/attempt1/bank), and 240 ppm exactly, as if the bank could give it in every band (gain/attempt1/kp240). The figures come from the model fitted to the schematic (pre-layout), and the following table gives them.

| Setting | Figure | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| 2.000 GHz | nearest strength, Kp (ppm), shift | 1, 67.0, 8 | 1, 126.1, 7 | 2, 323.7, 5 |
| | nearest strength: bandwidth (MHz), peaking (dB) | 0.94, 2.28 | 2.40, 1.76 | 12.16, 0.26 |
| | 240 ppm: shift | 6 | 7 | 5 |
| | 240 ppm: bandwidth (MHz), peaking (dB) | 7.03, 0.46 | 7.05, 0.40 | 7.10, 0.50 |
| | 240 ppm: error rms at the detector (ps) | 2.58 | 2.57 | 2.57 |
| 3.004 GHz | nearest strength, Kp (ppm), shift | 1, 100.6, 8 | 1, 189.4, 7 | 1, 54.1, 8 |
| | nearest strength: bandwidth (MHz), peaking (dB) | 1.66, 1.34 | 4.55, 0.99 | 0.64, 3.40 |
| | 240 ppm: shift | 6 | 7 | 6 |
| | 240 ppm: bandwidth (MHz), peaking (dB) | 6.46, 0.71 | 6.73, 0.59 | 6.53, 0.41 |
| | 240 ppm: error rms at the detector (ps) | 2.87 | 2.75 | 2.77 |
| 3.996 GHz | nearest strength, Kp (ppm), shift | 1, 133.8, 8 | 1, 252.0, 7 | 1, 72.0, 8 |
| | nearest strength: bandwidth (MHz), peaking (dB) | 2.25, 1.01 | 6.83, 0.69 | 1.00, 2.20 |
| | 240 ppm: shift | 7 | 7 | 6 |
| | 240 ppm: bandwidth (MHz), peaking (dB) | 5.86, 0.51 | 6.10, 0.79 | 6.34, 0.54 |
| | 240 ppm: error rms at the detector (ps) | 3.00 | 3.00 | 2.85 |

The rows of the specification read the following figures.

| Figure | nearest strength: tt | ss_hot | ff_cold | 240 ppm: tt | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| model.bandwidth_min_mhz | 0.94 | 2.40 | 0.64 | 5.86 | 6.10 | 6.34 |
| model.bandwidth_max_mhz | 2.25 | 6.83 | 12.16 | 7.03 | 7.05 | 7.10 |
| model.peaking_db | 2.28 | 1.76 | 3.40 | 0.71 | 0.79 | 0.54 |

At 240 ppm every row is met at every setting and corner, with the bandwidth between 5.9 and 7.1 MHz and the peaking under 0.8 dB. The present bank cannot give it. It has nothing between strength 1 (36 to 252 ppm over the settings and corners) and strength 2 (324 to 1961 ppm), so the nearest strength stays at strength 1 wherever the band is fast and jumps to strength 2 at ff_cold at 2.0 GHz, where the bandwidth reaches 12.2 MHz. At tt the nearest strength is the sign-off one, and the 1/64 rule moves the shift from 7 to 8, which lowers the peaking (2.28 against 3.78 dB at 2.0 GHz) and the bandwidth (0.94 against 1.16 MHz).

## 4. Attempt 2: the Kp that each setting needs

Kp was swept over eight values at every setting and corner with the shift chosen by the 1/64 rule (run folders gain/attempt2/CORNER/SETTING/kpVALUE), on the model fitted to the schematic (pre-layout). The following table gives the bandwidth in MHz, with the setting in GHz after the corner.

| Kp (ppm) | tt, 2.0 | tt, 3.0 | tt, 4.0 | ss_hot, 2.0 | ss_hot, 3.0 | ss_hot, 4.0 | ff_cold, 2.0 | ff_cold, 3.0 | ff_cold, 4.0 |
|---|---|---|---|---|---|---|---|---|---|
| 120 | 2.08 | 2.34 | 1.92 | 2.03 | 2.32 | 2.08 | 2.08 | 2.18 | 1.99 |
| 145 | 2.83 | 2.96 | 2.66 | 3.03 | 3.00 | 2.63 | 2.80 | 3.04 | 2.59 |
| 170 | 3.94 | 3.64 | 3.25 | 3.87 | 3.79 | 3.42 | 3.91 | 3.77 | 3.43 |
| 200 | 5.12 | 4.67 | 4.39 | 5.14 | 4.89 | 4.55 | 5.14 | 4.81 | 4.53 |
| 240 | 7.03 | 6.46 | 5.86 | 7.05 | 6.73 | 6.10 | 7.10 | 6.53 | 6.34 |
| 285 | 9.50 | 8.76 | 8.17 | 9.49 | 9.10 | 8.36 | 9.61 | 8.74 | 8.38 |
| 340 | 13.27 | 11.80 | 11.45 | 13.06 | 12.15 | 11.25 | 13.03 | 12.13 | 11.46 |
| 480 | 23.30 | 22.47 | 21.22 | 23.68 | 22.76 | 21.51 | 23.34 | 22.39 | 21.44 |

The bandwidth is a function of Kp alone to within the seeds' scatter: the corner and the setting change the pair's INL, the fine LSB and the shift, but not the loop gain at a given Kp. The following table gives the Kp in ppm at which each setting crosses 3.0 and 8.0 MHz, interpolated log-log between the swept values. No swept value from 120 ppm up peaked by more than 1.93 dB.

| Setting | tt | ss_hot | ff_cold |
|---|---|---|---|
| 2.000 GHz | 149 to 258 | 144 to 258 | 150 to 257 |
| 3.004 GHz | 147 to 271 | 145 to 265 | 144 to 271 |
| 3.996 GHz | 159 to 282 | 157 to 278 | 158 to 277 |

Every setting at every corner meets the three rows for Kp from 159 to 257 ppm (β from 0.32 to 0.51 ps), and 205 ppm sits in the middle of that window, with margins of 1.29 and 1.25 in Kp to its ends, or about 1.5 in bandwidth.

### 4.1 Strength bank

The proportional loads are fixed capacitors, so Kp at a strength goes as one over the capacitance on the ring node, which the band code sets. The following table gives Kp at strength 1 in each band, scaled by frequency from the count in the 4 GHz band of each corner (the dco notes check this scaling within 2.1 % at strengths 1 to 3 at tt), with the band's frequency at mid fine code.

| Band | tt | ss_hot | ff_cold |
|---|---|---|---|
| 1 | 218 ppm, 6.28 GHz | 252 ppm, 3.90 GHz | 181 ppm, 10.16 GHz |
| 3 | 166 ppm, 4.80 GHz | 189 ppm, 2.92 GHz | 142 ppm, 7.97 GHz |
| 5 | 134 ppm, 3.88 GHz | 151 ppm, 2.33 GHz | 117 ppm, 6.55 GHz |
| 7 | 113 ppm, 3.25 GHz | 125 ppm, 1.94 GHz | 99 ppm, 5.55 GHz |
| 8 | 104 ppm, 3.00 GHz | 115 ppm, 1.79 GHz | 92 ppm, 5.15 GHz |
| 12 | 80 ppm, 2.30 GHz | 87 ppm, 1.35 GHz | 71 ppm, 4.00 GHz |
| 15 | 68 ppm, 1.95 GHz | 74 ppm, 1.14 GHz | 61 ppm, 3.41 GHz |
| 18 | 59 ppm, 1.69 GHz | 64 ppm, 0.99 GHz | 53 ppm, 2.97 GHz |
| 20 | 54 ppm, 1.55 GHz | 58 ppm, 0.90 GHz | 49 ppm, 2.74 GHz |
| 25 | 44 ppm, 1.28 GHz | 48 ppm, 0.74 GHz | 41 ppm, 2.27 GHz |
| 29 | 39 ppm, 1.12 GHz | 42 ppm, 0.65 GHz | 36 ppm, 2.00 GHz |

A band has about the same Kp at every corner (within 13 %), so a strength chosen per band serves every corner that uses the band. The bands that the three settings use at the three corners run from band 1 (ss_hot, 3.996 GHz, 252 ppm at strength 1) to band 29 (ff_cold, 2.0 GHz, 36 ppm), a spread of 7.0:1. Every band needs a hold strength whose Kp lies inside a window of 1.61:1 (159 to 257 ppm), so the hold strengths must step by at most 1.61 and cover 7.0:1, which takes five of them, since four reach only 1.61^4 = 6.7:1. Four levels at a step of 1.85 reach the nine settings and corners of this study but leave gaps between them.

A 2-bit strength with the top setting kept as the acquisition gear gives three hold levels. In the ring's cell the strengths are additive: strength (b1, b0) gives D − S0 − S1 + 2·(b0·S0 + b1·S1), so strength 3 is always strength 1 plus strength 2 less strength 0. The best ladder of three hold levels for the nine settings and corners of this study is 123, 231 and 435 ppm in the 4 GHz band at tt (each scaled across bands and corners as strength 1 is today), and it was run with each setting's strength chosen from it (run folders gain/ladder/CORNER/SETTING, model fitted to the schematic, pre-layout). The following table gives the figures.

| Setting | Figure | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| 2.000 GHz | ladder strength, Kp (ppm), shift | 2, 218, 6 | 1, 218, 7 | 2, 117, 6 |
| | bandwidth (MHz), peaking (dB) | 5.99, 0.56 | 5.92, 0.49 | 2.02, 1.44 |
| 3.004 GHz | ladder strength, Kp (ppm), shift | 1, 174, 7 | 0, 174, 8 | 2, 176, 6 |
| | bandwidth (MHz), peaking (dB) | 3.78, 0.76 | 3.87, 0.63 | 3.97, 0.80 |
| 3.996 GHz | ladder strength, Kp (ppm), shift | 1, 231, 7 | 0, 232, 7 | 2, 234, 6 |
| | bandwidth (MHz), peaking (dB) | 5.59, 0.55 | 5.85, 0.84 | 5.99, 0.58 |

The ladder meets the three rows at eight of the nine settings and corners, with the bandwidth between 3.78 and 5.99 MHz and the peaking under 0.9 dB. At ff_cold at 2.0 GHz (band 29) its top hold level gives 117 ppm and 2.02 MHz, and the next strength up is the gear.

No 2-bit bank serves. The ladder's strength 3 would be 231 + 435 − 123 = 543 ppm at tt, which is 292 ppm in the 4 GHz band at ff_cold, below the 375 ppm of the gear row and below half of the 665 ppm with which the ff_cold settling run now meets its 20 periods. A gear load of its own would need a third strength bit.

## 5. Attempt 3: noise sizes

The wander source was set to a half and a quarter of the allocation (0.59 and 0.30 ps a period) with the detector noise kept at 1.1 ps. The following table gives the sign-off presets (present bank, hold strength nearest 120 ppm, SHIFT 7) at the three sizes, as bandwidth (MHz) and peaking (dB) (run folders gain/attempt3/signoff_w0.5 and signoff_w0.25, model fitted to the schematic, pre-layout). The allocation's figures are the sign-off run's.

| Setting | Wander | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| 2.000 GHz | allocation | 1.16, 3.78 | 2.40, 1.76 | 0.57, 7.51 |
| | half | 2.47, 1.87 | 5.84, 0.84 | 1.25, 3.67 |
| | quarter | 4.04, 1.23 | 7.89, 0.67 | 2.19, 2.17 |
| 3.004 GHz | allocation | 1.95, 2.28 | 3.08, 1.80 | 0.95, 4.71 |
| | half | 3.82, 1.27 | 6.48, 0.98 | 1.99, 2.34 |
| | quarter | 5.16, 1.00 | 8.33, 0.82 | 2.97, 1.64 |
| 3.996 GHz | allocation | 2.43, 1.85 | 4.32, 1.28 | 1.24, 3.62 |
| | half | 5.16, 0.98 | 9.01, 0.74 | 2.44, 1.93 |
| | quarter | 6.98, 0.78 | 11.55, 0.62 | 3.86, 1.30 |

The rows of the specification read as follows.

| Figure | Wander | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| model.bandwidth_min_mhz | allocation | 1.16 | 2.40 | 0.57 |
|  | half | 2.47 | 5.84 | 1.25 |
|  | quarter | 4.04 | 7.89 | 2.19 |
| model.bandwidth_max_mhz | allocation | 2.43 | 4.32 | 1.24 |
|  | half | 5.16 | 9.01 | 2.44 |
|  | quarter | 6.98 | 11.55 | 3.86 |
| model.peaking_db | allocation | 3.78 | 1.80 | 7.51 |
|  | half | 1.87 | 0.98 | 3.67 |
|  | quarter | 1.23 | 0.82 | 2.17 |

With a quarter of the wander the present presets meet every row at tt. Every bandwidth rises as the wander falls, so the ss_hot settings, which have the largest Kp, pass 8 MHz, while the ff_cold settings still miss 3 MHz. With the present bank no wander meets every row, because its hold Kp spreads over 5.3:1 across the settings and corners (36 to 192 ppm) and the window never exceeds about 2.5:1.

The Kp sweep was repeated at a half and a quarter of the wander, from 60 to 285 ppm and down to 45 ppm at a quarter (run folders gain/attempt3/w0.5 and w0.25). The following table gives the window of Kp in ppm between 3.0 and 8.0 MHz at the three sizes.

| Setting | Wander | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| 2.000 GHz | allocation | 149 to 258 | 144 to 258 | 150 to 257 |
|  | half | 80 to 159 | 81 to 160 | 78 to 159 |
|  | quarter | 53 to 129 | 55 to 129 | 52 to 129 |
| 3.004 GHz | allocation | 147 to 271 | 145 to 265 | 144 to 271 |
|  | half | 86 to 180 | 83 to 173 | 83 to 175 |
|  | quarter | 61 to 150 | 58 to 142 | 60 to 144 |
| 3.996 GHz | allocation | 159 to 282 | 157 to 278 | 158 to 277 |
|  | half | 90 to 185 | 88 to 179 | 87 to 176 |
|  | quarter | 66 to 152 | 58 to 143 | 60 to 142 |

The window moves down about as fast as the wander falls, and it widens as the floor σ_0 takes over from the wander. Every setting meets the rows from 159 to 257 ppm at the allocation, from 90 to 159 ppm at half of it and from 66 to 129 ppm at a quarter. The first two do not overlap, so no single Kp meets the rows both at the allocation and at half of it. The rows that depend on the ring's real noise are therefore both bandwidth rows, at every setting. The peaking row does not. Of the 270 runs of this study that reached 3 MHz, at any of the three sizes, none peaked by more than 1.36 dB.

The flat Kp of section 6 was also run at the two smaller sizes (run folders gain/flat/w0.5 and w0.25), and the following table gives its figures.

| Setting | Wander, Kp | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| 2.000 GHz | half, 205, 230 and 180 ppm | 11.24, 0.38 | 13.05, 0.27 | 9.52, 0.54 |
| | quarter, 205, 230 and 180 ppm | 14.09, 0.33 | 16.00, 0.24 | 11.96, 0.46 |
| | half, 120, 135 and 105 ppm | 5.27, 0.57 | 6.31, 0.74 | 4.43, 0.82 |
| | quarter, 94, 106 and 83 ppm | 5.58, 0.68 | 6.34, 0.48 | 4.98, 0.95 |
| 3.004 GHz | half, 205, 230 and 180 ppm | 9.64, 0.32 | 12.09, 0.41 | 8.24, 0.45 |
| | quarter, 205, 230 and 180 ppm | 11.74, 0.28 | 14.58, 0.36 | 10.39, 0.38 |
| | half, 120, 135 and 105 ppm | 4.72, 0.90 | 5.78, 0.59 | 4.05, 0.67 |
| | quarter, 94, 106 and 83 ppm | 4.59, 0.60 | 5.79, 0.74 | 4.32, 0.79 |
| 3.996 GHz | half, 205, 230 and 180 ppm | 9.27, 0.42 | 11.54, 0.27 | 8.28, 0.58 |
| | quarter, 205, 230 and 180 ppm | 11.66, 0.36 | 14.12, 0.24 | 10.66, 0.49 |
| | half, 120, 135 and 105 ppm | 4.35, 0.64 | 5.49, 0.77 | 3.88, 0.90 |
| | quarter, 94, 106 and 83 ppm | 4.46, 0.79 | 5.52, 0.50 | 4.41, 1.02 |

The Kp that meets the rows at the allocation gives 8.2 to 16.0 MHz with less wander and misses model.bandwidth_max_mhz at every corner. Lowered to 0.585 of it at half of the wander and to 0.46 of it at a quarter (run folders gain/trim/w0.5 and w0.25), it meets every row again, with 3.88 to 6.34 MHz and at most 1.02 dB.

## 6. Conclusion

The loop meets all three rows at every setting and corner when Kp is the same in every band, at about 205 ppm (β = 0.41 ps) for the allocation's wander, and the integral step is at most 1/64 of the proportional step. A Kp of 205 ppm at tt, 230 ppm at ss_hot and 180 ppm at ff_cold, the corner spread that one band shows today, was run at every setting with three seed sets and with a fixed SHIFT of 8 (run folders gain/flat/s0 to s2 and flat/shift8, model fitted to the schematic, pre-layout). The following table gives the figures, as the shift by the rule, the bandwidth (MHz) and the peaking (dB).

| Setting | Run | tt (205 ppm) | ss_hot (230 ppm) | ff_cold (180 ppm) |
|---|---|---|---|---|
| 2.000 GHz | seed set 0, shift by the rule | 6: 5.42, 0.65 | 7: 6.58, 0.43 | 5: 4.34, 0.97 |
|  | seed set 1, shift by the rule | 6: 5.85, 0.61 | 7: 6.97, 0.42 | 5: 4.83, 0.89 |
|  | seed set 2, shift by the rule | 6: 5.10, 0.68 | 7: 6.27, 0.45 | 5: 4.11, 1.01 |
|  | seed set 0, SHIFT 8 | 5.31, 0.18 | 6.65, 0.22 | 4.13, 0.14 |
| 3.004 GHz | seed set 0, shift by the rule | 7: 4.93, 0.52 | 7: 6.19, 0.65 | 6: 4.06, 0.77 |
|  | seed set 1, shift by the rule | 7: 5.35, 0.49 | 7: 6.73, 0.61 | 6: 4.27, 0.74 |
|  | seed set 2, shift by the rule | 7: 4.07, 0.61 | 7: 5.19, 0.75 | 6: 3.42, 0.89 |
|  | seed set 0, SHIFT 8 | 4.82, 0.28 | 6.17, 0.34 | 3.92, 0.22 |
| 3.996 GHz | seed set 0, shift by the rule | 7: 4.54, 0.72 | 8: 5.69, 0.45 | 6: 3.73, 1.08 |
|  | seed set 1, shift by the rule | 7: 5.35, 0.63 | 8: 6.46, 0.41 | 6: 4.52, 0.92 |
|  | seed set 2, shift by the rule | 7: 4.91, 0.68 | 8: 5.83, 0.44 | 6: 4.19, 0.98 |
|  | seed set 0, SHIFT 8 | 4.46, 0.38 | 5.69, 0.45 | 3.61, 0.30 |

Every run meets the three rows. The least bandwidth is 3.42 MHz (ff_cold, 3.004 GHz, seed set 2) and the greatest 6.97 MHz (ss_hot, 2.0 GHz, seed set 1). A fixed SHIFT of 8 gives the same bandwidths within 5 % and less peaking, because its integral step is 1/128 to 1/566 of the proportional step. The wider loop leaves 2.6 to 3.6 ps rms at the detector (3.5 to 12.6 ps in the sign-off run), and each decision moves the phase by 0.36 to 0.46 ps, which the limit-cycle term of the jitter budget must hold. Jitter was not evaluated.

The model bench takes the hold strength nearest 1.2e-4 among all four strengths and SHIFT 7. With a band-tracking ring it would take the hold strength nearest 2.05e-4 among strengths 0 to 2 and SHIFT 8, which also keeps the integral step within 1/64 of the proportional step with the present bank (1/101 to 1/129).

The following table lists the changes that would meet the rows and their cost. None of them was built or run on transistors.

| Change | Effect | Cost |
|---|---|---|
| Ring: a proportional step that tracks the band capacitance, so that Kp is about 205 ppm in every band (a decision load on each band bit in the ratio of its band capacitor, beside the present pair step) | Meets the three rows at every setting and corner at the allocation, with three seed sets and with SHIFT 8. Strengths 0 and 1 can then set the hold level for the real noise (for example 120 and 205 ppm), and strengths 2 and 3 stay the gear. A quarter of the wander needs a third hold level near 94 ppm. | Two stacked loads for each band bit and side, about 60 devices over the three stages. The loads run from 0.026 to 0.41 fF beside a 0.15 fF plate wire load, so the two smallest must be sized for their effective step. The gear loads need the same tracking to hold 375 ppm at every corner. Not designed. |
| Ring and logic: a 3-bit strength chosen per band, five hold levels at a step of at most 1.6 (for example 136, 197, 286, 415 and 601 ppm in the 4 GHz band at tt) and a gear load of its own | Meets the rows in every band in principle, with about 5 % of margin in Kp at the worst band, which is under the seeds' scatter. | A prop_str2 port on dco_stage, dco and the loop decks, two more stacked load pairs in each stage, and a strength for each band in the logic (a 32-entry table, or a field of the hop table that band tracking also follows). The whole table moves by a step for each halving of the wander. |
| Logic: strength per band with the present 2-bit bank | At best three hold levels, which meet eight of the nine settings and corners of this study (section 4.1). | The gear falls to 292 ppm at ff_cold and fails its row, and the slowest bands stay too narrow. |
| Logic: integral shift | SHIFT 8 at every setting keeps the integral step at 1/128 to 1/566 of the proportional step at the Kp of this section and meets the rows. SHIFT 7 exceeds 1/64 in the fastest bands. | The drift gear follows half the frequency drift that it follows at SHIFT 7. Not run on a drifting ring. |
| Noise: the ring's real wander | The window moves with the wander (section 5), and no noise size brings the present bank inside it. | The hold level can be fixed only once the noise budget has measured the wander. 205 ppm at half of the allocation gives 8.2 to 13.1 MHz. |

## 7. Not run

The ring with band-tracking proportional loads and a 3-bit strength were not designed or run, and Kp in bands other than the 4 GHz band is scaled by frequency from its count there, as in the model bench. The model bench with the hold strength and shift of this note was not run through the sign-off tool. The acquisition with a changed gear was not run. Jitter and the fractional spur were not evaluated with any changed Kp. Each figure is from one seed set unless its table says otherwise, and the seeds move a bandwidth by up to 13 %. The wander enters as a white frequency noise a reference period. A ring whose noise has another shape (flicker) will move the window differently, which the noise budget must show.

## 8. Design failures

**Loop too narrow and underdamped at every corner.** The sign-off run gave 0.57 to 2.43 MHz and up to 7.51 dB of peaking. A decision moves the phase by Kp·T_ref/2, half of what the plan sized, and the fixed proportional loads give a Kp that falls by 7:1 from the fastest band in use to the slowest, while the loop gain goes as Kp squared over the wander. SHIFT 7 also put the integral step at 1/51 to 1/65 of the proportional step. A Kp of 159 to 257 ppm in every band, with the shift chosen for 1/64 or less, meets the rows at the allocation (section 6). The ring and the logic are unchanged, and the rows stay missed.

**Noisy start missed after four alignment passes.** One run (gain/flat/s2/ss_hot/3004, seeds 22 and 23) missed its start error by 6.17 ps after the four passes that the bench allows, because the decisions before the fifth edge changed from pass to pass with the noise on, and the run stopped. The bench would stop the same way at such a seed. The study reran it with eight passes, which aligned it within 5 ps. Every other run aligned within four passes.
