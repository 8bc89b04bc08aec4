# Pixel model against ngspice

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require hipla::params
package require hipla::spec
package require hipla::spice
package require hipla::pixel

set bench predict
source [file join $root bench settings.tcl]

# Name the eight follower sources
proc source_nodes {netlist} {
    set text [::hipla::spice::slurp $netlist]
    set schematic [regexp -nocase {(?:^|\n)\.subckt\s+logpixel\s} $text]
    set nodes {}
    for {set pixel 0} {$pixel < 8} {incr pixel} {
        if {$schematic} {
            lappend nodes xdut.x$pixel.s
        } elseif {[regexp -nocase "\[\\s\]x${pixel}_s(?:\[\\s\]|__)" $text]} {
            lappend nodes xdut.x${pixel}_s
        } else {
            error "the netlist $netlist has neither a logpixel subcircuit nor a net x${pixel}_s"
        }
    }
    return $nodes
}

# Read what signoff gives
set point [point]
dict with point {}
set corner_name $corner
puts "predict: $corner_name, [setting IPH] ([format %g $iph] A), VDD $vdd V, $temp C"

# Predict with the model
if {[catch {
    set spec [::hipla::spec::read [file join $root signoff column8.limits.toml]]
    set corner [::hipla::spec::corner $spec $corner_name]
    dict set corner vdd $vdd
    dict set corner temp $temp
    set params [::hipla::params::read [file join $root design column8.params]]
    set wiring [::hipla::pixel::wiring $netlist]
    puts [format "predict: wiring %.2f fF on PD, %.2f fF from PD to the follower, %.2f fF on COL (%d capacitors)" \
        [expr {[dict get $wiring pd] * 1e15}] [expr {[dict get $wiring pd_follower] * 1e15}] \
        [expr {[dict get $wiring col] * 1e15}] [dict get $wiring capacitors]]
    set model [::hipla::pixel::model $params $corner -wiring [dict remove $wiring capacitors] \
        -tables [file join $root build tables]]
    set point [::hipla::pixel::operating $model $iph]
    set slope_model [::hipla::pixel::slope $model $iph]
    set band [::hipla::pixel::bandwidth $model $iph $point]
} message]} {
    fail "model: $message"
}
puts [format "predict: model V_PD %.1f mV, V_S %.1f mV, V_COL %.1f mV, poles %.1f and %.1f kHz" \
    [expr {[dict get $point vpd] * 1e3}] [expr {[dict get $point vs] * 1e3}] \
    [expr {[dict get $point vcol] * 1e3}] [expr {[dict get $band fpd] / 1e3}] [expr {[dict get $band fcol] / 1e3}]]

# Measure with ngspice
if {[catch {
    set template [::hipla::spice::slurp [file join $root bench predict_column.sp]]
    set map [list @HEADER@ $header @NETLIST@ $netlist @IPH@ [format %.6g $iph] \
        @LOW@ [format %.9g [expr {$iph * 10 ** -0.05}]] @HIGH@ [format %.9g [expr {$iph * 10 ** 0.05}]]]
    set nodes [source_nodes $netlist]
    foreach node $nodes pixel {0 1 2 3 4 5 6 7} {
        lappend map @SOURCE$pixel@ $node
    }
    lappend map @SOURCE@ [lindex $nodes 3]
    set deck [string map $map $template]
    if {[regexp {@[A-Z0-9]+@} $deck hole]} {
        error "the deck still holds $hole"
    }
    set figures [::hipla::spice::run [file join $folder ngspice] $deck \
        {vpd_sim vs_sim vcol_sim slope_sim f3db_sim}]
} message]} {
    fail "ngspice: $message"
}
puts [format "predict: ngspice V_PD %.1f mV, V_S %.1f mV, V_COL %.1f mV" \
    [dict get $figures vpd_sim] [dict get $figures vs_sim] [dict get $figures vcol_sim]]

# Compare model and ngspice
set slope_sim [dict get $figures slope_sim]
set f3db_sim [dict get $figures f3db_sim]
set f3db_model [expr {[dict get $band f3db] / 1e3}]
foreach {name value} [list slope_sim $slope_sim f3db_sim $f3db_sim] {
    if {$value <= 0} {
        fail "ngspice gives $name = $value, which is not positive"
    }
}
set slope_err [expr {abs($slope_model - $slope_sim) / $slope_sim * 100}]
set bandwidth_err [expr {abs($f3db_model - $f3db_sim) / $f3db_sim * 100}]
puts [format "slope_model = %.4f" $slope_model]
puts [format "slope_sim = %.4f" $slope_sim]
puts [format "f3db_model = %.4f" $f3db_model]
puts [format "f3db_sim = %.4f" $f3db_sim]
puts [format "slope_err = %.3f" $slope_err]
puts [format "bandwidth_err = %.3f" $bandwidth_err]
