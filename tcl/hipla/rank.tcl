# Margin ranking

package require hipla::params

namespace eval ::hipla::rank {}

# Compute a relative margin
proc ::hipla::rank::margin {value bound limit} {
    foreach {name number} [list value $value limit $limit] {
        if {![string is double -strict $number] || [regexp -nocase {nan|inf} $number]} {
            error "size: the $name '$number' is not a number"
        }
    }
    if {$limit == 0} {
        error "size: a limit of zero has no relative margin"
    }
    switch -- $bound {
        min {return [expr {($value - $limit) / abs($limit)}]}
        max {return [expr {($limit - $value) / abs($limit)}]}
    }
    error "size: unknown bound '$bound' (min or max)"
}

# Pick the least margin
proc ::hipla::rank::least {entries} {
    if {[llength $entries] == 0} {
        error "size: no margins to take the least of"
    }
    set best [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        if {[dict get $entry margin] < [dict get $best margin]} {
            set best $entry
        }
    }
    return $best
}

# Score a margin table
# Leave the area out of the ranking, because the pixel pitch fixes it.
proc ::hipla::rank::score {entries} {
    set rows {}
    set constraints {}
    foreach entry $entries {
        if {[dict get $entry kind] eq "constraint"} {
            lappend constraints $entry
        } elseif {[dict get $entry row] ni {area}} {
            lappend rows $entry
        }
    }
    set worst [least $rows]
    set ok 1
    if {[llength $constraints] > 0 && [dict get [least $constraints] margin] < 0} {
        set ok 0
        set worst [least $constraints]
    }
    set margins [lsort -real -index 0 [lmap entry $rows {
        list [dict get $entry margin] [band $entry]
    }]]
    if {![dict exists $worst band]} {
        dict set worst band [band $worst]
    }
    return [dict create ok $ok least [dict get $worst margin] worst $worst \
        floor [dict get [least $entries] margin] margins $margins]
}

proc ::hipla::rank::band {entry} {
    if {[dict exists $entry band]} {
        return [dict get $entry band]
    }
    return 0.0
}

# Compare unadmitted scores
proc ::hipla::rank::closer {a b} {
    if {[dict get $a ok] != [dict get $b ok]} {
        return [expr {[dict get $a ok] > [dict get $b ok]}]
    }
    return [expr {[dict get $a least] > [dict get $b least]}]
}

# Find the anchor
proc ::hipla::rank::anchor {scores} {
    set best {}
    foreach score $scores {
        if {![held $score]} continue
        if {$best eq {} || [dict get $score least] > [dict get $best least]} {
            set best [dict create least [dict get $score least] band [dict get $score worst band] \
                row [dict get $score worst row]]
        }
    }
    return $best
}

proc ::hipla::rank::held {score} {
    return [expr {[dict get $score ok] == 1 && [dict get $score floor] >= 0}]
}

proc ::hipla::rank::admitted {score anchor} {
    if {$anchor eq {} || ![held $score]} {
        return 0
    }
    return [expr {[dict get $score least] >= [dict get $anchor least] - [dict get $anchor band]}]
}

# Pick the first-ranked score
# Admit only scores within the model's error of the anchor, because a chain
# of pairwise near-ties would otherwise walk a margin down.
proc ::hipla::rank::choose {scores anchor} {
    if {[llength $scores] == 0} {
        error "size: no candidates to choose from"
    }
    set left {}
    set index 0
    foreach score $scores {
        if {[admitted $score $anchor]} {
            lappend left $index
        }
        incr index
    }

    # Take the closest if none is admitted
    if {[llength $left] == 0} {
        set pick 0
        for {set index 1} {$index < [llength $scores]} {incr index} {
            if {[closer [lindex $scores $index] [lindex $scores $pick]]} {
                set pick $index
            }
        }
        return $pick
    }

    # Drop scores place by place
    set count [llength [dict get [lindex $scores [lindex $left 0]] margins]]
    foreach index $left {
        if {[llength [dict get [lindex $scores $index] margins]] != $count} {
            error "size: the candidates to choose from hold different numbers of margins"
        }
    }
    for {set place 1} {$place < $count && [llength $left] > 1} {incr place} {
        set best {}
        foreach index $left {
            set entry [lindex [dict get [lindex $scores $index] margins] $place]
            if {$best eq {} || [lindex $entry 0] > [lindex $best 0]} {
                set best $entry
            }
        }
        lassign $best top band
        set left [lmap index $left {
            set entry [lindex [dict get [lindex $scores $index] margins] $place]
            expr {[lindex $entry 0] >= $top - $band ? $index : [continue]}
        }]
    }

    # Break the remaining ties
    set pick [lindex $left 0]
    foreach index [lrange $left 1 end] {
        foreach mine [dict get [lindex $scores $index] margins] theirs [dict get [lindex $scores $pick] margins] {
            if {[lindex $mine 0] > [lindex $theirs 0]} {
                set pick $index
                break
            }
            if {[lindex $mine 0] < [lindex $theirs 0]} break
        }
    }
    return $pick
}

# Order scores best first
proc ::hipla::rank::order {scores} {
    set anchor [anchor $scores]
    set left {}
    for {set index 0} {$index < [llength $scores]} {incr index} {
        lappend left $index
    }
    set result {}
    while {[llength $left] > 0} {
        set index [choose [lmap place $left {lindex $scores $place}] $anchor]
        lappend result [lindex $left $index]
        set left [lreplace $left $index $index]
    }
    return $result
}

# Describe a candidate
proc ::hipla::rank::describe {entry} {
    if {[dict get $entry ok] < 0} {
        return "ruled out ([dict get $entry reason])"
    }
    set worst [dict get $entry worst]
    set text [format "least margin %.4f (%s at %s)" [dict get $entry least] [dict get $worst row] \
        [dict get $worst corner]]
    if {![dict get $entry ok]} {
        append text ", a constraint fails"
    }
    return $text
}

# Refuse an infeasible candidate
proc ::hipla::rank::require_feasible {entry count} {
    if {[dict get $entry ok] < 0} {
        error "size: no candidate of $count could be evaluated; the best was [describe $entry]"
    }
    if {[held $entry]} return
    set worst [dict get $entry worst]
    if {[dict get $entry ok] && [dict get $entry least] >= 0} {
        set worst [least [dict get $entry entries]]
    }
    dict with worst {}
    set word [expr {$bound eq "min" ? "at least" : "at most"}]
    error [format "size: no candidate meets %s: the best of %d holds %s %s at %s against %s %s %s (margin %.4f)" \
        $row $count [::hipla::params::number $held] $unit $corner $word [::hipla::params::number $limit] $unit $margin]
}

# Print a margin table
proc ::hipla::rank::text {entries} {
    set lines {}
    foreach entry $entries {
        dict with entry {}
        set word [expr {$bound eq "min" ? "at least" : "at most"}]
        lappend lines [format "%-20s %-12s %10s %10s %s %s %-7s margin %s" $row $corner [::hipla::params::number $figure] \
            [::hipla::params::number $held] $word [::hipla::params::number $limit] $unit [format %.4f $margin]]
    }
    return [join $lines \n]
}

package provide hipla::rank 0.1
