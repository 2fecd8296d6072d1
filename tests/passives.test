# Drawn passive tests
package require tcltest 2.5
namespace import ::tcltest::*

set home [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $home ammos]
package require ammos
foreach {part command} {loopfilter run passives draw} {
    if {[info commands ::ammos::${part}::$command] eq ""} {
        source [file join $home ammos $part.tcl]
    }
}
set units [file join $home kit sg13g2 units.tcl]

# Components of the first chip from the loop-filter step
proc first_chip {} {
    if {![info exists ::first]} {
        set spec [::ammos::spec::read [file join $::home tests cases ntf earlier.spec]]
        set ::first [dict get [::ammos::loopfilter::run $spec] components]
    }
    return $::first
}

proc table {} {
    return [::ammos::passives::read $::units]
}

# Run a script and return its error code and message, or "accepted"
proc refusal {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return accepted
    }
    return "[join [dict get $options -errorcode]]: $message"
}

# Parts whose drawn value misses the exact one by more than the limit
proc misses {drawn names limit} {
    set result {}
    foreach name $names {
        set value [dict get $drawn $name value]
        set exact [dict get $drawn $name exact]
        if {abs($value / $exact - 1.0) > $limit} {
            lappend result $name [format %.3g [expr {$value / $exact - 1.0}]]
        }
    }
    return $result
}

# Draw the first chip with C1 moved so the drawn passive Q lands near a value.
# The lumped slope of 1/Q in C1 misses the lines' share a little, so take a
# second step from the Q that the first one gives.
proc draw_at_q {q} {
    set components [first_chip]
    set drawn [::ammos::passives::draw $components [table]]
    set r1 [dict get $drawn R1 value]
    set r3 [dict get $drawn R3 value]
    set c1 [dict get $drawn C1 value]
    set c2 [dict get $drawn C2 value]
    set slope [expr {$r1 / sqrt($r1 * $r3 * $c1 * $c2)}]
    set now [::ammos::passives::passive_q $drawn]
    foreach pass {1 2} {
        dict set components C1 [expr {[dict get $components C1] + (1.0 / $q - 1.0 / $now) / $slope}]
        set drawn [drawn_unchecked $components]
        set now [::ammos::passives::passive_q $drawn]
    }
    return [::ammos::passives::draw $components [table]]
}

# Draw the first chip without the final Q check
proc drawn_unchecked {components} {
    set table [table]
    set drawn [dict create]
    dict set drawn R1 [::ammos::passives::draw_line $table rppd R1 $components]
    dict set drawn R3 [::ammos::passives::draw_resistor $table rppd R3 [dict get $components R3]]
    lassign [::ammos::passives::draw_resonator_caps $table $components $drawn] c1 c2
    dict set drawn C1 $c1
    dict set drawn C2 $c2
    return $drawn
}

# Relative difference of two complex numbers
proc complex_miss {value expected} {
    expr {[::ammos::complex::magnitude [::ammos::complex::subtract $value $expected]]
        / [::ammos::complex::magnitude $expected]}
}

# Copy of the unit table after a text change
proc table_variant {name script} {
    set channel [open $::units r]
    set text [read $channel]
    close $channel
    set lines [split $text \n]
    set lines [apply [list lines $script] $lines]
    return [makeFile [join $lines \n] $name.tcl]
}

proc line_index {lines corner device {width {}}} {
    set index 0
    foreach line $lines {
        if {[string index $line 0] ne "#" && [lindex $line 0] eq $corner
            && [lindex $line 1] eq $device && ($width eq "" || [lindex $line 2] eq $width)} {
            return $index
        }
        incr index
    }
    error "no line $corner $device $width"
}

# Exchange the values of two entries, leaving the corner names in place
proc swap {lines first second} {
    set a [line_index $lines {*}$first]
    set b [line_index $lines {*}$second]
    set values [lrange [lindex $lines $a] 1 end]
    lset lines $a [list [lindex $lines $a 0] {*}[lrange [lindex $lines $b] 1 end]]
    lset lines $b [list [lindex $lines $b 0] {*}$values]
    return $lines
}

# Run a script with the kit facts' network_resistor line replaced
proc with_network_resistor {device script} {
    set folder [makeDirectory kit_$device]
    file mkdir [file join $folder sg13g2]
    set channel [open [file join $::home kit sg13g2 facts.tcl] r]
    set text [read $channel]
    close $channel
    regsub -line {^network_resistor .*$} $text "network_resistor  $device" text
    set channel [open [file join $folder sg13g2 facts.tcl] w]
    puts -nonewline $channel $text
    close $channel
    set saved $::ammos::kit::root
    set ::ammos::kit::root $folder
    try {
        return [uplevel 1 $script]
    } finally {
        set ::ammos::kit::root $saved
    }
}

