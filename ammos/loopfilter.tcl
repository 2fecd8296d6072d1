# Loop-filter math

namespace eval ::ammos::loopfilter {
    variable boltzmann 1.380649e-23
    variable temperature 300.15

    # R4 loads OA1's outputs in the chip, beside R1, and OA1's second stage has
    # about 1 MOhm of output resistance, so R4 is held at 2 MOhm and C4 and Cf
    # take whatever R4 C4 = Ts/(K b) asks for
    variable integrator_resistor 2e6
}

# Stop with the loop filter's error code
proc ::ammos::loopfilter::fail {what message} {
    return -code error -level 2 -errorcode [list AMMOS LOOPFILTER $what] "loop filter $what: $message"
}

# Read a checked number
proc ::ammos::loopfilter::number {what name value} {
    set number [::ammos::decimal $value]
    if {$number eq ""} {
        fail $what "$name = '$value' is not a number"
    }
    return $number
}

# Read numbers from a dictionary, in the order of the names given
proc ::ammos::loopfilter::fetch {what dictionary names label} {
    if {![string is list $dictionary] || [llength $dictionary] % 2} {
        fail $what "$label '$dictionary' is not a list of names and values ([join $names { }])"
    }
    set values {}
    foreach name $names {
        if {![dict exists $dictionary $name]} {
            fail $what "missing $label $name; required are [join $names {, }]"
        }
        lappend values [number $what $name [dict get $dictionary $name]]
    }
    return $values
}

proc ::ammos::loopfilter::coefficients {what coefficients} {
    lassign [fetch $what $coefficients {a1 a2 a3 g1} coefficient] a1 a2 a3 g1
    if {$g1 < 0} {
        fail $what "g1 = $g1 is negative; the resonator needs g1 of 0 or above"
    }
    return [list $a1 $a2 $a3 $g1]
}

proc ::ammos::loopfilter::delay {what delay} {
    set delay [number $what delay $delay]
    if {$delay < 0 || $delay > 1} {
        fail $what "delay = $delay Ts is out of range; allowed is 0 to 1"
    }
    return $delay
}

# Closed-form state space
#
# The states are y, y' and y'' of 1/(s (s^2 + g1)) with time in units of Ts, and
# the filter output is n0 y + n1 y' + n2 y''.

proc ::ammos::loopfilter::sinc {x} {
    if {$x == 0.0} {
        return 1.0
    }
    return [expr {sin($x) / $x}]
}

# Return sin(w t)/w and (1 - cos(w t))/w^2, both exact at w = 0
proc ::ammos::loopfilter::sine {g1 t} {
    return [expr {$t * [sinc [expr {sqrt($g1) * $t}]]}]
}

proc ::ammos::loopfilter::versine {g1 t} {
    set half [sinc [expr {0.5 * sqrt($g1) * $t}]]
    return [expr {0.5 * $t * $t * $half * $half}]
}

# Return (t - sin(w t)/w)/w^2, the integrator state after a unit step
#
# The plain quotient loses every digit as g1 goes to 0, and unlike the
# versine it cannot be rewritten with half angles. Start from t/2^n, where
# w t/2^n is below 1e-8 and t^3/6 is exact in double precision, and double back
# with P(2t) = 2 P(t) + 2 S(t) V(t), which is exact and, for w t below 2 pi,
# adds only positive terms.
proc ::ammos::loopfilter::cubic {g1 t} {
    set w [expr {sqrt($g1)}]
    set step $t
    set halvings 0
    while {$w * abs($step) > 1e-8} {
        set step [expr {0.5 * $step}]
        incr halvings
    }
    set value [expr {$step * $step * $step / 6.0}]
    for {set i 0} {$i < $halvings} {incr i} {
        set value [expr {2.0 * $value + 2.0 * [sine $g1 $step] * [versine $g1 $step]}]
        set step [expr {2.0 * $step}]
    }
    return $value
}

# Return the state after a unit input held for t, from rest
proc ::ammos::loopfilter::pulse_state {g1 t} {
    return [list [cubic $g1 $t] [versine $g1 $t] [sine $g1 $t]]
}

