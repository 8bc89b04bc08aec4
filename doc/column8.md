# Column slice

`column8` is a column of eight logarithmic pixels between two dummy pixels, with an nfet current mirror at the bottom that biases the column line. Each pixel converts its photocurrent into a voltage on the photodiode node (PD) through a load transistor in weak inversion. The load's gate sits on its own quiet line (VLOAD), so supply ripple does not reach PD. A source follower in its own isolated p-well buffers PD, and a select switch puts the follower's source (S) on the shared column line (COL). A long keeper transistor in every pixel sinks a small current from S at all times (Devices gives it at each corner), so a deselected source never floats.

The address sequencer (`rtl/sequencer.v`) scans the eight pixels at a fixed rate. It counts a 10 kHz clock and gives each address 25 clocks (2.5 ms). Every select is low during the first clock of an address, and the address's own select is high for the other 24 clocks (2.4 ms), so one select falls a whole clock (100 us) before the next one rises. The selects are driven straight from flops. The address runs from 0 to 7 and wraps to 0, so a scan takes 20 ms. A reset puts the sequencer at address 0 with every select low, and SEL0 rises on the first clock edge after the reset is released. `DWELL` (25) and `ADDRESSES` (8) are parameters of the module.

## Ports

| port | direction | description |
|---|---|---|
| VDD | supply | 1.8 V nominal, 1.62 to 1.98 V |
| GND | supply | ground, substrate and photodiode anodes |
| VLOAD | input | gate line of the ten loads, at VDD's DC level and quiet, gate leakage only |
| IBIAS | input | reference current into the mirror master, `ibias` in `signoff/column8.param` |
| SEL0 to SEL7 | input | pixel select, active high, one at a time |
| COL | output | column output, drives the 10 pF column load |

You must drive VLOAD from outside the column, either through a first-order RC filter from VDD with a corner of at most 10 Hz (for example 1 MOhm and 16 nF) or from a reference at VDD's DC level whose ripple at 1 kHz is at least 35 dB below VDD's. VLOAD carries gate leakage only. With the RC filter, VLOAD needs about 6.5 time constants after power-up, about 100 ms at 10 Hz, before it is within 2 mV of VDD, and you must not read the column before then. A 30 Hz corner already leaves no margin on the supply rejection row. These four figures (35 dB, 6.5 time constants, 100 ms and the 30 Hz corner) came into this guide at e50a580, which names no command or run for them, so they are not traced to a run.

The photodiode nets carry the labels `pd0` to `pd7` in the top cell, and the dummies' follower sources carry `sdt` and `sdb`. They are not ports, but a testbench reaches them as `xdut.pd0` or `xdut.sdt` on the schematic and on the extracted netlist alike. A live pixel's source is reached as `xdut.x3.s`.

The sequencer has these ports:

| port | direction | description |
|---|---|---|
| clk | input | 10 kHz clock, rising edge |
| rst | input | reset, asynchronous and active high |
| sel[7:0] | output | one-hot pixel selects, sel[k] to SELk of `column8` |

## Devices

The sizes come from the sizing search, `bin/hipla size`, which writes `design/column8.params` from the limits file, the device tables, the mismatch law and the pixel model. The committed file was written by that command at 1814548. `bin/hipla netlist` writes the schematics in `cells/`, `signoff/column8.param` and `signoff/pocket.spice` from that file and the PDK.

| device | cell | W / L (um) | connection |
|---|---|---|---|
| D | logpixel | 20 x 20 photodiode (pw2nd) | anode GND, cathode PD |
| ML | logpixel | 14 / 1 | drain VDD, gate VLOAD, source PD, body GND |
| MF | logpixel | 1 / 2 | drain VDD, gate PD, source S, body S (deep n-well pocket) |
| MS | logpixel | 4 / 0.15 | drain S, gate SEL, source COL, body GND |
| MK | logpixel | 0.42 / 8 | drain S, gate IBIAS line, source and body GND |
| MREF, MOUT0 | column_bias | 10 / 8 | mirror master and slave, 1 uA |

