# Settle bench time step

The settle bench (`bench/settle.sp`) runs two transients from the DC operating point. In the dim one a 500 pA pixel is selected after a 50 nA one, and it takes 20 to 45 us to settle. The bright one swaps the currents and settles in about 1 us. Each transient used to run to 152 us with a 50 ns maximum step, and the settle rows (360 runs) were most of CI's CPU time.

The dim transient now runs to 152 us with a 500 ns maximum step, and the bright one runs to 22 us with a 50 ns maximum step. The bright run fails unless the column has settled in the first half of its 20 us window, so a slow bright settle fails rather than passing at the end of a short window. Every transient is also bounded by 2500 time points (see below).

## Comparison with the 50 ns step

Both decks were run by `signoff sim` on the extracted column, with 40 samples at every point the settle rows cover. Samples have fixed seeds, so sample N of one deck and sample N of the other have the same mismatch draw. The old deck is `bench/settle.sp` at commit bfb23f5. These commands were run once with each deck, with `--out build/settle_old/GROUP` and `--out build/settle_new/GROUP`:

    signoff sim signoff/column8.toml settle --corner tt --at temp=27 --samples 40 -j 2 --out build/settle_old/tt
    signoff sim signoff/column8.toml settle --corner ss_hot --samples 40 -j 2 --out build/settle_old/ss_hot
    signoff sim signoff/column8.toml settle --corner ss_cold,ff_cold --at temp=-40 --samples 40 -j 2 --out build/settle_old/cold
    signoff sim signoff/column8.toml settle --corner ff_hot --at temp=85 --samples 40 -j 2 --out build/settle_old/ff_hot

The `ss_hot` command covers the corner at 85 C and the four inner temperatures of `settling_midrange`. The other groups are held at their corner's own temperature with `--at`, so the inner temperatures are not added to them. The old deck's runs still read `bench/settle.sp`, so the new deck was run from an identical copy through a copy of `signoff/column8.toml` that differed in the deck path alone, with `-j 1`. Each command ran under `/usr/bin/time`, and its user and system seconds were written to `time.txt` in the group's folder.

The table comes from:

    tclsh doc/studies/settle_step.tcl build/settle_old build/settle_new

It gives the worst relative change of each figure over the 40 samples of a point, and the CPU seconds of a run. A run's CPU seconds are the group's total over its runs, so they include signoff's extraction of the column (about 11 CPU-s a group). The last column is the most time points that one transient of the new deck took.

| point | t_settle | t_to_dim | t_to_bright | old CPU-s a run | new CPU-s a run | new points |
|---|---|---|---|---|---|---|
| tt, 27 C | 0.037% | 0.037% | 0 | 19.71 | 2.93 | 459 |
| ss_hot, 85 C | 0.067% | 0.067% | 0 | 17.75 | 2.97 | 459 |
| ss_hot, 0 C | 0.038% | 0.038% | 0 | 17.75 | 2.97 | 459 |
| ss_hot, 27 C | 0.035% | 0.035% | 0 | 17.75 | 2.97 | 459 |
| ss_hot, 45 C | 0.033% | 0.033% | 0 | 17.75 | 2.97 | 459 |
| ss_hot, 60 C | 0.047% | 0.047% | 0 | 17.75 | 2.97 | 459 |
| ss_cold, -40 C | 0.020% | 0.020% | 0 | 15.45 | 3.07 | 459 |
| ff_cold, -40 C | 0.034% | 0.034% | 0 | 15.45 | 3.07 | 459 |
| ff_hot, 85 C | 0.088% | 0.088% | 0 | 14.30 | 3.35 | 459 |

Every figure moves by less than 0.09%, against the 1% allowed. `t_to_bright` does not move at all, because the bright run keeps the old step and its first 22 us are the old run's. The 360 runs took 102 CPU-minutes with the old deck and 18 with the new one. The CPU-s a point in the ss_hot and cold groups are the group's mean, shared by its points.

## Bound on time points

`stop after 2500` in the control block stops any transient after 2500 accepted time points. The deck then compares the last time point with the end of the window and, where the transient stopped early, prints `settle: the transient stopped at 2500 time points` and no `t_settle`, so the run fails. A normal transient takes at most 332 points (dim) or 459 (bright). The bound is a count because a limit in seconds would depend on the machine and its load. The ngspice options itl4 and itl6 bound Newton iterations at one time point and source stepping, not the length of a transient.

The mechanism was first checked on a small RC deck in `/tmp`. With `stop after 500`, a 20 us transient with a 1 ns step cap stopped at exactly 500 points (at 0.49 us), a second one in the same control block stopped again, and a third of 227 points ran to its end. The stand-in test `bench-5.8` in `tests/bench.test` holds the time step down with a 100 MHz source on its own RC and requires both settle transients to stop at the count and the run to print no `t_settle`.

## Sample 480 of the 500-sample run

`signoff sim` gives sample N the option line `.option seed=N` and nothing else of its own, so the deck of sample 480 at tt and 27 C is the deck of sample 1 with `seed=1` replaced by `seed=480` (two sample decks of one run differ in that line alone, and share `cells.spice`). That deck was run with ngspice in its own folder, with signoff's start-up file (`SPICE_USERINIT_DIR` set to the run's `spice` folder).

| deck | result |
|---|---|
| old | still in the dim transient after 502 CPU-s, when the run was ended; with a bound of 2000 points added it reached 0.23 us in 80 CPU-s, with 71264 Newton iterations and 666 rejected time points |
| old, without signoff's start-up file | normal, 2 iterations a point, no rejected point |
| new | stops at 2500 time points at 0.29 us of the dim transient and fails after 89 CPU-s |

The time step of the dim transient collapses at its start. From t = 0 it cycles between 25 and 200 ps, longer steps are rejected, and a time point costs about 27 Newton iterations, rejected ones included. Nothing moves in this interval, because the select lines change only at 2 us. With the select edge moved to 0.1 us the collapse ends at the edge and the rest of the transient runs at the 50 ns cap, so the stall is the quiescent stretch before the edge, about 17000 points at this rate. The bright transient of the same sample is normal. The stall needs ngspice's HSPICE compatibility mode (`set ngbehavior=hsa` in signoff's start-up file), which explains why the same deck run alone, without that file, finished in under a minute. It nearly disappears with `reltol` raised to 1e-2 (4 rejected points in 300), which points to a tolerance test rather than to the circuit's own dynamics. Taking out every pocket diode removes it as well, but also changes the mismatch draw of the column (COL moves by 1.8 mV), so that does not locate the node. The node was not found.

Nothing in the deck's own logic causes the stall, so the deck is not changed for it. The stall now ends at the 2500-point bound and the sample fails in about 90 CPU-s. Note that `make mc500` is expected to report sample 480 of the settle bench as a failed run until the cause is found. It was not run again with the new deck.
