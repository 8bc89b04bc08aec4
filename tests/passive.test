# Feedback passive tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require hipla::passive
package require hipla::spec

configure -verbose {start pass skip body error}
configure {*}$argv

set cases [file join $root tests cases]
set run [file join $root build run passive]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set kit [::hipla::kit::root]
set spec [::hipla::spec::read [file join $root signoff tia.limits.toml]]
foreach name {tt ss_hot ss_cold ff_cold} {
    set corner($name) [::hipla::spec::corner $spec $name]
}
file delete -force $run
file mkdir $run

# Size the feedback parts
set width 0.35
set feedback_length 1220
set mim_side 13

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc resistor {name} {
    ::hipla::passive::resistor $::kit $::corner($name)
}

proc capacitor {name} {
    ::hipla::passive::capacitor $::kit $::corner($name)
}

proc terms {part keys} {
    lmap key $keys {format %.6g [dict get $part $key]}
}

# Run one deck
# Each run has its own folder, and the runner sets one thread.
proc simulate {name corner lines figures} {
    set folder [file join $::run $name]
    set deck [list "* passive: $name" {*}[::hipla::kit::corner_lines $::kit $corner] {*}$lines .end]
    puts "passive: ngspice in $folder"
    ::hipla::spice::run $folder [join $deck \n]\n $figures
}

# Read the kit's terms
test passive-1.1 {xhigh_po reads 2300 Ohm/sq at ss_hot, 1700 at ff_cold and 2000 at tt} -body {
    lmap name {ss_hot ff_cold tt} {
        set rs [dict get [resistor $name] rs]
        puts "passive: xhigh_po rs at $name = $rs Ohm/sq"
        format %.6g $rs
    }
} -result {2300 1700 2000}

test passive-1.2 {the MIM reads its high ca and dw at ss_cold and its nominal ones at tt} -body {
    list [terms [capacitor ss_cold] {ca dw mismatch}] [terms [capacitor tt] {ca dw mismatch}]
} -result {{2.23e-15 0.245 0.0047} {2e-15 0.15 0.0047}}

test passive-1.3 {the body card's tc1 follows rs, and the head card holds its own} -body {
    list [terms [resistor ss_cold] {tc1 tc2 tnom head_tc1 head_tc2 head_tnom}] \
        [terms [resistor tt] {tc1 tc2 tnom}]
} -result {{-0.00262 2.7e-06 25 -0.00043 -1.3e-05 25} {-0.00247 2.7e-06 25}}

test passive-1.4 {head, width, oxide and mismatch terms at ss_cold} -body {
    terms [resistor ss_cold] {head_res polycd fox mismatch head_mismatch}
} -result {1.125 5.5e-09 1.19 0.0464 0.063}

test passive-1.5 {the body reads a node voltage and the heads do not} -body {
    set resistor [resistor tt]
    list [dict get $resistor body behavioural] \
        {*}[lmap head [dict get $resistor heads] {dict get $head behavioural}]
} -result {1 0 0}

# Check hand figures
test passive-2.1 {l 1220 at tt and 27 C with -tc 0 matches the hand figure} -body {
    set body [expr {2000 * (1220 - 0.0592) / (0.35 - 0.056 - 0.0672 * (0.69 - 0.35))}]
    set head [expr {188.2 / (0.35 - 0.056 - 0.0672 * (0.69 - 0.35) + 1.41)
        * (1 - 4.3e-4 * 2 - 1.3e-5 * 2 ** 2)}]
    set hand [expr {$body + 2 * $head}]
    set value [::hipla::passive::resistance [resistor tt] $width $feedback_length 27 -tc 0]
    puts [format "passive: R_f at tt, 27 C: %.1f Ohm, hand %.1f Ohm" $value $hand]
    within $value $hand 1e-9
} -result 1

# Weigh the heads
# At l = 2 um the heads are 1.4 % of the total, so an error in them shows.
test passive-2.2 {l 2 at tt and 85 C with -tc 0 matches the hand figure} -body {
    set body [expr {2000 * (2 - 0.0592) / (0.35 - 0.056 - 0.0672 * (0.69 - 0.35))}]
    set head [expr {188.2 / (0.35 - 0.056 - 0.0672 * (0.69 - 0.35) + 1.41)
        * (1 - 4.3e-4 * 60 - 1.3e-5 * 60 ** 2)}]
    set hand [expr {$body + 2 * $head}]
    set value [::hipla::passive::resistance [resistor tt] $width 2 85 -tc 0]
    puts [format "passive: l 2 at tt, 85 C: %.2f Ohm, hand %.2f Ohm" $value $hand]
    within $value $hand 1e-9
} -result 1