The reference current is 1 uA (`ibias` in `signoff/column8.param`). The dummy pixel is the same cell with MS's gate on GND. MK mirrors off the master, so its current follows IBIAS. The pixel model gives it 21.8 nA at ss_cold, 25.1 nA at ss_hot, 31.0 nA at tt, 39.0 nA at ff_cold and 40.4 nA at ff_hot (`bin/hipla margins`, rows keeper_low and keeper_high, added at e594389 on the parameter file of 1814548). The sizing holds it to 10 to 50 nA. Ten keepers draw about 0.3 uA at tt.

The follower's p-well to deep n-well junction is a photodiode of its own. Its area and perimeter (12.6 um2 and 14.4 um with MF at 1 / 2) come from the same formula that draws the pocket (`tcl/hipla/pocket.tcl`). `bin/hipla netlist` gives them to the benches in `signoff/column8.param` together with the pocket's share of the photodiode area (0.0315). The three values are those of `signoff/column8.param` as `bin/hipla netlist` wrote it at 1814548.

The pocket junction is modelled by `hipla_pocket` in `signoff/pocket.spice`, which `bin/hipla netlist` writes from the PDK's own pw2dn card with its series resistance left out. The PDK subcircuit puts 900e-12 / area ohm at its anode. With that resistance, a floating node that receives 24 pA stays at 6.9 uV at ss and 85 C, where the rewritten card lets it rise to 1.931 V against 1.9309 V from the diode equation (`tclsh tests/junction.test`, added at e50a580). The same test reads the card's reverse current at 1 V and 85 C as 0.48208 pA against a hand calculation of 0.48210 pA, and its capacitance as 10.8332 fF on both counts.

## Layout

`layout/column8.tcl` draws the four cells with Magic (`make layout`) and writes `build/gds/*.gds` and `build/lef/column8.lef`. A pixel is 36 x 40 um with every layer inside. The photodiode is a 20 x 20 um n+ region with one contact strip at its edge, inside a closed, contacted p+ guard ring on GND. MF sits in a deep n-well pocket whose n-well ring is tied to VDD, and the VDD strap in metal3 is widened over the pocket to shield it from light.

VLOAD and the keeper's gate line run in metal3 through every pixel at x = 22.45 and 24.35 um, between the photodiode and the pocket, and join by abutment. In `column_bias` the keeper line is joined to the mirror's gate line. COL runs in metal2 along the right edge. VDD and GND run in metal1 across each pixel and are strapped in metal3, and each select line leaves the pixel on its left edge. The keeper lies above the photodiode beside the select switch.

The bias cell's height follows the mirror's width (14.03 um for 10 / 8 um), so `column8` is 36 x 414.03 um (the `SIZE` line of `build/lef/column8.lef`, added to this guide at e594389). The pitch grows with a photodiode larger than 20 x 20 um, which the photodiode fault uses.

Every photodiode must lie in the hole of a closed p+ tap ring that is one net with the GND label of the top cell. `layout/check_guard_ring.py` checks this on the GDS. It reads the layer numbers from the PDK's KLayout layer properties (`sky130A.lyp`) and prints one line per diode with the cell and instance that hold it, its box in um and the verdict. `layout/README.md` explains the verdicts. Run it on the built cells and on the fault copies with:

    make guard-ring guard-ring-faults

`make guard-ring` checks `logpixel`, `logpixel_dummy` and `column8`, and `make guard-ring-faults` checks the same cells of every copy that `bin/hipla fault-copies` builds. In `column8` all ten diodes pass, each at x = 1.2 to 21.2 um, and the 40 x 40 um diodes of the photodiode fault copies pass too (`make guard-ring` and `make guard-ring-faults`, added at dfc0333).

## Running and signing off

### Building

Build the netlists, the layout and the sequencer with `make`. `make rtl` compiles the sequencer with Verilator through ngspice's `vlnggen` script into `build/rtl/sequencer.so`, which the scan bench loads with `d_cosim`. The library is a build product, which CI builds before the sign-off, and nothing of the sequencer enters the signed-off cells.

### Testbenches

Every bench instantiates `column8` as `xdut`, drives IBIAS with `{ibias}` from VDD, loads COL with 10 pF and drives VLOAD through 1 MOhm and 16 nF from its own VDD source. Light reaches a pixel through the bench subcircuit `light`, which draws the photocurrent from `xdut.pdN` and the pocket's share of it from VDD into `xdut.xN.s`, across the pocket junction from S to VDD. The dummies' sources carry the pocket junction alone.

