# Column of pixels

# Stack the column: XDT, X0 to X7, XDB, then XBIAS at the bottom
proc ::layout::column {name} {
    variable pitch_x
    variable pitch_y
    variable bias_height
    variable col_track
    variable gnd_strap
    variable pd_point
    variable sel_point
    variable ibias_point
    variable vdd_strap

    puts "layout: drawing $name"
    cellname create $name
    load $name
    units microns noprint
    box position 0 0

    set rows [list XDT logpixel_dummy]
    for {set row 0} {$row < 8} {incr row} {
        lappend rows X$row logpixel
    }
    lappend rows XDB logpixel_dummy
    set count [expr {[llength $rows] / 2}]
    set top [expr {$bias_height + $count * $pitch_y}]

    # Place the bias, then the pixels upwards from XDB
    getcell column_bias child 0 0 parent 0um 0um
    identify XBIAS
    set row_y {}
    set position 0
    foreach {instance cell} $rows {
        set y [expr {$top - ($position + 1) * $pitch_y}]
        getcell $cell child 0 0 parent 0um [snap $y]um
        identify $instance
        dict set row_y $instance $y
        incr position
    }

    # Pin the supplies on their metal3 straps at the top
    lassign $gnd_strap gx1 gx2
    lassign $vdd_strap vx1 vx2
    rect metal3 [expr {$vx1 + 0.5}] [expr {$top - 1.5}] [expr {$vx1 + 1.5}] [expr {$top - 0.5}]
    pin VDD metal3 [expr {$vx1 + 0.5}] [expr {$top - 1.5}] [expr {$vx1 + 1.5}] [expr {$top - 0.5}] 1
    rect metal3 $gx1 [expr {$top - 1.5}] $gx2 [expr {$top - 0.5}]
    pin GND metal3 $gx1 [expr {$top - 1.5}] $gx2 [expr {$top - 0.5}] 2

    # Pin IBIAS on the bias cell's gate line
    lassign $ibias_point ix iy
    rect metal1 [expr {$ix - 0.2}] [expr {$iy - 0.1}] [expr {$ix + 0.2}] [expr {$iy + 0.1}]
    pin IBIAS metal1 [expr {$ix - 0.2}] [expr {$iy - 0.1}] [expr {$ix + 0.2}] [expr {$iy + 0.1}] 3

    # Pin each select line at the left edge and label each photodiode
    lassign $sel_point sx sy
    lassign $pd_point px py
    for {set row 0} {$row < 8} {incr row} {
        set y [dict get $row_y X$row]
        set y_sel [expr {$y + $sy}]
        rect metal2 [expr {$sx - 0.2}] [expr {$y_sel - 0.2}] [expr {$sx + 0.2}] [expr {$y_sel + 0.2}]
        pin SEL$row metal2 [expr {$sx - 0.2}] [expr {$y_sel - 0.2}] [expr {$sx + 0.2}] [expr {$y_sel + 0.2}] [expr {4 + $row}]
        set y_pd [expr {$y + $py}]
        rect metal2 [expr {$px - 0.2}] [expr {$y_pd - 0.2}] [expr {$px + 0.2}] [expr {$y_pd + 0.2}]
        pin pd$row metal2 [expr {$px - 0.2}] [expr {$y_pd - 0.2}] [expr {$px + 0.2}] [expr {$y_pd + 0.2}]
    }

    # Pin COL at the top of the column track
    lassign $col_track cx1 cx2
    rect metal2 $cx1 [expr {$top - 0.4}] $cx2 $top
    pin COL metal2 $cx1 [expr {$top - 0.4}] $cx2 $top 12

    select top cell
    return $name
}

# Write one cell and its subcells to GDS
proc ::layout::write_gds {cell} {
    load $cell
    select top cell
    set path [file join build gds $cell.gds]
    puts "layout: writing $path"
    gds write $path
    if {![file exists $path]} {
        error "layout: $path was not written"
    }
}
