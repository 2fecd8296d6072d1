# Kit facts tests
package require tcltest 2.5
namespace import ::tcltest::*

set home [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $home ammos]
package require ammos

namespace eval ::kit_test {
    variable facts [file join $::home kit sg13g2 facts.tcl]
}

proc ::kit_test::committed {} {
    variable facts
    set channel [open $facts r]
    set text [read $channel]
    close $channel
    return $text
}

# Write a kit root whose facts are the committed ones after a regsub
proc ::kit_test::variant {name pattern replacement} {
    set text [committed]
    if {![regsub -line $pattern $text $replacement text]} {
        error "kit variant $name: no line matches $pattern"
    }
    set folder [makeDirectory kit_$name]
    file mkdir [file join $folder sg13g2]
    set channel [open [file join $folder sg13g2 facts.tcl] w]
    puts -nonewline $channel $text
    close $channel
    return $folder
}

# Run a script against a variant kit root and return its result or its message
proc ::kit_test::with_root {folder script} {
    set saved $::ammos::kit::root
    set ::ammos::kit::root $folder
    try {
        if {[catch {uplevel 1 $script} message]} {
            return "error: $message"
        }
        return $message
    } finally {
        set ::ammos::kit::root $saved
    }
}

test kit-committed "the committed facts name the network resistor" -body {
    set facts [::ammos::kit::facts]
    puts "    network resistor [dict get $facts network_resistor]"
    list [::ammos::kit::network_resistor] [dict get $facts supply_tolerance]
} -result {rppd 0.10}

foreach {name pattern replacement expected} {
    nodevice        {^network_resistor .*$} {network_resistor  nodevice}
        {error: kit facts of ihp-sg13g2: network_resistor 'nodevice' is not a device Ammos can draw; allowed are rhigh, rppd}
    number_device   {^network_resistor .*$} {network_resistor  1}
        {error: kit facts of ihp-sg13g2: network_resistor '1' is not a device Ammos can draw; allowed are rhigh, rppd}
    word_number     {^pair_vgs_max .*$}     {pair_vgs_max      0.40V}
        {error: kit facts of ihp-sg13g2: cannot read line 'pair_vgs_max      0.40V'}
    three_words     {^vth_n_min .*$}        {vth_n_min         0.35 0.45}
        {error: kit facts of ihp-sg13g2: cannot read line 'vth_n_min         0.35 0.45'}
    unbalanced      {^swing_max .*$}        {swing_max "0.20}
        {error: kit facts of ihp-sg13g2: cannot read line 'swing_max "0.20'}
    twice           {^swing_max .*$}        "swing_max 0.20\nswing_max 0.25"
        {error: kit facts of ihp-sg13g2: swing_max is given twice}
    twice_device    {^network_resistor .*$} "network_resistor rppd\nnetwork_resistor rhigh"
        {error: kit facts of ihp-sg13g2: network_resistor is given twice}
    no_device       {^network_resistor .*$} {}
        {error: kit facts of ihp-sg13g2: network_resistor is not given}
} {
    test kit-refuse-$name "facts case $name is refused" -body {
        ::kit_test::with_root [::kit_test::variant $name $pattern $replacement] {
            ::ammos::kit::network_resistor
        }
    } -result $expected
}

test kit-rhigh-fact "a kit that names rhigh gives rhigh" -body {
    ::kit_test::with_root [::kit_test::variant rhigh {^network_resistor .*$} {network_resistor  rhigh}] {
        ::ammos::kit::network_resistor
    }
} -result rhigh

test kit-missing-file "a kit root without facts is refused" -body {
    ::kit_test::with_root [makeDirectory kit_empty] {::ammos::kit::facts}
} -match glob -result {error: kit facts of ihp-sg13g2: cannot read */kit_empty/sg13g2/facts.tcl}

cleanupTests
