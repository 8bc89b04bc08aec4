# Column bias mirror

namespace eval ::layout {
    variable bias_height {}
}

# Draw column_bias with one master and 'ratio' slaves
proc ::layout::bias {name params} {
    variable pitch_x
    variable col_track
    variable gnd_strap
    variable vdd_rail
    variable vkeep_track
    variable bias_height

    start_cell $name

    set w [dict get $params mirror w]
    set l [dict get $params mirror l]
    set ratio [dict get $params mirror ratio]
    lassign $col_track col_x1 col_x2
    lassign $gnd_strap strap_x1 strap_x2
    lassign $vdd_rail rail_y1 rail_y2
    lassign $vkeep_track keep_x1 keep_x2

    # Size the cell to the mirror's height
    set ring_x [expr {$l / 2.0 + 0.8}]
    set ring_y [expr {$w / 2.0 + 0.715}]
    set y [expr {$rail_y2 + 0.6 + $ring_y}]
    set bias_height [snap [expr {$y + $ring_y + 0.6}]]

    # Draw the GND rail and its strap
    rect metal1 0 $rail_y1 $pitch_x $rail_y2
    rect metal3 $strap_x1 0 $strap_x2 $bias_height
    metal1_to_metal3 1.9 [expr {($strap_x1 + $strap_x2) / 2.0}] [expr {($rail_y1 + $rail_y2) / 2.0}]

    # Place the master and the slaves in one row
    set step [expr {2.0 * $ring_x + 0.8}]
    set x0 [expr {2.0 + $ring_x}]
    set devices {}
    lappend devices [nfet XMREF $x0 $y $w $l top]
    for {set index 0} {$index < $ratio} {incr index} {
        lappend devices [nfet XMOUT$index [expr {$x0 + ($index + 1) * $step}] $y $w $l top]
    }
    set last_x [expr {$x0 + $ratio * $step}]
    if {$last_x + $ring_x + 2.0 > $col_x1} {
        error "layout: $name does not fit with ratio $ratio"
    }

    # Tie every source and guard ring to the GND rail
    foreach device $devices {
        lassign [nfet_shape $device left] x1 y1 x2 y2
        lassign [nfet_shape $device ring] r_x1 r_y1 r_x2 r_y2
        rect metal1 $x1 [expr {$rail_y2 - 0.2}] $x2 [expr {$y1 + 0.3}]
        rect mcon [expr {$x1 + 0.03}] [expr {$r_y1 - 0.085}] [expr {$x2 - 0.03}] [expr {$r_y1 + 0.085}]
    }

    # Join the gates in one IBIAS line from the left edge to the VKEEP track
    set master [lindex $devices 0]
    lassign [nfet_shape [lindex $devices end] pad] p_x1 gate_y1 p_x2 gate_y2
    set keep_x [expr {($keep_x1 + $keep_x2) / 2.0}]
    set via_x [expr {$keep_x + 0.6}]
    rect metal1 0 $gate_y1 [expr {max($p_x2, $via_x + 0.2)}] $gate_y2
    metal1_to_metal3 $via_x $keep_x [expr {$gate_y1 + 0.2}]
    rect metal3 $keep_x1 [expr {$gate_y1 - 0.05}] $keep_x2 $bias_height

    # Diode-connect the master
    lassign [nfet_shape $master right] x1 y1 x2 y2
    rect metal1 [expr {$x1 - 0.13}] [expr {$y2 - 0.3}] $x2 $gate_y2

    # Route each slave's drain in metal2 to the COL track
    set col_y [expr {$y - 0.1}]
    foreach device [lrange $devices 1 end] {
        lassign [nfet_shape $device right] x1 y1 x2 y2
        set via_x [expr {($x1 + $x2) / 2.0}]
        rect metal1 [expr {$x1 - 0.04}] [expr {$col_y - 0.35}] [expr {$x2 + 0.09}] [expr {$col_y + 0.35}]
        via1 $via_x $col_y
    }
    lassign [nfet_shape [lindex $devices 1] right] x1 y1 x2 y2
    rect metal2 [expr {($x1 + $x2) / 2.0 - 0.2}] [expr {$col_y - 0.2}] $col_x2 [expr {$col_y + 0.2}]
    rect metal2 $col_x1 [expr {$col_y - 0.2}] $col_x2 $bias_height

    # Label the ports
    set mid [expr {($rail_y1 + $rail_y2) / 2.0}]
    pin GND metal1 0 [expr {$mid - 0.2}] 0.4 [expr {$mid + 0.2}] 1
    pin IBIAS metal1 0 $gate_y1 0.4 $gate_y2 2
    pin COL metal2 $col_x1 [expr {$bias_height - 0.4}] $col_x2 $bias_height 3

    variable ibias_point [list 0.2 [expr {($gate_y1 + $gate_y2) / 2.0}]]
    select top cell
    return $name
}
