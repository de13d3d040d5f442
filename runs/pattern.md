# Write-and-read pattern on the extracted 16x16

Figures of bench pattern from the sign-off step of .ci/run on a clean clone of commit 1fafcef, read again by `python -m garvis.patternreport --runs /tmp/tmp.Ao5xA7hOpL/main/build/signoff/array/spec/pattern --netlist /tmp/tmp.Ao5xA7hOpL/main/build/signoff/array/netlists/garvis_array16x16.spice --run the sign-off step of .ci/run on a clean clone of commit 1fafcef --kept-tight` at commit 1fafcef with local changes, which also made the estimates below.

## Results

A read bit is an error when its differential at the sense point, BL less BLB, has the wrong sign or is under 235 mV, and a cell that does not hold its expected value at the end of the run is an error too. The smallest differential is signed, so a read of the wrong sign shows as negative.

| corner | errors | reads wrong | cells wrong | smallest differential (mV) | at cycle, column | far-end wordline delay (ps) | far end at 90% (ps) | far column at the threshold (ps) | far-column write (ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 0 | 0 | 0 | 1138.8 | 16, 12 | 221.9 | 766.2 | 318 | 442.0 |
| ss_m40 | 0 | 0 | 0 | 1104.3 | 16, 8 | 212.1 | 783.1 | 341 | 453.8 |
| sf_m40 | 0 | 0 | 0 | 1119.1 | 16, 1 | 223.6 | 770.3 | 319 | 449.0 |
| fs_125 | 0 | 0 | 0 | 1052.0 | 16, 13 | 222.1 | 767.8 | 330 | 442.6 |

The far-end delay is the far access gate's 50% crossing less the wordline port's, the largest over the rows the cycles open. The 90% figure, the far column's time to reach the threshold in every read and the far-column cell's time to flip in every write that flips it are counted from the start of the driver input's edge, each the longest of its kind. The threshold time is interpolated between the transient's time points, which lie up to 500 ps apart while the bitlines move. The sense point sits 725 ps after the edge starts and the wordline falls 1000 ps after it.

## The wordline by hand

The poly wordline runs 38.41 um from the port to the far access gate at 0.15 um wide, 12.34 kOhm at 48.2 Ohm per square. It carries 32 access gates, 32.0 fF by the oxide alone, and 10.3 fF of wiring in the extraction. A distributed line reaches 50% at its far end 0.38 RC after a step at its near end, 198 ps. The bench's largest is 223.6 ps at sf_m40, a ratio of 1.13. The inverter's edge is slower than a step, and the overlap and fringe capacitance of the gates is left out of the estimate.

## One read by hand

Cycle 9 reads row 0. In column 15, the far column, the differential at the sense time is 1588.9 mV at tt_27. The extracted bitcell's read current at 1.8 V is 137.43 uA (bench read, the read_current row's), and BL15 with the periphery off is 17.53 fF by an AC run of the extracted array at 1 MHz. Over the 490 ps from the far end's wordline reaching 50% to the sense time, that current gives 3843.1 mV, a ratio of 0.41. The check asks for a ratio within 0.67 to 1.5, which a factor of 2 in the current, the interval or the capacitance would leave, and the ratio is outside it.

Where the bitline is still far from VSS, the slope gives the current. In the same read at tt_27, rerun with the tighter settings below, column 0's low bitline falls from 1.5 to 1.0 V at a rate that on 17.53 fF is 99.2 uA, 0.72 of bench read's current.

## Timing

| step | time in the cycle (ps) |
|---|---|
| last wordline's driver input rises, precharge on, write drivers off | 0 |
| precharge off, wordline driver input falls, write drivers on with their data in a write | 500 |
| sense point | 1225 |
| next cycle | 1500 |

Every source edge takes 50 ps, and the transient's step is at most 500 ps. The deck sets `gmin=1e-12 abstol=1e-10 reltol=1e-2 vntol=1e-5`. Rerun at tt_27 with `gmin=1e-12 abstol=1e-12 reltol=1e-3` and a step of at most 100 ps, the bench gives 0 errors and a smallest differential of 1131.2 mV (against 1138.8 mV), and no read's differential moves by more than 38.1 mV (cycle 14, column 15).

## The periphery

| device | W/L (um) |
|---|---|
| precharge | 1/0.15 |
| equaliser | 0.5/0.15 |
| write | 1.5/0.15 |
| wordline_p | 2/0.15 |
| wordline_n | 1/0.15 |
