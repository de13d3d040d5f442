# Sense amplifier input offset

Made by `python -m garvis.senseoffset --workers 4 --out build/sense_offset --report runs/sense_offset.md` at commit c117dc9 with local changes, in 3.0 min on 4 workers.

Bench pattern judges a read bit wrong when the bitline differential at the sense time is under a threshold. The threshold stands for the input offset of the clocked sense amplifier that would read those bitlines, so we measured the offset of a StrongARM latch built of kit devices under the kit's mismatch.

## Design

| device | model | W/L (um) | connection |
|---|---|---|---|
| input pair | sky130_fd_pr__nfet_01v8 | 1/0.5 or 1/0.15 | gates on INP and INN, drains on the internal nodes P and N, sources on TAIL |
| tail | sky130_fd_pr__nfet_01v8 | 1/0.15 | gate on CLK |
| latch nfets | sky130_fd_pr__nfet_01v8 | 1/0.15 | cross-coupled, OUTN and OUTP over P and N |
| latch pfets | sky130_fd_pr__pfet_01v8 | 1/0.15 | cross-coupled, OUTN and OUTP to VDD |
| reset | sky130_fd_pr__pfet_01v8 | 0.5/0.15 | gates on CLK, one each on OUTN, OUTP, P and N |

The supply is 1.8 V and both inputs sit at 1.7 V common mode, as precharged bitlines a little discharged. The clock is low for 200 ps, with every node reset to VDD, and then rises in 50 ps. Each output carries 5 fF. The decision is the sign of OUTP minus OUTN 1000 ps after the clock starts to rise, and OUTP high means INP was read as the higher input. The decks use `gmin=1e-12 abstol=1e-12 reltol=1e-4 method=gear`, since at the project's default options the clock edge stops the transient at its first time points.

## Method

- Each seed is one ngspice run at its corner with the kit's mismatch on. Inside one control block the run decides at both bracket ends, 150 and -150 mV, and then bisects the input differential in 10 steps, to 0.29 mV.
- The offset is the middle of the narrowest pair of differentials that the latch decides apart. A seed whose bracket ends agree, whose ends have not resolved to over half the supply, or whose transient stopped early fails the whole run.
- Seeds 1 and 2 of the first case run first and must give different offsets, or the run stops with the mismatch taken as off. A run without mismatch at each point gives the ideal latch's offset.
- The pair-only case gives every device but the input pair mult=1e+06. The kit divides its mismatch term by sqrt(l w mult) and uses mult nowhere else, so those devices keep their currents and lose their mismatch.

## Results

| input pair (um) | corner | seeds | without mismatch (mV) | mean (mV) | sigma (mV) | worst (mV) | 6 sigma (mV) | wall time (s) |
|---|---|---|---|---|---|---|---|---|
| 1/0.5 | tt_27 | 100 | -0.15 | -3.11 | 37.28 | -93.02 (seed 39) | 223.7 | 32 |
| 1/0.15 | tt_27 | 100 | 0.15 | -5.40 | 49.67 | -131.10 (seed 83) | 298.0 | 33 |
| 1/0.5 | ss_m40 | 100 | 0.15 | -3.16 | 39.15 | -96.53 (seed 39) | 234.9 | 34 |
| 1/0.5 | fs_125 | 100 | 0.15 | -3.22 | 37.62 | -95.65 (seed 83) | 225.7 | 36 |
| 1/0.5, pair mismatch only | tt_27 | 100 | -0.15 | -1.03 | 12.99 | -28.56 (seed 2) | 78.0 | 35 |

Every mean lies within 1.1 standard errors of zero, as a symmetric latch's should. The kit's mismatch term does not depend on the corner and the corners share their seeds, so the corners' samples are not independent. The offsets of the 1/0.5 um pair correlate with those at tt_27 by 0.999 at ss_m40 and 0.997 at fs_125, and the corners differ mainly in how strongly the latch turns the same mismatch into offset.

## Pelgrom comparison

A single nfet_01v8 of 1/0.5 um was run alone in a DC deck at tt_27 over the same 100 seeds, with its drain at VDD. Its threshold is taken as the gate voltage at 100 nA per square. We also took the gate voltage at which it draws 191.9 uA, the current of the device without mismatch with its gate at the 1.7 V common mode, where the input pair starts the evaluation. The offset of a pair is about sqrt(2) times the sigma of one device.

| figure | sigma (mV) | latch over figure |
|---|---|---|
| one device's threshold, by the kit's formula for 1/0.5 um | 7.15 | |
| one device's threshold, measured (mean 574.1 mV, 574.5 mV without mismatch) | 7.28 | |
| one device's gate voltage at 191.9 uA, measured | 8.86 | |
| Pelgrom estimate from the threshold, sqrt(2) times its sigma | 10.29 | 3.62 |
| Pelgrom estimate from the gate voltage at 191.9 uA | 12.53 | 2.98 |
| latch offset, the input pair's mismatch only | 12.99 | |
| latch offset, every device's mismatch | 37.28 | |

The latch's offset sigma at tt_27 is 3.62 times the Pelgrom estimate from the threshold, so the input pair alone does not set it.

With the input pair's mismatch alone the latch's sigma is 12.99 mV, 1.26 times the estimate from the threshold and 1.04 times the one from the gate voltage at the evaluation current. At that current a seed's gate voltage moves 1.22 times as far as its threshold, so the estimate taken at the pair's own bias is the one to compare.

The other devices add 34.9 mV in quadrature. We did not split that share by device. A likely reason for its size is the input pair's overdrive of about 1.1 V at this common mode, which gives the pair little gm for its current, so the latch and tail devices' mismatch is hardly divided down when it is referred to the input.

## Threshold

The pattern bench's threshold must cover 235 mV, 6 sigma of the offset of the 1/0.5 um input pair at its worst corner, ss_m40.
