# Scan tone against the small-signal gain

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require hipla::spice
source [file join $root bench scan_tones.tcl]

proc usage {} {
    puts stderr "usage: tclsh doc/studies/scan_gain.tcl ?-schematic? ?-scan RUN_FOLDER? CORNER PIXEL"
    exit 2
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Replace one line of the bench
proc swap {text pattern replacement} {
    set count [regsub -all -line $pattern $text $replacement text]
    if {$count != 1} {
        error "scan_gain: '$pattern' matches $count lines of bench/ac.sp, expected one"
    }
    return $text
}

proc signoff_sim {arguments log} {
    puts "scan_gain: signoff sim [join $arguments]"
    if {[catch {exec signoff sim {*}$arguments >& $log} message]} {
        error "scan_gain: signoff sim failed ($message), see $log"
    }
}

# Average a pixel's scan amplitude
proc scan_amplitude {folder pixel} {
    set plan [scan_tones::read_plan [file join $folder scan_plan.txt]]
    set tones {}
    for {set index 0} {$index < 8} {incr index} {
        lappend tones [dict get $plan pixels $index tone]
    }
    set waves [scan_tones::read_waves [file join $folder scan.txt]]
    set time [lindex $waves 0]
    set amplitudes {}
    foreach window [scan_tones::windows $time [lindex $waves 1] [lrange $waves 3 end]] {
        lassign $window index start stop
        if {$index != $pixel} continue
        set result [scan_tones::judge $time [lindex $waves 2] $start $stop $pixel $tones]
        if {![dict get $result found]} {
            error "scan_gain: a window of pixel $pixel at [format %.4g $start] s was missed"
        }
        lappend amplitudes [dict get $result amplitude]
    }
    if {[llength $amplitudes] == 0} {
        error "scan_gain: no window of pixel $pixel in $folder"
    }
    return [list $plan [expr {[tcl::mathop::+ {*}$amplitudes] / [llength $amplitudes]}] [llength $amplitudes]]
}

# Write the gain deck
proc gain_deck {plan pixel} {
    set text [::hipla::spice::slurp [file join $::root bench ac.sp]]
    set text [swap $text {^Vsel3 SEL3 0 \{vdd\}$} "Vsel3 SEL3 0 0"]
    set text [swap $text "^Vsel$pixel SEL$pixel 0 0\$" "Vsel$pixel SEL$pixel 0 {vdd}"]
    for {set index 0} {$index < 8} {incr index} {
        set level [dict get $plan pixels $index level]
        set extra [expr {$index == $pixel ? " iac=1n" : ""}]
        set text [swap $text "^(Xlight$index \\S+ \\S+ VDD light) iph=.*\$" "\\1 iph=$level$extra"]
    }
    set tone [dict get $plan pixels $pixel tone]
    set start [string first .control $text]
    if {$start < 0} {
        error "scan_gain: bench/ac.sp has no control block"
    }
    append control ".control\n" "ac lin 1 $tone $tone\n" "let gain = mag(v(col)) / 1n\n" \
        "echo \"gain = \$&gain\"\n" ".endc\n" ".end\n"
    return "[string range $text 0 [expr {$start - 1}]]$control"
}

proc main {arguments} {
    set schematic {}
    set folder {}
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -schematic {set schematic --schematic}
            -scan {set arguments [lassign $arguments folder]}
            default usage
        }
    }
    if {[llength $arguments] != 2} usage
    lassign $arguments corner pixel
    if {![string is digit -strict $pixel] || $pixel > 7} usage

    cd $::root
    set work [file join build scan_gain $corner]
    file delete -force $work
    file mkdir $work

    # run the scan if needed
    if {$folder eq {}} {
        signoff_sim [list signoff/column8.toml scan --corner $corner {*}$schematic --out $work/scan] \
            $work/scan.log
        set folder [file join $work scan spec scan $corner]
    }
    lassign [scan_amplitude $folder $pixel] plan amplitude windows

    # run the gain deck
    spit $work/gain.sp [gain_deck $plan $pixel]
    spit $work/gain.toml "include = \"signoff/column8.toml\"\n\n\[\[bench\]\]\nname = \"gain\"\ndeck = \"$work/gain.sp\"\n"
    signoff_sim [list $work/gain.toml gain --corner $corner {*}$schematic --out $work/gain] $work/gain.log
    set log [::hipla::spice::slurp [file join $work gain spec gain $corner run.log]]
    if {![regexp -line {^gain = (\S+)$} $log -> gain] || ![string is double -strict $gain]} {
        error "scan_gain: the gain deck printed no gain"
    }

    # compare with the gain
    set level [dict get $plan pixels $pixel level]
    set depth [dict get $plan pixels $pixel depth]
    set tone [dict get $plan pixels $pixel tone]
    set expected [expr {$gain * $depth * $level}]
    set error [expr {($amplitude - $expected) / $expected * 100.0}]
    puts [format "scan_gain: pixel %d at %s, %g A with a %.0f %% tone at %.0f Hz" \
        $pixel $corner $level [expr {$depth * 100}] $tone]
    puts [format "scan_gain: scan %.4f mV (mean of %d windows), gain %.4g V/A times the modulation %.4f mV" \
        [expr {$amplitude * 1e3}] $windows $gain [expr {$expected * 1e3}]]
    puts [format "amplitude_error = %.3f" $error]
    return $error
}

if {[catch {main $argv} message]} {
    puts stderr $message
    exit 1
}
