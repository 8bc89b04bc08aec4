# Scan tone search tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require hipla::spice
set script [file join $root bench scan_tones.tcl]
source $script

configure -verbose {start pass skip body error}
configure {*}$argv

set cases [file join $root tests cases]
set work [file join $root build tests scan]
file delete -force $work
file mkdir $work

set real_tones {9900 8800 1600 7600 2800 6400 4000 5200}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# Lay out a case as the deck would
# A case holds the plan's lines, one `window SELECT START_MS LENGTH_MS LEVEL_V`
# line a window followed by its TONE_HZ AMPLITUDE_V pairs (a SELECT of - leaves
# the select low), and the options step_us, end_ms, vdd_v, rest_v, `omit FILE`
# and `replace ROW TEXT`.
proc lay_out {name} {
    set path [file join $::cases scan_$name.txt]
    set folder [file join $::work $name]
    file mkdir $folder

    # read the case
    set plan {}
    set windows {}
    set omitted {}
    set replaced {}
    set step 2e-6
    set end {}
    set vdd 1.8
    set rest 0.55
    set number 0
    foreach line [split [::hipla::spice::slurp $path] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {$words eq {} || [string match #* [lindex $words 0]]} continue
        switch -- [lindex $words 0] {
            stop {
                lappend plan $line
                if {$end eq {}} {
                    set end [lindex $words 1]
                }
            }
            pixel {
                lappend plan $line
            }
            window {
                lappend windows [lrange $words 1 end]
            }
            step_us {
                set step [expr {[lindex $words 1] * 1e-6}]
            }
            end_ms {
                set end [expr {[lindex $words 1] * 1e-3}]
            }
            vdd_v {
                set vdd [lindex $words 1]
            }
            rest_v {
                set rest [lindex $words 1]
            }
            omit {
                lappend omitted [lindex $words 1]
            }
            replace {
                regexp {^\s*replace\s+(\d+)\s+(.*?)\s*$} $line -> row text
                dict set replaced $row $text
            }
            default {
                error "[file tail $path] line $number: cannot read '$line'"
            }
        }
    }

    # draw the column and selects
    set count [expr {int(round($end / $step)) + 1}]
    set col [lrepeat $count $rest]
    set selects [lrepeat 8 [lrepeat $count 0.0]]
    set pi [expr {acos(-1.0)}]
    foreach window $windows {
        lassign $window select start length level
        set tones [lrange $window 4 end]
        set start [expr {$start * 1e-3}]
        set stop [expr {$start + $length * 1e-3}]
        set first [expr {max(0, int(floor(($start - 10e-6) / $step)))}]
        set last [expr {min($count - 1, int(ceil(($stop + 10e-6) / $step)))}]
        for {set i $first} {$i <= $last} {incr i} {
            set t [expr {$i * $step}]
            set value $level
            foreach {frequency amplitude} $tones {
                set value [expr {$value + $amplitude * sin(2.0 * $pi * $frequency * ($t - $start))}]
            }
            lset col $i $value

            # Ramp each edge over two steps, so that the crossing the script
            # interpolates at VDD / 2 falls exactly on START and START + LENGTH.
            if {$select ne "-"} {
                set rise [expr {($t - $start) / (2.0 * $step) + 0.5}]
                set fall [expr {($stop - $t) / (2.0 * $step) + 0.5}]
                lset selects $select $i [expr {$vdd * max(0.0, min(1.0, $rise, $fall))}]
            }
        }
    }

    # write the plan
    if {"scan_plan.txt" ni $omitted} {
        set channel [open [file join $folder scan_plan.txt] w]
        puts $channel [join $plan \n]
        close $channel
    }

    # write wrdata-style waveforms
    if {"scan.txt" ni $omitted} {
        set channel [open [file join $folder scan.txt] w]
        puts $channel " [join [lmap column {time v(vdd) v(col) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7)} \
            {format %-17s $column}]]"
        set format " [string repeat {%.10e  } 11]"
        for {set i 0} {$i < $count} {incr i} {
            if {[dict exists $replaced [expr {$i + 1}]]} {
                puts $channel " [dict get $replaced [expr {$i + 1}]] "
                continue
            }
            puts $channel [format $format [expr {$i * $step}] $vdd [lindex $col $i] \
                {*}[lmap wave $selects {lindex $wave $i}]]
        }
        close $channel
    }
    return $folder
}

# Run scan_tones on a case
proc scan_case {name} {
    set folder [lay_out $name]
    set errors [file join $::work $name.stderr]
    set status 0
    if {[catch {exec [info nameofexecutable] $::script $folder 2> $errors} output options]} {
        regsub {\nchild process exited abnormally$} $output {} output
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set message [string trim [::hipla::spice::slurp $errors]]

    # read the figures
    set result [dict create status $status message $message windows {} missed {} tone_min {} lines {}]
    foreach line [split $output \n] {
        if {[regexp {^(windows|missed|tone_min) = (\S+)$} $line -> key value]} {
            dict set result $key $value
        } elseif {[regexp {^scan: window \d+, pixel (\d+) from \S+ to \S+ ms at (\S+) mV: peak (\d+) Hz, own tone (\d+) Hz, (\S+) mV, (found|missed)$} \
                $line -> pixel level peak own amplitude verdict]} {
            dict lappend result lines [dict create pixel $pixel level $level peak $peak own $own \
                amplitude $amplitude verdict $verdict]
        }
    }

    # report the run
    if {$status} {
        puts "scan: $name exits $status: $message"
    } else {
        set least [expr {[dict get $result tone_min] eq {} ? "none" : "[dict get $result tone_min] mV"}]
        puts "scan: $name gives windows [dict get $result windows], missed [dict get $result missed], tone_min $least"
    }
    return $result
}

proc pixels {result} {
    return [lmap line [dict get $result lines] {dict get $line pixel}]
}

proc verdicts {result} {
    return [lmap line [dict get $result lines] {dict get $line verdict}]
}

# Check the tone rule
test scan-1.1 {the real plan obeys the tone rule} -body {
    scan_tones::check_tones $real_tones
} -result {}

test scan-1.2 {two tones 999 Hz apart break the spacing} -body {
    scan_tones::check_tones {5000 5999}
} -returnCodes error -match glob -result {tones 0 and 1 at 5000 and 5999 Hz lie less than 1000* Hz apart}

test scan-1.3 {two tones 1000 Hz apart keep the spacing} -body {
    scan_tones::check_tones {5000 6000}
} -result {}

test scan-1.4 {a 2nd harmonic 300 Hz below another tone breaks the clearance} -body {
    scan_tones::check_tones {2000 4300}
} -returnCodes error -match glob -result {harmonic 2 of tone 0 (2000 Hz) lies 300 Hz from tone 1 (4300 Hz), within 300* Hz}

test scan-1.5 {a 2nd harmonic 300 Hz above another tone breaks the clearance} -body {
    scan_tones::check_tones {2000 3700}
} -returnCodes error -match glob -result {harmonic 2 of tone 0 (2000 Hz) lies 300 Hz from tone 1 (3700 Hz)*}

test scan-1.6 {a 2nd harmonic 301 Hz from another tone keeps the clearance} -body {
    list [scan_tones::check_tones {2000 4301}] [scan_tones::check_tones {2000 3699}]
} -result {{} {}}

test scan-1.7 {a 3rd harmonic 300 Hz from another tone breaks the clearance} -body {
    scan_tones::check_tones {2000 6300}
} -returnCodes error -match glob -result {harmonic 3 of tone 0 (2000 Hz) lies 300 Hz from tone 1 (6300 Hz)*}

test scan-1.8 {a 3rd harmonic 300 Hz above another tone breaks the clearance} -body {
    scan_tones::check_tones {5700 2000}
} -returnCodes error -match glob -result {harmonic 3 of tone 1 (2000 Hz) lies 300 Hz from tone 0 (5700 Hz)*}

test scan-1.9 {a 3rd harmonic 301 Hz from another tone keeps the clearance} -body {
    list [scan_tones::check_tones {2000 6301}] [scan_tones::check_tones {5699 2000}]
} -result {{} {}}

test scan-1.10 {a tone at 999 Hz lies below the range} -body {
    scan_tones::check_tones {5000 999}
} -returnCodes error -match glob -result {tone 1 at 999 Hz lies outside 1000* to 10000* Hz}

test scan-1.11 {a tone at 10001 Hz lies above the range} -body {
    scan_tones::check_tones {4000 10001}
} -returnCodes error -match glob -result {tone 1 at 10001 Hz lies outside 1000* to 10000* Hz}

test scan-1.12 {tones at 1000 and 10000 Hz lie in the range} -body {
    scan_tones::check_tones {1000 10000}
} -result {}

# Judge clean scans
test scan-2.1 {one clean scan finds all eight windows} -body {
    set result [scan_case one_scan]
    list [dict get $result status] [dict get $result windows] [dict get $result missed] [pixels $result]
} -result {0 8 0 {0 1 2 3 4 5 6 7}}

test scan-2.2 {two clean scans find all sixteen windows} -body {
    set result [scan_case two_scans]
    list [dict get $result status] [dict get $result windows] [dict get $result missed]
} -result {0 16 0}

test scan-2.3 {a 0.5 V column level under 2 mV tones does not win the tone search} -body {
    set result [scan_case offset]
    set levels [lsort -unique [lmap line [dict get $result lines] {dict get $line level}]]
    set peaks [lmap line [dict get $result lines] {dict get $line peak}]
    puts "scan: levels of $levels mV, peaks at $peaks Hz"
    list [dict get $result status] [dict get $result windows] [dict get $result missed] $levels
} -result {0 8 0 500.0}

test scan-2.4 {a tone half a bin off is found} -body {
    set result [scan_case between_bins]
    set line [lindex [dict get $result lines] 6]
    puts "scan: pixel 6 peaks at [dict get $line peak] Hz against 3789 and 4211 Hz for bins 9 and 10"
    list [dict get $result windows] [dict get $result missed] [dict get $line pixel] \
        [expr {[dict get $line peak] in {3789 4211}}] [dict get $line verdict]
} -result {8 0 6 1 found}

test scan-2.5 {windows out of pixel order are each judged against the addressed pixel} -body {
    set result [scan_case out_of_order]
    set owns [lmap line [dict get $result lines] {dict get $line own}]
    list [dict get $result windows] [dict get $result missed] [pixels $result] $owns
} -result {8 0 {5 2 7 0 3 6 1 4} {6400 1600 5200 9900 7600 4000 8800 2800}}

test scan-2.6 {the offset case misses every window when the mean is kept and the window padded to 4096 points} -body {
    set copy [file join $work padded]
    file mkdir [file join $copy bench]
    file copy -force $script [file join $copy bench scan_tones.tcl]
    puts "scan: patch -p1 < tests/faults/scan_tones_padded.patch on a copy"
    exec patch -s -p1 --batch --forward -d $copy -i [file join $root tests faults scan_tones_padded.patch]
    set folder [lay_out offset]
    set output [exec [info nameofexecutable] [file join $copy bench scan_tones.tcl] $folder]
    regexp -line {^windows = (\d+)$} $output -> windows
    regexp -line {^missed = (\d+)$} $output -> missed
    set peaks [lsort -unique [regexp -all -inline {peak \d+ Hz} $output]]
    puts "scan: the padded copy gives windows $windows, missed $missed, $peaks"
    list $windows $missed
} -result {8 8}

# Judge misses
test scan-3.1 {a window whose strongest tone is another pixel's is missed} -body {
    set result [scan_case other_tone]
    list [dict get $result windows] [dict get $result missed] [verdicts $result]
} -result {8 1 {found found missed found found found found found}}

test scan-3.2 {a peak 5 Hz beyond one bin of the own tone is missed} -body {
    set result [scan_case beyond_bin]
    set line [lindex [dict get $result lines] 0]
    puts "scan: peak [dict get $line peak] Hz, own tone [dict get $line own] Hz, one bin 434.78 Hz"
    list [dict get $result windows] [dict get $result missed] [dict get $line peak] [dict get $line verdict]
} -result {1 1 6087 missed}

test scan-3.3 {a peak 5 Hz inside one bin of the own tone is found} -body {
    set result [scan_case within_bin]
    set line [lindex [dict get $result lines] 0]
    puts "scan: peak [dict get $line peak] Hz, own tone [dict get $line own] Hz, one bin 434.78 Hz"
    list [dict get $result windows] [dict get $result missed] [dict get $line peak] [dict get $line verdict]
} -result {1 0 6087 found}

test scan-3.4 {a select that never rises leaves 15 windows of 16} -body {
    set result [scan_case stuck_select]
    list [dict get $result status] [dict get $result windows] [dict get $result missed] [pixels $result]
} -result {0 15 0 {0 1 2 3 4 5 6 7 0 1 2 4 5 6 7}}

# Refuse broken runs
test scan-4.1 {two selects high together fail the run} -body {
    set result [scan_case overlap]
    list [dict get $result status] [dict get $result message]
} -match glob -result {1 {scan_tones: selects 3 and 4 are high together at 0.001* s}}

test scan-4.2 {a run without scan.txt fails} -body {
    set result [scan_case no_waves]
    list [dict get $result status] [dict get $result message]
} -match glob -result {1 {scan_tones: no waveform file */no_waves/scan.txt}}

test scan-4.3 {a run without scan_plan.txt fails} -body {
    set result [scan_case no_plan]
    list [dict get $result status] [dict get $result message]
} -match glob -result {1 {scan_tones: no plan file */no_plan/scan_plan.txt}}

test scan-4.4 {a letter in a waveform row fails} -body {
    set result [scan_case not_number]
    list [dict get $result status] [dict get $result message]
} -match glob -result {1 {scan_tones: scan.txt line 101: cannot read '*5.5O0*' as 11 numbers}}

test scan-4.5 {a waveform row short of one column fails} -body {
    set result [scan_case short_row]
    list [dict get $result status] [dict get $result message]
} -match glob -result {1 {scan_tones: scan.txt line 101: cannot read '*' as 11 numbers}}

test scan-4.6 {a plan line with a unit on its tone fails} -body {
    set result [scan_case garbled_plan]
    list [dict get $result status] [dict get $result message]
} -result {1 {scan_tones: scan_plan.txt line 5: '7.6kHz' is not a number}}

test scan-4.7 {a window too short to resample fails} -body {
    set result [scan_case short_window]
    list [dict get $result status] [dict get $result message]
} -match glob -result {1 {scan_tones: window at 2.5e-05 s is 0.9 ms long after blanking, too short to resample (2 ms needed)}}

test scan-4.8 {a transient that stopped before the plan's stop fails} -body {
    set result [scan_case stopped]
    list [dict get $result status] [dict get $result message]
} -result {1 {scan_tones: the transient stopped at 0.015 s of 0.02 s}}

test scan-4.9 {a plan whose tones break the tone rule fails} -body {
    set result [scan_case harmonic_plan]
    list [dict get $result status] [dict get $result message]
} -match glob -result {1 {scan_tones: harmonic 2 of tone 4 (2800* Hz) lies 250* Hz from tone 7 (5350* Hz), within 300* Hz}}

test scan-4.10 {a window too long for 2048 points to reach 12 kHz fails} -body {
    set result [scan_case long_window]
    list [dict get $result status] [dict get $result message]
} -match glob -result {1 {scan_tones: window at 2.5e-05 s is 89.9 ms long after blanking, too long to resample without aliasing (85.33 ms at most)}}

test scan-4.11 {a run in which no select rises fails} -body {
    set result [scan_case no_windows]
    list [dict get $result status] [dict get $result message] [dict get $result windows]
} -result {1 {scan_tones: no select rises and falls in the waveform, so there is no window} {}}

test scan-4.12 {a stop time of zero fails} -body {
    set result [scan_case stop_zero]
    list [dict get $result status] [dict get $result message]
} -result {1 {scan_tones: scan_plan.txt line 1: the stop time 0.0 is not positive}}

test scan-4.13 {a stop time given twice fails} -body {
    set result [scan_case stop_twice]
    list [dict get $result status] [dict get $result message]
} -result {1 {scan_tones: scan_plan.txt line 2: the stop time is given twice}}

test scan-4.14 {a value past the range of a double fails on its line} -body {
    set result [scan_case huge_value]
    list [dict get $result status] [dict get $result message]
} -result {1 {scan_tones: scan.txt line 101: Inf is out of range}}

test scan-4.15 {a pixel numbered 08 fails} -body {
    set result [scan_case pixel_08]
    list [dict get $result status] [dict get $result message]
} -result {1 {scan_tones: scan_plan.txt line 9: no pixel '08'}}

test scan-4.16 {a select high at the first time point fails} -body {
    set result [scan_case high_at_start]
    list [dict get $result status] [dict get $result message]
} -result {1 {scan_tones: select 0 is high at the first time point}}

test scan-4.17 {a select still high at the last time point fails} -body {
    set result [scan_case high_at_end]
    list [dict get $result status] [dict get $result message]
} -result {1 {scan_tones: select 7 is still high at the last time point}}

test scan-4.18 {a time step over a twentieth of the highest tone's period fails} -body {
    set result [scan_case coarse_step]
    list [dict get $result status] [dict get $result message]
} -match glob -result {1 {scan_tones: window at 2.4e-05 s has a time step of 6 us, over a twentieth of the highest tone's period}}

# Pick the least tone
test scan-5.1 {tone_min is the weaker tone in either order} -body {
    set first [scan_case weaker_first]
    set second [scan_case weaker_second]
    list [near [dict get $first tone_min] 2.0 0.005] [near [dict get $second tone_min] 2.0 0.005] \
        [expr {[dict get $first tone_min] == [dict get $second tone_min]}]
} -result {1 1 1}

test scan-5.2 {a missed window's amplitude is left out of tone_min} -body {
    set result [scan_case missed_weak]
    list [dict get $result missed] [verdicts $result] [near [dict get $result tone_min] 3.0 0.005]
} -result {1 {found missed found} 1}

# Check amplitudes by hand
test scan-5.3 {a 2.000 mV tone on a bin reads within 0.5%} -body {
    set result [scan_case on_bin]
    puts [format "scan: %s mV against 2.000 mV, %+.3f%%" [dict get $result tone_min] \
        [expr {([dict get $result tone_min] / 2.0 - 1.0) * 100.0}]]
    near [dict get $result tone_min] 2.0 0.005
} -result 1

test scan-5.4 {a 2.000 mV tone half a bin off reads within 1%} -body {
    set result [scan_case half_bin]
    puts [format "scan: %s mV against 2.000 mV, %+.3f%%" [dict get $result tone_min] \
        [expr {([dict get $result tone_min] / 2.0 - 1.0) * 100.0}]]
    near [dict get $result tone_min] 2.0 0.01
} -result 1

cleanupTests
