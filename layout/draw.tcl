# Drawing helpers

namespace eval ::layout {
    variable grid 0.005
}

# Create a cell and make it the one being edited
proc ::layout::start_cell {name} {
    puts "layout: drawing $name"
    cellname create $name
    load $name
    units microns noprint
}

# Snap a length in um to the manufacturing grid
proc ::layout::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

# Set the box to a rectangle given in um
proc ::layout::place_box {x1 y1 x2 y2} {
    set x1 [snap $x1]
    set y1 [snap $y1]
    set x2 [snap $x2]
    set y2 [snap $y2]
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "layout: empty rectangle $x1 $y1 $x2 $y2"
    }
    box ${x1}um ${y1}um ${x2}um ${y2}um
}

# Paint one layer over a rectangle
proc ::layout::rect {layer x1 y1 x2 y2} {
    place_box $x1 $y1 $x2 $y2
    paint $layer
}

# Erase one layer over a rectangle
proc ::layout::clear {layer x1 y1 x2 y2} {
    place_box $x1 $y1 $x2 $y2
    erase $layer
}

# Place a label, optionally as a port with an index
proc ::layout::pin {name layer x1 y1 x2 y2 {index {}}} {
    place_box $x1 $y1 $x2 $y2
    label $name c $layer
    if {$index ne {}} {
        port make $index
    }
}

# Draw a via1 cut centred on a point, with metal pads on both sides
proc ::layout::via1 {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Draw a via2 cut centred on a point, with metal pads on both sides
proc ::layout::via2 {x y} {
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Join metal1 to a metal3 strap through via1, a metal2 jog and via2
proc ::layout::metal1_to_metal3 {x_via1 x_via2 y} {
    via1 $x_via1 $y
    via2 $x_via2 $y
    rect metal2 [expr {min($x_via1, $x_via2) - 0.25}] [expr {$y - 0.25}] \
        [expr {max($x_via1, $x_via2) + 0.25}] [expr {$y + 0.25}]
}

# Draw a contacted tap strip (diffusion, licon, li, mcon, metal1)
# The contacts stop short of the ends by 'trim' so that strips can meet at
# the corners of a ring without overlapping contact arrays.
proc ::layout::tap_strip {diff contact x1 y1 x2 y2 {trim 0} {metal 1}} {
    rect $diff $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    if {$metal} {
        rect metal1 $x1 $y1 $x2 $y2
    }
    set inset 0.165
    if {$x2 - $x1 >= $y2 - $y1} {
        set cx1 [expr {$x1 + $inset + $trim}]
        set cx2 [expr {$x2 - $inset - $trim}]
        set cy1 [expr {$y1 + $inset}]
        set cy2 [expr {$y2 - $inset}]
    } else {
        set cx1 [expr {$x1 + $inset}]
        set cx2 [expr {$x2 - $inset}]
        set cy1 [expr {$y1 + $inset + $trim}]
        set cy2 [expr {$y2 - $inset - $trim}]
    }
    rect $contact $cx1 $cy1 $cx2 $cy2
    if {$metal} {
        rect mcon $cx1 $cy1 $cx2 $cy2
    }
}

# Draw a closed contacted tap ring of the given width around a rectangle
proc ::layout::tap_ring {diff contact x1 y1 x2 y2 width} {
    set trim [expr {$width + 0.1}]
    tap_strip $diff $contact $x1 $y1 $x2 [expr {$y1 + $width}]
    tap_strip $diff $contact $x1 [expr {$y2 - $width}] $x2 $y2
    tap_strip $diff $contact $x1 $y1 [expr {$x1 + $width}] $y2 $trim
    tap_strip $diff $contact [expr {$x2 - $width}] $y1 $x2 $y2 $trim
}

# Place a Magic nfet_01v8 generator cell with its origin at a point
# Geometry below follows the generator's own drawing for nf = 1, one gate
# contact and a guard ring, so the helpers that return strip and pad
# positions must change together with these options.
proc ::layout::nfet {instance x y w l gate_side} {
    set top [expr {$gate_side eq "top" ? 1 : 0}]
    set bottom [expr {1 - $top}]

    # The generator draws wrongly under any units setting but the default
    units default
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
        w $w l $l m 1 nf 1 guard 1 topc $top botc $bottom \
        viagr 0 viagl 0 viagt 0 viagb 0 full_metal 1]
    units microns noprint
    box position 0 0
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    identify $instance
    units microns noprint
    return [dict create x $x y $y w $w l $l gate $gate_side]
}

# Return a named feature of a placed nfet as {x1 y1 x2 y2}
proc ::layout::nfet_shape {device part} {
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
            # Centre lines of the guard ring's tap
            return [list [expr {$x - $ring}] [expr {$y - $ring_y}] [expr {$x + $ring}] [expr {$y + $ring_y}]]
        }
        well {
            return [list [expr {$x - $half_l - 0.98}] [expr {$y - $half_w - 0.895}] \
                [expr {$x + $half_l + 0.98}] [expr {$y + $half_w + 0.895}]]
        }
        default {
            error "layout: unknown nfet part '$part'"
        }
    }
}
