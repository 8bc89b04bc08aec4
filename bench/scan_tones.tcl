# Tone search of the scan bench

package require math::fourier

namespace eval scan_tones {
    variable blank 100e-6
    variable points 2048
    variable band {500.0 12000.0}

    # bound the tone plan
    variable tone_low 1000.0
    variable tone_high 10000.0
    variable spacing 1000.0
    variable clearance 300.0

    variable columns {time v(vdd) v(col) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7)}
}

proc scan_tones::number {value where} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        error "$where: '$value' is not a number"
    }
    return [expr {double($value)}]
}

# Read the deck's plan
proc scan_tones::read_plan {path} {
    if {![file readable $path]} {
        error "no plan file $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set plan [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq {}} continue
        set where "[file tail $path] line $number"
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            stop {
                if {[llength $words] != 2} {
                    error "$where: expected 'stop TIME', got '$line'"
                }
                if {[dict exists $plan stop]} {
                    error "$where: the stop time is given twice"
                }
                set stop [number [lindex $words 1] $where]
                if {$stop <= 0} {
                    error "$where: the stop time $stop is not positive"
                }
                dict set plan stop $stop
            }
            pixel {
                if {[llength $words] != 5} {
                    error "$where: expected 'pixel INDEX LEVEL DEPTH TONE', got '$line'"
                }
                lassign [lrange $words 1 end] pixel level depth tone
                if {![regexp {^[0-7]$} $pixel]} {
                    error "$where: no pixel '$pixel'"
                }
                if {[dict exists $plan pixels $pixel]} {
                    error "$where: pixel $pixel is given twice"
                }
                dict set plan pixels $pixel [dict create \
                    level [number $level $where] depth [number $depth $where] \
                    tone [number $tone $where]]
            }
            default {
                error "$where: cannot read '$line'"
            }
        }
    }

    if {![dict exists $plan stop]} {
        error "[file tail $path]: no stop time"
    }
    for {set pixel 0} {$pixel < 8} {incr pixel} {
        if {![dict exists $plan pixels $pixel]} {
            error "[file tail $path]: no line for pixel $pixel"
        }
    }
    return $plan
}

# Check the tone rule
proc scan_tones::check_tones {tones} {
    variable tone_low
    variable tone_high
    variable spacing
    variable clearance

    set count [llength $tones]
    for {set i 0} {$i < $count} {incr i} {
        set tone [lindex $tones $i]
        if {$tone < $tone_low || $tone > $tone_high} {
            error "tone $i at $tone Hz lies outside $tone_low to $tone_high Hz"
        }
        for {set j 0} {$j < $count} {incr j} {
            if {$i == $j} continue
            set other [lindex $tones $j]
            if {$j > $i && abs($tone - $other) < $spacing} {
                error "tones $i and $j at $tone and $other Hz lie less than $spacing Hz apart"
            }
            foreach harmonic {2 3} {
                set distance [expr {abs($harmonic * $tone - $other)}]
                if {$distance <= $clearance} {
                    error "harmonic $harmonic of tone $i ($tone Hz) lies $distance Hz from tone $j ($other Hz),\
                        within $clearance Hz"
                }
            }
        }
    }
}

# Read the wrdata waveforms
proc scan_tones::read_waves {path} {
    variable columns
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set channel [open $path r]
    set header [gets $channel]
    if {[regexp -all -inline {\S+} $header] ne $columns} {
        close $channel
        error "[file tail $path]: the header is '[string trim $header]', expected '$columns'"
    }

    set width [llength $columns]
    set format "[string repeat {%g } $width]%s"
    set names {}
    for {set column 0} {$column < $width} {incr column} {
        lappend names value$column
    }
    set waves [lrepeat $width {}]
    set number 1
    set previous -Inf
    while {[gets $channel line] >= 0} {
        incr number
        if {[string trim $line] eq {}} continue
        set read [scan $line $format {*}$names extra]
        if {$read != $width || [regexp -nocase {nan|inf} $line]} {
            close $channel
            error "[file tail $path] line $number: cannot read '[string range [string trim $line] 0 79]' as $width numbers"
        }
        for {set column 0} {$column < $width} {incr column} {
            if {abs([set value$column]) > 1e300} {
                close $channel
                error "[file tail $path] line $number: [set value$column] is out of range"
            }
        }
        if {$value0 <= $previous} {
            close $channel
            error "[file tail $path] line $number: time $value0 does not rise"
        }
        set previous $value0
        for {set column 0} {$column < $width} {incr column} {
            lset waves $column end+1 [set value$column]
        }
    }
    close $channel
    if {[llength [lindex $waves 0]] < 2} {
        error "[file tail $path]: no waveform rows"
    }
    return $waves
}

