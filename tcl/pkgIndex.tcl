package ifneeded cfc 1.0 [list source [file join $dir cfc.tcl]]
package ifneeded cfcbench 1.0 [list source [file join $dir cfcbench.tcl]]
package ifneeded cfcmodel 1.0 [list source [file join $dir cfcmodel.tcl]]
package ifneeded cfcdoc 1.0 [list source [file join $dir cfcdoc.tcl]]
