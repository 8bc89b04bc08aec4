# Mismatch law tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require hipla::mismatch
package require hipla::spec

configure -verbose {start pass skip body error}
configure {*}$argv

set cases [file join $root tests cases]
set run [file join $root build run mismatch]
set kit [::hipla::kit::root]
set spec [::hipla::spec::read [file join $root signoff column8.limits.toml]]
set tt [::hipla::spec::corner $spec tt]
set continuous [file join $kit libs.tech combined continuous]

# Plan the Monte Carlo cases
# With 400 samples a case the sample sigma has a relative standard error of
# 1/sqrt(2 * 399) = 3.5 %, and it must lie within three of them (10.6 %) of the
# law. Case k is seeded with 1 + k.
set samples 400
set mc_cases {
    {device nfet_01v8 w 0.42 l 0.15}
    {device nfet_01v8 w 2 l 0.5}
    {device nfet_01v8 w 10 l 1}
    {device pfet_01v8 w 0.42 l 0.15}
    {device pfet_01v8 w 2 l 0.5}
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc millivolts {value} {
    format "%.3f mV" [expr {$value * 1e3}]
}

# Work out the nfet law
proc hand_nfet {continuous w l} {
    set global [slurp [file join $continuous models_global.spice]]
    if {![regexp -line {^\+\s*sw_mm_vth0_sky130_fd_pr__nfet_01v8\s*=\s*(\S+)} $global -> constant]} {
        error "hand: no nfet_01v8 matching constant"
    }
    set fet [slurp [file join $continuous models_fet.spice]]
    set start [string first ".subckt  sky130_fd_pr__nfet_01v8 " $fet]
    set number {([0-9.]+)}
    set pattern [format {delvto = \{swx_vth\*\(%s\*%s/l\+%s\)\*\(%s\*%s/w\+%s\)\*\(%s\*%s/\(w\*l\)\+%s\)\}} \
        $number $number $number $number $number $number $number $number $number]
    if {![regexp -start $start $pattern $fet -> a1 a2 a3 b1 b2 b3 c1 c2 c3]} {
        error "hand: no nfet_01v8 delvto"
    }
    set factor [expr {($a1 * $a2 / $l + $a3) * ($b1 * $b2 / $w + $b3)
        * ($c1 * $c2 / ($w * $l) + $c3)}]
    return [expr {$constant / sqrt($w * $l) * $factor}]
}

# Run Monte Carlo once
proc monte_carlo {} {
    global run mc_cases samples tt
    if {![info exists ::monte_carlo]} {
        puts "mismatch: running [llength $mc_cases] Monte Carlo cases of $samples samples in $run"
        set ::monte_carlo [::hipla::mismatch::monte_carlo $run $mc_cases \
            -corner $tt -samples $samples -seed 1]
        foreach result $::monte_carlo {
            dict with result {
                puts [format "mismatch: %s %s/%s seed %d: sigma V_th %s, sigma V_GS %s, law %s (%.3f, %.3f of it)" \
                    $device $w $l $seed [millivolts $sigma_vth] [millivolts $sigma_vgs] \
                    [millivolts $law] [expr {$sigma_vth / $law}] [expr {$sigma_vgs / $law}]]
            }
        }
    }
    return $::monte_carlo
}

proc case_result {device w l} {
    foreach result [monte_carlo] {
        if {[dict get $result device] eq "sky130_fd_pr__$device"
                && [dict get $result w] == $w && [dict get $result l] == $l} {
            return $result
        }
    }
    error "mismatch: no Monte Carlo result for $device $w/$l"
}

# Read the kit's law
test mismatch-1.1 {nfet_01v8 law at 0.6/0.4 equals the hand value from the kit's terms} -body {
    set law [dict get [::hipla::mismatch::sigma nfet_01v8 0.6 0.4] vth]
    set hand [hand_nfet $continuous 0.6 0.4]
    puts "mismatch: nfet_01v8 0.6/0.4 law [millivolts $law], hand [millivolts $hand]"
    within $law $hand 1e-9
} -result 1

test mismatch-1.2 {nfet_01v8 law is 1.10, 1.95 and 4.15 times the area law} -body {
    lmap {w l} {4 1 0.6 0.4 0.42 0.15} {
        set law [::hipla::mismatch::sigma nfet_01v8 $w $l]
        puts [format "mismatch: nfet_01v8 %s/%s factor %.3f" $w $l [dict get $law factor]]
        format %.2f [dict get $law factor]
    }
} -result {1.10 1.95 4.15}

test mismatch-1.3 {nfet_01v8 area constant is 3.356 mV um} -body {
    format %.4g [expr {[dict get [::hipla::mismatch::sigma nfet_01v8 1 1] constant] * 1e3}]
} -result 3.356

test mismatch-1.4 {pfet_01v8 follows the plain area law of 5.856 mV um} -body {
    set law [::hipla::mismatch::sigma pfet_01v8 0.42 0.15]
    list [format %.4g [expr {[dict get $law constant] * 1e3}]] \
        [within [dict get $law vth] [expr {[dict get $law constant] / sqrt(0.42 * 0.15)}] 1e-12]
} -result {5.856 1}

test mismatch-1.5 {the kit draws no current factor mismatch for either device} -body {
    list [dict get [::hipla::mismatch::sigma nfet_01v8 2 0.5] beta] \
        [dict get [::hipla::mismatch::sigma pfet_01v8 2 0.5] beta]
} -result {0.0 0.0}

test mismatch-1.6 {the full kit name reads as the short one} -body {
    expr {[dict get [::hipla::mismatch::sigma sky130_fd_pr__nfet_01v8 2 0.5] vth]
        == [dict get [::hipla::mismatch::sigma nfet_01v8 2 0.5] vth]}
} -result 1

test mismatch-1.7 {a law doubled against the hand value would fail} -body {
    set law [dict get [::hipla::mismatch::sigma nfet_01v8 0.6 0.4] vth]
    within [expr {2 * $law}] [hand_nfet $continuous 0.6 0.4] 0.1
} -result 0

# Refuse bad sizes and files
test mismatch-2.1 {zero width fails} -body {
    ::hipla::mismatch::sigma nfet_01v8 0 1
} -returnCodes error -result {mismatch: W must be positive, not 0}

test mismatch-2.2 {negative length fails} -body {
    ::hipla::mismatch::sigma nfet_01v8 1 -0.15
} -returnCodes error -result {mismatch: L must be positive, not -0.15}

test mismatch-2.3 {a width that is not a number fails} -body {
    ::hipla::mismatch::sigma nfet_01v8 wide 1
} -returnCodes error -result {mismatch: W 'wide' is not a number}

test mismatch-2.4 {an infinite length fails} -body {
    ::hipla::mismatch::sigma nfet_01v8 1 inf
} -returnCodes error -result {mismatch: L 'inf' is not a number}

test mismatch-2.5 {a kit without the nfet matching constant fails naming it} -body {
    ::hipla::mismatch::sigma nfet_01v8 1 1 \
        -files [dict create global [file join $cases mismatch_no_constant.spice]]
} -returnCodes error -match glob -result {*no parameter sw_mm_vth0_sky130_fd_pr__nfet_01v8, which swx_vth at *}

test mismatch-2.6 {an unclosed brace in delvto fails with its line} -body {
    ::hipla::mismatch::sigma nfet_01v8 1 1 \
        -files [dict create fets [file join $cases mismatch_garbled_delvto.spice]]
} -returnCodes error -match glob -result {*unbalanced brackets*mismatch_garbled_delvto.spice:27}

test mismatch-2.7 {a card with no mismatch term fails} -body {
    ::hipla::mismatch::sigma nfet_01v8 1 1 \
        -files [dict create fets [file join $cases mismatch_no_draw.spice]]
} -returnCodes error -match glob -result {*delvto of sky130_fd_pr__nfet_01v8 in * has no mismatch term}

test mismatch-2.8 {a mismatch term on a parameter the law leaves out fails} -body {
    ::hipla::mismatch::sigma nfet_01v8 1 1 \
        -files [dict create fets [file join $cases mismatch_uncovered_term.spice]]
} -returnCodes error -match glob -result {*deltox of sky130_fd_pr__nfet_01v8 at *mismatch_uncovered_term.spice:25 has a mismatch term, which is not covered}

test mismatch-2.9 {a device the kit does not have fails} -body {
    ::hipla::mismatch::sigma nfet_99v9 1 1
} -returnCodes error -match glob -result {*no subcircuit sky130_fd_pr__nfet_99v9 in *models_fet.spice}

test mismatch-2.10 {an unknown option fails} -body {
    ::hipla::mismatch::sigma nfet_01v8 1 1 -seed 3
} -returnCodes error -result {mismatch: unknown option in '-seed 3'}

test mismatch-2.11 {a missing kit fails before any run folder is written} -setup {
    set saved [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : {}}]
    set empty [file join $root build run mismatch_empty_pdk]
    set folder [file join $root build run mismatch_nokit]
    file delete -force $empty $folder
    file mkdir $empty
    set env(PDK_ROOT) $empty
} -body {
    list [catch {::hipla::mismatch::monte_carlo $folder $mc_cases -samples 2} message] \
        [string match {kit: no kit at *} $message] [file exists $folder]
} -cleanup {
    if {$saved eq {}} {unset env(PDK_ROOT)} else {set env(PDK_ROOT) $saved}
    file delete -force $empty
} -result {1 1 0}

