# Resonator swing tests
package require tcltest 2.5
namespace import ::tcltest::*

set home [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $home ammos]
package require ammos
foreach {part command} {loopfilter run passives corners resonator swing} {
    if {[info commands ::ammos::${part}::$command] eq ""} {
        source [file join $home ammos $part.tcl]
    }
}

namespace eval ::swing_test {
    variable home $::home

    # Stand-in OA1, as in the resonator tests
    variable model {a0 6000 gbw 5e6 p2 8e6 zero 8e6 cin 3e-12 gout 1e-6}

    # An integrating stage, K times r1/u in u = s Ts, because g1 and r0 are too
    # small to act within a run; the integrator/adder closes a second-order loop
    variable fast {ts 1e-6 delay 0.5 scale 2.0 stages {r1 0.5 r0 1e-15 b 0.25}
        coefficients {g1 1e-14} compensated {a0c 0.0}
        components {Ri 4e3 R1 1e3 R3 1e3 C1 1e-11 C2 5e-12 R4 1e6 Cf 1e-12}
        corners {tt {resistor 1.0 capacitor 1.0}}}
    variable fast_spec {full_scale 1.0 band {20 2e3}}
}

proc ::swing_test::report {text} {
    puts "    $text"
}

# Return the first chip's spec and loop filter with the corners of its network
proc ::swing_test::spec {} {
    variable home
    variable spec
    if {![info exists spec]} {
        set spec [::ammos::spec::read [file join $home specs mems_mic_20k.spec]]
    }
    return $spec
}

proc ::swing_test::chip {} {
    variable chip
    if {![info exists chip]} {
        set chip [::ammos::loopfilter::run [spec]]
        dict set chip corners [::ammos::passives::corners [dict get $chip components] [::ammos::passives::read]]
    }
    return $chip
}

# Return the chip with every time constant scaled by a factor in a corner named scaled
proc ::swing_test::scaled {factor} {
    set chip [chip]
    dict set chip corners scaled [dict create resistor $factor capacitor 1.0]
    return $chip
}

proc ::swing_test::refusal {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return accepted
    }
    return "[lrange [dict get $options -errorcode] 0 1]: $message"
}

proc ::swing_test::show {name figures} {
    dict with figures {}
    report [format "%s: band edge %.4f V, 1 kHz %.4f V, peak %.4f V, quantizer %.2f LSB" \
        $name $band_edge $one_khz $peak $quantizer]
}

# Volt scaling

# The integrating stage's output moves by r1 (u - v) step/K per Ts, with v the
# previous code before the DAC edge and the new one after it, so it is
# piecewise linear and its peak lies at a period's start or its DAC edge. The
# peak follows from the run's codes and inputs alone.
test swing-hand-scaling "an integrating stage reads step/K r1 times the sum of u - v in volts" -body {
    set loopfilter $swing_test::fast
    set spec $swing_test::fast_spec
    set figures [::ammos::resonator::swing $spec $loopfilter tt {}]
    swing_test::show "integrating stage" $figures

    # Rerun the band-edge input for its codes
    set step [expr {2.0 * sqrt(2.0) / 14.0}]
    set sections [::ammos::resonator::ideal_sections swing $loopfilter tt]
    set pieces [::ammos::resonator::swing_pieces $sections 0.25 0.0 0.5 [expr {$step / 2.0}] 8]
    set cycles [::ammos::resonator::swing_cycles 2e3 1e-6]
    set amplitude [expr {7.0 * 10.0 ** (-1.0 / 20.0)}]
    set settle $::ammos::resonator::swing_settle
    set run [::ammos::resonator::simulate $pieces $amplitude $cycles $settle $::ammos::resonator::swing_record]

    # Integrate by hand from rest
    set codes [dict get $run codes]
    set volts [expr {0.5 * $step / 2.0}]
    set state 0.0
    set previous 0.0
    set hand 0.0
    for {set k 0} {$k < [llength $codes]} {incr k} {
        set input [expr {$amplitude * sin(2.0 * acos(-1.0) * $cycles * $k)}]
        set code [lindex $codes $k]
        set edge [expr {$state + 0.5 * ($input - $previous)}]
        set next [expr {$edge + 0.5 * ($input - $code)}]
        if {$k >= $settle} {
            set hand [expr {max($hand, abs($state), abs($edge), abs($next)) }]
        }
        set state $next
        set previous $code
    }
    set hand [expr {$hand * $volts}]
    swing_test::report [format "hand peak %.6f V at %.1f Hz, Ammos %.6f V" $hand [expr {$cycles / 1e-6}] [dict get $figures band_edge]]
    expr {abs([dict get $figures band_edge] / $hand - 1.0) < 1e-4}
} -result 1

