# Cell placement

package require hipla::pocket
package require hipla::params

namespace eval ::hipla::place {
    namespace export pitch pixel bias column fits nfet shape snap check

    variable grid 0.005

    # Keep the 20 x 20 um diode's pitch
    variable pitch_x 36.0
    variable pitch_y 40.0
    variable diode_width 20.0
    variable diode_height 20.0
    variable vdd_rail {0.4 1.4}
    variable gnd_strap {0.3 1.1}
}

# Check the named groups' sizes
proc ::hipla::place::check {params groups} {
    set schema $::hipla::params::schema
    if {[catch {dict size $params}]} {
        throw {HIPLA PLACE INPUT} "place: the parameters are not a dict"
    }
    foreach group $groups {
        if {![dict exists $schema $group]} {
            error "place: unknown group '$group'"
        }
        foreach field [dict get $schema $group] {
            if {[catch {dict get $params $group $field} value]} {
                throw {HIPLA PLACE INPUT} "place: missing key '$group.$field'"
            }
            if {![::hipla::params::positive $value]} {
                throw {HIPLA PLACE INPUT} "place: key '$group.$field' must be a positive number, got '$value'"
            }
            if {$field eq "ratio" && ![regexp {^[1-9][0-9]*$} $value]} {
                throw {HIPLA PLACE INPUT} "place: key '$group.$field' must be a whole number, got '$value'"
            }
        }
    }
}

# Raise a fit failure
proc ::hipla::place::misfit {message} {
    throw {HIPLA PLACE FIT} $message
}

# Check a rectangle on the grid
# Magic's generator stops at an empty rectangle, so a size that makes one does not fit.
proc ::hipla::place::box {x1 y1 x2 y2} {
    lassign [lmap value [list $x1 $y1 $x2 $y2] {snap $value}] snap_x1 snap_y1 snap_x2 snap_y2
    if {$snap_x2 <= $snap_x1 || $snap_y2 <= $snap_y1} {
        misfit "layout: empty rectangle $snap_x1 $snap_y1 $snap_x2 $snap_y2"
    }
    return [list $x1 $y1 $x2 $y2]
}

# Snap to the manufacturing grid
proc ::hipla::place::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

# Describe a placed nfet
proc ::hipla::place::nfet {x y w l gate_side} {
    if {$gate_side ni {top bottom}} {
        error "place: gate side '$gate_side' is neither top nor bottom"
    }
    return [dict create x $x y $y w $w l $l gate $gate_side]
}

# Give an nfet feature's rectangle
# The offsets copy the kit generator's drawing for nf = 1, one gate contact and
# a guard ring, so they must change whenever ::layout::nfet's options do.
proc ::hipla::place::shape {device part} {
    dict with device {}
    set half_l [expr {$l / 2.0}]
    set half_w [expr {$w / 2.0}]
    set shift [expr {$gate eq "top" ? -0.155 : 0.155}]
    set strip_y1 [expr {$y - $half_w + $shift}]
    set strip_y2 [expr {$y + $half_w + $shift}]
    set pad_half [expr {max($half_l - 0.02, 0.145)}]
    set ring [expr {$half_l + 0.715}]
    set ring_y [expr {$half_w + 0.63}]
    switch -- $part {
        left {
            return [list [expr {$x - $half_l - 0.26}] $strip_y1 [expr {$x - $half_l - 0.03}] $strip_y2]
        }
        right {
            return [list [expr {$x + $half_l + 0.03}] $strip_y1 [expr {$x + $half_l + 0.26}] $strip_y2]
        }
        pad {
            if {$gate eq "top"} {
                return [list [expr {$x - $pad_half}] [expr {$y + $half_w + 0.005}] \
                    [expr {$x + $pad_half}] [expr {$y + $half_w + 0.235}]]
            }
            return [list [expr {$x - $pad_half}] [expr {$y - $half_w - 0.235}] \
                [expr {$x + $pad_half}] [expr {$y - $half_w - 0.005}]]
        }
        ring {
            # Give the tap's centre lines
            return [list [expr {$x - $ring}] [expr {$y - $ring_y}] [expr {$x + $ring}] [expr {$y + $ring_y}]]
        }
        default {
            error "place: unknown nfet part '$part'"
        }
    }
}

