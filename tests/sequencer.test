# Sequencer tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

configure -verbose {start pass skip body error}
configure {*}$argv

set rtl [file join $root rtl sequencer.v]
set bench [file join $root tests sequencer_tb.v]
set work [file join $root build tests sequencer]
file delete -force $work
file mkdir $work

# Run a command
proc run {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "sequencer: [lindex $args 0] did not run: $output"
        }
        regsub {\nchild process exited abnormally$} $output {} output
        return [list [lindex $code end] $output]
    }
    return [list 0 $output]
}

# Run the testbench on a source
proc suite {name source} {
    set folder [file join $::work $name]
    file mkdir $folder
    set image [file join $folder sequencer_tb.vvp]

    puts "sequencer: iverilog -g2012 -Wall on [string map [list $::root/ {}] $source]"
    lassign [run iverilog -g2012 -Wall -o $image $source $::bench] code compiled
    if {$code != 0} {
        error "sequencer: $name: iverilog exits $code: $compiled"
    }
    if {$compiled ne {}} {
        puts $compiled
    }

    puts "sequencer: vvp -n on $name"
    lassign [run vvp -n $image] code output

    # Indent a planted run's lines, so that its count is not read as the suite's.
    if {$name eq "clean"} {
        puts $output
    } else {
        puts [join [lmap line [split $output \n] {string cat "    $name: " $line}] \n]
    }

    # read the count and failures
    set last [lindex [split $output \n] end]
    set passed -1
    set failed -1
    regexp {^(\d+) passed, (\d+) failed$} $last -> passed failed
    set names {}
    foreach line [split $output \n] {
        if {[regexp {^sequencer: (\S+): .* \.\.\. FAILED} $line -> test]} {
            lappend names $test
        }
    }
    return [dict create code $code passed $passed failed $failed names $names]
}

# Test a patched copy
proc fault {patch} {
    if {![file isfile $patch]} {
        error "sequencer: no patch $patch"
    }
    set name [file rootname [file tail $patch]]
    set folder [file join $::work $name]
    file delete -force $folder
    file mkdir [file join $folder rtl]
    file copy $::rtl [file join $folder rtl sequencer.v]

    puts "sequencer: patch -p1 < [file tail $patch]"
    lassign [run patch -s -p1 --batch --forward -d $folder -i $patch] code message
    if {$code != 0} {
        error "sequencer: $name does not apply: $message"
    }
    return [suite $name [file join $folder rtl sequencer.v]]
}

# Summarize a faulty run
proc verdict {result} {
    set code [expr {[dict get $result code] != 0}]
    set counted [expr {[dict get $result failed] > 0}]
    return [list exit $code counted $counted failed [dict get $result names]]
}

# Test the committed sequencer
test sequencer-1.1 {the testbench passes on the committed sequencer, with its count last} -body {
    set clean [suite clean $rtl]
    list [dict get $clean code] [expr {[dict get $clean passed] > 0}] [dict get $clean failed]
} -result {0 1 0}

test sequencer-1.2 {iverilog -Wall prints nothing on the committed sequencer} -body {
    puts "sequencer: iverilog -g2012 -Wall warnings on rtl/sequencer.v"
    run iverilog -g2012 -Wall -o [file join $work warnings.vvp] $rtl $bench
} -result {0 {}}

# Catch planted faults
test sequencer-2.1 {a sequencer with no all-low clock fails the gap test} -body {
    set result [fault [file join $root tests faults sequencer_no_gap.patch]]
    verdict $result
} -match glob -result {exit 1 counted 1 failed *gap*}

test sequencer-2.2 {a sequencer with 24 clocks an address fails the dwell test} -body {
    set result [fault [file join $root tests faults sequencer_dwell_24.patch]]
    verdict $result
} -match glob -result {exit 1 counted 1 failed *dwell*}

test sequencer-2.3 {a missing patch fails} -body {
    fault [file join $root tests faults nothing_here.patch]
} -returnCodes error -match glob -result {sequencer: no patch */nothing_here.patch}

test sequencer-2.4 {a patch that no longer applies fails} -body {
    fault [file join $root tests cases sequencer_stale.patch]
} -returnCodes error -match glob -result {sequencer: sequencer_stale does not apply: *FAILED*}

# Lint and synthesize
test sequencer-3.1 {verilator -Wall finds nothing to lint} -body {
    puts "sequencer: verilator --lint-only -Wall rtl/sequencer.v"
    lassign [run verilator --lint-only -Wall $rtl] code output
    if {$code != 0} {
        puts $output
    }
    set code
} -result 0

test sequencer-3.2 {yosys maps every state bit to an asynchronously reset flop, with no latch} -body {
    set report [file join $work synth.txt]
    set script [join [list "read_verilog $rtl" "synth -top sequencer" "check -assert" \
        {select -assert-none t:$dlatch* t:$_DLATCH*} "tee -q -o $report stat"] {; }]
    puts "sequencer: yosys synth -top sequencer, check -assert, no latches"
    lassign [run yosys -q -p $script] code output
    if {$code != 0} {
        error "sequencer: yosys exits $code: $output"
    }

    # Count the flops by type
    set channel [open $report r]
    set flops {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*(\d+)\s+(\$_\S*DFF\S*)\s*$} $line -> count type]} {
            dict incr flops $type $count
        }
    }
    close $channel
    dict for {type count} $flops {
        puts "sequencer: $count flops of type $type"
    }

    # count the expected flops
    set expected 8
    foreach range {25 8} {
        set bits 0
        while {(1 << $bits) < $range} {
            incr bits
        }
        incr expected $bits
    }
    set total [tcl::mathop::+ {*}[dict values $flops]]
    puts "sequencer: $total flops, $expected expected"
    list [join [dict keys $flops]] [expr {$total == $expected}]
} -result {{$_DFF_PP0_} 1}

cleanupTests
