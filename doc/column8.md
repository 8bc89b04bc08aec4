# Column slice

`column8` is a column of eight logarithmic pixels between two dummy pixels, with an nfet current mirror at the bottom that biases the column line. Each pixel converts its photocurrent into a voltage on the photodiode node (PD) through a load transistor in weak inversion. The load's gate sits on its own quiet line (VLOAD), so supply ripple does not reach PD. A source follower in its own isolated p-well buffers PD, and a select switch puts the follower's source (S) on the shared column line (COL). A long keeper transistor in every pixel sinks about 20 nA from S at all times, so a deselected source never floats.

## Ports

| port | direction | description |
|---|---|---|
| VDD | supply | 1.8 V nominal, 1.62 to 1.98 V |
| GND | supply | ground, substrate and photodiode anodes |
| VLOAD | input | gate line of the ten loads, at VDD's DC level and quiet, gate leakage only |
| IBIAS | input | reference current into the mirror master, `ibias` in `signoff/column8.param` |
| SEL0 to SEL7 | input | pixel select, active high, one at a time |
| COL | output | column output, drives the 10 pF column load |

VLOAD must be driven from outside, either by a first-order RC filter from VDD with a corner of at most 10 Hz (for example 1 MOhm and 16 nF) or by a reference at VDD's DC level whose ripple at 1 kHz is at least 35 dB below VDD's. It carries gate leakage only. With the RC filter, VLOAD needs about 6.5 time constants after power-up, about 100 ms at 10 Hz, before it is within 2 mV of VDD, and the column must not be read before then. A 30 Hz corner already leaves no margin on the supply rejection row.

The photodiode nets carry the labels `pd0` to `pd7` in the top cell, and the dummies' follower sources carry `sdt` and `sdb`. They are not ports, but a testbench reaches them as `xdut.pd0` or `xdut.sdt` on the schematic and on the extracted netlist alike. A live pixel's source is reached as `xdut.x3.s`.

## Devices

The sizes are picked by hand in `design/column8.params` until the sizing search replaces them. `bin/hipla netlist` writes the schematics in `cells/`, `signoff/column8.param` and `signoff/pocket.spice` from that file and the PDK.

| device | cell | W / L (um) | connection |
|---|---|---|---|
| D | logpixel | 20 x 20 photodiode (pw2nd) | anode GND, cathode PD |
| ML | logpixel | 10 / 1 | drain VDD, gate VLOAD, source PD, body GND |
| MF | logpixel | 4 / 1 | drain VDD, gate PD, source S, body S (deep n-well pocket) |
| MS | logpixel | 4 / 0.15 | drain S, gate SEL, source COL, body GND |
| MK | logpixel | 0.42 / 8 | drain S, gate IBIAS line, source and body GND |
| MREF, MOUT0 | column_bias | 10 / 2 | mirror master and slave, 2 uA |

The dummy pixel is the same cell with MS's gate on GND. MK mirrors off the master, so its current follows IBIAS at a ratio of about 1:100. With 2 uA it sinks 19.3 nA at ss_hot, 21.1 nA at ss_cold, 25.7 nA at tt, 29.9 nA at ff_hot and 35.9 nA at ff_cold (`doc/studies/keeper_current.sp`, with the sed line in `doc/design_review.rst`). Ten keepers draw about 0.26 uA at tt.

The follower's p-well to deep n-well junction is a photodiode of its own. Its area and perimeter (19.2 um2 and 18.4 um with MF at 4 / 1) come from the same formula that draws the pocket (`tcl/hipla/pocket.tcl`), and `signoff/column8.param` gives them to the benches together with the pocket's share of the photodiode area (0.048).

## Layout

