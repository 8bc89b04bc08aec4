# CPU time tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root bench cpu.tcl]

configure -verbose {start pass skip body error}
configure {*}$argv

set cases [file join $root tests cases]
set run [file join $root build run cpu]

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Lay out the case logs
proc lay_out {name benches} {
    set folder [file join $::run $name]
    file delete -force $folder
    dict for {bench files} $benches {
        set sample 0
        foreach file $files {
            set log [file join $folder spec $bench tt_sample_[incr sample] cpu.log]
            file mkdir [file dirname $log]
            file copy [file join $::cases $file] $log
        }
    }
    puts "cpu: laid out [file tail $folder]"
    return $folder
}

# Run bench/cpu.tcl
proc cpu {args} {
    set code [catch {exec tclsh $::script {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $code $output]
}

# Parse the report rows
proc rows {output} {
    set rows {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+)\s+(\d+)\s+([\d.]+)\s+([\d.]+)\s+(\S+)\s+([\d.]+)$} $line -> bench runs mean greatest worst total]} {
            dict set rows $bench [list $runs $mean $greatest $worst $total]
        }
    }
    return $rows
}

# Parse the total line
proc total {output} {
    if {![regexp -line {^total\s+(\d+)\s+([\d.]+)} $output -> runs seconds]} {
        error "no total line in '$output'"
    }
    return [list $runs $seconds]
}

# Read run logs
test cpu-1.1 {one run with a known CPU line} -body {
    set folder [lay_out one {ac cpu_run_4.txt}]
    lassign [cpu $folder] code output
    list $code [rows $output] [total $output]
} -result {0 {ac {1 4.000 4.000 tt_sample_1 4.00}} {1 4.00}}

test cpu-1.2 {the larger bench first, its greatest run first} -body {
    set folder [lay_out larger_first {
        alpha {cpu_run_4.txt cpu_run_1.5.txt}
        beta {cpu_run_0.5.txt cpu_run_2.txt cpu_run_0.25.txt}
    }]
    lassign [cpu $folder] code output
    list $code [rows $output] [total $output]
} -result {0 {alpha {2 2.750 4.000 tt_sample_1 5.50} beta {3 0.917 2.000 tt_sample_2 2.75}} {5 8.25}}

test cpu-1.3 {the larger bench last, its greatest run in the middle} -body {
    set folder [lay_out larger_last {
        alpha {cpu_run_0.25.txt cpu_run_0.5.txt}
        beta {cpu_run_2.txt cpu_run_4.txt cpu_run_1.5.txt}
    }]
    lassign [cpu $folder] code output
    list $code [rows $output] [total $output]
} -result {0 {alpha {2 0.375 0.500 tt_sample_2 0.75} beta {3 2.500 4.000 tt_sample_2 7.50}} {5 8.25}}

test cpu-1.4 {a bench left out is named and not counted} -body {
    set folder [lay_out left_out {alpha {cpu_run_4.txt} beta {cpu_no_line.txt}}]
    lassign [cpu -skip beta $folder] code output
    list $code [rows $output] [total $output] \
        [regexp -line {^beta\s+1\s+left out} $output] [regexp -line {^total.*beta left out} $output]
} -result {0 {alpha {1 4.000 4.000 tt_sample_1 4.00}} {1 4.00} 1 1}

# Refuse missing and garbled input
test cpu-2.1 {a log with ngspice's wall times and no CPU line fails and is named} -body {
    set folder [lay_out no_line {alpha {cpu_run_4.txt} beta {cpu_run_2.txt cpu_no_line.txt}}]
    cpu $folder
} -match glob -result {1 {cpu: */no_line/spec/beta/tt_sample_2/cpu.log has no line 'CPU time (seconds) = number'}}

test cpu-2.2 {a garbled number fails and is named} -body {
    set folder [lay_out garbled {alpha {cpu_garbled.txt cpu_run_4.txt}}]
    cpu $folder
} -match glob -result {1 {cpu: */garbled/spec/alpha/tt_sample_1/cpu.log gives the CPU time as '1.2.5', which is not a number of seconds}}

test cpu-2.3 {a negative time fails and is named} -body {
    set folder [lay_out negative {alpha {cpu_run_4.txt cpu_negative.txt}}]
    cpu $folder
} -match glob -result {1 {cpu: */negative/spec/alpha/tt_sample_2/cpu.log gives the CPU time as '-0.5', which is not a number of seconds}}

test cpu-2.4 {a CPU line given twice fails} -body {
    set folder [lay_out twice {alpha {cpu_twice.txt}}]
    cpu $folder
} -match glob -result {1 {cpu: */twice/spec/alpha/tt_sample_1/cpu.log gives the CPU time 2 times}}

