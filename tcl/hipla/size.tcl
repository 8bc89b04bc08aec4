# Device sizing search

# A worker process starts from this file alone, so the package folder goes on the path
if {[file dirname [file dirname [file normalize [info script]]]] ni $::auto_path} {
    lappend ::auto_path [file dirname [file dirname [file normalize [info script]]]]
}

package require hipla::spec
package require hipla::kit
package require hipla::params
package require hipla::gmid
package require hipla::pixel
package require hipla::mismatch
package require hipla::junction
package require hipla::toml

namespace eval ::hipla::size {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable script [file normalize [info script]]
    variable generator "bin/hipla size"

    # Hand-picked sizes of the first layout, where every search starts, so that
    # a run from the same limits and tables always ends at the same sizes
    variable start {
        photodiode {width 20 height 20}
        load {w 10 l 1}
        follower {w 4 l 1}
        select {w 4 l 0.15}
        keeper {w 0.42 l 8}
        mirror {w 10 l 2 ratio 1}
        ibias 2e-6
    }

    # Search axes with their least and greatest value, in um and A
    # MS stays at W >= 4 um and L = 0.15 um, because the supply rejection row
    # needs an on-resistance no higher than 4 / 0.15 um gives, and the model does
    # not predict rejection. A switch of 4 / 0.6 um read 29.2 dB at ff_hot in
    # `signoff sim signoff/column8.toml psrr --schematic --samples 0`.
    # The load and the follower keep L >= 1 um for the same row. Shorter ones let
    # the ripple through their drains: with the load at 14 / 0.25 and the follower
    # at 10 / 0.25 um the extracted column read 25.7 dB at ff_hot and 500 pA, and
    # on the schematic at those widths and 0.297 uA the least of tt, ss_hot and
    # ff_hot was 28.9 dB with L 0.5 / 0.25, 30.4 dB with 0.5 / 0.5, 31.9 dB with
    # 0.7 / 0.7 and 33.0 dB with 1 / 1 um (load / follower, same command).
    # Widths and lengths take the nodes of the table grid inside their bounds,
    # so every candidate reads tables of its own sizes.
    # The keeper keeps the kit's least width and only its length is searched.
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

    # Ladder places per octave of the bias current, and the coarse-to-fine moves
    # in ladder places (the table grid has two places an octave)
    variable steps 4
    variable levels {2 1}
    variable moves 12
    variable grid 0.005

    # Rows with samples are held at the nominal figure plus or minus this many sigma
    variable sigmas 3

    # The model reads settling low: against `signoff sim signoff/column8.toml settle
    # --schematic --samples 0 -j 3` on the committed sizes, and the same with
    # `--corner ss_hot --at temp=0,27,45,60` for the inner temperatures, it gives
    # 0.962 (ss_cold) to 0.979 of the bench at the five corners and 0.969 to 0.977
    # at the four inner temperatures, so settling is held at the model's figure
    # times 1.041.
    variable settle_factor 1.041

    # The model reads the local slope within 0.7 % of the bench: against `signoff
    # sim signoff/column8.toml dc --schematic --samples 0 -j 3` on the committed
    # sizes it gives 50.17 for 50.01 mV/dec at ss_cold and 80.04 for 80.06 mV/dec
    # at ff_hot, the corners that bind the window's two ends, so slopes are held
    # at the model's figure times the mean of the two ratios.
    variable slope_factor 0.999

    # The model's error per figure, as a share of the held figure, taken from the
    # extracted sign-off of the sized column (`signoff run signoff/column8.toml -v`
    # at 765d44f) against `bin/hipla margins` on the same sizes. Two candidates
    # whose margins differ by less than it are not told apart.
    # Slopes: the predict rows of that column read at most 1.13 % (ff_hot,
    # 500 pA), and the held slopes lie within 0.5 % of the worst of 40 samples
    # (79.99 against 80.08 mV/dec at ff_hot, 50.12 against 50.00 at ss_cold).
    # The W = 1 um tables had read 77.26 there, 3.65 % low.
    # Bandwidth: the predict rows, at most 1.07 % (ff_hot, 50 nA).
    # Settling: the held figure reads up to 4.2 % above the worst sample (35.18
    # against 33.77 us at tt, 43.23 against 41.61 us at 60 C).
    # Fixed-pattern noise: 2.835 against 2.472 mV at tt, 2.888 against 2.500 mV
    # at ff_cold, up to 15.5 % high. Supply: within 0.04 % at every corner.
    # The area is drawn exactly.
    variable errors {
        slope_min 0.012
        slope_max 0.012
        bandwidth 0.011
        settling  0.042
        fpn       0.16
        supply    0.01
        area      0.0
    }

    # Keeper current at every corner, and the mirror slave's room above V_DSsat, in A and V
    variable keeper_window {10e-9 50e-9}
    variable headroom 0.05

    # Figures the model predicts, by the limits file's figure: model figure, scale from SI, unit
    variable figures {
        dc.slope_min      {slope_min 1.0 mV/dec}
        dc.slope_max      {slope_max 1.0 mV/dec}
        ac.f3db           {bandwidth 1e-3 kHz}
        dc.vout_10n       {fpn 1e3 mV}
        settle.t_settle   {settling 1e6 us}
        supply.idd        {supply 1e6 uA}
        logpixel.area_um2 {area 1.0 um2}
    }

