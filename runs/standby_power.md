# Canary configuration and standby power

Made by `garvis configure --lengths 0.5 1 1.5 2 3 4 --cells 256 --probability 0.5 --samples 50 --model-samples 50 --leading 3 --guard 5` at commit 2334e46. The header and the eight VCTRL levels were chosen for an array of 256 cells at a probability of 0.5, and confirmed by bench gap on the schematic over seeds 1 to 50 at every corner. The sign-off run on the written values is the final word on the rows.

The chosen header is W 0.42 um, L 2 um, with levels 45, 65, 85, 105, 125, 145, 165, 185 mV referred to VSS. The least step between neighbouring sets in the canary tables is 14.36 mV at ss_125.

## The lowest set at every corner

The worst bitcell is the highest of the gap bench's 50 bitcells. The array estimate is the DRV model's worst of 256 cells, raised to the Monte Carlo's worst of 256 where a corner has that many samples, and elsewhere by the model's shortfall at the corner named. The set is the lowest set without mismatch in the confirming run, and the two rows and the strict gap are that run's.

| corner | worst of 50 (mV) | array estimate (mV) | from | lowest set (mV) | excess over the worst of 50 (mV) | excess over the array (mV) | drv_gap (mV) | drv_gap_3sigma (mV) | strict gap (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 288.04 | 311.15 | Monte Carlo | 436.31 | 148.27 | 125.16 | 150.19 | 127.75 | 138.70 |
| tt_m40 | 230.91 | 251.14 | model + 30.26 of tt_27 | 401.86 | 170.95 | 150.72 | 186.26 | 154.04 | 167.12 |
| tt_125 | 356.59 | 382.58 | model + 30.26 of tt_27 | 495.64 | 139.05 | 113.06 | 139.05 | 111.64 | 114.17 |
| ss_27 | 249.95 | 271.10 | model + 30.26 of tt_27 | 378.89 | 128.94 | 107.79 | 136.59 | 112.09 | 117.45 |
| ss_m40 | 190.28 | 208.89 | model + 30.26 of tt_27 | 350.18 | 159.89 | 141.29 | 175.13 | 148.07 | 159.89 |
| ss_125 | 326.12 | 350.32 | model + 30.26 of tt_27 | 428.65 | 102.53 | 78.34 | 106.36 | 78.41 | 77.65 |
| ff_27 | 313.43 | 340.04 | model + 30.26 of tt_27 | 497.56 | 184.13 | 157.52 | 184.13 | 160.24 | 170.73 |
| ff_m40 | 257.57 | 280.38 | model + 30.26 of tt_27 | 461.19 | 203.62 | 180.81 | 211.28 | 184.60 | 192.14 |
| ff_125 | 376.90 | 404.82 | model + 30.26 of tt_27 | 554.98 | 178.08 | 150.16 | 176.16 | 150.15 | 153.19 |
| sf_27 | 194.09 | 211.94 | model + 30.26 of tt_27 | 495.64 | 301.55 | 283.70 | 309.21 | 297.29 | 297.72 |
| sf_m40 | 246.14 | 253.64 | model + 30.26 of tt_27 | 509.04 | 262.90 | 255.40 | 272.47 | 259.21 | 259.07 |
| sf_125 | 190.28 | 217.80 | model + 30.26 of tt_27 | 472.68 | 282.39 | 254.88 | 299.62 | 272.64 | 276.65 |
| fs_27 | 483.55 | 498.93 | model + 21.25 of fs_125 | 543.50 | 59.95 | 44.56 | 58.04 | 36.81 | 44.64 |
| fs_m40 | 445.46 | 455.74 | model + 21.25 of fs_125 | 507.13 | 61.67 | 51.39 | 57.84 | 37.98 | 48.27 |
| fs_125 | 529.25 | 548.98 | Monte Carlo | 597.09 | 67.84 | 48.11 | 65.93 | 43.43 | 54.44 |

The excess over the worst of 50 runs from 59.95 mV (fs_27) to 301.55 mV (sf_27). It exceeds 100 mV at 12 of 15 corners: tt_27, tt_m40, tt_125, ss_27, ss_m40, ss_125, ff_27, ff_m40, ff_125, sf_27, sf_m40, sf_125.

## Standby power

The bitcell's leakage without mismatch, holding a state with the wordline low and both bitlines at the supply, at 1.8 V, at the lowest set's DRV, and at the fixed supply of a worst-case design, 579.25 mV (the highest worst-of-50 bitcell DRV over the corners plus 50 mV). Power is the supply times the current it and the bitlines deliver. The ratios are each power over the power at the lowest set.

| corner | set (mV) | current at 1.8 V (pA) | at the set (pA) | at the fixed supply (pA) | power at 1.8 V (pW) | at the set (pW) | at the fixed supply (pW) | 1.8 V over the set | fixed over the set |
|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 436.31 | 14.65 | 3.158 | 3.75 | 26.61 | 1.393 | 2.196 | 19.10 | 1.58 |
| tt_m40 | 401.86 | 1.168 | 0.002425 | 0.003195 | 2.102 | 0.0009991 | 0.001896 | 2104.27 | 1.90 |
| tt_125 | 495.64 | 2837 | 1103 | 1183 | 5172 | 557.8 | 698.7 | 9.27 | 1.25 |
| ss_27 | 378.89 | 3.169 | 0.2767 | 0.3335 | 5.753 | 0.1081 | 0.1991 | 53.22 | 1.84 |
| ss_m40 | 350.18 | 2.295 | 9.999e-05 | 0.0001323 | 4.131 | 3.824e-05 | 8.395e-05 | 108038.51 | 2.20 |
| ss_125 | 428.65 | 498.2 | 228.5 | 252.2 | 934.7 | 105.3 | 156.3 | 8.87 | 1.48 |
| ff_27 | 497.56 | 172.9 | 31.03 | 35.05 | 312.8 | 15.53 | 20.42 | 20.14 | 1.31 |
| ff_m40 | 461.19 | 1.281 | 0.0547 | 0.06972 | 2.313 | 0.02547 | 0.04077 | 90.79 | 1.60 |
| ff_125 | 554.98 | 1.356e+04 | 4671 | 4784 | 2.46e+04 | 2616 | 2796 | 9.40 | 1.07 |
| sf_27 | 495.64 | 2.448 | 0.3019 | 0.3431 | 6.544 | 0.3147 | 0.4103 | 20.79 | 1.30 |
| sf_m40 | 509.04 | 1.155 | 0.0007954 | 0.0009051 | 2.09 | 0.001031 | 0.001309 | 2027.77 | 1.27 |
| sf_125 | 472.68 | 346.6 | 118.8 | 131.4 | 849 | 82.45 | 110.7 | 10.30 | 1.34 |
| fs_27 | 543.50 | 376.4 | 126.1 | 130.8 | 677.5 | 68.52 | 75.76 | 9.89 | 1.11 |
| fs_m40 | 507.13 | 3.82 | 0.536 | 0.5934 | 6.877 | 0.2718 | 0.3437 | 25.30 | 1.26 |
| fs_125 | 597.09 | 2.005e+04 | 9635 | 9503 | 3.613e+04 | 5763 | 5514 | 6.27 | 0.96 |

## Headers compared

Every header has W 0.42 um, the pull-up band's width. Its canary table is bench canary without mismatch at levels from 0 to 750 mV in 50 mV steps. The first level uses the offsets of the present header (W 0.42, L 1 um at 300 mV) for every header; the leading headers were then run in bench gap at their first level and chosen again on their own offsets. A guard of 5 mV is added to the limit in both choices. The excess in this table and the next is the set less the worst of 50. The choice ranks the headers by the mean excess over the bitcell that the set must clear, the array estimate where it is higher, which differs from it by the same amount at a corner for every header and so ranks them alike.

| header L (um) | first level (mV) | mean excess (mV) | own level (mV) | mean excess (mV) | excess at tt_27 (mV) | largest excess (mV) |
|---|---|---|---|---|---|---|
| 1 | 120 | 169.89 |  |  | 155.88 | 315.80 |
| 0.5 | 220 | 205.39 |  |  | 192.80 | 374.58 |
| 1.5 | 70 | 163.21 | 70 | 163.21 | 149.05 | 303.83 |
| 2 | 45 | 163.18 | 45 | 163.18 | 148.36 | 301.10 |
| 3 | 40 | 166.99 | 40 | 166.99 | 151.10 | 299.73 |
| 4 | 40 | 174.13 |  |  | 156.23 | 310.72 |

## Confirmation runs

| attempt | level (mV) | least reading less the limit (mV) | at |
|---|---|---|---|
| 1 | 45 | 6.81 | fs_27 |

## Trimmed levels

The lowest level trimmed once per die for each process corner and fixed over temperature, and trimmed for every corner as a level with a designed temperature slope would, each chosen on the offsets of the chosen header and run in bench gap at every corner.

| corner | fixed level (mV) | excess (mV) | per process (mV) | excess (mV) | its least row (mV) | per corner (mV) | excess (mV) | its least row (mV) |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 45 | 148.27 | 0 | 111.90 | 90.71 | 0 | 111.90 | 90.71 |
| tt_m40 | 45 | 170.95 | 0 | 132.67 | 115.46 | 0 | 132.67 | 115.46 |
| tt_125 | 45 | 139.05 | 0 | 102.69 | 76.02 | 0 | 102.69 | 76.02 |
| ss_27 | 45 | 128.94 | 0 | 90.65 | 74.07 | 0 | 90.65 | 74.07 |
| ss_m40 | 45 | 159.89 | 0 | 119.70 | 106.75 | 0 | 119.70 | 106.75 |
| ss_125 | 45 | 102.53 | 0 | 69.99 | 43.19 | 0 | 69.99 | 43.19 |
| ff_27 | 45 | 184.13 | 0 | 145.85 | 122.66 | 0 | 145.85 | 122.66 |
| ff_m40 | 45 | 203.62 | 0 | 165.34 | 145.38 | 0 | 165.34 | 145.38 |
| ff_125 | 45 | 178.08 | 0 | 141.71 | 113.40 | 0 | 141.71 | 113.40 |
| sf_27 | 45 | 301.55 | 0 | 255.62 | 251.79 | 0 | 255.62 | 251.79 |
| sf_m40 | 45 | 262.90 | 0 | 216.96 | 213.13 | 0 | 216.96 | 213.13 |
| sf_125 | 45 | 282.39 | 0 | 240.28 | 229.96 | 0 | 240.28 | 229.96 |
| fs_27 | 45 | 59.95 | 45 | 59.95 | 36.81 | 45 | 59.95 | 36.81 |
| fs_m40 | 45 | 61.67 | 45 | 61.67 | 37.98 | 45 | 61.67 | 37.98 |
| fs_125 | 45 | 67.84 | 45 | 67.84 | 43.43 | 35 | 60.19 | 35.45 |

The same trim for every header, predicted on its own offsets where it was run in bench gap and on the present header's elsewhere, ranked by the mean excess over the worst of 50 across the corners:

| header L (um) | levels per process (mV) | mean excess (mV) | excess at tt_27 (mV) | largest excess (mV) |
|---|---|---|---|---|
| 1 | tt 40, ss 90, ff 0, sf 0, fs 120 | 108.23 | 89.92 | 196.85 |
| 0.5 | tt 110, ss 160, ff 65, sf 0, fs 220 | 108.32 | 102.56 | 172.29 |
| 1.5 | tt 0, ss 25, ff 0, sf 0, fs 70 | 118.74 | 92.65 | 232.74 |
| 2 | tt 0, ss 0, ff 0, sf 0, fs 45 | 131.90 | 111.45 | 254.96 |
| 3 | tt 0, ss 0, ff 0, sf 0, fs 40 | 139.19 | 118.29 | 260.08 |
| 4 | tt 0, ss 0, ff 0, sf 0, fs 40 | 146.33 | 123.41 | 272.44 |

Bench gap on header L 1 um at those levels measured an excess from 60.19 mV (fs_125) to 196.28 mV (sf_27), 90.85 mV at tt_27, and a least row of 33.62 mV (ss_125).

The DRV model is fitted on `runs/drv_mc2000.csv` where it holds a corner (its first 200 seeds) and elsewhere on `runs/drv_corners.csv`, seeds 1 to 50 of bench drv's method on the extracted bitcell, which this command wrote.