`layout/column8.tcl` draws the four cells with Magic and writes `build/gds/*.gds` and `build/lef/column8.lef`. A pixel is 36 x 40 um with every layer inside. The photodiode is a 20 x 20 um n+ region with one contact strip at its edge, inside a closed, contacted p+ guard ring on GND. MF sits in a deep n-well pocket whose n-well ring is tied to VDD, and the VDD strap in metal3 is widened over the pocket to shield it from light. VLOAD and the keeper's gate line run in metal3 through every pixel at x = 22.45 and 24.35 um, between the photodiode and the pocket, and join by abutment. In `column_bias` the keeper line is joined to the mirror's gate line. COL runs in metal2 along the right edge, VDD and GND run in metal1 across each pixel and are strapped in metal3, and each select line leaves the pixel on its left edge. The keeper lies above the photodiode beside the select switch. The bias cell's height follows the mirror's width (14.03 um for 10 / 2 um), so `column8` is 36 x 414.03 um. The pitch grows with a photodiode larger than 20 x 20 um, which the photodiode fault uses.

## Testbenches

Every bench instantiates `column8` as `xdut`, drives IBIAS with `{ibias}` from VDD, loads COL with 10 pF and drives VLOAD through 1 MOhm and 16 nF from its own VDD source. Light reaches a pixel through the bench subcircuit `light`, which draws the photocurrent from `xdut.pdN` and the pocket's share of it from VDD into `xdut.xN.s`, across the pocket junction from S to VDD. The dummies' sources carry the pocket junction alone.

| bench | analysis | prints |
|---|---|---|
| `bench/dc.sp` | `.op` at 21 photocurrents from 500 pA to 50 nA on pixel 3 | `slope_min`, `slope_max` over 0.1 decade steps, `vout_10n`, `vcol_min` at 50 nA, `swing`, `source_max` and `source_room` |
| `bench/ac.sp` | AC on pixel 3 at 10 nA | `f3db` |
| `bench/settle.sp` | transients from the DC point, pixel 3 to pixel 4 at 2 us | `t_settle`, `t_to_dim`, `t_to_bright` |
| `bench/supply.sp` | `.op`, every pixel at 50 nA | `idd`, with the reference current |
| `bench/psrr.sp` | AC from VDD at 1 kHz, the select line on VDD | `psrr_1k` |
| `bench/reach.sp` | `.op`, each pixel selected in turn and its own source stepped from 500 pA to 50 nA | `swing_min`, `swing_max` |

`source_max` is the highest follower source of a deselected pixel, dummies included, at 10 nA on pixel 3 and 500 pA elsewhere, and `source_room` is VDD less that level. The project row `source_room` requires it to stay above zero, because a source above VDD forward-biases the pocket junction.

The settle bench starts from the DC operating point with pixel 3 selected, so pixel 4 starts as a pixel deselected for ever, which is the worst start of a 17.5 ms scan. At 2 us SEL3 falls and SEL4 rises within 10 ns. The first transient has pixel 3 at 50 nA and pixel 4 at 500 pA (`t_to_dim`), the second swaps the currents (`t_to_bright`). An `.op` in the final select state gives the final COL level, and each settle time is the last time COL is more than 2 mV off that level, less 2 us. `t_settle` is the worse of the two. A run whose column is still more than 2 mV off after 150 us prints no `t_settle` and fails.

The pocket junction is modelled by `hipla_pocket` in `signoff/pocket.spice`, which `bin/hipla netlist` writes from the PDK's own pw2dn card with its series resistance left out. The PDK subcircuit puts 900e-12 / area ohm at its anode, and with it a floating node that receives 24 pA stays at 6.9 uV at ss and 85 C, where the rewritten card lets it rise to 1.931 V against 1.9309 V from the diode equation (`tclsh tests/junction.test`). The same test reads the card's reverse current at 1 V and 85 C as 0.48208 pA against a hand calculation of 0.48210 pA, and its capacitance as 10.8332 fF on both counts.

## Results