test passive-2.3 {-tc 1 at ss_cold is 1.15 to 1.20 times -tc 0 and matches the hand figure} -body {
    set resistor [resistor ss_cold]
    set plain [::hipla::passive::resistance $resistor $width $feedback_length -40 -tc 0]
    set full [::hipla::passive::resistance $resistor $width $feedback_length -40 -tc 1]
    set default [::hipla::passive::resistance $resistor $width $feedback_length -40]
    set weff [expr {0.35 - 0.056 + 2 * 5.5e-9 - 0.0672 * (0.69 - 0.35)}]
    set body [expr {2300 * (1220 - 0.0592) / $weff
        * (1 + (-1.47e-3 - 5e-7 * 2300) * -65 + 2.7e-6 * 65 ** 2)}]
    set head [expr {188.2 / ($weff + 1.41) * 1.125 * (1 + -4.3e-4 * -65 + -1.3e-5 * 65 ** 2)}]
    set hand [expr {$body + 2 * $head}]
    set ratio [expr {$full / $plain}]
    puts [format "passive: R_f at ss_cold: %.4g Ohm with -tc 1, %.4g Ohm with -tc 0, ratio %.4f, hand %.4g Ohm" \
        $full $plain $ratio $hand]
    list [expr {$ratio >= 1.15 && $ratio <= 1.20}] [within $full $hand 1e-9] [expr {$default == $full}]
} -result {1 1 1}

test passive-2.4 {substrate capacitance at tt and ss_cold matches the hand figures} -body {
    set tt_hand [expr {(0.35 - 0.056) * (1220 + 2.08) * 1.06e-4 * 1e-12}]
    set cold_hand [expr {(0.35 - 0.056 + 2 * 5.5e-9) * (1220 + 2.08) * 1.06e-4 * 1e-12 * 1.19}]
    set tt_value [::hipla::passive::substrate [resistor tt] $width $feedback_length]
    set cold_value [::hipla::passive::substrate [resistor ss_cold] $width $feedback_length]
    puts [format "passive: substrate C at tt %.3f fF (hand %.3f fF), at ss_cold %.3f fF (hand %.3f fF)" \
        [expr {$tt_value * 1e15}] [expr {$tt_hand * 1e15}] \
        [expr {$cold_value * 1e15}] [expr {$cold_hand * 1e15}]]
    list [within $tt_value $tt_hand 1e-9] [within $cold_value $cold_hand 1e-9]
} -result {1 1}

test passive-2.5 {body sigma falls as the root of area times multiplier} -body {
    set resistor [resistor tt]
    set one [::hipla::passive::resistor_sigma $resistor $width $feedback_length]
    set four [::hipla::passive::resistor_sigma $resistor $width $feedback_length 4]
    puts [format "passive: body sigma %.4g %% alone, %.4g %% at mult 4" [expr {$one * 100}] [expr {$four * 100}]]
    list [within $one [expr {0.0464 / sqrt(0.35 * 1220)}] 1e-9] \
        [within $four [expr {0.0464 / sqrt(0.35 * 1220 * 4)}] 1e-9]
} -result {1 1}

test passive-2.6 {MIM capacitance matches the hand figures at ss_cold, ff_cold and tt} -body {
    set cold [::hipla::passive::capacitance [capacitor ss_cold] 13 13]
    set fast [::hipla::passive::capacitance [capacitor ff_cold] 13 13]
    set oblong [::hipla::passive::capacitance [capacitor tt] 10 20]
    puts [format "passive: MIM 13 x 13 at ss_cold %.2f fF, at ff_cold %.2f fF; 10 x 20 at tt %.2f fF" \
        [expr {$cold * 1e15}] [expr {$fast * 1e15}] [expr {$oblong * 1e15}]]
    list [within $cold [expr {2.23e-15 * (13 + 0.245) * (13 + 0.245)}] 1e-9] \
        [within $fast [expr {1.78e-15 * (13 + 0.055) * (13 + 0.055)}] 1e-9] \
        [within $oblong [expr {2e-15 * (10 + 0.15) * (20 + 0.15)}] 1e-9]
} -result {1 1 1}

