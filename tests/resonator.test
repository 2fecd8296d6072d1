# Resonator model tests
package require tcltest 2.5
namespace import ::tcltest::*

set home [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $home ammos]
package require ammos
foreach {part command} {loopfilter run passives corners noise terms resonator response} {
    if {[info commands ::ammos::${part}::$command] eq ""} {
        source [file join $home ammos $part.tcl]
    }
}

# Helpers live in their own namespace, because every test file shares one interpreter.
namespace eval ::resonator_test {
    variable home $::home
    variable pi [expr {acos(-1.0)}]

    # Fixed OA1 model for these tests, near the sized one. The noise
    # entry gives 3.5 uV rms over 20 Hz to 20 kHz: 1e-16 V2/Hz white and
    # kf_eff = 1.484e-12 V2, since 1e-16 * 19980 + 1.484e-12 ln(1000) = 1.225e-11.
    variable model {a0 6000 gbw 5e6 ugb 4.3e6 p2 8e6 zero 8e6 pm 62 idd 52e-6
        noise {thermal 1e-16 kf_eff 1.484e-12 rms 3.5e-6} cin 3e-12}
    variable ideal {a0 1e9 gbw 1e18 cin 0}
}

proc ::resonator_test::report {text} {
    puts "    $text"
}

# Return the first chip's spec and loop filter, with corners, as the loopfilter step writes them
proc ::resonator_test::spec {} {
    variable home
    variable spec
    if {![info exists spec]} {
        set spec [::ammos::spec::read [file join $home tests cases ntf earlier.spec]]
    }
    return $spec
}

proc ::resonator_test::chip {} {
    variable chip
    if {![info exists chip]} {
        set chip [::ammos::loopfilter::run [spec]]
        # Hold the corners to rhigh, for which the hand and scipy figures below were worked
        dict set chip corners [::ammos::passives::corners [dict get $chip components] [::ammos::passives::read] rhigh]
    }
    return $chip
}

# Return the chip with every time constant scaled by a factor in a corner named scaled
proc ::resonator_test::scaled {factor} {
    set chip [chip]
    dict set chip corners scaled [dict create resistor $factor capacitor 1.0]
    return $chip
}

proc ::resonator_test::refusal {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return accepted
    }
    return "[lrange [dict get $options -errorcode] 0 1]: $message"
}

proc ::resonator_test::relative {value expected} {
    return [expr {abs($value / $expected - 1.0)}]
}

# Ideal OA1

test resonator-ideal-pole "with an ideal OA1 the pole frequency is f0 = sqrt(g1)/(2 pi Ts) within 0.1 %" -body {
    set chip [resonator_test::chip]
    set worst 0.0
    foreach corner {tt ss_cold ff_hot} {
        set expected [dict get $chip corners $corner f0]
        set found [::ammos::resonator::pole_frequency $chip $resonator_test::ideal $corner]
        resonator_test::report "$corner: [format {%.2f Hz against %.2f Hz} $found $expected]"
        set worst [expr {max($worst, [resonator_test::relative $found $expected])}]
    }
    expr {$worst < 1e-3}
} -result 1

test resonator-ideal-response "with an ideal OA1 the response is (r1 s Ts + r0)/(K (s^2 Ts^2 + g1))" -body {
    set chip [resonator_test::chip]
    dict with chip {}
    set g1 [dict get $coefficients g1]
    set r1 [dict get $stages r1]
    set r0 [dict get $stages r0]
    set worst 0.0
    foreach frequency {100 1e3 10e3 20e3 100e3 1e6} {
        set u [expr {2.0 * $resonator_test::pi * $frequency * $ts}]
        set expected [::ammos::resonator::divide [list $r0 [expr {$r1 * $u}]] \
            [list [expr {$scale * ($g1 - $u * $u)}] 0.0]]
        set found [::ammos::resonator::response $chip $resonator_test::ideal $frequency]
        set error [expr {[::ammos::resonator::magnitude [::ammos::resonator::subtract $found $expected]]
            / [::ammos::resonator::magnitude $expected]}]
        resonator_test::report [format "%8g Hz: %.6g%+.6gj against %.6g%+.6gj" $frequency {*}$found {*}$expected]
        set worst [expr {max($worst, $error)}]
    }
    expr {$worst < 1e-6}
} -result 1

