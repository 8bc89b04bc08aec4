# Kit reader tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require hipla::junction
package require hipla::expr
package require hipla::spec
package require hipla::spice

configure -verbose {start pass skip body error}
configure {*}$argv

set cases [file join $root tests cases]
set run [file join $root build run kitread]
set kit [::hipla::kit::root]
set spec [::hipla::spec::read [file join $root signoff column8.limits.toml]]
set tt [::hipla::spec::corner $spec tt]
set ss_hot [::hipla::spec::corner $spec ss_hot]
set continuous [file join $kit libs.tech combined continuous]

# Size the committed junctions
set geometry {pw2nd {400.0 80.0} pw2dn {19.2 18.4}}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Read a corner value by hand
proc corner_value {path name} {
    set pattern [format {(?n)^\.param\s+%s\s*=\s*\{([-0-9.e]+)\+corner_factor\*([-0-9.e]+)\}} $name]
    if {![regexp $pattern [slurp $path] -> base shift]} {
        error "hand: no $name in $path"
    }
    return [expr {$base + $shift}]
}

# Run bin/hipla
proc hipla {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root bin hipla] {*}$args 2>@1} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        regsub {\nchild process exited abnormally$} $output {} output
        return [list $code $output]
    }
    return [list 0 $output]
}

proc with_pdk {folder script} {
    global env
    set saved [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : {}}]
    set env(PDK_ROOT) $folder
    try {
        uplevel 1 $script
    } finally {
        if {$saved eq {}} {unset env(PDK_ROOT)} else {set env(PDK_ROOT) $saved}
    }
}

proc femto {value} {
    format "%.4f fF" [expr {$value * 1e15}]
}

proc pico {value} {
    format "%.5g pA" [expr {$value * 1e12}]
}

# Read junctions
test kitread-1.1 {pw2nd card at tt} -body {
    set values [dict get [::hipla::junction::parameters $kit $tt pw2nd] parameters]
    lmap name {cj mj pb cjsw mjsw php tlevc tref} {format %g [dict get $values $name]}
} -result {1.35e-15 0.44 0.729 3.6001e-17 0.0009 0.2 1 30}

test kitread-1.2 {pw2nd cj at ss_hot follows the ss corner's sw_nsd_pw_cj} -body {
    set cj [dict get [::hipla::junction::parameters $kit $ss_hot pw2nd] parameters cj]
    set hand [expr {[corner_value [file join $continuous parameters_fet_ss.spice] sw_nsd_pw_cj] * 1e-12}]
    puts "kitread: pw2nd cj at ss_hot $cj, hand $hand"
    within $cj $hand 1e-12
} -result 1

test kitread-1.3 {pw2dn cjsw at ss_hot scales with sw_pw_dnw_cj} -body {
    set cjsw [dict get [::hipla::junction::parameters $kit $ss_hot pw2dn] parameters cjsw]
    set ss [corner_value [file join $continuous parameters_fet_ss.spice] sw_pw_dnw_cj]
    set nominal [corner_value [file join $continuous parameters_fet_tt.spice] sw_pw_dnw_cj]
    set hand [expr {3.743e-10 * 1e-6 * $ss / $nominal}]
    puts "kitread: pw2dn cjsw at ss_hot $cjsw, hand $hand"
    within $cjsw $hand 1e-12
} -result 1

test kitread-1.4 {pw2nd C at 1 V and 27 C is 372.16 fF} -body {
    set junction [::hipla::junction::parameters $kit $tt pw2nd]
    femto [::hipla::junction::capacitance $junction 400 80 1.0 27]
} -result {372.1625 fF}

test kitread-1.5 {pw2nd C at 0 V and 27 C is cj A + cjsw P} -body {
    set junction [::hipla::junction::parameters $kit $tt pw2nd]
    expr {[::hipla::junction::capacitance $junction 400 80 0.0 27] == 1.35e-15 * 400 + 3.6001e-17 * 80}
} -result 1

test kitread-1.6 {pw2nd dark current at 1 V: 0.83 pA at 27 C, 200 pA at 85 C, 4.0 nA at 125 C} -body {
    set junction [::hipla::junction::parameters $kit $tt pw2nd]
    lmap {temp expected} {27 0.825e-12 85 200e-12 125 4.0e-9} {
        set current [::hipla::junction::current $junction 400 80 1.0 $temp]
        puts "kitread: pw2nd dark current at $temp C [pico $current]"
        within $current $expected 0.01
    }
} -result {1 1 1}