# Advance a state over t with no input
proc ::ammos::loopfilter::advance {g1 t state} {
    lassign $state y slope curve
    set sine [sine $g1 $t]
    set versine [versine $g1 $t]
    set cosine [expr {cos(sqrt($g1) * $t)}]
    return [list \
        [expr {$y + $sine * $slope + $versine * $curve}] \
        [expr {$cosine * $slope + $sine * $curve}] \
        [expr {-$g1 * $sine * $slope + $cosine * $curve}]]
}

# Return the states at samples 1 to count for a unit NRZ pulse on [delay, 1 + delay)
proc ::ammos::loopfilter::pulse_states {g1 delay count} {
    set states [list [pulse_state $g1 [expr {1.0 - $delay}]]]
    set ended [pulse_state $g1 1.0]
    for {set k 2} {$k <= $count} {incr k} {
        lappend states [advance $g1 [expr {$k - 1 - $delay}] $ended]
    }
    return $states
}

# Sample the response to a unit NRZ pulse at 1 to count Ts
proc ::ammos::loopfilter::response {numerator g1 delay direct count} {
    lassign $numerator n2 n1 n0
    set samples {}
    foreach state [pulse_states $g1 $delay $count] {
        lassign $state y slope curve
        lappend samples [expr {$n0 * $y + $n1 * $slope + $n2 * $curve}]
    }
    lset samples 0 [expr {[lindex $samples 0] + $direct}]
    return $samples
}

