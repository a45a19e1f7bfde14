package ifneeded cfc 1.0 [list source [file join $dir cfc.tcl]]
package ifneeded cfcbench 1.0 [list source [file join $dir cfcbench.tcl]]
package ifneeded cfcfit 1.0 [list source [file join $dir cfcfit.tcl]]
