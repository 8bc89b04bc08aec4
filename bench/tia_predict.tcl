# Front-end model against ngspice

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require hipla::spec
package require hipla::spice
package require hipla::pixel
package require hipla::tia

set bench tia_predict
source [file join $root bench settings.tcl]

# Read what signoff gives
set point [point]
dict with point {}
set corner_name $corner
puts "tia_predict: $corner_name, [setting IPH] ([format %g $iph] A), VDD $vdd V, $temp C"

# Predict with the model
# Take R_f without its temperature coefficient, because ngspice drops the
# coefficient of the kit's xhigh_po body; the card's figure is printed beside.
if {[catch {
    set spec [::hipla::spec::read [file join $root signoff tia.limits.toml]]
    set corner [::hipla::spec::corner $spec $corner_name]
    dict set corner vdd $vdd
    dict set corner temp $temp
    set params [::hipla::tia::read_params [file join $root design tia.params]]
    set tables [file join $root build tables]
    set figures {}
    foreach tc {0 1} {
        set model [::hipla::tia::model $params $corner -tables $tables -tc $tc]
        set point [::hipla::tia::operating $model $iph]
        set response [::hipla::tia::response [::hipla::tia::network $model $point]]
        dict set figures $tc [dict create f3db [dict get $response f3db] vout [dict get $point vout] \
            rf [dict get $model rf]]
    }
} message]} {
    fail "model: $message"
}
puts [format "tia_predict: model V_OUT %.1f mV, R_f %.4g Ohm as simulated and %.4g Ohm by the card" \
    [expr {[dict get $figures 0 vout] * 1e3}] [dict get $figures 0 rf] [dict get $figures 1 rf]]

# Measure with ngspice
if {[catch {
    set template [::hipla::spice::slurp [file join $root bench tia_predict.sp]]
    set deck [string map [list @HEADER@ $header @NETLIST@ $netlist @IPH@ [format %.6g $iph]] $template]
    if {[regexp {@[A-Z0-9]+@} $deck hole]} {
        error "the deck still holds $hole"
    }
    set measured [::hipla::spice::run [file join $folder ngspice] $deck {vout_sim f3db_sim}]
} message]} {
    fail "ngspice: $message"
}

# Compare model and ngspice
set f3db_sim [dict get $measured f3db_sim]
if {$f3db_sim <= 0} {
    fail "ngspice gives f3db_sim = $f3db_sim, which is not positive"
}
set f3db_model [expr {[dict get $figures 0 f3db] / 1e3}]
set bandwidth_err [expr {abs($f3db_model - $f3db_sim) / $f3db_sim * 100}]
puts [format "vout_model = %.4f" [expr {[dict get $figures 0 vout] * 1e3}]]
puts [format "vout_sim = %.4f" [dict get $measured vout_sim]]
puts [format "f3db_model = %.4f" $f3db_model]
puts [format "f3db_card = %.4f" [expr {[dict get $figures 1 f3db] / 1e3}]]
puts [format "f3db_sim = %.4f" $f3db_sim]
puts [format "bandwidth_err = %.3f" $bandwidth_err]