test kitread-1.7 {ngspice's default gmin of 1e-12 S brings the 27 C figure to 1.8 pA} -body {
    set junction [::hipla::junction::parameters $kit $tt pw2nd]
    format %.2g [expr {([::hipla::junction::current $junction 400 80 1.0 27] + 1e-12 * 1.0) * 1e12}]
} -result 1.8

test kitread-1.8 {the dark current grows with reverse bias and with temperature} -body {
    set junction [::hipla::junction::parameters $kit $tt pw2nd]
    list [expr {[::hipla::junction::current $junction 400 80 0.5 27] < [::hipla::junction::current $junction 400 80 1.0 27]}] \
        [expr {[::hipla::junction::current $junction 400 80 1.0 27] < [::hipla::junction::current $junction 400 80 1.0 28]}] \
        [::hipla::junction::current $junction 400 80 0.0 27]
} -result {1 1 0.0}

test kitread-1.9 {the pocket is read through its short name and in full} -body {
    expr {[::hipla::junction::parameters $kit $tt pw2dn]
        eq [::hipla::junction::parameters $kit $tt sky130_fd_pr__model__parasitic__diode_pw2dn]}
} -result 1

# Check each diode alone
set measured {}
foreach {diode size} $geometry {
    lassign $size area perim
    foreach temp {27 85} {
        test kitread-2.$diode-$temp "$diode C and dark current at 1 V and $temp C match ngspice" -body {
            set junction [::hipla::junction::parameters $kit $tt $diode]
            set folder [file join $run ${diode}_$temp]
            puts "kitread: ngspice $diode alone at $temp C in $folder"
            set simulated [::hipla::junction::measure $folder $kit $tt $diode $area $perim 1.0 $temp]
            set capacitance [::hipla::junction::capacitance $junction $area $perim 1.0 $temp]
            set current [expr {[::hipla::junction::current $junction $area $perim 1.0 $temp]
                + [dict get $simulated gmin] * 1.0}]
            puts [format "kitread: %s %s C: C %s read, %s simulated (%+.1e); I %s read with gmin, %s simulated (%+.1e)" \
                $diode $temp [femto $capacitance] [femto [dict get $simulated capacitance]] \
                [expr {[dict get $simulated capacitance] / $capacitance - 1}] \
                [pico $current] [pico [dict get $simulated current]] \
                [expr {[dict get $simulated current] / $current - 1}]]
            list [within [dict get $simulated capacitance] $capacitance 1e-4] \
                [within [dict get $simulated current] $current 1e-4]
        } -result {1 1}
    }
}

# Refuse bad kits and corners
test kitread-3.1 {an empty PDK_ROOT has no kit} -setup {
    set empty [file join $run empty_pdk]
    file delete -force $empty
    file mkdir $empty
} -body {
    with_pdk $empty {::hipla::kit::root}
} -cleanup {
    file delete -force $empty
} -returnCodes error -match glob -result {kit: no kit at */empty_pdk/sky130A (missing */sky130.lib.spice)}

test kitread-3.2 {the command line with an empty PDK_ROOT fails and writes nothing} -setup {
    set empty [file join $run empty_pdk]
    file delete -force $empty
    file mkdir $empty
} -body {
    set result [with_pdk $empty {hipla junction pw2nd 1 27 tt}]
    list [lindex $result 0] [string match {hipla: kit: no kit at *} [lindex $result 1]] \
        [glob -nocomplain -directory $empty *]
} -cleanup {
    file delete -force $empty
} -result {1 1 {}}