| bench | analysis | prints |
|---|---|---|
| `bench/dc.sp` | `.op` at 21 photocurrents from 500 pA to 50 nA on pixel 3 | `slope_min`, `slope_max` over 0.1 decade steps, `vout_10n`, `vcol_min` at 50 nA, `swing`, `source_max` and `source_room` |
| `bench/ac.sp` | AC on pixel 3 at 10 nA | `f3db` |
| `bench/settle.sp` | transients from the DC point, pixel 3 to pixel 4 at 0.1 us | `t_settle`, `t_to_dim`, `t_to_bright` |
| `bench/supply.sp` | `.op`, every pixel at 50 nA | `idd`, with the reference current |
| `bench/psrr.sp` | AC from VDD at 1 kHz, the select line on VDD | `psrr_1k` |
| `bench/reach.sp` | `.op`, each pixel selected in turn and its own source stepped from 500 pA to 50 nA | `swing_min`, `swing_max` |
| `bench/noise.sp` | `.noise` at COL from 1 to 10 kHz, pixel 3 at `{iph}` | `vn_rms` (uV), `vn_1k` and `vn_10k` (nV/rtHz) |
| `bench/scan.sp` | transient of two scans by the sequencer in `d_cosim`, every pixel with its own tone, and `bench/scan_tones.tcl` after it | `windows`, `missed`, `tone_min` (mV) |

`source_max` is the highest follower source of a deselected pixel, dummies included, at 10 nA on pixel 3 and 500 pA elsewhere, and `source_room` is VDD less that level. The project row `source_room` requires it to stay above zero, because a source above VDD forward-biases the pocket junction.

The settle bench starts from the DC operating point with pixel 3 selected, so pixel 4 starts as a pixel deselected for ever, which is worse than the 17.5 ms that a pixel stays deselected in each 20 ms scan. At 0.1 us SEL3 falls and SEL4 rises within 10 ns. The first transient has pixel 3 at 50 nA and pixel 4 at 500 pA (`t_to_dim`), and the second swaps the currents (`t_to_bright`). An `.op` in the final select state gives the final COL level, and each settle time is the last time COL is more than 2 mV off that level, counted from the select edge. `t_settle` is the worse of the two.

Each direction first runs a 30 us window with a maximum step of 50 ns. Where the column has not settled within the first 15 us of it, the direction runs again over a 150 us window with a maximum step of 500 ns. That window reads a settle time of tens of microseconds within 0.1 % (the comparison with the former deck by `tclsh doc/studies/settle_step.tcl OLD NEW` in `doc/studies/settle_step.md`, added to this guide at 3aa8bc6). A run prints no `t_settle` and fails when the column is still more than 2 mV off at the end of the long window, or when a transient reaches 2500 time points before its end. The count (`stop after` in the control block) stops a transient whose time step has collapsed, where a limit in seconds would depend on the machine. The study behind the windows and the early select edge is in `doc/studies/settle_step.md`.

An ideal current source has no noise in ngspice, so the noise bench gives its light the photocurrent's shot noise. The photocurrent flows through a forward diode (`hipla_shot`) in a side branch whose anode a 1 F capacitor holds still, so the diode's whole shot noise of 2qI passes its 0 V sense source. A current-controlled source copies that current, noise included, out of PD. The bench integrates the output noise from 1 to 10 kHz with 100 points a decade. A second analysis at 1 and 10 kHz writes every device's contribution to `noise_split.txt` in the run folder.

### Scan bench

`bench/scan.sp` runs the extracted column with the sequencer for two full scans (40 ms, 16 windows). The clock and the reset enter the sequencer through an `adc_bridge` with its threshold at VDD / 2, and the selects leave it through a `dac_bridge` between 0 and VDD with 10 ns edges. The reset is held for the first 20 us.

The clock is a 10 kHz sine that the bridge squares. A pulse source would do the same, but each of its edges is a breakpoint that cuts the time step, which costs time points (the counts are in `doc/studies/column8_history.md`). The bridge turns the sine into edges at the time points, so the clock edges can lie up to one time step late. That moves the windows by at most 2 us and leaves the count of clocks exact. The time step is capped at 2 us, and the transient is bounded at 80000 time points, about 2.5 times a normal run of about 32,400 time points. The 32,400 came in at e344d74 with the scan bench's CPU time, and no command there counts time points, so it is not traced to a run.