# With C2 halved, R1 C1 + R3 C2/2 - R1 C2/2 is about R1 C2/2, so the poles are
# real and Q is about 0.14, yet the phase still crosses -90 degrees.
test resonator-real-poles "with C2 halved the poles are near 3 kHz and 159 kHz and the crossing near 2.0 f0" -body {
    set chip [resonator_test::chip]
    dict set chip components C2 [expr {[dict get $chip components C2] / 2.0}]
    set poles [::ammos::resonator::q $chip $resonator_test::ideal {}]
    set crossing [::ammos::resonator::pole_frequency $chip $resonator_test::ideal {}]
    set ratio [expr {$crossing / [dict get $chip predictions f0]}]
    lassign [dict get $poles poles] first second
    resonator_test::report [format "poles %.4g Hz and %.4g Hz, Q %.3f, crossing %.1f Hz (%.3f f0)" \
        [lindex $first 0] [lindex $second 0] [dict get $poles q] $crossing $ratio]
    list [expr {abs([lindex $first 0] + 3.0e3) < 0.1e3}] [expr {abs([lindex $second 0] + 159e3) < 1e3}] \
        [expr {abs([lindex $first 1]) < 1e-9 * abs([lindex $first 0]) && abs([lindex $second 1]) < 1e-9 * abs([lindex $second 0])}] \
        [expr {abs($ratio - 2.0) < 0.02}]
} -result {1 1 1 1}

# Hand check at ff_hot
#
# The corner scales every resistor by 0.655248 and every capacitor by 0.900194:
# Ri = 31022.4 Ohm, R1 = 6.10004 MOhm, R3 = 55275.1 Ohm, C1 = 10.3828 pF,
# C2 = 10.4777 pF. OA1 has a0 = 5000, gbw = 4 MHz (dominant pole 800 Hz) and
# cin = 3 pF. The node equation times R1 (1 + s/w1)(1 + s R3 C2) gives, in s,
#   D = 5197.63 + 3.95779e-2 s + 2.35180e-7 s^2 + 9.40600e-15 s^3
# whose roots are -13411.5 +- j 19589.5 Hz and -3.95256 MHz. The pair has
# Q = 0.88508 and a natural frequency of 23740.6 Hz. The -90 degree crossing
# of the nodal response, scanned on 200001 points from 1 to 100 kHz, lies at
# 24897.4 Hz, 0.9474 of the passive 26278.4 Hz. These figures come from a
# separate numpy model of the same node equations.
test resonator-ff-hot-hand "ff_hot with a 4 MHz OA1 matches the hand figures" -body {
    set model {a0 5000 gbw 4e6 cin 3e-12}
    set chip [resonator_test::chip]
    set found [::ammos::resonator::singularities test $chip $model ff_hot]
    set ts [dict get $chip ts]
    set denominator {}
    set power 0
    foreach c [dict get $found denominator] {
        lappend denominator [format %.5e [expr {$c * $ts ** $power}]]
        incr power
    }
    set poles [::ammos::resonator::q $chip $model ff_hot]
    set crossing [::ammos::resonator::pole_frequency $chip $model ff_hot]
    lassign [dict get $poles poles] first
    set third [lindex [dict get $poles others] 0 0]
    resonator_test::report "D = $denominator"
    resonator_test::report [format "pair %.1f%+.1fj Hz, third pole %.5g Hz, Q %.5f, natural %.1f Hz, crossing %.1f Hz" \
        {*}$first $third [dict get $poles q] [dict get $poles frequency] $crossing]
    list $denominator \
        [expr {[resonator_test::relative [lindex $first 0] -13411.5] < 1e-5}] \
        [expr {[resonator_test::relative [expr {abs([lindex $first 1])}] 19589.5] < 1e-5}] \
        [expr {[resonator_test::relative $third -3.95256e6] < 1e-5}] \
        [expr {[resonator_test::relative [dict get $poles q] 0.885083] < 1e-5}] \
        [expr {[resonator_test::relative $crossing 24897.4] < 1e-4}]
} -result {{5.19763e+03 3.95779e-02 2.35180e-07 9.40600e-15} 1 1 1 1 1}

