# Follower pocket geometry

package require hipla::params

namespace eval ::hipla::pocket {
    # Set the pocket's rules, in um
    variable device_margin_x 0.98
    variable device_margin_y 0.895
    variable well_gap_x 0.12
    variable well_gap_y 0.105
}

# Check the follower's width and length
proc ::hipla::pocket::check {follower} {
    if {[catch {dict size $follower}]} {
        error "pocket: the follower '$follower' is not a dict of w, l"
    }
    foreach key {w l} {
        if {![dict exists $follower $key]} {
            error "pocket: the follower '$follower' has no '$key'"
        }
        set value [dict get $follower $key]
        if {![::hipla::params::positive $value]} {
            error "pocket: the follower's '$key' must be a positive number, got '$value'"
        }
    }
}

# Give the p-well's half sizes
proc ::hipla::pocket::hole {follower} {
    variable device_margin_x
    variable device_margin_y
    variable well_gap_x
    variable well_gap_y
    check $follower
    set half_x [expr {[dict get $follower l] / 2.0 + $device_margin_x + $well_gap_x}]
    set half_y [expr {[dict get $follower w] / 2.0 + $device_margin_y + $well_gap_y}]
    return [list $half_x $half_y]
}

# Measure the pocket junction
proc ::hipla::pocket::junction {params} {
    if {[catch {dict exists $params follower} found] || !$found} {
        error "pocket: the parameters have no follower"
    }
    lassign [hole [dict get $params follower]] half_x half_y
    set area [expr {4.0 * $half_x * $half_y}]
    set perim [expr {4.0 * ($half_x + $half_y)}]
    return [dict create area $area perim $perim]
}

package provide hipla::pocket 0.1
