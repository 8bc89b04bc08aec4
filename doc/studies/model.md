# Model studies

The pixel model (`tcl/hipla/pixel.tcl`) reads device tables that
`tcl/hipla/gmid.tcl` builds in ngspice, junction parameters that
`tcl/hipla/junction.tcl` evaluates from the kit, and mismatch laws from
`tcl/hipla/mismatch.tcl`. Both kit readers go through the SPICE expression
reader in `tcl/hipla/expr.tcl`, and every physical constant comes from
`tcl/hipla/constants.tcl`. This page keeps the figures behind the model's
choices and the tests' tolerances, with the command that made each one.

Figures marked "this tree" were made in the working tree of 28ec993 with the
changes of issue 21. Figures marked with an older commit were given in the
source comments of that commit, and no command was recorded with them.

## Read caches

The readers keep their answers in their own namespaces, so you can call them
as often as you like during a search.

| Reader | Kept by | Read again when |
|---|---|---|
| `::hipla::gmid::read_table` | the table's full path | the table's stamp changes |
| `::hipla::gmid::load` | its arguments | the folder's or any loaded table's stamp changes |
| `::hipla::junction::parameters` | its arguments | the stamp of any kit file it read changes |
| `::hipla::mismatch::sigma` | its arguments and the kit folder | the stamp of any kit file it read changes |
| `::hipla::pixel::operating`, `deselected` | token, supply, shifts and photocurrent | the model carries another token |

A stamp holds the device, inode, size, modification time and change time of
every file read. A file that changed less than two seconds before the read
(`::hipla::kit::settle`) gives no stamp, and nothing read from it is kept,
because file times have whole seconds and a second write in the same second
would leave the stamp as it was. The change time is part of the stamp because
no copy or `file mtime` can set it back, so a table rewritten at the same size
with its old time is read again (`gmid-7.3` in `tests/gmid.test`). A read that
fails is never kept. `::hipla::gmid::write_table` checks what it wrote past
the cache, so a build of many tables in one process keeps none of them.

A model without a token is solved on every call. Call
`::hipla::pixel::tokened MODEL` to get the model with a fresh token; it drops
the points of every older token. Only the newest token's points are kept, so
two tokened models used in turn solve every point again (`pixel-10.4` in
`tests/pixel.test`). A tokened model must take a fresh token after any change
other than its supply (`vdd`) or threshold shifts (`shift`).

The text that `bin/hipla predict tt` and `bin/hipla margins` print was the
same at 28ec993 and in this tree.

## Physical constants

The constants are the exact SI values, k = 1.380649e-23 J/K and
q = 1.602176634e-19 C, and the ratio k/q = 8.617333262e-5 V/K that the device
tables were built with. ngspice uses the CODATA 2014 values of its `const.h`
(1.38064852e-23 J/K and 1.6021766208e-19 C), which the junction reader used up
to 28ec993. The junction's thermal voltage therefore rose by 3.4e-7 relative.

| Figure (this tree against 28ec993) | Relative change |
|---|---|
| pw2nd capacitance, tt, 0.9 V, 27 C | 0 |
| pw2nd dark current per um2 and per um, tt, 0.9 V, 27 C | +1.1e-7, +1.4e-7 |
| pw2nd dark current per um2 and per um, tt, 1.0 V, 85 C | -1.6e-6, -2.1e-6 |
| pw2dn dark current per um2 and per um, ss_hot, 0.9 V, 85 C | -2.2e-6, -2.3e-6 |

The printed text of `bin/hipla junction pw2nd 0.9 27 tt` and
`bin/hipla junction pw2dn 0.9 85 ss_hot` did not change, and no test result of
`tests/junction.test` or `tests/kitread.test` changed. A table built with
`::hipla::gmid::build` at tt and at ss_hot (W 1.2 um, L 0.6 um) had the same
text before and after the change.

## Device tables

| Figure | Value | Source |
|---|---|---|
| Memory of one table read as plain doubles | about 7 MB, against 10 MB with the text | comment at 9e483f3 |
| Row check of a 12670-row table | 320 to 360 ms, against 550 to 640 ms for a full number pattern | script below, this tree |
| Follower's bias at tt | V_GS near 0.643 V, V_DS 1.15 to 1.28 V | comment at 9e483f3 |
| Follower's table against ngspice at V_GS 0.645 V, V_DS 1.25 V | worst error 0.11 % | `tclsh tests/gmid.test`, gmid-5.1, this tree |
| A table scaled from W = 1 um at the same point | 12 to 18 % off | comment at 9e483f3 |
| pfet current per um from W = 1 to 2 um | falls by half or more | comment at 9e483f3 |
| pfet table at its own size (W 2 um, L 0.5 um) against ngspice | worst error 2.16 % | `tclsh tests/gmid.test`, gmid-5.2, this tree |

