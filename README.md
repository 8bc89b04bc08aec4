# Hipla

Hipla sizes, draws and signs off logarithmic photodiode pixels and their column read-out on SKY130. The first block is `column8`, a column of eight log pixels between two dummy pixels, with its current-mirror column bias. The second is `tia`, an opamp transimpedance front-end with its own photodiode, sized and signed off at schematic level in this release (`doc/tia.md`). Its first user is a line-scan laser Doppler blood-flow imager, where the pixels' fixed-pattern noise must stay well under the Doppler signal.

## Setting up and running

You need the machine's chip tools on the PATH (Magic, Netgen, ngspice, KLayout, Verilator, Icarus Verilog and Yosys), the SKY130 kit under `$PDK_ROOT` (default `/opt/pdk`), Tcl 8.6 with tcllib and the Thread package (Debian's `tcl-thread`), Python 3.11 or later (its tomllib reads the TOML files), a Python with KLayout's `klayout` module named by `$PYTHON_EXE`, and the `signoff` command. `.ci/run` installs the Debian packages that the project uses.

Build the netlists, the layout and the address sequencer:

    make

The sequencer (`rtl/sequencer.v`) is compiled by Verilator through ngspice's `vlnggen` script into `build/rtl/sequencer.so`, which the scan bench loads with `d_cosim`. You can build it alone, and run its Icarus unit tests, with:

    make rtl test-rtl

Build the device tables of the PDK (nfet_01v8 and pfet_01v8 at each committed device size of both blocks and each corner point, into `build/tables/`) with one ngspice job a table:

    make -j8 tables

The sizing search reads the whole size grid instead, 1521 tables of 13 widths and 13 lengths at nine corner points (2.1 GB). `make size` builds it first, or you can build it on its own (16 minutes on 8 cores with `make -j8 grid` at 28ec993, with other jobs sharing the machine):

    make -j8 grid

Size the column from the limits file, which rewrites `design/column8.params`. Once the grid is built, `bin/hipla size` took 672 s on 8 cores at cb618e1, 457 s of it in the search, and up to 7.9 GB of memory (`doc/studies/sizing.md`):

    make size

Size the front-end from its limits file, which rewrites `design/tia.params` after an ngspice check of the chosen sizes. `make tia` builds the tables of its size ladders first (`doc/tia.md` gives the run time):

    make tia

Print the front-end model's figures at every corner, with R_f as ngspice simulates it and as the kit's card gives it:

    bin/hipla tia-predict

Print the pixel model's figure and margin of every row at every corner for the committed sizes, or for another parameter file:

    bin/hipla margins

Run 500 mismatch samples of the dc, ac and settle benches at tt and write `doc/mc500.md`:

    make mc500

Check that every photodiode of the built cells sits in a closed p+ guard ring on GND, and the same in every fault copy once `bin/hipla fault-copies` has built them:

    make guard-ring guard-ring-faults

Split the output noise of a schematic noise run at tt and 10 nA by device, and compare its shot noise with the hand calculation:

    signoff sim signoff/column8.toml noise --schematic --corner tt --at iph=10n --out build/noise_split
    tclsh doc/studies/noise_split.tcl tt 10n build/noise_split/spec/noise/tt_iph_10n

Run the tests, the sequencer's Icarus unit tests among them:

    make test

Compare the scan bench's tone of the 500 pA pixel with the small-signal gain of the ac bench at the same level and frequency, here on the schematic at tt:

    tclsh doc/studies/scan_gain.tcl -schematic tt 0

Sign the column and the front-end off:

    make signoff

Measure the CPU time of every bench run of the last sign-off, two runs at a time:

    make cpu

Neither signoff nor ngspice logs the CPU time of a run. The times that ngspice prints (`Total analysis time`, `Total elapsed time`) are wall-clock times. `bench/cpu.tcl -measure` therefore starts each run again from its `run.log.cmd`, takes the user and system time of the run from bash and writes it to `cpu.log` in the run folder. A run that prints other figures than its `run.log` fails the measurement. The measurement costs as much CPU time as the benches of the sign-off. The predict bench is left out, because signoff starts a command bench with settings that its run folder does not keep. `.ci/run` prints the wall and CPU time of every step and of the whole run.

`bin/hipla mismatch W L` prints the PDK's threshold mismatch law at a size, and `bin/hipla junction DIODE BIAS TEMP CORNER` the capacitance and dark current of a junction. `bin/hipla fault-copies` builds a copy of the project for each planted fault in `signoff/column8.toml` and requires it to pass DRC and LVS. CI runs it before sign-off. You can name another configuration, by a path from the project root or an absolute path inside the project, and each copy then reads its own version of that file. A configuration outside the project is refused.

## Sign-off

The project needs the `signoff` tool. It judges the layouts, netlists and benches that the project builds against the locked specifications in `signoff/column8.limits.toml` and `signoff/tia.limits.toml`. The front-end has no layout yet, so signoff holds its schematic to every row (`ROW/schematic`) and the layout rows stay pending. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` still has open items, and each of them is listed with its reason in `signoff/pending`.

## Layout of the repository

| folder | holds |
|---|---|
| `design/` | the parameter files, `column8.params` and `tia.params` |
| `tcl/hipla/` | the Tcl package (parameter, TOML and specification readers, PDK corners, SPICE expression reader, physical constants, ngspice runner, device tables, mismatch law, junction data, feedback resistor and MIM data, pocket geometry, placement arithmetic, netlist writer, fault copies, noise contributions, pixel model, the sizing search with its plan, margins, ranking, worker pool and ngspice check, and the front-end's model and sizing) |
| `bin/` | the `hipla` command |
| `cells/` | schematics written by `bin/hipla netlist` |
| `layout/` | the Magic generator and the guard-ring check |
| `rtl/` | the address sequencer |
| `bench/` | ngspice testbenches and their post scripts |
| `lef/` | the LEF abstract of `column8`, written by the layout generator |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | tcltest suites and their inputs |
| `doc/` | the user guides of the column (`column8.md`) and the front-end (`tia.md`), the design review and its studies |