# First chip: drawn against exact
test passives-first-report "first chip drawn set, printed" -body {
    set drawn [::ammos::passives::draw [first_chip] [table]]
    puts [format "%-4s %-14s %-14s %s" part exact drawn error]
    dict for {name part} $drawn {
        puts [format "%-4s %-14.6g %-14.6g %+.4f %%" $name [dict get $part exact] \
            [dict get $part value] [expr {100.0 * ([dict get $part value] / [dict get $part exact] - 1.0)}]]
    }
    puts "passive Q [format %.1f [::ammos::passives::passive_q $drawn]]"
    lsort [dict keys $drawn]
} -result {C1 C2 C4 Ca1 Ca2 Cf R1 R3 R4 Ri}

test passives-first-resistors "Ri, R3 and R4 of the first chip within 0.01 %" -body {
    misses [::ammos::passives::draw [first_chip] [table]] {Ri R3 R4} 1e-4
} -result {}

# R1 is aimed below its value so that its line conducts 1/R1 at f0
test passives-first-r1-line "R1's line of the first chip conducts 1/R1 at f0 within 0.01 %" -body {
    set components [first_chip]
    dict with components {}
    set part [dict get [::ammos::passives::draw $components [table]] R1]
    set omega [expr {1.0 / sqrt($R1 * $R3 * $C1 * $C2)}]
    lassign [::ammos::passives::ladder [dict get $part value] [dict get $part body] [dict get $part count] \
        [list 0.0 $omega]] transfer
    set error [expr {[lindex $transfer 0] * $R1 - 1.0}]
    puts [format "R1 drawn %.6g Ohm at DC for %.6g Ohm at f0, line error %+.2e" \
        [dict get $part value] $R1 $error]
    list [expr {abs($error) < 1e-4}] [expr {[dict get $part value] < $R1}] [dict get $part exact]
} -result [list 1 1 [dict get [first_chip] R1]]

# C1 is drawn larger by its line share, which cancels the negative capacitance
# of R1's segments
test passives-first-c1 "C1 of the first chip less its line share within 0.1 %" -body {
    set drawn [::ammos::passives::draw [first_chip] [table]]
    dict set drawn C1 value [expr {[dict get $drawn C1 value] - [dict get $drawn C1 line]}]
    misses $drawn {C1} 1e-3
} -result {}

# Compare with the loop filter's values rather than the draw's own exact field
test passives-first-exact "first chip: Ri, R3, R4, C2, C4, Cf, Ca1 and Ca2 within 0.01 %, C1 less its line share within 0.1 %" -body {
    set drawn [::ammos::passives::draw [first_chip] [table]]
    set result {}
    foreach {names limit} {{Ri R3 R4 C2 C4 Cf Ca1 Ca2} 1e-4 {C1} 1e-3} {
        foreach name $names {
            set value [dict get $drawn $name value]
            if {$name eq "C1"} {
                set value [expr {$value - [dict get $drawn C1 line]}]
            }
            set miss [expr {$value / [dict get [first_chip] $name] - 1.0}]
            if {abs($miss) > $limit} {
                lappend result $name [format %.3g $miss]
            }
        }
    }
    set result
} -result {}

test passives-first-exact-field "the exact field of every part is the loop filter's value" -body {
    set drawn [::ammos::passives::draw [first_chip] [table]]
    set result {}
    dict for {name part} $drawn {
        if {[dict get $part exact] != [dict get [first_chip] $name]} {
            lappend result $name [dict get $part exact] [dict get [first_chip] $name]
        }
    }
    set result
} -result {}

test passives-first-q "passive Q of the first chip with its lines above 100 and positive" -body {
    set q [::ammos::passives::passive_q [::ammos::passives::draw [first_chip] [table]]]
    puts "passive Q of the first chip with its lines [format %.1f $q]"
    expr {$q > 100}
} -result 1

# The first-order share misses the lower conductance of R1's chain at f0,
# which the refinement on the pole takes up with a few fF
test passives-first-order-share "the refined line share of C1 is within 2 % of the first-order share" -body {
    set drawn [::ammos::passives::draw [first_chip] [table]]
    set stage [::ammos::passives::stage_values $drawn]
    lassign [lmap name {R1 R3 body1 count1 body3 count3} {dict get $stage $name}] r1 r3 body1 count1 body3 count3
    set share [expr {$body1 / 6.0 * (1.0 - 1.0 / $count1 ** 2)
        + $r3 / $r1 * $body3 * (1.0 / 3.0 + 1.0 / (6.0 * $count3 ** 2))}]
    set line [dict get $drawn C1 line]
    set q [::ammos::passives::passive_q [dict replace $drawn C1 [dict create value \
        [expr {[dict get $drawn C1 value] - $line + $share}]]]]
    puts [format "line share of C1: first order %.4f pF, refined %.4f pF; the first order alone gives a passive Q of %.1f" \
        [expr {$share * 1e12}] [expr {$line * 1e12}] $q]
    expr {abs($line / $share - 1.0) < 0.02}
} -result 1

