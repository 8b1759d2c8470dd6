package require Tcl 8.6
package require math::linearalgebra

namespace eval kaosa {
    variable home [file dirname [file normalize [info script]]]
}

source [file join $kaosa::home calibrate.tcl]
source [file join $kaosa::home reconstruct.tcl]
source [file join $kaosa::home measure.tcl]

package provide kaosa 1.0