# Ideal stage of the mapped components, K (R1/Ri) E/(E F - u R1 C2/Ts)
proc ::swing_test::network_sections {loopfilter corner} {
    set stage [::ammos::resonator::stage swing $loopfilter $corner]
    dict with stage {}
    set series [list 1.0 [expr {$R3 * $C2 / $ts}]]
    set numerator [::ammos::resonator::poly_scale $series [expr {$scale * $R1 / $Ri}]]
    set denominator [::ammos::resonator::poly_add \
        [::ammos::resonator::poly_multiply $series [list 1.0 [expr {$R1 * $C1 / $ts}]]] \
        [list 0.0 [expr {-$R1 * $C2 / $ts}]]]
    lassign [::ammos::resonator::pair [::ammos::resonator::roots $denominator]] first second
    return [list [::ammos::resonator::quadratic $first $second \
        [::ammos::resonator::residue $numerator $denominator $first] \
        [::ammos::resonator::residue $numerator $denominator $second]]]
}

test swing-coefficients-network "the ideal stage from the split coefficients runs as the first chip's mapped network" -body {
    set chip [swing_test::chip]
    set step [expr {2.0 * sqrt(2.0) / 14.0}]
    set b [dict get $chip stages b]
    set direct [dict get $chip compensated a0c]
    set cycles [::ammos::resonator::swing_cycles 20e3 [dict get $chip ts]]
    set amplitude [expr {7.0 * 10.0 ** (-1.0 / 20.0)}]
    set peaks {}
    foreach sections [list [::ammos::resonator::ideal_sections swing $chip ss_hot] \
            [swing_test::network_sections $chip ss_hot]] {
        set ratios [dict get $chip corners ss_hot]
        set factor [expr {[dict get $ratios resistor] * [dict get $ratios capacitor]}]
        set pieces [::ammos::resonator::swing_pieces $sections [expr {$b / $factor}] $direct 0.5 [expr {$step / 2.0}] 8]
        lappend peaks [dict get [::ammos::resonator::simulate $pieces $amplitude $cycles 2048 4096] peak]
    }
    swing_test::report [format "ss_hot: coefficients %.6f V, mapped network %.6f V" {*}$peaks]
    expr {abs([lindex $peaks 0] / [lindex $peaks 1] - 1.0) < 1e-6}
} -result 1

test swing-full-scale "doubling the full scale doubles the swing" -body {
    set spec $swing_test::fast_spec
    set single [::ammos::resonator::swing $spec $swing_test::fast tt {}]
    dict set spec full_scale 2.0
    set double [::ammos::resonator::swing $spec $swing_test::fast tt {}]
    swing_test::report [format "peak %.6f V at 1 V rms, %.6f V at 2 V rms" [dict get $single peak] [dict get $double peak]]
    list [expr {abs([dict get $double peak] / [dict get $single peak] - 2.0) < 1e-9}] \
        [expr {[dict get $double quantizer] == [dict get $single quantizer]}]
} -result {1 1}

# Larger and largest

test swing-larger-input "the peak is the larger of the two inputs, in either order" -body {
    set spec $swing_test::fast_spec
    set edge [::ammos::resonator::swing $spec $swing_test::fast tt {}]
    swing_test::show "integrating stage, band edge 2 kHz" $edge
    dict set spec band {20 400}
    set low [::ammos::resonator::swing $spec $swing_test::fast tt {}]
    swing_test::show "integrating stage, band edge 400 Hz" $low
    list [expr {[dict get $edge band_edge] > [dict get $edge one_khz]}] \
        [expr {[dict get $edge peak] == [dict get $edge band_edge]}] \
        [expr {[dict get $low one_khz] > [dict get $low band_edge]}] \
        [expr {[dict get $low peak] == [dict get $low one_khz]}]
} -result {1 1 1 1}

test swing-greatest-orders "the design swing is the greatest peak over corners, in either order" -body {
    list [::ammos::resonator::greatest {tt {peak 0.2} ss_cold {peak 0.3}}] \
        [::ammos::resonator::greatest {tt {peak 0.3} ss_cold {peak 0.2}}] \
        [::ammos::resonator::greatest {tt {peak 0.2} ss_cold {peak 0.2} ff_hot {peak 0.21}}]
} -result {{ss_cold 0.3} {tt 0.3} {ff_hot 0.21}}

