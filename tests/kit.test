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

test kit-committed "the committed facts name the network resistor and both sheets" -body {
    set facts [::ammos::kit::facts]
    puts "    network resistor [dict get $facts network_resistor], sheets [dict get $facts rhigh_sheet] and [dict get $facts rppd_sheet] Ohm/sq"
    list [::ammos::kit::network_resistor] [::ammos::kit::sheet rhigh] [::ammos::kit::sheet rppd] \
        [dict get $facts supply_tolerance]
} -result {rppd 1360 260 0.10}

foreach {name pattern replacement expected} {
    nodevice        {^network_resistor .*$} {network_resistor  nodevice}
        {error: kit facts of ihp-sg13g2: network_resistor 'nodevice' is not a device Ammos can draw; allowed are rhigh, rppd}
    number_device   {^network_resistor .*$} {network_resistor  1}
        {error: kit facts of ihp-sg13g2: network_resistor '1' is not a device Ammos can draw; allowed are rhigh, rppd}
    word_number     {^rppd_sheet .*$}       {rppd_sheet        260ohm}
        {error: kit facts of ihp-sg13g2: cannot read line 'rppd_sheet        260ohm'}
    three_words     {^rhigh_sheet .*$}      {rhigh_sheet       1360 1020}
        {error: kit facts of ihp-sg13g2: cannot read line 'rhigh_sheet       1360 1020'}
    unbalanced      {^swing_max .*$}        {swing_max "0.20}
        {error: kit facts of ihp-sg13g2: cannot read line 'swing_max "0.20'}
    twice           {^rppd_sheet .*$}       "rppd_sheet 260\nrppd_sheet 234"
        {error: kit facts of ihp-sg13g2: rppd_sheet is given twice}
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

test kit-sheet-nodevice "the sheet of an unknown device is refused" -body {
    ::kit_test::with_root $::ammos::kit::root {::ammos::kit::sheet nodevice}
} -result {error: kit facts of ihp-sg13g2: no sheet resistance of 'nodevice'; allowed are rhigh, rppd}

test kit-sheet-missing "a device without its sheet is refused" -body {
    ::kit_test::with_root [::kit_test::variant no_sheet {^rppd_sheet .*$} {}] {
        ::ammos::kit::sheet rppd
    }
} -result {error: kit facts of ihp-sg13g2: rppd_sheet is not given}

test kit-missing-file "a kit root without facts is refused" -body {
    ::kit_test::with_root [makeDirectory kit_empty] {::ammos::kit::facts}
} -match glob -result {error: kit facts of ihp-sg13g2: cannot read */kit_empty/sg13g2/facts.tcl}

cleanupTests
