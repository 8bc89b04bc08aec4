# Junction tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require hipla::junction

configure -verbose {start pass skip body error}
configure {*}$argv

set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set kit [file join $pdk sky130A]
set run [file join $root build run junction]

# Size the committed photodiode
set area 400.0
set perim 80.0

# Size the committed pocket
set pocket_area 19.2
set pocket_perim 18.4

proc slurp {path} {
    if {![file readable $path]} {
        error "junction: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Find a SPICE parameter
proc spice_param {text name} {
    set pattern [format {^(?:\.param|\+)\s*%s\s*=\s*(\{[^\}]*\}|\S+)} $name]
    if {![regexp -line $pattern $text -> expression]} {
        error "junction: no parameter $name"
    }
    return [string trim $expression "{}"]
}

# Evaluate a known expression
proc spice_value {expression values} {
    dict for {name value} $values {
        regsub -all "\\m$name\\M" $expression $value expression
    }
    if {![regexp {^[-+*/(). 0-9eE]+$} $expression]} {
        error "junction: cannot evaluate $expression"
    }
    return [expr double($expression)]
}

# Read pw2nd by hand
proc junction_parameters {kit} {
    set continuous [file join $kit libs.tech combined continuous]

    # Take tt, Monte Carlo off
    set fet [slurp [file join $continuous parameters_fet_tt.spice]]
    set values [dict create corner_factor 1]
    dict set values sw_nsd_pw_cj [spice_value [spice_param $fet sw_nsd_pw_cj] $values]

    set global [slurp [file join $continuous models_global.spice]]
    dict set values sw_func_nsd_pw_cj \
        [spice_value [spice_param $global sw_func_nsd_pw_cj] $values]

    # Cut out pw2nd alone
    set diodes [slurp [file join $continuous models_diodes.spice]]
    if {![regexp {\n\.subckt\s+sky130_fd_pr__diode_pw2nd_05v5\s.*?\n\.ends} $diodes model]} {
        error "junction: no sky130_fd_pr__diode_pw2nd_05v5 model"
    }
    set result {}
    foreach name {cj mj pb cjsw mjsw php} {
        dict set result $name [spice_value [spice_param $model $name] $values]
    }
    return $result
}

# Work out C by hand
proc hand_capacitance {junction area perim bias} {
    dict with junction {
        return [expr {$cj * $area / (1 + $bias / $pb) ** $mj
            + $cjsw * $perim / (1 + $bias / $php) ** $mjsw}]
    }
}

# Simulate C in ngspice
proc simulated_capacitance {kit run area perim bias} {
    set frequency 1e3
    set vac 1.0
    file delete -force $run
    file mkdir $run
    set deck [file join $run pw2nd.sp]
    set channel [open $deck w]
    puts $channel [join [list \
        "* pw2nd photodiode junction capacitance" \
        ".lib [file join $kit libs.tech combined sky130.lib.spice] tt" \
        ".temp 27" \
        "VR PD 0 dc $bias ac $vac" \
        "XD 0 PD sky130_fd_pr__diode_pw2nd_05v5 area=$area perim=$perim" \
        ".control" \
        "set num_threads=1" \
        "ac lin 1 $frequency $frequency" \
        "let current = imag(i(VR))" \
        "print current" \
        ".endc" \
        ".end"] \n]
    close $channel

    puts "junction: ngspice -b $deck"
    set here [pwd]
    cd $run
    try {
        exec ngspice -b pw2nd.sp >& pw2nd.log
    } on error {message} {
        error "junction: ngspice failed ($message), see [file join $run pw2nd.log]"
    } finally {
        cd $here
    }

    if {![regexp -line {^current\s*=\s*(\S+)} [slurp [file join $run pw2nd.log]] -> current]} {
        error "junction: no AC current in [file join $run pw2nd.log]"
    }
    return [expr {abs($current) / (2 * acos(-1) * $frequency * $vac)}]
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc femto {value} {
    format "%.1f fF" [expr {$value * 1e15}]
}

# Check hand figures
test junction-1.1 {hand C_PD at 0 V is about 543 fF} -body {
    set capacitance [hand_capacitance [junction_parameters $kit] $area $perim 0.0]
    puts "junction: hand C_PD at 0 V = [femto $capacitance]"
    within $capacitance 543e-15 0.05
} -result 1

test junction-1.2 {hand C_PD at 1 V is about 372 fF} -body {
    set capacitance [hand_capacitance [junction_parameters $kit] $area $perim 1.0]
    puts "junction: hand C_PD at 1 V = [femto $capacitance]"
    within $capacitance 372e-15 0.05
} -result 1

test junction-1.3 {a missing kit fails} -body {
    junction_parameters [file join $pdk nokit]
} -returnCodes error -match glob -result {*cannot read*nokit*}

# Check the simulated figure
test junction-2.1 {simulated C_PD at 1 V matches the hand figure} -body {
    set hand [hand_capacitance [junction_parameters $kit] $area $perim 1.0]
    set simulated [simulated_capacitance $kit $run $area $perim 1.0]
    puts "junction: C_PD at 1 V hand [femto $hand], simulated [femto $simulated]"
    within $simulated $hand 0.05
} -result 1

# Read a card by hand
proc kit_card {kit corner subckt} {
    set continuous [file join $kit libs.tech combined continuous]

    # Take the corner, Monte Carlo off
    set fet [slurp [file join $continuous parameters_fet_$corner.spice]]
    set global [slurp [file join $continuous models_global.spice]]
    set values [dict create corner_factor 1]
    foreach name {sw_nsd_pw_cj sw_pw_dnw_cj} {
        dict set values $name [spice_value [spice_param $fet $name] $values]
    }
    foreach name {sw_func_nsd_pw_cj sw_func_pw_dnw_cj} {
        dict set values $name [spice_value [spice_param $global $name] $values]
    }

    # Cut at its .ends
    set diodes [slurp [file join $continuous models_diodes.spice]]
    if {![regexp -indices [format {\n\.subckt\s+%s\s} $subckt] $diodes start]} {
        error "junction: no $subckt model"
    }
    set end [string first "\n.ends $subckt\n" $diodes [lindex $start 1]]
    if {$end < 0} {
        error "junction: $subckt has no .ends line"
    }
    set model [string range $diodes [lindex $start 0] $end]
    set card [string first "\n.model " $model]
    if {$card < 0} {
        error "junction: $subckt has no model card"
    }

    set result {}
    set pattern {^\+\s*(\w+)\s*=\s*(\{[^\}]*\}|\S+)}
    foreach {-> name expression} [regexp -all -inline -line $pattern [string range $model $card end]] {
        set expression [string trim $expression "{}"]
        if {[catch {spice_value $expression $values} value]} {
            set value $expression
        }
        dict set result [string tolower $name] $value
    }
    return $result
}

# List a written card's names
proc card_names {text} {
    lmap {-> name} [regexp -all -inline -line {^\+\s*(\w+)\s*=} $text] {set name}
}

# Work out the saturation current
# The card gives no ns, so ngspice scales the sidewall current with an
# emission coefficient of 1 and puts it on the bottom junction's law.
proc hand_saturation {card area perim celsius} {
    foreach name {js jsw n eg xti tref} {
        set $name [dict get $card $name]
    }
    set temperature [expr {$celsius + 273.15}]
    set ratio [expr {$temperature / ($tref + 273.15)}]
    set thermal [expr {8.617333e-5 * $temperature}]
    set bottom [expr {$js * $area * exp(($ratio - 1) * $eg / ($n * $thermal) + $xti / $n * log($ratio))}]
    set side [expr {$jsw * $perim * exp(($ratio - 1) * $eg / $thermal + $xti * log($ratio))}]
    return [expr {$bottom + $side}]
}

# Work out the pocket's C
# With tlevc 1, ngspice moves cj, cjsw, pb and php from 27 C, not from tref.
proc hand_pocket_capacitance {card area perim bias celsius} {
    foreach name {cj mj pb cjsw mjsw php cta ctp tpb tphp} {
        set $name [dict get $card $name]
    }
    set shift [expr {$celsius - 27.0}]
    set bottom [expr {$cj * (1 + $cta * $shift) * $area / (1 + $bias / ($pb - $tpb * $shift)) ** $mj}]
    set side [expr {$cjsw * (1 + $ctp * $shift) * $perim / (1 + $bias / ($php - $tphp * $shift)) ** $mjsw}]
    return [expr {$bottom + $side}]
}

# Run a pocket deck
proc run_pocket_deck {kit name lines} {
    set folder [file join $::root build run pocket]
    file mkdir $folder
    set card [file join $folder hipla_pocket.spice]
    set channel [open $card w]
    puts $channel [::hipla::junction::pocket_model $kit]
    close $channel

    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel [join [list "* pocket junction, $name" ".include $card" {*}$lines ".end"] \n]
    close $channel

    puts "junction: ngspice -b $deck"
    set here [pwd]
    cd $folder
    try {
        exec ngspice -b $name.sp >& $name.log
    } on error {message} {
        error "junction: ngspice failed ($message), see [file join $folder $name.log]"
    } finally {
        cd $here
    }

    set values {}
    foreach {-> key value} [regexp -all -inline -line {^(\w+)\s*=\s*(\S+)} [slurp [file join $folder $name.log]]] {
        dict set values $key $value
    }
    return $values
}

proc pico {value} {
    format "%.4f pA" [expr {$value * 1e12}]
}

proc fine_femto {value} {
    format "%.3f fF" [expr {$value * 1e15}]
}

set library [file join $kit libs.tech combined sky130.lib.spice]
set pocket_subckt sky130_fd_pr__model__parasitic__diode_pw2dn

# Write the pocket card
test junction-3.1 {the pocket card is the kit's pw2dn card without rs} -body {
    set kit_names [dict keys [kit_card $kit tt $pocket_subckt]]
    set written [card_names [::hipla::junction::pocket_model $kit]]
    list [expr {"rs" in $kit_names}] [expr {"rs" in $written}] \
        [expr {$written eq [lsearch -all -inline -not -exact $kit_names rs]}]
} -result {1 0 1}

test junction-3.2 {the pocket card opens with the hipla_pocket diode model} -body {
    lindex [split [::hipla::junction::pocket_model $kit] \n] 0
} -result {.model hipla_pocket d}

# Simulate the pocket at 85 C
# Every figure is read at gmin 1e-15, because the default gmin of 1e-12 puts
# 1 pA across the junction at 1 V, more than the junction's own current.
test junction-4.1 {pocket reverse current at 1 V and 85 C matches the hand figure} -body {
    set gmin 1e-15
    set values [run_pocket_deck $kit reverse [list \
        ".lib $library tt" ".temp 85" ".option gmin=$gmin" \
        "VR C 0 dc 1 ac 1" "D1 0 C hipla_pocket area=$pocket_area pj=$pocket_perim" \
        ".control" "op" "let reverse = -i(VR)" "print reverse" ".endc"]]
    set card [kit_card $kit tt $pocket_subckt]
    set hand [expr {[hand_saturation $card $pocket_area $pocket_perim 85.0] + $gmin * 1.0}]
    set simulated [dict get $values reverse]
    puts "junction: pocket reverse current at 1 V, 85 C hand [pico $hand], simulated [pico $simulated]"
    within $simulated $hand 0.02
} -result 1

test junction-4.2 {pocket capacitance at 1 V and 85 C matches the hand figure} -body {
    set frequency 1e3
    set values [run_pocket_deck $kit capacitance [list \
        ".lib $library tt" ".temp 85" ".option gmin=1e-15" \
        "VR C 0 dc 1 ac 1" "D1 0 C hipla_pocket area=$pocket_area pj=$pocket_perim" \
        ".control" "ac lin 1 $frequency $frequency" "let current = imag(i(VR))" \
        "print current" ".endc"]]
    set card [kit_card $kit tt $pocket_subckt]
    set hand [hand_pocket_capacitance $card $pocket_area $pocket_perim 1.0 85.0]
    set simulated [expr {abs([dict get $values current]) / (2 * acos(-1) * $frequency)}]
    puts "junction: pocket C at 1 V, 85 C hand [fine_femto $hand], simulated [fine_femto $simulated]"
    within $simulated $hand 0.02
} -result 1

# Float the pocket
test junction-4.3 {a floating node holds near 0 V on the kit's pw2dn, above 1.8 V on hipla_pocket} -body {
    set injected 24e-12
    set values [run_pocket_deck $kit floating [list \
        ".lib $library ss" ".temp 85" \
        "VDNW DNW 0 1.8" \
        "IKIT 0 KIT $injected" "RKIT KIT 0 1e15" \
        "XKIT KIT DNW $pocket_subckt area=$pocket_area perim=$pocket_perim" \
        "IOWN 0 OWN $injected" "ROWN OWN 0 1e15" \
        "DOWN OWN DNW hipla_pocket area=$pocket_area pj=$pocket_perim" \
        ".control" "op" "let kit_node = v(KIT)" "let own_node = v(OWN)" \
        "print kit_node own_node" ".endc"]]

    # Work out the forward drop
    set card [kit_card $kit ss $pocket_subckt]
    set saturation [hand_saturation $card $pocket_area $pocket_perim 85.0]
    set thermal [expr {8.617333e-5 * (85.0 + 273.15)}]
    set hand [expr {1.8 + [dict get $card n] * $thermal * log(1 + $injected / $saturation)}]
    set kit_node [dict get $values kit_node]
    set own_node [dict get $values own_node]
    puts "junction: floating node on the kit's card [format %.3g $kit_node] V, on hipla_pocket [format %.4f $own_node] V (hand [format %.4f $hand] V)"
    list [expr {abs($kit_node) < 0.01}] [expr {$own_node > 1.8}] [expr {abs($own_node - $hand) < 0.005}]
} -result {1 1 1}

# Refuse bad kits
proc case_kit {name} {
    file join $::root tests cases $name
}

test junction-5.1 {a kit that is not there fails} -body {
    ::hipla::junction::pocket_model [file join $pdk nokit]
} -returnCodes error -match glob -result {junction: cannot read *nokit*models_diodes.spice}

test junction-5.2 {a pocket card without cj fails} -body {
    ::hipla::junction::pocket_model [case_kit kit_missing_cj]
} -returnCodes error -match glob -result {junction: *pw2dn in *kit_missing_cj* has no cj}

test junction-5.3 {a pocket card line without its equals sign fails} -body {
    ::hipla::junction::pocket_model [case_kit kit_garbled_card]
} -returnCodes error -match glob -result {junction: cannot read '+ mj 0.33982'*}

test junction-5.4 {a kit with only the lookalike pw2dn_defet fails} -body {
    ::hipla::junction::pocket_model [case_kit kit_no_pocket]
} -returnCodes error -match glob -result {junction: no subcircuit *diode_pw2dn in *kit_no_pocket*}

test junction-5.5 {a pw2dn without its own card does not borrow the next one} -body {
    ::hipla::junction::pocket_model [case_kit kit_pocket_without_card]
} -returnCodes error -match glob -result {junction: no diode model card in *diode_pw2dn of *}

test junction-5.6 {a pocket card that gives js twice fails} -body {
    ::hipla::junction::pocket_model [case_kit kit_repeated_js]
} -returnCodes error -match glob -result {junction: js is given twice in *}

test junction-5.7 {a pocket card without tref fails} -body {
    ::hipla::junction::pocket_model [case_kit kit_missing_tref]
} -returnCodes error -match glob -result {junction: *pw2dn in *kit_missing_tref* has no tref}

test junction-5.8 {a complete small kit gives its card without rs} -body {
    card_names [::hipla::junction::pocket_model [case_kit kit_complete]]
} -result {level tlevc cj mj pb cjsw mjsw php cta ctp tpb tphp js jsw n eg xti tref}

# Check the read cache
package require hipla::spec
set tt [::hipla::spec::corner [::hipla::spec::read [file join $root signoff column8.limits.toml]] tt]
set cache_run [file join $root build run junction_cache]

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
    puts "junction: waiting for [file tail $path] to settle"
    file stat $path status
    while {[clock seconds] - $status(ctime) < $::hipla::kit::settle} {
        after 200
    }
}