Pixel k carries I_k (1 + 0.15 sin 2 pi f_k t), and the pocket's share of it flows into its source as in the other benches. The eight DC levels are log-spaced from 500 pA to 50 nA. Dim and bright pixels alternate along the column, so every address change steps the column by a large level. The 500 pA pixel has the highest tone, 9.9 kHz, because its photodiode pole is the lowest of the eight, so the weakest case is the one judged. That pole lies near 8 kHz at tt. The figure came into this guide at dfc0333 and was reworded at 960323a, and neither names the run that gave it, so it is not traced. The other tones rise with the level.

| pixel | DC level | tone |
|---|---|---|
| 0 | 500 pA | 9.9 kHz |
| 1 | 50 nA | 8.8 kHz |
| 2 | 965.3 pA | 1.6 kHz |
| 3 | 25.90 nA | 7.6 kHz |
| 4 | 1.864 nA | 2.8 kHz |
| 5 | 13.41 nA | 6.4 kHz |
| 6 | 3.598 nA | 4.0 kHz |
| 7 | 6.947 nA | 5.2 kHz |

The tones must lie from 1 to 10 kHz, at least 1 kHz apart, and no second or third harmonic of a tone may lie within 300 Hz of another tone. In this plan the nearest harmonic lies 400 Hz from another tone (for example twice 1.6 kHz against 2.8 kHz). `scan_tones::check_tones` in `bench/scan_tones.tcl` holds the rule, and the post script refuses a run whose tones break it. If you change a tone, keep to this rule.

The deck writes VDD, COL and the eight select lines with `wrdata` into `scan.txt`, and each pixel's level, depth and tone into `scan_plan.txt`. It reads those from the current sources themselves, so the post script judges the tones that were simulated.

### Tone analysis

`bench/scan_tones.tcl` is the scan bench's post script. It cuts each window from the select lines, from the rise through VDD / 2 to the fall, interpolated between time points, and refuses a run in which two selects are high at the same time point. It blanks the first 100 us after the rise, resamples the rest (2.3 ms) onto exactly 2048 points, subtracts the window's mean, applies a Hann window and takes tcllib's `math::fourier::dft`, which is a radix-2 FFT at this length. The bin spacing is 1 / 2.3 ms, about 435 Hz. The strongest bin from 0.5 to 12 kHz is the peak.

A window is found when the peak lies within one bin spacing of the addressed pixel's own tone and that tone is the nearest of the eight to it. Any other window is missed, and so is a tie. The amplitude is taken from the energy of the seven bins around the peak, which holds for a tone between bins as well as on one. The script prints one line a window and then `windows`, `missed` and `tone_min`, the least amplitude of the found windows in mV.

COL sits at 0.3 to 0.8 V under tones of 2 to 5 mV. With a periodic Hann window over exactly 2048 points a flat level reaches bins 0 and 1 only, both under the 0.5 kHz band edge, and the mean is subtracted as well. Padding a window to 4096 points spreads the level over 870 Hz, which is why the length is fixed.

A run fails in any of these cases:

- a file or a plan line is missing or cannot be read,
- the transient stopped before the planned end,
- no select rises and falls,
- a select is high at the first or the last time point, or two selects are high together,
- a window is shorter than 2 ms after blanking (two bins to the nearest other tone) or longer than 85.3 ms (so 2048 points still reach 12 kHz),
- a time step inside a window exceeds a twentieth of the highest tone's period.

Linear resampling reads a tone 0.82 % low at 20 points a period and 0.13 % low at 50, which the bench's 2 us step gives (a 2 mV, 5 kHz tone through the script's `judge`, with the script and the table in `doc/studies/benches.md`).

### Signing off

Sign the column off with `make signoff`, which builds the netlists, the layout and the sequencer and runs `signoff run signoff/column8.toml`. The figures of this guide come from runs with `-v` and a job count, for example:

    signoff run signoff/column8.toml -v -j 6

signoff judges the extracted netlists with wire resistance (`parasitics = "rc"`). Rows with samples are judged over 40 mismatch samples. Only a run whose last line is `SIGNOFF PASS` is signed off. The column's verdict is SIGNOFF OPEN, because the behavioural-view rows have no bench yet and the photodiode fault is not caught by the bandwidth row. `signoff/pending` lists each open item with its reason.

