# ep package index
package ifneeded ep 0.1 [list source [file join $dir ep.tcl]]
