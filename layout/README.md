# Layout generator

The Magic Tcl generator draws the four cells of the column slice from `design/column8.params` and writes one GDS file per cell, each with its subcells, to `build/gds/`. Run it from the project root:

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/column8.tcl

Feeding the script on standard input (`< layout/column8.tcl`) works the same way. The run exits with status 1 and leaves no GDS behind if a size in the parameter file no longer fits the pitch.

| file | draws |
|---|---|
| `draw.tcl` | rectangles, vias, tap rings and placement of the kit's nfet generator |
| `pixel.tcl` | `logpixel` and `logpixel_dummy` from one procedure |
| `bias.tcl` | `column_bias`, one master and `mirror.ratio` slaves |
| `column.tcl` | `column8` with its pins and the `pd0` to `pd7` labels |

## Pixel

The pixel is 36 x 40 um and every layer stays inside that box. The VDD rail runs along the bottom and the GND rail along the top, both in metal1 across the full width. Metal3 straps join the rows, GND at the left edge and VDD over the follower's pocket, where the strap also shields the pocket from light. COL runs in metal2 along the right edge from the bottom to the top edge, and SEL runs in metal2 from the left edge above the photodiode.

The photodiode is painted as one 20 x 20 um ndiode with a single contact strip at its right edge. The kit's diode generator contacts the whole junction with li and metal1, which would shade it. The p+ guard ring around it is 0.5 um wide and carries licon, li, mcon and metal1 on every side.

The nfets come from `sky130::sky130_fd_pr__nfet_01v8` with their own guard rings. The follower's ring is the tap of its isolated p-well and is tied to its source. The load's ring is joined to the photodiode's ring in li.

The dummy is the same drawing plus one via1 that ties SEL to the GND metal1 at the left edge.

## Column

From the top, `column8` holds XDT, X0 to X7, XDB and XBIAS, all in the same orientation at a 40 um pitch. The pins are small pieces of metal in the top cell: VDD and GND on metal3, IBIAS on metal1, SEL0 to SEL7 and COL on metal2. The labels `pd0` to `pd7` sit on each pixel's PD track in metal2, so the flat extracted netlist names those nets `pd0` to `pd7`.
