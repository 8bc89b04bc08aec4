# Sizing settings

The sizing search (`bin/hipla size`) holds a few settings that come from measurements rather than from the limits file. They are in `tcl/hipla/size.tcl` (search axes) and `tcl/hipla/plan.tcl` (held figures and model errors). The runs behind them are given here as the comments of `tcl/hipla/size.tcl` recorded them at 28ec993, which name the command but not the commit of each run.

## Search axes

MS stays at W of 4 um or more and L = 0.15 um, because the supply rejection row needs an on-resistance no higher than 4 / 0.15 um gives, and the model does not predict rejection. A switch of 4 / 0.6 um read 29.2 dB at ff_hot in `signoff sim signoff/column8.toml psrr --schematic --samples 0`, as the comment over the axes in `tcl/hipla/size.tcl` recorded it at 28ec993. That comment names no commit for the run.

The load and the follower keep L of 1 um or more for the same row. The study behind that bound is in `doc/studies/column8_history.md` (Length bounds of the load and the follower).

## Settling factor

The model reads settling low. Against `signoff sim signoff/column8.toml settle --schematic --samples 0 -j 3` on the committed sizes, and the same with `--corner ss_hot --at temp=0,27,45,60` for the inner temperatures, it gives 0.962 (ss_cold) to 0.979 of the bench at the five corners and 0.969 to 0.977 at the four inner temperatures. Settling is therefore held at the model's figure times 1.041.

## Slope factor

The model reads the local slope within 0.7 % of the bench. Against `signoff sim signoff/column8.toml dc --schematic --samples 0 -j 3` on the committed sizes it gives 50.17 for 50.01 mV/dec at ss_cold and 80.04 for 80.06 mV/dec at ff_hot, the corners that bind the window's two ends. Slopes are held at the model's figure times the mean of the two ratios, 0.999.

## Model errors

The error band of each figure and the runs behind it are in `doc/studies/column8_history.md` (Model errors of the pixel model). The comment over `errors` in `tcl/hipla/size.tcl` at 28ec993 named the extracted sign-off `signoff run signoff/column8.toml -v` at 765d44f against `bin/hipla margins` on the same sizes.

## Worker pool

The search ran its model jobs on a pool of `tclsh` worker processes that read jobs on a pipe until 28ec993. A free worker took a job at a corner whose tables it had read already, where one waited. The search now runs them on the Thread package's `tpool`, which hands each job to whichever thread is free, so every thread reads the tables of every corner it meets. The table below compares the two with `/usr/bin/time -v tclsh bin/hipla size` on 8 cores, with the 1521 grid tables built. The search time runs from the start to the first check folder (`build/size/check1`). Each run wrote a `design/column8.params` that is byte-identical to the committed file.

| run | tree | wall | search | user CPU | largest resident set |
|---|---|---|---|---|---|
| first pair, pipes | 28ec993 | 709 s | 492 s | 4668 s | 0.98 GB |
| first pair, threads | f9ca900 | 606 s | 365 s | 4131 s | 7.9 GB |
| second pair, pipes | 28ec993 | 663 s | 455 s | 4300 s | 0.92 GB |
| second pair, threads | cb618e1 | 672 s | 457 s | 4484 s | 7.9 GB |

The wall time is the figure that `bin/hipla size` prints. Other jobs shared the machine during the first run with pipes (a load average near 8 besides the search), so the first pair overstates the gain. The second pair ran one after the other with a single test process beside them. On that pair the thread pool takes 1.4 % longer, well inside the 10 % that would justify keeping the table affinity, so the search keeps `tpool`. The resident set of the pipe pool is that of its largest single process, while the thread pool's is the whole search in one process. The pipe pool's total over its eight workers was not measured.
