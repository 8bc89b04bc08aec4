# CPU time of the sign-off benches

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require hipla::spice

namespace eval ::cpu {
    variable number {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable line {^CPU time \(seconds\) = (.*)$}
    variable figure {^\s*[A-Za-z_][\w.]*\s*=\s*\S+\s*$}

    # Start each run again from its run.log.cmd, with the start-up folder and kit
    # name that signoff hands ngspice, and take its children's time from bash,
    # because neither ngspice nor signoff logs the CPU time of a run.
    variable rerun {
        sh -c "$1" > "$2" 2>&1
        code=$?
        times
        exit $code
    }
}

# List each bench's run folders
proc ::cpu::runs {folder} {
    if {![file isdirectory $folder]} {
        error "cpu: there is no folder $folder"
    }
    set spec [file join $folder spec]
    if {![file isdirectory $spec]} {
        error "cpu: $folder holds no spec folder of bench runs"
    }
    set benches {}
    foreach path [lsort [glob -nocomplain -types d -directory $spec *]] {
        set runs [lsort -dictionary [glob -nocomplain -types d -directory $path *]]
        if {[llength $runs] == 0} {
            error "cpu: the bench folder $path holds no run"
        }
        dict set benches [file tail $path] $runs
    }
    if {[dict size $benches] == 0} {
        error "cpu: $spec holds no bench"
    }
    return $benches
}

# Read one run's CPU seconds
proc ::cpu::seconds {run} {
    variable number
    variable line
    set log [file join $run cpu.log]
    if {![file isfile $log]} {
        error "cpu: there is no $log (signoff's own logs carry no CPU time, so run with -measure first)"
    }
    set found [lsearch -all -inline -regexp [split [::hipla::spice::slurp $log] \n] $line]
    if {[llength $found] == 0} {
        error "cpu: $log has no line 'CPU time (seconds) = number'"
    }
    if {[llength $found] > 1} {
        error "cpu: $log gives the CPU time [llength $found] times"
    }
    regexp $line [lindex $found 0] -> text
    set text [string trim $text]
    if {![regexp $number $text]} {
        error "cpu: $log gives the CPU time as '$text', which is not a number of seconds"
    }
    return [expr {double($text)}]
}

# Pick the figure lines
proc ::cpu::figures {text} {
    variable figure
    return [lsearch -all -inline -regexp [split $text \n] $figure]
}

# Start a run again
proc ::cpu::start {run} {
    variable rerun
    variable pending
    set command [string trim [::hipla::spice::slurp [file join $run run.log.cmd]]]
    set pipe [open |[list bash -c $rerun cpu $command [file join $run cpu.run]] r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list ::cpu::finish $pipe $run]
    dict set pending $pipe {}
}

# Log a finished run's time
proc ::cpu::finish {pipe run} {
    variable pending
    variable failure
    variable measured
    dict append pending $pipe [read $pipe]
    if {![eof $pipe]} return
    set output [dict get $pending $pipe]
    dict unset pending $pipe
    fconfigure $pipe -blocking 1
    catch {close $pipe}

    if {[catch {
        # Read the children's time
        set lines [split [string trim $output] \n]
        if {[llength $lines] != 2 || ![regexp {^(\d+)m([\d.]+)s (\d+)m([\d.]+)s$} [lindex $lines 1] \
                -> userMinutes user systemMinutes system]} {
            error "cpu: bash gave no children's time for the re-run of $run, but '$output'"
        }
        set seconds [expr {60 * $userMinutes + $user + 60 * $systemMinutes + $system}]

        # Compare the figures with run.log
        set text [::hipla::spice::slurp [file join $run cpu.run]]
        set original [figures [::hipla::spice::slurp [file join $run run.log]]]
        if {[figures $text] ne $original} {
            error "cpu: the re-run of $run printed other figures than its run.log, so it is not the same run"
        }

        # Write cpu.log
        set channel [open [file join $run cpu.log] w]
        puts -nonewline $channel $text
        puts $channel [format "CPU time (seconds) = %.3f" $seconds]
        close $channel
        file delete [file join $run cpu.run]
        incr measured
        puts [format "cpu: %s, %.2f s (%d measured)" [file join {*}[lrange [file split $run] end-1 end]] \
            $seconds $measured]
        flush stdout
    } message]} {
        if {$failure eq {}} {
            set failure $message
        }
    }
    next_run
}

# Keep the job slots full
proc ::cpu::next_run {} {
    variable queue
    variable pending
    variable jobs
    variable failure
    variable done
    while {$failure eq {} && [llength $queue] > 0 && [dict size $pending] < $jobs} {
        set queue [lassign $queue run]
        if {[catch {start $run} message]} {
            set failure "cpu: cannot start $run again ($message)"
        }
    }
    if {[dict size $pending] == 0} {
        set done 1
    }
}

# Measure the runs not skipped
proc ::cpu::measure {folder benches skipped count} {
    variable queue {}
    variable pending {}
    variable jobs $count
    variable failure {}
    variable measured 0
    variable done 0

    # Check every run first
    set startup [file normalize [file join $folder spice]]
    if {![file isfile [file join $startup .spiceinit]]} {
        error "cpu: there is no [file join $startup .spiceinit], which every run of $folder reads"
    }
    dict for {bench runs} $benches {
        if {$bench in $skipped} continue
        foreach run $runs {
            if {[file isfile [file join $run command.log.cmd]]} {
                error "cpu: $run is a run of the command bench $bench, which signoff starts with settings\
                    that the folder does not keep, so it cannot be run again here; leave it out with -skip $bench"
            }
            foreach name {run.log.cmd run.log} {
                if {![file isfile [file join $run $name]]} {
                    error "cpu: there is no [file join $run $name]"
                }
            }
            lappend queue $run
        }
    }

    puts "cpu: measuring [llength $queue] runs of $folder, $count at a time"
    flush stdout
    set ::env(SPICE_USERINIT_DIR) $startup
    set ::env(PDK) sky130A
    next_run
    if {!$done} {
        vwait ::cpu::done
    }
    if {$failure ne {}} {
        error $failure
    }
}

# Print the table
proc ::cpu::report {folder benches skipped} {
    set rows {}
    set runs 0
    set total 0.0
    dict for {bench folders} $benches {
        if {$bench in $skipped} continue
        set sum 0.0
        set greatest -1.0
        foreach run $folders {
            set seconds [seconds $run]
            set sum [expr {$sum + $seconds}]
            if {$seconds > $greatest} {
                set greatest $seconds
                set worst [file tail $run]
            }
        }
        set count [llength $folders]
        lappend rows [format "%-10s %6d %10.3f %10.3f  %-20s %10.2f" $bench $count \
            [expr {$sum / $count}] $greatest $worst $sum]
        incr runs $count
        set total [expr {$total + $sum}]
    }
    foreach bench $skipped {
        lappend rows [format "%-10s %6d  left out, not measured" $bench [llength [dict get $benches $bench]]]
    }

    puts "cpu: CPU seconds of the bench runs in $folder"
    puts [format "%-10s %6s %10s %10s  %-20s %10s" bench runs mean greatest "greatest run" total]
    puts [join $rows \n]
    set note [expr {[llength $skipped] ? ", [join $skipped {, }] left out" : ""}]
    puts [format "%-10s %6d %10s %10s  %-20s %10.2f  (%.1f CPU-min%s)" total $runs {} {} {} $total \
        [expr {$total / 60}] $note]
    return $total
}

# Parse the options and report
proc ::cpu::main {arguments} {
    set measure 0
    set skipped {}
    set jobs 1
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -measure {set measure 1}
            -skip - -jobs {
                if {[llength $arguments] == 0} {
                    error "cpu: $option needs a value"
                }
                set arguments [lassign $arguments value]
                if {$option eq "-skip"} {
                    lappend skipped $value
                } elseif {![string is integer -strict $value] || $value < 1} {
                    error "cpu: -jobs must be a whole number of 1 or more, not '$value'"
                } else {
                    set jobs $value
                }
            }
            default {error "cpu: unknown option $option"}
        }
    }
    if {[llength $arguments] > 1} {
        error "usage: tclsh bench/cpu.tcl ?-measure? ?-jobs N? ?-skip BENCH ...? ?FOLDER?"
    }
    set folder [lindex $arguments 0]
    if {$folder eq {}} {
        set folder build/signoff/column8
    }

    set benches [runs $folder]
    foreach bench $skipped {
        if {![dict exists $benches $bench]} {
            error "cpu: -skip names $bench, which $folder has no runs of"
        }
    }
    if {$measure} {
        measure $folder $benches $skipped $jobs
    }
    report $folder $benches $skipped
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::cpu::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
