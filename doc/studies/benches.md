# Bench figures

The decks in `bench/` and their tests hold a few numbers whose reasons are measurements: the bound on time points of the settle and scan transients, the 3 % tolerance of the settle stand-in tests and the coarsest time step that the scan tone search accepts. This page gives those measurements with the commands that made them, so that the comments in the code can stay short. Figures without a commit were run in the working tree on top of 28ec993.

## Settle bench

The settle bench (`bench/settle.sp`) stops any transient at 2500 time points, far above a normal run, so that a run whose time step collapses fails. A normal run of the schematic column at tt takes the following counts, read from the `No. of Data Rows` lines of `run.log`:

    signoff sim signoff/column8.toml settle --schematic --corner tt --samples 0 --out build/h3/settle_before

| Direction | Window | Time points | Taken |
|---|---|---|---|
| to dim | 30 us, 50 ns step | 621 | no, settled after the first half |
| to dim | 150 us, 500 ns step | 324 | yes |
| to bright | 30 us, 50 ns step | 621 | yes |

On the extracted column a transient takes about 420 points, as `doc/studies/settle_step.md` describes together with the collapse that the bound was made for.

The control block used to run its two directions with `foreach low 500e-12 50e-9`, whose variable was never read. It now runs them with `repeat 2`. The same command, run before and after that change with `--out build/h3/settle_before` and `--out build/h3/settle_after`, printed the same line:

    settle tt: last_miss=3.7212e-06..1.7522e-05, t_settle=17.422, t_to_dim=17.422, t_to_bright=3.6212

The two `run.log` files are identical, which you can check with `diff`. These are schematic figures, not sign-off figures.

## Settle stand-in tolerance

`tests/bench.test` holds the settle figures of its stand-in column to 3 %. The bright run's 50 ns maximum step reads the short settle time early. `tclsh tests/bench.test` prints, in bench-5.1 and bench-5.2, a hand figure of 0.4655 us against a simulated 0.457511 us, so the bench reads it 1.7 % early. The comment that held this figure before said "about 2 %" and named no command.

## Scan bench

The scan bench (`bench/scan.sp`) clocks the sequencer with a sine and stops its transient at 80000 time points. `doc/column8.md` gives the time-point counts behind both, a pulse clock against the sine in 6 ms of the extracted column and about 32,400 points for a whole run, with the commands that made them.

## Scan tone search step

`bench/scan_tones.tcl` refuses a window whose time step is over a twentieth of the highest tone's period, because linear resampling reads a tone low, and more so at coarser steps. The comment gave this as "1 % low at 20 points a period" and named no command, and `doc/column8.md` gave the same figure at 28ec993 without one. The following script reads a 2 mV, 5 kHz tone on a 0.5 V level through the script's own `judge` procedure at three steps:

```tcl
source bench/scan_tones.tcl
set tone 5000.0
set pi [expr {acos(-1.0)}]
foreach per_period {20.001 50.0 100.0} {
    set step [expr {1.0 / ($tone * $per_period)}]
    set time {}
    set col {}
    for {set i 0} {$i * $step <= 2.6e-3} {incr i} {
        set t [expr {$i * $step}]
        lappend time $t
        lappend col [expr {0.5 + 2e-3 * sin(2.0 * $pi * $tone * $t + 0.3)}]
    }
    set result [scan_tones::judge $time $col 0.0 2.5e-3 0 [list $tone]]
    puts [format "%.3f %.4f" $per_period [expr {[dict get $result amplitude] * 1e3}]]
}
```

Run from the project root with `tclsh`, it prints these amplitudes:

| Time points a period | Amplitude | Error |
|---|---|---|
| 20 | 1.9836 mV | -0.82 % |
| 50 | 1.9974 mV | -0.13 % |
| 100 | 1.9993 mV | -0.03 % |

The count of 20.001 keeps every step just inside the limit, where rounding could push a step of exactly a twentieth over it. The error at 20 points agrees with the response of a linear interpolator, (sin(pi / 20) / (pi / 20))^2 = 0.9918. The bench's 2 us step gives about 50 points a period at the highest tone of the plan (9.9 kHz).