    # Benches that check a candidate in ngspice, and candidates checked at most
    variable benches {dc ac settle}
    variable attempts 3

    # Worker pool state, and the count of models built in this process
    variable token 0
    variable pool {}
    variable queue {}
    variable replies {}
    variable waiting 0
}

# Margins

# Relative margin of a value against a lower or an upper bound
proc ::hipla::size::margin {value bound limit} {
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

# Entry with the least margin, the first of equals
proc ::hipla::size::least {entries} {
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

# Whether score a comes closer than score b to meeting every row: a candidate
# that meets the constraints first, then the greater least margin
proc ::hipla::size::closer {a b} {
    if {[dict get $a ok] != [dict get $b ok]} {
        return [expr {[dict get $a ok] > [dict get $b ok]}]
    }
    return [expr {[dict get $a least] > [dict get $b least]}]
}

# Best least margin of the scores that hold every margin, with the model's
# error of its row in margin units, or nothing where none holds them all
proc ::hipla::size::anchor {scores} {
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

# Whether a score holds every margin, rows, area and constraints alike
proc ::hipla::size::held {score} {
    return [expr {[dict get $score ok] == 1 && [dict get $score floor] >= 0}]
}

# Whether a score is admitted: every margin held, and its least margin within
# the model's error of the best least margin of the whole search
proc ::hipla::size::admitted {score anchor} {
    if {$anchor eq {} || ![held $score]} {
        return 0
    }
    return [expr {[dict get $score least] >= [dict get $anchor least] - [dict get $anchor band]}]
}

# Index of the score that ranks first, the first of equals
# Admitted scores are compared by their row margins sorted from the least up.
# At each place the scores more than the model's error below the best one
# there drop out, and the one anchored at the best keeps a chain of small
# steps from walking a margin down. Scores left level at every place are
# taken in plain order of their sorted margins. Where nothing is admitted,
# the score closest to meeting every row ranks first.
proc ::hipla::size::choose {scores anchor} {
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
    if {[llength $left] == 0} {
        set pick 0
        for {set index 1} {$index < [llength $scores]} {incr index} {
            if {[closer [lindex $scores $index] [lindex $scores $pick]]} {
                set pick $index
            }
        }
        return $pick
    }

    # Drop, place by place, the scores beyond the model's error of the best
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

    # Take the greatest sorted margins of those left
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

# Grid

proc ::hipla::size::snap {value} {
    variable grid
    set snapped [expr {round($value / $grid) * $grid}]
    return [trim [format %.3f $snapped]]
}

# Plain decimal text without trailing zeros
proc ::hipla::size::trim {text} {
    if {[string first . $text] >= 0} {
        set text [string trimright [string trimright $text 0] .]
    }
    return $text
}

# Current on a ladder, three significant figures, written as a multiple of 1e-6
proc ::hipla::size::current_text {value} {
    return "[trim [format %.4f [format %.3g [expr {$value * 1e6}]]]]e-6"
}

# Values of one axis: the table grid's nodes for a width or a length, whole
# ratios for the mirror, and for the bias a geometric ladder through the start
# value, steps places an octave, with the bounds themselves on it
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

# Sizes and bias of a parameter dict alone, each group a plain dict
proc ::hipla::size::sizes {params} {
    set result {}
    foreach key {photodiode load follower select keeper mirror} {
        dict set result $key [dict create {*}[dict get $params $key]]
    }
    dict set result ibias [dict get $params ibias]
    return $result
}

# Read and write one axis of a parameter dict
proc ::hipla::size::get {params axis} {
    return [dict get $params {*}[split $axis .]]
}

proc ::hipla::size::put {params axis value} {
    dict set params {*}[split $axis .] $value
    return $params
}

# Grid tables that a search over the ladders can read: every size a device
# can take, at every table corner of the plan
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

# Ladders of every axis, each holding the start's value
proc ::hipla::size::ladders {start} {
    variable axes
    set result {}
    foreach axis [dict keys $axes] {
        dict set result $axis [ladder $axis [get $start $axis]]
    }
    return $result
}

# Place of the start's value on each ladder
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

# Sizes as one line, the candidate's name in caches and logs
proc ::hipla::size::key {params} {
    variable axes
    return [join [lmap axis [dict keys $axes] {format %s=%s $axis [get $params $axis]}]]
}

# Rows and points

# Rows of a limits file that the model predicts, and the points they need
# Each row gets its model figure, bound, limit, unit and list of points; a
# point is a corner, the corner at a row's temperature (ss_hot_t45), or the
# corner at a row's supply.
proc ::hipla::size::plan {spec} {
    variable figures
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
        if {![dict exists $figures $figure]} {
            lappend skipped $name
            continue
        }
        lassign [dict get $figures $figure] model scale unit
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

        # Corners: the row's own, else tt for rows with samples, else every corner
        if {[dict exists $row corners]} {
            set corners [dict get $row corners]
        } elseif {$samples > 0} {
            set corners [list tt]
        } else {
            set corners $names
        }
        set at [expr {[dict exists $row at] ? [dict get $row at] : {}}]
        dict for {key value} $at {
            if {$key ni {temp vdd}} {
                error "size: row $name sweeps '$key', which the model does not"
            }
        }
        if {[dict exists $at vdd] && [llength [dict get $at vdd]] != 1} {
            error "size: row $name sweeps the supply, and the model takes one supply a row"
        }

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

    # Headroom and keeper current at every corner of the limits file
    foreach name $names {
        if {![dict exists $points $name]} {
            dict set points $name [dict create label $name tables $name \
                corner [::hipla::spec::corner $spec $name] figures {}]
        }
        dict set points $name figures [concat [dict get $points $name figures] headroom keeper]
    }
    return [dict create rows $rows points $points skipped $skipped corners $names]
}

# Refuse windows that no design can meet before any search
# The greatest local slope is never below the least one.
proc ::hipla::size::check_windows {plan} {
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

# Model figures

# Kit's threshold sigma of a device role at a corner, in V
proc ::hipla::size::law {model role} {
    lassign [::hipla::pixel::size $model $role] width length
    set law [::hipla::mismatch::sigma nfet_01v8 $width $length -kit [dict get $model kit] \
        -corner [dict get $model corner]]
    return [dict get $law vth]
}

# Model with the load's or the follower's threshold moved by its sigma
proc ::hipla::size::shifted {model role} {
    dict set model shift $role [law $model $role]
    return $model
}

# Sigma of a figure from its shifts by the load's and the follower's threshold sigma
proc ::hipla::size::spread {nominal load follower} {
    return [expr {hypot($load - $nominal, $follower - $nominal)}]
}

# Model figures of one candidate at one point, in SI units
# Errors in reading the tables or the kit are marked so that the search stops on
# them; a bias that the model cannot solve only rules out the candidate.
proc ::hipla::size::measure {params point tables} {
    variable keeper_window
    variable headroom
    variable token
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
    set model [::hipla::pixel::model $params $corner -tables $tables]
    array unset ::hipla::size::operating
    dict set model token [incr token]
    set wanted [dict get $point figures]
    set result {}
    set load [shifted $model load]
    set follower [shifted $model follower]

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

    # Mirror slave at the lowest column voltage, V_DSsat taken as 2 I_D / g_m
    if {"headroom" in $wanted} {
        set point50 [::hipla::pixel::operating $model 50e-9]
        set vcol [dict get $point50 vcol]
        set slave [::hipla::pixel::device $model slave [dict get $point50 gate] $vcol 0.0]
        set saturation [expr {2.0 * [dict get $slave id] / [dict get $slave gm]}]
        dict set result headroom [dict create value $vcol limit [expr {$saturation + $headroom}]]
    }

    # Keeper current in the selected pixel and in a deselected one, dim and bright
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

# Model's error of a figure in margin units at a held value
proc ::hipla::size::error_band {figure held limit} {
    variable errors
    if {![dict exists $errors $figure]} {
        error "size: no model error is known for the figure $figure"
    }
    return [expr {[dict get $errors $figure] * abs($held) / abs($limit)}]
}

# Margin table of one candidate: every row at every point, then the constraints
proc ::hipla::size::table {plan results} {
    variable sigmas
    variable settle_factor
    variable slope_factor
    variable keeper_window
    set entries {}
    foreach row [dict get $plan rows] {
        dict with row {}
        foreach pair $points {
            lassign $pair key label
            set figures [dict get $results $key $figure]
            set value [expr {[dict get $figures value] * $scale}]
            set held $value
            if {$samples > 0} {
                set sign [expr {$bound eq "min" ? -1 : 1}]
                set held [expr {$held + $sign * $sigmas * [dict get $figures sigma] * $scale}]
            }
            if {$figure eq "settling"} {
                set held [expr {$held * $settle_factor}]
            }
            if {$figure in {slope_min slope_max}} {
                set held [expr {$held * $slope_factor}]
            }
            lappend entries [dict create row $name corner $label figure $value held $held \
                margin [margin $held $bound $limit] bound $bound limit $limit unit $unit kind row \
                band [error_band $figure $held $limit]]
        }
    }

    # Constraints of the project at every corner
    lassign $keeper_window keeper_low keeper_high
    foreach name [dict get $plan corners] {
        set headroom [dict get $results $name headroom]
        set vcol [expr {[dict get $headroom value] * 1e3}]
        set need [expr {[dict get $headroom limit] * 1e3}]
        lappend entries [dict create row headroom corner $name figure $vcol held $vcol \
            margin [margin $vcol min $need] bound min limit $need unit mV kind constraint]
        set keeper [dict get $results $name keeper]
        foreach {row bound limit side} [list keeper_low min $keeper_low low keeper_high max $keeper_high high] {
            set value [expr {[dict get $keeper $side] * 1e9}]
            lappend entries [dict create row $row corner $name figure $value held $value \
                margin [margin $value $bound [expr {$limit * 1e9}]] bound $bound \
                limit [expr {$limit * 1e9}] unit nA kind constraint]
        }
    }
    return $entries
}

# Score of a margin table: the least margin of the rows whose figure the sizes
# move, whether every constraint holds, the least margin of all entries, and
# the row margins sorted from the least up, each with the model's error
# The area is fixed by the pixel pitch and is held, but not ranked.
proc ::hipla::size::score {entries} {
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

# Model's error of an entry in margin units, zero where none is known
proc ::hipla::size::band {entry} {
    if {[dict exists $entry band]} {
        return [dict get $entry band]
    }
    return 0.0
}

# Margin table of one candidate at every point of a plan, in this process
proc ::hipla::size::margins {params plan tables} {
    remember_inputs
    set results {}
    dict for {key point} [dict get $plan points] {
        dict set results $key [measure $params $point $tables]
    }
    return [table $plan $results]
}

# Text of a margin table, one line an entry
proc ::hipla::size::table_text {entries} {
    set lines {}
    foreach entry $entries {
        dict with entry {}
        set word [expr {$bound eq "min" ? "at least" : "at most"}]
        lappend lines [format "%-20s %-12s %10s %10s %s %s %-7s margin %s" $row $corner [number $figure] \
            [number $held] $word [number $limit] $unit [format %.4f $margin]]
    }
    return [join $lines \n]
}

# Four significant figures in plain text
proc ::hipla::size::number {value} {
    set text [format %.4g $value]
    if {[string first e $text] >= 0} {
        set text [trim [format %.6f $value]]
    }
    return $text
}

# Layout fit

# Run the layout generator's own placement and its fit checks without Magic
# Magic's commands become stubs in a separate interpreter, so every check in
# layout/pixel.tcl and layout/bias.tcl that does not need a drawn shape runs
# as it does in `make layout`.
proc ::hipla::size::fits {params} {
    variable root
    variable layout
    if {![info exists layout] || ![interp exists $layout]} {
        set layout [interp create]
        $layout eval {
            rename puts {}
            proc puts {args} {}
            foreach command {cellname load units box paint erase label port select getcell identify} {
                proc $command {args} {}
            }
            namespace eval ::magic {
                proc gencell_makecell {args} {return nfet}
            }
        }
        $layout eval [list lappend auto_path [file join $root tcl]]
        $layout eval {package require hipla::pocket}
        foreach name {draw pixel bias} {
            $layout eval [list source [file join $root layout $name.tcl]]
        }
    }
    set status [catch {
        $layout eval [list ::layout::set_pitch $params]
        $layout eval [list ::layout::pixel logpixel $params 0]
        $layout eval [list ::layout::pixel logpixel_dummy $params 1]
        $layout eval [list ::layout::bias column_bias $params]
    } message]
    if {$status} {
        return [list 0 $message]
    }
    return [list 1 {}]
}

# Worker pool

# Keep the answers of a command that reads files which do not change during a search
proc ::hipla::size::remember {command} {
    set direct ${command}_direct
    if {[info commands $direct] ne {}} return
    rename $command $direct
    proc $command {args} [format {
        set key [list %s $args]
        if {![info exists ::hipla::size::memory($key)]} {
            set ::hipla::size::memory($key) [%s {*}$args]
        }
        return $::hipla::size::memory($key)
    } $command $direct]
}

proc ::hipla::size::remember_inputs {} {
    remember ::hipla::gmid::read_table
    remember ::hipla::gmid::load
    remember ::hipla::mismatch::sigma
    remember ::hipla::junction::parameters

    # Keep the operating points of one candidate at one point, which the
    # figures share, for a model that carries a token
    foreach command {::hipla::pixel::operating ::hipla::pixel::deselected} {
        set direct ${command}_direct
        if {[info commands $direct] ne {}} continue
        rename $command $direct
        proc $command {model iph} [format {
            if {![dict exists $model token]} {
                return [%1$s $model $iph]
            }
            set shift [expr {[dict exists $model shift] ? [dict get $model shift] : {}}]
            set key [list %2$s [dict get $model token] [dict get $model vdd] $shift $iph]
            if {![info exists ::hipla::size::operating($key)]} {
                set ::hipla::size::operating($key) [%1$s $model $iph]
            }
            return $::hipla::size::operating($key)
        } $direct $command]
    }
}

# Answer jobs on standard input, one line a job and one line a reply
proc ::hipla::size::serve {} {
    remember_inputs
    fconfigure stdout -buffering line
    while {[gets stdin line] >= 0} {
        if {[catch {lassign $line word id params point tables} message] || $word ne "job"} {
            puts [list reply ? fatal "size: a worker cannot read the job '[string range $line 0 80]'"]
            continue
        }
        if {[catch {measure $params $point $tables} result options]} {
            set kind fail
            if {[lindex [dict get $options -errorcode] 2] eq "SETUP"} {
                set kind fatal
            }
            set result [string map {\n " "} $result]
        } else {
            set kind ok
        }
        puts [list reply $id $kind $result]
    }
}

proc ::hipla::size::pool_start {count} {
    variable script
    variable pool
    pool_stop
    for {set index 0} {$index < $count} {incr index} {
        set channel [open |[list [info nameofexecutable] $script serve] r+]
        fconfigure $channel -buffering line -blocking 1
        dict set pool $channel {busy {} tables {}}
    }
}

proc ::hipla::size::pool_stop {} {
    variable pool
    dict for {channel state} $pool {
        catch {close $channel}
    }
    set pool {}
}

# Run jobs on the pool and return their replies by id
# A free worker takes a job whose tables it has read already, if one waits.
proc ::hipla::size::run_jobs {jobs} {
    variable pool
    variable queue
    variable replies
    variable waiting
    set queue $jobs
    set replies {}
    set waiting [llength $jobs]
    dict for {channel state} $pool {
        fileevent $channel readable [list ::hipla::size::collect $channel]
        dispatch $channel
    }
    while {$waiting > 0} {
        vwait ::hipla::size::waiting
    }
    dict for {channel state} $pool {
        fileevent $channel readable {}
    }
    if {[dict exists $replies error]} {
        error [dict get $replies error]
    }
    return $replies
}

proc ::hipla::size::dispatch {channel} {
    variable pool
    variable queue
    if {[llength $queue] == 0} return
    set known [dict get $pool $channel tables]
    set pick 0
    set index 0
    foreach job $queue {
        if {[dict get [lindex $job 2] tables] in $known} {
            set pick $index
            break
        }
        incr index
    }
    set job [lindex $queue $pick]
    set queue [lreplace $queue $pick $pick]
    lassign $job id params point tables
    dict set pool $channel busy $id
    if {[dict get $point tables] ni $known} {
        dict lappend pool $channel tables [dict get $point tables]
    }
    set line [list job $id $params $point $tables]
    if {[string first \n $line] >= 0} {
        error "size: the job $id does not fit on one line"
    }
    puts $channel $line
    flush $channel
}

proc ::hipla::size::collect {channel} {
    variable pool
    variable replies
    variable waiting
    if {[gets $channel line] < 0} {
        if {[eof $channel]} {
            fileevent $channel readable {}
            dict set replies error "size: a worker stopped while it ran job [dict get $pool $channel busy]"
            set waiting 0
        }
        return
    }
    if {[catch {lassign $line word id kind result}] || $word ne "reply" || $kind ni {ok fail fatal}} {
        dict set replies error "size: a worker replied '[string range $line 0 120]'"
        set waiting 0
        return
    }
    if {$kind eq "fatal"} {
        dict set replies error $result
        set waiting 0
        return
    }
    dict set replies $id [list $kind $result]
    dict set pool $channel busy {}
    incr waiting -1
    dispatch $channel
}

# Search

# Evaluate candidates that are not in the cache yet, on the pool or in this process
# The cache maps a candidate's key to its score and table, or to the reason it was ruled out.
proc ::hipla::size::evaluate {candidates plan tables cacheName {evaluator {}}} {
    upvar 1 $cacheName cache
    variable pool
    set jobs {}
    set fresh {}
    foreach params $candidates {
        set key [key $params]
        if {[dict exists $cache $key] || $key in $fresh} continue
        lassign [fits $params] fit reason
        if {!$fit} {
            dict set cache $key [dict create params $params ok -1 least -Inf reason "layout: $reason"]
            continue
        }
        lappend fresh $key
        dict for {point_key point} [dict get $plan points] {
            lappend jobs [list [list $key $point_key] $params $point_key $point $tables]
        }
    }

    # Hand out the corners with slopes first, so the short jobs fill the end
    set long {}
    set short {}
    foreach job $jobs {
        if {"slope_min" in [dict get [lindex $job 3] figures]} {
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
            lassign $job id params point_key point
            if {[catch {{*}$evaluator $params $point} result]} {
                dict set replies $id [list fail $result]
            } else {
                dict set replies $id [list ok $result]
            }
        }
    } elseif {[dict size $pool] > 0} {
        set replies [run_jobs [lmap job $jobs {lreplace $job 2 2}]]
    } else {
        remember_inputs
        foreach job $jobs {
            lassign $job id params point_key point
            if {[catch {measure $params $point $tables} result options]} {
                if {[lindex [dict get $options -errorcode] 2] eq "SETUP"} {
                    error $result
                }
                dict set replies $id [list fail $result]
            } else {
                dict set replies $id [list ok $result]
            }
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
        set entries [table $plan $results]
        dict set cache $key [dict merge [score $entries] [dict create params $params entries $entries]]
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

# One line about a scored candidate
proc ::hipla::size::describe {entry} {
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

# Score of a margin table with the entries moved by a sum of changes
proc ::hipla::size::score_moved {entries changes} {
    set moved {}
    foreach entry $entries change $changes {
        lappend moved [dict replace $entry margin [expr {[dict get $entry margin] + $change}]]
    }
    return [score $moved]
}

# Compound move predicted from the single moves' margin changes
# Margins are taken to add up along the axes. Moves are added one at a time,
# each time the one whose predicted score ranks first against the search's
# anchor, one move an axis, while it ranks above the moves so far.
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
        set index [choose $guesses $anchor]
        if {$index == 0} break
        set best [lindex $guesses $index]
        lassign [lindex $picks $index] axis next total
        dict set chosen $axis $next
    }
    return $chosen
}

# Anchor of the scored candidates in a cache
proc ::hipla::size::cache_anchor {cache} {
    set scores {}
    dict for {key entry} $cache {
        if {[dict get $entry ok] >= 0} {
            lappend scores $entry
        }
    }
    return [anchor $scores]
}

# Index of the neighbour to move to, or -1 to stay
# The ranking drops candidates place by place against the best of the set
# at hand, so a different set of neighbours can turn a choice around. A point
# that the search has stood on is never taken again, which rules out cycles.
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
    set pick [choose [lmap key $keys {dict get $cache $key}] $anchor]
    return [lindex $indices $pick]
}

# Coordinate search from the start over the ladders, coarse to fine
# At each level every axis is moved one level up and down. The best of those
# neighbours and of one compound move, which joins the single moves whose
# predicted margins add up to a better score, is taken while it beats the
# current point. A level ends when none does or after the given number of
# moves. Returns the cache and the counts.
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
        error "size: the start point is [describe [dict get $cache $current]]"
    }
    {*}$report "size: start, [describe [dict get $cache $current]]"

    set step 0
    foreach level [dict get $options -levels] {
        for {set move 0} {$move < [dict get $options -moves]} {incr move} {
            incr step

            # Neighbours along every axis, down before up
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

            # Join the single moves that the linear prediction favours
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

            # Take the neighbour that ranks first, where it ranks above the current point
            set pick [step_choice $cache $current [lmap params $neighbours {key $params}] $visited $anchor]
            set best $current
            set best_places $places
            if {$pick >= 0} {
                set best [key [lindex $neighbours $pick]]
                set best_places [lindex $neighbour_places $pick]
            }
            {*}$report [format "size: step %d, moves of %d ladder places, %d candidates evaluated, best %s" \
                $step $level $evaluated [describe [dict get $cache $best]]]
            if {$best eq $current} break
            lappend visited $best
            set current $best
            set places $best_places
        }
    }
    return [dict create cache $cache best $current evaluated $evaluated steps $step ladders $ladders]
}

# Candidates of a cache, best first, each ranked against the anchor of the whole cache
# Candidates that were ruled out follow in the cache's order.
proc ::hipla::size::ranked {cache} {
    set anchor [cache_anchor $cache]
    set left {}
    set out {}
    dict for {key entry} $cache {
        if {[dict get $entry ok] < 0} {
            lappend out $key
        } else {
            lappend left $key
        }
    }
    set order {}
    while {[llength $left] > 0} {
        set index [choose [lmap key $left {dict get $cache $key}] $anchor]
        lappend order [lindex $left $index]
        set left [lreplace $left $index $index]
    }
    return [concat $order $out]
}

# Refuse a best candidate that misses a row or a constraint, naming it
proc ::hipla::size::require_feasible {entry count} {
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
        $row $count [number $held] $unit $corner $word [number $limit] $unit $margin]
}

# Checking a candidate in ngspice

# Rows of a signoff configuration and its included limits that a bench's figures decide
proc ::hipla::size::bench_rows {folder config bench} {
    set data [::hipla::toml::read [file join $folder $config]]
    set rows {}
    if {[dict exists $data include]} {
        foreach path [dict get $data include] {
            set included [::hipla::toml::read [file join $folder $path]]
            if {[dict exists $included spec]} {
                lappend rows {*}[dict get $included spec]
            }
        }
    }
    if {[dict exists $data spec]} {
        lappend rows {*}[dict get $data spec]
    }
    set names {}
    foreach row $rows {
        if {[dict exists $row stretch] && [dict get $row stretch]} continue
        if {[string match $bench.* [dict get $row figure]]} {
            lappend names [dict get $row name]
        }
    }
    return $names
}

# Read the row lines of `signoff sim`; every expected row must be printed as met
proc ::hipla::size::read_sim {output expected} {
    set found {}
    set missed {}
    foreach line [split $output \n] {
        if {![string match "row *" $line]} continue
        if {![regexp {^row (\w+), ([a-z ]+?)( on the schematic)?: (.*)$} $line -> name status where text]} {
            error "size: cannot read the signoff line '$line'"
        }
        dict set found $name [list $status $text]
        if {$status ne "met"} {
            lappend missed "$name $status: $text"
        }
    }
    foreach name $expected {
        if {![dict exists $found $name]} {
            lappend missed "$name was not printed"
        }
    }
    return [dict create rows $found missed $missed]
}

# Parameter file with the sizes alone, which every version of the reader takes
proc ::hipla::size::sizes_text {params header} {
    set lines [list $header "# Widths and lengths in um, currents in A" ""]
    foreach key {photodiode load follower select keeper mirror} {
        lappend lines "$key {[dict get $params $key]}"
    }
    lappend lines "ibias [dict get $params ibias]"
    return "[join $lines \n]\n"
}

# Check a candidate in a copy of the committed project: netlist, layout, then the
# dc, ac and settle benches on the schematic at the rows' own corners and samples
proc ::hipla::size::verify {params folder args} {
    variable root
    variable benches
    variable generator
    set options [dict merge [dict create -config signoff/column8.toml -jobs 8 -report puts] $args]
    set report [dict get $options -report]
    set config [dict get $options -config]

    file delete -force $folder
    file mkdir $folder
    exec git -C $root archive HEAD | tar -x -C $folder
    set channel [open [file join $folder design column8.params] w]
    puts -nonewline $channel [sizes_text $params "# Candidate of $generator"]
    close $channel

    # Netlist and layout of the copy
    set here [pwd]
    cd $folder
    set failed [catch {
        exec [info nameofexecutable] bin/hipla netlist 2>@1
        exec make layout 2>@1
    } message]
    cd $here
    if {$failed} {
        return [dict create passed 0 runs 0 reasons [list "the copy does not build: [lindex [split $message \n] end]"] rows {}]
    }
    foreach cell {logpixel logpixel_dummy column_bias column8} {
        if {![file isfile [file join $folder build gds $cell.gds]]} {
            return [dict create passed 0 runs 0 reasons [list "make layout wrote no $cell.gds"] rows {}]
        }
    }
    {*}$report "size: the copy in [file tail $folder] builds its netlist and layout"

    # Benches, one signoff run each
    set runs 0
    set reasons {}
    set rows {}
    foreach bench $benches {
        set out build/verify/$bench
        cd $folder
        set code [catch {exec signoff sim $config $bench --schematic -j [dict get $options -jobs] \
            --out $out 2>@1} output]
        cd $here
        set folders [glob -nocomplain -types d [file join $folder $out spec $bench *]]
        incr runs [llength $folders]
        if {[catch {read_sim $output [bench_rows $folder $config $bench]} read]} {
            lappend reasons $read
            continue
        }
        set rows [dict merge $rows [dict get $read rows]]
        lappend reasons {*}[dict get $read missed]
        if {$code && [llength [dict get $read missed]] == 0} {
            lappend reasons "signoff sim $bench failed: [lindex [split [string trim $output] \n] end]"
        }
        {*}$report "size: $bench bench, [llength $folders] ngspice runs,\
            [expr {[llength [dict get $read missed]] == 0 && !$code ? "every row met" : "refused"}]"
    }
    return [dict create passed [expr {[llength $reasons] == 0}] runs $runs reasons $reasons rows $rows]
}

# Margin entries of the rows that ngspice met, from their worst values, each
# with the model's error of its figure where the plan names the row
# A row whose limit is zero has no relative margin and is left out.
proc ::hipla::size::checked_entries {rows {plan {}}} {
    set figures {}
    if {$plan ne {}} {
        foreach row [dict get $plan rows] {
            dict set figures [dict get $row name] [dict get $row figure]
        }
    }
    set entries {}
    dict for {name row} $rows {
        lassign $row status text
        if {![regexp {^([-+0-9.eE]+)} $text -> value]} {
            error "size: cannot read the value of row $name in '$text'"
        }
        set bounds [regexp -all -inline {at (least|most) ([-+0-9.eE]+)} $text]
        if {[llength $bounds] == 0} {
            error "size: cannot read the limit of row $name in '$text'"
        }
        foreach {all word limit} $bounds {
            if {$limit == 0} continue
            set bound [expr {$word eq "least" ? "min" : "max"}]
            set band 0.0
            if {[dict exists $figures $name]} {
                set band [error_band [dict get $figures $name] $value $limit]
            }
            lappend entries [dict create row $name corner ngspice figure $value held $value \
                margin [margin $value $bound $limit] bound $bound limit $limit unit {} kind row band $band]
        }
    }
    if {[llength $entries] == 0} {
        error "size: no row with a relative margin was met in ngspice"
    }
    return $entries
}

# Least relative margin of the rows that ngspice met
proc ::hipla::size::checked_margin {rows} {
    set worst [least [checked_entries $rows]]
    return [dict create least [dict get $worst margin] row [dict get $worst row] value [dict get $worst figure]]
}

# Candidate with its ngspice check: the least margin and the score of its met rows
proc ::hipla::size::checked {entry check plan} {
    set entries [checked_entries [dict get $check rows] $plan]
    set worst [least $entries]
    set least [dict create least [dict get $worst margin] row [dict get $worst row] value [dict get $worst figure]]
    return [dict merge $entry [dict create checked $least ngspice [score $entries]]]
}

proc ::hipla::size::report_checked {report entry} {
    set checked [dict get $entry checked]
    {*}$report [format "size: every row met in ngspice, least margin %.4f (%s, %s)" [dict get $checked least] \
        [dict get $checked row] [dict get $checked value]]
}

# Parameter file

proc ::hipla::size::params_text {params entries source least} {
    variable generator
    variable sigmas
    variable settle_factor
    variable slope_factor
    set text [sizes_text $params "# Generated by $generator from $source; do not edit"]
    set worst [dict get $least worst]
    append text "\n# Figures of the pixel model at each row's corners, in the limits file's units:\n"
    append text "# the nominal figure, the figure held against the limit ($sigmas sigma of mismatch\n"
    append text "# on rows with samples, slopes times $slope_factor and settling times $settle_factor for\n"
    append text "# the model's error) and the relative margin. Headroom and the keeper's current are\n"
    append text "# the project's own rows. The model does not predict supply rejection, which\n"
    append text "# holds MS at 4 / 0.15 um or wider.\n"
    append text [format "# Least margin %.4f, %s at %s.\n" [dict get $least least] [dict get $worst row] \
        [dict get $worst corner]]
    if {[dict exists $least checked]} {
        set checked [dict get $least checked]
        append text [format "# In ngspice on the schematic with the rows' own samples: least margin %.4f, %s.\n" \
            [dict get $checked least] [dict get $checked row]]
    }
    append text "predicted \{\n"
    set rows {}
    foreach entry $entries {
        dict lappend rows [dict get $entry row] $entry
    }
    dict for {row list} $rows {
        append text "    $row \{\n"
        foreach entry $list {
            append text [format "        %s {figure %s held %s margin %s}\n" [dict get $entry corner] \
                [number [dict get $entry figure]] [number [dict get $entry held]] \
                [format %.4f [dict get $entry margin]]]
        }
        append text "    \}\n"
    }
    append text "\}\n"
    return $text
}

# Whole run: search, check the best candidates in ngspice, write the parameter file
# Nothing is written unless a candidate passes.
proc ::hipla::size::run {args} {
    variable root
    variable start
    variable attempts
    set options [dict merge [dict create -limits signoff/column8.limits.toml -config signoff/column8.toml \
        -params design/column8.params -start {} -tables [file join $root build tables] -jobs 8 \
        -levels $::hipla::size::levels -report puts -folder [file join $root build size]] $args]
    set report [dict get $options -report]
    set limits [dict get $options -limits]

    set spec [::hipla::spec::read [file join $root $limits]]
    set plan [plan $spec]
    check_windows $plan
    set first $start
    if {[dict get $options -start] ne {}} {
        set first [::hipla::params::read [dict get $options -start]]
    }
    {*}$report "size: [llength [dict get $plan rows]] rows of $limits at [dict size [dict get $plan points]]\
        points; not predicted: [join [dict get $plan skipped] {, }]"

    # Search on the worker pool
    pool_start [dict get $options -jobs]
    set status [catch {
        search $first $plan [dict get $options -tables] -levels [dict get $options -levels] -report $report
    } result]
    pool_stop
    if {$status} {
        return -code error $result
    }
    set cache [dict get $result cache]
    set count [dict get $result evaluated]
    set order [ranked $cache]
    require_feasible [dict get $cache [lindex $order 0]] $count

    # Check the best candidates in ngspice until one passes, then the start
    # point, and rank those that pass by the same rule on their ngspice margins
    set runs 0
    set passed {}
    set refusals {}
    set checks 0
    set folder [file join [dict get $options -folder] check]
    set check_options [list -config [dict get $options -config] -jobs [dict get $options -jobs] -report $report]
    foreach key [lrange $order 0 [expr {$attempts - 1}]] {
        set entry [dict get $cache $key]
        if {![held $entry]} break
        {*}$report "size: checking $key in ngspice, model [describe $entry]"
        incr checks
        set check [verify [dict get $entry params] $folder$checks {*}$check_options]
        incr runs [dict get $check runs]
        if {![info exists per_point]} {
            set per_point [dict get $check runs]
        }
        if {[dict get $check passed]} {
            lappend passed [checked $entry $check $plan]
            report_checked $report [lindex $passed end]
            break
        }
        lappend refusals "$key: [join [dict get $check reasons] {; }]"
        {*}$report "size: refused, [join [dict get $check reasons] {; }]"
    }
    if {[llength $passed] == 0} {
        error "size: no candidate passed ngspice after $runs runs: [join $refusals { | }]"
    }
    set first_key [key [sizes $first]]
    if {[key [dict get [lindex $passed 0] params]] ne $first_key && [dict get $cache $first_key ok] == 1} {
        set entry [dict get $cache $first_key]
        {*}$report "size: checking the start point $first_key in ngspice, model [describe $entry]"
        incr checks
        set check [verify [dict get $entry params] $folder$checks {*}$check_options]
        incr runs [dict get $check runs]
        if {[dict get $check passed]} {
            lappend passed [checked $entry $check $plan]
            report_checked $report [lindex $passed end]
        } else {
            {*}$report "size: the start point is refused, [join [dict get $check reasons] {; }]"
        }
    }
    set scores [lmap entry $passed {dict get $entry ngspice}]
    set chosen [lindex $passed [choose $scores [anchor $scores]]]
    {*}$report "size: ngspice ranks [key [dict get $chosen params]] first of [llength $passed]"

    # Write the parameter file through a temporary file
    set path [dict get $options -params]
    set text [params_text [dict get $chosen params] [dict get $chosen entries] $limits $chosen]
    ::hipla::params::parse $text $path
    set temporary $path.partial
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path

    # Counts: grid tables the search could read, and a plain grid over the same ladders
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

# Worker process
if {[info exists ::argv0] && [file normalize $::argv0] eq $::hipla::size::script && [lindex $::argv 0] eq "serve"} {
    ::hipla::size::serve
}
