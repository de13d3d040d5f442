# Canary configuration and standby power

Made by `garvis configure --lengths 0.5 1 1.5 2 3 4 --cells 256 --probability 0.5 --samples 50 --model-samples 50 --leading 3 --guard 5` at commit 8b1edb2. The header and the eight VCTRL levels were chosen for an array of 256 cells at a probability of 0.5, and confirmed by bench gap on the schematic over seeds 1 to 50 at every corner. The sign-off run on the written values is the final word on the rows.

The chosen header is W 0.5 um, L 2 um, with levels 65, 85, 105, 125, 145, 165, 185, 205 mV referred to VSS. The least step between neighbouring sets in the canary tables is 15.04 mV at ss_125.

## The lowest set at every corner

The worst bitcell is the highest of the gap bench's 50 bitcells. The array estimate is the DRV model's worst of 256 cells, raised to the Monte Carlo's worst of 256 where a corner has that many samples, and elsewhere by the model's shortfall at the corner named. The set is the lowest set without mismatch in the confirming run, and the two rows and the strict gap are that run's.

| corner | worst of 50 (mV) | array estimate (mV) | from | lowest set (mV) | excess over the worst of 50 (mV) | excess over the array (mV) | drv_gap (mV) | drv_gap_3sigma (mV) | strict gap (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 323.58 | 337.80 | Monte Carlo | 463.11 | 139.52 | 125.31 | 137.61 | 124.85 | 108.90 |
| tt_m40 | 261.38 | 275.42 | model + 33.58 of tt_27 | 430.57 | 169.19 | 155.14 | 171.10 | 164.99 | 161.53 |
| tt_125 | 394.68 | 422.32 | model + 33.58 of tt_27 | 520.53 | 125.85 | 98.21 | 123.94 | 105.51 | 91.40 |
| ss_27 | 293.12 | 309.62 | model + 33.58 of tt_27 | 417.17 | 124.05 | 107.55 | 124.05 | 118.01 | 114.48 |
| ss_m40 | 228.37 | 240.67 | model + 33.58 of tt_27 | 401.86 | 173.49 | 161.19 | 179.23 | 176.43 | 169.66 |
| ss_125 | 373.10 | 402.42 | model + 33.58 of tt_27 | 466.93 | 93.84 | 64.51 | 93.84 | 74.42 | 57.47 |
| ff_27 | 343.90 | 366.75 | model + 33.58 of tt_27 | 514.78 | 170.89 | 148.04 | 170.89 | 154.91 | 136.44 |
| ff_m40 | 284.23 | 299.06 | model + 33.58 of tt_27 | 476.50 | 192.28 | 177.44 | 192.28 | 181.47 | 161.65 |
| ff_125 | 408.64 | 438.78 | model + 33.58 of tt_27 | 576.03 | 167.39 | 137.26 | 165.48 | 146.20 | 131.03 |
| sf_27 | 166.16 | 193.86 | model + 33.58 of tt_27 | 509.04 | 342.88 | 315.18 | 354.37 | 351.14 | 323.74 |
| sf_m40 | 176.32 | 222.82 | model + 33.58 of tt_27 | 530.10 | 353.78 | 307.27 | 357.61 | 336.00 | 332.72 |
| sf_125 | 218.21 | 241.89 | model + 33.58 of tt_27 | 484.16 | 265.95 | 242.27 | 283.17 | 270.31 | 250.63 |
| fs_27 | 510.20 | 523.32 | model + 21.79 of fs_125 | 560.72 | 50.52 | 37.40 | 46.69 | 35.68 | 31.38 |
| fs_m40 | 468.31 | 472.88 | model + 21.79 of fs_125 | 524.36 | 56.04 | 51.48 | 50.30 | 43.22 | 36.90 |
| fs_125 | 560.99 | 574.44 | Monte Carlo | 616.23 | 55.24 | 41.79 | 51.42 | 38.48 | 34.19 |

The excess over the worst of 50 runs from 50.52 mV (fs_27) to 353.78 mV (sf_m40). It exceeds 100 mV at 11 of 15 corners: tt_27, tt_m40, tt_125, ss_27, ss_m40, ff_27, ff_m40, ff_125, sf_27, sf_m40, sf_125.

## Standby power

The bitcell's leakage without mismatch, holding a state with the wordline low and both bitlines at the supply, at 1.8 V, at the lowest set's DRV, and at the fixed supply of a worst-case design, 610.99 mV (the highest worst-of-50 bitcell DRV over the corners plus 50 mV). Power is the supply times the current it and the bitlines deliver. The ratios are each power over the power at the lowest set.

| corner | set (mV) | current at 1.8 V (pA) | at the set (pA) | at the fixed supply (pA) | power at 1.8 V (pW) | at the set (pW) | at the fixed supply (pW) | 1.8 V over the set | fixed over the set |
|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 463.11 | 43.71 | 5.397 | 6.923 | 79.02 | 2.521 | 4.263 | 31.35 | 1.69 |
| tt_m40 | 430.57 | 1.271 | 0.004169 | 0.006275 | 2.288 | 0.001831 | 0.003902 | 1249.60 | 2.13 |
| tt_125 | 520.53 | 5946 | 1736 | 1915 | 1.078e+04 | 917.6 | 1187 | 11.75 | 1.29 |
| ss_27 | 417.17 | 5.795 | 0.6622 | 0.8679 | 10.64 | 0.2868 | 0.5498 | 37.09 | 1.92 |
| ss_m40 | 401.86 | 1.832 | 0.0002718 | 0.000397 | 3.298 | 0.0001259 | 0.0002777 | 26203.58 | 2.21 |
| ss_125 | 466.93 | 1388 | 445.7 | 510.5 | 2563 | 218.7 | 326.4 | 11.72 | 1.49 |
| ff_27 | 514.78 | 380.8 | 42.89 | 51.65 | 686.1 | 22.12 | 31.62 | 31.01 | 1.43 |
| ff_m40 | 476.50 | 3.399 | 0.07251 | 0.1063 | 6.119 | 0.03463 | 0.06509 | 176.68 | 1.88 |
| ff_125 | 576.03 | 2.35e+04 | 6346 | 6618 | 4.242e+04 | 3676 | 4065 | 11.54 | 1.11 |
| sf_27 | 509.04 | 3.479 | 0.3826 | 0.4527 | 8.568 | 0.3641 | 0.5054 | 23.53 | 1.39 |
| sf_m40 | 530.10 | 1.196 | 0.0007878 | 0.0009132 | 2.165 | 0.001046 | 0.001374 | 2069.48 | 1.31 |
| sf_125 | 484.16 | 859.9 | 202.8 | 236.5 | 1797 | 126.8 | 183.8 | 14.17 | 1.45 |
| fs_27 | 560.72 | 632.1 | 145 | 155.3 | 1138 | 81.29 | 94.86 | 14.00 | 1.17 |
| fs_m40 | 524.36 | 7.027 | 0.5739 | 0.6844 | 12.65 | 0.3009 | 0.4182 | 42.03 | 1.39 |
| fs_125 | 616.23 | 3.056e+04 | 1.173e+04 | 1.167e+04 | 5.505e+04 | 7243 | 7145 | 7.60 | 0.99 |

## Headers compared

Each header is named W/L in um. The headers compared have the pull-up's width, the widest that the pull-up band holds, beside the present one. Each canary table is bench canary without mismatch at levels from 0 to 750 mV in 50 mV steps. The first level uses the offsets of the present header (W 0.42, L 2 um at 45 mV) for every header; the leading headers were then run in bench gap at their first level and chosen again on their own offsets. A guard of 5 mV is added to the limit in both choices. The excess in this table and the next is the set less the worst of 50. The choice ranks the headers by the mean excess over the bitcell that the set must clear, the array estimate where it is higher, which differs from it by the same amount at a corner for every header and so ranks them alike.

| header | first level (mV) | mean excess (mV) | own level (mV) | mean excess (mV) | excess at tt_27 (mV) | largest excess (mV) |
|---|---|---|---|---|---|---|
| 0.42/2 | 70 | 170.82 | 70 | 170.82 | 143.58 | 354.76 |
| 0.5/0.5 | 230 | 214.66 |  |  | 190.41 | 452.86 |
| 0.5/1 | 145 | 189.93 |  |  | 165.62 | 406.20 |
| 0.5/1.5 | 95 | 174.03 |  |  | 148.71 | 373.56 |
| 0.5/2 | 65 | 165.44 | 65 | 165.44 | 139.48 | 353.05 |
| 0.5/3 | 55 | 170.12 | 55 | 170.12 | 141.70 | 344.41 |
| 0.5/4 | 50 | 175.81 |  |  | 145.97 | 349.54 |

## Confirmation runs

| attempt | level (mV) | least reading less the limit (mV) | at |
|---|---|---|---|
| 1 | 65 | 1.38 | fs_27 |

## Trimmed levels

The lowest level trimmed once per die for each process corner and fixed over temperature, and trimmed for every corner as a level with a designed temperature slope would, each chosen on the offsets of the chosen header and run in bench gap at every corner.

| corner | fixed level (mV) | excess (mV) | per process (mV) | excess (mV) | its least row (mV) | per corner (mV) | excess (mV) | its least row (mV) |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 65 | 139.52 | 0 | 85.93 | 55.30 | 0 | 85.93 | 55.30 |
| tt_m40 | 65 | 169.19 | 0 | 111.77 | 104.11 | 0 | 111.77 | 104.11 |
| tt_125 | 65 | 125.85 | 0 | 76.08 | 41.63 | 0 | 76.08 | 41.63 |
| ss_27 | 65 | 124.05 | 30 | 93.43 | 81.94 | 0 | 68.54 | 55.15 |
| ss_m40 | 65 | 173.49 | 30 | 140.95 | 135.21 | 0 | 112.24 | 106.49 |
| ss_125 | 65 | 93.84 | 30 | 67.04 | 32.59 | 30 | 67.04 | 32.59 |
| ff_27 | 65 | 170.89 | 0 | 117.29 | 84.76 | 0 | 117.29 | 84.76 |
| ff_m40 | 65 | 192.28 | 0 | 138.68 | 100.40 | 0 | 138.68 | 100.40 |
| ff_125 | 65 | 167.39 | 0 | 113.80 | 81.26 | 0 | 113.80 | 81.26 |
| sf_27 | 65 | 342.88 | 0 | 279.72 | 260.58 | 0 | 279.72 | 260.58 |
| sf_m40 | 65 | 353.78 | 0 | 288.70 | 267.65 | 0 | 288.70 | 267.65 |
| sf_125 | 65 | 265.95 | 0 | 204.70 | 191.30 | 0 | 204.70 | 191.30 |
| fs_27 | 65 | 50.52 | 65 | 50.52 | 31.38 | 65 | 50.52 | 31.38 |
| fs_m40 | 65 | 56.04 | 65 | 56.04 | 36.90 | 55 | 48.39 | 29.25 |
| fs_125 | 65 | 55.24 | 65 | 55.24 | 34.19 | 65 | 55.24 | 34.19 |

The same trim for every header, predicted on its own offsets where it was run in bench gap and on the present header's elsewhere, ranked by the mean excess over the worst of 50 across the corners:

| header | levels per process (mV) | mean excess (mV) | excess at tt_27 (mV) | largest excess (mV) |
|---|---|---|---|---|
| 0.5/0.5 | tt 125, ss 165, ff 85, sf 0, fs 230 | 117.43 | 104.10 | 224.88 |
| 0.5/1 | tt 60, ss 105, ff 15, sf 0, fs 145 | 119.10 | 94.36 | 262.48 |
| 0.5/1.5 | tt 15, ss 55, ff 0, sf 0, fs 95 | 119.86 | 83.08 | 277.86 |
| 0.42/2 | tt 0, ss 10, ff 0, sf 0, fs 70 | 123.90 | 86.16 | 284.69 |
| 0.5/2 | tt 0, ss 30, ff 0, sf 0, fs 65 | 125.19 | 86.16 | 288.11 |
| 0.5/3 | tt 0, ss 0, ff 0, sf 0, fs 55 | 131.97 | 98.12 | 289.72 |
| 0.5/4 | tt 0, ss 0, ff 0, sf 0, fs 50 | 140.72 | 104.96 | 298.27 |

Bench gap on header 0.5/0.5 um at those levels measured an excess from 51.42 mV (fs_125) to 223.62 mV (sf_m40), 103.15 mV at tt_27, and a least row of 24.93 mV (ss_125), which misses the 30 mV limit.

The DRV model is fitted on `runs/drv_mc2000.csv` where it holds a corner (its first 200 seeds) and elsewhere on `runs/drv_corners.csv`, seeds 1 to 50 of bench drv's method on the extracted bitcell, which this command wrote.
