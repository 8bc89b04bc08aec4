# Column slice layout

if {[info script] ne {}} {
    set root [file dirname [file dirname [file normalize [info script]]]]
} else {
    set root [pwd]
}
cd $root
lappend auto_path [file join $root tcl]

if {[catch {
    package require hipla::params
    package require hipla::place
    source [file join $root layout draw.tcl]
    source [file join $root layout pixel.tcl]
    source [file join $root layout bias.tcl]
    source [file join $root layout column.tcl]
    set params [::hipla::params::read design/column8.params]
    file mkdir [file join build gds]

    # Remove old output
    # A failed run must leave no stale GDS behind.
    foreach cell {logpixel logpixel_dummy column_bias column8} {
        file delete -force [file join build gds $cell.gds]
    }

    # Place every cell
    set pixel [::hipla::place::pixel logpixel $params]
    set dummy [::hipla::place::pixel logpixel_dummy $params]
    set bias [::hipla::place::bias column_bias $params $pixel]
    set column [::hipla::place::column $pixel $bias]

    # Draw and write the cells
    ::layout::pixel logpixel $pixel 0
    ::layout::pixel logpixel_dummy $dummy 1
    ::layout::bias column_bias $bias
    ::layout::column column8 $column
    foreach cell {logpixel logpixel_dummy column_bias column8} {
        ::layout::write_gds $cell
    }
    ::layout::write_lef column8
} message]} {
    puts stderr $::errorInfo
    exit 1
}
puts "layout: done"
quit -noprompt
