# Log pixel

# Draw logpixel or logpixel_dummy
# The dummy ties SEL to GND inside the cell.
proc ::layout::pixel {name place dummy} {
    start_cell $name

    # Draw the supply rails
    rects $place metal1 vdd_rail_box metal1 gnd_rail_box

    # Draw the diode and ring
    rect ndiode {*}[dict get $place diode]
    tap_ring psd psc {*}[dict get $place ring] [dict get $place ring_width]

    # Tie the ring to GND
    rects $place metal1 ring_tie metal3 gnd_strap_box
    metal1_to_metal3 {*}[dict get $place gnd_join]

    # Place the load
    nfet XML [dict get $place load]
    rects $place locali load_bridge metal1 load_drain_tie

    # Place the follower's pocket
    rects $place dnwell deep_well nwell well
    clear nwell {*}[dict get $place hole]
    rect pwell {*}[dict get $place hole]
    nfet XMF [dict get $place follower]

    # Strap VDD over the pocket
    # The metal3 strap also shields the pocket from light.
    rect metal3 {*}[dict get $place vdd_strap_box]
    metal1_to_metal3 {*}[dict get $place vdd_join]

    # Run VLOAD and VKEEP in metal3
    rects $place metal3 vload_box metal3 vkeep_box
    metal1_to_metal3 {*}[dict get $place vload_join]

    # Tie the n-well to VDD
    tap_strip nsd nsc {*}[dict get $place well_tap]
    rects $place metal1 well_tap_tie metal1 follower_drain_tie

    # Tie the follower's source
    rects $place mcon body_contact metal1 body_strap

    # Route PD
    rect metal1 {*}[dict get $place follower_gate]
    via1 {*}[dict get $place follower_via]
    rects $place ndic diode_contact locali diode_pad mcon diode_mcon metal1 diode_pad
    via1 {*}[dict get $place diode_via]
    rect metal1 {*}[dict get $place load_source_pad]
    via1 {*}[dict get $place load_via]
    rect metal2 {*}[dict get $place pd_route]

    # Place the switch and keeper
    nfet XMS [dict get $place select]
    nfet XMK [dict get $place keeper]
    rects $place metal1 keeper_source_tie mcon keeper_ring_contact metal1 keeper_rail_tie
    metal1_to_metal3 {*}[dict get $place vkeep_join]

    # Route S
    rects $place metal1 s_route metal1 s_bar

    # Join the switch to COL
    rect metal1 {*}[dict get $place col_tie]
    via1 {*}[dict get $place col_via]
    rect metal2 {*}[dict get $place col_box]

    # Tie the switch's ring
    rects $place mcon select_ring_contact metal1 select_ring_tie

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
