# Sizing plan tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require hipla::plan

configure -verbose {start pass skip body error}
configure {*}$argv

set cases [file join $root tests cases]
set spec [::hipla::spec::read [file join $root signoff column8.limits.toml]]
set plan [::hipla::plan::build $spec]

# Plan rows and points
test plan-5.1 {the limits file gives 13 rows at 5 corners and 4 inner temperatures} -body {
    set points [dict get $plan points]
    list [llength [dict get $plan rows]] [dict keys $points] [dict get $plan skipped]
} -result {13 {tt ss_hot_vdd1.8 ss_cold_vdd1.8 ff_cold_vdd1.8 ff_hot_vdd1.8 ss_hot ss_cold ff_cold ff_hot ss_hot_t0 ss_hot_t27 ss_hot_t45 ss_hot_t60} {predict_slope predict_bandwidth scan_windows scan_missed model_vout model_bandwidth noise psrr}}

test plan-5.2 {an inner temperature takes the slow corner at its own temperature} -body {
    set corner [dict get $plan points ss_hot_t45 corner]
    list [dict get $corner process] [dict get $corner vdd] [dict get $corner temp] [dict get $corner res] \
        [dict get $plan points ss_hot_t45 figures]
} -result {ss 1.62 45 high settling}

test plan-5.3 {a row in another unit than the model's fails} -body {
    ::hipla::plan::build [::hipla::spec::read [file join $cases size_wrong_unit.limits.toml]]
} -returnCodes error -result {size: row bandwidth gives its limit in 'Hz', and the model predicts ac.f3db in kHz}

test plan-5.4 {a slope window that no load can meet names the row before any search} -body {
    ::hipla::plan::check_windows [::hipla::plan::build [::hipla::spec::read \
        [file join $cases size_empty_window.limits.toml]]]
} -returnCodes error -match glob -result {size: row slope_max allows at most 30 mV/dec and row slope_min needs at least 45 mV/dec at tt, so no load can meet slope_max*}

test plan-5.5 {the locked window passes the check} -body {
    ::hipla::plan::check_windows $plan
} -result {}

# Scale the model error
test plan-2.15 {the model's error of a figure in margin units, and an unknown figure fails} -body {
    list [format %.4f [::hipla::plan::error_band slope_max 80.0 90]] \
        [catch {::hipla::plan::error_band vout 1.0 2.0} message] $message
} -result {0.0107 1 {size: no model error is known for the figure vout}}

# Hold figures
test plan-6.1 {a lower bound with samples is held three sigma down, times the slope factor} -body {
    set row {figure slope_min bound min samples 40 scale 1.0}
    format %.4f [::hipla::plan::hold $row 60.0 0.5]
} -result [format %.4f [expr {(60.0 - 3 * 0.5) * $::hipla::plan::slope_factor}]]

test plan-6.2 {an upper bound with samples is held three sigma up, in the row's unit} -body {
    set row {figure settling bound max samples 40 scale 1e6}
    format %.3f [::hipla::plan::hold $row 30.0 1e-6]
} -result [format %.3f [expr {33.0 * $::hipla::plan::settle_factor}]]

test plan-6.3 {a row without samples is held at its figure} -body {
    ::hipla::plan::hold {figure supply bound max samples 0 scale 1e6} 2.5 1e-7
} -result 2.5

# Refuse rows
proc one_row {change} {
    set row [lindex [dict get $::spec spec] 0]
    set row [dict merge $row $change]
    return [dict replace $::spec spec [list $row]]
}

test plan-7.1 {a row with both bounds fails} -body {
    ::hipla::plan::build [one_row {max 90}]
} -returnCodes error -result {size: row slope_min needs exactly one of min and max}

test plan-7.2 {a garbled limit fails} -body {
    ::hipla::plan::build [one_row {min 4x5}]
} -returnCodes error -result {size: row slope_min has the limit '4x5'}

test plan-7.3 {a row that sweeps another parameter fails} -body {
    ::hipla::plan::build [one_row {at {iph {1e-9 2e-9}}}]
} -returnCodes error -result {size: row slope_min sweeps 'iph', which the model does not}

cleanupTests