# Aim C1 as if R1 and R3 had no body capacitance, then judge it with their body
test passives-first-uncorrected "a first-chip C1 aimed without the lines is refused" -body {
    set drawn [drawn_unchecked [first_chip]]
    set bare $drawn
    foreach name {R1 R3} {
        dict set bare $name body 0.0
    }
    lassign [::ammos::passives::draw_resonator_caps [table] [first_chip] $bare] c1
    dict set drawn C1 $c1
    dict set bare C1 $c1
    set q [::ammos::passives::passive_q $drawn]
    puts [format "C1 aimed without the lines: %.4f pF, passive Q %.2f with the lines, %.1f without" \
        [expr {[dict get $c1 value] * 1e12}] $q [::ammos::passives::passive_q $bare]]
    foreach corner {ss_cold ss_hot ff_cold ff_hot} {
        puts [format "  with the lines at %-8s passive Q %.2f" $corner [::ammos::passives::passive_q $drawn [table] $corner]]
    }
    refusal {::ammos::passives::check_q $q}
} -match glob -result {AMMOS PASSIVES q: *passive Q of the drawn set is -*, negative*}

# R3's two segments load the C2 node with Cb (1/3 + 1/24) to first order, about
# 0.05 fF of lossless C1 for the first chip after the factor R3/R1, so dropping
# their body should move 1/Q by that share times R1 / sqrt(R1 R3 C1 C2). R1's
# line is left out here, because its conductance moves with the pole frequency
# and takes about 11 % off the change.
test passives-first-r3-body "R3's body capacitance moves the passive Q as its first-order term predicts" -body {
    set drawn [::ammos::passives::draw [first_chip] [table]]
    set stage [::ammos::passives::stage_values $drawn]
    set bare [dict replace $stage body1 0.0 C1 [expr {[dict get $stage C1] - [dict get $drawn C1 line]}]]
    lassign [lmap name {R1 R3 C1 C2 body3 count3} {dict get $bare $name}] r1 r3 c1 c2 body3 count3
    set share [expr {$r3 / $r1 * $body3 * (1.0 / 3.0 + 1.0 / (6.0 * $count3 ** 2))}]
    set expected [expr {$share * $r1 / sqrt($r1 * $r3 * $c1 * $c2)}]
    set changes {}
    foreach {label case} [list "R1 without its body" $bare "the drawn set" $stage] {
        set with [::ammos::passives::resonance $case]
        set without [::ammos::passives::resonance [dict replace $case body3 0.0]]
        set change [expr {1.0 / [dict get $with q] - 1.0 / [dict get $without q]}]
        puts [format "%s: passive Q %.1f with R3's body, %.1f without; 1/Q moves by %.3g against %.3g" \
            $label [dict get $with q] [dict get $without q] $change $expected]
        lappend changes $change
    }
    puts [format "R3's share of the lossless C1 %.4f fF" [expr {$share * 1e15}]]
    expr {abs([lindex $changes 0] / $expected - 1.0) < 0.05}
} -result 1

test passives-first-body "the drawn record of each resistor carries its body capacitance" -body {
    set drawn [::ammos::passives::draw [first_chip] [table]]
    set result {}
    foreach name {Ri R1 R3 R4} {
        set part [dict get $drawn $name]
        set expected [expr {[dict get $part count] * [::ammos::passives::body [table] tt \
            [dict get $part device] [dict get $part width] [dict get $part length]]}]
        puts [format "%-2s body %.4f pF" $name [expr {[dict get $part body] * 1e12}]]
        lappend result [expr {abs([dict get $part body] / $expected - 1.0) < 1e-12}]
    }
    set result
} -result {1 1 1 1}

test passives-first-corner-q "passive Q of the first chip with its lines at every corner, printed" -body {
    set drawn [::ammos::passives::draw [first_chip] [table]]
    foreach corner $::ammos::passives::corner_names {
        set found [::ammos::passives::resonance [::ammos::passives::stage_values $drawn [table] $corner]]
        puts [format "%-8s passive Q %8.1f, pole %.1f Hz" $corner [dict get $found q] [dict get $found frequency]]
    }
    format %.6f [expr {[::ammos::passives::passive_q $drawn [table] tt] / [::ammos::passives::passive_q $drawn]}]
} -result 1.000000

test passives-q-missing-body "a drawn resistor without its body capacitance is refused" -body {
    set drawn [::ammos::passives::draw [first_chip] [table]]
    dict unset drawn R3 body
    refusal {::ammos::passives::passive_q $drawn}
} -result {AMMOS PASSIVES q: passives q: the drawn R3 has no body}

test passives-q-missing-part "a drawn set without C2 is refused" -body {
    set drawn [::ammos::passives::draw [first_chip] [table]]
    refusal {::ammos::passives::passive_q [dict remove $drawn C2]}
} -result {AMMOS PASSIVES q: passives q: the drawn set has no C2}

# Segmented resistors
#
# Two segments by hand: with the far end grounded, the middle node carries
# Cb/2 and the ends Cb/4, so -Y21 = 1 / (R (1 + s R Cb / 8)). For R = 1 MOhm,
# Cb = 1 pF and s R Cb / 8 = 0.1 j, -Y21 = (1 - 0.1 j) / 1.01 uS
# = 0.9900990 - 0.0990099 j uS.
test passives-ladder-two "two segments match the hand two-port" -body {
    set s [list 0.0 [expr {0.8 / (1e6 * 1e-12)}]]
    lassign [::ammos::passives::ladder 1e6 1e-12 2 $s] transfer
    expr {[complex_miss $transfer {0.9900990099e-6 -0.0990099010e-6}] < 1e-9}
} -result 1