test resonator-nodal-polynomial "the nodal solve equals N/D of the polynomial form with p2, p3 and the zero" -body {
    set model [dict replace $resonator_test::model p3 40e6]
    set chip [resonator_test::chip]
    set worst 0.0
    foreach corner {tt ss_cold ff_hot} {
        set found [::ammos::resonator::singularities test $chip $model $corner]
        foreach frequency {10 1e3 15e3 30e3 1e6 20e6} {
            set u [list 0.0 [expr {2.0 * $resonator_test::pi * $frequency * [dict get $chip ts]}]]
            set expected [::ammos::resonator::divide \
                [::ammos::resonator::poly_value [dict get $found numerator] $u] \
                [::ammos::resonator::poly_value [dict get $found denominator] $u]]
            set nodal [::ammos::resonator::response $chip $model $frequency $corner]
            set error [expr {[::ammos::resonator::magnitude [::ammos::resonator::subtract $nodal $expected]]
                / [::ammos::resonator::magnitude $expected]}]
            set worst [expr {max($worst, $error)}]
        }
    }
    resonator_test::report "largest relative difference [format %.2e $worst]"
    expr {$worst < 1e-9}
} -result 1

test resonator-relative-phase "the phase from the roots equals the phase of the nodal response" -body {
    set chip [resonator_test::chip]
    set found [::ammos::resonator::singularities test $chip $resonator_test::model tt]
    set dc [::ammos::resonator::response $chip $resonator_test::model 0.0 tt]
    set worst 0.0
    foreach frequency {1e3 10e3 14e3 16e3 50e3} {
        set u [expr {2.0 * $resonator_test::pi * $frequency * [dict get $chip ts]}]
        set roots [::ammos::resonator::relative_phase [dict get $found zeros] [dict get $found poles] $u]
        set ratio [::ammos::resonator::divide [::ammos::resonator::response $chip $resonator_test::model $frequency tt] $dc]
        set nodal [expr {atan2([lindex $ratio 1], [lindex $ratio 0])}]
        set difference [expr {abs(atan2(sin($roots - $nodal), cos($roots - $nodal)))}]
        resonator_test::report [format "%6g Hz: %.4f deg from the roots, %.4f deg from the nodes" \
            $frequency [expr {$roots * 180 / $resonator_test::pi}] [expr {$nodal * 180 / $resonator_test::pi}]]
        set worst [expr {max($worst, $difference)}]
    }
    expr {$worst < 1e-9}
} -result 1

# OA1's finite gain at the corners

test resonator-finite-gain-shift "a 5 MHz OA1 pulls the crossing down, more at ff_hot than at tt" -body {
    set chip [resonator_test::chip]
    set shifts {}
    foreach corner {tt ff_hot} {
        set passive [dict get $chip corners $corner f0]
        set found [::ammos::resonator::pole_frequency $chip $resonator_test::model $corner]
        set shift [expr {100.0 * ($found / $passive - 1.0)}]
        resonator_test::report [format "%s: %.1f Hz against %.1f Hz passive, %+.2f %%" $corner $found $passive $shift]
        lappend shifts $shift
    }
    lassign $shifts typical hot
    list [expr {$typical < 0}] [expr {$hot < 1.5 * $typical}]
} -result {1 1}

