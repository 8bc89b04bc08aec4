# Settle bench time step

The settle bench (`bench/settle.sp`) runs two transients from the DC operating point. In the dim one a 500 pA pixel is selected after a 50 nA one, and the bright one swaps the currents. The former deck ran each transient to 152 us with a 50 ns maximum step, so a run cost 10 to 20 CPU-s, and the 360 runs of the settle rows were most of CI's CPU time.

The deck now runs each direction first over a 30 us window with the same 50 ns step. Where the column has settled within the first 15 us of that window, the figure is taken from it. Otherwise the direction runs again over a 150 us window with a 500 ns step, and a column still more than 2 mV off at its end fails the run as before. Requiring the settle in the first half of the short window keeps a slow tail from passing at the window's end. The select edge is at 0.1 us rather than 2 us (see the stalled sample below), and every transient is bounded by 2500 time points.

## Comparison with the former deck

Both decks were run by `signoff sim` or `signoff run` on the extracted column, with up to 40 samples at each of the nine points that the settle rows cover (tt, the four extreme corners, and ss at 1.62 V at 0, 27, 45 and 60 C). Samples have fixed seeds, so sample N of one deck and sample N of the other have the same mismatch draw. The former deck is `bench/settle.sp` at commit bfb23f5, run through a copy of `signoff/column8.toml` that names it, for example:

    git show bfb23f5:bench/settle.sp > build/settle_old.sp
    sed 's#deck = "bench/settle.sp"#deck = "build/settle_old.sp"#' signoff/column8.toml > build/settle_old.toml
    signoff sim build/settle_old.toml settle --samples 40 -j 3 --out build/cmp_old_final

The table gives the worst relative change of any settle figure (`t_settle`, `t_to_dim`, `t_to_bright`) over the 40 samples of a point, from `tclsh doc/studies/settle_step.tcl OLD NEW`, where each folder holds one `--out` folder a group of points.

| point | sizes before the re-size (33 us) | 14 / 0.25 um load and follower, 0.297 uA (7 us) | signed-off sizes (samples) |
|---|---|---|---|
| tt | 0.037 % | 0.0003 % | 0.0010 % (40) |
| ss_hot, 85 C | 0.067 % | 0.0018 % | 0.0045 % (40) |
| ss_cold | 0.020 % | 0.0003 % | 0.0008 % (40) |
| ff_cold | 0.034 % | 0.0004 % | 0.0023 % (9) |
| ff_hot | 0.088 % | 0.0019 % | 0.0007 % (5) |
| ss_hot, 0 C | 0.038 % | 0.0004 % | 0.0006 % (5) |
| ss_hot, 27 C | 0.035 % | 0.0002 % | 0.0010 % (5) |
| ss_hot, 45 C | 0.033 % | 0.0002 % | 0.0008 % (5) |
| ss_hot, 60 C | 0.047 % | 0.0004 % | 0.0008 % (5) |

On the sizes before the re-size the dim direction settles in 20 to 45 us, so it takes the long window with the coarse step, and its figures move by up to 0.09 %. The new deck's runs of that column are those of `signoff run signoff/column8.toml -v` on those sizes, and the former deck's were run by `signoff sim ... settle --samples 40` in four groups. On faster columns both directions settle inside the short window, whose steps are those of the former deck, so the figures agree to a few parts per million. The first two columns were run with a 20 us short window, whose first half is 10 us. The current 30 us window takes the same path on both, because their settle times lie either well below 10 us or well above 15 us, and the long window is the same. On the signed-off sizes the dim direction settles in 10 to 14 us at tt, ss_hot and the inner temperatures above 0 C, which the 20 us window sent to the long window (a change of up to 0.39 %) and the 30 us window reads with the fine step. There the former deck was run on the first 40 samples at tt, ss_hot and ss_cold, on the first 9 at ff_cold and on the first 5 at ff_hot and each inner temperature (the former deck's run was stopped to free the machine for CI), and the new deck's runs are those of the sign-off in `doc/column8.md`. Every figure moves by less than 1 % at every point of all three columns.

On the signed-off sizes a run of the former deck took 24.4 CPU-s (five runs at ff_hot, `tclsh bench/cpu.tcl -measure -jobs 3 build/cmp_old_ffhot`) and a run of the new one 5.16 CPU-s on average over the 360 runs of the sign-off (`make cpu`, see `doc/column8.md`).

## Bound on time points

`stop after 2500` in the control block stops any transient after 2500 accepted time points, and each analysis starts its count again. The deck then compares the last time point with the end of the window and, where the transient stopped early, prints `settle: the transient stopped at 2500 time points` and no `t_settle`, so the run fails. A normal transient takes about 420 points. The bound is a count because a limit in seconds would depend on the machine and its load. The ngspice options itl4 and itl6 bound Newton iterations at one time point and source stepping, not the length of a transient. The stand-in test `bench-5.8` in `tests/bench.test` holds the time step down with a 100 MHz source and requires both settle transients to stop at the count and the run to print no `t_settle`.

## The stalled sample 480

In `make mc500` on the sizes before the re-size, settle sample 480 at tt took about 8 CPU minutes where the others took seconds. `signoff sim` gives sample N the line `.option seed=N` and nothing else of its own, so the deck of sample 480 is the deck of sample 1 with that line changed. It was run with ngspice in its own folder with signoff's start-up file.

| deck | result |
|---|---|
| former deck | still in the dim transient after 502 CPU-s, when the run was ended |
| former deck, without signoff's start-up file | normal, 2 Newton iterations a point, no rejected point |
| former deck, select edge at 0.1 us and 500 ns step | the dim transient ends at 152 us after 1183 points, 31 CPU-s |
| current deck | t_settle 33.63 us, 83 CPU-s |

The time step of the dim transient collapses in the quiet stretch before the select edge. From t = 0 it cycles between 25 and 200 ps, longer steps are rejected, and a time point costs about 27 Newton iterations. Once the select lines move, the step grows to its cap and the rest of the transient is normal. The collapse needs ngspice's HSPICE compatibility mode (`set ngbehavior=hsa` in signoff's start-up file), which is why the deck run alone, without that file, finished in under a minute with t_settle 33.66 us. It nearly disappears with `reltol` raised to 1e-2, which points to a tolerance test rather than to the column's own dynamics. The node behind it was not found. Removing every pocket diode removes the collapse as well, but it also changes the mismatch draw, so it does not locate the node.

The quiet stretch is the deck's own, and it serves no purpose, because the column starts at its DC operating point. The select edge is therefore at 0.1 us, which shortens the collapse from about 17000 time points to about 900, and sample 480 now settles in 33.63 us. A run whose step collapses for longer stops at the 2500-point bound and fails.
