# Kit facts

namespace eval ::ammos::kit {
    variable root [file normalize [file join [file dirname [info script]] .. kit]]

    # Facts that name a device, with the devices each may name
    variable device_facts {network_resistor {rhigh rppd}}
}

# Read kit/sg13g2/facts.tcl as data, one name and value per line
proc ::ammos::kit::facts {{kit ihp-sg13g2}} {
    variable root
    set folder [dict get {ihp-sg13g2 sg13g2} $kit]
    return [read_facts [file join $root $folder facts.tcl] $kit]
}

proc ::ammos::kit::read_facts {path kit} {
    variable device_facts
    if {[catch {open $path r} channel]} {
        error "kit facts of $kit: cannot read $path"
    }
    set text [read $channel]
    close $channel
    set facts [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![string is list $line] || [llength $line] != 2} {
            error "kit facts of $kit: cannot read line '$line'"
        }
        lassign $line name value
        if {[dict exists $device_facts $name]} {
            set allowed [dict get $device_facts $name]
            if {$value ni $allowed} {
                error "kit facts of $kit: $name '$value' is not a device Ammos can draw; allowed are [join $allowed {, }]"
            }
        } elseif {![string is double -strict $value]} {
            error "kit facts of $kit: cannot read line '$line'"
        }
        if {[dict exists $facts $name]} {
            error "kit facts of $kit: $name is given twice"
        }
        dict set facts $name $value
    }
    return $facts
}

# Resistor device of the resonator and loop-filter network
proc ::ammos::kit::network_resistor {{kit ihp-sg13g2}} {
    set facts [facts $kit]
    if {![dict exists $facts network_resistor]} {
        error "kit facts of $kit: network_resistor is not given"
    }
    return [dict get $facts network_resistor]
}
