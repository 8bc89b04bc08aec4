# Expression reader tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require hipla::expr
package require hipla::spec

configure -verbose {start pass skip body error}
configure {*}$argv

set kit [::hipla::kit::root]
set spec [::hipla::spec::read [file join $root signoff column8.limits.toml]]
set tt [::hipla::spec::corner $spec tt]

# Evaluate expressions
proc value_of {text {scope {{}}}} {
    ::hipla::expr::evaluate [::hipla::expr::expression $scope $text test:1 value]
}

test expr-1.1 {operators, powers and scale suffixes} -body {
    lmap text {{2 * 3 ** 2 - 4 / 8} {1u * 1meg} {-(2 + 1)} {25mil / 25.4} {3.3e-3k}} {
        format %.6g [value_of $text]
    }
} -result {17.5 1 -3 2.5e-05 3.3}

test expr-1.2 {functions and names from outer layers} -body {
    value_of {max(a, 2) + sqrt(b) + log(exp(1))} [list {a {1 test:2}} {b {16 test:3}}]
} -result 7.0

test expr-1.3 {an inner name hides an outer one, and an outer value sees only its own layer} -body {
    value_of {a + c} [list {a {1 test:2}} {a {10 test:3} c {a test:4}}]
} -result 11.0

test expr-1.4 {draws have their own spread and one draw serves every use of its parameter} -body {
    set scope [list {x {{agauss(1, 0.2, 2)} test:2} y {{gauss(2, 0.1, 1)} test:3}}]
    lmap text {x y {x - x}} {
        lmap value [::hipla::expr::spread [::hipla::expr::expression $scope $text test:1 value]] {
            format %.6g $value
        }
    }
} -result {{1 0.1} {2 0.2} {0 0}}

test expr-1.5 {a draw inside a curve is refused} -body {
    ::hipla::expr::spread [::hipla::expr::expression {{}} {exp(agauss(0, 1, 1))} test:1 value]
} -returnCodes error -match glob -result {junction: * is not linear in the draw value:1}

test expr-1.6 {unknown names, functions and suffixes fail} -body {
    lmap text {{a + 1} {erf(1)} {3x} {1 +} {2 $ 3}} {
        catch {value_of $text} message
        set message
    }
} -result {{junction: no parameter a, which value at test:1 needs} {junction: unknown function erf in 'erf(1)' at test:1} {junction: cannot read the number '3x' in '3x' at test:1} {junction: cannot read '1 +' at test:1} {junction: cannot read '$ 3' in '2 $ 3' at test:1}}

test expr-1.7 {a parameter that refers to itself fails} -body {
    value_of a [list {a {{b + 1} test:2} b {{a * 2} test:3}}]
} -returnCodes error -result {junction: a depends on itself}

test expr-1.8 {a value that depends on a node voltage fails} -body {
    value_of {2 * v(a, b)}
} -returnCodes error -result {junction: value at test:1 depends on a node voltage or current}

test expr-1.9 {a domain error fails} -body {
    value_of {sqrt(-1)}
} -returnCodes error -match glob -result {junction: cannot evaluate sqrt((-1.0)) (domain error*}

# Read lines and scopes
test expr-2.1 {continuations join, comments drop and each part keeps its physical line} -body {
    set lines [::hipla::expr::logical_lines "A = 1\n+ B = 2 ; note\n* comment\nC = 3\n" test 10]
    list $lines [::hipla::expr::place test [lindex $lines 0 1] 6]
} -result {{{{a = 1 b = 2} {0 10 6 11}} {{c = 3} {0 13}}} test:11}

test expr-2.2 {a continuation with no line before it fails} -body {
    ::hipla::expr::logical_lines "+ a = 1\n" test
} -returnCodes error -result {junction: continuation with no line before it at test:1}

test expr-2.3 {a line splits into words and pairs, a quoted value into brackets} -body {
    ::hipla::expr::split_line [list ".param a = 1 b = '2 * a'" {0 1}] test
} -result {.param {a {1 test:1} b {{(2 * a)} test:1}}}

test expr-2.4 {a pair without a value fails at its line} -body {
    ::hipla::expr::split_line [list ".param a = 1 b =" {0 1 13 2}] test
} -returnCodes error -result {junction: b has no value at test:2}

test expr-2.5 {an unknown kit file fails} -body {
    ::hipla::expr::corner_files $kit $tt [dict create nofile x.spice]
} -returnCodes error -result {junction: no kit file is called nofile}

test expr-2.6 {an override the subcircuit does not have fails} -body {
    ::hipla::expr::scope {name cell path test parameters {w {1 test:1}}} {} {l 2}
} -returnCodes error -result {junction: cell has no parameter l}

test expr-2.7 {an override replaces the subcircuit's own value} -body {
    set scope [::hipla::expr::scope {name cell path test parameters {w {1 test:1}}} {} {w 2}]
    ::hipla::expr::evaluate [::hipla::expr::expression $scope {3 * w} test:2 value]
} -result 6.0

cleanupTests