test mismatch-2.12 {the command line prints the law} -body {
    set output [exec [info nameofexecutable] [file join $root bin hipla] mismatch 0.42 0.15]
    lindex [split $output \n] 1
} -result {  sigma(V_th)   55.446 mV}

test mismatch-2.13 {the command line refuses a zero width} -body {
    catch {exec [info nameofexecutable] [file join $root bin hipla] mismatch 0 1 2>@1} output
    set output
} -result "hipla: mismatch: W must be positive, not 0\nchild process exited abnormally"

# Compare with the law
test mismatch-3.1 {the tolerance is three standard errors of a sample sigma} -body {
    format %.4f [::hipla::mismatch::tolerance 400]
} -result 0.1062

test mismatch-3.2 {a sigma just inside the tolerance agrees, above and below the law} -body {
    set tolerance [::hipla::mismatch::tolerance 400]
    list [::hipla::mismatch::agrees [expr {1 + 0.99 * $tolerance}] 1.0 400] \
        [::hipla::mismatch::agrees [expr {1 - 0.99 * $tolerance}] 1.0 400]
} -result {1 1}

test mismatch-3.3 {a sigma just past the tolerance does not agree, above and below the law} -body {
    set tolerance [::hipla::mismatch::tolerance 400]
    list [::hipla::mismatch::agrees [expr {1 + 1.01 * $tolerance}] 1.0 400] \
        [::hipla::mismatch::agrees [expr {1 - 1.01 * $tolerance}] 1.0 400]
} -result {0 0}