# One segment: Y11 = 1/R + s Cb/2 exactly
test passives-ladder-one "one segment has its own admittance 1/R + s Cb/2" -body {
    lassign [::ammos::passives::ladder 2e5 4e-13 1 {0.0 1e5}] transfer own
    list [expr {[complex_miss $transfer {5e-6 0.0}] < 1e-12}] \
        [expr {[complex_miss $own {5e-6 2e-8}] < 1e-12}]
} -result {1 1}

# At w R Cb = 1e-4 the first order holds to about 1e-9, so -Y21 = 1/R - s Cb/6
# (1 - 1/N^2): 4/27 Cb = 0.148148 pF for 3 segments and 0.166662 pF for 183.
test passives-ladder-first-order "N segments act as R in parallel with -Cb/6 (1 - 1/N^2)" -body {
    set result {}
    foreach count {3 183} {
        set omega [expr {1e-4 / (1e6 * 1e-12)}]
        lassign [::ammos::passives::ladder 1e6 1e-12 $count [list 0.0 $omega]] transfer
        lappend result [format %.6f [expr {[lindex $transfer 1] / $omega * 1e12}]] \
            [format %.9f [expr {1.0 / [lindex $transfer 0] / 1e6}]]
    }
    set result
} -result {-0.148148 1.000000000 -0.166662 1.000000000}

# Printed for comparison with a one-off ngspice .ac of the 183 segments that R1
# had before it was aimed for its line, at 15.5 kHz, which gave 9.78 MOhm in
# parallel with -0.284 pF against 9.78 and -0.284 from the ladder
test passives-ladder-first-r1 "R1 of the first chip as a line at 15.5 kHz, printed" -body {
    set part [dict get [::ammos::passives::draw [first_chip] [table]] R1]
    set omega [expr {2.0 * acos(-1.0) * 15.5e3}]
    lassign [::ammos::passives::ladder [dict get $part value] [dict get $part body] [dict get $part count] \
        [list 0.0 $omega]] transfer
    set resistance [expr {1.0 / [lindex $transfer 0]}]
    set capacitance [expr {[lindex $transfer 1] / $omega}]
    puts [format "R1 line at 15.5 kHz: %.4f MOhm in parallel with %.4f pF" \
        [expr {$resistance / 1e6}] [expr {$capacitance * 1e12}]]
    list [format %.2f [expr {$resistance / 1e6}]] [format %.3f [expr {$capacitance * 1e12}]]
} -result {9.31 -0.274}

test passives-ladder-bare "segments without body capacitance are a plain resistor" -body {
    lassign [::ammos::passives::ladder 84358.5 0.0 2 {-50.0 95000.0}] transfer own
    list [expr {[complex_miss $transfer [list [expr {1.0 / 84358.5}] 0.0]] < 1e-12}] \
        [expr {[complex_miss $own [list [expr {1.0 / 84358.5}] 0.0]] < 1e-12}]
} -result {1 1}

# A line a thousand times C1 leaves only a real root near the start
test passives-resonance-no-pair "a stage without a resonator pair is refused" -body {
    refusal {::ammos::passives::resonance {R1 1e6 R3 1e4 C1 9.91e-12 C2 1e-11 body1 1e-8 count1 100 body3 0.0 count3 1}}
} -match glob -result {AMMOS PASSIVES q: *no resonator pole near 1.599e+05 Hz*}

# Without body capacitance the pole search gives the lumped formula's Q
test passives-resonance-lumped "the pole search matches the lumped Q of the hand case" -body {
    set stage {R1 1e6 R3 1e4 C1 9.91e-12 C2 1e-11 body1 0.0 count1 100 body3 0.0 count3 1}
    set found [::ammos::passives::resonance $stage]
    list [format %.3f [dict get $found q]] \
        [format %.4f [expr {[dict get $found frequency] * 2.0 * acos(-1.0) * 9.9549e-7}]]
} -result {99.549 1.0000}

test passives-first-segments "resistors are equal segments on the 5 nm grid" -body {
    set drawn [::ammos::passives::draw [first_chip] [table]]
    set result {}
    foreach name {Ri R1 R3 R4} {
        set nm [expr {[dict get $drawn $name length] * 1e9}]
        if {abs($nm - 5 * round($nm / 5)) > 1e-6 || [dict get $drawn $name count] < 1} {
            lappend result $name
        }
    }
    set result
} -result {}

test passives-first-trim "C1 is whole units plus one trim on the 5 nm grid" -body {
    set drawn [::ammos::passives::draw [first_chip] [table]]
    set c1 [dict get $drawn C1]
    set c2 [dict get $drawn C2]
    set nm {}
    foreach size [list [dict get $c1 trim width] [dict get $c1 trim length]] {
        lappend nm [expr {abs($size * 1e9 - 5 * round($size * 1e9 / 5)) < 1e-6}]
    }
    list [expr {[dict get $c1 width] == [dict get $c2 width]}] $nm \
        [expr {abs([dict get $c2 width] - 20e-6) < 1e-6 && abs([dict get $c2 length] - 20e-6) < 1e-6}]
} -result {1 {1 1} 1}

