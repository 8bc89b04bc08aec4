# Ranking tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require hipla::rank

configure -verbose {start pass skip body error}
configure {*}$argv

source [file join $root tests scores.tcl]

# Compute margins
test rank-1.1 {a lower bound just past its limit on either side} -body {
    list [format %.4f [::hipla::rank::margin 45.09 min 45]] [format %.4f [::hipla::rank::margin 44.91 min 45]]
} -result {0.0020 -0.0020}

test rank-1.2 {an upper bound just past its limit on either side} -body {
    list [format %.4f [::hipla::rank::margin 89.82 max 90]] [format %.4f [::hipla::rank::margin 90.18 max 90]]
} -result {0.0020 -0.0020}

test rank-1.3 {a negative limit is taken by its size} -body {
    format %.2f [::hipla::rank::margin -1.5 min -2]
} -result 0.25

test rank-1.4 {a zero limit has no relative margin} -body {
    ::hipla::rank::margin 1 max 0
} -returnCodes error -result {size: a limit of zero has no relative margin}

test rank-1.5 {a figure that is not a number fails} -body {
    ::hipla::rank::margin nan max 90
} -returnCodes error -result {size: the value 'nan' is not a number}

test rank-1.6 {an unknown bound fails} -body {
    ::hipla::rank::margin 1 above 2
} -returnCodes error -result {size: unknown bound 'above' (min or max)}

# Rank scores
test rank-2.1 {the least margin is found with unequal values in both orders} -body {
    set first {row slope_min corner ss_cold margin 0.08}
    set second {row slope_max corner ss_hot margin 0.13}
    list [dict get [::hipla::rank::least [list $first $second]] row] \
        [dict get [::hipla::rank::least [list $second $first]] row]
} -result {slope_min slope_min}

test rank-2.2 {of equal margins the first is the least} -body {
    dict get [::hipla::rank::least {{row a margin 0.1} {row b margin 0.1}}] row
} -result a

test rank-2.3 {no margins fail} -body {
    ::hipla::rank::least {}
} -returnCodes error -result {size: no margins to take the least of}

test rank-2.4 {without an admitted candidate, one that meets the constraints comes closer, in both orders} -body {
    set kept {ok 1 least 0.05}
    set broken {ok 0 least 0.30}
    list [::hipla::rank::closer $kept $broken] [::hipla::rank::closer $broken $kept]
} -result {1 0}

test rank-2.5 {without an admitted candidate, the greater least margin comes closer, in both orders} -body {
    set lower {ok 1 least -0.08}
    set higher {ok 1 least -0.01}
    list [::hipla::rank::closer $higher $lower] [::hipla::rank::closer $lower $higher] \
        [::hipla::rank::closer $lower $lower]
} -result {1 0 0}

test rank-2.6 {the score leaves the area out and falls to a broken constraint} -body {
    set entries {
        {row slope_min corner tt margin 0.30 kind row}
        {row area corner tt margin 0.10 kind row}
        {row keeper_high corner ss_cold margin -0.05 kind constraint}
    }
    set score [::hipla::rank::score $entries]
    set kept [::hipla::rank::score [lrange $entries 0 1]]
    list [dict get $score ok] [dict get $score worst row] [dict get $kept ok] [dict get $kept least]
} -result {0 keeper_high 1 0.30}

test rank-2.7 {a candidate just under zero on one row is refused however good its other margins} -body {
    set under [margins_score {-0.001 0.9 0.9 0.9}]
    set plain [margins_score {0.05 0.06 0.07 0.08}]
    list [choose_of [list $under $plain]] [choose_of [list $plain $under]] \
        [::hipla::rank::admitted $under [::hipla::rank::anchor [list $under $plain]]]
} -result {1 0 0}

test rank-2.8 {a constraint just under zero or an area under zero is refused} -body {
    set broken [margins_score {0.2 0.9 0.9 0.9} 0.03 -0.001]
    set plain [margins_score {0.05 0.06 0.07 0.08}]
    set entries [dict get [margins_score {0.2 0.9}] margins]
    set area [::hipla::rank::score [list {row row0 corner tt margin 0.2 kind row band 0.0} \
        {row area corner tt margin -0.01 kind row band 0.0}]]
    list [choose_of [list $broken $plain]] [::hipla::rank::held $area] [choose_of [list $area $plain]]
} -result {1 0 1}

test rank-2.9 {two margin lists that differ only in their second least entry, in both orders} -body {
    set low [margins_score {0.10 0.20 0.40 0.50}]
    set high [margins_score {0.10 0.30 0.40 0.50}]
    list [choose_of [list $low $high]] [choose_of [list $high $low]]
} -result {1 0}

test rank-2.10 {the least margin within the model's error ties and the next margins decide} -body {
    set binding [margins_score {0.110 0.13 0.15 0.20}]
    set roomy [margins_score {0.085 0.13 0.30 0.50}]
    set far [margins_score {0.075 0.13 0.60 0.90}]
    list [choose_of [list $binding $roomy]] [choose_of [list $roomy $binding]] \
        [choose_of [list $binding $far]] [choose_of [list $far $binding]]
} -result {1 0 0 1}

test rank-2.11 {a second margin within its band falls through to the third, in both orders} -body {
    set first [margins_score {0.10 0.21 0.30 0.60}]
    set second [margins_score {0.10 0.20 0.50 0.60}]
    list [choose_of [list $first $second]] [choose_of [list $second $first]]
} -result {1 0}

test rank-2.12 {margins level at every place go to the greater sorted list, in both orders} -body {
    set first [margins_score {0.100 0.20 0.30}]
    set second [margins_score {0.101 0.20 0.30}]
    list [choose_of [list $first $second]] [choose_of [list $second $first]]
} -result {1 0}

test rank-2.13 {without a candidate that holds every margin, the closest ranks first} -body {
    set near [margins_score {-0.01 0.5}]
    set far [margins_score {-0.20 0.9}]
    list [choose_of [list $far $near]] [choose_of [list $near $far]] [::hipla::rank::anchor [list $far $near]]
} -result {1 0 {}}

test rank-2.14 {the anchor is the best held least margin with its band, in both orders} -body {
    set low [margins_score {0.08 0.5} 0.02]
    set high [margins_score {0.11 0.5} 0.04]
    set unheld [margins_score {0.30 0.5} 0.01 -0.1]
    list [::hipla::rank::anchor [list $low $high $unheld]] [::hipla::rank::anchor [list $unheld $high $low]]
} -result {{least 0.11 band 0.04 row row0} {least 0.11 band 0.04 row row0}}

test rank-2.16 {margin lists of different lengths cannot be ranked} -body {
    choose_of [list [margins_score {0.1 0.2}] [margins_score {0.1 0.2 0.3}]]
} -returnCodes error -result {size: the candidates to choose from hold different numbers of margins}

cleanupTests
