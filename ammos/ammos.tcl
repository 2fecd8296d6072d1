# Ammos package

namespace eval ::ammos {
    variable home [file normalize [file join [file dirname [info script]] ..]]
}

foreach part {number kit spec complex loopfilter passives gmid noise resonator ota schematic benches layout resnet stage build} {
    set file [file join [file dirname [info script]] $part.tcl]
    if {[file exists $file]} {
        source $file
    }
}
unset part file

package provide ammos 0.1
