# Sizing search

package require hipla::spec
package require hipla::params
package require hipla::gmid
package require hipla::plan
package require hipla::rank
package require hipla::margins
package require hipla::place
package require hipla::pool
package require hipla::verify

namespace eval ::hipla::size {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable generator "bin/hipla size"

    # Start from the first layout's sizes
    variable start {
        photodiode {width 20 height 20}
        load {w 10 l 1}
        follower {w 4 l 1}
        select {w 4 l 0.15}
        keeper {w 0.42 l 8}
        mirror {w 10 l 2 ratio 1}
        ibias 2e-6
    }

    # Bound the axes, in um and A
    # Keep MS at 4 / 0.15 um or wider and the load and follower at L >= 1 um,
    # because the model does not predict supply rejection and smaller devices
    # miss that row (doc/studies/sizing.md).
    variable axes {
        load.w       {0.42 20}
        load.l       {1 8}
        follower.w   {0.42 10}
        follower.l   {1 4}
        select.w     {4 10}
        select.l     {0.15 0.15}
        keeper.l     {0.15 8}
        mirror.w     {0.42 20}
        mirror.l     {0.15 8}
        mirror.ratio {1 4}
        ibias        {0.25e-6 4e-6}
    }

    # Set the ladder steps and moves
    variable steps 4
    variable levels {2 1}
    variable moves 12
    variable grid 0.005

    # Limit the ngspice checks
    variable attempts 3
}

# Ladders

# Snap a length to the PDK's grid
proc ::hipla::size::snap {value} {
    variable grid
    set snapped [expr {round($value / $grid) * $grid}]
    return [::hipla::params::trim [format %.3f $snapped]]
}

# Write a current in uA steps
proc ::hipla::size::current_text {value} {
    return "[::hipla::params::trim [format %.4f [format %.3g [expr {$value * 1e6}]]]]e-6"
}

# List one axis's values
# Widths and lengths take the table grid's nodes, so every candidate reads
# tables of its own sizes.
proc ::hipla::size::ladder {axis start} {
    variable axes
    variable steps
    lassign [dict get $axes $axis] low high
    if {$start < $low - 1e-12 || $start > $high + 1e-12} {
        error "size: the start value $start of $axis lies outside $low to $high"
    }
    if {[regexp {\.(w|l)$} $axis -> kind]} {
        set nodes [expr {$kind eq "w" ? $::hipla::gmid::widths : $::hipla::gmid::lengths}]
        set values {}
        foreach node $nodes {
            if {$node >= $low - 1e-9 && $node <= $high + 1e-9} {
                lappend values [::hipla::gmid::size_text $node]
            }
        }
        if {[lsearch -real $values $start] < 0} {
            error "size: the start value $start of $axis is not a node of the table grid\
                inside $low to $high ([join $values {, }] um)"
        }
        return $values
    }
    if {$axis eq "mirror.ratio"} {
        set values {}
        for {set ratio $low} {$ratio <= $high} {incr ratio} {
            lappend values $ratio
        }
        return $values
    }
    set values {}
    set count [expr {int(ceil($steps * log(double($high) / $low) / log(2.0))) + 1}]
    for {set place -$count} {$place <= $count} {incr place} {
        set value [expr {$start * 2.0 ** (double($place) / $steps)}]
        if {$value < $low * (1 - 1e-9) || $value > $high * (1 + 1e-9)} continue
        lappend values [text_of $axis $value]
    }
    lappend values [text_of $axis $low] [text_of $axis $high] [text_of $axis $start]
    return [lsort -real -unique $values]
}

proc ::hipla::size::text_of {axis value} {
    if {$axis eq "ibias"} {
        return [current_text $value]
    }
    if {$axis eq "mirror.ratio"} {
        return [expr {int($value)}]
    }
    return [snap $value]
}

# Strip a parameter dict to sizes
proc ::hipla::size::sizes {params} {
    set result {}
    foreach key {photodiode load follower select keeper mirror} {
        dict set result $key [dict create {*}[dict get $params $key]]
    }
    dict set result ibias [dict get $params ibias]
    return $result
}