Print the worst sample of every row at each corner, as in the results table, with:

    tclsh doc/studies/corner_table.tcl build/signoff/column8/spec/values.csv

`doc/mc500.md` gives the dc, ac and settle benches at tt with 500 samples. Regenerate it with `make mc500`.

### Tests

Run a single test file with `tclsh tests/NAME.test`, or all of them with `make test`.

`tests/bench.test` runs every bench deck on behavioural stand-ins for `column8` in `tests/cases/`, with known slopes, a 100 kHz pole, known supply currents, known source levels and a known settling time constant in each direction, and compares each printed figure with its hand value. The settle stand-ins cover a settle inside the short window's first half, one just past it and one past the whole short window, each against its hand value. A stand-in with a 100 MHz source on its own RC holds the time step down, so both settle transients must stop at the point count and fail.

`tests/noise.test` runs the noise bench's own subcircuit alone at 10 nA and tt and reads 5.6607e-14 A/rtHz at 1 and 10 kHz, against 5.6607e-14 A/rtHz for 2qI (added at dfc0333). It also runs the noise bench on the schematic at tt and 10 nA and holds the white noise of the photocurrent and of the load within 5 % of their hand values, which `doc/studies/column8_history.md` derives.

`tests/junction.test` holds the pocket card against the diode equation and the hand calculations given in Devices.

The sizing package has a suite for each module. `tests/rank.test` covers the margins and the ranking, with each pick in both orders. `tests/plan.test` and `tests/margins.test` hold the held figures and margins against hand calculations, and `tests/pool.test` runs jobs on the thread pool. `tests/verify.test` reads the `spec/values.csv` cases in `tests/cases/verify_values*.csv`. `tests/place.test` puts every fit check on either side of its limit and holds the pitch against the `SIZE` line of `lef/column8.lef`. `tests/size.test` runs the search on stand-ins for the model.

`tests/guard_ring.test` draws its planted layouts into `build/guard_ring/` and requires the guard-ring check to fail on each of these:

- a ring with a 0.005 um gap,
- a diode 0.005 um into its ring,
- a ring whose strap ends 0.005 um short of the GND rail,
- a ring with no metal,
- a diode with no ring or with an n+ tap ring only,
- a column of eight whose first or last ring is open, where only that diode fails,
- a file with no photodiode or no GND label,
- a missing, garbled or truncated file.

`make test-rtl` runs the Icarus unit tests of the sequencer in `tests/sequencer_tb.v`, which `make test` includes. They test the reset state (also a reset in the middle of a scan), the first select after reset, that at most one select is high at every clock over two scans, that exactly one all-low clock lies between two addresses and no select rises on the edge where another falls, that each select is high for 24 clocks and rises 25 clocks after the one before, and the order and the wrap from 7 to 0. The suite ends with a line such as `6 passed, 0 failed` and exits non-zero when a test fails. `tests/sequencer.test` runs the same suite on copies of the sequencer with each planted bug of `tests/faults/` applied. `sequencer_no_gap.patch` fails the gap and dwell tests, and `sequencer_dwell_24.patch` the dwell test. It also lints the module with Verilator (`-Wall`) and synthesizes it with Yosys, which gives 16 flops with an asynchronous reset and no latch (`tclsh tests/sequencer.test`, added at ce5aa21).

`tests/scan.test` writes synthetic runs from the cases `tests/cases/scan_*.txt` into `build/tests/scan/` and runs the post script on them. Its figures come from `tclsh tests/scan.test` and were added at ce5aa21, except the 652 Hz of the padded copy, added at 26fe9b2.

- A clean scan finds all eight and all sixteen windows.
- A 0.5 V level under 2 mV tones is found in every window. A copy of the script with the deliberate bug `tests/faults/scan_tones_padded.patch`, which keeps the mean and pads each window to 4096 points, misses all eight of those windows at 652 Hz.
- A tone half a bin off its bin is found 211 Hz from its own tone.
- A window that carries another pixel's tone is the one missed window.
- With the peak on a bin at 6087 Hz, an own tone 5 Hz beyond one bin spacing is missed and one 5 Hz inside is found.
- A select that never rises in the second scan leaves 15 windows, so the windows row would fail.
- The least tone is the same whichever window comes first, and a missed window's amplitude is left out of it.
- A pure 2.000 mV tone reads 1.9996 mV on a bin and 1.9995 mV half a bin off.

