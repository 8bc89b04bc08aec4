# Log pixel

namespace eval ::layout {
    # Pixel pitch and the fixed tracks that join pixels by abutment
    variable pitch_x 36.0
    variable pitch_y 40.0
    variable vdd_rail {0.4 1.4}
    variable gnd_rail {38.6 39.6}
    variable col_track {35.0 35.5}
    variable gnd_strap {0.3 1.1}
}

# Grow the pitch with a photodiode larger than 20 x 20 um
# The 20 x 20 um diode keeps the 36 x 40 um pitch, and the rails and the
# column track follow the top and right edges.
proc ::layout::set_pitch {params} {
    variable pitch_x
    variable pitch_y
    variable gnd_rail
    variable col_track

    set pitch_x [expr {36.0 + max(0.0, [dict get $params photodiode width] - 20.0)}]
    set pitch_y [expr {40.0 + max(0.0, [dict get $params photodiode height] - 20.0)}]
    set gnd_rail [list [expr {$pitch_y - 1.4}] [expr {$pitch_y - 0.4}]]
    set col_track [list [expr {$pitch_x - 1.0}] [expr {$pitch_x - 0.5}]]
}

# Draw logpixel, or logpixel_dummy with SEL tied to GND inside the cell
proc ::layout::pixel {name params dummy} {
    variable pitch_x
    variable pitch_y
    variable vdd_rail
    variable gnd_rail
    variable col_track
    variable gnd_strap

    start_cell $name

    set diode_w [dict get $params photodiode width]
    set diode_h [dict get $params photodiode height]
    lassign [list [dict get $params load w] [dict get $params load l]] load_w load_l
    lassign [list [dict get $params follower w] [dict get $params follower l]] foll_w foll_l
    lassign [list [dict get $params select w] [dict get $params select l]] sel_w sel_l
    lassign [list [dict get $params keeper w] [dict get $params keeper l]] keep_w keep_l
    lassign $vdd_rail vdd_y1 vdd_y2
    lassign $gnd_rail gnd_y1 gnd_y2
    lassign $col_track col_x1 col_x2
    lassign $gnd_strap strap_x1 strap_x2

    # Draw the supply rails across the full width
    rect metal1 0 $vdd_y1 $pitch_x $vdd_y2
    rect metal1 0 $gnd_y1 $pitch_x $gnd_y2

    # Draw the photodiode and its p+ guard ring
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
    rect ndiode $diode_x1 $diode_y1 $diode_x2 $diode_y2
    tap_ring psd psc $ring_x1 $ring_y1 $ring_x2 $ring_y2 $ring_w

    # Tie the ring to the GND rail and the GND strap
    rect metal1 $ring_x1 [expr {$ring_y2 - $ring_w}] [expr {$ring_x1 + 1.0}] [expr {$gnd_y1 + 0.1}]
    rect metal3 $strap_x1 0 $strap_x2 $pitch_y
    metal1_to_metal3 1.9 [expr {($strap_x1 + $strap_x2) / 2.0}] [expr {($gnd_y1 + $gnd_y2) / 2.0}]

    # Place the load beside the diode, with its ring bridged to the diode's ring in li
    set load_x [expr {$ring_x2 + 0.3 + $load_l / 2.0 + 0.8}]
    set load_y [expr {$ring_y1 + 0.5 + $load_w / 2.0 + 0.8}]
    set load [nfet XML $load_x $load_y $load_w $load_l top]
    rect locali [expr {$ring_x2 - 0.2}] [expr {$load_y - 1.0}] \
        [expr {$load_x - $load_l / 2.0 - 0.7}] [expr {$load_y + 1.0}]

    # Tie the load's drain to the VDD rail
    lassign [nfet_shape $load right] drain_x1 drain_y1 drain_x2 drain_y2
    rect metal1 $drain_x1 [expr {$vdd_y2 - 0.2}] $drain_x2 [expr {$drain_y1 + 0.3}]

    # Place the follower in its deep n-well pocket
    lassign [::hipla::pocket::hole [dict get $params follower]] hole_x hole_y
    set deep_x [expr {$hole_x + 1.03}]
    set deep_y [expr {$hole_y + 1.03}]
    set well_x [expr {$deep_x + 0.4}]
    set well_y [expr {$deep_y + 0.4}]
    set foll_x [expr {$load_x + $load_l / 2.0 + 0.8 + 0.7 + $well_x}]
    set foll_y $load_y
    rect dnwell [expr {$foll_x - $deep_x}] [expr {$foll_y - $deep_y}] \
        [expr {$foll_x + $deep_x}] [expr {$foll_y + $deep_y}]
    rect nwell [expr {$foll_x - $well_x}] [expr {$foll_y - $well_y}] \
        [expr {$foll_x + $well_x}] [expr {$foll_y + $well_y}]
    clear nwell [expr {$foll_x - $hole_x}] [expr {$foll_y - $hole_y}] \
        [expr {$foll_x + $hole_x}] [expr {$foll_y + $hole_y}]
    rect pwell [expr {$foll_x - $hole_x}] [expr {$foll_y - $hole_y}] \
        [expr {$foll_x + $hole_x}] [expr {$foll_y + $hole_y}]
    set foll [nfet XMF $foll_x $foll_y $foll_w $foll_l top]

    # Strap VDD in metal3 over the pocket, which also shields it from light
    set vdd_x1 [expr {$foll_x - $well_x - 0.1}]
    set vdd_x2 [expr {$foll_x + $well_x + 0.1}]
    rect metal3 $vdd_x1 0 $vdd_x2 $pitch_y
    metal1_to_metal3 [expr {$vdd_x1 + 2.0}] [expr {$vdd_x1 + 1.0}] [expr {($vdd_y1 + $vdd_y2) / 2.0}]

    # Run the VLOAD and VKEEP tracks in metal3 between the diode and the VDD strap
    set vload_x [expr {$ring_x2 + 0.7}]
    set vkeep_x [expr {$vdd_x1 - 0.9}]
    if {$vkeep_x - $vload_x < 0.8} {
        error "layout: $name has no room for the VLOAD and VKEEP tracks"
    }
    set vload_x1 [expr {$vload_x - 0.25}]
    set vload_x2 [expr {$vload_x + 0.25}]
    set vkeep_x1 [expr {$vkeep_x - 0.25}]
    set vkeep_x2 [expr {$vkeep_x + 0.25}]
    rect metal3 $vload_x1 0 $vload_x2 $pitch_y
    rect metal3 $vkeep_x1 0 $vkeep_x2 $pitch_y

    # Join the load's gate to VLOAD
    lassign [nfet_shape $load pad] lg_x1 lg_y1 lg_x2 lg_y2
    metal1_to_metal3 $load_x $vload_x [expr {$lg_y1 + 0.27}]

    # Tap the n-well ring on its lower side and tie it to the VDD rail
    set tap_y1 [expr {$foll_y - $well_y + 0.2}]
    set tap_y2 [expr {$foll_y - $hole_y - 0.33}]
    set tap_x1 [expr {$foll_x - $well_x + 0.6}]
    set tap_x2 [expr {$foll_x + $well_x - 0.6}]
    tap_strip nsd nsc $tap_x1 $tap_y1 $tap_x2 $tap_y2
    rect metal1 $tap_x1 [expr {$vdd_y2 - 0.2}] [expr {$tap_x1 + 0.7}] [expr {$tap_y1 + 0.1}]

    # Tie the follower's drain down to the n-well tap
    lassign [nfet_shape $foll left] fd_x1 fd_y1 fd_x2 fd_y2
    rect metal1 $fd_x1 [expr {$tap_y2 - 0.1}] $fd_x2 [expr {$fd_y1 + 0.3}]

    # Tie the follower's source to its own p-well tap (body to source)
    # A narrow follower puts its gate pad within 0.4 um of the centre, so the
    # strap stops one metal1 space under the pad to keep S off PD.
    lassign [nfet_shape $foll right] fs_x1 fs_y1 fs_x2 fs_y2
    lassign [nfet_shape $foll ring] fr_x1 fr_y1 fr_x2 fr_y2
    lassign [nfet_shape $foll pad] fg_x1 fg_y1 fg_x2 fg_y2
    set strap_top [expr {min($foll_y + 0.4, $fg_y1 - 0.14)}]
    rect mcon [expr {$fr_x2 - 0.085}] [expr {$foll_y - 0.3}] [expr {$fr_x2 + 0.085}] [expr {min($foll_y + 0.3, $strap_top - 0.06)}]
    rect metal1 $fs_x1 [expr {$foll_y - 0.4}] [expr {$fr_x2 + 0.3}] $strap_top
    set s_x1 [expr {$fr_x2 - 0.115}]
    set s_x2 [expr {$fr_x2 + 0.3}]

    # Route PD in metal2 from the diode to the load's source and the follower's gate
    set pd_y [expr {$fg_y1 + 0.27}]
    rect metal1 $fg_x1 $fg_y1 $fg_x2 [expr {$fg_y1 + 0.42}]
    via1 $foll_x $pd_y
    set contact_x1 [expr {$diode_x2 - 0.5}]
    set contact_x2 [expr {$diode_x2 - 0.25}]
    rect ndic $contact_x1 [expr {$pd_y - 0.4}] $contact_x2 [expr {$pd_y + 0.4}]
    rect locali [expr {$contact_x1 - 0.08}] [expr {$pd_y - 0.48}] [expr {$contact_x2 + 0.08}] [expr {$pd_y + 0.48}]
    rect mcon $contact_x1 [expr {$pd_y - 0.3}] $contact_x2 [expr {$pd_y + 0.3}]
    rect metal1 [expr {$contact_x1 - 0.08}] [expr {$pd_y - 0.48}] [expr {$contact_x2 + 0.08}] [expr {$pd_y + 0.48}]
    set diode_via_x [expr {($contact_x1 + $contact_x2) / 2.0}]
    via1 $diode_via_x $pd_y
    lassign [nfet_shape $load left] ls_x1 ls_y1 ls_x2 ls_y2
    if {$pd_y < $ls_y1 + 0.5 || $pd_y > $ls_y2 - 0.5} {
        error "layout: PD track at $pd_y misses the load's source strip"
    }
    set load_via_x [expr {$ls_x2 - 0.2}]
    rect metal1 [expr {$ls_x2 - 0.4}] [expr {$pd_y - 0.4}] $ls_x2 [expr {$pd_y + 0.4}]
    via1 $load_via_x $pd_y
    rect metal2 [expr {$diode_via_x - 0.2}] [expr {$pd_y - 0.2}] [expr {$foll_x + 0.2}] [expr {$pd_y + 0.2}]

    # Check that the row of the switch and the keeper fits above the pocket
    set sel_x [expr {$col_x1 - 1.2 - $sel_l / 2.0 - 0.8}]
    set sel_y [expr {$ring_y2 + max($sel_w, $keep_w) / 2.0 + 1.0}]
    set row_y1 [expr {$sel_y - max($sel_w, $keep_w - 0.31) / 2.0 - 0.9}]
    set row_y2 [expr {$sel_y + max($sel_w, $keep_w + 0.31) / 2.0 + 0.9}]
    if {$row_y2 + 0.3 > $gnd_y1 || $vdd_x2 > $col_x1 + 0.2 || $foll_y + $well_y > $row_y1 - 0.5 \
            || $load_y + $load_w / 2.0 + 0.9 > $row_y1 - 0.5} {
        error "layout: $name does not fit the pitch with these sizes"
    }

    # Place the select switch near the column track
    set select [nfet XMS $sel_x $sel_y $sel_w $sel_l bottom]
    lassign [nfet_shape $select left] sd_x1 sd_y1 sd_x2 sd_y2
    lassign [nfet_shape $select right] sc_x1 sc_y1 sc_x2 sc_y2
    lassign [nfet_shape $select pad] sg_x1 sg_y1 sg_x2 sg_y2
    lassign [nfet_shape $select ring] sr_x1 sr_y1 sr_x2 sr_y2
    if {$s_x2 + 0.3 > $sr_x1 - 0.1} {
        error "layout: select switch overlaps the S route"
    }

    # Place the keeper left of the S route, raised so that its drain strip meets S
    set keep_x [expr {$s_x1 - $keep_l / 2.0 - 1.0}]
    set keeper [keeper $name $keep_x [expr {$sel_y + 0.155}] $keep_w $keep_l \
        $vkeep_x $gnd_y1 [expr {$ring_x1 + 1.3}]]
    lassign [nfet_shape $keeper right] kd_x1 kd_y1 kd_x2 kd_y2

    # Route S up from the follower to the switch's drain and the keeper's drain
    set s_y1 [expr {$sel_y - 0.2}]
    set s_y2 [expr {$sel_y + 0.2}]
    rect metal1 $s_x1 [expr {$foll_y - 0.4}] $s_x2 $s_y2
    rect metal1 $kd_x1 $s_y1 $sd_x2 $s_y2

    set s_mid [expr {($foll_y + $sel_y) / 2.0}]

    # Join the switch's source to the COL track
    rect metal1 $sc_x1 $s_y1 [expr {$col_x2 - 0.05}] $s_y2
    via1 [expr {($col_x1 + $col_x2) / 2.0}] $sel_y
    rect metal2 $col_x1 0 $col_x2 $pitch_y

    # Tie the switch's guard ring to the GND rail
    rect mcon [expr {$sel_x - 0.3}] [expr {$sr_y2 - 0.085}] [expr {$sel_x + 0.3}] [expr {$sr_y2 + 0.085}]
    rect metal1 [expr {$sel_x - 0.36}] [expr {$sr_y2 - 0.145}] [expr {$sel_x + 0.36}] [expr {$gnd_y1 + 0.1}]

    # Route SEL in metal2 from the left edge to the switch's gate
    set sel_track [expr {$sg_y2 - 0.33}]
    rect metal1 [expr {$sel_x - 0.18}] [expr {$sg_y2 - 0.52}] [expr {$sel_x + 0.18}] $sg_y2
    via1 $sel_x $sel_track
    rect metal2 0 [expr {$sel_track - 0.2}] [expr {$sel_x + 0.2}] [expr {$sel_track + 0.2}]
    if {$dummy} {
        via1 [expr {$ring_x1 + 0.5}] $sel_track
    }

    # Label the ports
    set mid_vdd [expr {($vdd_y1 + $vdd_y2) / 2.0}]
    set mid_gnd [expr {($gnd_y1 + $gnd_y2) / 2.0}]
    pin VDD metal1 0 [expr {$mid_vdd - 0.2}] 0.4 [expr {$mid_vdd + 0.2}] 1
    pin GND metal1 0 [expr {$mid_gnd - 0.2}] 0.4 [expr {$mid_gnd + 0.2}] 2
    pin VLOAD metal3 $vload_x1 [expr {$pitch_y - 0.4}] $vload_x2 $pitch_y 3
    pin VKEEP metal3 $vkeep_x1 [expr {$pitch_y - 0.4}] $vkeep_x2 $pitch_y 4
    if {$dummy} {
        pin COL metal2 $col_x1 [expr {$pitch_y - 0.4}] $col_x2 $pitch_y 5
        pin S metal1 $s_x1 [expr {$s_mid - 0.2}] $s_x2 [expr {$s_mid + 0.2}] 6
    } else {
        pin SEL metal2 0 [expr {$sel_track - 0.2}] 0.4 [expr {$sel_track + 0.2}] 5
        pin COL metal2 $col_x1 [expr {$pitch_y - 0.4}] $col_x2 $pitch_y 6
        pin PD metal2 [expr {$diode_via_x + 0.4}] [expr {$pd_y - 0.2}] [expr {$diode_via_x + 0.8}] [expr {$pd_y + 0.2}] 7
    }

    # Keep the locations that the column and the bias cell need
    variable pd_point [list [expr {$diode_via_x + 0.6}] $pd_y]
    variable source_point [list [expr {($s_x1 + $s_x2) / 2.0}] $s_mid]
    variable sel_point [list 0.2 $sel_track]
    variable vdd_strap [list $vdd_x1 $vdd_x2]
    variable vload_track [list $vload_x1 $vload_x2]
    variable vkeep_track [list $vkeep_x1 $vkeep_x2]

    units microns noprint
    select top cell
    return $name
}

