# Sizing plan

package require hipla::spec
package require hipla::gmid
package require hipla::rank

namespace eval ::hipla::plan {
    # Map the predicted figures
    variable figures {
        dc.slope_min      {slope_min 1.0 mV/dec}
        dc.slope_max      {slope_max 1.0 mV/dec}
        ac.f3db           {bandwidth 1e-3 kHz}
        dc.vout_10n       {fpn 1e3 mV}
        settle.t_settle   {settling 1e6 us}
        supply.idd        {supply 1e6 uA}
        logpixel.area_um2 {area 1.0 um2}
    }

    # Hold sampled rows at 3 sigma
    variable sigmas 3

    # Correct settling and slopes
    # The factors come from ngspice runs in doc/studies/sizing.md.
    variable settle_factor 1.041
    variable slope_factor 0.999

    # Set the model's error bands
    # Candidates closer than their figure's band are not told apart.
    variable errors {
        slope_min 0.012
        slope_max 0.012
        bandwidth 0.011
        settling  0.042
        fpn       0.16
        supply    0.01
        area      0.0
    }
}

# Build the search plan
# A point is a corner, or a corner at a row's temperature (ss_hot_t45) or supply.
# Options name another block's figures, the swept keys that its model takes at
# every point, and its constraint figures.
proc ::hipla::plan::build {spec {options {}}} {
    set defaults [dict create figures $::hipla::plan::figures sweeps {} constraints {headroom keeper}]
    foreach key [dict keys $options] {
        if {![dict exists $defaults $key]} {
            error "size: unknown plan option '$key'"
        }
    }
    set options [dict merge $defaults $options]
    set known [dict get $options figures]
    set names [::hipla::spec::corner_names $spec]
    set rows {}
    set points {}
    set skipped {}
    foreach row [dict get $spec spec] {
        set name [dict get $row name]
        set figure [dict get $row figure]
        if {[dict exists $row stretch] && [dict get $row stretch]} {
            lappend skipped $name
            continue
        }
        if {![dict exists $known $figure]} {
            lappend skipped $name
            continue
        }

        # Check the row
        lassign [dict get $known $figure] model scale unit
        if {![dict exists $row unit] || [dict get $row unit] ne $unit} {
            error "size: row $name gives its limit in '[expr {[dict exists $row unit] ? [dict get $row unit] : {}}]',\
                and the model predicts $figure in $unit"
        }
        set bounds [lmap bound {min max} {expr {[dict exists $row $bound] ? $bound : [continue]}}]
        if {[llength $bounds] != 1} {
            error "size: row $name needs exactly one of min and max"
        }
        set bound [lindex $bounds 0]
        set limit [dict get $row $bound]
        if {![string is double -strict $limit]} {
            error "size: row $name has the limit '$limit'"
        }
        set samples [expr {[dict exists $row samples] ? [dict get $row samples] : 0}]
        if {[dict exists $row statistic] && $samples > 0} {
            if {$model ne "fpn" || [dict get $row statistic] ne "sigma"} {
                error "size: row $name takes the statistic '[dict get $row statistic]' of $figure,\
                    which the model does not predict"
            }
        } elseif {$model eq "fpn"} {
            error "size: row $name must hold the sigma of $figure over samples"
        }

        # Choose the row's corners
        if {[dict exists $row corners]} {
            set corners [dict get $row corners]
        } elseif {$samples > 0} {
            set corners [list tt]
        } else {
            set corners $names
        }
        set at [expr {[dict exists $row at] ? [dict get $row at] : {}}]
        dict for {key value} $at {
            if {$key ni [concat temp vdd [dict get $options sweeps]]} {
                error "size: row $name sweeps '$key', which the model does not"
            }
        }
        if {[dict exists $at vdd] && [llength [dict get $at vdd]] != 1} {
            error "size: row $name sweeps the supply, and the model takes one supply a row"
        }

        # Add its points
        set labels {}
        foreach corner_name $corners {
            set corner [::hipla::spec::corner $spec $corner_name]
            set temps [list {}]
            if {[dict exists $at temp]} {
                set temps [dict get $at temp]
            }
            foreach temp $temps {
                set point [dict create label $corner_name tables $corner_name corner $corner]
                if {$temp ne {}} {
                    set inner [::hipla::gmid::temp_name $corner_name $temp]
                    dict set point label $inner
                    dict set point tables $inner
                    dict set point corner [::hipla::gmid::corner $spec $inner]
                }
                set key [dict get $point label]
                if {[dict exists $at vdd] && [dict get $at vdd] != [dict get $point corner vdd]} {
                    set vdd [dict get $at vdd]
                    dict set point corner vdd $vdd
                    set key ${key}_vdd$vdd
                }
                if {![dict exists $points $key]} {
                    dict set point figures {}
                    dict set points $key $point
                }
                set wanted [dict get $points $key figures]
                if {$model ni $wanted} {
                    dict set points $key figures [linsert $wanted end $model]
                }
                lappend labels [list $key [dict get $point label]]
            }
        }
        lappend rows [dict create name $name figure $model bound $bound limit $limit unit $unit \
            scale $scale samples $samples points $labels]
    }

    # Add the constraint points
    foreach name $names {
        if {![dict exists $points $name]} {
            dict set points $name [dict create label $name tables $name \
                corner [::hipla::spec::corner $spec $name] figures {}]
        }
        dict set points $name figures [concat [dict get $points $name figures] [dict get $options constraints]]
    }
    return [dict create rows $rows points $points skipped $skipped corners $names]
}