`tests/scan_gain.test` compares the scan's tone of the 500 pA pixel with the ac bench's gain at the same level and frequency on the schematic at tt and requires the two within 10 %. It reads -0.18 % (`tclsh tests/scan_gain.test`, added at e344d74). The same comparison on the extracted column is in `doc/studies/column8_history.md`.

### CPU time

CI must end within 60 minutes on a machine with two cores, so its work is counted in CPU time. `.ci/run` prints the wall and CPU time of every step and of the whole run.

Measure the CPU time of each bench run of the last sign-off with `make cpu`. Neither signoff nor ngspice logs it, so `bench/cpu.tcl -measure` starts each run again from its folder and takes the user and system time of the run from bash. The predict bench is left out, because signoff starts a command bench with settings that its run folder does not keep. The scan bench's post script is not included in the measurement either. signoff's faults check runs the dc, ac, settle and supply benches once more on a clean copy of the project, as well as the named row on each patched copy, so each of those benches costs about twice its own measured figure.

The CPU time of every bench at 447b303, the scan bench's and the split of a whole CI run at 5e24dc5 are in `doc/studies/column8_history.md`.

## Results

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| least slope (mV/dec) | 64.12 | 55.67 | 50.49 | 50.41 | 55.61 | at least 45 |
| greatest slope (mV/dec) | 68.46 | 80.17 | 54.88 | 55.10 | 80.05 | at most 90 |
| bandwidth at 10 nA (kHz) | 107.9 | 83.96 | 116.9 | 149.7 | 109.4 | at least 20 |
| fixed-pattern noise (mV, sigma) | 3.258 | 3.285 | 3.218 | 3.223 | 3.276 | at most 8 |
| settling (us) | 10.09 | 11.80 | 6.454 | 4.952 | 9.532 | at most 50 |
| COL at 50 nA (mV) | 478.7 | 370.7 | 188.2 | 571.0 | 755.1 | |
| highest deselected source (mV) | 933.0 | 775.3 | 583.7 | 939.4 | 1135.3 | below VDD |
| supply at 1.8 V (uA) | 2.707 | 2.656 | 2.605 | 2.777 | 2.805 | at most 10 |
| reach swing (mV) | 131.8 | 144.5 | 104.3 | 104.4 | 144.3 | at least 90 |
| model slope error (%, worst of three currents) | 0.523 | 1.134 | 1.197 | 0.587 | 1.278 | at most 25 |
| model bandwidth error (%, worst of three currents) | 0.654 | 0.886 | 0.905 | 0.325 | 0.415 | at most 25 |
| supply rejection at 1 kHz (dB, least of three currents) | 37.13 | 36.68 | 37.41 | 37.33 | 36.64 | at least 30 (stretch) |
| output noise, 1 to 10 kHz (uV rms, greatest of three currents) | 110.3 | 110.8 | 89.91 | 96.35 | 119.96 | at most 300 (stretch) |
| scan windows judged, missed | 16, 0 | 16, 0 | 16, 0 | 16, 0 | 16, 0 | at least 16, at most 0 |
| least scan tone (mV) | 2.525 | 2.129 | 2.082 | 2.506 | 2.597 | |

The rows come from these runs, on the extracted netlists, with the worst sample at each corner printed by `doc/studies/corner_table.tcl`:

| rows | command | commit |
|---|---|---|
| least slope to supply rejection | `signoff run signoff/column8.toml -v -j 6` | 447b303 |
| output noise | `signoff run signoff/column8.toml -v -j 5` | dfc0333 |
| scan windows and least scan tone | the sign-off step of `.ci/run` on a clean clone | 5e24dc5 |

COL at 50 nA and the highest deselected source are the dc bench's figures without mismatch. Later runs that gave the table's figures again are listed in `doc/studies/column8_history.md`.

