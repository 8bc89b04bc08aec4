# Noise bench tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require hipla::noise
package require hipla::spec
package require hipla::params
package require hipla::pixel
package require hipla::constants

configure -verbose {start pass skip body error}
configure {*}$argv

set charge $::hipla::constants::charge
set work [file join $root build tests noise]
file delete -force $work
file mkdir $work
set spec [::hipla::spec::read [file join $root signoff column8.limits.toml]]
set tt [::hipla::spec::corner $spec tt]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# Write contributions as wrdata does
# Each row gives the follower's flicker, the photocurrent's shot and the
# mirror's flicker and white noise in V/rtHz at its frequency.
set follower onoise.m.xdut.x3.xmf.msky130_fd_pr__nfet_01v8
set light onoise_d.xlight3.dshot
set mirror onoise.m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8
set columns [list $follower $follower.1overf $follower.id $light ${light}_id ${light}_rs \
    $mirror $mirror.1overf $mirror.id inoise_spectrum onoise_spectrum]

proc row {frequency flicker shot mirror_flicker mirror_white} {
    set follower $flicker
    set mirror [expr {hypot($mirror_flicker, $mirror_white)}]
    set whole [expr {sqrt($follower ** 2 + $shot ** 2 + $mirror ** 2)}]
    return [list $frequency $follower $flicker 0.0 $shot $shot 0.0 $mirror $mirror_flicker $mirror_white 1e-12 $whole]
}

proc write_split {name columns rows} {
    set path [file join $::work $name]
    set channel [open $path w]
    puts $channel [join [concat frequency $columns]]
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.10e $value}]]
    }
    close $channel
    return $path
}

set good [write_split good.txt $columns [list [row 1e3 3e-7 2e-7 1e-7 1e-7] [row 1e4 1e-7 1e-7 3e-7 1e-7]]]

# Check the bench's light
test noise-1.1 {the bench's light carries its photocurrent with a shot noise of 2qI} -body {
    set figures [::hipla::noise::light [file join $work light] $tt [file join $root bench noise.sp] 10e-9]
    set shot [expr {sqrt(2 * $charge * 10e-9)}]
    puts [format "noise: light at 10 nA draws %g A, %.5g and %.5g A/rtHz at 1 and 10 kHz, 2qI gives %.5g" \
        [dict get $figures current] [dict get $figures low] [dict get $figures high] $shot]
    list [near [dict get $figures current] 10e-9 1e-3] [near [dict get $figures low] $shot 0.01] \
        [near [dict get $figures high] $shot 0.01]
} -result {1 1 1}

test noise-1.2 {a bench without the light subcircuit fails} -setup {
    set path [file join $work no_light.sp]
    set channel [open $path w]
    puts $channel "deck without light\n.model hipla_shot d is=1e-16\n.end"
    close $channel
} -body {
    ::hipla::noise::light_lines $path
} -returnCodes error -match glob -result {noise: * has no light subcircuit}

test noise-1.3 {a bench without the shot diode's model fails} -setup {
    set path [file join $work no_model.sp]
    set channel [open $path w]
    puts $channel "deck without model\n.subckt light pd s vdd\nVsense pd ph 0\n.ends light\n.end"
    close $channel
} -body {
    ::hipla::noise::light_lines $path
} -returnCodes error -match glob -result {noise: * has no model hipla_shot}

# Read the contributions
test noise-2.1 {shares by role and kind at 1 kHz} -body {
    set split [::hipla::noise::read_split $good 1e3]
    lmap {role kind} {follower flicker photocurrent white mirror flicker mirror white follower total} {
        format %.4f [::hipla::noise::share $split $role $kind]
    }
} -result {0.6000 0.2667 0.0667 0.0667 0.6000}

test noise-2.2 {the row of the other frequency is read} -body {
    set split [::hipla::noise::read_split $good 1e4]
    format %.4f [::hipla::noise::share $split mirror flicker]
} -result 0.7500

test noise-2.3 {the largest share is found in both orders} -body {
    list [::hipla::noise::largest [::hipla::noise::read_split $good 1e3]] \
        [::hipla::noise::largest [::hipla::noise::read_split $good 1e4]]
} -result {follower mirror}

test noise-2.4 {a missing file fails} -body {
    ::hipla::noise::read_split [file join $work nothing.txt] 1e3
} -returnCodes error -match glob -result {spice: no data file *}

test noise-2.5 {a garbled value fails} -setup {
    set row [row 1e3 3e-7 2e-7 1e-7 1e-7]
    set path [write_split garbled.txt $columns [list $row]]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map {2.0000000000e-07 2.0e-7x} $text]
    close $channel
} -body {
    ::hipla::noise::read_split $path 1e3
} -returnCodes error -match glob -result {spice: line 2 of * has the value '2.0e-7x'}

test noise-2.6 {a file without the output density fails} -body {
    set path [write_split no_total.txt [lrange $columns 0 end-1] [list [lrange [row 1e3 3e-7 2e-7 1e-7 1e-7] 0 end-1]]]
    ::hipla::noise::read_split $path 1e3
} -returnCodes error -match glob -result {noise: * has no onoise_spectrum column}

test noise-2.7 {a frequency the file does not hold fails} -body {
    ::hipla::noise::read_split $good 2e3
} -returnCodes error -match glob -result {noise: * has no row at 2000 Hz}

