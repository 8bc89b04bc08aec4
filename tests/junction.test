# Photodiode junction capacitance tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

configure -verbose {start pass skip body error}
configure {*}$argv

set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set kit [file join $pdk sky130A]
set run [file join $root build run junction]

# Photodiode of the committed design
set area 400.0
set perim 80.0

proc slurp {path} {
    if {![file readable $path]} {
        error "junction: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Find a parameter assignment in SPICE text
proc spice_param {text name} {
    set pattern [format {^(?:\.param|\+)\s*%s\s*=\s*(\{[^\}]*\}|\S+)} $name]
    if {![regexp -line $pattern $text -> expression]} {
        error "junction: no parameter $name"
    }
    return [string trim $expression "{}"]
}

# Evaluate a model expression once its names are known
proc spice_value {expression values} {
    dict for {name value} $values {
        regsub -all "\\m$name\\M" $expression $value expression
    }
    if {![regexp {^[-+*/(). 0-9eE]+$} $expression]} {
        error "junction: cannot evaluate $expression"
    }
    return [expr double($expression)]
}

# Read the pw2nd junction parameters from the kit
proc junction_parameters {kit} {
    set continuous [file join $kit libs.tech combined continuous]

    # Corner value at tt with the Monte Carlo terms off
    set fet [slurp [file join $continuous parameters_fet_tt.spice]]
    set values [dict create corner_factor 1]
    dict set values sw_nsd_pw_cj [spice_value [spice_param $fet sw_nsd_pw_cj] $values]

    set global [slurp [file join $continuous models_global.spice]]
    dict set values sw_func_nsd_pw_cj \
        [spice_value [spice_param $global sw_func_nsd_pw_cj] $values]

    # Cut out the pw2nd model so the lookalike diodes are not read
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

# Depletion capacitance in F at a reverse bias in V
proc hand_capacitance {junction area perim bias} {
    dict with junction {
        return [expr {$cj * $area / (1 + $bias / $pb) ** $mj
            + $cjsw * $perim / (1 + $bias / $php) ** $mjsw}]
    }
}

# Simulate the diode alone and take C from the AC current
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

# Hand figures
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

# Simulated figure
test junction-2.1 {simulated C_PD at 1 V matches the hand figure} -body {
    set hand [hand_capacitance [junction_parameters $kit] $area $perim 1.0]
    set simulated [simulated_capacitance $kit $run $area $perim 1.0]
    puts "junction: C_PD at 1 V hand [femto $hand], simulated [femto $simulated]"
    within $simulated $hand 0.05
} -result 1

cleanupTests