The figures in this paragraph come from the same sign-off at 447b303. The slow process at 1.62 V settles in at most 13.54 us, at 60 C (`settling_midrange`), which is the slowest case of the column. The dim direction sets `t_settle` at every corner, and the bright one takes about 3.7 us at tt. The model errors meet the 5 % goal with at most 1.28 % (slope) and 0.91 % (bandwidth). The lowest column voltage, 188.2 mV at ss_cold, leaves the mirror slave 45 mV above the 143 mV that the sizing asks for there (the headroom row of `bin/hipla margins`, added at e594389). The pixel's bounding box is 1440 um2 against 1600 um2.

LVS matches 5 devices in each pixel cell, 2 in `column_bias` and 52 in `column8` (the lvs step of `signoff run signoff/column8.toml -v`, added at e50a580). In `doc/mc500.md` (`make mc500`, committed at 9c14300) every sample meets its row.

### Noise

The output noise row is a stretch row, so it is printed and gates nothing. It is met at every corner and current, with the greatest figure 119.96 uV rms at ff_hot and 500 pA, 40 % of the 300 uV limit. The figures come from `signoff run signoff/column8.toml -v -j 5` at dfc0333, on the extracted netlists without mismatch samples.

| photocurrent | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 500 pA | 110.3 | 110.8 | 89.91 | 96.35 | 119.96 |
| 10 nA | 49.60 | 54.42 | 45.01 | 43.79 | 53.10 |
| 50 nA | 42.74 | 45.79 | 40.52 | 39.14 | 43.93 |

The white noise of the photodiode node falls as the photocurrent rises, because the node's resistance n U_T / I falls faster than the shot noise grows. At 10 nA and above, the follower's flicker noise, which the photocurrent hardly changes, holds the figure near 40 to 55 uV. At 500 pA the photodiode pole lies near 8 kHz at tt, inside the band. As in Scan bench, this pole figure is not traced to a run. The split of the noise by device and its hand calculation are in `doc/studies/column8_history.md`.

To split a noise run by device yourself, run the noise bench on the schematic and sort its contributions with `doc/studies/noise_split.tcl`:

    signoff sim signoff/column8.toml noise --schematic --corner tt --at iph=10n --out build/noise_split
    tclsh doc/studies/noise_split.tcl tt 10n build/noise_split/spec/noise/tt_iph_10n

### Array scan

Both scan rows are met at every corner, with 16 windows judged and none missed. The figures come from the sign-off step of `.ci/run` on a clean clone of 5e24dc5, on the extracted column. The amplitude of each pixel's tone is the mean of its two windows in mV, from the post script's lines in `build/signoff/column8/spec/scan/CORNER/post.log`.

| pixel, level, tone | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0, 500 pA, 9.9 kHz | 2.525 | 2.129 | 2.082 | 2.506 | 2.597 |
| 1, 50 nA, 8.8 kHz | 4.489 | 5.255 | 3.600 | 3.619 | 5.248 |
| 2, 965.3 pA, 1.6 kHz | 4.200 | 4.088 | 3.310 | 3.316 | 4.102 |
| 3, 25.90 nA, 7.6 kHz | 4.418 | 5.164 | 3.523 | 3.534 | 5.158 |
| 4, 1.864 nA, 2.8 kHz | 4.230 | 4.492 | 3.335 | 3.342 | 4.508 |
| 5, 13.41 nA, 6.4 kHz | 4.360 | 5.066 | 3.461 | 3.468 | 5.062 |
| 6, 3.598 nA, 4.0 kHz | 4.270 | 4.765 | 3.371 | 3.376 | 4.774 |
| 7, 6.947 nA, 5.2 kHz | 4.313 | 4.944 | 3.412 | 3.416 | 4.944 |
| windows, missed | 16, 0 | 16, 0 | 16, 0 | 16, 0 | 16, 0 |

`tone_min` is the 500 pA pixel at every corner, least at ss_cold (2.082 mV). The tones of the other pixels follow the slope, which is proportional to absolute temperature, and lie from 3.3 to 5.3 mV. At both cold corners the slope is at its lowest and the other tones read alike, while the 500 pA pixel reads 2.506 mV at ff_cold against 2.082 mV at ss_cold, which points to a slower photodiode pole at ss_cold. Every peak lies within 212 Hz of its own tone, half a bin spacing, and the nearest other tone is at least 1 kHz away.

## Faults

