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

# Read the fault list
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
} -returnCodes error -match glob -result {*fault_garbled.toml: TOML syntax error*}

test faultcopy-1.5 {a missing configuration fails} -body {
    ::hipla::faultcopy::faults [case nothing_here.toml]
} -returnCodes error -match glob -result {*cannot read*}

# Build and judge copies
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

test faultcopy-2.5 {a copy given the configuration by its absolute path reads its own} -body {
    set fault [dict create name own_config patch tests/cases/own_config.patch]
    ::hipla::faultcopy::check $root [file join $root signoff column8.toml] $fault [file join $work own_config]
} -returnCodes error -match glob -result {*own_config: no report*signoff/nothing_here.limits.toml*}

# Name configuration paths
test faultcopy-4.1 {a path inside the project is named from the root} -body {
    list [::hipla::faultcopy::relative $root signoff/column8.toml] \
        [::hipla::faultcopy::relative $root [file join $root signoff column8.toml]] \
        [::hipla::faultcopy::relative $root [file join $root signoff .. signoff column8.toml]]
} -result {signoff/column8.toml signoff/column8.toml signoff/column8.toml}

test faultcopy-4.2 {an absolute path outside the project fails} -body {
    ::hipla::faultcopy::relative $root [file join [file dirname $root] column8.toml]
} -returnCodes error -match glob -result {fault-copies: */column8.toml is outside the project at *}

test faultcopy-4.3 {a relative path that leaves the project fails} -body {
    ::hipla::faultcopy::relative $root ../signoff/column8.toml
} -returnCodes error -match glob -result {fault-copies: ../signoff/column8.toml is outside the project at *}

test faultcopy-4.4 {a folder that only shares the project's name as a prefix is outside} -body {
    ::hipla::faultcopy::relative $root ${root}_other/signoff/column8.toml
} -returnCodes error -match glob -result {fault-copies: *_other/signoff/column8.toml is outside the project at *}

test faultcopy-4.5 {the command refuses a configuration outside the project before any copy} -body {
    set code [catch {exec tclsh [file join $root bin hipla] fault-copies /tmp/column8.toml 2>@1} output]
    list $code $output
} -match glob -result {1 {hipla: fault-copies: /tmp/column8.toml is outside the project at *}}

# Judge reports
test faultcopy-3.1 {a report with DRC and LVS passing passes} -body {
    ::hipla::faultcopy::judge [case report_pass.json] sample
} -result {sample: drc and lvs pass on the patched copy}

test faultcopy-3.2 {a DRC failure fails and lists its items} -body {
    ::hipla::faultcopy::judge [case report_drc_fail.json] sample
} -returnCodes error -match glob -result {*sample: the patched copy fails DRC or LVS (drc is fail)*m1.2 spacing*}

test faultcopy-3.3 {a report without LVS fails} -body {
    ::hipla::faultcopy::judge [case report_no_lvs.json] sample
} -returnCodes error -match glob -result {*sample: *report_no_lvs.json has no checks.lvs.status}

test faultcopy-3.4 {a report that is not JSON fails} -body {
    ::hipla::faultcopy::judge [case report_not_json.json] sample
} -returnCodes error -match glob -result {*sample: cannot parse *report_not_json.json as JSON*}

test faultcopy-3.5 {a missing report fails} -body {
    ::hipla::faultcopy::judge [case report_nothing_here.json] sample
} -returnCodes error -match glob -result {*sample: no report *report_nothing_here.json}

test faultcopy-3.6 {text after the object fails} -body {
    ::hipla::faultcopy::decode {{"verdict": "PARTIAL"} trailing}
} -returnCodes error -result {not a JSON object}

test faultcopy-3.7 {a second value fails} -body {
    ::hipla::faultcopy::decode {{"verdict": "PARTIAL"} {"verdict": "FAIL"}}
} -returnCodes error -result {2 JSON values instead of one}

cleanupTests