test passives-first-device "every resistor of the first chip is drawn in the kit's network resistor" -body {
    set drawn [::ammos::passives::draw [first_chip] [table]]
    set result {}
    foreach name {Ri R1 R3 R4} {
        lappend result $name [dict get $drawn $name device] [dict get $drawn $name width]
    }
    list [::ammos::kit::network_resistor] $result
} -result {rppd {Ri rppd 2e-6 R1 rppd 0.5e-6 R3 rppd 0.5e-6 R4 rppd 0.5e-6}}

# One resistor by hand from the tt line of rppd at 0.5 um: rate 507812552.5 Ohm/m,
# ends 140.0012801 Ohm. For 100 kOhm a 100 um segment gives 50921.3 Ohm, so two
# segments of (50000 - 140.0013) / 507812552.5 = 98.1858 um, 98.185 um on the
# 5 nm grid, drawn as 2 x (507812552.5 x 98.185e-6 + 140.0013) = 99999.15 Ohm.
# Body: 2 x (9.5e-11 x 98.185e-6 + 1.067e-16) = 18.869 fF.
# R1 and C1 scaled against each other keep f0; at about 1.935 times the earlier
# chip's R1 (18.0 MOhm) its line at f0 conducts half of 1/R1
proc scaled_r1 {factor} {
    set components [first_chip]
    dict set components R1 [expr {[dict get $components R1] * $factor}]
    dict set components C1 [expr {[dict get $components C1] / $factor}]
    return $components
}

test passives-line-just-short "an R1 line just short of the half-conductance limit is drawn" -body {
    set part [::ammos::passives::draw_line [table] rppd R1 [scaled_r1 1.92]]
    puts [format "R1 x1.92: aimed %.4g Ohm for %.4g Ohm" [dict get $part aim] [dict get $part exact]]
    expr {[dict get $part aim] < [dict get $part exact]}
} -result 1

test passives-line-just-past "an R1 line just past the half-conductance limit is refused" -body {
    refusal {::ammos::passives::draw_line [table] rppd R1 [scaled_r1 1.95]}
} -match glob -result {AMMOS PASSIVES draw: passives draw: R1 = * Ohm: its rppd line conducts only 0.49? of 1/R1 at f0, too long*}

test passives-draw-rppd-hand "a 100 kOhm R3 in rppd matches the hand drawing" -body {
    set part [::ammos::passives::draw_resistor [table] rppd R3 100e3]
    list [dict get $part device] [dict get $part width] [dict get $part count] \
        [format %.3f [expr {[dict get $part length] * 1e6}]] [format %.2f [dict get $part value]] \
        [format %.3f [expr {[dict get $part body] * 1e15}]]
} -result {rppd 0.5e-6 2 98.185 99999.15 18.869}

# Segments just either side of each device's shortest, from the tt lines: rppd
# 0.495 and 0.505 um at 0.5 um wide (391.37 and 396.45 Ohm), rhigh 0.955 and
# 0.965 um at 1 um wide (1571.74 and 1586.52 Ohm)
test passives-draw-shortest "segments just under each device's shortest are refused, just over are not" -body {
    set result {}
    foreach {device short long} {rppd 391.37 396.45 rhigh 1571.74 1586.52} {
        lappend result [refusal {::ammos::passives::draw_resistor [table] $device R3 $short}] \
            [format %.3f [expr {[dict get [::ammos::passives::draw_resistor [table] $device R3 $long] length] * 1e6}]]
    }
    set result
} -match glob -result {{AMMOS PASSIVES draw: *R3 = 391.37 Ohm needs rppd segments of 0.495 um, shorter than 0.500 um} 0.505 {AMMOS PASSIVES draw: *R3 = 1571.74 Ohm needs rhigh segments of 0.955 um, shorter than 0.960 um} 0.965}

test passives-draw-rhigh "the first chip drawn in rhigh keeps rhigh's widths" -body {
    set drawn [::ammos::passives::draw [first_chip] [table] rhigh]
    set result {}
    foreach name {Ri R1 R3 R4} {
        lappend result $name [dict get $drawn $name device] [dict get $drawn $name width]
    }
    set result
} -result {Ri rhigh 2e-6 R1 rhigh 1e-6 R3 rhigh 1e-6 R4 rhigh 1e-6}

test passives-draw-nodevice "a network resistor that Ammos cannot draw is refused" -body {
    list [refusal {::ammos::passives::draw [first_chip] [table] nodevice}] \
        [refusal {::ammos::passives::corners [first_chip] [table] nodevice}]
} -result [lrepeat 2 {AMMOS PASSIVES device: passives device: 'nodevice' is not a network resistor Ammos can draw; allowed are rhigh, rppd}]

test passives-fact-nodevice "a kit fact naming an unknown network resistor is refused" -body {
    with_network_resistor nodevice {
        refusal {::ammos::passives::draw [first_chip] [table]}
    }
} -result {AMMOS PASSIVES device: passives device: kit facts of ihp-sg13g2: network_resistor 'nodevice' is not a device Ammos can draw; allowed are rhigh, rppd}