test mismatch-3.4 {a zero law cannot be compared} -body {
    ::hipla::mismatch::agrees 1e-3 0 400
} -returnCodes error -result {mismatch: cannot compare 1e-3 with 0}

test mismatch-3.5 {sample statistics of a known list} -body {
    lmap value [::hipla::mismatch::statistics {1 2 3 4}] {format %.6f $value}
} -result {2.500000 1.290994}

test mismatch-3.6 {one sample is too few} -body {
    ::hipla::mismatch::statistics {1}
} -returnCodes error -result {mismatch: 1 samples are too few for a standard deviation}

# Check Monte Carlo
foreach case $mc_cases {
    dict with case {}
    test mismatch-4.$device-$w-$l "$device $w/$l sigma(V_th) over $samples samples agrees with the law" -body {
        set result [case_result $device $w $l]
        list [dict get $result samples] [::hipla::mismatch::agrees \
            [dict get $result sigma_vth] [dict get $result law] $samples]
    } -result [list $samples 1]
}

# Hold the nfet's V_GS
# V_GS at a fixed drain current moves by V_th for the nfet, but by less for the
# minimum pfet at this bias, so only the nfet is held to the law.
foreach case [lsearch -all -inline -glob $mc_cases {device nfet_01v8 *}] {
    dict with case {}
    test mismatch-5.$device-$w-$l "$device $w/$l sigma(V_GS) at a fixed current agrees with the law" -body {
        set result [case_result $device $w $l]
        ::hipla::mismatch::agrees [dict get $result sigma_vgs] [dict get $result law] $samples
    } -result 1
}