The gmid-5.1 tolerance of 3 % lies well above the blend's own error and well
below the error of a table scaled from another width. The row-check times come
from three runs of this script, saved as `rowcheck.tcl` and started from the
project root as `tclsh rowcheck.tcl build/tables/gmid_nfet_01v8_tt_w14_l1.txt`:

```tcl
lappend auto_path tcl
package require hipla::gmid
set path [lindex $argv 0]
set lines [lrange [split [string trim [::hipla::spice::slurp $path]] \n] 3 end-1]
set real $::hipla::gmid::real
set quick [time {
    foreach line $lines {
        if {[regexp {[^-+.0-9eE \t]|[eE][-+]?\d{3}} $line]} {error bad}
        foreach value $line {if {![string is double -strict $value]} {error bad}}
    }
} 3]
set full [time {
    foreach line $lines {
        foreach value $line {if {![regexp "^${real}\$" $value]} {error bad}}
    }
} 3]
puts "[llength $lines] rows: character check [lindex $quick 0] us, full pattern [lindex $full 0] us"
```

The comment at 823e761 gave the full pattern twice the time on a 9050-row
table of the older bias grid.

## Junctions

The kit's pw2dn card carries rs = 900e-12 / area ohm, and the pocket card that
`::hipla::junction::pocket_model` writes leaves it out. The comment at 823e761
gave the kit card a quantised residual current of about 2 uA on a floating
node. `tclsh tests/junction.test` (junction-4.3, this tree) injects 24 pA into
each version at ss and 85 C:

| Card | Floating node | Hand value |
|---|---|---|
| kit's pw2dn subcircuit | 6.89e-06 V | |
| hipla_pocket | 1.9307 V | 1.9309 V |

## Mismatch

V_GS at a fixed drain current moves by V_th for the nfet, so only the nfet's
V_GS is held to the law in `tests/mismatch.test`. In the run of this tree
(400 samples a case, case k seeded with 1 + k):

| Device, W/L in um | sigma V_th | sigma V_GS | V_GS over V_th |
|---|---|---|---|
| nfet_01v8 0.42/0.15 | 53.985 mV | 54.811 mV | 1.015 |
| nfet_01v8 2/0.5 | 4.266 mV | 4.236 mV | 0.993 |
| nfet_01v8 10/1 | 1.111 mV | 1.106 mV | 0.996 |
| pfet_01v8 0.42/0.15 | 23.651 mV | 21.815 mV | 0.922 |
| pfet_01v8 2/0.5 | 6.041 mV | 6.029 mV | 0.998 |

## Pixel model against signoff

The figures that `tests/pixel.test` holds the model to were made at eb99040
for the committed sizes (load 14/1 um, follower 1/2 um, mirror 10/8 um,
1 uA bias) with these commands:

| Figure | Signoff value | Command |
|---|---|---|
| fpn at tt, 10 nA | 2.80480 mV | `signoff sim signoff/column8.toml dc --schematic -j 2` |
| vcol_min at tt, ss_hot, ss_cold | 478.831, 370.886, 188.313 mV | the same |
| Least and greatest slope at tt | 64.1306, 68.4599 mV/dec | the same |
| idd at ff_hot, 1.8 V | 2.80437 uA | `signoff sim signoff/column8.toml supply --schematic --samples 0 -j 2` |
| t_settle at tt | 17.422 us | `signoff sim signoff/column8.toml settle --schematic --samples 0 -j 2` |

The model's figures from `tclsh tests/pixel.test` in this tree:

| Figure | Model | Against signoff |
|---|---|---|
| vcol_min at tt, ss_hot, ss_cold | 478.7, 371.4, 189.3 mV | within 1.0 mV |
| idd at ff_hot, 1.8 V | 2.8040 uA, of which the keepers 0.399 uA | bias, column and photocurrents carry 86 % |
| t_settle at tt | 16.54 us | 5.1 % short |
| fpn at tt, 10 nA | 3.187 mV | within the 34 % of three standard errors |
| Slopes at tt | 64.44 to 68.50 mV/dec | within 0.5 % |

The comment at ee6616d gave the select switch's and the keeper's shares of the
output sigma as under 0.1 mV each, which is why `::hipla::pixel::fpn` leaves
them out.