# Refuse impossible slope windows
proc ::hipla::plan::check_windows {plan} {
    set lower {}
    set upper {}
    foreach row [dict get $plan rows] {
        if {[dict get $row figure] eq "slope_min" && [dict get $row bound] eq "min"} {
            lappend lower $row
        }
        if {[dict get $row figure] eq "slope_max" && [dict get $row bound] eq "max"} {
            lappend upper $row
        }
    }
    foreach high $upper {
        foreach low $lower {
            set shared [lmap point [dict get $high points] {
                expr {$point in [dict get $low points] ? [lindex $point 1] : [continue]}
            }]
            if {[llength $shared] == 0 || [dict get $high limit] >= [dict get $low limit]} continue
            error "size: row [dict get $high name] allows at most [dict get $high limit] [dict get $high unit]\
                and row [dict get $low name] needs at least [dict get $low limit] [dict get $low unit] at\
                [join $shared {, }], so no load can meet [dict get $high name]: the greatest local slope\
                is never below the least"
        }
    }
}

# Hold a figure for its margin
# The value is in the row's unit and the sigma in SI units.
proc ::hipla::plan::hold {row value sigma} {
    variable sigmas
    variable settle_factor
    variable slope_factor
    set held $value
    if {[dict get $row samples] > 0} {
        set sign [expr {[dict get $row bound] eq "min" ? -1 : 1}]
        set scale [dict get $row scale]
        set held [expr {$held + $sign * $sigmas * $sigma * $scale}]
    }
    switch -- [dict get $row figure] {
        settling {set held [expr {$held * $settle_factor}]}
        slope_min - slope_max {set held [expr {$held * $slope_factor}]}
    }
    return $held
}

# Scale an error band
proc ::hipla::plan::error_band {figure held limit {errors {}}} {
    if {$errors eq {}} {
        set errors $::hipla::plan::errors
    }
    if {![dict exists $errors $figure]} {
        error "size: no model error is known for the figure $figure"
    }
    return [expr {[dict get $errors $figure] * abs($held) / abs($limit)}]
}

# List the rows' margin entries
# Results hold each point's figures as a value and a sigma in SI units.
proc ::hipla::plan::entries {plan results {errors {}}} {
    set entries {}
    foreach row [dict get $plan rows] {
        dict with row {}
        foreach pair $points {
            lassign $pair key label
            set figures [dict get $results $key $figure]
            set value [expr {[dict get $figures value] * $scale}]
            set held [hold $row $value [dict get $figures sigma]]
            lappend entries [dict create row $name corner $label figure $value held $held \
                margin [::hipla::rank::margin $held $bound $limit] bound $bound limit $limit unit $unit \
                kind row band [error_band $figure $held $limit $errors]]
        }
    }
    return $entries
}

# Make a constraint's margin entry
proc ::hipla::plan::constraint {row corner value bound limit unit} {
    return [dict create row $row corner $corner figure $value held $value \
        margin [::hipla::rank::margin $value $bound $limit] bound $bound limit $limit unit $unit kind constraint]
}

package provide hipla::plan 0.1