test resonator-section-ideal "with an ideal OA1 the resonator section is r1 u + r0 over u^2 + g1" -body {
    set chip [resonator_test::chip]
    set section [lindex [::ammos::resonator::sections $chip $resonator_test::ideal tt] 0]
    set expected [list order 2 m1 [dict get $chip stages r1] m0 [dict get $chip stages r0] \
        beta 0.0 gamma [dict get $chip coefficients g1]]
    resonator_test::report "section $section"
    set worst 0.0
    foreach {name value} $expected {
        set worst [expr {max($worst, abs([dict get $section $name] - $value))}]
    }
    expr {$worst < 1e-6}
} -result 1

# The sections are a partial-fraction split of K H(u), so their sum must give
# K H back, for real fast poles (p3 and the zero) and for a complex pair (p2 at 3 MHz).
test resonator-sections-sum "the sections add up to K times the stage's transfer" -body {
    set chip [resonator_test::chip]
    set result {}
    foreach model [list $resonator_test::model {a0 6000 gbw 5e6 p2 3e6 cin 3e-12} \
            {a0 8756 gbw 7.49e6 p2 2.03e6 p3 1.74e7 zero 2.4e6 cin 5.45e-12}] {
        set sections [::ammos::resonator::sections $chip $model ff_hot]
        set worst 0.0
        foreach frequency {100 10e3 26e3 300e3 3e6} {
            set u [list 0.0 [expr {2.0 * $resonator_test::pi * $frequency * [dict get $chip ts]}]]
            set sum {0.0 0.0}
            foreach section $sections {
                dict with section {}
                if {$order == 2} {
                    set term [::ammos::resonator::divide [::ammos::resonator::poly_value [list $m0 $m1] $u] \
                        [::ammos::resonator::poly_value [list $gamma $beta 1.0] $u]]
                } else {
                    set term [::ammos::resonator::divide [list $k 0.0] [::ammos::resonator::add $u [list $sigma 0.0]]]
                }
                set sum [::ammos::resonator::add $sum $term]
            }
            set expected [::ammos::resonator::multiply [list [dict get $chip scale] 0.0] \
                [::ammos::resonator::response $chip $model $frequency ff_hot]]
            set worst [expr {max($worst, [::ammos::resonator::magnitude [::ammos::resonator::subtract $sum $expected]]
                / [::ammos::resonator::magnitude $expected])}]
        }
        set orders [lmap section $sections {dict get $section order}]
        resonator_test::report "sections of order $orders: largest relative difference [format %.2e $worst]"
        lappend result $orders [expr {$worst < 1e-9}]
    }
    set result
} -result {{2 1 1} 1 {2 2} 1 {2 1 1 1} 1}

# Discrete-time loop

test resonator-damped-lossless "the damped closed forms equal the lossless ones of the ELD step at beta = 0" -body {
    set g1 [dict get [resonator_test::chip] coefficients g1]
    set worst 0.0
    foreach t {0.25 0.5 1.0 3.0} {
        set damped [::ammos::resonator::pulse_state 0.0 $g1 $t]
        set lossless [::ammos::loopfilter::pulse_state $g1 $t]
        set state {0.3 -1.2 0.7}
        set advanced [::ammos::loopfilter::advance $g1 $t $state]
        set stepped {}
        foreach line [::ammos::resonator::transition 0.0 $g1 $t] {
            lappend stepped [expr {[lindex $line 0] * 0.3 - [lindex $line 1] * 1.2 + [lindex $line 2] * 0.7}]
        }
        foreach a [concat $damped $stepped] b [concat $lossless $advanced] {
            set worst [expr {max($worst, abs($a - $b) / max(abs($b), 1e-3))}]
        }
    }
    resonator_test::report "largest relative difference [format %.2e $worst]"
    expr {$worst < 1e-9}
} -result 1

# Integrate y''' = -gamma y' - beta y'' + 1 from rest by fourth-order Runge-Kutta
proc ::resonator_test::integrate {beta gamma t steps} {
    set h [expr {$t / $steps}]
    set state {0.0 0.0 0.0}
    for {set i 0} {$i < $steps} {incr i} {
        set k1 [rate $state $beta $gamma]
        set k2 [rate [move $state $k1 [expr {$h / 2}]] $beta $gamma]
        set k3 [rate [move $state $k2 [expr {$h / 2}]] $beta $gamma]
        set k4 [rate [move $state $k3 $h] $beta $gamma]
        set next {}
        foreach x $state a $k1 b $k2 c $k3 d $k4 {
            lappend next [expr {$x + $h * ($a + 2 * $b + 2 * $c + $d) / 6.0}]
        }
        set state $next
    }
    return $state
}