test kitread-3.3 {a missing kit fails before the junction run folder is written} -body {
    set folder [file join $run nokit_run]
    file delete -force $folder
    list [catch {::hipla::junction::measure $folder [file join [file dirname $kit] nokit] $tt pw2nd 400 80 1 27} message] \
        [string match {kit: corner tt needs */nokit/*, which is missing} $message] [file exists $folder]
} -result {1 1 0}

test kitread-3.4 {a kit with its library and no model files fails on the corner} -body {
    with_pdk [file join $cases kitcase_partial] {
        ::hipla::kit::corner_lines [::hipla::kit::root] $tt
    }
} -returnCodes error -match glob -result {kit: corner tt needs */kitcase_partial/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice, which is missing}

test kitread-3.5 {a kit with its library and no model files fails on the junction reader} -body {
    with_pdk [file join $cases kitcase_partial] {
        ::hipla::junction::parameters [::hipla::kit::root] $tt pw2nd
    }
} -returnCodes error -match glob -result {junction: cannot read */kitcase_partial/sky130A/libs.tech/combined/continuous/models_diodes.spice}

test kitread-3.6 {a limits file that names the kit nokit fails} -body {
    ::hipla::spec::read [file join $cases kitcase_nokit.limits.toml]
} -returnCodes error -match glob -result {spec: *kitcase_nokit.limits.toml names the kit 'nokit', and only sky130 is known}

test kitread-3.7 {a corner the limits file does not have fails} -body {
    ::hipla::spec::corner $spec ss_warm
} -returnCodes error -result {spec: no corner 'ss_warm' (known: tt, ss_hot, ss_cold, ff_cold, ff_hot)}

test kitread-3.8 {the command line with an unknown corner fails} -body {
    hipla junction pw2nd 1 27 ss_warm
} -result {1 {hipla: spec: no corner 'ss_warm' (known: tt, ss_hot, ss_cold, ff_cold, ff_hot)}}

test kitread-3.9 {a process the kit does not have fails} -body {
    ::hipla::junction::parameters $kit {name odd process xx} pw2nd
} -returnCodes error -match glob -result {junction: no library section xx in *sky130.lib.spice}

test kitread-3.10 {a diode card without mj fails naming it} -body {
    ::hipla::junction::parameters $kit $tt pw2nd [dict create diodes [file join $cases junction_no_mj.spice]]
} -returnCodes error -match glob -result {junction: sky130_fd_pr__diode_pw2nd_05v5 in *junction_no_mj.spice has no mj}

test kitread-3.11 {a card line without its equals sign fails at that line} -body {
    ::hipla::junction::parameters $kit $tt pw2nd [dict create diodes [file join $cases junction_garbled_card.spice]]
} -returnCodes error -match glob -result {junction: cannot read '{sw_nsd_pw_cj*1e-12} mj 0.44' at *junction_garbled_card.spice:34-35}

test kitread-3.12 {an unclosed brace in a card fails at its line} -body {
    ::hipla::junction::parameters $kit $tt pw2nd [dict create diodes [file join $cases junction_unbalanced.spice]]
} -returnCodes error -match glob -result {junction: unbalanced brackets in * at *junction_unbalanced.spice:34}

test kitread-3.13 {a corner file without sw_nsd_pw_cj fails naming it} -body {
    ::hipla::junction::parameters $kit $tt pw2nd [dict create fet [file join $cases kitcase_fet_no_cj.spice]]
} -returnCodes error -match glob -result {junction: no parameter sw_nsd_pw_cj, which cj at *models_diodes.spice:* needs}

test kitread-3.14 {a card with the older temperature law is refused} -body {
    set junction [::hipla::junction::parameters $kit $tt pw2nd [dict create diodes [file join $cases junction_tlevc0.spice]]]
    ::hipla::junction::capacitance $junction 400 80 1 27
} -returnCodes error -result {junction: sky130_fd_pr__diode_pw2nd_05v5 has tlevc = 0, which is not covered}

test kitread-3.15 {a diode the kit does not have fails} -body {
    ::hipla::junction::parameters $kit $tt pw2xx
} -returnCodes error -match glob -result {junction: no subcircuit pw2xx in *models_diodes.spice}

test kitread-3.16 {forward bias, negative area and a temperature below absolute zero fail} -body {
    set junction [::hipla::junction::parameters $kit $tt pw2nd]
    lmap point {{400 80 -0.1 27} {-1 80 1 27} {400 80 1 -300} {400 80 one 27}} {
        catch {::hipla::junction::current $junction {*}$point} message
        set message
    }
} -result {{junction: the reverse bias must not be negative (-0.1 V)} {junction: the area and perimeter must not be negative (-1 um2, 80 um)} {junction: the temperature -300 C is below absolute zero} {junction: the bias 'one' is not a number}}

test kitread-3.17 {a bias just past the breakdown limit fails, one just short of it passes} -body {
    set junction [::hipla::junction::parameters $kit $tt pw2nd]
    set limit [::hipla::junction::bias_limit $junction 400 80 27]
    puts [format "kitread: pw2nd bias limit at 27 C %.3f V" $limit]
    list [expr {$limit > 10 && $limit < 11.7}] \
        [catch {::hipla::junction::current $junction 400 80 [expr {$limit + 1e-3}] 27} message] \
        [string match {junction: * V is past * V, too close to the breakdown of *} $message] \
        [catch {::hipla::junction::current $junction 400 80 [expr {$limit - 1e-3}] 27}]
} -result {1 1 1 0}

test kitread-3.18 {a card that gives js twice fails at the second} -body {
    ::hipla::junction::parameters $kit $tt pw2nd [dict create diodes [file join $cases junction_repeated_js.spice]]
} -returnCodes error -match glob -result {junction: js is given twice at *junction_repeated_js.spice:49}

test kitread-3.19 {the command line prints the photodiode's figures} -body {
    lindex [split [lindex [hipla junction pw2nd 1 27 tt 400 80] 1] \n] end
} -result {  400 um2, 80 um: C 372.16 fF, I 0.82532 pA}

test kitread-3.20 {the command line refuses a forward bias} -body {
    hipla junction pw2nd -1 27 tt
} -result {1 {hipla: junction: the reverse bias must not be negative (-1 V)}}

# Check resistor corners
# Two lengths in one run cancel the heads, and the body difference must equal
# the kit's rbody0 difference for the corner's own res file. ngspice leaves the
# body's temperature coefficients off, because the body's value depends on its
# own voltage, so the difference holds at 85 C as well.
proc body_step {folder kit corner loaded} {
    set lines [list "* xhigh_po body resistance, corner [dict get $corner name]"]
    lappend lines {*}[::hipla::kit::corner_lines $kit $loaded]
    lappend lines "V1 a 0 0.01" "X1 a 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=10" \
        "V2 b 0 0.01" "X2 b 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=20" \
        ".control" "op" "let short = -0.01 / i(V1)" "let long = -0.01 / i(V2)" \
        "print short" "print long" ".endc" ".end"
    set figures [::hipla::spice::run $folder [join $lines \n]\n {short long}]
    set simulated [expr {[dict get $figures long] - [dict get $figures short]}]

    set expected 0.0
    foreach {length sign} {20 1 10 -1} {
        set value [::hipla::expr::subckt_value $kit $corner resistors \
            sky130_fd_pr__res_xhigh_po rbody0 [list w 0.35 l $length]]
        set expected [expr {$expected + $sign * $value}]
    }
    set sheet [dict get [::hipla::expr::globals $kit $corner] sw_sky130_fd_pr__res_xhigh_po_rs]
    set sheet [::hipla::expr::evaluate [::hipla::expr::expression \
        [list [::hipla::expr::globals $kit $corner]] {*}$sheet rs]]
    return [dict create simulated $simulated expected $expected sheet $sheet \
        read [expr {$sheet * $simulated / $expected}]]
}

test kitread-4.1 {xhigh_po reads its nominal sheet resistance at tt} -body {
    set step [body_step [file join $run xhigh_tt] $kit $tt $tt]
    dict with step {}
    puts [format "kitread: xhigh_po at tt: 10 um of body %.1f ohm simulated, %.1f read; sheet %.1f ohm" \
        $simulated $expected $read]
    list [within $simulated $expected 1e-3] [format %.0f $sheet]
} -result {1 2000}

test kitread-4.2 {xhigh_po reads its high sheet resistance at ss_hot} -body {
    set step [body_step [file join $run xhigh_ss_hot] $kit $ss_hot $ss_hot]
    dict with step {}
    puts [format "kitread: xhigh_po at ss_hot: 10 um of body %.1f ohm simulated, %.1f read; sheet %.1f ohm" \
        $simulated $expected $read]
    list [within $simulated $expected 1e-3] [format %.0f $sheet]
} -result {1 2300}

test kitread-4.3 {a corner that loads the nominal resistor files at ss_hot is caught} -body {
    set dropped [dict merge $ss_hot {res nom cap nom}]
    set step [body_step [file join $run xhigh_dropped] $kit $ss_hot $dropped]
    dict with step {}
    puts [format "kitread: ss_hot with nominal files: sheet %.1f ohm against %.1f" $read $sheet]
    within $simulated $expected 1e-3
} -result 0

# Run ngspice
proc deck_case {name} {
    slurp [file join $::cases $name]
}

test kitread-5.1 {a deck that ngspice rejects fails} -body {
    ::hipla::spice::run [file join $run spice_error] [deck_case kitcase_error.sp]
} -returnCodes error -match glob -result {spice: ngspice failed *; see */spice_error/run.log}

test kitread-5.2 {a deck without a required figure fails} -body {
    ::hipla::spice::run [file join $run spice_no_figure] [deck_case kitcase_no_figure.sp] {current voltage}
} -returnCodes error -match glob -result {spice: no figure voltage in */spice_no_figure/run.log}

test kitread-5.3 {a figure printed as nan fails} -body {
    ::hipla::spice::run [file join $run spice_nan] [deck_case kitcase_nan.sp] {current}
} -returnCodes error -match glob -result {spice: figure current is 'nan' in */spice_nan/run.log}

test kitread-5.4 {a good deck gives its figure} -body {
    ::hipla::spice::run [file join $run spice_good] [deck_case kitcase_good.sp] {current}
} -result {current 1.000000e-03}

test kitread-5.5 {a deck without a control block fails} -body {
    ::hipla::spice::run [file join $run spice_no_control] "* no control\nV1 a 0 1\n.end\n"
} -returnCodes error -match glob -result {spice: the deck for * has no .control block}

# Stamp and keep reads
# Write a file in the run folder
proc scratch {name text} {
    file mkdir $::run
    set path [file join $::run $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc change_time {path} {
    file stat $path status
    return $status(ctime)
}

# Wait for a file to settle
proc settle {path} {
    puts "kitread: waiting for [file tail $path] to settle"
    while {[clock seconds] - [change_time $path] < $::hipla::kit::settle} {
        after 200
    }
    return $path
}

test kitread-7.1 {a file is stamped once it is settle seconds old and not a second sooner} -body {
    set path [scratch stamp.txt "first\n"]
    set settle $::hipla::kit::settle
    set seen {}
    puts "kitread: stamping [file tail $path] for [expr {$settle + 1}] s"
    while {1} {
        set age [expr {[clock seconds] - [change_time $path]}]
        set stamp [::hipla::kit::stamp [list $path]]
        if {[clock seconds] - [change_time $path] == $age} {
            dict set seen $age [expr {$stamp ne {}}]
        }
        if {$age > $settle} break
        after 100
    }
    list [dict get $seen [expr {$settle - 1}]] [dict get $seen $settle]
} -result {0 1}

test kitread-7.2 {a stamp names each file in order, a missing one as missing} -body {
    set path [settle [scratch named.txt "first\n"]]
    set stamp [::hipla::kit::stamp [list $path [file join $run nofile.txt]]]
    list [llength $stamp] [llength [lindex $stamp 0]] [lindex $stamp 0 0] [lindex $stamp 1]
} -result [list 2 6 [file normalize [file join $run named.txt]] [list [file normalize [file join $run nofile.txt]] missing]]

test kitread-7.3 {a cached answer is kept, read again once its file changes, and an error is never kept} -body {
    set path [settle [scratch kept.txt "first\n"]]
    array unset ::kitread_cache
    set ::runs 0
    set answers {}
    foreach step {1 2} {
        lappend answers [::hipla::kit::cached ::kitread_cache read [list $path] {
            incr ::runs
            slurp $path
        }]
    }
    scratch kept.txt "second\n"
    lappend answers [::hipla::kit::cached ::kitread_cache read [list $path] {
        incr ::runs
        slurp $path
    }]
    foreach step {1 2} {
        catch {::hipla::kit::cached ::kitread_cache broken [list $path] {
            incr ::runs
            error "kitread: broken"
        }} message
    }
    list $::runs [lmap answer $answers {string trim $answer}] $message [info exists ::kitread_cache(broken)]
} -result {4 {first first second} {kitread: broken} 0}

cleanupTests
