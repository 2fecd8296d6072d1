# CMFB detector and cascode leg tests
package require tcltest 2.5
namespace import ::tcltest::*

set home [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $home ammos]
package require ammos
if {[info commands ::ammos::gmid::read] eq ""} {
    source [file join $home ammos gmid.tcl]
}
namespace eval ::detector_test {
    variable globals [info globals]
    variable first [file join $::home specs mems_mic_20k.spec]
    variable corners {tt ss_cold ss_hot ff_cold ff_hot sf fs}
}

proc detector_tables {} {
    if {![info exists ::detector_test::tables]} {
        set ::detector_test::tables [::ammos::gmid::read]
    }
    return $::detector_test::tables
}

# Design swing of the first chip with an ideal OA1, V differential peak, as
# in tests/ota.test
proc detector_swing {} {
    return 0.2273
}

# Sizing of the first chip, made once
proc detector_sizes {} {
    if {![info exists ::detector_test::sizes]} {
        puts "detector.test: sizing the first chip"
        set spec [::ammos::spec::read $::detector_test::first]
        set loopfilter [::ammos::loopfilter::run $spec]
        dict set loopfilter corners [::ammos::passives::corners [dict get $loopfilter components] \
            [::ammos::passives::read]]
        set ::detector_test::sizes [::ammos::ota::sizes $spec $loopfilter [detector_tables] [detector_swing]]
    }
    return $::detector_test::sizes
}

# Error code and message of a script, or "accepted" and its result
proc detector_refusal {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return [list accepted $message]
    }
    return [list [lrange [dict get $options -errorcode] 0 2] $message]
}

proc detector_choice {key} {
    return [dict get $::ammos::ota::choice $key]
}

# Range the sizing must keep at every corner, V differential
proc detector_needed {} {
    expr {[detector_choice range_reserve] * [detector_choice swing_factor] * [detector_swing]}
}

# rppd rate of each corner against tt, as the degeneration search scales its line
proc detector_ratios {} {
    set width [detector_choice rz_width]
    set ratios [dict create]
    foreach corner $::detector_test::corners {
        dict set ratios $corner [expr {[dict get [::ammos::ota::rppd_entry $corner $width] rate]
            / [dict get [::ammos::ota::rppd_entry tt $width] rate]}]
    }
    return $ratios
}

# Incremental gm of a pair at an input, as a fraction of its gm at rest
proc detector_gm_ratio {corner resistance input} {
    set sizes [detector_sizes]
    set params [dict get $sizes cmpair]
    set unit [expr {[dict get $sizes ibias] / 2.0 * [::ammos::ota::rppd_factor $corner]}]
    set rest [dict get [::ammos::ota::pair_state [detector_tables] $corner $params $unit $resistance 0.0] gm]
    set steer [::ammos::ota::steering [detector_tables] $corner $params $unit $resistance $input]
    set gm [dict get [::ammos::ota::pair_state [detector_tables] $corner $params $unit $resistance $steer] gm]
    return [expr {$gm / $rest}]
}

# Range check

puts "detector.test: range check"

test detector-check-limit "a range just short of 1.25 times the swing is refused, just above it is accepted" -body {
    set swing 0.2
    set needed [expr {[detector_choice swing_factor] * $swing}]
    list [lindex [detector_refusal {::ammos::ota::check_range [list corners [list tt [expr {$needed * (1 - 1e-6)}]]] $swing}] 0] \
        [lindex [detector_refusal {::ammos::ota::check_range [list corners [list tt [expr {$needed * (1 + 1e-6)}]]] $swing}] 0]
} -result {{AMMOS SIZE detector} accepted}

test detector-check-first-chip "the first chip's ranges against a swing just above and just below their limit" -body {
    set ranges [::ammos::ota::detector_ranges [detector_sizes] [detector_tables]]
    set least [tcl::mathfunc::min {*}[dict values [dict get $ranges corners]]]
    set limit [expr {$least / [detector_choice swing_factor]}]
    puts "detector.test: least range [format %.4f $least] V, so the swing may reach [format %.4f $limit] V"
    set refused [detector_refusal {::ammos::ota::check_range $ranges [expr {$limit * (1 + 1e-6)}]}]
    set accepted [detector_refusal {::ammos::ota::check_range $ranges [expr {$limit * (1 - 1e-6)}]}]
    list [lindex $refused 0] [string match "* at ss_cold, *" [lindex $refused 1]] \
        [lindex $accepted 0] [lindex $accepted 1 0]
} -result {{AMMOS SIZE detector} 1 accepted ss_cold}

