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