test swing-design "design_swing gives every corner asked and the largest of them" -body {
    set result [::ammos::resonator::design_swing [swing_test::spec] [swing_test::chip] \
        [list ff_hot {} tt $swing_test::model]]
    dict for {corner figures} [dict get $result corners] {
        swing_test::show $corner $figures
    }
    swing_test::report [format "design swing %.4f V at %s" [dict get $result design] [dict get $result worst]]
    set peaks [lmap corner {tt ff_hot} {dict get $result corners $corner peak}]
    set largest [tcl::mathfunc::max {*}$peaks]
    list [dict keys [dict get $result corners]] [lsort [dict keys [dict get $result corners tt]]] \
        [expr {[dict get $result design] == $largest}] \
        [expr {[dict get $result corners [dict get $result worst] peak] == $largest}] \
        [expr {[lindex $peaks 0] != [lindex $peaks 1]}]
} -result {{tt ff_hot} {band_edge one_khz peak quantizer} 1 1 1}

# Refused runs

test swing-runaway "a loop that runs away is refused, not reported" -body {
    swing_test::refusal {::ammos::resonator::swing [swing_test::spec] [swing_test::scaled 0.6] scaled {}}
} -match glob -result {AMMOS RESONATOR: resonator swing: the loop at scaled runs away with the 19958.5 Hz input: the quantizer input reaches 8.* LSB after * samples, past 8.0 LSB}

test swing-runaway-edge "time constants at 0.7 stay inside 8 LSB" -body {
    set figures [::ammos::resonator::swing [swing_test::spec] [swing_test::scaled 0.7] scaled {}]
    swing_test::show "factor 0.7" $figures
    expr {[dict get $figures quantizer] > 7.0 && [dict get $figures quantizer] <= 8.0}
} -result 1

test swing-overload "an input 3 dB above full scale is refused" -body {
    set saved $::ammos::resonator::swing_dbfs
    set ::ammos::resonator::swing_dbfs 3.0
    try {
        swing_test::refusal {::ammos::resonator::swing [swing_test::spec] [swing_test::chip] tt {}}
    } finally {
        set ::ammos::resonator::swing_dbfs $saved
    }
} -match glob -result {AMMOS RESONATOR: resonator swing: the loop at tt runs away with the * Hz input: *past 8.0 LSB}

test swing-unstable "an unstable loop is refused" -body {
    swing_test::refusal {::ammos::resonator::swing [swing_test::spec] [swing_test::scaled 0.5] scaled {}}
} -match glob -result {AMMOS RESONATOR: resonator swing: the loop at scaled is unstable (largest closed-loop pole 1.08*), so it has no swing}

# Predict step

test swing-predict-refused "the predict step writes a refused corner and leaves the design swing empty" -body {
    set chip [swing_test::chip]
    dict set chip corners ff_hot [dict create resistor 0.5 capacitor 1.0]
    set result [::ammos::resonator::predict_swing [swing_test::spec] $chip {tt {} ff_hot {}}]
    swing_test::show tt [dict get $result swing tt]
    swing_test::report "ff_hot: [dict get $result swing ff_hot]"
    list [lsort [dict keys $result]] [lsort [dict keys [dict get $result swing tt]]] \
        [dict get $result swing ff_hot] [dict get $result design_swing]
} -match glob -result {{design_swing swing} {band_edge one_khz peak quantizer} {refused {resonator swing: the loop at ff_hot is unstable (largest closed-loop pole 1.08*), so it has no swing}} {}}

test swing-predict-complete "the predict step writes the largest peak when every corner runs" -body {
    set result [::ammos::resonator::predict_swing [swing_test::spec] [swing_test::chip] {tt {}}]
    expr {[dict get $result design_swing] == [dict get $result swing tt peak]}
} -result 1

test swing-predict-garbled "the predict step stops on a garbled model rather than writing it as refused" -body {
    swing_test::refusal {::ammos::resonator::predict_swing [swing_test::spec] [swing_test::chip] {tt {a0 6000}}}
} -result {AMMOS RESONATOR: resonator swing: OA1 model has no gbw}

# Missing and garbled inputs

test swing-model-missing "a model without gbw is refused" -body {
    swing_test::refusal {::ammos::resonator::swing [swing_test::spec] [swing_test::chip] tt {a0 6000 cin 0 gout 1e-6}}
} -result {AMMOS RESONATOR: resonator swing: OA1 model has no gbw}