Each fault is a patch under `tests/faults/` that signoff plants in a copy of the project and rebuilds with `bin/hipla netlist && make -B layout`.

| fault | row | result |
|---|---|---|
| `follower_min_area`, MF at 0.42 / 0.15 um | `fpn` | caught, 54.02 mV sigma |
| `photodiode_4x_slope`, D at 40 x 40 um | `slope_min_extremes` | caught, 32.88 mV/dec at ff_hot |
| `photodiode_4x_bandwidth`, the same patch | `bandwidth_extremes` | not caught, 27.99 kHz at ss_hot, a listed miss |

These figures come from the faults check of `signoff run signoff/column8.toml`. They were added at e594389, together with the results of `signoff run signoff/column8.toml -v -j 6` at f3261f8, but the guide never named the run that gave the fault figures, so they are not traced to a run.

signoff's faults check judges only the named row on a patched copy. `bin/hipla fault-copies` builds each copy again, runs `signoff run --only drc,lvs` in it and reads the copy's `build/signoff/column8/report.json`. It fails unless drc and lvs both pass, because a copy with broken wiring can fail a row for the wrong reason.

## Re-sizing the column

You re-size the column with `bin/hipla size` (or `make size`), which rewrites `design/column8.params`. CI does not run the search, because it takes longer than the rest of CI together, so `design/column8.params` is committed as the search wrote it. The search runs the pixel model on one thread a core (`-jobs N`, the core count by default). With the grid built, `bin/hipla size` took 672 s on 8 cores at cb618e1, of which 457 s were the search and the rest the ngspice checks, and it held up to 7.9 GB of memory (`/usr/bin/time -v`, `doc/studies/sizing.md`).

The search starts from the hand-picked sizes of the first layout (ML 10 / 1, MF 4 / 1, MS 4 / 0.15, MK 0.42 / 8, mirror 10 / 2, 2 uA) and moves one axis at a time, in steps of two and then one ladder place. A margin is the distance to the limit as a share of the limit. Every row with samples is held at the model's figure plus three sigma of mismatch. Slopes are scaled by 0.999 and settling times by 1.041 for the model's measured error, and the keeper must carry 10 to 50 nA at every corner. The model does not predict supply rejection, so MS keeps at least 4 / 0.15 um, and the load and the follower keep L of at least 1 um, because short devices let the ripple through their drains. These bounds are the search's axes in `tcl/hipla/size.tcl`. Note that the parameter file's own note names only MS's bound for supply rejection, and not the load's and follower's length bounds.

Candidates are ranked by their sorted margins rather than by the least margin alone, because the least margin is the slope window, which the PTAT slope pins near its ceiling. A candidate is admitted only when every held margin, the area and the project's constraints included, is at least zero and its least margin lies within the model's error of the best least margin found in the whole search. Admitted candidates are compared place by place along their row margins sorted from the least up, and at each place those more than the model's error below the best one there drop out. Candidates left level at every place are taken in plain order of their sorted margins. A step of the search never returns to a point it has stood on. The best candidate and the start are then run in ngspice on the schematic with the rows' own samples, the two are ranked by the same rule on their ngspice margins, and the first is written together with the model's figure and margin of every row at every corner.

The model's error of each figure is set in `errors` in `tcl/hipla/plan.tcl`:

| figure | error |
|---|---|
| local slope | 1.2 % |
| bandwidth | 1.1 % |
| settling | 4.2 % |
| fixed-pattern noise | 16 % |
| supply | 1 % |

The runs that set these errors are in `doc/studies/column8_history.md`.

The width and length ladders are the nodes of the device table grid inside each axis's bounds, two places an octave with the PDK's width and length bin edges among them, so every candidate reads tables at its own sizes. The bias current takes a ladder of four places an octave. `make size` builds the grid's 1521 tables first. You can build them on their own with:

    make -j8 grid

The pixel model reads a device from the table at its own width and length. A size without a table of its own is interpolated in log W and log L between the tables around it, and only where the current scales within 5 % across them at the bias read (the current per um across width, the current times L across length). A size outside the tables is refused, never extrapolated.

Print the model's figure and margin of every row at every corner for the committed sizes with `bin/hipla margins`. The first sizing searches, the supply rejection study behind the length bounds and the sizes before and after the current search are in `doc/studies/column8_history.md`.