# Place the keeper with its source and ring on the GND rail and its gate on VKEEP
proc ::layout::keeper {name x y w l vkeep_x gnd_y left_limit} {
    set device [nfet XMK $x $y $w $l top]
    lassign [nfet_shape $device left] ks_x1 ks_y1 ks_x2 ks_y2
    lassign [nfet_shape $device ring] kr_x1 kr_y1 kr_x2 kr_y2
    lassign [nfet_shape $device pad] kg_x1 kg_y1 kg_x2 kg_y2

    # Tie the source and the ring to the GND rail on the left
    set tie_x1 [expr {$ks_x1 - 1.35}]
    if {$tie_x1 < $left_limit} {
        error "layout: keeper does not fit beside the S route in $name"
    }
    rect metal1 $tie_x1 $ks_y1 $ks_x2 $ks_y2
    rect mcon [expr {$kr_x1 - 0.085}] [expr {$ks_y1 + 0.125}] [expr {$kr_x1 + 0.085}] [expr {$ks_y2 - 0.125}]
    rect metal1 $tie_x1 $ks_y1 [expr {$tie_x1 + 0.5}] [expr {$gnd_y + 0.1}]

    # Join the gate to the VKEEP track
    set via_x [expr {max($vkeep_x + 0.6, min($kg_x1 + 0.2, $x))}]
    metal1_to_metal3 $via_x $vkeep_x [expr {$kg_y1 + 0.27}]
    return $device
}
