# Parameter file tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require hipla::params

configure -verbose {start pass skip body error}
configure {*}$argv

proc case {name} {
    return [file join $::root tests cases $name.params]
}

# Committed design
test params-1.1 {design/column8.params parses} -body {
    set params [::hipla::params::read [file join $root design column8.params]]
    list [dict get $params photodiode width] [dict get $params mirror ratio] [dict get $params ibias]
} -result {20 1 2e-6}

# Missing and unknown keys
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

# Garbled values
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

# Unreadable and malformed files
test params-4.1 {a missing file fails} -body {
    ::hipla::params::read [case no_such_file]
} -returnCodes error -match glob -result {*cannot read*no_such_file.params}

test params-4.2 {a text that is not a dict fails} -body {
    ::hipla::params::read [case not_dict]
} -returnCodes error -match glob -result {*not a Tcl dict*}

test params-4.3 {a folder given as the file is named} -body {
    ::hipla::params::read [file join $root tests cases]
} -returnCodes error -match glob -result {*tests/cases*}

# Size limits
test params-5.1 {a zero width fails} -body {
    ::hipla::params::read [case zero_width]
} -returnCodes error -match regexp -result {key 'photodiode\.width' must be a positive number, got '0'}

test params-5.2 {a negative length fails} -body {
    ::hipla::params::read [case negative_length]
} -returnCodes error -match regexp -result {key 'select\.l' must be a positive number, got '-0\.15'}

test params-5.3 {a zero bias current fails} -body {
    ::hipla::params::read [case zero_ibias]
} -returnCodes error -match glob -result {*key 'ibias' must be a positive number*}

# Mirror ratio
test params-6.1 {a zero mirror ratio fails} -body {
    ::hipla::params::read [case ratio_zero]
} -returnCodes error -match glob -result {*key 'mirror.ratio'*'0'}

test params-6.2 {a fractional mirror ratio fails} -body {
    ::hipla::params::read [case ratio_fraction]
} -returnCodes error -match glob -result {*key 'mirror.ratio' must be a whole number*'1.5'}

test params-6.3 {a ratio of three passes} -body {
    dict get [::hipla::params::read [case variant]] mirror ratio
} -result 3

cleanupTests
