# ngspice check tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require hipla::verify

configure -verbose {start pass skip body error}
configure {*}$argv

set cases [file join $root tests cases]
set spec [::hipla::spec::read [file join $root signoff column8.limits.toml]]
set plan [::hipla::plan::build $spec]
source [file join $root tests scores.tcl]

# Judge ngspice runs
test verify-9.1 {the rows of a bench come from the configuration and its limits} -body {
    list [::hipla::verify::bench_rows $root signoff/column8.toml ac] \
        [::hipla::verify::bench_rows $root signoff/column8.toml settle]
} -result {{bandwidth bandwidth_extremes} {settling settling_extremes settling_midrange}}

set limits [::hipla::verify::limits $root signoff/column8.toml]

test verify-9.2 {met rows pass and a missed or an absent row is refused} -body {
    set met {bandwidth {{103.01 {ss_hot sample 7} kHz}}}
    set missed {bandwidth {{103.01 {ss_hot sample 7} kHz}} bandwidth_extremes {{12.5 {ss_hot sample 3} kHz}}}
    list [::hipla::verify::judge $met $limits {bandwidth} 0 {}] \
        [::hipla::verify::judge $missed $limits {bandwidth bandwidth_extremes} 1 {}] \
        [::hipla::verify::judge $met $limits {bandwidth bandwidth_extremes} 0 {}]
} -result {{} {{bandwidth_extremes reads 12.5 kHz at ss_hot sample 3 against at least 20}} {{bandwidth_extremes has no value in spec/values.csv}}}

test verify-9.3 {a values line that cannot be read fails} -body {
    ::hipla::verify::read_values [file join $cases verify_values_garbled.csv]
} -returnCodes error -match glob -result {size: cannot read line 3 of *verify_values_garbled.csv: 'slope_min_extremes,ff_cold sample 39,50.38x3,mV/dec,schematic'}

test verify-9.4 {the least margin in ngspice is found in both orders, leaving out a zero limit} -body {
    set result {}
    foreach name {verify_values.csv verify_values_reversed.csv} {
        set values [::hipla::verify::read_values [file join $cases $name]]
        set worst [::hipla::rank::least [::hipla::verify::entries $values $limits [dict keys $values]]]
        lappend result [dict get $worst row] [format %.4f [dict get $worst margin]]
    }
    set result
} -result {slope_max_extremes 0.1033 slope_max_extremes 0.1033}

test verify-9.5 {a row that the configuration does not hold fails} -body {
    ::hipla::verify::entries {fpn_typical {{1.96 {tt, sigma of 40 samples} mV}}} $limits {fpn_typical}
} -returnCodes error -result {size: row fpn_typical is not in the configuration}

test verify-2.18 {ngspice margins carry the model's error of their row and rank by the same rule} -body {
    set tight {slope_max_extremes {{80.10 {ss_hot sample 3} mV/dec}} settling_midrange {{41.0 {ss_hot sample 1} us}}}
    set roomy {slope_max_extremes {{81.00 {ss_hot sample 3} mV/dec}} settling_midrange {{33.0 {ss_hot sample 1} us}}}
    set scores [lmap values [list $tight $roomy] {
        ::hipla::rank::score [::hipla::verify::entries $values $limits [dict keys $values] $plan]
    }]
    set bands [lmap entry [dict get [lindex $scores 0] margins] {format %.4f [lindex $entry 1]}]
    list $bands [choose_of $scores] [choose_of [lreverse $scores]]
} -result {{0.0107 0.0344} 1 0}

# Read the values file
test verify-10.1 {the worst value is the least for a lower bound and the greatest for an upper one, in both orders} -body {
    set result {}
    foreach name {verify_values.csv verify_values_reversed.csv} {
        set values [::hipla::verify::read_values [file join $cases $name]]
        lappend result [lindex [::hipla::verify::worst $values slope_min_extremes min] 0] \
            [lindex [::hipla::verify::worst $values slope_max_extremes max] 0]
    }
    set result
} -result {50.3853 80.7004 50.3853 80.7004}

test verify-10.2 {a place with a comma inside quotes is one field} -body {
    set values [::hipla::verify::read_values [file join $cases verify_values.csv]]
    dict get $values fpn_extremes
} -result {{3.2855 {ss_hot, sigma of 40 samples} mV}}

test verify-10.3 {a values file with another header fails} -body {
    ::hipla::verify::read_values [file join $cases verify_values_header.csv]
} -returnCodes error -match glob -result {size: *verify_values_header.csv does not begin with the header row,where,value,unit,netlist}

test verify-10.4 {a missing values file fails} -body {
    ::hipla::verify::read_values [file join $cases verify_values_none.csv]
} -returnCodes error -match glob -result {size: signoff wrote no *verify_values_none.csv}

test verify-10.5 {a row just past its limit is refused even where signoff passed it} -body {
    set values {bandwidth {{19.99 {tt sample 1} kHz}}}
    list [::hipla::verify::judge $values $limits {bandwidth} 0 {}] \
        [::hipla::verify::judge {bandwidth {{20.01 {tt sample 1} kHz}}} $limits {bandwidth} 0 {}]
} -result {{{signoff sim passed, but bandwidth reads 19.99 kHz at tt sample 1 against at least 20}} {}}

test verify-10.6 {a failed run with every row met names signoff's last line} -body {
    ::hipla::verify::judge {bandwidth {{103.01 {tt sample 1} kHz}}} $limits {bandwidth} 1 "row bandwidth, met\nrun 3 failed"
} -result {{signoff sim failed: run 3 failed}}

test verify-10.7 {a row whose worst is asked but has no value fails} -body {
    ::hipla::verify::worst {} bandwidth min
} -returnCodes error -result {size: row bandwidth has no value}

test verify-10.8 {a bench whose rows all have zero limits is judged by the exit code alone} -body {
    set values {source_room {{866.9 tt mV}}}
    list [::hipla::verify::judge $values $limits {source_room} 0 {}] \
        [::hipla::verify::judge $values $limits {source_room} 1 "run 2 failed"]
} -result {{} {{signoff sim failed: run 2 failed}}}

cleanupTests