# Grow the pitch with the diode
proc ::hipla::place::pitch {params} {
    variable pitch_x
    variable pitch_y
    variable diode_width
    variable diode_height
    variable vdd_rail
    variable gnd_strap
    check $params photodiode

    set x [expr {$pitch_x + max(0.0, [dict get $params photodiode width] - $diode_width)}]
    set y [expr {$pitch_y + max(0.0, [dict get $params photodiode height] - $diode_height)}]
    return [dict create pitch_x $x pitch_y $y vdd_rail $vdd_rail \
        gnd_rail [list [expr {$y - 1.4}] [expr {$y - 0.4}]] \
        col_track [list [expr {$x - 1.0}] [expr {$x - 0.5}]] gnd_strap $gnd_strap]
}

# Place logpixel or logpixel_dummy
# Rectangles are {x1 y1 x2 y2}, points {x y} and metal1 to metal3 joins
# {via1_x via2_x y}, in um of the cell.
proc ::hipla::place::pixel {name params} {
    check $params {photodiode load follower select keeper}
    set place [pitch $params]
    set pitch_x [dict get $place pitch_x]
    set pitch_y [dict get $place pitch_y]
    lassign [dict get $place vdd_rail] vdd_y1 vdd_y2
    lassign [dict get $place gnd_rail] gnd_y1 gnd_y2
    lassign [dict get $place col_track] col_x1 col_x2
    lassign [dict get $place gnd_strap] strap_x1 strap_x2

    set diode_w [dict get $params photodiode width]
    set diode_h [dict get $params photodiode height]
    lassign [list [dict get $params load w] [dict get $params load l]] load_w load_l
    lassign [list [dict get $params follower w] [dict get $params follower l]] foll_w foll_l
    lassign [list [dict get $params select w] [dict get $params select l]] sel_w sel_l
    lassign [list [dict get $params keeper w] [dict get $params keeper l]] keep_w keep_l

    # Place the diode and ring
    set ring_w 0.5
    set ring_gap 0.3
    set ring_x1 0.4
    set ring_y1 [expr {$vdd_y2 + 0.5}]
    set diode_x1 [expr {$ring_x1 + $ring_w + $ring_gap}]
    set diode_y1 [expr {$ring_y1 + $ring_w + $ring_gap}]
    set diode_x2 [expr {$diode_x1 + $diode_w}]
    set diode_y2 [expr {$diode_y1 + $diode_h}]
    set ring_x2 [expr {$diode_x2 + $ring_gap + $ring_w}]
    set ring_y2 [expr {$diode_y2 + $ring_gap + $ring_w}]
    dict set place diode [box $diode_x1 $diode_y1 $diode_x2 $diode_y2]
    dict set place ring [box $ring_x1 $ring_y1 $ring_x2 $ring_y2]
    dict set place ring_width $ring_w

    # Tie the ring to GND
    dict set place ring_tie [box $ring_x1 [expr {$ring_y2 - $ring_w}] [expr {$ring_x1 + 1.0}] [expr {$gnd_y1 + 0.1}]]
    dict set place gnd_join [list 1.9 [expr {($strap_x1 + $strap_x2) / 2.0}] [expr {($gnd_y1 + $gnd_y2) / 2.0}]]

    # Place the load
    set load_x [expr {$ring_x2 + 0.3 + $load_l / 2.0 + 0.8}]
    set load_y [expr {$ring_y1 + 0.5 + $load_w / 2.0 + 0.8}]
    set load [nfet $load_x $load_y $load_w $load_l top]
    dict set place load $load
    dict set place load_bridge [box [expr {$ring_x2 - 0.2}] [expr {$load_y - 1.0}] \
        [expr {$load_x - $load_l / 2.0 - 0.7}] [expr {$load_y + 1.0}]]

    # Tie the load's drain to VDD
    lassign [shape $load right] drain_x1 drain_y1 drain_x2 drain_y2
    dict set place load_drain_tie [box $drain_x1 [expr {$vdd_y2 - 0.2}] $drain_x2 [expr {$drain_y1 + 0.3}]]

    # Place the follower's pocket
    lassign [::hipla::pocket::hole [dict get $params follower]] hole_x hole_y
    set deep_x [expr {$hole_x + 1.03}]
    set deep_y [expr {$hole_y + 1.03}]
    set well_x [expr {$deep_x + 0.4}]
    set well_y [expr {$deep_y + 0.4}]
    set foll_x [expr {$load_x + $load_l / 2.0 + 0.8 + 0.7 + $well_x}]
    set foll_y $load_y
    dict set place deep_well [box [expr {$foll_x - $deep_x}] [expr {$foll_y - $deep_y}] \
        [expr {$foll_x + $deep_x}] [expr {$foll_y + $deep_y}]]
    dict set place well [box [expr {$foll_x - $well_x}] [expr {$foll_y - $well_y}] \
        [expr {$foll_x + $well_x}] [expr {$foll_y + $well_y}]]
    dict set place hole [box [expr {$foll_x - $hole_x}] [expr {$foll_y - $hole_y}] \
        [expr {$foll_x + $hole_x}] [expr {$foll_y + $hole_y}]]
    set foll [nfet $foll_x $foll_y $foll_w $foll_l top]
    dict set place follower $foll

    # Strap VDD over the pocket
    set vdd_x1 [expr {$foll_x - $well_x - 0.1}]
    set vdd_x2 [expr {$foll_x + $well_x + 0.1}]
    dict set place vdd_strap [list $vdd_x1 $vdd_x2]
    dict set place vdd_join [list [expr {$vdd_x1 + 2.0}] [expr {$vdd_x1 + 1.0}] [expr {($vdd_y1 + $vdd_y2) / 2.0}]]

    # Fit VLOAD and VKEEP
    set vload_x [expr {$ring_x2 + 0.7}]
    set vkeep_x [expr {$vdd_x1 - 0.9}]
    if {$vkeep_x - $vload_x < 0.8} {
        misfit "layout: $name has no room for the VLOAD and VKEEP tracks"
    }
    set vload_x1 [expr {$vload_x - 0.25}]
    set vload_x2 [expr {$vload_x + 0.25}]
    set vkeep_x1 [expr {$vkeep_x - 0.25}]
    set vkeep_x2 [expr {$vkeep_x + 0.25}]
    dict set place vload_track [list $vload_x1 $vload_x2]
    dict set place vkeep_track [list $vkeep_x1 $vkeep_x2]

    # Join the load's gate to VLOAD
    lassign [shape $load pad] lg_x1 lg_y1 lg_x2 lg_y2
    dict set place vload_join [list $load_x $vload_x [expr {$lg_y1 + 0.27}]]

    # Tie the n-well to VDD
    set tap_y1 [expr {$foll_y - $well_y + 0.2}]
    set tap_y2 [expr {$foll_y - $hole_y - 0.33}]
    set tap_x1 [expr {$foll_x - $well_x + 0.6}]
    set tap_x2 [expr {$foll_x + $well_x - 0.6}]
    dict set place well_tap [box $tap_x1 $tap_y1 $tap_x2 $tap_y2]
    dict set place well_tap_tie [box $tap_x1 [expr {$vdd_y2 - 0.2}] [expr {$tap_x1 + 0.7}] [expr {$tap_y1 + 0.1}]]

    # Tie the follower's drain
    lassign [shape $foll left] fd_x1 fd_y1 fd_x2 fd_y2
    dict set place follower_drain_tie [box $fd_x1 [expr {$tap_y2 - 0.1}] $fd_x2 [expr {$fd_y1 + 0.3}]]

    # Tie the follower's source to its body
    # A narrow follower's gate pad comes within 0.4 um of the centre, so the
    # strap stops one metal1 space under the pad to keep S off PD.
    lassign [shape $foll right] fs_x1 fs_y1 fs_x2 fs_y2
    lassign [shape $foll ring] fr_x1 fr_y1 fr_x2 fr_y2
    lassign [shape $foll pad] fg_x1 fg_y1 fg_x2 fg_y2
    set strap_top [expr {min($foll_y + 0.4, $fg_y1 - 0.14)}]
    dict set place body_contact [box [expr {$fr_x2 - 0.085}] [expr {$foll_y - 0.3}] \
        [expr {$fr_x2 + 0.085}] [expr {min($foll_y + 0.3, $strap_top - 0.06)}]]
    dict set place body_strap [box $fs_x1 [expr {$foll_y - 0.4}] [expr {$fr_x2 + 0.3}] $strap_top]
    set s_x1 [expr {$fr_x2 - 0.115}]
    set s_x2 [expr {$fr_x2 + 0.3}]

    # Route PD
    set pd_y [expr {$fg_y1 + 0.27}]
    dict set place follower_gate [box $fg_x1 $fg_y1 $fg_x2 [expr {$fg_y1 + 0.42}]]
    dict set place follower_via [list $foll_x $pd_y]
    set contact_x1 [expr {$diode_x2 - 0.5}]
    set contact_x2 [expr {$diode_x2 - 0.25}]
    dict set place diode_contact [box $contact_x1 [expr {$pd_y - 0.4}] $contact_x2 [expr {$pd_y + 0.4}]]
    dict set place diode_pad [box [expr {$contact_x1 - 0.08}] [expr {$pd_y - 0.48}] \
        [expr {$contact_x2 + 0.08}] [expr {$pd_y + 0.48}]]
    dict set place diode_mcon [box $contact_x1 [expr {$pd_y - 0.3}] $contact_x2 [expr {$pd_y + 0.3}]]
    set diode_via_x [expr {($contact_x1 + $contact_x2) / 2.0}]
    dict set place diode_via [list $diode_via_x $pd_y]
    lassign [shape $load left] ls_x1 ls_y1 ls_x2 ls_y2
    if {$pd_y < $ls_y1 + 0.5 || $pd_y > $ls_y2 - 0.5} {
        misfit "layout: PD track at $pd_y misses the load's source strip"
    }
    dict set place load_source_pad [box [expr {$ls_x2 - 0.4}] [expr {$pd_y - 0.4}] $ls_x2 [expr {$pd_y + 0.4}]]
    dict set place load_via [list [expr {$ls_x2 - 0.2}] $pd_y]
    dict set place pd_route [box [expr {$diode_via_x - 0.2}] [expr {$pd_y - 0.2}] \
        [expr {$foll_x + 0.2}] [expr {$pd_y + 0.2}]]

    # Fit the switch row
    set sel_x [expr {$col_x1 - 1.2 - $sel_l / 2.0 - 0.8}]
    set sel_y [expr {$ring_y2 + max($sel_w, $keep_w) / 2.0 + 1.0}]
    set row_y1 [expr {$sel_y - max($sel_w, $keep_w - 0.31) / 2.0 - 0.9}]
    set row_y2 [expr {$sel_y + max($sel_w, $keep_w + 0.31) / 2.0 + 0.9}]
    if {$row_y2 + 0.3 > $gnd_y1 || $vdd_x2 > $col_x1 + 0.2 || $foll_y + $well_y > $row_y1 - 0.5 \
            || $load_y + $load_w / 2.0 + 0.9 > $row_y1 - 0.5} {
        misfit "layout: $name does not fit the pitch with these sizes"
    }

    # Place the switch
    set select [nfet $sel_x $sel_y $sel_w $sel_l bottom]
    dict set place select $select
    lassign [shape $select left] sd_x1 sd_y1 sd_x2 sd_y2
    lassign [shape $select right] sc_x1 sc_y1 sc_x2 sc_y2
    lassign [shape $select pad] sg_x1 sg_y1 sg_x2 sg_y2
    lassign [shape $select ring] sr_x1 sr_y1 sr_x2 sr_y2
    if {$s_x2 + 0.3 > $sr_x1 - 0.1} {
        misfit "layout: select switch overlaps the S route"
    }

    # Place the keeper
    # The keeper sits 0.155 um above the switch, so that its drain strip meets S.
    set keep_x [expr {$s_x1 - $keep_l / 2.0 - 1.0}]
    set keeper [nfet $keep_x [expr {$sel_y + 0.155}] $keep_w $keep_l top]
    dict set place keeper $keeper
    lassign [shape $keeper left] ks_x1 ks_y1 ks_x2 ks_y2
    lassign [shape $keeper ring] kr_x1 kr_y1 kr_x2 kr_y2
    lassign [shape $keeper pad] kg_x1 kg_y1 kg_x2 kg_y2
    lassign [shape $keeper right] kd_x1 kd_y1 kd_x2 kd_y2

    # Tie the keeper to GND
    set tie_x1 [expr {$ks_x1 - 1.35}]
    if {$tie_x1 < $ring_x1 + 1.3} {
        misfit "layout: keeper does not fit beside the S route in $name"
    }
    dict set place keeper_source_tie [box $tie_x1 $ks_y1 $ks_x2 $ks_y2]
    dict set place keeper_ring_contact [box [expr {$kr_x1 - 0.085}] [expr {$ks_y1 + 0.125}] \
        [expr {$kr_x1 + 0.085}] [expr {$ks_y2 - 0.125}]]
    dict set place keeper_rail_tie [box $tie_x1 $ks_y1 [expr {$tie_x1 + 0.5}] [expr {$gnd_y1 + 0.1}]]

    # Join the keeper's gate to VKEEP
    set via_x [expr {max($vkeep_x + 0.6, min($kg_x1 + 0.2, $keep_x))}]
    dict set place vkeep_join [list $via_x $vkeep_x [expr {$kg_y1 + 0.27}]]

    # Route S
    set s_y1 [expr {$sel_y - 0.2}]
    set s_y2 [expr {$sel_y + 0.2}]
    set s_mid [expr {($foll_y + $sel_y) / 2.0}]
    dict set place s_route [box $s_x1 [expr {$foll_y - 0.4}] $s_x2 $s_y2]
    dict set place s_bar [box $kd_x1 $s_y1 $sd_x2 $s_y2]

    # Join the switch to COL
    dict set place col_tie [box $sc_x1 $s_y1 [expr {$col_x2 - 0.05}] $s_y2]
    dict set place col_via [list [expr {($col_x1 + $col_x2) / 2.0}] $sel_y]

    # Tie the switch's ring
    dict set place select_ring_contact [box [expr {$sel_x - 0.3}] [expr {$sr_y2 - 0.085}] \
        [expr {$sel_x + 0.3}] [expr {$sr_y2 + 0.085}]]
    dict set place select_ring_tie [box [expr {$sel_x - 0.36}] [expr {$sr_y2 - 0.145}] \
        [expr {$sel_x + 0.36}] [expr {$gnd_y1 + 0.1}]]

    # Route SEL
    set sel_track [expr {$sg_y2 - 0.33}]
    dict set place select_gate [box [expr {$sel_x - 0.18}] [expr {$sg_y2 - 0.52}] [expr {$sel_x + 0.18}] $sg_y2]
    dict set place sel_via [list $sel_x $sel_track]
    dict set place sel_route [box 0 [expr {$sel_track - 0.2}] [expr {$sel_x + 0.2}] [expr {$sel_track + 0.2}]]
    dict set place sel_ground_via [list [expr {$ring_x1 + 0.5}] $sel_track]

    # Place the ports
    set mid_vdd [expr {($vdd_y1 + $vdd_y2) / 2.0}]
    set mid_gnd [expr {($gnd_y1 + $gnd_y2) / 2.0}]
    dict set place pins [dict create \
        VDD [box 0 [expr {$mid_vdd - 0.2}] 0.4 [expr {$mid_vdd + 0.2}]] \
        GND [box 0 [expr {$mid_gnd - 0.2}] 0.4 [expr {$mid_gnd + 0.2}]] \
        VLOAD [box $vload_x1 [expr {$pitch_y - 0.4}] $vload_x2 $pitch_y] \
        VKEEP [box $vkeep_x1 [expr {$pitch_y - 0.4}] $vkeep_x2 $pitch_y] \
        SEL [box 0 [expr {$sel_track - 0.2}] 0.4 [expr {$sel_track + 0.2}]] \
        COL [box $col_x1 [expr {$pitch_y - 0.4}] $col_x2 $pitch_y] \
        PD [box [expr {$diode_via_x + 0.4}] [expr {$pd_y - 0.2}] [expr {$diode_via_x + 0.8}] [expr {$pd_y + 0.2}]] \
        S [box $s_x1 [expr {$s_mid - 0.2}] $s_x2 [expr {$s_mid + 0.2}]]]

    # Span the cell with rails and tracks
    lassign [dict get $place vdd_strap] vdd_x1 vdd_x2
    dict set place vdd_rail_box [list 0 $vdd_y1 $pitch_x $vdd_y2]
    dict set place gnd_rail_box [list 0 $gnd_y1 $pitch_x $gnd_y2]
    dict set place gnd_strap_box [list $strap_x1 0 $strap_x2 $pitch_y]
    dict set place vdd_strap_box [list $vdd_x1 0 $vdd_x2 $pitch_y]
    dict set place vload_box [list $vload_x1 0 $vload_x2 $pitch_y]
    dict set place vkeep_box [list $vkeep_x1 0 $vkeep_x2 $pitch_y]
    dict set place col_box [list $col_x1 0 $col_x2 $pitch_y]

    # Keep the column's points
    dict set place pd_point [list [expr {$diode_via_x + 0.6}] $pd_y]
    dict set place source_point [list [expr {($s_x1 + $s_x2) / 2.0}] $s_mid]
    dict set place sel_point [list 0.2 $sel_track]
    return $place
}

