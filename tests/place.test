# Placement tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require hipla::place
package require hipla::params
package require hipla::pixel
package require hipla::size

configure -verbose {start pass skip body error}
configure {*}$argv

set start [::hipla::size::sizes $::hipla::size::start]
set committed [::hipla::params::read [file join $root design column8.params]]

# Set one size, as the search does
proc put {params axis value} {
    return [::hipla::size::put $params $axis $value]
}

# Fit both sides of a limit
proc limit {params axis inside outside} {
    set result [list [::hipla::place::fits [put $params $axis $inside]] \
        [::hipla::place::fits [put $params $axis $outside]]]
    puts "place: $axis $inside -> [lindex $result 0], $outside -> [lindex $result 1]"
    return $result
}

proc near {value expected} {
    return [expr {abs($value - $expected) < 1e-9}]
}

# Check the fit
test place-1.1 {the hand-picked sizes fit the pitch and a 20 um load does not} -body {
    list [lindex [::hipla::place::fits $start] 0] \
        [::hipla::place::fits [::hipla::size::put $start load.w 20]]
} -result {1 {0 {layout: logpixel does not fit the pitch with these sizes}}}

test place-1.2 {a load narrower than the follower's gate track does not fit} -body {
    ::hipla::place::fits [::hipla::size::put $start load.w 5]
} -match glob -result {0 {layout: PD track at * misses the load's source strip}}

test place-1.3 {the committed sizes fit} -body {
    ::hipla::place::fits $committed
} -result {1 {}}

test place-1.4 {a 19 um load is the widest that fits the pitch} -body {
    limit $start load.w 19 19.005
} -result {{1 {}} {0 {layout: logpixel does not fit the pitch with these sizes}}}

test place-1.5 {a 12.9 um switch is the widest whose row fits under the GND rail} -body {
    limit $start select.w 12.9 12.905
} -result {{1 {}} {0 {layout: logpixel does not fit the pitch with these sizes}}}

test place-1.6 {a 12.745 um keeper is the widest whose row fits under the GND rail} -body {
    limit $start keeper.w 12.745 12.75
} -result {{1 {}} {0 {layout: logpixel does not fit the pitch with these sizes}}}

test place-1.7 {a 15.94 um follower beside a 19 um load is the widest whose pocket fits under the row} -body {
    limit [put $start load.w 19] follower.w 15.94 15.945
} -result {{1 {}} {0 {layout: logpixel does not fit the pitch with these sizes}}}

test place-1.8 {a load longer than 4.44 um pushes the VDD strap onto COL} -body {
    limit $start load.l 4.44 4.445
} -result {{0 {layout: select switch overlaps the S route}} {0 {layout: logpixel does not fit the pitch with these sizes}}}

test place-1.9 {a 5.86 um load is the narrowest whose source strip meets PD} -body {
    limit $start load.w 5.86 5.855
} -match glob -result {{1 {}} {0 {layout: PD track at 8.40* misses the load's source strip}}}

test place-1.10 {a follower longer than 2.585 um pushes S into the switch} -body {
    limit $start follower.l 2.585 2.59
} -result {{1 {}} {0 {layout: select switch overlaps the S route}}}

test place-1.11 {a switch longer than 1.735 um reaches S} -body {
    limit $start select.l 1.735 1.74
} -result {{1 {}} {0 {layout: select switch overlaps the S route}}}

test place-1.12 {a keeper longer than 25.42 um reaches the ring's tie} -body {
    limit $start keeper.l 25.42 25.425
} -result {{1 {}} {0 {layout: keeper does not fit beside the S route in logpixel}}}

test place-1.13 {the committed mirror takes at most two slaves} -body {
    limit $committed mirror.ratio 2 3
} -result {{1 {}} {0 {layout: column_bias does not fit with ratio 3}}}

test place-1.14 {four slaves fit up to a 3.96 um mirror} -body {
    limit [put $start mirror.ratio 4] mirror.l 3.96 3.965
} -result {{1 {}} {0 {layout: column_bias does not fit with ratio 4}}}

# The n-well tap's tie to VDD is drawn before PD, so it names the misfit first
test place-1.15 {a follower within 0.26 um of the load's width leaves the n-well tie empty} -body {
    limit $start follower.w 9.735 9.74
} -match glob -result {{0 {layout: PD track at * misses the load's source strip}} {0 {layout: empty rectangle 26.200 1.200 26.900 1.200}}}

# The room check for VLOAD and VKEEP needs a gap of 0.8 um, so no positive length fails it
test place-1.16 {the VLOAD to VKEEP gap is 0.9 um plus the load's length} -body {
    set result {}
    foreach length {0.005 1 2} {
        set pixel [::hipla::place::pixel logpixel [put $start load.l $length]]
        set vload [::tcl::mathop::+ {*}[dict get $pixel vload_track]]
        set vkeep [::tcl::mathop::+ {*}[dict get $pixel vkeep_track]]
        lappend result [near [expr {($vkeep - $vload) / 2.0}] [expr {0.9 + $length}]]
    }
    set result
} -result {1 1 1}

test place-1.17 {the first failing cell names the message} -body {
    ::hipla::place::fits [put [put $start load.w 20] mirror.ratio 9]
} -result {0 {layout: logpixel does not fit the pitch with these sizes}}

# Refuse bad sizes
test place-2.1 {a missing size is named} -body {
    ::hipla::place::fits [dict remove $start keeper]
} -returnCodes error -result {place: missing key 'keeper.w'}

test place-2.2 {a size that is not a number is named} -body {
    ::hipla::place::fits [put $start load.w 10um]
} -returnCodes error -result {place: key 'load.w' must be a positive number, got '10um'}

test place-2.3 {a zero size fails} -body {
    ::hipla::place::pixel logpixel [put $start follower.l 0]
} -returnCodes error -result {place: key 'follower.l' must be a positive number, got '0'}

test place-2.4 {a fractional mirror ratio fails} -body {
    ::hipla::place::fits [put $start mirror.ratio 1.5]
} -returnCodes error -result {place: key 'mirror.ratio' must be a whole number, got '1.5'}

test place-2.5 {parameters that are not a dict fail} -body {
    ::hipla::place::fits {photodiode}
} -returnCodes error -result {place: the parameters are not a dict}

test place-2.6 {the pitch needs both sides of the photodiode} -body {
    ::hipla::place::pitch {photodiode {width 20}}
} -returnCodes error -result {place: missing key 'photodiode.height'}

test place-2.7 {an unknown nfet feature fails} -body {
    ::hipla::place::shape [::hipla::place::nfet 0 0 1 1 top] drain
} -returnCodes error -result {place: unknown nfet part 'drain'}

# Check positions by hand
test place-3.1 {a 24 x 20 um photodiode gives a 40 x 40 um pitch} -body {
    set pitch [::hipla::place::pitch {photodiode {width 24 height 20}}]
    dict with pitch {}
    list $pitch_x $pitch_y $gnd_rail $col_track
} -result {40.0 40.0 {38.6 39.6} {39.0 39.5}}

test place-3.2 {the pitch grows with each side of the photodiode alone} -body {
    lmap size {{20 24} {10 10} {10 30}} {
        lassign $size width height
        set pitch [::hipla::place::pitch [dict create photodiode [dict create width $width height $height]]]
        list [dict get $pitch pitch_x] [dict get $pitch pitch_y]
    }
} -result {{36.0 44.0} {36.0 40.0} {36.0 50.0}}

test place-3.3 {the area follows the layout's pitch rule for the committed and a larger diode} -body {
    set result {}
    foreach size {{20 20} {40 40}} {
        lassign $size width height
        set sized [dict replace $committed photodiode [dict create width $width height $height]]
        set pitch [::hipla::place::pitch $sized]
        set drawn [expr {[dict get $pitch pitch_x] * [dict get $pitch pitch_y]}]
        set model [::hipla::pixel::area $sized]
        puts "place: ${width} x $height um diode, model $model um2, layout rule $drawn um2"
        lappend result [expr {$model == $drawn}] $model
    }
    set result
} -result {1 1440.0 1 3360.0}

test place-3.4 {the committed column is as large as the committed abstract} -body {
    set text [::hipla::spice::slurp [file join $root lef column8.lef]]
    if {![regexp -line {^\s*SIZE (\S+) BY (\S+) ;$} $text -> lef_x lef_y]} {
        error "no SIZE line in lef/column8.lef"
    }
    set pixel [::hipla::place::pixel logpixel $committed]
    set bias [::hipla::place::bias column_bias $committed $pixel]
    set column [::hipla::place::column $pixel $bias]
    puts "place: column [dict get $pixel pitch_x] x [dict get $column top] um, abstract $lef_x x $lef_y um"
    list [near [dict get $pixel pitch_x] $lef_x] [near [dict get $column top] $lef_y] \
        [dict get $bias height] [dict get $column top]
} -result {1 1 14.030 414.03}

test place-3.5 {the switch row centres on the wider of the switch and the keeper} -body {
    lmap widths {{4 0.42} {4 6} {6 4}} {
        lassign $widths select keeper
        set pixel [::hipla::place::pixel logpixel [put [put $start select.w $select] keeper.w $keeper]]
        set ring_y2 [lindex [dict get $pixel ring] 3]
        expr {[dict get $pixel select y] - $ring_y2}
    }
} -result {3.0 4.0 4.0}

test place-3.6 {the gate pad is at least 0.29 um wide} -body {
    lmap length {0.15 0.3 0.35 1} {
        lassign [::hipla::place::shape [::hipla::place::nfet 0 0 1 $length top] pad] x1 y1 x2 y2
        format %.3f [expr {$x2 - $x1}]
    }
} -result {0.290 0.290 0.310 0.960}

test place-3.7 {the body strap stops under a narrow follower's gate pad} -body {
    lmap width {1 4} {
        set pixel [::hipla::place::pixel logpixel [put $start follower.w $width]]
        format %.3f [expr {[lindex [dict get $pixel body_strap] 3] - [dict get $pixel follower y]}]
    }
} -result {0.365 0.400}

test place-3.8 {the pixel rows stand one pitch apart on the bias cell} -body {
    set pixel [::hipla::place::pixel logpixel $committed]
    set bias [::hipla::place::bias column_bias $committed $pixel]
    set rows [dict get [::hipla::place::column $pixel $bias] rows]
    set heights [lmap row [dict values $rows] {format %.3f [lindex $row 1]}]
    set steps [lmap upper [lrange $heights 0 end-1] lower [lrange $heights 1 end] {format %.3f [expr {$upper - $lower}]}]
    list [dict keys $rows] [lindex $heights 0] [lindex $heights end] [lsort -unique $steps]
} -result {{XDT X0 X1 X2 X3 X4 X5 X6 X7 XDB} 374.030 14.030 40.000}

cleanupTests
