# Column slice studies and history

These are the runs and studies behind the figures of `doc/column8.md` that a user of the column does not need, and the sizes and measurements that the current column replaced. Each figure names the command that made it and the commit at which it entered the user guide. Where the guide never named the run, this is said next to the figure.

## Repeat runs of the sign-off

The results table of the guide comes from `signoff run signoff/column8.toml -v -j 6` at 447b303. The same command with `-j 5` at dfc0333, which adds the noise bench, gave every figure of the table again to the digits shown, and the noise row (added at b3d6bc3). The sign-off step of `.ci/run` on a clean clone of 5e24dc5, which adds the scan bench, gave every figure again to the digits shown, and the scan rows (added at 7f0773d). The scan table was first written at e344d74 from `signoff run signoff/column8.toml -v -j 6` in the working tree before 5e24dc5, and the run at 5e24dc5 gave the same figures (added at 7f0773d).

## Model errors of the pixel model

The predict rows' worst errors were 6.95 % (slope) and 6.20 % (bandwidth) with the tables at W = 1 um, against at most 1.28 % and 0.91 % with the tables at each size. The pair entered the guide at 77d132c as the ss_cold entries of the results table, from `signoff run signoff/column8.toml -v` on the first sized column. `doc/design_review.rst` (R15) gives the same pair from `signoff sim signoff/column8.toml predict`.

The model's error of each figure, which the search uses to tell candidates apart, was taken from the extracted sign-off of the sizes before the current search (the parameter file of bfb23f5). The sources entered the guide at f8b1b08. The sign-off's settling and fixed-pattern figures (33.77 us and 2.500 mV) are those of its results table, from `signoff run signoff/column8.toml -v` added at 77d132c, and the predict rows' 1.13 % and 1.07 % are those of `signoff sim signoff/column8.toml predict` in `doc/design_review.rst` (R15).

| figure | error | source |
|---|---|---|
| local slope | 1.2 % | predict rows, at most 1.13 % (ff_hot, 500 pA), held slopes within 0.5 % of the worst of 40 samples |
| bandwidth | 1.1 % | predict rows, at most 1.07 % (ff_hot, 50 nA) |
| settling | 4.2 % | held figure against the worst sample, 35.18 against 33.77 us at tt |
| fixed-pattern noise | 16 % | 2.888 against 2.500 mV at ff_cold |
| supply | 1 % | within 0.04 % at every corner |

The held figures of the model (35.18 us and 2.888 mV) and the 0.5 % and 0.04 % comparisons name no command at f8b1b08, so they are not traced to a run. The side-by-side table below, from another run on the same sizes, reads 33.78 us where this table reads 33.77 us.

The slope error was 3.65 % with the W = 1 um tables (77.26 against 80.08 mV/dec at ff_hot). The tables at each device's size bring it to the figures above, so the admission band on the binding slope row is about 0.011 of margin. These figures entered the guide at f8b1b08, which names no run for the 77.26 mV/dec of the model, so it is not traced.

## Length bounds of the load and the follower

A first search without the length bounds (`bin/hipla size`, whose parameter file was committed at 11defdd) chose a 14 / 0.25 um load, a 10 / 0.25 um follower and 0.297 uA. It met every built row in the ngspice check of `bin/hipla size` on the schematic, which that parameter file records. Its extracted column read 25.7 dB of supply rejection at ff_hot and 500 pA against the 30 dB stretch row, which the sizes before it had met with 33.19 dB (`signoff run signoff/column8.toml -v`, at 77d132c). The run behind the 25.7 dB is not named at f8b1b08, where it entered the guide, so it is not traced.

A schematic study at the first search's widths and bias (`signoff sim signoff/column8.toml psrr --schematic --samples 0 --corner ff_hot,ss_hot,tt`, added at f8b1b08) gave the least of the three corners as follows.

| load L (um) | follower L (um) | supply rejection (dB) |
|---|---|---|
| 0.25 | 0.25 | 25.7 |
| 0.5 | 0.25 | 28.9 |
| 0.25 | 1 | 27.5 |
| 1 | 0.25 | 30.2 |
| 0.5 | 0.5 | 30.4 |
| 0.7 | 0.7 | 31.9 |
| 1 | 0.7 | 32.5 |
| 1 | 1 | 33.0 |