# Place column_bias
proc ::hipla::place::bias {name params pixel} {
    check $params mirror
    set w [dict get $params mirror w]
    set l [dict get $params mirror l]
    set ratio [dict get $params mirror ratio]
    set place [dict create pitch_x [dict get $pixel pitch_x]]
    foreach key {col_track gnd_strap vdd_rail vkeep_track} {
        dict set place $key [dict get $pixel $key]
    }
    lassign [dict get $pixel col_track] col_x1 col_x2
    lassign [dict get $pixel gnd_strap] strap_x1 strap_x2
    lassign [dict get $pixel vdd_rail] rail_y1 rail_y2
    lassign [dict get $pixel vkeep_track] keep_x1 keep_x2

    # Size the cell
    set ring_x [expr {$l / 2.0 + 0.8}]
    set ring_y [expr {$w / 2.0 + 0.715}]
    set y [expr {$rail_y2 + 0.6 + $ring_y}]
    set height [snap [expr {$y + $ring_y + 0.6}]]
    dict set place height $height
    dict set place gnd_join [list 1.9 [expr {($strap_x1 + $strap_x2) / 2.0}] [expr {($rail_y1 + $rail_y2) / 2.0}]]

    # Place the mirror
    set step [expr {2.0 * $ring_x + 0.8}]
    set x0 [expr {2.0 + $ring_x}]
    set devices [list [nfet $x0 $y $w $l top]]
    for {set index 0} {$index < $ratio} {incr index} {
        lappend devices [nfet [expr {$x0 + ($index + 1) * $step}] $y $w $l top]
    }
    set last_x [expr {$x0 + $ratio * $step}]
    if {$last_x + $ring_x + 2.0 > $col_x1} {
        misfit "layout: $name does not fit with ratio $ratio"
    }
    dict set place devices $devices

    # Tie sources and rings
    set ties {}
    foreach device $devices {
        lassign [shape $device left] x1 y1 x2 y2
        lassign [shape $device ring] r_x1 r_y1 r_x2 r_y2
        lappend ties [list \
            [box $x1 [expr {$rail_y2 - 0.2}] $x2 [expr {$y1 + 0.3}]] \
            [box [expr {$x1 + 0.03}] [expr {$r_y1 - 0.085}] [expr {$x2 - 0.03}] [expr {$r_y1 + 0.085}]]]
    }
    dict set place ground_ties $ties

    # Join the gates to VKEEP
    lassign [shape [lindex $devices end] pad] p_x1 gate_y1 p_x2 gate_y2
    set keep_x [expr {($keep_x1 + $keep_x2) / 2.0}]
    set via_x [expr {$keep_x + 0.6}]
    dict set place gate_line [box 0 $gate_y1 [expr {max($p_x2, $via_x + 0.2)}] $gate_y2]
    dict set place vkeep_join [list $via_x $keep_x [expr {$gate_y1 + 0.2}]]
    dict set place vkeep_stub [box $keep_x1 [expr {$gate_y1 - 0.05}] $keep_x2 $height]

    # Diode-connect the master
    lassign [shape [lindex $devices 0] right] x1 y1 x2 y2
    dict set place master_tie [box [expr {$x1 - 0.13}] [expr {$y2 - 0.3}] $x2 $gate_y2]

    # Route the drains to COL
    set col_y [expr {$y - 0.1}]
    set pads {}
    foreach device [lrange $devices 1 end] {
        lassign [shape $device right] x1 y1 x2 y2
        lappend pads [list [box [expr {$x1 - 0.04}] [expr {$col_y - 0.35}] [expr {$x2 + 0.09}] [expr {$col_y + 0.35}]] \
            [list [expr {($x1 + $x2) / 2.0}] $col_y]]
    }
    dict set place drain_pads $pads
    lassign [shape [lindex $devices 1] right] x1 y1 x2 y2
    dict set place col_route [box [expr {($x1 + $x2) / 2.0 - 0.2}] [expr {$col_y - 0.2}] $col_x2 [expr {$col_y + 0.2}]]
    dict set place col_riser [box $col_x1 [expr {$col_y - 0.2}] $col_x2 $height]

    # Place the ports
    set mid [expr {($rail_y1 + $rail_y2) / 2.0}]
    dict set place pins [dict create \
        GND [box 0 [expr {$mid - 0.2}] 0.4 [expr {$mid + 0.2}]] \
        IBIAS [box 0 $gate_y1 0.4 $gate_y2] \
        COL [box $col_x1 [expr {$height - 0.4}] $col_x2 $height]]
    dict set place ibias_point [list 0.2 [expr {($gate_y1 + $gate_y2) / 2.0}]]
    return $place
}