proc ::hipla::size::get {params axis} {
    return [dict get $params {*}[split $axis .]]
}

proc ::hipla::size::put {params axis value} {
    dict set params {*}[split $axis .] $value
    return $params
}

# Count the readable grid tables
proc ::hipla::size::table_count {plan ladders start} {
    set start [sizes $start]
    set pairs {}
    foreach role $::hipla::gmid::roles {
        set both {}
        foreach side {w l} {
            set axis $role.$side
            if {[dict exists $ladders $axis]} {
                lappend both [dict get $ladders $axis]
            } else {
                lappend both [list [get $start $axis]]
            }
        }
        foreach width [lindex $both 0] {
            foreach length [lindex $both 1] {
                dict set pairs [::hipla::gmid::size_key $width $length] 1
            }
        }
    }
    set corners [lsort -unique [lmap point [dict values [dict get $plan points]] {dict get $point tables}]]
    return [expr {[llength $corners] * [dict size $pairs]}]
}

proc ::hipla::size::ladders {start} {
    variable axes
    set result {}
    foreach axis [dict keys $axes] {
        dict set result $axis [ladder $axis [get $start $axis]]
    }
    return $result
}

# Find the ladder places
proc ::hipla::size::places {ladders params} {
    set result {}
    dict for {axis values} $ladders {
        set value [get $params $axis]
        set place [lsearch -real $values $value]
        if {$place < 0} {
            error "size: $axis = $value is not on its ladder"
        }
        dict set result $axis $place
    }
    return $result
}

proc ::hipla::size::candidate {start ladders places} {
    set params $start
    dict for {axis place} $places {
        set params [put $params $axis [lindex [dict get $ladders $axis] $place]]
    }
    return $params
}

# Name a candidate
proc ::hipla::size::key {params} {
    variable axes
    return [join [lmap axis [dict keys $axes] {format %s=%s $axis [get $params $axis]}]]
}

# Search

# Evaluate new candidates into the cache
proc ::hipla::size::evaluate {candidates plan tables cacheName {evaluator {}}} {
    upvar 1 $cacheName cache
    set jobs {}
    set fresh {}
    foreach params $candidates {
        set key [key $params]
        if {[dict exists $cache $key] || $key in $fresh} continue
        lassign [::hipla::place::fits $params] fit reason
        if {!$fit} {
            dict set cache $key [dict create params $params ok -1 least -Inf reason "layout: $reason"]
            continue
        }
        lappend fresh $key
        dict for {point_key point} [dict get $plan points] {
            lappend jobs [list [list $key $point_key] $params $point]
        }
    }

    # Queue the slope points first
    set long {}
    set short {}
    foreach job $jobs {
        if {"slope_min" in [dict get [lindex $job 2] figures]} {
            lappend long $job
        } else {
            lappend short $job
        }
    }
    set jobs [concat $long $short]

    # Run the jobs
    set replies {}
    if {$evaluator ne {}} {
        foreach job $jobs {
            lassign $job id params point
            if {[catch {{*}$evaluator $params $point} result]} {
                dict set replies $id [list fail $result]
            } else {
                dict set replies $id [list ok $result]
            }
        }
    } elseif {[::hipla::pool::size] > 0} {
        set replies [::hipla::pool::run [lmap job $jobs {
            lassign $job id params point
            list $id [list ::hipla::margins::job $params $point $tables]
        }]]
    } else {
        foreach job $jobs {
            lassign $job id params point
            dict set replies $id [::hipla::margins::job $params $point $tables]
        }
    }
    dict for {id reply} $replies {
        if {[lindex $reply 0] eq "fatal"} {
            error [lindex $reply 1]
        }
    }

    # Score each fresh candidate
    foreach key $fresh {
        set results {}
        set reason {}
        dict for {point_key point} [dict get $plan points] {
            lassign [dict get $replies [list $key $point_key]] kind result
            if {$kind ne "ok"} {
                set reason "model at [dict get $point label]: $result"
                break
            }
            dict set results $point_key $result
        }
        set params [candidate_params $candidates $key]
        if {$reason ne {}} {
            dict set cache $key [dict create params $params ok -1 least -Inf reason $reason]
            continue
        }
        set entries [::hipla::margins::table $plan $results]
        dict set cache $key [dict merge [::hipla::rank::score $entries] [dict create params $params entries $entries]]
    }
    return [llength $fresh]
}