# Solve a square system by Gaussian elimination with partial pivoting
proc ::ammos::loopfilter::solve {matrix right} {
    set size [llength $right]
    set largest 0.0
    foreach row $matrix {
        foreach entry $row {
            set largest [expr {max($largest, abs($entry))}]
        }
    }

    # Eliminate below each pivot
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) <= 1e-13 * $largest} {
            fail compensate "the pulse-response system is singular (g1 puts the resonator at a multiple of the sample rate)"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $right $pivot]
            lset right $pivot [lindex $right $column]
            lset right $column $swap
        }
        set top [lindex $matrix $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $top $column]}]
            for {set j $column} {$j < $size} {incr j} {
                lset matrix $row $j [expr {[lindex $matrix $row $j] - $factor * [lindex $top $j]}]
            }
            lset right $row [expr {[lindex $right $row] - $factor * [lindex $right $column]}]
        }
    }

    # Substitute back
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $right $row]
        for {set j [expr {$row + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $matrix $row $j] * [lindex $result $j]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# ELD compensation
#
# The compensated filter, driven by a pulse delayed by the loop delay, must give
# the prototype's samples for an undelayed pulse. Three states and the direct
# path leave four unknowns, which samples 1 to 4 fix. The later samples follow,
# because both responses then evolve in the same three modes.
proc ::ammos::loopfilter::compensate {coefficients delay} {
    lassign [coefficients compensate $coefficients] a1 a2 a3 g1
    set delay [delay compensate $delay]

    set target [response [list $a1 $a2 [expr {$a1 * $g1 + $a3}]] $g1 0.0 0.0 4]

    # Build the rows for a0c n2 n1 n0
    set matrix {}
    set direct 1.0
    foreach state [pulse_states $g1 $delay 4] {
        lassign $state y slope curve
        lappend matrix [list $direct $curve $slope $y]
        set direct 0.0
    }

    lassign [solve $matrix $target] a0c n2 n1 n0
    return [dict create a0c $a0c n2 $n2 n1 $n1 n0 $n0]
}

# Compensate by the Taylor form, exact at g1 = 0 only
proc ::ammos::loopfilter::taylor {coefficients delay} {
    lassign [coefficients taylor $coefficients] a1 a2 a3 g1
    set t [delay taylor $delay]
    set a1c [expr {$a1 + $a2 * $t + $a3 * $t * $t / 2.0}]
    return [dict create \
        a0c [expr {$a1 * $t + $a2 * $t * $t / 2.0 + $a3 * $t * $t * $t / 6.0}] \
        n2 $a1c \
        n1 [expr {$a2 + $a3 * $t}] \
        n0 [expr {$a3 + $a1c * $g1}]]
}

# Resonator and integrator split
#
# (r1 s + r0)/(s^2 + g1) times (s + b)/s gives r1 = n2, r1 b + r0 = n1 and
# r0 b = n0, so r0 is a root of r0^2 - n1 r0 + n2 n0 = 0 and r1 b is the other.
# ROOT (larger or smaller) names the root that becomes r0. The smaller one
# lowers r0, and so G_DC and fz, and raises b. Note that the name hides Tcl's
# own split for code inside this namespace.
proc ::ammos::loopfilter::split {n2 n1 n0 root} {
    if {$root ni {larger smaller}} {
        fail split "root '$root' is not a root of the stage split; allowed are larger, smaller"
    }
    set n2 [number split n2 $n2]
    set n1 [number split n1 $n1]
    set n0 [number split n0 $n0]
    if {$n2 <= 0 || $n0 <= 0} {
        fail split "n2 = $n2 and n0 = $n0 must both be above 0"
    }

    set square [expr {$n1 * $n1}]
    set product [expr {4.0 * $n2 * $n0}]
    set ratio [expr {$square / $product}]
    if {$ratio < 1.0} {
        fail split [format "the filter cannot be built as a resonator followed by an integrator, because n1^2 = %.6g is below 4 n2 n0 = %.6g (ratio %.4f), so r0 has no real root" $square $product $ratio]
    }

    # Take the root of larger magnitude first, which has no cancellation, and the other from the product
    set first [expr {0.5 * ($n1 + ($n1 < 0 ? -1.0 : 1.0) * sqrt(max(0.0, $square - $product)))}]
    set second [expr {$n2 * $n0 / $first}]
    if {$root eq "larger"} {
        set r0 [expr {max($first, $second)}]
    } else {
        set r0 [expr {min($first, $second)}]
    }
    return [dict create r1 $n2 r0 $r0 b [expr {$n0 / $r0}] ratio $ratio]
}

# Spec entries

proc ::ammos::loopfilter::spec_value {what spec key} {
    if {![dict exists $spec $key]} {
        fail $what "the spec has no $key"
    }
    return [dict get $spec $key]
}

proc ::ammos::loopfilter::sample_time {what spec} {
    set band [spec_value $what $spec band]
    if {![string is list $band] || [llength $band] != 2} {
        fail $what "band '$band' is not two frequencies {low high}"
    }
    set low [number $what "band low" [lindex $band 0]]
    set high [number $what "band high" [lindex $band 1]]
    set osr [number $what osr [spec_value $what $spec osr]]
    if {$low < 0 || $high <= $low || $osr <= 0} {
        fail $what "band {$low $high} and osr $osr are out of range"
    }
    return [list [expr {1.0 / (2.0 * $high * $osr)}] [expr {$high - $low}]]
}

proc ::ammos::loopfilter::scale {what spec} {
    set scale [number $what scale [spec_value $what $spec scale]]
    if {$scale <= 0} {
        fail $what "scale = $scale is out of range; allowed is above 0"
    }
    return $scale
}

# Read g1 of the spec, which the mapping and the predictions divide by
proc ::ammos::loopfilter::resonance {what spec} {
    set g1 [lindex [coefficients $what [spec_value $what $spec loopfilter]] 3]
    if {$g1 <= 0} {
        fail $what "g1 = $g1 is out of range; allowed is above 0, because the resonator needs it"
    }
    return $g1
}

proc ::ammos::loopfilter::positive {what dictionary names label} {
    set values [fetch $what $dictionary $names $label]
    foreach name $names value $values {
        if {$value <= 0} {
            fail $what "$label $name = $value is out of range; allowed is above 0"
        }
    }
    return $values
}

# Map the stages to components, per side of the differential circuit
proc ::ammos::loopfilter::map {spec stages compensated {device {}}} {
    variable boltzmann
    variable temperature
    variable integrator_resistor

    # Check the network resistor
    if {[catch {::ammos::passives::device $device} message]} {
        fail map $message
    }

    lassign [sample_time map $spec] ts bandwidth
    set scale [scale map $spec]
    set g1 [resonance map $spec]
    lassign [positive map [spec_value map $spec noise] resistor "noise entry"] noise
    lassign [positive map $stages {r1 r0 b} stage] r1 r0 b
    lassign [fetch map $compensated a0c coefficient] a0c
    if {$a0c < 0} {
        fail map "a0c = $a0c is out of range; allowed is 0 or above"
    }

    # Size the resonator
    set ri [expr {$noise * $noise / (8.0 * $boltzmann * $temperature * $bandwidth)}]
    set r1_ohm [expr {$ri * $r0 / ($g1 * $scale)}]
    set r3 [expr {$r1_ohm / ($r0 * $r0 / ($r1 * $r1 * $g1) + 1.0)}]
    set c2 [expr {$ts * $r1 / ($r0 * $r3)}]
    set c1 [expr {$c2 * ($r1_ohm - $r3) / $r1_ohm}]

    # Size the integrator/adder
    set r4 $integrator_resistor
    set c4 [expr {$ts / ($scale * $b * $r4)}]

    # Split the direct path into the input and DAC paths, each a0c C4
    set ca [expr {$a0c * $c4}]

    return [dict create Ri $ri R1 $r1_ohm R3 $r3 C1 $c1 C2 $c2 \
        C4 $c4 Cf [expr {$scale * $c4}] R4 $r4 Ca1 $ca Ca2 $ca]
}

# Predict the resonator's pole, zero and DC gain
proc ::ammos::loopfilter::predict {spec stages} {
    set ts [lindex [sample_time predict $spec] 0]
    set scale [scale predict $spec]
    set g1 [resonance predict $spec]
    lassign [positive predict $stages {r1 r0} stage] r1 r0

    set pi [expr {acos(-1.0)}]
    return [dict create \
        f0 [expr {sqrt($g1) / (2.0 * $pi * $ts)}] \
        fz [expr {$r0 / (2.0 * $pi * $r1 * $ts)}] \
        gdc [expr {$r0 / ($g1 * $scale)}]]
}

# Place the resonator's pole against the band edge
proc ::ammos::loopfilter::pole_position {spec} {
    set ts [lindex [sample_time pole $spec] 0]
    set g1 [resonance pole $spec]
    set edge [number pole "band high" [lindex [spec_value pole $spec band] 1]]
    set f0 [expr {sqrt($g1) / (2.0 * acos(-1.0) * $ts)}]
    return [dict create f0 $f0 edge $edge ratio [expr {$f0 / $edge}]]
}

proc ::ammos::loopfilter::pole_text {spec} {
    set position [pole_position $spec]
    set text [format "resonator pole %.4g kHz, %.3f of the band edge at %.4g kHz" \
        [expr {[dict get $position f0] * 1e-3}] [dict get $position ratio] \
        [expr {[dict get $position edge] * 1e-3}]]
    if {[dict get $position ratio] > 1.0} {
        append text " (above the band, so the coefficients do not suit this band and osr)"
    }
    return $text
}

# Compute every loop-filter figure of one spec
proc ::ammos::loopfilter::run {spec} {
    set ts [lindex [sample_time run $spec] 0]
    set delay [delay run [spec_value run $spec delay]]
    set scale [scale run $spec]
    lassign [coefficients run [spec_value run $spec loopfilter]] a1 a2 a3 g1
    set coefficients [dict create a1 $a1 a2 $a2 a3 $a3 g1 $g1]

    set compensated [compensate $coefficients $delay]
    set stages [split [dict get $compensated n2] [dict get $compensated n1] [dict get $compensated n0] \
        [spec_value run $spec split]]
    set components [map $spec $stages $compensated]
    set predictions [predict $spec $stages]

    return [dict create ts $ts delay $delay scale $scale \
        coefficients $coefficients compensated $compensated stages $stages \
        components $components predictions $predictions]
}