Short devices let the ripple through their drains, so the load and the follower keep L of at least 1 um. The search with those bounds evaluated 67 candidates in 5 steps in 906 s on 8 cores (`make size`, added at f8b1b08), and chose the current sizes. Without the bounds, one run before and one after the rule against stepping back wrote byte-identical files (`bin/hipla size`, added at f8b1b08).

## Sizes before and after the current search

The tables below hold every row of the specification from two runs of `signoff run signoff/column8.toml -v` with the same benches and tables. One is on the sizes before this search (ML 10 / 1, MF 4.755 / 1, MK 0.42 / 8, mirror 20 / 0.5 at 4 uA, their parameter file from bfb23f5 in a checkout of 7cbfe76), and the other on the current ones at 447b303. The tables are printed by `tclsh doc/studies/side_by_side.tcl OLD/report.json NEW/report.json` and entered the guide at e594389, with the new run moved to 447b303 at fee62d1. A margin is the distance to the limit as a share of the limit (slope_max_extremes, for example, (90 - 80.17) / 90 = 0.109). The supply rejection, a stretch row that the tables leave out, reads 33.19 dB before and 36.64 dB after, both the least of three currents at their worst corner.

| | before | after |
|---|---|---|
| bias (IBIAS) | 4 uA | 1 uA |
| supply at 1.8 V, worst corner | 8.726 uA | 2.805 uA |
| least margin, model with the tables at each size (`bin/hipla margins`) | 0.1112 | 0.1094 |
| least margin, ngspice on the schematic | 0.1101 | 0.1091 |

| row | limit | old worst | old margin | new worst | new margin |
|---|---|---|---|---|---|
| area | at most 1600 um2 | 1440 (the bounding box of logpixel) | 0.100 | 1440 (the bounding box of logpixel) | 0.100 |
| bandwidth | at least 20 kHz | 139.5 (tt) | 5.973 | 107.9 (tt) | 4.394 |
| bandwidth_extremes | at least 20 kHz | 102.2 (ss_hot) | 4.108 | 83.96 (ss_hot) | 3.198 |
| fpn | at most 8 mV | 2.472 (tt) | 0.691 | 3.258 (tt) | 0.593 |
| fpn_extremes | at most 8 mV | 2.5 (ff_cold) | 0.688 | 3.285 (ss_hot) | 0.589 |
| predict_bandwidth | at most 25 % | 1.067 (ff_hot iph=50n) | 0.957 | 0.905 (ss_cold iph=500p) | 0.964 |
| predict_slope | at most 25 % | 1.13 (ff_hot iph=500p) | 0.955 | 1.278 (ff_hot iph=500p) | 0.949 |
| reach | at least 90 mV | 103.9 (ss_cold) | 0.155 | 104.3 (ss_cold) | 0.159 |
| settling | at most 50 us | 33.78 (tt) | 0.324 | 10.09 (tt) | 0.798 |
| settling_extremes | at most 50 us | 34.52 (ss_hot) | 0.310 | 11.8 (ss_hot) | 0.764 |
| settling_midrange | at most 50 us | 41.62 (ss_hot temp=60) | 0.168 | 13.54 (ss_hot temp=60) | 0.729 |
| slope_max | at most 90 mV/dec | 68.61 (tt) | 0.238 | 68.46 (tt) | 0.239 |
| slope_max_extremes | at most 90 mV/dec | 80.08 (ff_hot) | 0.110 | 80.17 (ss_hot) | 0.109 |
| slope_min | at least 45 mV/dec | 63.43 (tt) | 0.410 | 64.12 (tt) | 0.425 |
| slope_min_extremes | at least 45 mV/dec | 50 (ss_cold) | 0.111 | 50.41 (ff_cold) | 0.120 |
| source_room | at least 0 mV | 740 (ss_hot) | - | 844.7 (ss_hot) | - |
| supply | at most 10 uA | 8.726 (ff_hot vdd=1.8) | 0.127 | 2.805 (ff_hot vdd=1.8) | 0.720 |

The new sizes keep the binding slope margin within 0.001 of the old (slope_max_extremes, 80.17 against 80.08 mV/dec). They give back supply and settling margin, because the column draws 2.80 uA instead of 8.73 uA and settles in 13.54 us instead of 41.62 us at the slowest point. The bias is 1 uA instead of 4 uA. The fixed-pattern noise grows from 2.50 to 3.29 mV with the smaller follower, against 8 mV.

## Noise split and hand calculation