proc ::hipla::size::candidate_params {candidates key} {
    foreach params $candidates {
        if {[key $params] eq $key} {
            return $params
        }
    }
    error "size: no candidate $key"
}

# Score a moved margin table
proc ::hipla::size::score_moved {entries changes} {
    set moved {}
    foreach entry $entries change $changes {
        lappend moved [dict replace $entry margin [expr {[dict get $entry margin] + $change}]]
    }
    return [::hipla::rank::score $moved]
}

# Join single moves into one
# Margin changes are taken to add up along the axes.
proc ::hipla::size::compound {current singles anchor} {
    set entries [dict get $current entries]
    set total [lrepeat [llength $entries] 0.0]
    set chosen {}
    set best [score_moved $entries $total]
    while 1 {
        set guesses [list $best]
        set picks [list {}]
        foreach single $singles {
            lassign $single axis next changes
            if {[dict exists $chosen $axis]} continue
            set sum [lmap a $total b $changes {expr {$a + $b}}]
            lappend guesses [score_moved $entries $sum]
            lappend picks [list $axis $next $sum]
        }
        set index [::hipla::rank::choose $guesses $anchor]
        if {$index == 0} break
        set best [lindex $guesses $index]
        lassign [lindex $picks $index] axis next total
        dict set chosen $axis $next
    }
    return $chosen
}

proc ::hipla::size::cache_anchor {cache} {
    set scores {}
    dict for {key entry} $cache {
        if {[dict get $entry ok] >= 0} {
            lappend scores $entry
        }
    }
    return [::hipla::rank::anchor $scores]
}

# Pick the next point, or -1
# Never return to a visited point, because a different set of neighbours can
# turn a ranking around and the search would cycle.
proc ::hipla::size::step_choice {cache current neighbours visited anchor} {
    set keys [list $current]
    set indices [list -1]
    set index 0
    foreach key $neighbours {
        if {[dict get $cache $key ok] >= 0 && $key ni $keys && $key ni $visited} {
            lappend keys $key
            lappend indices $index
        }
        incr index
    }
    set pick [::hipla::rank::choose [lmap key $keys {dict get $cache $key}] $anchor]
    return [lindex $indices $pick]
}

