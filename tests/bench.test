# Testbench measurement tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

configure -verbose {start pass skip body error}
configure {*}$argv

# Run a bench deck on the behavioural stand-in and return its figures
proc run_bench {bench params {stub column8_stub}} {
    set folder [file join $::root build run bench $bench]
    file delete -force $folder
    file mkdir $folder

    set channel [open [file join $::root bench $bench.sp] r]
    set lines [split [read $channel] \n]
    close $channel
    set deck [list "[lindex $lines 0] on a stand-in"]
    lappend deck ".param vdd = 1.8 ibias = 2e-6 iph = 10e-9"
    dict for {name value} $params {
        lappend deck ".param $name = $value"
    }
    lappend deck ".include [file join $::root tests cases $stub.spice]"
    lappend deck {*}[lrange $lines 1 end]
    set path [file join $folder run.sp]
    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel

    # Collect name = value lines and refuse any error or empty figure
    if {[catch {exec ngspice -b $path 2>@1} output]} {
        error "bench $bench: ngspice failed\n$output"
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^Error} $line]} {
            error "bench $bench: $line"
        }
        if {[regexp {^(\w+) = (\S*)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "bench $bench: figure $name has no value"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set rising {slope_low 0.06 slope_high 0.08 tilt 0.1}
set falling {slope_low 0.08 slope_high 0.06 tilt -0.1}

# DC transfer
test bench-1.1 {dc slopes with the steeper half above 5 nA} -body {
    set figures [run_bench dc $rising]
    list [dict get $figures slope_min] [dict get $figures slope_max] [dict get $figures swing]
} -result {57 76 133}

test bench-1.2 {dc slopes with the steeper half below 5 nA} -body {
    set figures [run_bench dc $falling]
    list [dict get $figures slope_min] [dict get $figures slope_max]
} -result {63 84}

test bench-1.3 {dc output is read at 10 nA, not at a sweep point} -body {
    set figures [run_bench dc $rising]
    set expected [expr {1000 * (1.9 - 0.95 * (0.06 + 0.08 * log10(2.0)))}]
    near [dict get $figures vout_10n] $expected 0.01
} -result 1

test bench-1.4 {dc column level is read at 50 nA} -body {
    set figures [run_bench dc $rising]
    near [dict get $figures vcol_min] [expr {1000 * (1.9 - 0.95 * 0.14)}] 0.01
} -result 1

# Bandwidth
test bench-2.1 {ac finds the 100 kHz pole of 159.155 kOhm and 10 pF} -body {
    set figures [run_bench ac $rising]
    near [dict get $figures f3db] 100.0 1.0
} -result 1

test bench-2.2 {ac without a pole fails} -body {
    run_bench ac $rising column8_flat
} -returnCodes error -match glob -result {*bench ac:*}

# Supply and rejection
test bench-3.1 {supply counts the load, the reference and eight photocurrents} -body {
    set figures [run_bench supply $rising]
    near [dict get $figures idd] [expr {1.8 + 2.0 + 8 * 0.05}] 0.001
} -result 1

test bench-3.2 {psrr reads a half-VDD output as 6.02 dB} -body {
    set figures [run_bench psrr $rising]
    near [dict get $figures psrr_1k] [expr {20 * log10(2.0)}] 0.01
} -result 1

# Reach of every pixel
test bench-4.1 {reach picks the least and greatest pixel, pixel 0 weakest} -body {
    set figures [run_bench reach $rising]
    list [dict get $figures swing_min] [dict get $figures swing_max]
} -result {91 189}

test bench-4.2 {reach picks the least and greatest pixel, pixel 7 weakest} -body {
    set figures [run_bench reach $falling]
    list [dict get $figures swing_min] [dict get $figures swing_max]
} -result {91 189}

cleanupTests