test passive-2.7 {MIM sigma matches the hand figure} -body {
    set sigma [::hipla::passive::capacitor_sigma [capacitor ss_cold] 13 13]
    puts [format "passive: MIM 13 x 13 sigma %.4g %%" [expr {$sigma * 100}]]
    within $sigma [expr {4.7e-3 / sqrt(13.245 * 13.245)}] 1e-9
} -result 1

# Invert the figures
test passive-3.1 {length inverts resistance at ss_cold and tt} -body {
    set results {}
    foreach {name temp coefficients} {ss_cold -40 1 ss_cold -40 0 tt 27 1} {
        set resistor [resistor $name]
        set length [::hipla::passive::length $resistor $width 10e6 $temp -tc $coefficients]
        set back [::hipla::passive::resistance $resistor $width $length $temp -tc $coefficients]
        puts [format "passive: 10 MOhm at %s, -tc %d: l %.4f um, back %.6g Ohm" $name $coefficients $length $back]
        lappend results [within $back 10e6 1e-6]
    }
    set results
} -result {1 1 1}

test passive-3.2 {side inverts capacitance at ss_cold and ff_cold} -body {
    lmap name {ss_cold ff_cold} {
        set capacitor [capacitor $name]
        set side [::hipla::passive::side $capacitor 500e-15]
        set back [::hipla::passive::capacitance $capacitor $side $side]
        puts [format "passive: 500 fF at %s: side %.4f um, back %.6g F" $name $side $back]
        within $back 500e-15 1e-6
    }
} -result {1 1}

# Reach the short end
# The heads alone give 224 Ohm and the body vanishes at l = 0.0592 um.
test passive-3.3 {300 Ohm has a length, 100 Ohm has none} -body {
    set resistor [resistor tt]
    set length [::hipla::passive::length $resistor $width 300 27 -tc 0]
    puts [format "passive: 300 Ohm at l %.5f um" $length]
    list [within [::hipla::passive::resistance $resistor $width $length 27 -tc 0] 300 1e-6] \
        [catch {::hipla::passive::length $resistor $width 100 27 -tc 0} message] $message
} -result {1 1 {passive: no positive length gives 100 Ohm at W 0.35 um and 27 C}}

test passive-3.4 {50 aF has a side, 40 aF is below the edges alone} -body {
    set capacitor [capacitor tt]
    set side [::hipla::passive::side $capacitor 50e-18]
    puts [format "passive: 50 aF at side %.5f um" $side]
    list [within [::hipla::passive::capacitance $capacitor $side $side] 50e-18 1e-6] \
        [catch {::hipla::passive::side $capacitor 40e-18} message] $message
} -result {1 1 {passive: no side down to 1e-9 um gives 40e-18 F}}

# Reach the long end
# At the search's bound of 1e9 um the tt body gives 7.376e12 Ohm.
test passive-3.5 {7.37e12 Ohm has a length, 7.38e12 Ohm has none} -body {
    set resistor [resistor tt]
    set length [::hipla::passive::length $resistor $width 7.37e12 27 -tc 0]
    puts [format "passive: 7.37e12 Ohm at l %.6g um" $length]
    list [within [::hipla::passive::resistance $resistor $width $length 27 -tc 0] 7.37e12 1e-6] \
        [catch {::hipla::passive::length $resistor $width 7.38e12 27 -tc 0} message] $message
} -result {1 1 {passive: no length up to 1e9 um gives 7.38e12 Ohm at W 0.35 um and 27 C}}

# Simulate the parts
test passive-4.1 {ngspice R at 1 V at ss_cold is within 0.5 % of -tc 0} -body {
    set figures [simulate r_ss_cold $corner(ss_cold) [list \
        "V1 a 0 dc 1" "X1 a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=$feedback_length" \
        .control op "let resistance = v(a) / -i(V1)" "print resistance" .endc] resistance]
    set simulated [dict get $figures resistance]
    set value [::hipla::passive::resistance [resistor ss_cold] $width $feedback_length -40 -tc 0]
    puts [format "passive: R_f at ss_cold, -40 C: ngspice %.6g Ohm, -tc 0 %.6g Ohm" $simulated $value]
    within $simulated $value 0.005
} -result 1