# Search the ladders, coarse to fine
proc ::hipla::size::search {start plan tables args} {
    variable levels
    variable moves
    set options [dict merge [dict create -levels $levels -moves $moves -evaluator {} -report puts] $args]
    set report [dict get $options -report]
    set evaluator [dict get $options -evaluator]
    set start [sizes $start]
    set ladders [ladders $start]
    set places [places $ladders $start]
    set cache {}
    set evaluated [evaluate [list $start] $plan $tables cache $evaluator]
    set current [key $start]
    set visited [list $current]
    if {[dict get $cache $current ok] < 0} {
        error "size: the start point is [::hipla::rank::describe [dict get $cache $current]]"
    }
    {*}$report "size: start, [::hipla::rank::describe [dict get $cache $current]]"

    set step 0
    foreach level [dict get $options -levels] {
        for {set move 0} {$move < [dict get $options -moves]} {incr move} {
            incr step

            # Step every axis down and up
            set neighbours {}
            set neighbour_places {}
            dict for {axis place} $places {
                set last [expr {[llength [dict get $ladders $axis]] - 1}]
                foreach direction {-1 1} {
                    set next [expr {max(0, min($last, $place + $direction * $level))}]
                    if {$next == $place} continue
                    set moved [dict replace $places $axis $next]
                    lappend neighbours [candidate $start $ladders $moved]
                    lappend neighbour_places $moved
                }
            }
            incr evaluated [evaluate $neighbours $plan $tables cache $evaluator]

            # Try the compound move
            set singles {}
            set here [dict get $cache $current]
            foreach params $neighbours moved $neighbour_places {
                set entry [dict get $cache [key $params]]
                if {[dict get $entry ok] < 0} continue
                dict for {axis place} $moved {
                    if {$place != [dict get $places $axis]} break
                }
                set changes [lmap after [dict get $entry entries] before [dict get $here entries] {
                    expr {[dict get $after margin] - [dict get $before margin]}
                }]
                lappend singles [list $axis $place $changes]
            }
            set anchor [cache_anchor $cache]
            set joined [compound $here $singles $anchor]
            if {[dict size $joined] > 1} {
                set moved [dict merge $places $joined]
                set params [candidate $start $ladders $moved]
                incr evaluated [evaluate [list $params] $plan $tables cache $evaluator]
                lappend neighbours $params
                lappend neighbour_places $moved
                set anchor [cache_anchor $cache]
            }

            # Move to the best neighbour
            set pick [step_choice $cache $current [lmap params $neighbours {key $params}] $visited $anchor]
            set best $current
            set best_places $places
            if {$pick >= 0} {
                set best [key [lindex $neighbours $pick]]
                set best_places [lindex $neighbour_places $pick]
            }
            {*}$report [format "size: step %d, moves of %d ladder places, %d candidates evaluated, best %s" \
                $step $level $evaluated [::hipla::rank::describe [dict get $cache $best]]]
            if {$best eq $current} break
            lappend visited $best
            set current $best
            set places $best_places
        }
    }
    return [dict create cache $cache best $current evaluated $evaluated steps $step ladders $ladders]
}

# Rank the cache, best first
proc ::hipla::size::ranked {cache} {
    set left {}
    set out {}
    dict for {key entry} $cache {
        if {[dict get $entry ok] < 0} {
            lappend out $key
        } else {
            lappend left $key
        }
    }
    set order [lmap index [::hipla::rank::order [lmap key $left {dict get $cache $key}]] {
        lindex $left $index
    }]
    return [concat $order $out]
}

# Parameter file

# Write the generated parameter file
proc ::hipla::size::params_text {params entries source least} {
    variable generator
    set worst [dict get $least worst]
    set notes [list \
        "Figures of the pixel model at each row's corners, in the limits file's units:" \
        "the nominal figure, the figure held against the limit ($::hipla::plan::sigmas sigma of mismatch" \
        "on rows with samples, slopes times $::hipla::plan::slope_factor and settling times $::hipla::plan::settle_factor for" \
        "the model's error) and the relative margin. Headroom and the keeper's current are" \
        "the project's own rows. The model does not predict supply rejection, which" \
        "holds MS at 4 / 0.15 um or wider." \
        [format "Least margin %.4f, %s at %s." [dict get $least least] [dict get $worst row] [dict get $worst corner]]]
    if {[dict exists $least checked]} {
        set checked [dict get $least checked]
        lappend notes [format "In ngspice on the schematic with the rows' own samples: least margin %.4f, %s." \
            [dict get $checked least] [dict get $checked row]]
    }
    return [::hipla::params::predicted_text $params "# Generated by $generator from $source; do not edit" \
        $notes $entries]
}

