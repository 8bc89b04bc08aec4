# Model margins

package require hipla::kit
package require hipla::gmid
package require hipla::junction
package require hipla::mismatch
package require hipla::pixel
package require hipla::plan
package require hipla::rank

namespace eval ::hipla::margins {
    # Set the constraints, in A and V
    variable keeper_window {10e-9 50e-9}
    variable headroom 0.05
}

# Look up a threshold sigma
proc ::hipla::margins::law {model role} {
    lassign [::hipla::pixel::size $model $role] width length
    set law [::hipla::mismatch::sigma nfet_01v8 $width $length -kit [dict get $model kit] \
        -corner [dict get $model corner]]
    return [dict get $law vth]
}

proc ::hipla::margins::shifted {model role} {
    dict set model shift $role [law $model $role]
    return $model
}

# Combine two shifts
proc ::hipla::margins::spread {nominal load follower} {
    return [expr {hypot($load - $nominal, $follower - $nominal)}]
}

# Predict figures at one point
# Table and PDK read errors carry HIPLA SIZE SETUP so that the search stops,
# while an unsolvable bias only rules the candidate out.
proc ::hipla::margins::measure {params point tables} {
    variable headroom
    set corner [dict get $point corner]
    if {[catch {
        ::hipla::gmid::load nfet_01v8 [dict get $corner name] $tables [::hipla::gmid::sizes $params]
        set kit [::hipla::kit::root]
        foreach diode {pw2nd pw2dn} {
            ::hipla::junction::parameters $kit $corner $diode
        }
    } message]} {
        return -code error -errorcode {HIPLA SIZE SETUP} $message
    }
    set model [::hipla::pixel::tokened [::hipla::pixel::model $params $corner -tables $tables]]
    set wanted [dict get $point figures]
    set result {}
    set load [shifted $model load]
    set follower [shifted $model follower]

    # Take the slopes
    if {"slope_min" in $wanted || "slope_max" in $wanted} {
        set range [::hipla::pixel::slope_range $model]
        set half [expr {10 ** ($::hipla::pixel::grid_step / 2.0)}]
        foreach {name at} {min min_at max max_at} {
            set nominal [dict get $range $name]
            set centre [expr {[dict get $range $at] * $half}]
            set sigma [spread $nominal [::hipla::pixel::slope $load $centre] \
                [::hipla::pixel::slope $follower $centre]]
            dict set result slope_$name [dict create value $nominal sigma $sigma]
        }
    }

    # Take the other figures
    if {"bandwidth" in $wanted} {
        set values [lmap each [list $model $load $follower] {
            dict get [::hipla::pixel::bandwidth $each 10e-9] f3db
        }]
        dict set result bandwidth [dict create value [lindex $values 0] sigma [spread {*}$values]]
    }
    if {"fpn" in $wanted} {
        dict set result fpn [dict create value [dict get [::hipla::pixel::fpn $model] sigma] sigma 0.0]
    }
    if {"settling" in $wanted} {
        set values [lmap each [list $model $load $follower] {
            dict get [::hipla::pixel::settle $each] t_settle
        }]
        dict set result settling [dict create value [lindex $values 0] sigma [spread {*}$values]]
    }
    if {"supply" in $wanted} {
        dict set result supply [dict create value [dict get [::hipla::pixel::supply $model] idd] sigma 0.0]
    }
    if {"area" in $wanted} {
        dict set result area [dict create value [::hipla::pixel::area $params] sigma 0.0]
    }

    # Check the mirror's headroom
    if {"headroom" in $wanted} {
        set point50 [::hipla::pixel::operating $model 50e-9]
        set vcol [dict get $point50 vcol]
        set slave [::hipla::pixel::device $model slave [dict get $point50 gate] $vcol 0.0]
        set saturation [expr {2.0 * [dict get $slave id] / [dict get $slave gm]}]
        dict set result headroom [dict create value $vcol limit [expr {$saturation + $headroom}]]
    }

    # Bound the keeper current
    if {"keeper" in $wanted} {
        set currents [list [dict get [::hipla::pixel::operating $model 50e-9] keeper]]
        foreach iph {500e-12 50e-9} {
            lappend currents [dict get [::hipla::pixel::deselected $model $iph] keeper]
        }
        dict set result keeper [dict create low [::tcl::mathfunc::min {*}$currents] \
            high [::tcl::mathfunc::max {*}$currents]]
    }
    return $result
}

# Measure as a pool job
proc ::hipla::margins::job {params point tables} {
    if {[catch {measure $params $point $tables} result options]} {
        set kind fail
        if {[lindex [dict get $options -errorcode] 2] eq "SETUP"} {
            set kind fatal
        }
        return [list $kind [string map {\n " "} $result]]
    }
    return [list ok $result]
}

# Build the margin table
proc ::hipla::margins::table {plan results} {
    variable keeper_window
    set entries [::hipla::plan::entries $plan $results]

    # Add the constraints
    lassign $keeper_window keeper_low keeper_high
    foreach name [dict get $plan corners] {
        set headroom [dict get $results $name headroom]
        set vcol [expr {[dict get $headroom value] * 1e3}]
        set need [expr {[dict get $headroom limit] * 1e3}]
        lappend entries [::hipla::plan::constraint headroom $name $vcol min $need mV]
        set keeper [dict get $results $name keeper]
        foreach {row bound limit side} [list keeper_low min $keeper_low low keeper_high max $keeper_high high] {
            set value [expr {[dict get $keeper $side] * 1e9}]
            lappend entries [::hipla::plan::constraint $row $name $value $bound [expr {$limit * 1e9}] nA]
        }
    }
    return $entries
}

# Tabulate one candidate here
proc ::hipla::margins::all {params plan tables} {
    set results {}
    dict for {key point} [dict get $plan points] {
        dict set results $key [measure $params $point $tables]
    }
    return [table $plan $results]
}

package provide hipla::margins 0.1
