# Fault copy tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require hipla::faultcopy

configure -verbose {start pass skip body error}
configure {*}$argv

proc case {name} {
    return [file join $::root tests cases $name]
}

# Reading the configuration
test faultcopy-1.1 {every fault is read, in order, past other tables} -body {
    set faults [::hipla::faultcopy::faults [case two_faults.toml]]
    list [llength $faults] [dict get [lindex $faults 0] name] [dict get [lindex $faults 0] build] \
        [dict get [lindex $faults 1] patch] [dict exists [lindex $faults 1] build]
} -result {2 first {make layout} tests/faults/second.patch 0}

test faultcopy-1.2 {the committed configuration names the follower fault} -body {
    set faults [::hipla::faultcopy::faults [file join $root signoff column8.toml]]
    lmap fault $faults {dict get $fault name}
} -match glob -result {*follower_min_area*}

test faultcopy-1.3 {a fault without a patch fails} -body {
    ::hipla::faultcopy::faults [case fault_no_patch.toml]
} -returnCodes error -match glob -result {*has no patch*}

test faultcopy-1.4 {an unquoted value fails} -body {
    ::hipla::faultcopy::faults [case fault_garbled.toml]
} -returnCodes error -match glob -result {*cannot read the line*}

test faultcopy-1.5 {a missing configuration fails} -body {
    ::hipla::faultcopy::faults [case nothing_here.toml]
} -returnCodes error -match glob -result {*cannot read*}

# Building and judging copies
set work [file join $root build run faultcopy]
set build "bin/hipla netlist && make -B layout"

test faultcopy-2.1 {the follower fault gives a clean copy} -body {
    set fault [dict create name follower_min_area patch tests/faults/follower_min_area.patch build $build]
    ::hipla::faultcopy::check $root signoff/column8.toml $fault [file join $work clean]
} -result {follower_min_area: drc and lvs pass on the patched copy}

test faultcopy-2.2 {a copy that fails LVS fails the check} -body {
    set fault [dict create name shorted patch tests/cases/shorted_follower.patch build $build]
    ::hipla::faultcopy::check $root signoff/column8.toml $fault [file join $work shorted]
} -returnCodes error -match glob -result {*shorted: the patched copy fails DRC or LVS*}

test faultcopy-2.3 {a missing patch fails} -body {
    set fault [dict create name lost patch tests/faults/lost.patch]
    ::hipla::faultcopy::check $root signoff/column8.toml $fault [file join $work lost]
} -returnCodes error -match glob -result {*no patch*}

test faultcopy-2.4 {a failing build fails} -body {
    set fault [dict create name broken patch tests/faults/follower_min_area.patch build false]
    ::hipla::faultcopy::check $root signoff/column8.toml $fault [file join $work broken]
} -returnCodes error -match glob -result {*exited abnormally*}

cleanupTests