# Size the column
proc ::hipla::size::run {args} {
    variable root
    variable start
    variable attempts
    variable generator
    set options [dict merge [dict create -limits signoff/column8.limits.toml -config signoff/column8.toml \
        -params design/column8.params -start {} -tables [file join $root build tables] -jobs 8 \
        -levels $::hipla::size::levels -report puts -folder [file join $root build size]] $args]
    set report [dict get $options -report]
    set limits [dict get $options -limits]

    set spec [::hipla::spec::read [file join $root $limits]]
    set plan [::hipla::plan::build $spec]
    ::hipla::plan::check_windows $plan
    set first $start
    if {[dict get $options -start] ne {}} {
        set first [::hipla::params::read [dict get $options -start]]
    }
    {*}$report "size: [llength [dict get $plan rows]] rows of $limits at [dict size [dict get $plan points]]\
        points; not predicted: [join [dict get $plan skipped] {, }]"

    # Search on the pool
    ::hipla::pool::start [dict get $options -jobs] hipla::margins
    set status [catch {
        search $first $plan [dict get $options -tables] -levels [dict get $options -levels] -report $report
    } result]
    ::hipla::pool::stop
    if {$status} {
        return -code error $result
    }
    set cache [dict get $result cache]
    set count [dict get $result evaluated]
    set order [ranked $cache]
    ::hipla::rank::require_feasible [dict get $cache [lindex $order 0]] $count

    # Check candidates in ngspice
    # After the first pass the start point is checked too, and ngspice's
    # margins rank the two.
    set runs 0
    set passed {}
    set refusals {}
    set checks 0
    set folder [file join [dict get $options -folder] check]
    set check_options [list -config [dict get $options -config] -jobs [dict get $options -jobs] -report $report \
        -generator $generator]
    set first_key [key [sizes $first]]
    set keys [lrange $order 0 [expr {$attempts - 1}]]
    while {[llength $keys] > 0} {
        set keys [lassign $keys key]
        set entry [dict get $cache $key]
        if {[llength $passed] == 0 && ![::hipla::rank::held $entry]} break
        set what [expr {$key eq $first_key && [llength $passed] > 0 ? "the start point $key" : $key}]
        {*}$report "size: checking $what in ngspice, model [::hipla::rank::describe $entry]"
        incr checks
        set check [::hipla::verify::run [dict get $entry params] $folder$checks {*}$check_options]
        incr runs [dict get $check runs]
        if {![info exists per_point]} {
            set per_point [dict get $check runs]
        }
        if {[dict get $check passed]} {
            lappend passed [::hipla::verify::checked $entry $check $plan]
            ::hipla::verify::report $report [lindex $passed end]
        } elseif {[llength $passed] > 0} {
            {*}$report "size: the start point is refused, [join [dict get $check reasons] {; }]"
        } else {
            lappend refusals "$key: [join [dict get $check reasons] {; }]"
            {*}$report "size: refused, [join [dict get $check reasons] {; }]"
        }

        # Queue the start point once
        if {[llength $passed] == 1 && $what eq $key} {
            set keys {}
            if {$key ne $first_key && [dict get $cache $first_key ok] == 1} {
                set keys [list $first_key]
            }
        }
    }
    if {[llength $passed] == 0} {
        error "size: no candidate passed ngspice after $runs runs: [join $refusals { | }]"
    }
    set scores [lmap entry $passed {dict get $entry ngspice}]
    set chosen [lindex $passed [::hipla::rank::choose $scores [::hipla::rank::anchor $scores]]]
    {*}$report "size: ngspice ranks [key [dict get $chosen params]] first of [llength $passed]"

    # Write through a temporary file
    set path [dict get $options -params]
    set text [params_text [dict get $chosen params] [dict get $chosen entries] $limits $chosen]
    ::hipla::params::parse $text $path
    set temporary $path.partial
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path

    # Count tables and grid points
    set grid 1
    dict for {axis values} [dict get $result ladders] {
        set grid [expr {wide($grid) * [llength $values]}]
    }
    set tables [table_count $plan [dict get $result ladders] $first]
    return [dict create params [dict get $chosen params] least [dict get $chosen least] \
        worst [dict get $chosen worst] evaluated $count steps [dict get $result steps] \
        runs $runs per_point $per_point tables $tables grid $grid attempts $checks \
        checked [dict get $chosen checked]]
}

package provide hipla::size 0.1