test cpu-2.5 {a missing folder fails and is named} -body {
    cpu [file join $run nothing_here]
} -match glob -result {1 {cpu: there is no folder */build/run/cpu/nothing_here}}

test cpu-2.6 {a run folder without its log fails and is named} -body {
    set folder [lay_out no_log {alpha {cpu_run_4.txt cpu_run_2.txt}}]
    file delete [file join $folder spec alpha tt_sample_2 cpu.log]
    cpu $folder
} -match glob -result {1 {cpu: there is no */no_log/spec/alpha/tt_sample_2/cpu.log *}}

test cpu-2.7 {a bench folder without runs fails} -body {
    set folder [lay_out no_runs {alpha {cpu_run_4.txt}}]
    file mkdir [file join $folder spec beta]
    cpu $folder
} -match glob -result {1 {cpu: the bench folder */no_runs/spec/beta holds no run}}

test cpu-2.8 {a folder without spec fails} -body {
    set folder [file join $run no_spec]
    file delete -force $folder
    file mkdir $folder
    cpu $folder
} -match glob -result {1 {cpu: */no_spec holds no spec folder of bench runs}}

test cpu-2.9 {leaving out a bench that is not there fails} -body {
    set folder [lay_out skip_unknown {alpha {cpu_run_4.txt}}]
    cpu -skip gamma $folder
} -match glob -result {1 {cpu: -skip names gamma, which */skip_unknown has no runs of}}

# Measure runs again
proc deck_run {folder bench deck} {
    set point [file join $folder spec $bench tt]
    file mkdir $point
    file copy -force [file join $::cases $deck] [file join $point run.sp]
    file copy -force [file join $::cases cpu_self.sh] $point
    spit [file join $point run.log.cmd] "cd $point && stdbuf -oL ngspice -b $point/run.sp\n"
    return $point
}

test cpu-3.1 {a re-run that prints other figures fails} -body {
    set folder [file join $run other_figures]
    file delete -force $folder
    spit [file join $folder spice .spiceinit] ""
    set point [file join $folder spec alpha tt]
    spit [file join $point run.log.cmd] "echo vout = 2\n"
    file copy [file join $cases cpu_vout.txt] [file join $point run.log]
    cpu -measure $folder
} -match glob -result {1 {cpu: measuring 1 runs of *
cpu: the re-run of */other_figures/spec/alpha/tt printed other figures than its run.log, so it is not the same run}}

test cpu-3.2 {a command bench fails to measure unless it is left out} -body {
    set folder [file join $run command_bench]
    file delete -force $folder
    spit [file join $folder spice .spiceinit] ""
    spit [file join $folder spec predict tt command.log.cmd] "tclsh bench/predict.tcl\n"
    spit [file join $folder spec predict tt command.log] "slope_err = 1\n"
    set point [file join $folder spec alpha tt]
    spit [file join $point run.log.cmd] "echo vout = 1\n"
    file copy [file join $cases cpu_vout.txt] [file join $point run.log]
    lassign [cpu -measure $folder] code output
    lassign [cpu -measure -skip predict $folder] skippedCode skippedOutput
    list $code [string match {cpu: */predict/tt is a run of the command bench predict, *-skip predict} $output] \
        $skippedCode [lindex [rows $skippedOutput] 0] [regexp -line {^predict\s+1\s+left out} $skippedOutput]
} -result {1 1 0 alpha 1}

test cpu-3.3 {a folder without signoff's start-up file fails before any run} -body {
    set folder [file join $run no_spiceinit]
    file delete -force $folder
    deck_run $folder rc cpu_rc.sp
    cpu -measure $folder
} -match glob -result {1 {cpu: there is no */no_spiceinit/spice/.spiceinit, which every run of * reads}}

# Measure one real run
test cpu-4.1 {the total of a real run is within a third of the run's own CPU time} -body {
    set folder [file join $run real]
    file delete -force $folder
    spit [file join $folder spice .spiceinit] "set num_threads=1\n"
    set point [deck_run $folder rc cpu_rc.sp]
    exec sh -c [slurp [file join $point run.log.cmd]] > [file join $point run.log] 2>@1
    puts "cpu: ran the deck once as signoff would"

    lassign [cpu -measure $folder] code output
    puts $output
    set log [slurp [file join $point cpu.log]]
    if {![regexp -line {^ngspice own CPU time: ([\d.]+) s$} $log -> own]} {
        error "the deck printed no CPU time of its own"
    }
    lassign [total $output] runs seconds
    set ratio [expr {$seconds / $own}]
    puts [format "cpu: script %.3f s, the run's own %.3f s, ratio %.3f" $seconds $own $ratio]
    list $code $runs [expr {$own > 0.3}] [expr {$ratio > 0.75 && $ratio < 1.33}]
} -result {0 1 1 1}

cleanupTests