# Passive Q by hand: R1 = 1 MOhm, R3 = 10 kOhm, C2 = 10 pF, C1 = 9.91 pF.
# R1 R3 C1 C2 = 1e6 * 1e4 * 9.91e-12 * 1e-11 = 9.91e-13 s^2, root 9.9549e-7 s.
# R1 C1 + R3 C2 - R1 C2 = 9.91e-6 + 1e-7 - 1e-5 = 1.0e-8 s, so Q = 99.549.
test passives-q-hand "passive Q of one case by hand" -body {
    format %.3f [::ammos::passives::q 1e6 1e4 9.91e-12 1e-11]
} -result 99.549

test passives-q-lossless "a zero middle term gives an infinite Q, which passes" -body {
    set q [::ammos::passives::q 2.0 1.0 1.0 2.0]
    list $q [::ammos::passives::check_q $q]
} -result {Inf Inf}

# C1 = 9.910055 pF gives Q = 99.0, C1 = 9.909856 pF gives Q = 101.0
test passives-q-99 "a Q of 99 is refused with the Q in the message" -body {
    refusal {::ammos::passives::check_q [::ammos::passives::q 1e6 1e4 9.910055e-12 1e-11]}
} -match glob -result {AMMOS PASSIVES q: *passive Q of the drawn set is 99.00, below 100}

test passives-q-101 "a Q of 101 passes" -body {
    format %.2f [::ammos::passives::check_q [::ammos::passives::q 1e6 1e4 9.909856e-12 1e-11]]
} -result 101.00

test passives-q-negative "a negative Q is refused" -body {
    refusal {::ammos::passives::check_q [::ammos::passives::q 1e6 1e4 9.89e-12 1e-11]}
} -match glob -result {AMMOS PASSIVES q: *passive Q of the drawn set is -99.4*, negative*}

test passives-q-large-negative "a negative Q of large magnitude is refused" -body {
    refusal {::ammos::passives::check_q -5000}
} -match glob -result {AMMOS PASSIVES q: *-5000.00, negative*}

test passives-draw-q-99 "draw refuses a set whose C1 leaves Q near 99" -body {
    refusal {draw_at_q 99.0}
} -match glob -result {AMMOS PASSIVES q: *passive Q of the drawn set is 99.*, below 100}

test passives-draw-q-101 "draw accepts a set whose C1 leaves Q near 101" -body {
    set q [::ammos::passives::passive_q [draw_at_q 101.0]]
    expr {$q > 100 && $q < 102}
} -result 1

test passives-draw-q-negative "draw refuses a set with C1 0.1 % low" -body {
    set components [first_chip]
    dict set components C1 [expr {[dict get $components C1] * 0.999}]
    refusal {::ammos::passives::draw $components [table]}
} -match glob -result {AMMOS PASSIVES q: *negative*}

test passives-missing-component "a missing component is refused" -body {
    refusal {::ammos::passives::draw [dict remove [first_chip] R3] [table]}
} -result {AMMOS PASSIVES components: passives components: missing R3}

test passives-garbled-component "a component that is not a number is refused" -body {
    set components [first_chip]
    dict set components C2 11.6pF
    refusal {::ammos::passives::draw $components [table]}
} -result {AMMOS PASSIVES components: passives components: C2 = '11.6pF' is not a positive number}

# Unit table
test passives-table-read "the committed table has every corner" -body {
    lsort [dict keys [table]]
} -result {ff_cold ff_hot fs sf ss_cold ss_hot tt}

test passives-table-missing-file "a missing table is refused" -body {
    refusal {::ammos::passives::read [file join [temporaryDirectory] no_units.tcl]}
} -match glob -result {AMMOS PASSIVES table: *no_units.tcl: cannot read the unit table}

