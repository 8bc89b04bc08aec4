# Drawing helpers

namespace eval ::layout {}

# Create a cell and edit it
proc ::layout::start_cell {name} {
    puts "layout: drawing $name"
    cellname create $name
    load $name
    units microns noprint
}

proc ::layout::snap {value} {
    return [::hipla::place::snap $value]
}

# Set the box in um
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

proc ::layout::rect {layer x1 y1 x2 y2} {
    place_box $x1 $y1 $x2 $y2
    paint $layer
}

# Paint placed rectangles, a layer and a key each
proc ::layout::rects {place args} {
    foreach {layer key} $args {
        rect $layer {*}[dict get $place $key]
    }
}

proc ::layout::clear {layer x1 y1 x2 y2} {
    place_box $x1 $y1 $x2 $y2
    erase $layer
}

# Label a pin
proc ::layout::pin {name layer x1 y1 x2 y2 {index {}}} {
    place_box $x1 $y1 $x2 $y2
    label $name c $layer
    if {$index ne {}} {
        port make $index
    }
}

# Draw a via1 with its metal pads
proc ::layout::via1 {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Draw a via2 with its metal pads
proc ::layout::via2 {x y} {
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Join metal1 to metal3
proc ::layout::metal1_to_metal3 {x_via1 x_via2 y} {
    via1 $x_via1 $y
    via2 $x_via2 $y
    rect metal2 [expr {min($x_via1, $x_via2) - 0.25}] [expr {$y - 0.25}] \
        [expr {max($x_via1, $x_via2) + 0.25}] [expr {$y + 0.25}]
}

# Draw a contacted tap strip
# The contacts stop 'trim' short of the ends, so that strips can meet at a
# ring's corners without overlapping contact arrays.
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

# Draw a closed tap ring
proc ::layout::tap_ring {diff contact x1 y1 x2 y2 width} {
    set trim [expr {$width + 0.1}]
    tap_strip $diff $contact $x1 $y1 $x2 [expr {$y1 + $width}]
    tap_strip $diff $contact $x1 [expr {$y2 - $width}] $x2 $y2
    tap_strip $diff $contact $x1 $y1 [expr {$x1 + $width}] $y2 $trim
    tap_strip $diff $contact [expr {$x2 - $width}] $y1 $x2 $y2 $trim
}

# Place the kit's nfet cell
# ::hipla::place::shape copies this drawing's strips and pads (nf = 1, one
# gate contact, a guard ring), so the options here and there change together.
proc ::layout::nfet {instance device} {
    dict with device {}
    set top [expr {$gate eq "top" ? 1 : 0}]
    set bottom [expr {1 - $top}]

    # Switch to default units
    # The generator draws wrongly under any other units setting.
    units default
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
        w $w l $l m 1 nf 1 guard 1 topc $top botc $bottom \
        viagr 0 viagl 0 viagt 0 viagb 0 full_metal 1]
    units microns noprint
    box position 0 0
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    identify $instance
    units microns noprint
    return $device
}
