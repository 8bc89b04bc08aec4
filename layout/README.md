# Layout generator

The Magic Tcl generator draws the four cells of the column slice from `design/column8.params`. It writes one GDS file per cell, each with its subcells, to `build/gds/`, and the abstract of `column8` to `build/lef/column8.lef`. Run it from the project root (or with `make layout`):

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/column8.tcl

The run exits with status 1 and leaves no GDS behind if a size in the parameter file no longer fits the pitch. The pitch is 36 x 40 um for the 20 x 20 um photodiode and grows with a larger one. The height of `column_bias` follows the mirror's width. `doc/column8.md` describes the drawing.

The size of the follower's isolated p-well is taken from the `hipla::pocket` package, which also gives the benches their pocket junction, so that the drawing and the simulated junction cannot drift apart.

Two metal3 tracks run through every pixel between the photodiode and the VDD strap and join by abutment like the rails. VLOAD carries the gates of all ten loads. VKEEP carries the gates of the keepers. It meets the mirror's gate line in `column_bias` and is therefore the IBIAS net in `column8`.

| port | `column8` index | layer |
|---|---|---|
| VDD | 1 | metal3 |
| GND | 2 | metal3 |
| VLOAD | 3 | metal3 |
| IBIAS | 4 | metal1 |
| SEL0 to SEL7 | 5 to 12 | metal2 |
| COL | 13 | metal2 |

After you change the drawing, copy `build/lef/column8.lef` to `lef/column8.lef`, because the signoff compares the two.

| file | draws |
|---|---|
| `draw.tcl` | rectangles, vias, tap rings and placement of the kit's nfet generator |
| `pixel.tcl` | `logpixel` and `logpixel_dummy` from one procedure, with the keeper in its own |
| `bias.tcl` | `column_bias`, one master and `mirror.ratio` slaves |
| `column.tcl` | `column8` with its pins and the `pd0` to `pd7` labels, and the GDS and LEF writers |

## Guard ring check

`check_guard_ring.py` reads each GDS file with KLayout and checks that every photodiode lies in the hole of a closed p+ tap ring that is one net with the GND label of the top cell. A photodiode is n+ diffusion that no poly crosses, merged with any `areaid.diode` marker, so the transistors' diffusions are not counted. The connection to GND is traced through metal and cuts only, from tap, diffusion and poly through licon1 and li1 up to metal5, and the diffusion is cut at each gate so that no net runs through a channel. The layer numbers are read by name from the PDK's `sky130A.lyp`. Run it from the project root with the Python that carries the `klayout` module:

    $PYTHON_EXE layout/check_guard_ring.py build/gds/logpixel.gds build/gds/column8.gds

`make guard-ring` checks `logpixel`, `logpixel_dummy` and `column8`, and `make guard-ring-faults` checks the same cells of every fault copy under `build/faults/`, which `bin/hipla fault-copies` builds. The second fails when there is no copy. CI runs both. The check prints one line per photodiode with the cell and instance that hold it, its box in um of the top cell and the verdict, then one line per file.

| verdict | meaning |
|---|---|
| pass | the diode lies wholly in the hole of a p+ tap ring on the GND net |
| ring open (no hole) | the p+ taps around the diode cover its box, but none has a hole around it (a gap of one grid step is enough) |
| encloses only part of the diode | the diode overlaps the ring or reaches out of its hole |
| ring on another net | the ring is closed but not joined to GND, and the labels of its net are given |
| no p+ tap ring | no p+ tap surrounds the diode, or only an n+ tap does |

A diode whose edge lies exactly on the edge of the hole passes, because it is enclosed. The spacing between the diffusion and the tap is left to DRC. The exit status is 0 when every diode passes and each file holds at least one. It is 1 for a failed diode, a file with no photodiode or a top cell with no GND label on a conductor, and 2 for a missing or unreadable file, a file without a single top cell or a missing layer map. Use `--pin` to name another net, `--cell` for a file with several top cells and `--map` for another layer properties file.

`tests/guard_ring.test` draws its cases with `tests/cases/guard_ring_layouts.py` into `build/guard_ring/`. The cases include a gap of 0.005 um, a diode 0.005 um into its ring, a strap 0.005 um short of the rail, and columns of eight in which ring 0 or ring 7 is open.
