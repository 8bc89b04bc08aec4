# Log pixel

# Draw logpixel or logpixel_dummy
# The dummy ties SEL to GND inside the cell.
proc ::layout::pixel {name place dummy} {
    start_cell $name
    set pitch_x [dict get $place pitch_x]
    set pitch_y [dict get $place pitch_y]
    lassign [dict get $place vdd_rail] vdd_y1 vdd_y2
    lassign [dict get $place gnd_rail] gnd_y1 gnd_y2
    lassign [dict get $place gnd_strap] strap_x1 strap_x2
    lassign [dict get $place col_track] col_x1 col_x2

    # Draw the supply rails
    rect metal1 0 $vdd_y1 $pitch_x $vdd_y2
    rect metal1 0 $gnd_y1 $pitch_x $gnd_y2

    # Draw the diode and ring
    rect ndiode {*}[dict get $place diode]
    tap_ring psd psc {*}[dict get $place ring] [dict get $place ring_width]

    # Tie the ring to GND
    rect metal1 {*}[dict get $place ring_tie]
    rect metal3 $strap_x1 0 $strap_x2 $pitch_y
    metal1_to_metal3 {*}[dict get $place gnd_join]

    # Place the load
    nfet XML [dict get $place load]
    rect locali {*}[dict get $place load_bridge]
    rect metal1 {*}[dict get $place load_drain_tie]

    # Place the follower's pocket
    rect dnwell {*}[dict get $place deep_well]
    rect nwell {*}[dict get $place well]
    clear nwell {*}[dict get $place hole]
    rect pwell {*}[dict get $place hole]
    nfet XMF [dict get $place follower]

    # Strap VDD over the pocket
    # The metal3 strap also shields the pocket from light.
    lassign [dict get $place vdd_strap] vdd_x1 vdd_x2
    rect metal3 $vdd_x1 0 $vdd_x2 $pitch_y
    metal1_to_metal3 {*}[dict get $place vdd_join]

    # Run VLOAD and VKEEP in metal3
    lassign [dict get $place vload_track] vload_x1 vload_x2
    lassign [dict get $place vkeep_track] vkeep_x1 vkeep_x2
    rect metal3 $vload_x1 0 $vload_x2 $pitch_y
    rect metal3 $vkeep_x1 0 $vkeep_x2 $pitch_y
    metal1_to_metal3 {*}[dict get $place vload_join]

    # Tie the n-well to VDD
    tap_strip nsd nsc {*}[dict get $place well_tap]
    rect metal1 {*}[dict get $place well_tap_tie]
    rect metal1 {*}[dict get $place follower_drain_tie]

    # Tie the follower's source
    rect mcon {*}[dict get $place body_contact]
    rect metal1 {*}[dict get $place body_strap]

    # Route PD
    rect metal1 {*}[dict get $place follower_gate]
    via1 {*}[dict get $place follower_via]
    rect ndic {*}[dict get $place diode_contact]
    rect locali {*}[dict get $place diode_pad]
    rect mcon {*}[dict get $place diode_mcon]
    rect metal1 {*}[dict get $place diode_pad]
    via1 {*}[dict get $place diode_via]
    rect metal1 {*}[dict get $place load_source_pad]
    via1 {*}[dict get $place load_via]
    rect metal2 {*}[dict get $place pd_route]

    # Place the switch and keeper
    nfet XMS [dict get $place select]
    nfet XMK [dict get $place keeper]
    rect metal1 {*}[dict get $place keeper_source_tie]
    rect mcon {*}[dict get $place keeper_ring_contact]
    rect metal1 {*}[dict get $place keeper_rail_tie]
    metal1_to_metal3 {*}[dict get $place vkeep_join]

    # Route S
    rect metal1 {*}[dict get $place s_route]
    rect metal1 {*}[dict get $place s_bar]

    # Join the switch to COL
    rect metal1 {*}[dict get $place col_tie]
    via1 {*}[dict get $place col_via]
    rect metal2 $col_x1 0 $col_x2 $pitch_y

    # Tie the switch's ring
    rect mcon {*}[dict get $place select_ring_contact]
    rect metal1 {*}[dict get $place select_ring_tie]

    # Route SEL
    rect metal1 {*}[dict get $place select_gate]
    via1 {*}[dict get $place sel_via]
    rect metal2 {*}[dict get $place sel_route]
    if {$dummy} {
        via1 {*}[dict get $place sel_ground_via]
    }

    # Label the ports
    set pins [dict get $place pins]
    pin VDD metal1 {*}[dict get $pins VDD] 1
    pin GND metal1 {*}[dict get $pins GND] 2
    pin VLOAD metal3 {*}[dict get $pins VLOAD] 3
    pin VKEEP metal3 {*}[dict get $pins VKEEP] 4
    if {$dummy} {
        pin COL metal2 {*}[dict get $pins COL] 5
        pin S metal1 {*}[dict get $pins S] 6
    } else {
        pin SEL metal2 {*}[dict get $pins SEL] 5
        pin COL metal2 {*}[dict get $pins COL] 6
        pin PD metal2 {*}[dict get $pins PD] 7
    }

    units microns noprint
    select top cell
    return $name
}