test passive-4.2 {ngspice R at 1 V at tt is within 0.5 % of -tc 0} -body {
    set figures [simulate r_tt $corner(tt) [list \
        "V1 a 0 dc 1" "X1 a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=$feedback_length" \
        .control op "let resistance = v(a) / -i(V1)" "print resistance" .endc] resistance]
    set simulated [dict get $figures resistance]
    set value [::hipla::passive::resistance [resistor tt] $width $feedback_length 27 -tc 0]
    puts [format "passive: R_f at tt, 27 C: ngspice %.6g Ohm, -tc 0 %.6g Ohm" $simulated $value]
    within $simulated $value 0.005
} -result 1

# Record the dropped coefficient
# ngspice ignores the body card's tc1 and tc2, so R_f holds within 0.1 %
# from -40 to 85 C. A kit or ngspice that applies them fails here.
test passive-4.3 {ngspice R at tt reads the same at -40 and 85 C} -body {
    set values {}
    foreach temp {-40 85} {
        set corner_at [dict replace $corner(tt) name tt_$temp temp $temp]
        set figures [simulate r_tt_$temp $corner_at [list \
            "V1 a 0 dc 1" "X1 a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=$feedback_length" \
            .control op "let resistance = v(a) / -i(V1)" "print resistance" .endc] resistance]
        lappend values [dict get $figures resistance]
    }
    lassign $values cold hot
    puts [format "passive: ngspice R_f at tt: %.6g Ohm at -40 C, %.6g Ohm at 85 C" $cold $hot]
    within $cold $hot 0.001
} -result 1

# Keep the head card
# At l = 2 um and 85 C the head card takes 17 Ohm off 14.5 kOhm, and 10 mV
# keeps the body's voltage coefficient below 1e-7.
test passive-4.4 {ngspice R of l 2 at 85 C is within 0.02 % of -tc 0, which keeps the head card} -body {
    set corner_at [dict replace $corner(tt) name tt_85 temp 85]
    set figures [simulate r_short_85 $corner_at [list \
        "V1 a 0 dc 0.01" "X1 a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=2" \
        .control op "let resistance = v(a) / -i(V1)" "print resistance" .endc] resistance]
    set simulated [dict get $figures resistance]
    set resistor [resistor tt]
    set value [::hipla::passive::resistance $resistor $width 2 85 -tc 0]
    set flat [expr {$value - 2 * (188.2 / (0.35 - 0.056 - 0.0672 * (0.69 - 0.35) + 1.41))
        * (-4.3e-4 * 60 - 1.3e-5 * 60 ** 2)}]
    puts [format "passive: l 2 at tt, 85 C: ngspice %.2f Ohm, -tc 0 %.2f Ohm, without the head card %.2f Ohm" \
        $simulated $value $flat]
    list [within $simulated $value 2e-4] [within $simulated $flat 2e-4]
} -result {1 0}

test passive-4.5 {ngspice MIM 13 x 13 at ss_cold is within 0.5 % of capacitance} -body {
    set frequency 1e6
    set figures [simulate mim_ss_cold $corner(ss_cold) [list \
        "V1 a 0 dc 0 ac 1" "XC a 0 sky130_fd_pr__cap_mim_m3_1 w=$mim_side l=$mim_side" \
        .control "ac lin 1 $frequency $frequency" \
        "let capacitance = mag(i(V1)) / (2 * pi * $frequency)" "print capacitance" .endc] capacitance]
    set simulated [dict get $figures capacitance]
    set value [::hipla::passive::capacitance [capacitor ss_cold] $mim_side $mim_side]
    puts [format "passive: MIM 13 x 13 at ss_cold: ngspice %.2f fF, capacitance %.2f fF" \
        [expr {$simulated * 1e15}] [expr {$value * 1e15}]]
    within $simulated $value 0.005
} -result 1

