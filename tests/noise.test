# Input noise tests
package require tcltest 2.5
namespace import ::tcltest::*

set home [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $home ammos]
package require ammos
foreach {part command} {loopfilter run noise terms} {
    if {[info commands ::ammos::${part}::$command] eq ""} {
        source [file join $home ammos $part.tcl]
    }
}

# Helpers live in their own namespace, because every test file shares one interpreter.
namespace eval ::noise_test {
    variable home $::home

    # Stand-in for OA1's noise entry: 3.5 uV rms over 20 Hz to 20 kHz
    variable opamp {thermal 1e-16 kf_eff 1.484e-12 rms 3.5e-6}
}

proc ::noise_test::report {text} {
    puts "    $text"
}

proc ::noise_test::spec {} {
    variable home
    variable spec
    if {![info exists spec]} {
        set spec [::ammos::spec::read [file join $home tests cases ntf earlier.spec]]
    }
    return $spec
}

proc ::noise_test::chip {} {
    variable chip
    if {![info exists chip]} {
        set chip [::ammos::loopfilter::run [spec]]
    }
    return $chip
}

proc ::noise_test::with {name value} {
    set chip [chip]
    dict set chip components $name $value
    return $chip
}

proc ::noise_test::refusal {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return accepted
    }
    return "[lrange [dict get $options -errorcode] 0 1]: $message"
}

proc ::noise_test::microvolts {terms} {
    set result {}
    dict for {name value} $terms {
        lappend result $name [format %.3f [expr {$value * 1e6}]]
    }
    return $result
}

# Resistor terms

# 8 k T R B = 8 * 1.380649e-23 * 300.15 * 47000 * 19980 = 3.1132e-11 V2, so 5.580 uV
test noise-ri-47k "Ri = 47 kOhm over 20 Hz to 20 kHz gives 5.58 uV, 5.6 uV to two digits" -body {
    set terms [::ammos::noise::terms [noise_test::spec] [noise_test::with Ri 47000.0] $noise_test::opamp]
    noise_test::report "Ri term [format %.4f [expr {[dict get $terms Ri] * 1e6}]] uV"
    list [format %.3f [expr {[dict get $terms Ri] * 1e6}]] [format %.1f [expr {[dict get $terms Ri] * 1e6}]]
} -result {5.580 5.6}

# The mapping sizes Ri from the 5.6 uV budget (47344.4 Ohm). R1 injects
# 4kT/R1 into each virtual ground, so its term is sqrt(8kT Ri^2/R1 B) with
# Ri^2/R1 = 240.775 Ohm: 0.3994 uV. R3 drives its voltage through the C2 branch,
# which gives 8kT (Ri^2/R3) (B - (atan(a fh) - atan(a fl))/a) with
# a = 2 pi R3 C2 = 6.16928e-6 s, a bracket of 100.576 Hz and 0.2977 uV.
test noise-first-chip "the first chip's terms are Ri 5.600, R1 0.399 and R3 0.298 uV" -body {
    set terms [::ammos::noise::terms [noise_test::spec] [noise_test::chip] $noise_test::opamp]
    noise_test::report "terms in uV: [noise_test::microvolts $terms]"
    dict remove [noise_test::microvolts $terms] OA1 total
} -result {Ri 5.600 R1 0.399 R3 0.298}

test noise-r3-closed-form "the R3 integral equals its closed form within 1e-6" -body {
    set chip [noise_test::chip]
    set terms [::ammos::noise::terms [noise_test::spec] $chip $noise_test::opamp]
    dict with chip components {}
    set a [expr {2.0 * acos(-1.0) * $R3 * $C2}]
    set bracket [expr {19980.0 - (atan($a * 20000.0) - atan($a * 20.0)) / $a}]
    set expected [expr {sqrt(8.0 * 1.380649e-23 * 300.15 * $Ri * $Ri / $R3 * $bracket)}]
    noise_test::report [format "integral %.8e V, closed form %.8e V" [dict get $terms R3] $expected]
    expr {abs([dict get $terms R3] / $expected - 1.0) < 1e-6}
} -result 1

# OA1 term

test noise-opamp-gain-dc "OA1's noise is referred to the input by 1 + Ri/R1 at low frequency" -body {
    set components [dict get [noise_test::chip] components]
    dict with components {}
    set gain [expr {sqrt([::ammos::noise::opamp_gain $Ri $R1 $R3 $C1 $C2 0.01])}]
    noise_test::report [format "gain %.7f against 1 + Ri/R1 = %.7f" $gain [expr {1.0 + $Ri / $R1}]]
    expr {abs($gain - (1.0 + $Ri / $R1)) < 1e-7}
} -result 1