# Cut windows from the selects
proc scan_tones::windows {time vdd selects} {
    set last [expr {[llength $time] - 1}]

    # find each select's high runs
    set runs {}
    set pixel 0
    foreach wave $selects {
        set state 0
        set index 0
        foreach value $wave level $vdd {
            set high [expr {$value > $level / 2.0}]
            if {$high && !$state} {
                set first $index
            } elseif {!$high && $state} {
                lappend runs [list $pixel $first [expr {$index - 1}]]
            }
            set state $high
            incr index
        }
        if {$state} {
            lappend runs [list $pixel $first $last]
        }
        incr pixel
    }

    # refuse overlapping selects
    set runs [lsort -integer -index 1 $runs]
    set reach -1
    set holder {}
    foreach run $runs {
        lassign $run pixel first final
        if {$first <= $reach} {
            error "selects $holder and $pixel are high together at [format %.6g [lindex $time $first]] s"
        }
        if {$final > $reach} {
            set reach $final
            set holder $pixel
        }
    }

    # refuse windows cut by the ends
    set windows {}
    foreach run $runs {
        lassign $run pixel first final
        if {$first == 0} {
            error "select $pixel is high at the first time point"
        }
        if {$final == $last} {
            error "select $pixel is still high at the last time point"
        }
        set wave [lindex $selects $pixel]
        lappend windows [list $pixel \
            [crossing $time $wave $vdd [expr {$first - 1}]] \
            [crossing $time $wave $vdd $final]]
    }
    return $windows
}

# Interpolate a select's crossing
proc scan_tones::crossing {time wave vdd index} {
    set next [expr {$index + 1}]
    set t0 [lindex $time $index]
    set t1 [lindex $time $next]
    set d0 [expr {[lindex $wave $index] - [lindex $vdd $index] / 2.0}]
    set d1 [expr {[lindex $wave $next] - [lindex $vdd $next] / 2.0}]
    return [expr {$t0 + ($t1 - $t0) * $d0 / ($d0 - $d1)}]
}