test swing-model-garbled "a model with a gbw that is not a number, or that is no dictionary, is refused" -body {
    list [swing_test::refusal {::ammos::resonator::swing [swing_test::spec] [swing_test::chip] tt {a0 6000 gbw fast cin 0 gout 1e-6}}] \
        [swing_test::refusal {::ammos::resonator::swing [swing_test::spec] [swing_test::chip] tt {a0 6000 gbw}}]
} -result {{AMMOS RESONATOR: resonator swing: OA1 model gbw = 'fast' is not a number} {AMMOS RESONATOR: resonator swing: OA1 model is not a list of names and values}}

test swing-spec-missing "a spec without full_scale or band is refused" -body {
    set result {}
    foreach key {full_scale band} {
        set spec [swing_test::spec]
        dict unset spec $key
        lappend result [swing_test::refusal {::ammos::resonator::swing $spec [swing_test::chip] tt {}}]
    }
    set result
} -result {{AMMOS RESONATOR: resonator swing: spec has no full_scale} {AMMOS RESONATOR: resonator swing: spec has no band}}

test swing-spec-garbled "a garbled full_scale or band is refused" -body {
    set result {}
    foreach {key value} {full_scale 1Vrms full_scale 0 band 20e3 band {20 20k}} {
        set spec [swing_test::spec]
        dict set spec $key $value
        lappend result [swing_test::refusal {::ammos::resonator::swing $spec [swing_test::chip] tt {}}]
    }
    set result
} -result {{AMMOS RESONATOR: resonator swing: full_scale = '1Vrms' is not a number} {AMMOS RESONATOR: resonator swing: full_scale 0.0 and band high 20000.0 must be above 0} {AMMOS RESONATOR: resonator swing: band '20e3' is not two frequencies {low high}} {AMMOS RESONATOR: resonator swing: band high = '20k' is not a number}}

test swing-loopfilter-missing "a loop filter without a0c, b or delay is refused" -body {
    set result {}
    foreach path {{compensated a0c} {stages b} delay} {
        set chip [swing_test::chip]
        dict unset chip {*}$path
        lappend result [swing_test::refusal {::ammos::resonator::swing [swing_test::spec] $chip tt {}}]
    }
    set result
} -result {{AMMOS RESONATOR: resonator swing: compensated coefficients has no a0c} {AMMOS RESONATOR: resonator swing: stage has no b} {AMMOS RESONATOR: resonator swing: loopfilter has no delay}}

test swing-corner-unknown "a corner the loop filter does not list is refused" -body {
    swing_test::refusal {::ammos::resonator::swing [swing_test::spec] [swing_test::chip] tt_hot {}}
} -result {AMMOS RESONATOR: resonator swing: loopfilter corners has no tt_hot}

test swing-models-garbled "design_swing refuses an odd list, no corners and an unknown corner" -body {
    list [swing_test::refusal {::ammos::resonator::design_swing [swing_test::spec] [swing_test::chip] {tt}}] \
        [swing_test::refusal {::ammos::resonator::design_swing [swing_test::spec] [swing_test::chip] {}}] \
        [swing_test::refusal {::ammos::resonator::design_swing [swing_test::spec] [swing_test::chip] {tt {} tt_hot {}}}]
} -result {{AMMOS RESONATOR: resonator design_swing: OA1 models is not a list of corners and models} {AMMOS RESONATOR: resonator design_swing: OA1 models has no corners} {AMMOS RESONATOR: resonator design_swing: OA1 models has an unknown corner 'tt_hot'; corners are tt, ss_cold, ss_hot, ff_cold, ff_hot, sf, fs}}

test swing-greatest-garbled "a corner without a peak, or with a peak that is not a number, is refused" -body {
    list [swing_test::refusal {::ammos::resonator::greatest {tt {peak 0.2} ss_cold {band_edge 0.3}}}] \
        [swing_test::refusal {::ammos::resonator::greatest {tt {peak 0.2V}}}] \
        [swing_test::refusal {::ammos::resonator::greatest {}}]
} -result {{AMMOS RESONATOR: resonator design_swing: swing at ss_cold has no peak} {AMMOS RESONATOR: resonator design_swing: tt peak = '0.2V' is not a number} {AMMOS RESONATOR: resonator design_swing: no corners}}

cleanupTests
