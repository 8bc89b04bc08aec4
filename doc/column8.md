# Column slice

`column8` is a column of eight logarithmic pixels between two dummy pixels, with an nfet current mirror at the bottom that biases the column line. Each pixel converts its photocurrent into a voltage on the photodiode node (PD) through a load transistor in weak inversion. A source follower in its own isolated p-well buffers that voltage, and a select switch puts it on the shared column line (COL).

## Ports

| port | direction | description |
|---|---|---|
| VDD | supply | 1.8 V nominal, 1.62 to 1.98 V |
| GND | supply | ground, substrate and photodiode anodes |
| IBIAS | input | reference current into the mirror master, `ibias` in `signoff/column8.param` |
| SEL0 to SEL7 | input | pixel select, active high, one at a time |
| COL | output | column output, drives the 10 pF column load |

The photodiode nets carry the labels `pd0` to `pd7` in the top cell. They are not ports, but a testbench reaches them as `xdut.pd0` to `xdut.pd7` on the schematic and on the extracted netlist alike.

## Devices

The sizes are the hand-picked starting sizes in `design/column8.params`. `bin/hipla netlist` writes the schematics in `cells/` and `signoff/column8.param` from that file.

| device | cell | W / L (um) | connection |
|---|---|---|---|
| D | logpixel | 20 x 20 photodiode (pw2nd) | anode GND, cathode PD |
| ML | logpixel | 10 / 1 | drain and gate VDD, source PD, body GND |
| MF | logpixel | 4 / 1 | drain VDD, gate PD, source S, body S (deep n-well pocket) |
| MS | logpixel | 1 / 0.15 | drain S, gate SEL, source COL, body GND |
| MREF, MOUT0 | column_bias | 2 / 4 | mirror master and slave, 2 uA |

## Layout

`layout/column8.tcl` draws the four cells with Magic and writes `build/gds/*.gds` and `build/lef/column8.lef`. A pixel is 36 x 40 um with every layer inside. The photodiode is a 20 x 20 um n+ region with one contact strip at its edge, so that almost all of it stays uncovered, inside a closed, contacted p+ guard ring on GND. MF sits in a deep n-well pocket whose n-well ring is tied to VDD. The VDD strap in metal3 is widened over the pocket to shield it from light. COL runs in metal2 along the right edge of every pixel, VDD and GND run in metal1 across each pixel and are strapped in metal3, and each select line leaves the pixel on its left edge. The pitch grows with a photodiode larger than 20 x 20 um, which the photodiode fault uses.

## Testbenches

Every bench instantiates `column8` as `xdut`, drives IBIAS with `{ibias}` from VDD, loads COL with 10 pF and attaches ideal photocurrent sources from `xdut.pdN` to ground.

| bench | analysis | prints |
|---|---|---|
| `bench/dc.sp` | `.op` at 21 photocurrents from 500 pA to 50 nA on pixel 3 | `slope_min`, `slope_max` over 0.1 decade steps, `vout_10n`, `vcol_min` at 50 nA, `swing` |
| `bench/ac.sp` | AC on pixel 3 at 10 nA | `f3db` |
| `bench/supply.sp` | `.op`, every pixel at 50 nA | `idd`, with the reference current |
| `bench/psrr.sp` | AC from VDD at 1 kHz, the select line on VDD | `psrr_1k` |
| `bench/reach.sp` | `.op`, each pixel selected in turn and its own source stepped from 500 pA to 50 nA | `swing_min`, `swing_max` |

The reach bench shows that every photocurrent source reaches its own photodiode net on the extracted netlist. A source whose node is not the pixel's net leaves that pixel's swing at zero, and the project's `reach` row asks for at least 90 mV, which is two decades at the least slope of the slope row. Pointing pixel 5's source at `xdut.pdx5` in a copy of the extracted tt deck gave `swing_min = 0` and `swing_max = 131.395`.

## Results

These figures come from `signoff run signoff/column8.toml -v` on the extracted netlists with wire resistance (`parasitics = "rc"`). The rows with 40 samples run with mismatch at tt only, so the project holds the slope and bandwidth limits again at every corner in rows of its own (`slope_min_corners`, `slope_max_corners`, `bandwidth_corners`).

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| least slope (mV/dec) | 63.29 | 53.50 | 50.34 | 50.38 | 54.26 | at least 45 |
| greatest slope (mV/dec) | 69.06 | 80.10 | 55.78 | 56.09 | 80.32 | at most 90 |
| bandwidth at 10 nA (kHz) | 135.0 | 99.78 | 144.9 | 202.0 | 140.5 | at least 20 |
| output at 10 nA (mV) | 587.1 | 490.9 | 289.9 | 664.4 | 865.6 | |
| COL at 50 nA (mV) | 539.8 | 436.3 | 251.9 | 626.3 | 810.8 | |
| supply at 1.8 V (uA) | 4.384 | 4.391 | 4.362 | 4.373 | 4.399 | at most 10 |
| reach swing (mV) | 131.4 | 141.8 | 104.8 | 105.1 | 142.8 | at least 90 |
| supply rejection at 1 kHz (dB, least) | 1.24 | 1.33 | 1.32 | 1.15 | 1.19 | at least 30 (stretch) |

With 40 mismatch samples at tt, the least slope lies between 62.93 and 63.59 mV/dec, the greatest between 68.94 and 69.15 mV/dec and the bandwidth between 134.5 and 135.4 kHz. The sigma of the output at 10 nA is 2.565 mV against 8 mV. The pixel's bounding box is 1440 um2 against 1600 um2. The supply rejection misses its stretch row, and `doc/design_review.rst` explains what a cure needs.

`tests/bench.test` runs every bench deck on a behavioural stand-in for `column8` (`tests/cases/column8_stub.spice`) with known slopes, a 100 kHz pole and known supply currents, and compares each printed figure with its hand value.

The photodiode capacitance at 1 V reverse bias, computed from the kit's junction parameters, is 372.16 fF. An ngspice AC run of the diode alone gives 372.16 fF (`tclsh tests/junction.test`).

## Faults

Each fault is a patch under `tests/faults/` that signoff plants in a copy of the project and rebuilds with `bin/hipla netlist && make -B layout`.

| fault | row | result |
|---|---|---|
| `follower_min_area`, MF at 0.42 / 0.15 um | `fpn` | caught, 51.05 mV sigma |
| `photodiode_4x_slope`, D at 40 x 40 um | `slope_min_corners` | caught, 31.85 mV/dec at ss_hot |
| `photodiode_4x_bandwidth`, the same patch | `bandwidth_corners` | not caught, a listed miss |

signoff's faults check judges only the named row on a patched copy, so `bin/hipla fault-copies` builds each copy again and requires it to pass DRC and LVS, because a copy with broken wiring can fail a row for the wrong reason.