foreach {name script expected} {
    missing_entry {
        lreplace $lines [line_index $lines ss_hot cap_cmim] [line_index $lines ss_hot cap_cmim]
    } {*no cap_cmim entry for corner ss_hot}
    missing_width {
        set index [line_index $lines ff_hot rhigh 1e-6]
        lreplace $lines $index $index
    } {*no rhigh entry at width 1e-6 m for corner ff_hot}
    missing_rppd_width {
        set index [line_index $lines ss_hot rppd 2e-6]
        lreplace $lines $index $index
    } {*no rppd entry at width 2e-6 m for corner ss_hot}
    garbled_number {
        set index [line_index $lines tt rhigh 2e-6]
        lset lines $index [lreplace [lindex $lines $index] 3 3 708.3k]
    } {*.tcl:*: '708.3k' is not a finite decimal number}
    infinite_ends {
        set index [line_index $lines tt rhigh 1e-6]
        lset lines $index [lreplace [lindex $lines $index] 4 4 Inf]
    } {*.tcl:*: 'Inf' is not a finite decimal number}
    overflow_ends {
        set index [line_index $lines ff_cold rppd]
        lset lines $index [lreplace [lindex $lines $index] 4 4 1e400]
    } {*.tcl:*: '1e400' is not a finite decimal number}
    hex_ends {
        set index [line_index $lines tt rhigh 1e-6]
        lset lines $index [lreplace [lindex $lines $index] 4 4 0x10]
    } {*.tcl:*: '0x10' is not a finite decimal number}
    nan_perimeter {
        set index [line_index $lines ss_hot cap_cmim]
        lset lines $index [lreplace [lindex $lines $index] 3 3 NaN]
    } {*.tcl:*: 'NaN' is not a finite decimal number}
    nan_rate {
        set index [line_index $lines ss_hot rppd]
        lset lines $index [lreplace [lindex $lines $index] 3 3 NaN]
    } {*.tcl:*: 'NaN' is not a finite decimal number}
    short_line {
        set index [line_index $lines tt rppd]
        lset lines $index [lrange [lindex $lines $index] 0 3]
    } {*.tcl:*: rppd needs width, rate, ends, body rate and body ends}
    no_body {
        set index [line_index $lines ss_cold rhigh 1e-6]
        lset lines $index [lrange [lindex $lines $index] 0 4]
    } {*.tcl:*: rhigh needs width, rate, ends, body rate and body ends}
    long_line {
        set index [line_index $lines ff_hot rppd 2e-6]
        lset lines $index [concat [lindex $lines $index] 1e-16]
    } {*.tcl:*: rppd needs width, rate, ends, body rate and body ends}
    garbled_body {
        set index [line_index $lines tt rppd 0.5e-6]
        lset lines $index [lreplace [lindex $lines $index] 5 5 0.095f]
    } {*.tcl:*: '0.095f' is not a finite decimal number}
    zero_body_rate {
        set index [line_index $lines ss_hot rppd 0.5e-6]
        lset lines $index [lreplace [lindex $lines $index] 5 5 0]
    } {*.tcl:*: body_rate 0 is not positive}
    negative_body_ends {
        set index [line_index $lines tt rhigh 2e-6]
        lset lines $index [lreplace [lindex $lines $index] 6 6 -1e-19]
    } {*.tcl:*: body_ends -1e-19 is negative}
    unknown_corner {
        lappend lines "nocorner cap_cmim 0.0015 4e-11"
    } {*.tcl:*: unknown corner 'nocorner'}
    unknown_device {
        lappend lines "tt rsil 0.5e-6 1e7 10 9.5e-11 1e-16"
    } {*.tcl:*: unknown device 'rsil'}
    unknown_width {
        lappend lines "tt rhigh 3e-6 4e8 50 3.2e-10 4e-16"
    } {*.tcl:*: rhigh width 3e-6 m is not one of*}
    duplicate {
        lappend lines [lindex $lines [line_index $lines tt cap_cmim]]
    } {*.tcl:*: duplicate entry for tt cap_cmim}
    unbalanced {
        lappend lines "tt cap_cmim \{0.0015 4e-11"
    } {*.tcl:*: cannot read*}
    swapped_ss_ff {
        swap $lines {ss_cold rhigh 1e-6} {ff_hot rhigh 1e-6}
    } {*rhigh rate at 1e-6 m is not ordered ss_cold > ss_hot > tt > ff_cold > ff_hot*}
    swapped_cold_hot {
        swap $lines {ss_cold rhigh 2e-6} {ss_hot rhigh 2e-6}
    } {*rhigh rate at 2e-6 m is not ordered*}
    swapped_rppd_cold_hot {
        swap $lines {ss_cold rppd 0.5e-6} {ss_hot rppd 0.5e-6}
    } {*rppd rate at 0.5e-6 m is not ordered ss_hot > ss_cold > tt > ff_hot > ff_cold*}
    swapped_rppd_ff {
        swap $lines {ff_cold rppd 2e-6} {ff_hot rppd 2e-6}
    } {*rppd rate at 2e-6 m is not ordered*}
    swapped_cap {
        swap $lines {ss_cold cap_cmim} {ff_cold cap_cmim}
    } {*cap_cmim area is not ordered*}
    sf_not_typical {
        swap $lines {sf rppd} {ss_cold rppd}
    } {*rppd rate at 0.5e-6 m at sf is *, not the typical*}
} {
    test passives-table-$name "table case $name is refused" -body {
        refusal {::ammos::passives::read [table_variant $name $script]}
    } -match glob -result "AMMOS PASSIVES table: $expected"
}

test passives-table-no-substitution "a command in the table never runs" -body {
    set here [pwd]
    cd [makeDirectory injection]
    set path [table_variant command {lappend lines {tt [exec touch passives_injection] 1 2}}]
    catch {::ammos::passives::read $path}
    set ran [file exists passives_injection]
    cd $here
    set ran
} -result 0

# Corners
test passives-corners-direction "slow corners are slower and fast ones faster than typical" -body {
    set corners [::ammos::passives::corners [first_chip] [table]]
    puts [format "%-8s %-10s %s" corner f0 ratio]
    dict for {corner values} $corners {
        puts [format "%-8s %-10.1f %.4f" $corner [dict get $values f0] [dict get $values ratio]]
    }
    set result {}
    foreach corner {ss_cold ss_hot ff_cold ff_hot} {
        lappend result [expr {[dict get $corners $corner ratio] < 1}]
    }
    set result
} -result {1 1 0 0}

