# Physical constant tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require hipla::constants
package require hipla::junction
package require hipla::noise

configure -verbose {start pass skip body error}
configure {*}$argv

# Compare a ratio with k/q
proc ratio_agrees {ratio} {
    if {![string is double -strict $ratio]} {
        error "constants: the ratio '$ratio' is not a number"
    }
    set quotient [expr {$::hipla::constants::boltzmann / $::hipla::constants::charge}]
    return [expr {abs($ratio / $quotient - 1.0) <= 1e-10}]
}

# List a module's constants
proc module_constants {name} {
    set path [file join $::root tcl hipla $name.tcl]
    if {![file isfile $path]} {
        error "constants: no module $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set literals [regexp -all -inline {(?:8\.6173\d*|1\.380\d*|1\.602\d*)e-?\d+|273\.15} $text]
    list [lsort -unique $literals] [regexp {package require hipla::constants} $text]
}

# Check the values
test constants-1.1 {k and q are the exact SI values} -body {
    list $::hipla::constants::boltzmann $::hipla::constants::charge $::hipla::constants::kelvin
} -result {1.380649e-23 1.602176634e-19 273.15}

test constants-1.2 {the ratio equals k / q to ten digits} -body {
    puts [format "constants: k/q %.15g, kept ratio %s" \
        [expr {$::hipla::constants::boltzmann / $::hipla::constants::charge}] $::hipla::constants::k_over_q]
    ratio_agrees $::hipla::constants::k_over_q
} -result 1

test constants-1.3 {a ratio just past ten digits from k / q fails, above and below} -body {
    set quotient [expr {$::hipla::constants::boltzmann / $::hipla::constants::charge}]
    list [ratio_agrees [expr {$quotient * (1 + 1.01e-10)}]] [ratio_agrees [expr {$quotient * (1 - 1.01e-10)}]] \
        [ratio_agrees [expr {$quotient * (1 + 0.99e-10)}]] [ratio_agrees [expr {$quotient * (1 - 0.99e-10)}]]
} -result {0 0 1 1}

test constants-1.4 {a garbled ratio fails} -body {
    ratio_agrees 8.617e-5x
} -returnCodes error -result {constants: the ratio '8.617e-5x' is not a number}

# Check the modules
test constants-2.1 {the modules require the constants and define none of their own} -body {
    lmap name {gmid pixel junction noise} {module_constants $name}
} -result {{{} 1} {{} 1} {{} 1} {{} 1}}

test constants-2.2 {a module that is not there fails} -body {
    module_constants nomodule
} -returnCodes error -match glob -result {constants: no module */tcl/hipla/nomodule.tcl}

test constants-2.3 {the junction's thermal voltage is k T / q} -body {
    set junction {name test parameters {level 1 tlevc 1}}
    set vt [dict get [::hipla::junction::adjusted $junction 27] vt]
    set hand [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    puts [format "constants: junction U_T at 27 C %.12g V, hand %.12g V" $vt $hand]
    expr {abs($vt / $hand - 1) < 1e-15}
} -result 1

test constants-2.4 {the hand shot noise is 2 q I with the exact charge} -body {
    set density [dict get [::hipla::noise::hand {n 1.0 gain 1.0 fpd 1e15 fcol 1e15} 1e-9 0.025 1e3] photocurrent]
    set hand [expr {2 * 1.602176634e-19 * 0.025 ** 2 / 1e-9}]
    expr {abs($density / $hand - 1) < 1e-12}
} -result 1

cleanupTests
