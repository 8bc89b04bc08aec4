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
set plan [::hipla::plan::build $spec]
set start [::hipla::size::sizes $::hipla::size::start]
set committed [::hipla::size::sizes [::hipla::params::read [file join $root design column8.params]]]
set slope_factor $::hipla::plan::slope_factor

proc fresh {name} {
    set folder [file join $::run $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Stand in for the model
# Only the slopes follow the load's size, in the model's SI units.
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

# Search the load alone
proc load_axes {} {
    set ::hipla::plan::slope_factor 1.0
    set axes {}
    dict for {axis range} $::hipla::size::axes {
        set value [::hipla::size::get $::start $axis]
        dict set axes $axis [list $value $value]
    }
    dict set axes load.w {8 14.14}
    dict set axes load.l {0.5 2}
    return $axes
}

source [file join $root tests scores.tcl]

# Trade slope for settling
# Each ibias step gives 0.0067 of slope margin (0.6 of its band) for 0.08 of
# settling margin, so pairwise near-ties would walk up every step.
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
    set saved [list $::hipla::size::axes $::hipla::plan::slope_factor $::hipla::plan::settle_factor]
    set axes {}
    dict for {axis range} $::hipla::size::axes {
        set value [::hipla::size::get $::start $axis]
        dict set axes $axis [list $value $value]
    }
    dict set axes ibias {2e-6 4e-6}
    set ::hipla::size::axes $axes
    set ::hipla::plan::slope_factor 1.0
    set ::hipla::plan::settle_factor 1.0
    set result [::hipla::size::search $start $plan $tables -evaluator walk -levels {2 1} \
        -report {apply {{line} {puts $line}}}]
    lassign $saved ::hipla::size::axes ::hipla::plan::slope_factor ::hipla::plan::settle_factor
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

# Build the ladders
test size-3.0 {the search starts from the hand-picked sizes} -body {
    expr {[::hipla::size::key $start] eq [::hipla::size::key [::hipla::params::read \
        [file join $cases size_hand_picked.params]]]}
} -result 1

# Take the follower.l bounds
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
    set ::hipla::plan::slope_factor $::slope_factor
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

# Evaluate with the model
set load_size [::hipla::gmid::size_key [dict get $committed load w] [dict get $committed load l]]
test size-6.2 {a missing table stops the search} -body {
    set folder [fresh missing_table_search]
    set small [::hipla::plan::build [::hipla::spec::read [file join $cases size_one_corner.limits.toml]]]
    ::hipla::size::search $start $small $folder -levels {} -report {apply {{line} {}}}
} -returnCodes error -match glob -result {gmid: no table of nfet_01v8 at W 10 L 1 um at tt, *gmid_nfet_01v8_tt_w10_l1.txt is missing (make tables builds it*}

test size-6.4 {a bias that the model cannot solve rules out the candidate alone} -body {
    set small [dict create rows {} corners {} points [dict create ss_hot_t45 [dict get $plan points ss_hot_t45]]]
    set cache {}
    ::hipla::pool::stop
    ::hipla::size::evaluate [list [::hipla::size::put $committed ibias 1e-2]] $small $tables cache
    set entry [lindex [dict values $cache] 0]
    list [dict get $entry ok] [dict get $entry reason]
} -match glob -result {-1 {model at ss_hot_t45: pixel: no the mirror's gate between*}}

# Keep the model to one corner
test size-6.3 {two runs of the margin table on the same inputs give the same text} -body {
    set small [::hipla::plan::build [::hipla::spec::read [file join $cases size_one_corner.limits.toml]]]
    set texts {}
    foreach workers {0 1} {
        ::hipla::pool::start $workers hipla::margins
        set cache {}
        ::hipla::size::evaluate [list $committed] $small $tables cache
        ::hipla::pool::stop
        set entry [dict get $cache [::hipla::size::key $committed]]
        lappend texts [::hipla::rank::text [dict get $entry entries]]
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

    # Evaluate every grid point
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
    set ::hipla::plan::slope_factor $::slope_factor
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
    set ::hipla::plan::slope_factor $::slope_factor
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
    set narrow [::hipla::plan::build [::hipla::spec::read [file join $cases size_narrow_window.limits.toml]]]
    set result [::hipla::size::search $start $narrow $tables -evaluator stub -report {apply {{line} {}}}]
    set ::hipla::size::axes $saved
    set ::hipla::plan::slope_factor $::slope_factor
    set cache [dict get $result cache]
    ::hipla::rank::require_feasible [dict get $cache [lindex [::hipla::size::ranked $cache] 0]] \
        [dict get $result evaluated]
} -returnCodes error -match glob -result {size: no candidate meets slope_max*against at most 60 mV/dec (margin -*)}

# Run the command line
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

# Write the parameter file
test size-10.1 {the written text parses, names its generator and keeps the sizes} -body {
    set entries {
        {row slope_min corner tt figure 61.04884 held 61.0322 margin 0.356271 bound min limit 45 unit mV/dec kind row}
        {row headroom corner tt figure 544.45 held 544.45 margin 2.586 bound min limit 151.8 unit mV kind constraint}
    }
    set text [::hipla::size::params_text $start $entries signoff/column8.limits.toml \
        [::hipla::rank::score $entries]]
    set params [::hipla::params::parse $text]
    list [lindex [split $text \n] 0] [dict get $params load] [dict get $params predicted slope_min tt]
} -result {{# Generated by bin/hipla size from signoff/column8.limits.toml; do not edit} {w 10 l 1} {figure 61.05 held 61.03 margin 0.3563}}

cleanupTests
