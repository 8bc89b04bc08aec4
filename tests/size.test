# Sizing search tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require hipla::size

configure -verbose {start pass skip body error}
configure {*}$argv

set cases [file join $root tests cases]
set run [file join $root build run size]
set tables [file join $root build tables]
set hipla [file join $root bin hipla]
set spec [::hipla::spec::read [file join $root signoff column8.limits.toml]]
set plan [::hipla::size::plan $spec]
set start [::hipla::size::sizes $::hipla::size::start]
set committed [::hipla::size::sizes [::hipla::params::read [file join $root design column8.params]]]
set slope_factor $::hipla::size::slope_factor

proc fresh {name} {
    set folder [file join $::run $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Stand-in for the model: slopes that follow the load's size, comfortable
# figures elsewhere, in the model's SI units
proc stub {params point} {
    set length [dict get $params load l]
    set width [dict get $params load w]
    set low [expr {48.0 + 4.0 * log($length) / log(2.0)}]
    set high [expr {80.0 + 3.0 * log($length) / log(2.0) - 6.0 * log($width / 10.0) / log(2.0)}]
    set figures [dict create slope_min [list value $low sigma 0.01] slope_max [list value $high sigma 0.01] \
        bandwidth {value 100e3 sigma 10} fpn {value 2e-3 sigma 0.0} settling {value 25e-6 sigma 1e-9} \
        supply {value 5e-6 sigma 0.0} area {value 1440.0 sigma 0.0} headroom {value 0.4 limit 0.15} \
        keeper {low 20e-9 high 30e-9}]
    set result {}
    foreach figure [dict get $point figures] {
        dict set result $figure [dict get $figures $figure]
    }
    return $result
}

# Search axes held to the load's size, with every other axis fixed at the start,
# and the stand-in's slopes taken as they are
proc load_axes {} {
    set ::hipla::size::slope_factor 1.0
    set axes {}
    dict for {axis range} $::hipla::size::axes {
        set value [::hipla::size::get $::start $axis]
        dict set axes $axis [list $value $value]
    }
    dict set axes load.w {8 14.14}
    dict set axes load.l {0.5 2}
    return $axes
}

# Margins
test size-1.1 {a lower bound just past its limit on either side} -body {
    list [format %.4f [::hipla::size::margin 45.09 min 45]] [format %.4f [::hipla::size::margin 44.91 min 45]]
} -result {0.0020 -0.0020}

test size-1.2 {an upper bound just past its limit on either side} -body {
    list [format %.4f [::hipla::size::margin 89.82 max 90]] [format %.4f [::hipla::size::margin 90.18 max 90]]
} -result {0.0020 -0.0020}

test size-1.3 {a negative limit is taken by its size} -body {
    format %.2f [::hipla::size::margin -1.5 min -2]
} -result 0.25

test size-1.4 {a zero limit has no relative margin} -body {
    ::hipla::size::margin 1 max 0
} -returnCodes error -result {size: a limit of zero has no relative margin}

test size-1.5 {a figure that is not a number fails} -body {
    ::hipla::size::margin nan max 90
} -returnCodes error -result {size: the value 'nan' is not a number}

test size-1.6 {an unknown bound fails} -body {
    ::hipla::size::margin 1 above 2
} -returnCodes error -result {size: unknown bound 'above' (min or max)}

# Least margin and ranking
test size-2.1 {the least margin is found with unequal values in both orders} -body {
    set first {row slope_min corner ss_cold margin 0.08}
    set second {row slope_max corner ss_hot margin 0.13}
    list [dict get [::hipla::size::least [list $first $second]] row] \
        [dict get [::hipla::size::least [list $second $first]] row]
} -result {slope_min slope_min}

test size-2.2 {of equal margins the first is the least} -body {
    dict get [::hipla::size::least {{row a margin 0.1} {row b margin 0.1}}] row
} -result a

test size-2.3 {no margins fail} -body {
    ::hipla::size::least {}
} -returnCodes error -result {size: no margins to take the least of}

test size-2.4 {without an admitted candidate, one that meets the constraints comes closer, in both orders} -body {
    set kept {ok 1 least 0.05}
    set broken {ok 0 least 0.30}
    list [::hipla::size::closer $kept $broken] [::hipla::size::closer $broken $kept]
} -result {1 0}

test size-2.5 {without an admitted candidate, the greater least margin comes closer, in both orders} -body {
    set lower {ok 1 least -0.08}
    set higher {ok 1 least -0.01}
    list [::hipla::size::closer $higher $lower] [::hipla::size::closer $lower $higher] \
        [::hipla::size::closer $lower $lower]
} -result {1 0 0}

test size-2.6 {the score leaves the area out and falls to a broken constraint} -body {
    set entries {
        {row slope_min corner tt margin 0.30 kind row}
        {row area corner tt margin 0.10 kind row}
        {row keeper_high corner ss_cold margin -0.05 kind constraint}
    }
    set score [::hipla::size::score $entries]
    set kept [::hipla::size::score [lrange $entries 0 1]]
    list [dict get $score ok] [dict get $score worst row] [dict get $kept ok] [dict get $kept least]
} -result {0 keeper_high 1 0.30}

# Ranking by sorted margins
# Score of a candidate from plain margins, each row with the same error band
proc margins_score {margins {band 0.03} {constraint 0.5}} {
    set entries {}
    set index 0
    foreach margin $margins {
        lappend entries [dict create row row$index corner tt margin $margin kind row band $band]
        incr index
    }
    lappend entries [dict create row area corner tt margin 0.1 kind row band 0.0]
    lappend entries [dict create row headroom corner tt margin $constraint kind constraint]
    return [::hipla::size::score $entries]
}

proc choose_of {scores} {
    return [::hipla::size::choose $scores [::hipla::size::anchor $scores]]
}

test size-2.7 {a candidate just under zero on one row is refused however good its other margins} -body {
    set under [margins_score {-0.001 0.9 0.9 0.9}]
    set plain [margins_score {0.05 0.06 0.07 0.08}]
    list [choose_of [list $under $plain]] [choose_of [list $plain $under]] \
        [::hipla::size::admitted $under [::hipla::size::anchor [list $under $plain]]]
} -result {1 0 0}

test size-2.8 {a constraint just under zero or an area under zero is refused} -body {
    set broken [margins_score {0.2 0.9 0.9 0.9} 0.03 -0.001]
    set plain [margins_score {0.05 0.06 0.07 0.08}]
    set entries [dict get [margins_score {0.2 0.9}] margins]
    set area [::hipla::size::score [list {row row0 corner tt margin 0.2 kind row band 0.0} \
        {row area corner tt margin -0.01 kind row band 0.0}]]
    list [choose_of [list $broken $plain]] [::hipla::size::held $area] [choose_of [list $area $plain]]
} -result {1 0 1}

test size-2.9 {two margin lists that differ only in their second least entry, in both orders} -body {
    set low [margins_score {0.10 0.20 0.40 0.50}]
    set high [margins_score {0.10 0.30 0.40 0.50}]
    list [choose_of [list $low $high]] [choose_of [list $high $low]]
} -result {1 0}

test size-2.10 {the least margin within the model's error ties and the next margins decide} -body {
    set binding [margins_score {0.110 0.13 0.15 0.20}]
    set roomy [margins_score {0.085 0.13 0.30 0.50}]
    set far [margins_score {0.075 0.13 0.60 0.90}]
    list [choose_of [list $binding $roomy]] [choose_of [list $roomy $binding]] \
        [choose_of [list $binding $far]] [choose_of [list $far $binding]]
} -result {1 0 0 1}

test size-2.11 {a second margin within its band falls through to the third, in both orders} -body {
    set first [margins_score {0.10 0.21 0.30 0.60}]
    set second [margins_score {0.10 0.20 0.50 0.60}]
    list [choose_of [list $first $second]] [choose_of [list $second $first]]
} -result {1 0}

test size-2.12 {margins level at every place go to the greater sorted list, in both orders} -body {
    set first [margins_score {0.100 0.20 0.30}]
    set second [margins_score {0.101 0.20 0.30}]
    list [choose_of [list $first $second]] [choose_of [list $second $first]]
} -result {1 0}

test size-2.13 {without a candidate that holds every margin, the closest ranks first} -body {
    set near [margins_score {-0.01 0.5}]
    set far [margins_score {-0.20 0.9}]
    list [choose_of [list $far $near]] [choose_of [list $near $far]] [::hipla::size::anchor [list $far $near]]
} -result {1 0 {}}

test size-2.14 {the anchor is the best held least margin with its band, in both orders} -body {
    set low [margins_score {0.08 0.5} 0.02]
    set high [margins_score {0.11 0.5} 0.04]
    set unheld [margins_score {0.30 0.5} 0.01 -0.1]
    list [::hipla::size::anchor [list $low $high $unheld]] [::hipla::size::anchor [list $unheld $high $low]]
} -result {{least 0.11 band 0.04 row row0} {least 0.11 band 0.04 row row0}}

test size-2.15 {the model's error of a figure in margin units, and an unknown figure fails} -body {
    list [format %.4f [::hipla::size::error_band slope_max 80.0 90]] \
        [catch {::hipla::size::error_band vout 1.0 2.0} message] $message
} -result {0.0107 1 {size: no model error is known for the figure vout}}

test size-2.16 {margin lists of different lengths cannot be ranked} -body {
    choose_of [list [margins_score {0.1 0.2}] [margins_score {0.1 0.2 0.3}]]
} -returnCodes error -result {size: the candidates to choose from hold different numbers of margins}

# Stand-in where each ibias step gives 0.0067 of slope margin (0.6 of its band)
# for 0.08 of settling margin: pairwise near-ties would walk up every step
proc walk {params point} {
    set step [expr {round(4.0 * log([dict get $params ibias] / 2e-6) / log(2.0))}]
    set figures [dict create slope_min {value 60.0 sigma 0.0} \
        slope_max [list value [expr {80.0 + 0.6 * $step}] sigma 0.0] \
        bandwidth {value 100e3 sigma 0.0} fpn {value 2e-3 sigma 0.0} \
        settling [list value [expr {(40.0 - 4.0 * $step) * 1e-6}] sigma 0.0] \
        supply {value 5e-6 sigma 0.0} area {value 1440.0 sigma 0.0} headroom {value 0.4 limit 0.15} \
        keeper {low 20e-9 high 30e-9}]
    set result {}
    foreach figure [dict get $point figures] {
        dict set result $figure [dict get $figures $figure]
    }
    return $result
}

test size-2.17 {a chain of near-ties does not walk the least margin down} -body {
    set saved [list $::hipla::size::axes $::hipla::size::slope_factor $::hipla::size::settle_factor]
    set axes {}
    dict for {axis range} $::hipla::size::axes {
        set value [::hipla::size::get $::start $axis]
        dict set axes $axis [list $value $value]
    }
    dict set axes ibias {2e-6 4e-6}
    set ::hipla::size::axes $axes
    set ::hipla::size::slope_factor 1.0
    set ::hipla::size::settle_factor 1.0
    set result [::hipla::size::search $start $plan $tables -evaluator walk -levels {2 1} \
        -report {apply {{line} {puts $line}}}]
    lassign $saved ::hipla::size::axes ::hipla::size::slope_factor ::hipla::size::settle_factor
    set cache [dict get $result cache]
    set best [dict get $cache [dict get $result best]]
    set first [dict get $cache [lindex [::hipla::size::ranked $cache] 0]]
    list [dict get $best params ibias] [format %.4f [dict get $best least]] \
        [expr {[dict get $first params ibias] eq [dict get $best params ibias]}]
} -result {2.38e-6 0.1044 1}

test size-2.19 {a step never returns to a point the search has stood on} -body {
    set cache [dict create a [margins_score {0.10 0.20 0.30}] b [margins_score {0.10 0.20 0.60}] \
        c [margins_score {0.10 0.20 0.50}]]
    set anchor [::hipla::size::cache_anchor $cache]
    list [::hipla::size::step_choice $cache c {b a} {a c} $anchor] \
        [::hipla::size::step_choice $cache c {b a} {a b c} $anchor] \
        [::hipla::size::step_choice $cache a {b c} {a} $anchor]
} -result {0 -1 0}

test size-2.18 {ngspice margins carry the model's error of their row and rank by the same rule} -body {
    set tight [dict create slope_max_extremes {met {80.10 mV/dec (at most 90) at ss_hot sample 3}} \
        settling_midrange {met {41.0 us (at most 50) at ss_hot sample 1}}]
    set roomy [dict create slope_max_extremes {met {81.00 mV/dec (at most 90) at ss_hot sample 3}} \
        settling_midrange {met {33.0 us (at most 50) at ss_hot sample 1}}]
    set scores [lmap rows [list $tight $roomy] {
        ::hipla::size::score [::hipla::size::checked_entries $rows $plan]
    }]
    set bands [lmap entry [dict get [lindex $scores 0] margins] {format %.4f [lindex $entry 1]}]
    list $bands [choose_of $scores] [choose_of [lreverse $scores]]
} -result {{0.0107 0.0344} 1 0}

# Grid
test size-3.0 {the search starts from the hand-picked sizes} -body {
    expr {[::hipla::size::key $start] eq [::hipla::size::key [::hipla::params::read \
        [file join $cases size_hand_picked.params]]]}
} -result 1

# Bounds of the search's follower.l axis, and its grid nodes 1, 1.4, 2, 2.8 and 4 um
lassign [dict get $::hipla::size::axes follower.l] follower_low follower_high

test size-3.1 {a length ladder holds its bounds and the start, on the kit's 0.005 um grid} -body {
    set ladder [::hipla::size::ladder follower.l 1]
    set off 0
    foreach value $ladder {
        if {abs($value / 0.005 - round($value / 0.005)) > 1e-6} {
            incr off
        }
    }
    list [lindex $ladder 0] [lindex $ladder end] [expr {1 in $ladder}] [llength $ladder] $off
} -result [list $follower_low $follower_high 1 5 0]

test size-3.5 {every width and length ladder is exactly the table grid's nodes inside its bounds} -body {
    set wrong {}
    set ladders [::hipla::size::ladders $start]
    dict for {axis range} $::hipla::size::axes {
        if {![regexp {\.(w|l)$} $axis -> kind]} continue
        lassign $range low high
        set nodes [expr {$kind eq "w" ? $::hipla::gmid::widths : $::hipla::gmid::lengths}]
        set inside [lmap node $nodes {expr {$node >= $low && $node <= $high ? $node : [continue]}}]
        set ladder [dict get $ladders $axis]
        puts "size: $axis ladder $ladder"
        if {[llength $ladder] != [llength $inside]} {
            lappend wrong $axis
            continue
        }
        foreach value $ladder node $inside {
            if {$value != $node} {
                lappend wrong $axis
                break
            }
        }
    }
    list [llength [lsearch -all -regexp [dict keys $ladders] {\.(w|l)$}]] $wrong
} -result {9 {}}

test size-3.6 {a start width off the table grid fails} -body {
    ::hipla::size::ladder follower.w 4.755
} -returnCodes error -result {size: the start value 4.755 of follower.w is not a node of the table grid inside 0.42 to 10 (0.42, 0.55, 0.75, 1, 1.4, 2, 3, 4, 5, 7, 10 um)}

test size-3.7 {the search could read every grid table, 13 by 13 sizes at nine corner points} -body {
    ::hipla::size::table_count $plan [::hipla::size::ladders $start] $start
} -result 1521

test size-3.8 {with the load alone searched the count holds its sizes and the fixed devices'} -body {
    set saved $::hipla::size::axes
    set ::hipla::size::axes [load_axes]
    set ladders [::hipla::size::ladders $start]
    set ::hipla::size::axes $saved
    set ::hipla::size::slope_factor $::slope_factor
    list [dict get $ladders load.w] [dict get $ladders load.l] [::hipla::size::table_count $plan $ladders $start]
} -result {{10 14} {0.5 0.7 1 1.4 2} 117}

test size-3.2 {the select switch keeps at least 4 um and the ratio is whole} -body {
    list [lindex [::hipla::size::ladder select.w 4] 0] [::hipla::size::ladder mirror.ratio 1]
} -result {4 {1 2 3 4}}

test size-3.3 {a start outside an axis fails} -body {
    ::hipla::size::ladder select.w 1
} -returnCodes error -result {size: the start value 1 of select.w lies outside 4 to 10}

test size-3.4 {currents take three significant figures} -body {
    lrange [::hipla::size::ladder ibias 2e-6] 10 13
} -result {1.41e-6 1.68e-6 2e-6 2.38e-6}

# Layout fit
test size-4.1 {the hand-picked sizes fit the pitch and a 20 um load does not} -body {
    list [lindex [::hipla::size::fits $start] 0] \
        [::hipla::size::fits [::hipla::size::put $start load.w 20]]
} -result {1 {0 {layout: logpixel does not fit the pitch with these sizes}}}

test size-4.2 {a load narrower than the follower's gate track does not fit} -body {
    ::hipla::size::fits [::hipla::size::put $start load.w 5]
} -match glob -result {0 {layout: PD track at * misses the load's source strip}}

# Rows and points
test size-5.1 {the limits file gives 13 rows at 5 corners and 4 inner temperatures} -body {
    set points [dict get $plan points]
    list [llength [dict get $plan rows]] [dict keys $points] [dict get $plan skipped]
} -result {13 {tt ss_hot_vdd1.8 ss_cold_vdd1.8 ff_cold_vdd1.8 ff_hot_vdd1.8 ss_hot ss_cold ff_cold ff_hot ss_hot_t0 ss_hot_t27 ss_hot_t45 ss_hot_t60} {predict_slope predict_bandwidth scan_windows scan_missed model_vout model_bandwidth noise psrr}}

test size-5.2 {an inner temperature takes the slow corner at its own temperature} -body {
    set corner [dict get $plan points ss_hot_t45 corner]
    list [dict get $corner process] [dict get $corner vdd] [dict get $corner temp] [dict get $corner res] \
        [dict get $plan points ss_hot_t45 figures]
} -result {ss 1.62 45 high settling}

test size-5.3 {a row in another unit than the model's fails} -body {
    ::hipla::size::plan [::hipla::spec::read [file join $cases size_wrong_unit.limits.toml]]
} -returnCodes error -result {size: row bandwidth gives its limit in 'Hz', and the model predicts ac.f3db in kHz}

test size-5.4 {a slope window that no load can meet names the row before any search} -body {
    ::hipla::size::check_windows [::hipla::size::plan [::hipla::spec::read \
        [file join $cases size_empty_window.limits.toml]]]
} -returnCodes error -match glob -result {size: row slope_max allows at most 30 mV/dec and row slope_min needs at least 45 mV/dec at tt, so no load can meet slope_max*}

test size-5.5 {the locked window passes the check} -body {
    ::hipla::size::check_windows $plan
} -result {}

# Model figures
set load_size [::hipla::gmid::size_key [dict get $committed load w] [dict get $committed load l]]
test size-6.1 {a missing table fails naming the device and its size} -body {
    set folder [fresh missing_table]
    foreach pair [::hipla::gmid::sizes $committed] {
        if {$pair ne $load_size} {
            file copy [file join $tables [::hipla::gmid::file_name nfet_01v8 ss_hot_t45 {*}$pair]] $folder
        }
    }
    ::hipla::size::measure $committed [dict get $plan points ss_hot_t45] $folder
} -returnCodes error -match glob -result "gmid: no table of nfet_01v8 at W [lindex $load_size 0] L [lindex $load_size 1] um at ss_hot_t45,\
    *[::hipla::gmid::file_name nfet_01v8 ss_hot_t45 {*}$load_size] is missing (make tables builds it*"

test size-6.2 {a missing table stops the search} -body {
    set folder [fresh missing_table_search]
    set small [::hipla::size::plan [::hipla::spec::read [file join $cases size_one_corner.limits.toml]]]
    ::hipla::size::search $start $small $folder -levels {} -report {apply {{line} {}}}
} -returnCodes error -match glob -result {gmid: no table of nfet_01v8 at W 10 L 1 um at tt, *gmid_nfet_01v8_tt_w10_l1.txt is missing (make tables builds it*}

test size-6.5 {a threshold shift reads the tables at V_GS less the shift, held on the gate axis} -body {
    set model [::hipla::pixel::model $committed [::hipla::spec::corner $spec tt] -tables $tables]
    set moved [dict replace $model shift {follower 0.002}]
    set plain [::hipla::pixel::device $model follower 0.498 0.9 0.0]
    set shifted [::hipla::pixel::device $moved follower 0.5 0.9 0.0]
    set edge [::hipla::pixel::device $moved follower 0.0 0.9 0.0]
    set floor [::hipla::pixel::device $model follower 0.0 0.9 0.0]
    list [expr {$plain eq $shifted}] [expr {$edge eq $floor}] \
        [expr {[::hipla::pixel::current $moved load 0.5 0.5 1.3] == [::hipla::pixel::current $model load 0.5 0.5 1.3]}]
} -result {1 1 1}

test size-6.6 {the current alone equals the full read's current, in saturation and in triode} -body {
    set model [::hipla::pixel::model $committed [::hipla::spec::corner $spec tt] -tables $tables]
    set result {}
    foreach {role vgs vds vsb} {load 0.45 0.45 1.35 keeper 0.6 0.7 0.0 select 1.3 0.02 0.5} {
        lappend result [expr {[::hipla::pixel::current $model $role $vgs $vds $vsb]
            == [dict get [::hipla::pixel::device $model $role $vgs $vds $vsb] id]}]
    }
    set result
} -result {1 1 1}

test size-6.4 {a bias that the model cannot solve rules out the candidate alone} -body {
    set small [dict create rows {} corners {} points [dict create ss_hot_t45 [dict get $plan points ss_hot_t45]]]
    set cache {}
    ::hipla::size::pool_stop
    ::hipla::size::evaluate [list [::hipla::size::put $committed ibias 1e-2]] $small $tables cache
    set entry [lindex [dict values $cache] 0]
    list [dict get $entry ok] [dict get $entry reason]
} -match glob -result {-1 {model at ss_hot_t45: pixel: no the mirror's gate between*}}

# One corner and two rows keep the model to a few seconds a run
test size-6.3 {two runs of the margin table on the same inputs give the same text} -body {
    set small [::hipla::size::plan [::hipla::spec::read [file join $cases size_one_corner.limits.toml]]]
    set texts {}
    foreach workers {0 1} {
        ::hipla::size::pool_start $workers
        set cache {}
        ::hipla::size::evaluate [list $committed] $small $tables cache
        ::hipla::size::pool_stop
        set entry [dict get $cache [::hipla::size::key $committed]]
        lappend texts [::hipla::size::table_text [dict get $entry entries]]
    }
    puts [lindex $texts 0]
    list [expr {[lindex $texts 0] eq [lindex $texts 1]}] [llength [split [lindex $texts 0] \n]]
} -result {1 5}

# Search on the stand-in
test size-7.1 {the search reaches the best point of a small grid} -body {
    set saved $::hipla::size::axes
    set ::hipla::size::axes [load_axes]
    set quiet {apply {{line} {}}}
    set result [::hipla::size::search $start $plan $tables -evaluator stub -report $quiet]
    set cache [dict get $result cache]

    # Every point of the grid
    set everything {}
    set ladders [dict get $result ladders]
    foreach width [dict get $ladders load.w] {
        foreach length [dict get $ladders load.l] {
            lappend everything [::hipla::size::put [::hipla::size::put $start load.w $width] load.l $length]
        }
    }
    set all {}
    ::hipla::size::evaluate $everything $plan $tables all stub
    set ::hipla::size::axes $saved
    set ::hipla::size::slope_factor $::slope_factor
    set best [lindex [::hipla::size::ranked $all] 0]
    puts "size: search [dict get $result best] after [dict get $result evaluated] of [llength $everything] points"
    list [expr {[dict get $result best] eq $best}] [dict get $cache $best params load] \
        [format %.4f [dict get $cache $best least]] [expr {[dict get $result evaluated] < [llength $everything]}]
} -result {1 {w 14 l 2} 0.1098 1}

test size-7.2 {the search reports a line a step with the best least margin} -body {
    set saved $::hipla::size::axes
    set ::hipla::size::axes [load_axes]
    set lines {}
    ::hipla::size::search $start $plan $tables -evaluator stub -levels {2} \
        -report {apply {{line} {lappend ::lines $line}}}
    set ::hipla::size::axes $saved
    set ::hipla::size::slope_factor $::slope_factor
    foreach line $lines {
        puts $line
    }
    list [string match "size: start, least margin 0.0660 (slope_min at tt)" [lindex $lines 0]] \
        [regexp {^size: step 1, moves of 2 ladder places, \d+ candidates evaluated, best least margin} \
            [lindex $lines 1]]
} -result {1 1}

test size-7.3 {a window too narrow for any candidate names the missed row} -body {
    set saved $::hipla::size::axes
    set ::hipla::size::axes [load_axes]
    set narrow [::hipla::size::plan [::hipla::spec::read [file join $cases size_narrow_window.limits.toml]]]
    set result [::hipla::size::search $start $narrow $tables -evaluator stub -report {apply {{line} {}}}]
    set ::hipla::size::axes $saved
    set ::hipla::size::slope_factor $::slope_factor
    set cache [dict get $result cache]
    ::hipla::size::require_feasible [dict get $cache [lindex [::hipla::size::ranked $cache] 0]] \
        [dict get $result evaluated]
} -returnCodes error -match glob -result {size: no candidate meets slope_max*against at most 60 mV/dec (margin -*)}

# Command line
test size-8.1 {an empty slope window exits non-zero and leaves the parameter file as it was} -body {
    set folder [fresh empty_window]
    set copy [file join $folder column8.params]
    file copy [file join $root design column8.params] $copy
    set before [::hipla::spice::slurp $copy]
    set code [catch {exec tclsh $hipla size -limits [file join $cases size_empty_window.limits.toml] \
        -params $copy -jobs 1} output]
    list $code [lindex [split $output \n] end] [expr {[::hipla::spice::slurp $copy] eq $before}] \
        [file exists $copy.partial]
} -match glob -result {1 {hipla: size: row slope_max allows at most 30 mV/dec and row slope_min needs*} 1 0}

test size-8.3 {the margin table of a garbled parameter file fails} -body {
    exec tclsh $hipla margins [file join $cases garbled_size.params]
} -returnCodes error -match glob -result {hipla: *}

test size-8.2 {an unknown option prints the usage} -body {
    exec tclsh $hipla size -fast 1
} -returnCodes error -match glob -result {usage: hipla netlist*hipla size ?-limits FILE?*}

# Checking in ngspice
test size-9.1 {the rows of a bench come from the configuration and its limits} -body {
    list [::hipla::size::bench_rows $root signoff/column8.toml ac] \
        [::hipla::size::bench_rows $root signoff/column8.toml settle]
} -result {{bandwidth bandwidth_extremes} {settling settling_extremes settling_midrange}}

test size-9.2 {met rows pass and a missed or an absent row is refused} -body {
    set met "row bandwidth, met on the schematic: 103.01 kHz (at least 20) at ss_hot sample 7"
    set missed "row bandwidth_extremes, missed on the schematic: 12.5 kHz (at least 20) at ss_hot sample 3"
    list [dict get [::hipla::size::read_sim "$met\nNot a sign-off." {bandwidth}] missed] \
        [dict get [::hipla::size::read_sim "$met\n$missed" {bandwidth bandwidth_extremes}] missed] \
        [dict get [::hipla::size::read_sim $met {bandwidth bandwidth_extremes}] missed]
} -result {{} {{bandwidth_extremes missed: 12.5 kHz (at least 20) at ss_hot sample 3}} {{bandwidth_extremes was not printed}}}

test size-9.3 {a row line that cannot be read fails} -body {
    ::hipla::size::read_sim "row bandwidth met" {bandwidth}
} -returnCodes error -result {size: cannot read the signoff line 'row bandwidth met'}

test size-9.4 {the least margin in ngspice is found in both orders, leaving out a zero limit} -body {
    set max {met {80.7004 mV/dec (at most 90) at ss_hot sample 23; 160 values from 55.75 to 80.7}}
    set min {met {50.3853 mV/dec (at least 45) at ff_cold sample 39; 160 values from 50.385 to 55.829}}
    set room {met {760.004 mV (at least 0) at ss_hot; 5 values from 760 to 985.41}}
    set first [::hipla::size::checked_margin [dict create slope_max_extremes $max slope_min_extremes $min room $room]]
    set second [::hipla::size::checked_margin [dict create room $room slope_min_extremes $min slope_max_extremes $max]]
    list [dict get $first row] [format %.4f [dict get $first least]] [dict get $second row]
} -result {slope_max_extremes 0.1033 slope_max_extremes}

test size-9.5 {a met row without a readable limit fails} -body {
    ::hipla::size::checked_margin {fpn {met {1.96 mV at tt, sigma of 40 samples}}}
} -returnCodes error -result {size: cannot read the limit of row fpn in '1.96 mV at tt, sigma of 40 samples'}

# Parameter file
test size-10.1 {the written text parses, names its generator and keeps the sizes} -body {
    set entries {
        {row slope_min corner tt figure 61.04884 held 61.0322 margin 0.356271 bound min limit 45 unit mV/dec kind row}
        {row headroom corner tt figure 544.45 held 544.45 margin 2.586 bound min limit 151.8 unit mV kind constraint}
    }
    set text [::hipla::size::params_text $start $entries signoff/column8.limits.toml \
        [::hipla::size::score $entries]]
    set params [::hipla::params::parse $text]
    list [lindex [split $text \n] 0] [dict get $params load] [dict get $params predicted slope_min tt]
} -result {{# Generated by bin/hipla size from signoff/column8.limits.toml; do not edit} {w 10 l 1} {figure 61.05 held 61.03 margin 0.3563}}

cleanupTests
