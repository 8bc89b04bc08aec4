# Layout generator

The Magic Tcl generator draws the four cells of the column slice from `design/column8.params`. It writes one GDS file per cell, each with its subcells, to `build/gds/`, and the abstract of `column8` to `build/lef/column8.lef`. Run it from the project root (or with `make layout`):

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/column8.tcl

Every position is computed by the `hipla::place` package (`tcl/hipla/place.tcl`), which needs no Magic, and the files here only draw what it returns. The pitch is 36 x 40 um for the 20 x 20 um photodiode and grows with a larger one. The height of `column_bias` follows the mirror's width. `doc/column8.md` describes the drawing.

The placement refuses sizes that do not fit, and the run then exits with status 1 and leaves no GDS behind. You can run the same checks from Tcl, without Magic, with `::hipla::place::fits`, which returns `1 {}` or `0` with the first message below. The cells are checked in the order `logpixel`, `logpixel_dummy`, `column_bias`.

| message | cause |
|---|---|
| `layout: NAME has no room for the VLOAD and VKEEP tracks` | less than 0.8 um between the tracks' centres, which the placement keeps at 0.9 um plus the load's length |
| `layout: PD track at Y misses the load's source strip` | the PD track, which runs over the follower's gate, lies less than 0.5 um inside the load's source strip, because the follower is too wide for the load |
| `layout: NAME does not fit the pitch with these sizes` | the switch row reaches the GND rail, the VDD strap reaches COL, or the pocket or the load reaches the switch row |
| `layout: select switch overlaps the S route` | the load, the follower or the switch is so long that the S route meets the switch's ring |
| `layout: keeper does not fit beside the S route in NAME` | the keeper is so long that its GND tie reaches the guard ring's tie at the left edge |
| `layout: NAME does not fit with ratio N` | the mirror's last slave comes within 2 um of COL |
| `layout: empty rectangle X1 Y1 X2 Y2` | a wire has no length on the 0.005 um grid, for example the n-well tap's tie when the follower is as wide as the load |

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

| file | holds |
|---|---|
| `column8.tcl` | the run: placement of every cell, then drawing and writing |
| `draw.tcl` | rectangles, vias, tap rings and the kit's nfet generator |
| `pixel.tcl` | the drawing of `logpixel` and `logpixel_dummy` |
| `bias.tcl` | the drawing of `column_bias`, one master and `mirror.ratio` slaves |
| `column.tcl` | the drawing of `column8` with its pins and the `pd0` to `pd7` labels, and the GDS and LEF writers |
| `../tcl/hipla/place.tcl` | the pitch, every position and every fit check, tested by `tests/place.test` |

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