# Place column8
proc ::hipla::place::column {pixel bias} {
    set pitch_y [dict get $pixel pitch_y]
    set names [list XDT logpixel_dummy]
    for {set row 0} {$row < 8} {incr row} {
        lappend names X$row logpixel
    }
    lappend names XDB logpixel_dummy
    set count [expr {[llength $names] / 2}]
    set top [expr {[dict get $bias height] + $count * $pitch_y}]

    # Stack the pixels
    set rows {}
    set position 0
    foreach {instance cell} $names {
        dict set rows $instance [list $cell [expr {$top - ($position + 1) * $pitch_y}]]
        incr position
    }

    # Pin the supplies and VLOAD
    lassign [dict get $pixel gnd_strap] gx1 gx2
    lassign [dict get $pixel vdd_strap] vx1 vx2
    lassign [dict get $pixel vload_track] lx1 lx2
    set pins [dict create \
        VDD [list [expr {$vx1 + 0.5}] [expr {$top - 1.5}] [expr {$vx1 + 1.5}] [expr {$top - 0.5}]] \
        GND [list $gx1 [expr {$top - 1.5}] $gx2 [expr {$top - 0.5}]] \
        VLOAD [list $lx1 [expr {$top - 1.5}] $lx2 [expr {$top - 0.5}]]]

    # Pin IBIAS
    lassign [dict get $bias ibias_point] ix iy
    dict set pins IBIAS [list [expr {$ix - 0.2}] [expr {$iy - 0.1}] [expr {$ix + 0.2}] [expr {$iy + 0.1}]]

    # Pin SEL and label PD
    lassign [dict get $pixel sel_point] sx sy
    lassign [dict get $pixel pd_point] px py
    for {set row 0} {$row < 8} {incr row} {
        set y [lindex [dict get $rows X$row] 1]
        set y_sel [expr {$y + $sy}]
        dict set pins SEL$row [list [expr {$sx - 0.2}] [expr {$y_sel - 0.2}] [expr {$sx + 0.2}] [expr {$y_sel + 0.2}]]
        set y_pd [expr {$y + $py}]
        dict set pins pd$row [list [expr {$px - 0.2}] [expr {$y_pd - 0.2}] [expr {$px + 0.2}] [expr {$y_pd + 0.2}]]
    }

    # Label the dummies' sources
    lassign [dict get $pixel source_point] ox oy
    foreach {instance label} {XDT sdt XDB sdb} {
        set y_source [expr {[lindex [dict get $rows $instance] 1] + $oy}]
        dict set pins $label [list [expr {$ox - 0.1}] [expr {$y_source - 0.2}] [expr {$ox + 0.1}] [expr {$y_source + 0.2}]]
    }

    # Pin COL
    lassign [dict get $pixel col_track] cx1 cx2
    dict set pins COL [list $cx1 [expr {$top - 0.4}] $cx2 $top]
    return [dict create top $top rows $rows pins $pins]
}

# Check that the sizes fit
# A misfit returns {0 message} with the generator's error. A missing or
# garbled size raises an error instead, so the search cannot mistake it for a
# candidate that does not fit.
proc ::hipla::place::fits {params} {
    check $params {photodiode load follower select keeper mirror}
    try {
        set pixel [pixel logpixel $params]
        pixel logpixel_dummy $params
        bias column_bias $params $pixel
    } trap {HIPLA PLACE FIT} message {
        return [list 0 $message]
    }
    return [list 1 {}]
}

package provide hipla::place 0.1
