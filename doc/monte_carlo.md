<!-- Written by katrim/mc.py from doc/mc_runs.json when make mc runs. Do not edit it by hand. -->
# Monte Carlo of the calibration

`make mc` ran the calib bench on the pre-layout netlist at tt, ss_hot, ss_cold, ff_hot and ff_cold, 500 mismatch samples a corner with seeds 1 to 500, as 8 parallel jobs, in 121.7 minutes of wall time. Each sample gives its untrimmed offset (the trip point at trim code zero), the trim range in the direction that cancels it, and its cover, which is that range less the offset's magnitude.

## Offset

The sigma is the sample standard deviation of the offset, and its statistical error is sigma/sqrt(2(n-1)) for n samples. The sizing report's estimates of the whole preamp's sigma come from its Monte Carlo of the two pairs and from its direct runs (doc/sizing.md, section Offset), and each ratio is the measured sigma over that estimate.

| corner | samples | mean (mV) | sigma (mV) | error of sigma (mV) | sizing, from the two pairs (mV) | ratio | sizing, from the direct runs (mV) | ratio | largest magnitude (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 500 | -0.14 | 4.16 | 0.13 | 4.10 | 1.02 | 3.93 | 1.06 | 16.51 |
| ss_hot | 500 | -0.13 | 4.42 | 0.14 | none | none | none | none | 18.01 |
| ss_cold | 500 | -0.14 | 4.53 | 0.14 | 4.27 | 1.06 | 4.21 | 1.08 | 18.38 |
| ff_hot | 500 | -0.12 | 3.80 | 0.12 | 4.08 | 0.93 | none | none | 15.23 |
| ff_cold | 500 | -0.13 | 4.01 | 0.13 | none | none | none | none | 15.71 |

## Coverage

The need is the plan's coverage target, 4.5 times the measured sigma plus the magnitude of the mean, and the margin is the corner's least range less the need. A sample whose cover is below zero is not covered.

| corner | least range (mV) | need (mV) | margin (mV) | worst cover (mV) | worst sample | samples not covered |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 28.64 | 18.87 | 9.77 | 12.12 | 30 | 0 |
| ss_hot | 20.75 | 20.03 | 0.72 | 2.74 | 30 | 0 |
| ss_cold | 18.73 | 20.51 | -1.78 | 0.35 | 30 | 0 |
| ff_hot | 38.05 | 17.23 | 20.82 | 22.82 | 30 | 0 |
| ff_cold | 36.98 | 18.18 | 18.80 | 21.27 | 30 | 0 |

## Conclusions

Every one of the 2500 samples was covered, and the worst cover of all, 0.35 mV, is at ss_cold (sample 30). The least range of all, 18.73 mV, is at ss_cold. The least range falls short of the need at ss_cold, by 1.78 mV. Against the sizing report, the measured sigma is 0.93 to 1.06 times the sigma from the two pairs at tt, ss_cold and ff_hot, and 1.06 to 1.08 times the sigma from the direct runs at tt and ss_cold. A sigma from 500 samples has a statistical error of 3.2 %.

## Histograms

doc/mc_histograms.svg draws each corner's offsets in 1 mV bins on one axis, with a dashed line at plus and minus that corner's least range.
