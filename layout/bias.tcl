# Column bias mirror

# Draw column_bias
proc ::layout::bias {name place} {
    start_cell $name
    set height [dict get $place height]
    lassign [dict get $place col_track] col_x1 col_x2
    lassign [dict get $place gnd_strap] strap_x1 strap_x2
    lassign [dict get $place vdd_rail] rail_y1 rail_y2

    # Draw the GND rail
    rect metal1 0 $rail_y1 [dict get $place pitch_x] $rail_y2
    rect metal3 $strap_x1 0 $strap_x2 $height
    metal1_to_metal3 {*}[dict get $place gnd_join]

    # Place the mirror
    set devices [dict get $place devices]
    nfet XMREF [lindex $devices 0]
    set index 0
    foreach device [lrange $devices 1 end] {
        nfet XMOUT$index $device
        incr index
    }

    # Tie sources and rings
    foreach tie [dict get $place ground_ties] {
        lassign $tie source ring
        rect metal1 {*}$source
        rect mcon {*}$ring
    }

    # Join the gates to VKEEP
    rect metal1 {*}[dict get $place gate_line]
    metal1_to_metal3 {*}[dict get $place vkeep_join]
    rect metal3 {*}[dict get $place vkeep_stub]

    # Diode-connect the master
    rect metal1 {*}[dict get $place master_tie]

    # Route the drains to COL
    foreach drain [dict get $place drain_pads] {
        lassign $drain pad via
        rect metal1 {*}$pad
        via1 {*}$via
    }
    rect metal2 {*}[dict get $place col_route]
    rect metal2 {*}[dict get $place col_riser]

    # Label the ports
    set pins [dict get $place pins]
    pin GND metal1 {*}[dict get $pins GND] 1
    pin IBIAS metal1 {*}[dict get $pins IBIAS] 2
    pin COL metal2 {*}[dict get $pins COL] 3

    select top cell
    return $name
}