test mismatch-5.run-folders {every case ran in its own folder} -body {
    lsort [lmap result [monte_carlo] {file tail [dict get $result folder]}]
} -result {nfet_01v8_0p42x0p15 nfet_01v8_10x1 nfet_01v8_2x0p5 pfet_01v8_0p42x0p15 pfet_01v8_2x0p5}

# Check the read cache
set cache_run [file join $root build run mismatch_cache]

# Count a command's calls
proc calls {command script} {
    set ::calls 0
    set counter [list apply {args {incr ::calls}}]
    trace add execution $command enter $counter
    try {
        uplevel 1 $script
    } finally {
        trace remove execution $command enter $counter
    }
    return $::calls
}

# Wait for a file to settle
proc settle {path} {
    puts "mismatch: waiting for [file tail $path] to settle"
    file stat $path status
    while {[clock seconds] - $status(ctime) < $::hipla::kit::settle} {
        after 200
    }
}

test mismatch-6.1 {a second law at one size gives the same value without reading the kit again} -body {
    array unset ::hipla::mismatch::answers
    set count [calls ::hipla::mismatch::law {
        set first [::hipla::mismatch::sigma nfet_01v8 0.7 0.35]
        set second [::hipla::mismatch::sigma nfet_01v8 0.7 0.35]
    }]
    list $count [expr {$first eq $second}]
} -result {1 1}

test mismatch-6.2 {a kit file rewritten at the same size with its old time is read again} -body {
    file delete -force $cache_run
    file mkdir $cache_run
    set path [file join $cache_run models_global.spice]
    file copy [file join $continuous models_global.spice] $path
    settle $path
    set files [dict create global $path]
    set count [calls ::hipla::mismatch::law {
        set before [dict get [::hipla::mismatch::sigma nfet_01v8 1 1 -files $files] constant]
        set size [file size $path]
        set time [file mtime $path]

        # Move the constant, time put back
        set text [slurp $path]
        set channel [open $path w]
        puts -nonewline $channel [string map {"sky130_fd_pr__nfet_01v8 = 3.356e-03" "sky130_fd_pr__nfet_01v8 = 3.357e-03"} $text]
        close $channel
        file mtime $path $time
        settle $path
        set after [dict get [::hipla::mismatch::sigma nfet_01v8 1 1 -files $files] constant]
    }]
    list $count [expr {[file size $path] == $size}] [format %.4g [expr {$before * 1e3}]] \
        [format %.4g [expr {$after * 1e3}]]
} -result {2 1 3.356 3.357}

test mismatch-6.3 {a law that fails is not kept} -body {
    set files [dict create global [file join $cases mismatch_no_constant.spice]]
    set count [calls ::hipla::mismatch::law {
        foreach step {1 2} {
            catch {::hipla::mismatch::sigma nfet_01v8 1 1 -files $files} message
        }
    }]
    list $count $message
} -match glob -result {2 {*no parameter sw_mm_vth0_sky130_fd_pr__nfet_01v8, which swx_vth at *}}

cleanupTests