# Printed for the table of time-constant factors in the resonator document
test passives-corners-factors "time-constant factor R C / (R C at tt) of both devices, printed" -body {
    puts [format "%-8s %-7s %s" corner rhigh rppd]
    set factors {}
    foreach corner $::ammos::passives::corner_names {
        set line {}
        foreach device {rhigh rppd} {
            set values [dict get [::ammos::passives::corners [first_chip] [table] $device] $corner]
            lappend line [format %.3f [expr {[dict get $values resistor] * [dict get $values capacitor]}]]
        }
        puts [format "%-8s %-7s %s" $corner {*}$line]
        lappend factors $line
    }
    lrange $factors 0 4
} -result {{1.000 1.000} {1.599 1.198} {1.202 1.224} {0.785 0.802} {0.590 0.819}}

# By hand from the kit's model cards: rhigh sheet 1700/1360 at wcs and
# 1020/1360 at bcs, with tc1 -2300e-6 and tc2 2.1e-6 per K; cap_cmim area 1.1
# and 0.9 times typical, with tc1 3.6e-6 and tc2 2e-9 per K.
# ss_cold, dT = -67 K: rate 1.25 * 1.1635269 = 1.4544086, area 1.1 * 0.9997678 = 1.0997446,
# ratio 1 / (1.4544086 * 1.0997446) = 0.625204.
# ff_hot, dT = 58 K: rate 0.75 * 0.8736644 = 0.6552483, area 0.9 * 1.0002155 = 0.9001940,
# ratio 1 / (0.6552483 * 0.9001940) = 1.695346.
test passives-corners-hand "rhigh corner ratios match the model cards by hand" -body {
    set corners [::ammos::passives::corners [first_chip] [table] rhigh]
    list [format %.4f [dict get $corners ss_cold ratio]] [format %.4f [dict get $corners ff_hot ratio]]
} -result {0.6252 1.6953}

# rppd by hand: sheet 286/260 at wcs and 234/260 at bcs, with tc1 170e-6 and
# tc2 0.4e-6 per K.
# ss_hot, dT = 58 K: rate 1.1 * 1.0112056 = 1.1123262, area 1.1 * 1.0002155 = 1.1002371,
# ratio 1 / (1.1123262 * 1.1002371) = 0.817112.
# ff_cold, dT = -67 K: rate 0.9 * 0.9904056 = 0.8913650, area 0.9 * 0.9997678 = 0.8997910,
# ratio 1 / (0.8913650 * 0.8997910) = 1.246817.
test passives-corners-hand-rppd "rppd corner ratios match the model cards by hand" -body {
    set corners [::ammos::passives::corners [first_chip] [table] rppd]
    list [format %.4f [dict get $corners ss_hot ratio]] [format %.4f [dict get $corners ff_cold ratio]]
} -result {0.8171 1.2468}

# Resistor ratios by hand as above: rppd 1.1 * 0.9904056 = 1.0894462 at ss_cold
# and 0.8913650 at ff_cold, rhigh 1.4544086 at ss_cold
test passives-corners-follow-fact "the corner ratios follow the kit's network resistor" -body {
    set result {}
    foreach device {rppd rhigh} {
        set corners [with_network_resistor $device {::ammos::passives::corners [first_chip] [table]}]
        set line [list $device]
        foreach corner {ss_cold ff_cold} {
            lappend line [format %.4f [dict get $corners $corner resistor]]
        }
        puts "network resistor $line"
        lappend result $line
    }
    set result
} -result {{rppd 1.0894 0.8914} {rhigh 1.4544 0.8726}}

test passives-corners-order "f0 follows each device's corner order" -body {
    set result {}
    foreach {device order} {
        rhigh {ss_cold ss_hot tt ff_cold ff_hot}
        rppd  {ss_hot ss_cold tt ff_hot ff_cold}
    } {
        set corners [::ammos::passives::corners [first_chip] [table] $device]
        set ratios {}
        foreach corner $order {
            lappend ratios [dict get $corners $corner ratio]
        }
        lappend result [expr {$ratios eq [lsort -real $ratios] && [llength [lsort -unique -real $ratios]] == 5}]
    }
    set result
} -result {1 1}

test passives-corners-typical "f0 at tt is that of the exact components" -body {
    set components [first_chip]
    dict with components {}
    set f0 [expr {1.0 / (2.0 * acos(-1.0) * sqrt($R1 * $R3 * $C1 * $C2))}]
    set corners [::ammos::passives::corners $components [table]]
    expr {abs([dict get $corners tt f0] / $f0 - 1.0) < 1e-12}
} -result 1

test passives-corners-swapped "a swapped table is noticed before corners are computed" -body {
    set path [table_variant corners_swapped {swap $lines {ss_cold cap_cmim} {ff_hot cap_cmim}}]
    refusal {::ammos::passives::corners [first_chip] [::ammos::passives::read $path]}
} -match glob -result {AMMOS PASSIVES table: *cap_cmim area is not ordered*}

cleanupTests