proc ::resonator_test::rate {state beta gamma} {
    lassign $state y slope curve
    return [list $slope $curve [expr {1.0 - $gamma * $slope - $beta * $curve}]]
}

proc ::resonator_test::move {state rate h} {
    set result {}
    foreach x $state r $rate {
        lappend result [expr {$x + $h * $r}]
    }
    return $result
}

# The closed forms lose digits to cancellation at small gamma, so the limit is
# 1e-9 rather than the integration's own error.
test resonator-damped-integration "the damped closed forms match a numerical integration, complex and real poles" -body {
    set worst 0.0
    foreach {beta gamma} {0.02 0.001 0.05 0.0003 0.2 0.004} {
        foreach t {0.5 1.0 2.0} {
            set closed [::ammos::resonator::pulse_state $beta $gamma $t]
            set numerical [resonator_test::integrate $beta $gamma $t 400]
            foreach a $closed b $numerical {
                set worst [expr {max($worst, abs($a - $b))}]
            }
        }
        resonator_test::report "beta $beta gamma $gamma ([expr {$beta * $beta > 4 * $gamma ? "real" : "complex"}] poles): largest difference so far [format %.2e $worst]"
    }
    expr {$worst < 1e-9}
} -result 1

# specs/ntf/mems_mic_20k.py prints an in-band mean |NTF|^2 of -75.7 dB
# (-75.661 dB unrounded) and closed-loop poles of 0.8677 at nominal RC and
# 1.1142 with every time constant times 0.59.
test resonator-ntf-lossless "the ideal lossless loop gives the script's in-band NTF within 0.2 dB" -body {
    set chip [resonator_test::chip]
    dict with chip {}
    set section [list order 2 m1 [dict get $stages r1] m0 [dict get $stages r0] beta 0.0 gamma [dict get $coefficients g1]]
    set loop [::ammos::resonator::closed_loop [list $section] [dict get $stages b] [dict get $compensated a0c] $delay]
    set edge [expr {$resonator_test::pi / 75.0}]
    set mean [expr {10.0 * log10([::ammos::resonator::ntf_integral [dict get $loop open] [dict get $loop closed] 0.0 $edge] / $edge)}]
    resonator_test::report [format "in-band mean |NTF|^2 %.3f dB against -75.661 dB" $mean]
    expr {abs($mean + 75.661) < 0.2}
} -result 1

test resonator-largest-pole-nominal "the ideal loop's largest closed-loop pole is 0.868 at nominal RC" -body {
    set result [::ammos::resonator::quantization [resonator_test::spec] [resonator_test::chip] \
        $resonator_test::ideal tt 6.61e-6]
    resonator_test::report [format "largest pole %.5f" [dict get $result largest_pole]]
    format %.3f [dict get $result largest_pole]
} -result 0.868

test resonator-largest-pole-fast "with every time constant times 0.59 the ideal loop's largest pole is 1.11 to 1.12" -body {
    set result [::ammos::resonator::quantization [resonator_test::spec] [resonator_test::scaled 0.59] \
        $resonator_test::ideal scaled 6.61e-6]
    resonator_test::report [format "largest pole %.5f, noise %s, margin %s" \
        [dict get $result largest_pole] [dict get $result noise] [dict get $result margin]]
    list [expr {[dict get $result largest_pole] >= 1.11 && [dict get $result largest_pole] <= 1.12}] \
        [dict get $result noise] [dict get $result margin]
} -result {1 Inf -Inf}