`doc/studies/noise_split.tcl` reads the contributions of a schematic run and sorts them by device and by kind (flicker, white, other). The shares of the output noise power below come from `signoff sim signoff/column8.toml noise --schematic --corner tt --at iph=500p,10n,50n --out build/noise_split` followed by `tclsh doc/studies/noise_split.tcl tt 10n build/noise_split/spec/noise/tt_iph_10n` (and the same for 500p and 50n), added at dfc0333. The schematic gives 49.59 uV at 10 nA against 49.60 uV extracted.

| share at 1 kHz, tt | 500 pA | 10 nA | 50 nA |
|---|---|---|---|
| follower (MF) flicker | 0.212 | 0.738 | 0.824 |
| load (ML) channel | 0.539 | 0.095 | 0.021 |
| load (ML) flicker | 0.015 | 0.054 | 0.064 |
| mirror (MREF, MOUT0) flicker | 0.017 | 0.058 | 0.064 |
| photocurrent shot | 0.212 | 0.040 | 0.010 |
| output density (nV/rtHz) | 1516.5 | 814.3 | 771.1 |

At 10 nA and above, the follower's flicker noise sets the output noise in the lower half of the band, and the mirror's flicker noise, which reaches COL as a current through 1 / g_m of the follower, takes about 6 %. At 500 pA the white noise of the photodiode node dominates. At 10 kHz and 10 nA the follower's flicker share falls to 0.393 and the white noise of the photocurrent and the load rises to 0.496.

The hand calculation takes 2qI of the photocurrent and 2qI of the load into the photodiode node's resistance n U_T / I, through the photodiode pole and the column pole, and multiplies by the follower's gain. n, the gain and both poles are the pixel model's at tt (n 1.126, gain 0.991, poles 145.5 and 215.6 kHz at 10 nA). At 10 kHz and 10 nA the photocurrent's part is 162.8 nV/rtHz by hand and 162.5 nV/rtHz in the bench. At 500 pA, where the pole lies below 10 kHz, it is 437.6 against 436.0 nV/rtHz. The load's channel noise in the bench is 1.540 times the 2qI figure in amplitude (250.7 against 162.8 nV/rtHz). One 14 / 1 um nfet alone with its source held, at 10 nA and tt, gives the same ratio, 2.374 in power, so the excess is the device model's own. Every card of the kit's `models_fet.spice` sets `tnoimod = 1`, BSIM4's holistic thermal noise model, which is the likely source. The model's noise equations were not worked through. With that factor the load's hand value is 250.9 nV/rtHz. The sum of both parts by hand, 4qI, gives 230.3 nV/rtHz, 23 % under the bench's 298.8 nV/rtHz for the same reason. Equation 3.13 of the reference thesis (Linear Array CMOS Detectors for Laser Doppler Blood Flow Imaging, section 3.2.1.4) counts the load as a resistor with the thermal noise 4kT / R_ac, which gives (2 + 4 / n) qI, or 5.55 qI and 271 nV/rtHz at n = 1.126, between the two. These figures come from the same runs and from `tclsh tests/noise.test` (noise-4.1), added at dfc0333 with the load's sentence reworded at a3b0085. `tests/noise.test` holds both parts within 5 % of their hand values.

## Scan tone against the ac gain

`doc/studies/scan_gain.tcl` runs the ac bench's circuit with every pixel at its scan level, the select and a small signal on the scanned pixel, at that pixel's tone alone, and multiplies the gain by the modulation (0.15 times the level). For pixel 0 on the extracted column the scan gives 2.5249 mV at tt against 2.5296 mV from the gain (3.373e7 V/A, -0.19 %), and 2.1290 mV at ss_hot against 2.1333 mV (-0.20 %). These use the scan folders of the working tree's sign-off at the time (`tclsh doc/studies/scan_gain.tcl -scan build/signoff/column8/spec/scan/tt tt 0`, and the same for ss_hot), added at e344d74. As a hand check, the least slope at tt (64.12 mV/dec) gives 5.57e7 V/A at low frequency, and 3.373e7 V/A at 9.9 kHz matches one pole at 7.6 kHz, close to the 8 kHz photodiode pole at 500 pA of the guide's Noise section, a figure the guide does not trace to a run. `tests/scan_gain.test` runs the same comparison on the schematic at tt in CI (-0.18 %) and requires it within 10 %.

## Scan clock