# Resample linearly onto even points
proc scan_tones::resample {time values start stop count} {
    set step [expr {($stop - $start) / double($count)}]
    set last [expr {[llength $time] - 1}]
    set index 0
    set samples {}
    for {set i 0} {$i < $count} {incr i} {
        set at [expr {$start + $i * $step}]
        while {$index < $last - 1 && [lindex $time [expr {$index + 1}]] <= $at} {
            incr index
        }
        set t0 [lindex $time $index]
        set t1 [lindex $time [expr {$index + 1}]]
        if {$at < $t0 || $at > $t1} {
            error "cannot resample at [format %.6g $at] s, outside the waveform"
        }
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        lappend samples [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
    }
    return $samples
}

# Judge one window
proc scan_tones::judge {time col start stop own tones} {
    variable blank
    variable points
    variable band
    variable spacing

    # check the window's span
    set first [expr {$start + $blank}]
    set span [expr {$stop - $first}]
    set needed [expr {2.0 / $spacing}]
    if {$span < $needed} {
        error [format "window at %.6g s is %.4g ms long after blanking, too short to resample (%.4g ms needed)" \
            $start [expr {$span * 1e3}] [expr {$needed * 1e3}]]
    }
    set longest [expr {$points / (2.0 * [lindex $band 1])}]
    if {$span > $longest} {
        error [format "window at %.6g s is %.4g ms long after blanking, too long to resample without aliasing (%.4g ms at most)" \
            $start [expr {$span * 1e3}] [expr {$longest * 1e3}]]
    }
    set from [lsearch -sorted -real -bisect $time $first]
    set to [expr {[lsearch -sorted -real -bisect $time $stop] + 1}]
    if {$from < 0 || $to >= [llength $time]} {
        error [format "window at %.6g s reaches outside the waveform" $start]
    }
    set time [lrange $time $from $to]
    set col [lrange $col $from $to]

    # Refuse a time step over a twentieth of the highest tone's period, because
    # linear resampling reads a tone lower the coarser the step.
    set gap [expr {0.05 / [tcl::mathfunc::max {*}$tones]}]
    set previous [lindex $time 0]
    foreach t [lrange $time 1 end] {
        if {$t - $previous > $gap} {
            error [format "window at %.6g s has a time step of %.4g us, over a twentieth of the highest tone's period" \
                $start [expr {($t - $previous) * 1e6}]]
        }
        set previous $t
    }

    # subtract the mean, apply Hann
    set samples [resample $time $col $first $stop $points]
    set mean [expr {[tcl::mathop::+ {*}$samples] / $points}]
    set windowed {}
    set pi [expr {acos(-1.0)}]
    for {set i 0} {$i < $points} {incr i} {
        set weight [expr {0.5 - 0.5 * cos(2.0 * $pi * $i / $points)}]
        lappend windowed [expr {([lindex $samples $i] - $mean) * $weight}]
    }

    # find the strongest bin
    set spectrum [math::fourier::dft $windowed]
    set bin [expr {1.0 / $span}]
    set peak -1
    set greatest -1.0
    for {set k 1} {$k < $points / 2} {incr k} {
        set frequency [expr {$k * $bin}]
        if {$frequency < [lindex $band 0] || $frequency > [lindex $band 1]} continue
        lassign [lindex $spectrum $k] re im
        set power [expr {$re * $re + $im * $im}]
        if {$power > $greatest} {
            set greatest $power
            set peak $k
        }
    }

    # sum the lobe's energy
    set energy 0.0
    for {set k [expr {$peak - 3}]} {$k <= $peak + 3} {incr k} {
        if {$k < 1 || $k >= $points / 2} continue
        lassign [lindex $spectrum $k] re im
        set energy [expr {$energy + $re * $re + $im * $im}]
    }
    set amplitude [expr {sqrt(32.0 / 3.0 * $energy) / $points}]

    # judge against the own tone
    set frequency [expr {$peak * $bin}]
    set own_tone [lindex $tones $own]
    set found [expr {abs($frequency - $own_tone) <= $bin}]
    for {set pixel 0} {$pixel < [llength $tones]} {incr pixel} {
        if {$pixel != $own && abs($frequency - [lindex $tones $pixel]) <= abs($frequency - $own_tone)} {
            set found 0
        }
    }
    return [dict create frequency $frequency amplitude $amplitude bin $bin found $found level $mean]
}

# Judge every window of a run
proc scan_tones::run {folder} {
    set plan [read_plan [file join $folder scan_plan.txt]]
    set tones {}
    for {set pixel 0} {$pixel < 8} {incr pixel} {
        lappend tones [dict get $plan pixels $pixel tone]
    }
    check_tones $tones

    set waves [read_waves [file join $folder scan.txt]]
    set time [lindex $waves 0]
    set stop [dict get $plan stop]
    if {[lindex $time end] < $stop * (1.0 - 1e-9)} {
        error [format "the transient stopped at %.6g s of %.6g s" [lindex $time end] $stop]
    }
    set col [lindex $waves 2]
    set windows [windows $time [lindex $waves 1] [lrange $waves 3 end]]
    if {[llength $windows] == 0} {
        error "no select rises and falls in the waveform, so there is no window"
    }

    set missed 0
    set weakest {}
    set number 0
    foreach window $windows {
        lassign $window pixel start finish
        incr number
        set result [judge $time $col $start $finish $pixel $tones]
        set verdict [expr {[dict get $result found] ? "found" : "missed"}]
        puts [format "scan: window %d, pixel %d from %.4f to %.4f ms at %.1f mV: peak %.0f Hz, own tone %.0f Hz, %.3f mV, %s" \
            $number $pixel [expr {$start * 1e3}] [expr {$finish * 1e3}] [expr {[dict get $result level] * 1e3}] \
            [dict get $result frequency] [lindex $tones $pixel] [expr {[dict get $result amplitude] * 1e3}] $verdict]
        if {[dict get $result found]} {
            set amplitude [expr {[dict get $result amplitude] * 1e3}]
            if {$weakest eq {} || $amplitude < $weakest} {
                set weakest $amplitude
            }
        } else {
            incr missed
        }
    }

    puts "windows = [llength $windows]"
    puts "missed = $missed"
    if {$weakest ne {}} {
        puts [format "tone_min = %.4f" $weakest]
    } else {
        puts "scan: every window was missed, so there is no tone_min"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh bench/scan_tones.tcl ?RUN_FOLDER?"
        exit 2
    }
    if {[llength $argv] == 1} {
        set folder [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        puts stderr "scan_tones: no run folder given and SIGNOFF_DIR is not set"
        exit 2
    }
    if {[catch {scan_tones::run $folder} message]} {
        puts stderr "scan_tones: $message"
        exit 1
    }
}