test noise-2.8 {parts that do not add up to their device fail} -body {
    set row [row 1e3 3e-7 2e-7 1e-7 1e-7]
    lset row 2 6e-7
    set path [write_split parts.txt $columns [list $row]]
    ::hipla::noise::read_split $path 1e3
} -returnCodes error -match glob -result {noise: the parts of m.xdut.x3.xmf.* do not add up to its total}

test noise-2.9 {a device left out of the file fails} -body {
    set row [row 1e3 3e-7 2e-7 1e-7 1e-7]
    set path [write_split left_out.txt [concat [lrange $columns 0 5] [lrange $columns 9 end]] \
        [list [concat [lrange $row 0 6] [lrange $row 10 end]]]]
    ::hipla::noise::read_split $path 1e3
} -returnCodes error -match glob -result {noise: the devices in * add up to *}

test noise-2.10 {a column that is neither a device nor a part fails} -body {
    set row [row 1e3 3e-7 2e-7 1e-7 1e-7]
    set path [write_split unknown.txt [concat onoisefoo $columns] [list [linsert $row 1 0.0]]]
    ::hipla::noise::read_split $path 1e3
} -returnCodes error -match glob -result {noise: cannot read the column onoisefoo *}

test noise-2.11 {a role that no device has fails} -body {
    ::hipla::noise::share [::hipla::noise::read_split $good 1e3] load
} -returnCodes error -result {noise: no device has the role load}

# Work out noise by hand
set flat {n 1.0 gain 1.0 fpd 1e15 fcol 1e15}

test noise-3.1 {the hand density is 2 q I (U_T / I)^2 below the poles} -body {
    set density [dict get [::hipla::noise::hand $flat 1e-9 0.025 1e3] photocurrent]
    format %.5g $density
} -result [format %.5g [expr {2 * $charge * 0.025 ** 2 / 1e-9}]]

test noise-3.2 {the hand density halves at the photodiode pole and scales with n and the gain} -body {
    set base [dict get [::hipla::noise::hand {n 1.0 gain 1.0 fpd 5e3 fcol 1e15} 1e-9 0.025 5e3] load]
    set scaled [dict get [::hipla::noise::hand {n 1.2 gain 0.9 fpd 1e15 fcol 1e15} 1e-9 0.025 5e3] load]
    set flat_value [expr {2 * $charge * 0.025 ** 2 / 1e-9}]
    list [format %.4f [expr {$base / $flat_value}]] [format %.4f [expr {$scaled / $flat_value}]]
} -result [list 0.5000 [format %.4f [expr {1.2 ** 2 * 0.9 ** 2}]]]

test noise-3.3 {the hand rms of a flat density over 1 to 10 kHz} -body {
    set rms [::hipla::noise::hand_rms $flat 1e-9 0.025 1e3 1e4]
    near $rms [expr {sqrt(2 * 2 * $charge * 0.025 ** 2 / 1e-9 * 9e3)}] 1e-4
} -result 1

test noise-3.4 {a model without the photodiode pole fails} -body {
    ::hipla::noise::hand {n 1.0 gain 1.0 fcol 1e6} 1e-9 0.025 1e3
} -returnCodes error -result {noise: the small-signal model has no fpd}

test noise-3.5 {a photocurrent of zero fails} -body {
    ::hipla::noise::hand $flat 0 0.025 1e3
} -returnCodes error -result {noise: photocurrent, U_T and frequency must be positive}

# Check the bench by hand
test noise-4.1 {the bench's white noise of the photocurrent and the load against the hand value} -body {
    set out [file join $work sim]
    file delete -force $out
    puts "noise: signoff sim signoff/column8.toml noise --schematic --corner tt --at iph=10n --out $out"
    exec signoff sim [file join $root signoff column8.toml] noise --schematic --corner tt --at iph=10n \
        --out $out 2>@1
    set run [file join $out spec noise tt_iph_10n]
    set split [::hipla::noise::read_split [file join $run noise_split.txt] 1e4]

    # Take hand values
    set params [::hipla::params::read [file join $root design column8.params]]
    set model [::hipla::pixel::model $params $tt -tables [file join $root build tables]]
    set band [::hipla::pixel::bandwidth $model 10e-9]
    set hand [::hipla::noise::hand $band 10e-9 [dict get $model ut] 1e4]

    # Take the load's excess
    set device [::hipla::noise::channel [file join $work channel] $tt \
        [dict get $params load w] [dict get $params load l] 10e-9]
    set alone [::hipla::noise::read_split [dict get $device data] 1e4]
    set excess [expr {[dict get $alone devices xm white] / (2 * $charge * 10e-9 * 1e18)}]

    set photocurrent [::hipla::noise::density $split photocurrent white]
    set load [::hipla::noise::density $split load white]
    puts [format "noise: 10 kHz, photocurrent %.1f nV/rtHz against %.1f by hand (2qI)" \
        [expr {sqrt($photocurrent) * 1e9}] [expr {sqrt([dict get $hand photocurrent]) * 1e9}]]
    puts [format "noise: 10 kHz, load %.1f nV/rtHz against %.1f by hand (2qI times %.3f, the device alone)" \
        [expr {sqrt($load) * 1e9}] [expr {sqrt([dict get $hand load] * $excess) * 1e9}] $excess]
    list [near $photocurrent [dict get $hand photocurrent] 0.05] \
        [near $load [expr {[dict get $hand load] * $excess}] 0.05]
} -result {1 1}

cleanupTests