A pulse clock does the same as the bench's sine, but each of its edges is a breakpoint that cuts the time step. In 6 ms of the extracted column at tt it took 4885 time points against 3226 with the sine (3023 with no clock at all). These counts come from copies of the bench's run deck at tt, cut to 6 ms and with only the clock line changed, each run with `ngspice -b` under signoff's start-up file, as `bench/cpu.tcl` runs them. They entered the guide at ce5aa21, and the way they were run at d49c537.

## CPU time

### Scan bench

The scan bench costs 61.4 CPU-s a run on average (55.6 at ss_cold to 68.9 at ff_cold), 306.9 CPU-s for the five corners, measured five at a time with `tclsh bench/cpu.tcl -measure -jobs 5` and `-skip` for every other bench after the working tree's sign-off of that time with the scan bench (added at e344d74). The post script adds about 1.5 CPU-s a run, which the measurement does not include. No command is named for the 1.5 CPU-s, so it is not traced. The five runs take 5.2 CPU-minutes, over the 4 CPU-minutes that the plan gives the scan.

### A whole CI run

The split below comes from one run of `.ci/run` on a clean clone of 5e24dc5, pinned to two cores with an empty HOME (added at 7f0773d):

    git clone -q . ../clean && cd ../clean && HOME=$(mktemp -d) taskset -c 6,7 bash .ci/run

| step | wall (s) | CPU (s) |
|---|---|---|
| install | 6 | 4.2 |
| tools | 0 | 0.2 |
| tables (45 tables) | 57 | 111.8 |
| rtl (the sequencer's library) | 15 | 13.4 |
| test (538 tests and one listed miss) | 174 | 206.8 |
| netlist | 0 | 0.7 |
| layout | 3 | 2.2 |
| fault copies | 34 | 52.7 |
| guard ring (12 files, 48 diodes) | 4 | 3.5 |
| signoff (spec 1136 s, faults 351 s) | 1488 | 2875.9 |
| total | 1781 | 3271.4 (54.5 CPU-min) |

The run took 29.7 minutes on two cores, while the other cores of the machine were nearly idle. The run at dfc0333, before the scan bench, took 37.3 minutes and 69.3 CPU-minutes with the other six cores busy with other runs (the same command on a clean clone of dfc0333, added at b3d6bc3), so the two totals cannot be compared. The scan bench adds about 5.2 CPU-minutes to the sign-off, and no fault names its rows. `tests/scan.test` takes 14.3 CPU-s, `tests/scan_gain.test` 14.1 CPU-s and `tests/sequencer.test` 0.5 CPU-s (user and system time of `time tclsh` on each file, added at 7f0773d), and the Verilator build 13.4 CPU-s (the rtl step of the run above).

### Every bench of the sign-off

These figures come from `make cpu CPU_JOBS=4` after the sign-off at 447b303 (added at fee62d1), with the noise and scan rows added later as given below the table:

| bench | runs | mean CPU-s a run | greatest (run) | total CPU-s |
|---|---|---|---|---|
| dc | 205 | 2.64 | 4.45 (ff_cold sample 3) | 540.7 |
| ac | 200 | 1.37 | 1.97 (tt sample 38) | 274.8 |
| settle | 360 | 5.16 | 8.27 (ff_hot sample 17) | 1858.9 |
| supply | 5 | 0.95 | 1.06 | 4.7 |
| psrr | 15 | 0.97 | 1.08 | 14.6 |
| reach | 5 | 2.28 | 2.52 | 11.4 |
| noise | 15 | 1.44 | 1.66 (ff_cold, 10 nA) | 21.6 |
| scan | 5 | 61.38 | 68.90 (ff_cold) | 306.9 |
| predict | 15 | not measured | | |
| total | 810 | | | 3033.6 (50.6 CPU-min) |

The runs were measured four at a time while the other cores ran other work, so they read somewhat high. The noise runs were measured one at a time after the sign-off at dfc0333 with `tclsh bench/cpu.tcl -measure -jobs 1` and `-skip` for every other bench (added at b3d6bc3). The scan runs were measured five at a time after the working tree's sign-off of that time with the scan bench, with `-jobs 5` (added at e344d74, and to this table at 7f0773d). Settling is still the largest share. A settle run of the former deck, which ran both directions over 152 us with a 50 ns step, took 24.4 CPU-s on these sizes (`tclsh bench/cpu.tcl -measure -jobs 3` on five of its runs at ff_hot, added at fee62d1), so the 360 settle runs would have cost 146 CPU-minutes, against 31 now.
