# Bench deck tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

configure -verbose {start pass skip body error}
configure {*}$argv

# Run a deck on a stand-in
proc bench_output {bench params stub} {
    set folder [file join $::root build run bench $bench]
    file delete -force $folder
    file mkdir $folder

    set channel [open [file join $::root bench $bench.sp] r]
    set lines [split [read $channel] \n]
    close $channel
    set deck [list "[lindex $lines 0] on a stand-in"]
    lappend deck ".param vdd = 1.8 ibias = 2e-6 iph = 10e-9"
    lappend deck ".param pocket_area = 19.2 pocket_perim = 18.4 pocket_share = 0.048"
    dict for {name value} $params {
        lappend deck ".param $name = $value"
    }
    lappend deck ".include [file join $::root tests cases column8_pocket_model.spice]"
    lappend deck ".include [file join $::root tests cases $stub.spice]"
    lappend deck {*}[lrange $lines 1 end]
    set path [file join $folder run.sp]
    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel

    puts "bench: ngspice -b $path ($stub)"
    if {[catch {exec ngspice -b $path 2>@1} output]} {
        error "bench $bench: ngspice failed\n$output"
    }
    return $output
}

# Read a bench's figures
proc run_bench {bench params {stub column8_stub}} {
    set output [bench_output $bench $params $stub]

    # Collect figures, refuse errors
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
    puts "bench: $bench gives $figures"
    return $figures
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Shape the stand-in column
set grounded {
    source0 0 source1 0 source2 0 source3 0 source4 0 source5 0 source6 0 source7 0
    source_top 0 source_bottom 0
}
set rising [dict merge $grounded {slope_low 0.06 slope_high 0.08 tilt 0.1}]
set falling [dict merge $grounded {slope_low 0.08 slope_high 0.06 tilt -0.1}]

# Check the DC transfer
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

# Put the selected pixel 3 highest of all, so that a bench that counts it fails.
test bench-1.5 {dc source room with pixel 0 highest} -body {
    set levels {
        source0 1.3 source1 0.9 source2 1.0 source3 1.7 source4 0.8 source5 0.7
        source6 1.1 source7 1.2 source_top 1.25 source_bottom 0.6
    }
    set figures [run_bench dc [dict merge $rising $levels]]
    list [near [dict get $figures source_max] 1300 0.01] [near [dict get $figures source_room] 500 0.01]
} -result {1 1}

test bench-1.6 {dc source room with the bottom dummy highest} -body {
    set levels {
        source0 0.6 source1 1.25 source2 1.0 source3 1.7 source4 0.8 source5 0.7
        source6 1.1 source7 1.3 source_top 0.9 source_bottom 1.35
    }
    set figures [run_bench dc [dict merge $rising $levels]]
    list [near [dict get $figures source_max] 1350 0.01] [near [dict get $figures source_room] 450 0.01]
} -result {1 1}

test bench-1.7 {dc source room with pixel 7 highest} -body {
    set levels {
        source0 1.2 source1 0.9 source2 1.0 source3 1.7 source4 0.8 source5 1.1
        source6 0.7 source7 1.4 source_top 1.3 source_bottom 0.5
    }
    set figures [run_bench dc [dict merge $rising $levels]]
    list [near [dict get $figures source_max] 1400 0.01] [near [dict get $figures source_room] 400 0.01]
} -result {1 1}

test bench-1.8 {dc source room with the top dummy highest} -body {
    set levels {
        source0 1.0 source1 0.9 source2 1.2 source3 1.7 source4 0.8 source5 1.1
        source6 0.7 source7 0.6 source_top 1.45 source_bottom 1.3
    }
    set figures [run_bench dc [dict merge $rising $levels]]
    list [near [dict get $figures source_max] 1450 0.01] [near [dict get $figures source_room] 350 0.01]
} -result {1 1}

# Measure the bandwidth
test bench-2.1 {ac finds the 100 kHz pole of 159.155 kOhm and 10 pF} -body {
    set figures [run_bench ac $rising]
    near [dict get $figures f3db] 100.0 1.0
} -result 1

test bench-2.2 {ac without a pole fails} -body {
    run_bench ac $rising column8_flat
} -returnCodes error -match glob -result {*bench ac:*}

# Check supply and rejection
test bench-3.1 {supply counts the load, the reference, the photocurrents and the pockets} -body {
    set figures [run_bench supply $rising]

    # Load 1.8 uA, reference 2 uA, eight 50 nA photodiodes and their pockets
    set photocurrents [expr {8 * 0.05}]
    set expected [expr {1.8 + 2.0 + $photocurrents + $photocurrents * 0.048}]
    puts "bench: idd hand [format %.4f $expected] uA, simulated [dict get $figures idd] uA"
    near [dict get $figures idd] $expected 0.001
} -result 1

test bench-3.2 {psrr reads a half-VDD output as 6.02 dB} -body {
    set figures [run_bench psrr $rising]
    near [dict get $figures psrr_1k] [expr {20 * log10(2.0)}] 0.01
} -result 1

test bench-3.3 {psrr of an output on VLOAD is the 10 Hz filter's loss at 1 kHz} -body {
    set figures [run_bench psrr {} column8_load_follower]
    set corner [expr {1.0 / (2 * acos(-1) * 1e6 * 16e-9)}]
    set expected [expr {20 * log10(sqrt(1 + (1000 / $corner) ** 2))}]
    puts "bench: psrr_1k hand [format %.3f $expected] dB, simulated [dict get $figures psrr_1k] dB"
    near [dict get $figures psrr_1k] $expected 0.01
} -result 1

# Check every pixel's reach
test bench-4.1 {reach picks the least and greatest pixel, pixel 0 weakest} -body {
    set figures [run_bench reach $rising]
    list [dict get $figures swing_min] [dict get $figures swing_max]
} -result {91 189}

test bench-4.2 {reach picks the least and greatest pixel, pixel 7 weakest} -body {
    set figures [run_bench reach $falling]
    list [dict get $figures swing_min] [dict get $figures swing_max]
} -result {91 189}

# Check settling
# Hold the settle figures to 3 %, because the bright run's 50 ns maximum step
# reads its 0.47 us figure early.

# Count a 0.2 V step's settle time in us from the middle of the select ramp.
proc settle_time {tau} {
    expr {0.005 + $tau * log(0.2 / 2e-3)}
}

# Set the stand-in's time constant
proc settle_shape {tau power} {
    dict create settle_g0 [expr {10e-12 / ($tau * 1e-6)}] settle_power $power
}

test bench-5.1 {settle with the dim pixel slower, 10 us against 0.1 us} -body {
    set figures [run_bench settle [settle_shape 10.0 1] column8_settle_stub]
    set dim [settle_time 10.0]
    set bright [settle_time 0.1]
    puts "bench: hand t_to_dim [format %.3f $dim] us, t_to_bright [format %.4f $bright] us"
    list [within [dict get $figures t_to_dim] $dim 0.03] \
        [within [dict get $figures t_to_bright] $bright 0.03] \
        [within [dict get $figures t_settle] $dim 0.03]
} -result {1 1 1}

test bench-5.2 {settle with the bright pixel slower, 0.1 us against 10 us} -body {
    set figures [run_bench settle [settle_shape 0.1 -1] column8_settle_stub]
    set dim [settle_time 0.1]
    set bright [settle_time 10.0]
    puts "bench: hand t_to_dim [format %.4f $dim] us, t_to_bright [format %.3f $bright] us"
    list [within [dict get $figures t_to_dim] $dim 0.03] \
        [within [dict get $figures t_to_bright] $bright 0.03] \
        [within [dict get $figures t_settle] $bright 0.03]
} -result {1 1 1}

test bench-5.3 {settle just inside the run, tau 32 us} -body {
    set figures [run_bench settle [settle_shape 32.0 1] column8_settle_stub]
    set dim [settle_time 32.0]
    puts "bench: hand t_settle [format %.2f $dim] us"
    within [dict get $figures t_settle] $dim 0.03
} -result 1

test bench-5.4 {settle just past the end of the run gives no figure, tau 33 us} -body {
    set output [bench_output settle [settle_shape 33.0 1] column8_settle_stub]
    list [regexp -line {^t_settle =} $output] [regexp -line {^t_to_bright =} $output] \
        [regexp -line {^settle: .* off at the end of run 0$} $output] \
        [regexp -line {^settle: .* off at the end of run 1$} $output]
} -result {0 0 1 0}

test bench-5.5 {settle that never ends gives no figure, tau 100 us to bright} -body {
    set output [bench_output settle [settle_shape 1.0 -1] column8_settle_stub]
    list [regexp -line {^t_settle =} $output] \
        [regexp -line {^settle: .* off at the end of run 0$} $output] \
        [regexp -line {^settle: .* off at the end of run 1$} $output]
} -result {0 0 1}

# Count the measured windows
proc windows {output} {
    llength [regexp -all -line -inline {^last_miss\s*=} $output]
}

test bench-5.6 {a bright settle just inside the short window's first half is taken from it, 14.9 us} -body {
    set output [bench_output settle [settle_shape 0.0323 -1] column8_settle_stub]
    regexp -line {^t_to_bright = (\S+)} $output -> bright
    set hand [settle_time 3.23]
    puts "bench: hand t_to_bright [format %.3f $hand] us, simulated $bright us"
    list [within $bright $hand 0.03] [windows $output]
} -result {1 2}

test bench-5.7 {a bright settle just past the short window's first half is measured over the whole window, 15.2 us} -body {
    set output [bench_output settle [settle_shape 0.033 -1] column8_settle_stub]
    regexp -line {^t_to_bright = (\S+)} $output -> bright
    set hand [settle_time 3.3]
    puts "bench: hand t_to_bright [format %.3f $hand] us, simulated $bright us"
    list [within $bright $hand 0.03] [windows $output]
} -result {1 3}

test bench-5.9 {a bright settle past the short window is measured over the whole window, 36.8 us} -body {
    set output [bench_output settle [settle_shape 0.08 -1] column8_settle_stub]
    regexp -line {^t_to_bright = (\S+)} $output -> bright
    set hand [settle_time 8.0]
    puts "bench: hand t_to_bright [format %.3f $hand] us, simulated $bright us"
    list [within $bright $hand 0.03] [windows $output]
} -result {1 2}

test bench-5.8 {transients stopped at the count of time points give no figure} -body {
    set output [bench_output settle [settle_shape 10.0 1] column8_ringing_stub]
    list [regexp -line {^t_settle =} $output] \
        [regexp -line {^settle: the transient stopped at \d+ time points, .* in run 0$} $output] \
        [regexp -line {^settle: the transient stopped at \d+ time points, .* in run 1$} $output]
} -result {0 1 1}

cleanupTests