# The ideal loop leaves the unit circle when the time constants fall to
# 0.642 of nominal, so 0.641 and 0.643 lie just either side.
test resonator-unstable-edge "a loop just outside the unit circle has no margin, one just inside has one" -body {
    set result {}
    foreach factor {0.641 0.643} {
        set found [::ammos::resonator::quantization [resonator_test::spec] [resonator_test::scaled $factor] \
            $resonator_test::ideal scaled 6.61e-6]
        resonator_test::report [format "time constants x%.3f: largest pole %.5f, margin %s" \
            $factor [dict get $found largest_pole] [dict get $found margin]]
        lappend result [expr {[dict get $found largest_pole] >= 1.0}] [expr {[dict get $found margin] > 0}]
    }
    set result
} -result {1 0 0 1}

# Step 2 sqrt(2) / 14 = 0.20203 V, so step^2/12 = 3.4014e-3 V2. Over the band
# the NTF passes 10^-7.566 / 75 of that, 1.2335e-12 V2, which is 1.111 uV.
test resonator-margin-ideal "an ideal resonator at tt leaves 1.11 uV and 15.5 dB below 6.61 uV" -body {
    set result [::ammos::resonator::quantization [resonator_test::spec] [resonator_test::chip] \
        $resonator_test::ideal tt 6.61e-6]
    resonator_test::report [format "noise %.4f uV, margin %.3f dB" [expr {[dict get $result noise] * 1e6}] [dict get $result margin]]
    list [format %.2f [expr {[dict get $result noise] * 1e6}]] [format %.1f [dict get $result margin]]
} -result {1.11 15.5}

test resonator-margin-finite "a 5 MHz OA1 lowers the margin at tt" -body {
    set spec [resonator_test::spec]
    set chip [resonator_test::chip]
    set ideal [::ammos::resonator::quantization $spec $chip $resonator_test::ideal tt 6.61e-6]
    set finite [::ammos::resonator::quantization $spec $chip $resonator_test::model tt 6.61e-6]
    set q [dict get [::ammos::resonator::q $chip $resonator_test::model tt] q]
    resonator_test::report [format "Q %.3f: margin %.2f dB against %.2f dB ideal" $q [dict get $finite margin] [dict get $ideal margin]]
    expr {[dict get $finite margin] < [dict get $ideal margin] - 1.0}
} -result 1

# A separate scipy model of the whole stage (every pole of the finite-gain
# transfer, the integrator/adder, a0c and the delayed
# NRZ DAC, discretised by scipy.linalg.expm; the stage and Loop of
# tests/test_resonator_scipy.py) gives, for the stand-in OA1: largest
# closed-loop poles of 0.86745 (tt), 0.91524 (ss_cold) and 1.08500 (ff_hot),
# margins of 10.340 dB (tt) and -2.129 dB (ss_cold) below 6.61 uV, and 0.95230
# at ff_hot when only the resonator pair is kept (its residues as a
# second-order section). The stand-in's gain holds its load, as the sized
# model's does, so no R4 or Cf term is added.
test resonator-full-order "the loop with every pole of the stage matches the scipy figures" -body {
    set spec [resonator_test::spec]
    set chip [resonator_test::chip]
    set result {}
    foreach {corner pole margin} {tt 0.86745 10.340 ss_cold 0.91524 -2.129 ff_hot 1.08500 {}} {
        set found [::ammos::resonator::quantization $spec $chip $resonator_test::model $corner 6.61e-6]
        resonator_test::report [format "%s: largest pole %.4f, margin %s dB" $corner [dict get $found largest_pole] [dict get $found margin]]
        lappend result [expr {abs([dict get $found largest_pole] - $pole) < 1e-4}]
        if {$margin ne ""} {
            lappend result [expr {abs([dict get $found margin] - $margin) < 0.01}]
        }
    }
    set sections [::ammos::resonator::sections $chip $resonator_test::model ff_hot]
    set stage [::ammos::resonator::stage test $chip ff_hot]
    set integrator [expr {[dict get $chip stages b] / ([dict get $stage resistor] * [dict get $stage capacitor])}]
    set pair [::ammos::resonator::closed_loop [lrange $sections 0 0] $integrator [dict get $chip compensated a0c] 0.5]
    resonator_test::report [format "ff_hot with the pair alone: largest pole %.4f" [dict get $pair largest_pole]]
    lappend result [expr {abs([dict get $pair largest_pole] - 0.95230) < 1e-4}]
} -result {1 1 1 1 1 1}