test detector-check-order "the least of unequal ranges is refused by its own corner in both orders" -body {
    set result {}
    foreach corners {{tt 0.40 ss_cold 0.30} {ss_cold 0.30 tt 0.40}} {
        lassign [detector_refusal {::ammos::ota::check_range [list corners $corners] 0.28}] code message
        lappend result $code [regexp {linear over 0\.300 V at ss_cold,} $message]
    }
    set result
} -result {{AMMOS SIZE detector} 1 {AMMOS SIZE detector} 1}

test detector-check-order-accepted "an accepted check returns the least corner in both orders" -body {
    list [::ammos::ota::check_range {corners {tt 0.40 ss_cold 0.30}} 0.2] \
        [::ammos::ota::check_range {corners {ss_cold 0.30 tt 0.40}} 0.2]
} -result {{ss_cold 0.30} {ss_cold 0.30}}

test detector-check-garbled "a range that is not a number is refused and named" -body {
    set result {}
    foreach range {0.3x {} 0,33} {
        lassign [detector_refusal {::ammos::ota::check_range [list corners [list tt 0.4 ss_hot $range]] 0.2}] code message
        lappend result $code [string match "*at ss_hot*" $message]
    }
    set result
} -result {{AMMOS SIZE detector} 1 {AMMOS SIZE detector} 1 {AMMOS SIZE detector} 1}

test detector-check-nonfinite "a range of NaN, Inf, 1e400, hexadecimal or padded is refused at its corner" -body {
    set result {}
    foreach range {NaN Inf 1e400 0x10 { 0.3}} {
        lassign [detector_refusal {::ammos::ota::check_range [list corners [list tt 0.4 ss_hot $range]] 0.2}] code message
        lappend result [expr {$code eq {AMMOS SIZE detector} && [string match "*at ss_hot*" $message]}]
    }
    set result
} -result {1 1 1 1 1}

test detector-check-missing "a missing or empty corners entry is refused" -body {
    set result {}
    foreach ranges {{criterion {gm at 0.8}} {corners {}} {corners}} {
        lappend result [lindex [detector_refusal {::ammos::ota::check_range $ranges 0.2}] 0]
    }
    set result
} -result [lrepeat 3 {AMMOS SIZE detector}]

test detector-check-odd "a corners entry of a corner without its range is refused" -body {
    lindex [detector_refusal {::ammos::ota::check_range {corners {tt}} 0.2}] 0
} -result {AMMOS SIZE detector}

test detector-check-swing "a swing that is not a positive number is refused" -body {
    set result {}
    foreach swing {0 -0.2 0.0 abc {} NaN} {
        lappend result [lindex [detector_refusal {::ammos::ota::check_range {corners {tt 0.4}} $swing}] 0]
    }
    set result
} -result [lrepeat 6 {AMMOS SIZE detector}]

test detector-least-order "the least of unequal values in both orders and in the middle" -body {
    list [lindex [::ammos::ota::least {{tt 0.331} {ss_cold 0.313} {ff_hot 0.353}}] 0] \
        [lindex [::ammos::ota::least {{ff_hot 0.353} {tt 0.331} {ss_cold 0.313}}] 0] \
        [lindex [::ammos::ota::least {{ss_cold 0.313} {ff_hot 0.353} {tt 0.331}}] 0] \
        [lindex [::ammos::ota::least {{a 2e-3} {b -1e-3}}] 0] \
        [lindex [::ammos::ota::least {{b -1e-3} {a 2e-3}}] 0]
} -result {ss_cold ss_cold ss_cold b b}

# Degeneration line

puts "detector.test: degeneration line"

test detector-line-every-corner "the drawn line keeps the range at every corner" -body {
    set needed [detector_needed]
    set short {}
    foreach corner $::detector_test::corners {
        set range [::ammos::ota::detector_range [detector_sizes] [detector_tables] $corner]
        puts [format "detector.test: %-7s range %.4f V, needed %.4f V" $corner $range $needed]
        if {!($range >= $needed)} {
            lappend short $corner
        }
    }
    set short
} -result {}

test detector-line-shorter "a line 10 % shorter than the drawn one misses the range at some corner" -body {
    set needed [detector_needed]
    set short {}
    foreach corner $::detector_test::corners {
        set line [::ammos::ota::line_value [dict get [detector_sizes] rdeg] $corner]
        set range [::ammos::ota::detector_range [detector_sizes] [detector_tables] $corner [expr {0.9 * $line}]]
        if {$range < $needed} {
            lappend short $corner
        }
    }
    puts "detector.test: a line 10 % shorter misses at: $short"
    expr {[llength $short] > 0}
} -result 1

