# Follower pocket tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require hipla::pocket
package require hipla::params

configure -verbose {start pass skip body error}
configure {*}$argv

set design [::hipla::params::read [file join $root design column8.params]]

# Compare lists of figures within a relative tolerance
proc near {values expected} {
    if {[llength $values] != [llength $expected]} {
        return "[llength $values] values for [llength $expected]"
    }
    foreach value $values number $expected {
        if {abs($value - $number) > 1e-12 * abs($number)} {
            return "$values against $expected"
        }
    }
    return match
}

proc junction_of {follower} {
    set pocket [::hipla::pocket::junction [dict create follower $follower]]
    list [dict get $pocket area] [dict get $pocket perim]
}

# Check against hand values
test pocket-1.1 {the committed 1 / 2 um follower gives the hand half sizes} -body {
    set follower [dict get $design follower]
    puts "pocket: committed follower $follower, half sizes [::hipla::pocket::hole $follower]"

    # Half length along x 2 / 2 + 0.98 + 0.12 = 2.1
    # Half width along y 1 / 2 + 0.895 + 0.105 = 1.5
    list $follower [near [::hipla::pocket::hole $follower] {2.1 1.5}]
} -result {{w 1 l 2} match}

test pocket-1.2 {the committed follower gives the hand area and perimeter} -body {
    set pocket [::hipla::pocket::junction $design]
    puts "pocket: committed area [dict get $pocket area] um2, perimeter [dict get $pocket perim] um"

    # Area 4 * 2.1 * 1.5 = 12.6 um2, perimeter 4 * (2.1 + 1.5) = 14.4 um
    near [list [dict get $pocket area] [dict get $pocket perim]] {12.6 14.4}
} -result match

test pocket-1.3 {length and width keep their axes, in both orders} -body {
    # 3 x 0.5 um: 0.25 + 1.1 = 1.35 by 1.5 + 1.0 = 2.5, area 13.5, perimeter 15.4
    # 0.5 x 3 um: 1.5 + 1.1 = 2.6 by 0.25 + 1.0 = 1.25, area 13.0, perimeter 15.4
    list [near [::hipla::pocket::hole {w 3 l 0.5}] {1.35 2.5}] [near [junction_of {w 3 l 0.5}] {13.5 15.4}] \
        [near [::hipla::pocket::hole {w 0.5 l 3}] {2.6 1.25}] [near [junction_of {w 0.5 l 3}] {13.0 15.4}]
} -result {match match match match}

# Refuse missing and garbled followers
test pocket-2.1 {a follower without its length fails} -body {
    ::hipla::pocket::hole {w 1}
} -returnCodes error -match glob -result {pocket: *'l'*}

test pocket-2.2 {parameters without a follower fail} -body {
    ::hipla::pocket::junction [dict remove $design follower]
} -returnCodes error -match glob -result {pocket: *follower*}

test pocket-2.3 {a length with a unit suffix fails} -body {
    ::hipla::pocket::hole {w 1 l 2u}
} -returnCodes error -match glob -result {pocket: *'2u'*}

test pocket-2.4 {a zero length fails} -body {
    ::hipla::pocket::hole {w 1 l 0}
} -returnCodes error -match glob -result {pocket: *'0'*}

test pocket-2.5 {a small positive length passes and a negative width fails} -body {
    list [near [::hipla::pocket::hole {w 1 l 0.001}] {1.1005 1.5}] \
        [catch {::hipla::pocket::hole {w -1 l 2}} message] $message
} -result {match 1 {pocket: the follower's 'w' must be a positive number, got '-1'}}

test pocket-2.6 {a follower without its width fails} -body {
    ::hipla::pocket::hole {l 2}
} -returnCodes error -result {pocket: the follower 'l 2' has no 'w'}

test pocket-2.7 {a hex width, which Tcl reads as a number, fails} -body {
    ::hipla::pocket::hole {w 0x1 l 2}
} -returnCodes error -result {pocket: the follower's 'w' must be a positive number, got '0x1'}

test pocket-2.8 {a follower that is not a dict fails} -body {
    ::hipla::pocket::junction {follower {w 1 l}}
} -returnCodes error -result {pocket: the follower 'w 1 l' is not a dict of w, l}

test pocket-2.9 {parameters that are not a dict fail} -body {
    ::hipla::pocket::junction {follower}
} -returnCodes error -result {pocket: the parameters have no follower}

cleanupTests