# Worst and least picks

test resonator-largest-orders "the largest magnitude is found in either order" -body {
    list [::ammos::resonator::largest {{0.5 0.0} {0.0 0.9}}] [::ammos::resonator::largest {{0.0 0.9} {0.5 0.0}}] \
        [::ammos::resonator::largest {{0.0 -0.9} {0.5 0.0}}]
} -result {0.9 0.9 0.9}

test resonator-pair-orders "the pair is the two slowest poles in either order" -body {
    set pair {{-1.0 2.0} {-1.0 -2.0}}
    set far {-50.0 0.0}
    set result {}
    foreach poles [list [concat [list $far] $pair] [concat $pair [list $far]] [list {-1.0 -2.0} $far {-1.0 2.0}]] {
        lassign [::ammos::resonator::pair $poles] first second others
        lappend result [lsort [list $first $second]] $others
    }
    set result
} -result {{{-1.0 -2.0} {-1.0 2.0}} {{-50.0 0.0}} {{-1.0 -2.0} {-1.0 2.0}} {{-50.0 0.0}} {{-1.0 -2.0} {-1.0 2.0}} {{-50.0 0.0}}}

test resonator-pair-mismatch "a complex pole beside a real one is no pair" -body {
    resonator_test::refusal {::ammos::resonator::pair {{-1.0 2.0} {-1.5 0.0} {-1.0 -2.0}}}
} -match glob -result {AMMOS RESONATOR: resonator q: *neither a complex pair nor both real*}

test resonator-roots-spread "roots spread over seven decades come back" -body {
    set coefficients [::ammos::resonator::poly_multiply \
        [::ammos::resonator::poly_multiply {1e-3 1.0} {1e4 1.0}] {1e-6 1e-3 1.0}]
    set roots [::ammos::resonator::by_magnitude [::ammos::resonator::roots $coefficients]]
    set result {}
    foreach root $roots {
        lappend result [format {%.6g %.6g} {*}$root]
    }
    lsort $result
} -result {{-0.0005 -0.000866025} {-0.0005 0.000866025} {-0.001 0} {-10000 0}}

# Predict step

test resonator-predict "predict gives every figure at every corner with the stand-in OA1" -body {
    set models {}
    foreach corner $::ammos::resonator::corner_names {
        dict set models $corner $resonator_test::model
    }
    set prediction [::ammos::resonator::predict [resonator_test::spec] [resonator_test::chip] $models]
    resonator_test::report [format "%-8s %12s %8s %10s %8s" corner pole_Hz q margin_dB pole]
    dict for {corner figures} [dict get $prediction corners] {
        dict with figures {}
        resonator_test::report [format "%-8s %12.1f %8.3f %10.2f %8.4f" $corner $pole_frequency $q $margin_db $largest_pole]
    }
    resonator_test::report "noise [dict get $prediction noise]"
    list [lsort [dict keys $prediction]] [dict keys [dict get $prediction corners]] \
        [lsort [dict keys [dict get $prediction corners ff_hot]]] \
        [expr {[dict get $prediction corners tt pole_frequency] == [::ammos::resonator::pole_frequency [resonator_test::chip] $resonator_test::model tt]}]
} -result {{corners f0 fz gdc noise} {tt ss_cold ss_hot ff_cold ff_hot sf fs} {largest_pole margin_db pole_frequency q quantization_noise} 1}

# Missing and garbled inputs

test resonator-model-missing "a model without a0 is refused" -body {
    resonator_test::refusal {::ammos::resonator::pole_frequency [resonator_test::chip] {gbw 5e6 cin 0} tt}
} -match glob -result {AMMOS RESONATOR: resonator pole_frequency: *has no a0}