test detector-line-least "the search's line meets the range and one 0.5 % shorter does not" -body {
    set found [::ammos::ota::degeneration [detector_sizes] [detector_tables]]
    set short [list ::ammos::ota::range_short [detector_sizes] [detector_tables] [detector_ratios] [detector_needed]]
    puts "detector.test: least line [format %.0f $found] Ohm at tt"
    list [{*}$short $found] [{*}$short [expr {$found / 1.005}]]
} -result {0 1}

test detector-line-drawn "the drawn line is not shorter than the search's" -body {
    set found [::ammos::ota::degeneration [detector_sizes] [detector_tables]]
    set drawn [::ammos::ota::line_value [dict get [detector_sizes] rdeg] tt]
    expr {$drawn >= $found && $drawn < 1.01 * $found}
} -result 1

# The range is differential at the outputs, so each pair sees half of it
test detector-range-criterion "the gm of a pair at half the range is 0.8 of its gm at rest" -body {
    set result {}
    foreach corner {tt ss_cold ff_hot} {
        set sizes [detector_sizes]
        set line [::ammos::ota::line_value [dict get $sizes rdeg] $corner]
        set range [::ammos::ota::detector_range $sizes [detector_tables] $corner]
        set at [detector_gm_ratio $corner $line [expr {$range / 2.0}]]
        set past [detector_gm_ratio $corner $line [expr {1.05 * $range / 2.0}]]
        puts [format "detector.test: %-7s gm ratio %.4f at %.4f V per pair, %.4f 5 %% past it" $corner $at [expr {$range / 2.0}] $past]
        lappend result [expr {abs($at - [detector_choice linearity]) < 0.005 && $past < [detector_choice linearity]}]
    }
    set result
} -result {1 1 1}

# Cascode leg

puts "detector.test: cascode leg"

# Margins of M9 and M7 at the swing's low output, from the sizing's operating
# point with the leg's line scaled by a factor
proc detector_leg_margins {corner {scale 1.0}} {
    set sizes [detector_sizes]
    set point [::ammos::ota::operating_point $sizes [detector_tables] $corner]
    set devices [dict get $point devices]
    set line [::ammos::ota::line_value [dict get $sizes rleg] $corner]
    set source [expr {[dict get $point currents leg] * $line * $scale
        + [dict get $devices MB1 vgs] - [dict get $devices M7 vgs]}]
    set low [expr {[dict get $sizes operating output_cm]
        - [detector_choice swing_factor] * [detector_swing] / 2.0}]
    set casc [dict get $sizes casc]
    set m7 [::ammos::ota::operate [detector_tables] M7 nmos $corner [dict get $casc l] \
        [::ammos::ota::width $casc] [dict get $point currents sink] [expr {$low - $source}]]
    list [expr {$source - [dict get $devices M9 vdsat]}] [expr {$low - $source - [dict get $m7 vdsat]}] $source
}

test detector-leg-margins "the leg leaves M9 and M7 their 50 mV at the low output at every corner" -body {
    set headroom [detector_choice headroom]
    set short {}
    foreach corner $::detector_test::corners {
        lassign [detector_leg_margins $corner] sink casc source
        puts [format "detector.test: %-7s cascode source %.3f V, M9 margin %.1f mV, M7 margin %.1f mV" \
            $corner $source [expr {$sink * 1e3}] [expr {$casc * 1e3}]]
        if {!($sink >= $headroom)} {
            lappend short "M9 at $corner"
        }
        if {!($casc >= $headroom)} {
            lappend short "M7 at $corner"
        }
    }
    set short
} -result {}

test detector-leg-centred "a leg line 5 % longer or shorter leaves a smaller worst margin" -body {
    set worst {}
    foreach scale {1.0 1.05 0.95} {
        set least Inf
        foreach corner $::detector_test::corners {
            lassign [detector_leg_margins $corner $scale] sink casc
            set least [expr {min($least, $sink, $casc)}]
        }
        lappend worst $least
    }
    puts [format "detector.test: worst leg margin %.1f mV drawn, %.1f mV 5 %% longer, %.1f mV 5 %% shorter" \
        {*}[lmap value $worst {expr {$value * 1e3}}]]
    lassign $worst drawn longer shorter
    expr {$longer < $drawn && $shorter < $drawn}
} -result 1

# Drop the globals that the test bodies set, because the test files share one
# interpreter and a later file may lappend to a name used here
apply {{} {
    foreach name [info globals] {
        if {$name ni $::detector_test::globals} {
            unset -nocomplain ::$name
        }
    }
}}

cleanupTests
