# Scan tone against the ac gain

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

configure -verbose {start pass skip body error}
configure {*}$argv

# Run on the schematic to keep the test short. doc/column8.md gives the extracted figure.
test scan_gain-1.1 {the 500 pA pixel's scan tone at tt matches the ac gain at 9.9 kHz times the modulation within 10 %} -body {
    puts "scan_gain: tclsh doc/studies/scan_gain.tcl -schematic tt 0"
    set output [exec tclsh [file join $root doc studies scan_gain.tcl] -schematic tt 0 2>@1]
    puts $output
    if {![regexp -line {^amplitude_error = (\S+)$} $output -> error]} {
        error "no amplitude_error in the output"
    }
    expr {abs($error) <= 10.0}
} -result 1

cleanupTests
