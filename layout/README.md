# Layout generator

The Magic Tcl generator draws the four cells of the column slice from `design/column8.params`. It writes one GDS file per cell, each with its subcells, to `build/gds/`, and the abstract of `column8` to `build/lef/column8.lef`. Run it from the project root (or with `make layout`):

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/column8.tcl

The run exits with status 1 and leaves no GDS behind if a size in the parameter file no longer fits the pitch. The pitch is 36 x 40 um for the 20 x 20 um photodiode and grows with a larger one. `doc/column8.md` describes the drawing.

| file | draws |
|---|---|
| `draw.tcl` | rectangles, vias, tap rings and placement of the kit's nfet generator |
| `pixel.tcl` | `logpixel` and `logpixel_dummy` from one procedure |
| `bias.tcl` | `column_bias`, one master and `mirror.ratio` slaves |
| `column.tcl` | `column8` with its pins and the `pd0` to `pd7` labels, and the GDS and LEF writers |