test passive-4.6 {ngspice substrate capacitance at ss_cold is within 0.5 % of substrate} -body {
    set frequency 1e6
    set figures [simulate substrate_ss_cold $corner(ss_cold) [list \
        "V1 a 0 dc 0 ac 1" "X1 a a 0 sky130_fd_pr__res_xhigh_po_0p35 l=$feedback_length" \
        .control "ac lin 1 $frequency $frequency" \
        "let capacitance = mag(i(V1)) / (2 * pi * $frequency)" "print capacitance" .endc] capacitance]
    set simulated [dict get $figures capacitance]
    set value [::hipla::passive::substrate [resistor ss_cold] $width $feedback_length]
    puts [format "passive: substrate C at ss_cold: ngspice %.3f fF, substrate %.3f fF" \
        [expr {$simulated * 1e15}] [expr {$value * 1e15}]]
    within $simulated $value 0.005
} -result 1

# Refuse bad kits
proc kit_without {name missing} {
    set copy [file join $::run $name]
    set combined [file join $copy libs.tech combined]
    file mkdir [file join $combined continuous]
    set source [file join $::kit libs.tech combined]
    file link -symbolic [file join $combined sky130.lib.spice] [file join $source sky130.lib.spice]
    foreach path [glob -directory [file join $source continuous] *.spice] {
        if {[file tail $path] eq $missing} continue
        file link -symbolic [file join $combined continuous [file tail $path]] $path
    }
    return $copy
}

test passive-5.1 {a -files entry at a missing path fails} -body {
    ::hipla::passive::resistor $kit $corner(ss_cold) -files [list res [file join $run missing.spice]]
} -returnCodes error -match glob -result {passive: cannot read */build/run/passive/missing.spice}

