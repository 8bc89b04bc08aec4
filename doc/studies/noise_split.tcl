# Noise shares of the column and the shot-noise hand calculation

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require hipla::params
package require hipla::spec
package require hipla::pixel
package require hipla::noise

proc usage {} {
    puts stderr "usage: tclsh doc/studies/noise_split.tcl CORNER IPH RUN"
    puts stderr "RUN is the run folder of `signoff sim signoff/column8.toml noise --schematic --corner CORNER --at iph=IPH`"
    exit 2
}
if {[llength $argv] != 3} usage
lassign $argv corner_name text folder

if {[catch {
    set iph [::hipla::pixel::number $text]

    # Read the bench's figure and its contributions
    set log [::hipla::spice::slurp [file join $folder run.log]]
    if {![regexp -line {^vn_rms = (\S+)$} $log -> vn_rms]} {
        error "no vn_rms in [file join $folder run.log]"
    }
    set splits {}
    foreach frequency {1e3 1e4} {
        dict set splits $frequency [::hipla::noise::read_split [file join $folder noise_split.txt] $frequency]
    }

    # Build the pixel model at the corner
    set spec [::hipla::spec::read [file join $root signoff column8.limits.toml]]
    set corner [::hipla::spec::corner $spec $corner_name]
    set params [::hipla::params::read [file join $root design column8.params]]
    set model [::hipla::pixel::model $params $corner -tables [file join $root build tables]]
    set band [::hipla::pixel::bandwidth $model $iph]
} message]} {
    puts stderr "noise_split: $message"
    exit 1
}

# Print the shares by device and kind
puts [format "noise_split: %s, %s, vn_rms %.2f uV (1 to 10 kHz)" $corner_name $text $vn_rms]
dict for {frequency split} $splits {
    set whole [dict get $split whole]
    puts [format "%.0f Hz: %.1f nV/rtHz, largest share %s" $frequency [expr {$whole * 1e9}] \
        [::hipla::noise::largest $split]]
    puts [format "  %-13s %8s %8s %8s %8s" role total flicker white other]
    dict for {role kinds} [::hipla::noise::by_role $split] {
        set line [format "  %-13s" $role]
        foreach kind {total flicker white other} {
            append line [format " %8.4f" [::hipla::noise::share $split $role $kind]]
        }
        puts $line
    }
}

# Compare the white parts of the photocurrent and the load with the hand value
set ut [dict get $model ut]
puts [format "model: n %.4f, follower gain %.4f, poles %.1f and %.1f kHz" [dict get $band n] \
    [dict get $band gain] [expr {[dict get $band fpd] / 1e3}] [expr {[dict get $band fcol] / 1e3}]]
dict for {frequency split} $splits {
    set hand [::hipla::noise::hand $band $iph $ut $frequency]
    set bench {}
    foreach role {photocurrent load} {
        dict set bench $role [::hipla::noise::density $split $role white]
    }
    foreach role {photocurrent load} {
        puts [format "%.0f Hz %-12s hand 2qI %7.1f nV/rtHz, bench %7.1f nV/rtHz, ratio %.3f" $frequency $role \
            [expr {sqrt([dict get $hand $role]) * 1e9}] [expr {sqrt([dict get $bench $role]) * 1e9}] \
            [expr {sqrt([dict get $bench $role] / [dict get $hand $role])}]]
    }
    set hand_sum [expr {[dict get $hand photocurrent] + [dict get $hand load]}]
    set bench_sum [expr {[dict get $bench photocurrent] + [dict get $bench load]}]
    puts [format "%.0f Hz both         hand 4qI %7.1f nV/rtHz, bench %7.1f nV/rtHz, ratio %.3f" $frequency \
        [expr {sqrt($hand_sum) * 1e9}] [expr {sqrt($bench_sum) * 1e9}] [expr {sqrt($bench_sum / $hand_sum)}]]
}
puts [format "hand 4qI integrated from 1 to 10 kHz: %.2f uV" \
    [expr {[::hipla::noise::hand_rms $band $iph $ut 1e3 1e4] * 1e6}]]
