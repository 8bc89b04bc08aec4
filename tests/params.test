# Parameter file tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require hipla::params
package require hipla::netlist
package require hipla::spice

configure -verbose {start pass skip body error}
configure {*}$argv

proc case {name} {
    return [file join $::root tests cases $name.params]
}

# Check the committed design
# Take the expected values from the file's own lines, so that a re-size keeps
# the test true.
set committed [::hipla::spice::slurp [file join $root design column8.params]]
regexp -line {^photodiode \{width (\S+) } $committed -> committed_width
regexp -line {^mirror \{.* ratio (\S+)\}$} $committed -> committed_ratio
regexp -line {^ibias (\S+)$} $committed -> committed_ibias

test params-1.1 {design/column8.params parses with its predicted section} -body {
    set params [::hipla::params::read [file join $root design column8.params]]
    list [dict get $params photodiode width] [dict get $params mirror ratio] [dict get $params ibias] \
        [dict exists $params predicted slope_max_extremes ss_hot margin]
} -result [list $committed_width $committed_ratio $committed_ibias 1]

# Refuse missing and unknown keys
test params-2.1 {a missing top-level key is named} -body {
    ::hipla::params::read [case missing_key]
} -returnCodes error -match glob -result {*missing key 'ibias'*}

test params-2.2 {a missing field is named} -body {
    ::hipla::params::read [case missing_field]
} -returnCodes error -match glob -result {*missing key 'load.l'*}

test params-2.3 {an empty text is missing its first key} -body {
    ::hipla::params::parse ""
} -returnCodes error -match glob -result {*missing key 'photodiode'*}

test params-2.4 {an unknown top-level key is named} -body {
    ::hipla::params::read [case unknown_key]
} -returnCodes error -match glob -result {*unknown key 'cascode'*}

test params-2.5 {an unknown field is named} -body {
    ::hipla::params::read [case unknown_field]
} -returnCodes error -match glob -result {*unknown key 'follower.nf'*}

test params-2.6 {a repeated key fails} -body {
    ::hipla::params::read [case repeated_key]
} -returnCodes error -match glob -result {*'load'*}

# Refuse garbled values
test params-3.1 {a size with a unit suffix is named} -body {
    ::hipla::params::read [case garbled_size]
} -returnCodes error -match regexp -result {key 'select\.w' .*'1u'}

test params-3.2 {a bias current with a unit suffix is named} -body {
    ::hipla::params::read [case garbled_ibias]
} -returnCodes error -match regexp -result {key 'ibias' .*'2uA'}

test params-3.3 {a size that is not a number fails} -body {
    ::hipla::params::read [case nan_width]
} -returnCodes error -match glob -result {*'photodiode.width'*}

test params-3.4 {an infinite size fails} -body {
    ::hipla::params::read [case inf_width]
} -returnCodes error -match glob -result {*'photodiode.width'*}

test params-3.5 {a field that is not a dict is named} -body {
    ::hipla::params::read [case load_number]
} -returnCodes error -match glob -result {*key 'load' is not a dict*}

# Refuse unreadable and malformed files
test params-4.1 {a missing file fails} -body {
    ::hipla::params::read [case no_such_file]
} -returnCodes error -match glob -result {*cannot read*no_such_file.params}

test params-4.2 {a text that is not a dict fails} -body {
    ::hipla::params::read [case not_dict]
} -returnCodes error -match glob -result {*not a Tcl dict*}

test params-4.3 {a folder given as the file is named} -body {
    ::hipla::params::read [file join $root tests cases]
} -returnCodes error -match glob -result {*tests/cases*}

# Check the size limits
test params-5.1 {a zero width fails} -body {
    ::hipla::params::read [case zero_width]
} -returnCodes error -match regexp -result {key 'photodiode\.width' must be a positive number, got '0'}

test params-5.2 {a negative length fails} -body {
    ::hipla::params::read [case negative_length]
} -returnCodes error -match regexp -result {key 'select\.l' must be a positive number, got '-0\.15'}

test params-5.3 {a zero bias current fails} -body {
    ::hipla::params::read [case zero_ibias]
} -returnCodes error -match glob -result {*key 'ibias' must be a positive number*}

test params-5.4 {a width with a leading zero fails, because Tcl reads 010 as 8} -body {
    set text [string map {{load {w 14 l 1}} {load {w 014 l 1}}} [::hipla::spice::slurp [file join $root design column8.params]]]
    ::hipla::params::parse $text
} -returnCodes error -match glob -result {*key 'load.w' must be a positive number, got '014'}

test params-5.5 {a width past the double range fails, and the largest plain values pass} -body {
    list [::hipla::params::positive 1e400] [::hipla::params::positive 1e299] [::hipla::params::positive 0.42] \
        [::hipla::params::positive 10.5] [::hipla::params::positive 0] [::hipla::params::positive 0x10]
} -result {0 1 1 1 0 0}

# Check the mirror ratio
test params-6.1 {a zero mirror ratio fails} -body {
    ::hipla::params::read [case ratio_zero]
} -returnCodes error -match glob -result {*key 'mirror.ratio'*'0'}

test params-6.2 {a fractional mirror ratio fails} -body {
    ::hipla::params::read [case ratio_fraction]
} -returnCodes error -match glob -result {*key 'mirror.ratio' must be a whole number*'1.5'}

test params-6.3 {a ratio of three passes} -body {
    dict get [::hipla::params::read [case variant]] mirror ratio
} -result 3

# Check the predicted section
test params-7.1 {a predicted section passes with a negative margin and a comment inside} -body {
    set params [::hipla::params::read [case size_predicted]]
    list [dict get $params predicted slope_min_extremes ss_cold margin] \
        [dict get $params predicted headroom tt margin] [dict size [dict get $params predicted]]
} -result {0.0844 -0.0125 3}

test params-7.2 {a predicted figure with a unit suffix fails} -body {
    ::hipla::params::read [case size_predicted_garbled]
} -returnCodes error -match glob -result {*key 'predicted.slope_min.tt.figure' must be a number, got '61.05mV'}

test params-7.3 {a predicted margin that is not a number fails} -body {
    ::hipla::params::read [case size_predicted_nan]
} -returnCodes error -match glob -result {*key 'predicted.fpn.tt.margin' must be a number, got 'nan'}

test params-7.4 {a predicted entry without its margin fails} -body {
    ::hipla::params::read [case size_predicted_no_margin]
} -returnCodes error -match glob -result {*missing key 'predicted.slope_min.tt.margin'}

test params-7.5 {an unknown field in a predicted entry fails} -body {
    ::hipla::params::read [case size_predicted_unknown_field]
} -returnCodes error -match glob -result {*unknown key 'predicted.slope_min.tt.sigma'}

test params-7.6 {a predicted row that is not a dict of corners fails} -body {
    ::hipla::params::read [case size_predicted_not_dict]
} -returnCodes error -match glob -result {*key 'predicted.slope_min' is not a dict of corners}

test params-7.7 {an empty predicted section fails} -body {
    ::hipla::params::parse "[::hipla::spice::slurp [case variant]]\npredicted {}\n"
} -returnCodes error -match glob -result {*key 'predicted' is not a dict of rows}

test params-7.8 {the netlist ignores the predicted section} -body {
    set plain [::hipla::params::read [case size_predicted]]
    set netlist [::hipla::netlist::logpixel $plain x]
    dict unset plain predicted
    expr {$netlist eq [::hipla::netlist::logpixel $plain x]}
} -result 1

# Written parameter files
test params-8.1 {the sizes text parses and keeps the sizes alone} -body {
    set params [::hipla::params::read [file join $root design column8.params]]
    set text [::hipla::params::sizes_text $params "# Candidate"]
    set parsed [::hipla::params::parse $text]
    list [lindex [split $text \n] 0] [expr {[dict get $parsed load] eq [dict get $params load]}] \
        [dict exists $parsed predicted]
} -result {{# Candidate} 1 0}

test params-8.2 {the predicted text groups entries by row and parses back} -body {
    set params [::hipla::params::read [file join $root design column8.params]]
    set entries {
        {row slope_min corner tt figure 61.04884 held 61.0322 margin 0.356271}
        {row slope_max corner tt figure 68.5 held 68.43 margin 0.2397}
        {row slope_min corner ss_hot figure 55.2 held 55.1 margin 0.2244}
    }
    set parsed [::hipla::params::parse [::hipla::params::predicted_text $params "# Test" {{one note}} $entries]]
    list [dict keys [dict get $parsed predicted]] [dict get $parsed predicted slope_min ss_hot]
} -result {{slope_min slope_max} {figure 55.2 held 55.1 margin 0.2244}}

test params-8.3 {numbers take four significant figures in plain text} -body {
    list [::hipla::params::number 61.04884] [::hipla::params::number 0.000123456] \
        [::hipla::params::number 123456.7] [::hipla::params::number 1.23456e-6] [::hipla::params::number 45]
} -result {61.05 0.0001235 123456.7 0.000001 45}

cleanupTests