These figures come from `signoff run signoff/column8.toml -v` on the extracted netlists with wire resistance (`parasitics = "rc"`). The verdict is SIGNOFF OPEN, because the predict, scan and behavioural-view rows have no bench yet (`signoff/pending`). Rows with samples are judged over 40 mismatch samples, and the table gives the worst sample at each corner.

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| least slope (mV/dec) | 63.94 | 55.46 | 50.46 | 50.39 | 55.48 | at least 45 |
| greatest slope (mV/dec) | 69.07 | 80.69 | 55.75 | 55.88 | 80.56 | at most 90 |
| bandwidth at 10 nA (kHz) | 135.2 | 99.94 | 144.5 | 202.2 | 141.2 | at least 20 |
| fixed-pattern noise (mV, sigma) | 2.444 | 2.435 | 2.452 | 2.452 | 2.438 | at most 8 |
| settling (us) | 25.59 | 26.76 | 18.77 | 15.47 | 21.65 | at most 50 |
| COL at 50 nA (mV) | 541.8 | 440.1 | 254.9 | 627.0 | 811.7 | |
| highest deselected source (mV) | 1001.9 | 859.3 | 643.0 | 994.6 | 1212.0 | below VDD |
| supply at 1.8 V (uA) | 4.647 | 4.604 | 4.537 | 4.714 | 4.731 | at most 10 |
| reach swing (mV) | 132.0 | 144.5 | 104.9 | 104.9 | 144.4 | at least 90 |
| supply rejection at 1 kHz (dB, least of three currents) | 36.47 | 34.33 | 37.09 | 36.99 | 34.72 | at least 30 (stretch) |

The slow process at 1.62 V settles in at most 24.09 us at 0 C, 28.06 us at 27 C, 30.60 us at 45 C and 31.88 us at 60 C (`settling_midrange`), which is the slowest case of the column. Settling towards the brighter pixel takes 1.2 to 1.7 us at every corner, so the dim direction always sets `t_settle`. The pixel's bounding box is 1440 um2 against 1600 um2.

LVS matches 5 devices in each pixel cell, 2 in `column_bias` and 52 in `column8`. The extracted wiring is 59.68 fF in `logpixel`, 56.44 fF in `logpixel_dummy`, 11.75 fF in `column_bias` and 600.2 fF in `column8`.

`tests/bench.test` runs every bench deck on behavioural stand-ins for `column8` in `tests/cases/`, with known slopes, a 100 kHz pole, known supply currents, known source levels and a known settling time constant in each direction, and compares each printed figure with its hand value.

## Hand sizing of this change

Three sizes changed by hand in this change, each against one row, and the sizing search will replace them.

| attempt | change | figure | source |
|---|---|---|---|
| 1 | MS 1 / 0.15 to 4 / 0.15, VLOAD through 10 Hz | supply rejection 34.23 to 37.32 dB on the schematic, 34.33 to 37.52 dB extracted | `signoff sim signoff/column8.toml psrr --schematic --samples 0`, then the sign-off run |
| 2 | keeper 0.42 / 8 on the mirror's gate, mirror 2 / 4 to 10 / 2 | keeper 19.3 to 35.9 nA; with the mirror at 2 / 4 the same keeper would carry 166 to 230 nA | `doc/studies/keeper_current.sp` |
| 3 | MF kept at 4 / 1 | settling 31.88 us worst (ss, 1.62 V, 60 C), fixed-pattern noise 2.45 mV worst | the sign-off run |

MF at 4 / 1 meets both rows that bound it, so it was not changed. Settling bounds its gate area from above and the fixed-pattern noise rows bound it from below.

## Faults

Each fault is a patch under `tests/faults/` that signoff plants in a copy of the project and rebuilds with `bin/hipla netlist && make -B layout`.

| fault | row | result |
|---|---|---|
| `follower_min_area`, MF at 0.42 / 0.15 um | `fpn` | caught, 60.42 mV sigma |
| `photodiode_4x_slope`, D at 40 x 40 um | `slope_min_extremes` | caught, 32.76 mV/dec at ss_hot |
| `photodiode_4x_bandwidth`, the same patch | `bandwidth_extremes` | not caught, 28.40 kHz at ss_hot, a listed miss |

signoff's faults check judges only the named row on a patched copy. `bin/hipla fault-copies` builds each copy again, runs `signoff run --only drc,lvs` in it and reads the copy's `build/signoff/column8/report.json`, and it fails unless drc and lvs both pass, because a copy with broken wiring can fail a row for the wrong reason.