test passive-5.2 {a kit copy without the capacitor models fails for both parts} -body {
    set copy [kit_without kit_no_capacitors models_capacitors.spice]
    list [catch {::hipla::passive::resistor $copy $corner(tt)} resistor_message] $resistor_message \
        [catch {::hipla::passive::capacitor $copy $corner(tt)} capacitor_message] $capacitor_message
} -match glob -result {1 {passive: cannot read */kit_no_capacitors/*/models_capacitors.spice} 1 {passive: cannot read */kit_no_capacitors/*/models_capacitors.spice}}

test passive-5.3 {a kit that is not there fails} -body {
    ::hipla::passive::capacitor [file join $pdk nokit] $corner(tt)
} -returnCodes error -match glob -result {passive: cannot read *nokit*sky130.lib.spice}

test passive-5.4 {an rs line without its equals sign fails} -body {
    ::hipla::passive::resistor $kit $corner(ss_cold) -files [list res [file join $cases passive_garbled_res.spice]]
} -returnCodes error -match glob -result {passive: cannot read '.param sw_sky130_fd_pr__res_xhigh_po_rs {2000.0+corner_factor\*300.0}' at *passive_garbled_res.spice:2}

test passive-5.5 {a res file without the xhigh_po rs fails} -body {
    ::hipla::passive::resistor $kit $corner(ss_cold) -files [list res [file join $cases passive_no_rs.spice]]
} -returnCodes error -match glob -result {passive: no parameter sw_sky130_fd_pr__res_xhigh_po_rs, which *}

test passive-5.6 {a ca line without its closing brace fails} -body {
    ::hipla::passive::capacitor $kit $corner(ss_cold) -files [list cap [file join $cases passive_garbled_cap.spice]]
} -returnCodes error -match glob -result {passive: unbalanced brackets in '.param sw_cap_mim_ca = \{2e-15*' at *passive_garbled_cap.spice:3}

test passive-5.7 {a corner whose res or cap is not high, low or nom fails} -body {
    list [catch {::hipla::passive::resistor $kit [dict replace $corner(tt) res nokit]} message] $message \
        [catch {::hipla::passive::capacitor $kit [dict replace $corner(tt) cap typical]} message] $message \
        [catch {::hipla::passive::resistor $kit {name bare temp 27}} message] $message
} -result {1 {passive: the corner's res is 'nokit', not high, low or nom} 1 {passive: the corner's cap is 'typical', not high, low or nom} 1 {passive: the corner has no process}}

test passive-5.8 {a corner without res and cap reads nom} -body {
    set bare [dict remove $corner(tt) res cap]
    list [terms [::hipla::passive::resistor $kit $bare] rs] [terms [::hipla::passive::capacitor $kit $bare] {ca dw}]
} -result {2000 {2e-15 0.15}}

test passive-5.9 {non-positive and non-numeric sizes fail} -body {
    set resistor [resistor tt]
    set capacitor [capacitor tt]
    set messages {}
    foreach script {
        {::hipla::passive::resistance $resistor 0 10 27}
        {::hipla::passive::resistance $resistor 0.35 -1 27}
        {::hipla::passive::resistance $resistor 0.35 wide 27}
        {::hipla::passive::resistance $resistor 0.35 0x10 27}
        {::hipla::passive::length $resistor 0.35 0 27}
        {::hipla::passive::substrate $resistor 0.35 0}
        {::hipla::passive::resistor_sigma $resistor 0.35 10 0}
        {::hipla::passive::capacitance $capacitor 0 10}
        {::hipla::passive::side $capacitor -1e-12}
        {::hipla::passive::capacitor_sigma $capacitor 10 nan}
    } {
        catch $script message
        lappend messages $message
    }
    join $messages \n
} -result {passive: the W must be positive, not 0 um
passive: the L must be positive, not -1 um
passive: the L 'wide' is not a number
passive: the L '0x10' is not a number
passive: the target must be positive, not 0 Ohm
passive: the L must be positive, not 0 um
passive: the multiplier must be positive, not 0
passive: the W must be positive, not 0 um
passive: the target must be positive, not -1e-12 F
passive: the L 'nan' is not a number}

test passive-5.10 {a length just past the body's end fails, one just inside passes} -body {
    set resistor [resistor tt]
    list [catch {::hipla::passive::resistance $resistor 0.35 0.0592 27} message] $message \
        [expr {[::hipla::passive::resistance $resistor 0.35 0.0593 27] > 0}]
} -match glob -result {1 {passive: the kit's value of rbody cannot be evaluated at W 0.35 um, L 0.0592 um (*)} 1}

test passive-5.11 {temperature text, absolute zero and the head card's range fail} -body {
    set resistor [resistor tt]
    set messages {}
    foreach temp {warm -273.15 -273.1} {
        catch {::hipla::passive::resistance $resistor 0.35 10 $temp} message
        lappend messages $message
    }
    lappend messages [expr {[::hipla::passive::resistance $resistor 0.35 10 -200] > 0}]
    join $messages \n
} -result {passive: the temperature 'warm' is not a number
passive: the temperature -273.15 C is not above absolute zero
passive: the card reshead of rend1 gives no positive resistance at -273.1 C
1}

test passive-5.12 {bad options and arguments fail} -body {
    set resistor [resistor tt]
    set messages {}
    foreach script {
        {::hipla::passive::resistance $resistor 0.35 10 27 -tc 2}
        {::hipla::passive::resistance $resistor 0.35 10 27 -temperature 1}
        {::hipla::passive::length $resistor 0.35 1e6 27 -tc}
        {::hipla::passive::resistance [capacitor tt] 0.35 10 27}
        {::hipla::passive::resistor $kit $corner(tt) -files {fets2 x.spice}}
    } {
        catch $script message
        lappend messages $message
    }
    join $messages \n
} -result {passive: -tc must be 1 or 0, not '2'
passive: unknown option -temperature (known: -tc)
passive: the option '-tc' has no value
passive: the resistor argument is not a dict from ::hipla::passive::resistor
passive: no kit file is called fets2}

# Check the read cache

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

test passive-6.1 {a second read of a corner gives the same terms without reading the kit again} -body {
    array unset ::hipla::passive::answers
    set count [calls ::hipla::passive::read_resistor {
        set first [resistor ss_hot]
        set second [resistor ss_cold]
    }]
    list $count [expr {$first eq $second}]
} -result {1 1}

test passive-6.2 {a read that fails is not kept} -body {
    set files [list res [file join $cases passive_no_rs.spice]]
    set count [calls ::hipla::passive::read_resistor {
        foreach step {1 2} {
            catch {::hipla::passive::resistor $kit $corner(tt) -files $files} message
        }
    }]
    list $count [string match {passive: no parameter*} $message]
} -result {2 1}

cleanupTests
