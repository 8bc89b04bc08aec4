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
