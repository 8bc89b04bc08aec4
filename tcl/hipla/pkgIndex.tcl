package ifneeded hipla::params 0.1 [list source [file join $dir params.tcl]]
package ifneeded hipla::netlist 0.1 [list source [file join $dir netlist.tcl]]
package ifneeded hipla::faultcopy 0.1 [list source [file join $dir faultcopy.tcl]]
