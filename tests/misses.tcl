# Listed misses for Tcl tests

namespace eval ::misses {
    variable pending [file join [file dirname [file normalize [info script]]] .. signoff pending]
}

# Is ammos:miss:NAME a row of signoff/pending
proc ::misses::listed {name} {
    variable pending
    if {![file isfile $pending]} {
        error "misses: $pending is missing"
    }
    set channel [open $pending r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[lindex $line 0] eq "ammos:miss:$name"} {
            return 1
        }
    }
    return 0
}

# Run a case against its expected result; a listed miss must still fail
proc ::misses::outcome {name script expected} {
    set failed [catch {uplevel 1 $script} result]
    set met [expr {!$failed && $result eq $expected}]
    if {[listed $name]} {
        return [expr {$met ? "listed miss ammos:miss:$name passed; drop its row" : "pass"}]
    }
    return [expr {$met ? "pass" : "fail: $result"}]
}