test noise-opamp-term "OA1's 3.5 uV comes to the input slightly raised by the stage" -body {
    set terms [::ammos::noise::terms [noise_test::spec] [noise_test::chip] $noise_test::opamp]
    set ratio [expr {[dict get $terms OA1] / 3.5e-6}]
    noise_test::report [format "OA1 term %.4f uV, %.4f times the model's rms" [expr {[dict get $terms OA1] * 1e6}] $ratio]
    expr {$ratio > 1.005 && $ratio < 1.02}
} -result 1

test noise-opamp-shape "a white OA1 is raised more than a flicker one, whose power sits at low frequency" -body {
    set white [::ammos::noise::terms [noise_test::spec] [noise_test::chip] {thermal 1e-16 kf_eff 0 rms 3.5e-6}]
    set flicker [::ammos::noise::terms [noise_test::spec] [noise_test::chip] {thermal 0 kf_eff 1e-12 rms 3.5e-6}]
    noise_test::report [format "white %.4f uV, flicker %.4f uV" [expr {[dict get $white OA1] * 1e6}] [expr {[dict get $flicker OA1] * 1e6}]]
    expr {[dict get $white OA1] > [dict get $flicker OA1]}
} -result 1

# Totals

test noise-total "the first chip's total adds the terms in power" -body {
    set terms [::ammos::noise::terms [noise_test::spec] [noise_test::chip] $noise_test::opamp]
    dict with terms {}
    set sum [expr {sqrt($Ri ** 2 + $OA1 ** 2 + $R1 ** 2 + $R3 ** 2)}]
    noise_test::report [format "total %.4f uV" [expr {$total * 1e6}]]
    list [expr {abs($total - $sum) < 1e-15}] [expr {$total < 8e-6}]
} -result {1 1}

# With Ri doubled: Ri 7.920 uV, R1 0.799 uV, R3 0.595 uV and OA1 about 3.55 uV
test noise-double-ri "doubling Ri gives a total of about 8.7 uV, above the 8 uV limit" -body {
    set doubled [noise_test::with Ri [expr {2.0 * [dict get [noise_test::chip] components Ri]}]]
    set terms [::ammos::noise::terms [noise_test::spec] $doubled $noise_test::opamp]
    noise_test::report "terms in uV: [noise_test::microvolts $terms]"
    set total [expr {[dict get $terms total] * 1e6}]
    list [expr {$total > 8.6 && $total < 8.8}] [expr {$total > [dict get [noise_test::spec] noise total] * 1e6}]
} -result {1 1}

# Missing and garbled inputs

test noise-component-missing "a loop filter without R3 is refused" -body {
    set chip [noise_test::chip]
    dict unset chip components R3
    noise_test::refusal {::ammos::noise::terms [noise_test::spec] $chip $noise_test::opamp}
} -result {AMMOS NOISE: noise terms: component has no R3}

test noise-component-garbled "an R1 that is not a number, or 0, is refused" -body {
    list [noise_test::refusal {::ammos::noise::terms [noise_test::spec] [noise_test::with R1 9.3Meg] $noise_test::opamp}] \
        [noise_test::refusal {::ammos::noise::terms [noise_test::spec] [noise_test::with R1 0] $noise_test::opamp}]
} -match glob -result {{AMMOS NOISE: noise terms: component R1 = '9.3Meg' is not a number} {AMMOS NOISE: noise terms: components * must all be above 0}}

test noise-opamp-missing "an OA1 noise entry without rms is refused" -body {
    noise_test::refusal {::ammos::noise::terms [noise_test::spec] [noise_test::chip] {thermal 1e-16 kf_eff 1e-12}}
} -result {AMMOS NOISE: noise terms: OA1 noise has no rms}

test noise-opamp-garbled "negative, empty and odd OA1 noise entries are refused" -body {
    list [noise_test::refusal {::ammos::noise::terms [noise_test::spec] [noise_test::chip] {thermal -1e-16 kf_eff 1e-12 rms 3e-6}}] \
        [noise_test::refusal {::ammos::noise::terms [noise_test::spec] [noise_test::chip] {thermal 0 kf_eff 0 rms 3e-6}}] \
        [noise_test::refusal {::ammos::noise::terms [noise_test::spec] [noise_test::chip] {thermal 1e-16 kf_eff}}]
} -match glob -result {{AMMOS NOISE: noise terms: OA1 noise * out of range*} {AMMOS NOISE: noise terms: OA1 noise * out of range*} {AMMOS NOISE: noise terms: OA1 noise is not a list of names and values}}

test noise-band-garbled "a band with a zero low edge or a third entry is refused" -body {
    set spec [noise_test::spec]
    list [noise_test::refusal {::ammos::noise::terms [dict replace $spec band {0 20e3}] [noise_test::chip] $noise_test::opamp}] \
        [noise_test::refusal {::ammos::noise::terms [dict replace $spec band {20 20e3 40e3}] [noise_test::chip] $noise_test::opamp}]
} -match glob -result {{AMMOS NOISE: noise terms: band {0.0 20000.0} is out of range*} {AMMOS NOISE: noise terms: band '20 20e3 40e3' is not two frequencies*}}

cleanupTests