test resonator-model-garbled "a model with a gbw that is not a number is refused" -body {
    resonator_test::refusal {::ammos::resonator::q [resonator_test::chip] {a0 6000 gbw fast cin 0} tt}
} -match glob -result {AMMOS RESONATOR: resonator q: *gbw = 'fast' is not a number}

test resonator-model-odd "a model that is not a dictionary is refused" -body {
    resonator_test::refusal {::ammos::resonator::response [resonator_test::chip] {a0 6000 gbw} 1e3}
} -match glob -result {AMMOS RESONATOR: resonator response: OA1 model is not a list of names and values}

test resonator-model-zero "a zero at 0 Hz and a negative cin are refused" -body {
    list [resonator_test::refusal {::ammos::resonator::q [resonator_test::chip] {a0 6000 gbw 5e6 cin 0 zero 0} tt}] \
        [resonator_test::refusal {::ammos::resonator::q [resonator_test::chip] {a0 6000 gbw 5e6 cin -1e-12} tt}]
} -match glob -result {{AMMOS RESONATOR: resonator q: *zero = 0 is out of range*} {AMMOS RESONATOR: resonator q: *cin = -1e-12 is out of range*}}

test resonator-component-missing "a loop filter without C2 is refused" -body {
    set chip [resonator_test::chip]
    dict unset chip components C2
    resonator_test::refusal {::ammos::resonator::pole_frequency $chip $resonator_test::model tt}
} -match glob -result {AMMOS RESONATOR: resonator pole_frequency: component has no C2}

test resonator-corner-unknown "a corner the loop filter does not list is refused" -body {
    resonator_test::refusal {::ammos::resonator::q [resonator_test::chip] $resonator_test::model tt_hot}
} -match glob -result {AMMOS RESONATOR: resonator q: loopfilter corners has no tt_hot}

test resonator-corner-garbled "a corner with a garbled ratio is refused" -body {
    set chip [resonator_test::chip]
    dict set chip corners ff_hot resistor x0.65
    resonator_test::refusal {::ammos::resonator::pole_frequency $chip $resonator_test::model ff_hot}
} -match glob -result {AMMOS RESONATOR: resonator pole_frequency: corner ff_hot resistor = 'x0.65' is not a number}

test resonator-spec-full-scale "a spec without full_scale is refused" -body {
    set spec [resonator_test::spec]
    dict unset spec full_scale
    resonator_test::refusal {::ammos::resonator::quantization $spec [resonator_test::chip] $resonator_test::model tt 6.6e-6}
} -match glob -result {AMMOS RESONATOR: resonator quantization: spec has no full_scale}

test resonator-thermal-garbled "a thermal floor of 0 or not a number is refused" -body {
    list [resonator_test::refusal {::ammos::resonator::quantization [resonator_test::spec] [resonator_test::chip] $resonator_test::model tt 0}] \
        [resonator_test::refusal {::ammos::resonator::quantization [resonator_test::spec] [resonator_test::chip] $resonator_test::model tt 6.6uV}]
} -match glob -result {{AMMOS RESONATOR: resonator quantization: *thermal noise 0.0 must be above 0*} {AMMOS RESONATOR: resonator quantization: thermal = '6.6uV' is not a number}}

test resonator-frequency-negative "a negative frequency is refused" -body {
    resonator_test::refusal {::ammos::resonator::response [resonator_test::chip] $resonator_test::model -1e3}
} -match glob -result {AMMOS RESONATOR: resonator response: frequency = -1000.0 is out of range*}

test resonator-predict-corner-missing "predict refuses models without ff_hot" -body {
    set models {}
    foreach corner {tt ss_cold ss_hot ff_cold sf fs} {
        dict set models $corner $resonator_test::model
    }
    resonator_test::refusal {::ammos::resonator::predict [resonator_test::spec] [resonator_test::chip] $models}
} -match glob -result {AMMOS RESONATOR: resonator predict: OA1 models has no ff_hot}

cleanupTests
