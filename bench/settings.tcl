# Command bench settings

proc fail {message} {
    puts stderr "$::bench: $message"
    exit 1
}

# Read one of signoff's settings
proc setting {name} {
    set key SIGNOFF_$name
    if {![info exists ::env($key)] || $::env($key) eq {}} {
        fail "$key is not set; signoff sets it when it runs this bench"
    }
    return $::env($key)
}

# Read the run's point
# The photocurrent, supply and temperature are numbers, and the header and
# netlist must exist.
proc point {} {
    set point [dict create corner [setting CORNER] folder [setting DIR] header [setting HEADER] \
        netlist [setting NETLIST]]
    if {[catch {
        dict set point iph [::hipla::pixel::number [setting IPH]]
        dict set point vdd [::hipla::pixel::number [setting VDD]]
        dict set point temp [::hipla::pixel::number [setting TEMP]]
    } message]} {
        fail $message
    }
    if {[dict get $point iph] <= 0} {
        fail "the photocurrent [dict get $point iph] A is not positive"
    }
    foreach key {header netlist} {
        if {![file isfile [dict get $point $key]]} {
            fail "no file [dict get $point $key]"
        }
    }
    return $point
}