test junction-6.1 {a second read of a diode gives the same parameters without reading the kit again} -body {
    array unset ::hipla::junction::answers
    set count [calls ::hipla::junction::read_parameters {
        set first [::hipla::junction::parameters $kit $tt pw2nd]
        set second [::hipla::junction::parameters $kit $tt pw2nd]
    }]
    list $count [expr {$first eq $second}]
} -result {1 1}

test junction-6.2 {a kit file rewritten at the same size with its old time is read again} -body {
    file delete -force $cache_run
    file mkdir $cache_run
    set path [file join $cache_run models_diodes.spice]
    file copy [::hipla::junction::models_file $kit] $path
    settle $path
    set files [dict create diodes $path]
    set count [calls ::hipla::junction::read_parameters {
        set before [dict get [::hipla::junction::parameters $kit $tt pw2nd $files] parameters mj]
        set size [file size $path]
        set time [file mtime $path]

        # Move mj, time put back
        set text [slurp $path]
        set at [string first "mj = 0.44" $text [string first "sky130_fd_pr__diode_pw2nd_05v5 a c" $text]]
        set channel [open $path w]
        puts -nonewline $channel [string replace $text $at [expr {$at + 8}] "mj = 0.45"]
        close $channel
        file mtime $path $time
        settle $path
        set after [dict get [::hipla::junction::parameters $kit $tt pw2nd $files] parameters mj]
    }]
    list $count [expr {[file size $path] == $size}] $before $after
} -result {2 1 0.44 0.45}

test junction-6.3 {a read that fails is not kept} -body {
    set files [dict create diodes [file join $root tests cases junction_no_mj.spice]]
    set count [calls ::hipla::junction::read_parameters {
        foreach step {1 2} {
            catch {::hipla::junction::parameters $kit $tt pw2nd $files} message
        }
    }]
    list $count $message
} -match glob -result {2 {junction: sky130_fd_pr__diode_pw2nd_05v5 in *junction_no_mj.spice has no mj}}

cleanupTests
