# Resonator with OA1's finite gain

namespace eval ::ammos::resonator {
    namespace import ::ammos::complex::*
    variable levels 15
    variable corner_names {tt ss_cold ss_hot ff_cold ff_hot sf fs}
    variable pi [expr {acos(-1.0)}]
}

proc ::ammos::resonator::fail {what message} {
    return -code error -level 2 -errorcode [list AMMOS RESONATOR $what] "resonator $what: $message"
}

# Checked inputs

proc ::ammos::resonator::number {what name value} {
    set number [::ammos::decimal $value]
    if {$number eq ""} {
        fail $what "$name = '$value' is not a number"
    }
    return $number
}

proc ::ammos::resonator::entry {what dictionary key label} {
    if {![string is list $dictionary] || [llength $dictionary] % 2} {
        fail $what "$label is not a list of names and values"
    }
    if {![dict exists $dictionary $key]} {
        fail $what "$label has no $key"
    }
    return [dict get $dictionary $key]
}

proc ::ammos::resonator::positive {what dictionary names label} {
    set values {}
    foreach name $names {
        set value [number $what "$label $name" [entry $what $dictionary $name $label]]
        if {$value <= 0} {
            fail $what "$label $name = $value is out of range; allowed is above 0"
        }
        lappend values $value
    }
    return $values
}

# Read OA1's model: a0, gbw and cin always, p2, p3 and zero when given
#
# The zero of Rz and Cc is taken as left half-plane when positive and right
# half-plane when negative, which is where it lies while Rz is below 1/gm2.
# The model's gain and poles already hold the chip's load on the outputs.
proc ::ammos::resonator::opamp {what model} {
    lassign [positive $what $model {a0 gbw} "OA1 model"] a0 gbw
    set cin [number $what "OA1 model cin" [entry $what $model cin "OA1 model"]]
    if {$cin < 0} {
        fail $what "OA1 model cin = $cin is out of range; allowed is 0 or above"
    }
    set result [dict create a0 $a0 gbw $gbw cin $cin p2 {} p3 {} zero {}]
    foreach pole {p2 p3} {
        if {[dict exists $model $pole]} {
            dict set result $pole [lindex [positive $what $model $pole "OA1 model"] 0]
        }
    }
    if {[dict exists $model zero]} {
        set zero [number $what "OA1 model zero" [dict get $model zero]]
        if {$zero == 0} {
            fail $what "OA1 model zero = 0 is out of range; give a frequency in Hz, negative in the right half-plane"
        }
        dict set result zero $zero
    }
    return $result
}

# Return the passives, Ts and K at a corner, or at the exact values for corner {}
proc ::ammos::resonator::stage {what loopfilter corner} {
    set components [entry $what $loopfilter components loopfilter]
    lassign [positive $what $components {Ri R1 R3 C1 C2} component] ri r1 r3 c1 c2
    lassign [positive $what $loopfilter {ts scale} loopfilter] ts scale

    set resistor 1.0
    set capacitor 1.0
    if {$corner ne ""} {
        set corners [entry $what $loopfilter corners loopfilter]
        set ratios [entry $what $corners $corner "loopfilter corners"]
        lassign [positive $what $ratios {resistor capacitor} "corner $corner"] resistor capacitor
    }
    return [dict create Ri [expr {$ri * $resistor}] R1 [expr {$r1 * $resistor}] \
        R3 [expr {$r3 * $resistor}] C1 [expr {$c1 * $capacitor}] C2 [expr {$c2 * $capacitor}] \
        ts $ts scale $scale resistor $resistor capacitor $capacitor]
}

# Polynomials as real coefficients, lowest power first

proc ::ammos::resonator::poly_add {a b} {
    set result {}
    foreach x $a y $b {
        lappend result [expr {($x eq "" ? 0.0 : $x) + ($y eq "" ? 0.0 : $y)}]
    }
    return $result
}

proc ::ammos::resonator::poly_scale {a factor} {
    set result {}
    foreach x $a {
        lappend result [expr {$x * $factor}]
    }
    return $result
}

proc ::ammos::resonator::poly_multiply {a b} {
    set result [lrepeat [expr {[llength $a] + [llength $b] - 1}] 0.0]
    set i 0
    foreach x $a {
        set j $i
        foreach y $b {
            lset result $j [expr {[lindex $result $j] + $x * $y}]
            incr j
        }
        incr i
    }
    return $result
}

# Evaluate a real or complex polynomial at a complex point
proc ::ammos::resonator::poly_value {coefficients point} {
    set value {0.0 0.0}
    foreach c [lreverse $coefficients] {
        if {[llength $c] == 1} {
            set c [list $c 0.0]
        }
        set value [add [multiply $value $point] $c]
    }
    return $value
}

proc ::ammos::resonator::poly_derivative {coefficients} {
    set result {}
    set power 0
    foreach c $coefficients {
        if {$power > 0} {
            lappend result [expr {$power * $c}]
        }
        incr power
    }
    return $result
}

# Roots of a real polynomial by the Aberth iteration, polished by Newton steps
proc ::ammos::resonator::roots {coefficients} {
    while {[llength $coefficients] > 1 && [lindex $coefficients end] == 0} {
        set coefficients [lrange $coefficients 0 end-1]
    }
    set zeros {}
    while {[llength $coefficients] > 1 && [lindex $coefficients 0] == 0} {
        set coefficients [lrange $coefficients 1 end]
        lappend zeros {0.0 0.0}
    }
    set degree [expr {[llength $coefficients] - 1}]
    if {$degree < 1} {
        return $zeros
    }
    set monic [poly_scale $coefficients [expr {1.0 / [lindex $coefficients end]}]]
    set slope [poly_derivative $monic]

    # Start on a circle at the geometric mean of the root magnitudes
    set radius [expr {abs([lindex $monic 0]) ** (1.0 / $degree)}]
    set estimates {}
    for {set k 0} {$k < $degree} {incr k} {
        set angle [expr {2.0 * acos(-1.0) * $k / $degree + 0.4}]
        lappend estimates [list [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]]
    }

    # Iterate until every estimate stands still
    set settled 0
    for {set pass 0} {$pass < 500 && !$settled} {incr pass} {
        set settled 1
        for {set k 0} {$k < $degree} {incr k} {
            set z [lindex $estimates $k]
            set value [poly_value $monic $z]
            if {[magnitude $value] == 0} continue
            set ratio [divide $value [poly_value $slope $z]]
            set sum {0.0 0.0}
            for {set j 0} {$j < $degree} {incr j} {
                if {$j != $k} {
                    set sum [add $sum [divide {1.0 0.0} [subtract $z [lindex $estimates $j]]]]
                }
            }
            set step [divide $ratio [subtract {1.0 0.0} [multiply $ratio $sum]]]
            set z [subtract $z $step]
            lset estimates $k $z
            if {[magnitude $step] > 1e-14 * max([magnitude $z], 1e-300)} {
                set settled 0
            }
        }
    }
    if {!$settled} {
        fail roots "the polynomial {$coefficients} did not settle in 500 passes"
    }

    # Polish each root on the monic polynomial
    set result {}
    foreach z $estimates {
        for {set pass 0} {$pass < 3} {incr pass} {
            set derivative [poly_value $slope $z]
            if {[magnitude $derivative] == 0} break
            set z [subtract $z [divide [poly_value $monic $z] $derivative]]
        }
        lappend result $z
    }
    return [concat $zeros $result]
}

# Return the largest magnitude of a list of complex numbers
proc ::ammos::resonator::largest {values} {
    if {![llength $values]} {
        fail largest "no values"
    }
    set result 0.0
    foreach value $values {
        set result [expr {max($result, [magnitude $value])}]
    }
    return $result
}

proc ::ammos::resonator::by_magnitude {values} {
    set keyed {}
    foreach value $values {
        lappend keyed [list [magnitude $value] $value]
    }
    set result {}
    foreach item [lsort -real -index 0 $keyed] {
        lappend result [lindex $item 1]
    }
    return $result
}

# Transfer function of the stage
#
# In u = s Ts, with g = R1/Ri, A = a0 Na/Da and the half circuit's node
# equation 1/Ri + s cin + (A + 1) (1/R1 + s C1) - (A - 1) s C2/(1 + s R3 C2) = 0,
# multiplying through by R1 Da (1 + s R3 C2) gives
#   D = Da E (g + u R1 cin/Ts) + (a0 Na + Da) E F - (a0 Na - Da) u R1 C2/Ts
#   N = g a0 Na E
# with E = 1 + u R3 C2/Ts and F = 1 + u R1 C1/Ts, and H = N/D. Da starts with
# the dominant factor 1 + s a0/(2 pi gbw).
proc ::ammos::resonator::polynomials {stage opamp} {
    variable pi
    dict with stage {}
    dict with opamp {}

    # Build OA1's gain
    set opamp_numerator {1.0}
    set opamp_denominator [list 1.0 [expr {$a0 / (2.0 * $pi * $gbw * $ts)}]]
    foreach pole [list $p2 $p3] {
        if {$pole ne ""} {
            set opamp_denominator [poly_multiply $opamp_denominator [list 1.0 [expr {1.0 / (2.0 * $pi * $pole * $ts)}]]]
        }
    }
    if {$zero ne ""} {
        set opamp_numerator [list 1.0 [expr {1.0 / (2.0 * $pi * $zero * $ts)}]]
    }

    # Combine the branches
    set gain [expr {$R1 / $Ri}]
    set series [list 1.0 [expr {$R3 * $C2 / $ts}]]
    set feedback [list 1.0 [expr {$R1 * $C1 / $ts}]]
    set cross [list 0.0 [expr {$R1 * $C2 / $ts}]]
    set input [list $gain [expr {$R1 * $cin / $ts}]]
    set forward [poly_scale $opamp_numerator $a0]
    set denominator [poly_add \
        [poly_multiply [poly_multiply $opamp_denominator $series] $input] \
        [poly_add \
            [poly_multiply [poly_multiply [poly_add $forward $opamp_denominator] $series] $feedback] \
            [poly_scale [poly_multiply [poly_add $forward [poly_scale $opamp_denominator -1.0]] $cross] -1.0]]]
    set numerator [poly_scale [poly_multiply $forward $series] $gain]
    return [list $numerator $denominator]
}

# Differential transfer at one frequency, as {real imaginary}
#
# The node equations of both halves are solved with OA1 as a differential
# gain A(s) and an ideal common-mode loop. The
# output is taken with the sign of H(s) = (R1/Ri)(1 + s R3 C2)/(1 + s^2 R1 R3
# C1 C2), positive at DC.
proc ::ammos::resonator::response {loopfilter model frequency {corner {}}} {
    variable pi
    set stage [stage response $loopfilter $corner]
    set opamp [opamp response $model]
    set frequency [number response frequency $frequency]
    if {$frequency < 0} {
        fail response "frequency = $frequency is out of range; allowed is 0 or above"
    }
    dict with stage {}
    dict with opamp {}

    # Evaluate OA1's gain at s
    set s [list 0.0 [expr {2.0 * $pi * $frequency}]]
    set gain [divide [list $a0 0.0] [add {1.0 0.0} [multiply $s [list [expr {$a0 / (2.0 * $pi * $gbw)}] 0.0]]]]
    foreach pole [list $p2 $p3] {
        if {$pole ne ""} {
            set gain [divide $gain [add {1.0 0.0} [divide $s [list [expr {2.0 * $pi * $pole}] 0.0]]]]
        }
    }
    if {$zero ne ""} {
        set gain [multiply $gain [add {1.0 0.0} [divide $s [list [expr {2.0 * $pi * $zero}] 0.0]]]]
    }

    # Set up the branch admittances
    set input [list [expr {1.0 / $Ri}] 0.0]
    set feedback [add [list [expr {1.0 / $R1}] 0.0] [multiply $s [list $C1 0.0]]]
    set series [divide [multiply $s [list $C2 0.0]] \
        [add {1.0 0.0} [multiply $s [list [expr {$R3 * $C2}] 0.0]]]]
    set ground [multiply $s [list $cin 0.0]]
    set own [add [add [add $input $feedback] $series] $ground]
    set negative_feedback [multiply {-1.0 0.0} $feedback]
    set negative_series [multiply {-1.0 0.0} $series]

    # Solve for xa, xb, ya, yb with +1/2 and -1/2 at the inputs
    set zero_entry {0.0 0.0}
    set matrix [list \
        [list $own $zero_entry $negative_feedback $negative_series] \
        [list $zero_entry $own $negative_series $negative_feedback] \
        [list $gain [multiply {-1.0 0.0} $gain] {1.0 0.0} {-1.0 0.0}] \
        [list $zero_entry $zero_entry {1.0 0.0} {1.0 0.0}]]
    set right [list [multiply $input {0.5 0.0}] [multiply $input {-0.5 0.0}] $zero_entry $zero_entry]
    lassign [solve $matrix $right] xa xb ya yb
    return [subtract $yb $ya]
}

# Solve a complex linear system by Gaussian elimination with partial pivoting
proc ::ammos::resonator::solve {matrix right} {
    set size [llength $right]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {[magnitude [lindex $matrix $row $column]] > [magnitude [lindex $matrix $pivot $column]]} {
                set pivot $row
            }
        }
        if {[magnitude [lindex $matrix $pivot $column]] == 0} {
            fail response "the node equations are singular"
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
            set factor [divide [lindex $matrix $row $column] [lindex $top $column]]
            for {set j $column} {$j < $size} {incr j} {
                lset matrix $row $j [subtract [lindex $matrix $row $j] [multiply $factor [lindex $top $j]]]
            }
            lset right $row [subtract [lindex $right $row] [multiply $factor [lindex $right $column]]]
        }
    }
    set result [lrepeat $size {0.0 0.0}]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $right $row]
        for {set j [expr {$row + 1}]} {$j < $size} {incr j} {
            set sum [subtract $sum [multiply [lindex $matrix $row $j] [lindex $result $j]]]
        }
        lset result $row [divide $sum [lindex $matrix $row $row]]
    }
    return $result
}

# Poles and zeros of the stage in u = s Ts
proc ::ammos::resonator::singularities {what loopfilter model corner} {
    set stage [stage $what $loopfilter $corner]
    set opamp [opamp $what $model]
    lassign [polynomials $stage $opamp] numerator denominator
    return [dict create stage $stage numerator $numerator denominator $denominator \
        zeros [roots $numerator] poles [by_magnitude [roots $denominator]]]
}

# Phase of one factor (u - root) at u = j w, continuous in w for roots off the axis
proc ::ammos::resonator::factor_phase {root omega} {
    lassign $root real imaginary
    if {$real <= 0} {
        return [expr {atan2($omega - $imaginary, -$real)}]
    }
    return [expr {-acos(-1.0) - atan2($omega - $imaginary, $real)}]
}

# Phase at u = j w relative to DC
proc ::ammos::resonator::relative_phase {zeros poles omega} {
    set phase 0.0
    foreach root $zeros {
        set phase [expr {$phase + [factor_phase $root $omega] - [factor_phase $root 0.0]}]
    }
    foreach root $poles {
        set phase [expr {$phase - [factor_phase $root $omega] + [factor_phase $root 0.0]}]
    }
    return $phase
}

# First frequency at which the phase, relative to DC, reaches -90 degrees
proc ::ammos::resonator::pole_frequency {loopfilter model corner} {
    variable pi
    set found [singularities pole_frequency $loopfilter $model $corner]
    set zeros [dict get $found zeros]
    set poles [dict get $found poles]
    set ts [dict get $found stage ts]

    # Scan a log grid that also holds every pole's and zero's frequency
    set scales {}
    foreach root [concat $zeros $poles] {
        if {[magnitude $root] > 0} {
            lappend scales [magnitude $root]
        }
    }
    if {![llength $scales]} {
        fail pole_frequency "the stage has no poles or zeros away from the origin"
    }
    set scales [lsort -real $scales]
    set low [expr {1e-4 * [lindex $scales 0]}]
    set high [expr {1e3 * [lindex $scales end]}]
    set grid {}
    for {set k 0} {$low * 10 ** ($k / 100.0) <= $high} {incr k} {
        lappend grid [expr {$low * 10 ** ($k / 100.0)}]
    }
    foreach root [concat $zeros $poles] {
        set imaginary [expr {abs([lindex $root 1])}]
        if {$imaginary > $low && $imaginary < $high} {
            lappend grid $imaginary [expr {$imaginary * (1.0 - 1e-9)}] [expr {$imaginary * (1.0 + 1e-9)}]
        }
    }
    set grid [lsort -real -unique $grid]

    set target [expr {-0.5 * $pi}]
    set previous [lindex $grid 0]
    if {[relative_phase $zeros $poles $previous] <= $target} {
        fail pole_frequency "the phase is already below -90 degrees at [format %.4g [expr {$previous / (2.0 * $pi * $ts)}]] Hz"
    }
    foreach omega [lrange $grid 1 end] {
        if {[relative_phase $zeros $poles $omega] <= $target} {
            # Bisect the bracket
            set below $previous
            set above $omega
            for {set pass 0} {$pass < 200 && $above - $below > 1e-13 * $above} {incr pass} {
                set middle [expr {0.5 * ($below + $above)}]
                if {[relative_phase $zeros $poles $middle] <= $target} {
                    set above $middle
                } else {
                    set below $middle
                }
            }
            return [expr {$above / (2.0 * $pi * $ts)}]
        }
        set previous $omega
    }
    fail pole_frequency "the phase does not reach -90 degrees below [format %.4g [expr {$high / (2.0 * $pi * $ts)}]] Hz"
}

# Return the resonator's pair, the two slowest poles, and the rest
proc ::ammos::resonator::pair {poles} {
    if {[llength $poles] < 2} {
        fail q "the stage has [llength $poles] poles, not a resonator pair"
    }
    set sorted [by_magnitude $poles]
    lassign $sorted first second
    set product [multiply $first $second]
    set sum [add $first $second]
    set scale [expr {[magnitude $first] * [magnitude $second]}]
    if {abs([lindex $product 1]) > 1e-9 * $scale || abs([lindex $sum 1]) > 1e-9 * sqrt($scale)} {
        fail q "the two slowest poles [format {%.4g%+.4gj and %.4g%+.4gj} {*}$first {*}$second] are neither a complex pair nor both real"
    }
    return [list $first $second [lrange $sorted 2 end]]
}

# Resonator poles and Q with OA1's finite gain
#
# Returns q, the natural frequency in Hz, and the pair and the other poles as
# {real imaginary} in Hz (s / 2 pi).
proc ::ammos::resonator::q {loopfilter model corner} {
    variable pi
    set found [singularities q $loopfilter $model $corner]
    set ts [dict get $found stage ts]
    lassign [pair [dict get $found poles]] first second others

    set product [lindex [multiply $first $second] 0]
    set sum [lindex [add $first $second] 0]
    if {$product <= 0} {
        fail q "the pair [format {%.4g and %.4g} [lindex $first 0] [lindex $second 0]] lies on both sides of the origin"
    }
    set natural [expr {sqrt($product)}]
    set quality [expr {$sum == 0 ? "Inf" : -$natural / $sum}]

    set hertz [expr {1.0 / (2.0 * $pi * $ts)}]
    set scaled {}
    foreach pole [concat [list $first $second] $others] {
        lappend scaled [list [expr {[lindex $pole 0] * $hertz}] [expr {[lindex $pole 1] * $hertz}]]
    }
    return [dict create q $quality frequency [expr {$natural * $hertz}] \
        poles [lrange $scaled 0 1] others [lrange $scaled 2 end]]
}

# Residue of N/D at a simple pole
proc ::ammos::resonator::residue {numerator denominator pole} {
    return [divide [poly_value $numerator $pole] [poly_value [poly_derivative $denominator] $pole]]
}

# Sections of the stage, times K, in u = s Ts
#
# The resonator pair becomes (m1 u + m0)/(u^2 + beta u + gamma), with the
# numerator from the pair's residues. OA1's faster poles are kept as their own
# sections, a conjugate pair the same way and a real pole as k/(u + sigma).
# Keep them, because they add about 0.1 Ts of lag. For a 5 MHz OA1 at ff_hot,
# dropping them moves the largest closed-loop pole from 1.09 to 0.95 and hides
# an unstable loop.
proc ::ammos::resonator::sections {loopfilter model corner {what quantization}} {
    set found [singularities $what $loopfilter $model $corner]
    lassign [pair [dict get $found poles]] first second others
    set numerator [poly_scale [dict get $found numerator] [dict get $found stage scale]]
    set denominator [dict get $found denominator]

    if {[magnitude [subtract $first $second]] <= 1e-9 * [magnitude $first]} {
        fail $what "the resonator pair is a double pole, which has no residues"
    }
    set result [list [quadratic $first $second \
        [residue $numerator $denominator $first] [residue $numerator $denominator $second]]]

    # Split the faster poles into real ones and conjugate pairs
    set upper {}
    set lower 0
    foreach pole $others {
        lassign $pole real imaginary
        if {abs($imaginary) <= 1e-9 * [magnitude $pole]} {
            set k [lindex [residue $numerator $denominator [list $real 0.0]] 0]
            lappend result [dict create order 1 k $k sigma [expr {-$real}]]
        } elseif {$imaginary > 0} {
            lappend upper $pole
        } else {
            incr lower
        }
    }
    if {[llength $upper] != $lower} {
        fail $what "OA1's fast poles do not come in conjugate pairs"
    }
    foreach pole $upper {
        set conjugate [list [lindex $pole 0] [expr {-[lindex $pole 1]}]]
        lappend result [quadratic $pole $conjugate \
            [residue $numerator $denominator $pole] [residue $numerator $denominator $conjugate]]
    }
    return $result
}

# Second-order section from two poles and their residues
proc ::ammos::resonator::quadratic {first second first_residue second_residue} {
    return [dict create order 2 \
        m1 [lindex [add $first_residue $second_residue] 0] \
        m0 [expr {-[lindex [add [multiply $first_residue $second] [multiply $second_residue $first]] 0]}] \
        beta [expr {-[lindex [add $first $second] 0]}] \
        gamma [lindex [multiply $first $second] 0]]
}

# Closed-form state space of the lossy loop filter
#
# Each second-order section is a chain y, y', y'' of 1/(u (u^2 + beta u + gamma))
# with time in Ts, whose output through the integrator/adder is
# n0 y + n1 y' + n2 y''. With alpha = beta/2, e = exp(-alpha t) and S, C the
# sine and cosine of the damped frequency (hyperbolic for real poles), a unit
# input held for t gives
#   y'' = e S,  y' = V = (1 - e (C + alpha S))/gamma,  y = (t - e S - 2 alpha V)/gamma
# which reduce to the lossless forms of the ELD step at beta = 0. V and y lose
# digits to cancellation as gamma t^2 falls, about 9 of 16 at gamma = 3e-4 and
# t = 0.5, which is still far finer than the noise integral needs.

proc ::ammos::resonator::damped {beta gamma t} {
    set alpha [expr {0.5 * $beta}]
    set square [expr {$gamma - $alpha * $alpha}]
    set x [expr {sqrt(abs($square)) * $t}]
    if {$x < 1e-8} {
        set sine $t
        set cosine 1.0
    } elseif {$square > 0} {
        set sine [expr {$t * sin($x) / $x}]
        set cosine [expr {cos($x)}]
    } else {
        set sine [expr {$t * sinh($x) / $x}]
        set cosine [expr {cosh($x)}]
    }
    set decay [expr {exp(-$alpha * $t)}]
    set versine [expr {(1.0 - $decay * ($cosine + $alpha * $sine)) / $gamma}]
    set first [expr {$decay * $sine + 2.0 * $alpha * $versine}]
    return [dict create decay $decay sine $sine cosine $cosine alpha $alpha \
        versine $versine first $first cubic [expr {($t - $first) / $gamma}]]
}

proc ::ammos::resonator::pulse_state {beta gamma t} {
    set terms [damped $beta $gamma $t]
    dict with terms {}
    return [list $cubic $versine [expr {$decay * $sine}]]
}

proc ::ammos::resonator::transition {beta gamma t} {
    set terms [damped $beta $gamma $t]
    dict with terms {}
    return [list \
        [list 1.0 $first $versine] \
        [list 0.0 [expr {$decay * ($cosine + $alpha * $sine)}] [expr {$decay * $sine}]] \
        [list 0.0 [expr {-$gamma * $decay * $sine}] [expr {$decay * ($cosine - $alpha * $sine)}]]]
}

# Closed forms of a first-order section's chain y, y' of 1/(u (u + sigma))
proc ::ammos::resonator::first_order {sigma t} {
    set decay [expr {exp(-$sigma * $t)}]
    set rise [expr {(1.0 - $decay) / $sigma}]
    return [dict create decay $decay rise $rise cubic [expr {($t - $rise) / $sigma}]]
}

# Pieces of every section over a time t, on the shared integrator state Y
#
# Every section's y is integrated into one state Y = sum n0 y, so the loop has
# a single pole at z = 1, as the circuit does. Returns the pulse state and the
# transition matrix, with Y first.
proc ::ammos::resonator::chain {sections integrator t} {
    set size 1
    foreach section $sections {
        incr size [dict get $section order]
    }
    set matrix {}
    for {set i 0} {$i < $size} {incr i} {
        set line [lrepeat $size 0.0]
        lset line $i 1.0
        lappend matrix $line
    }
    set pulse [lrepeat $size 0.0]
    set row [lrepeat $size 0.0]
    lset row 0 1.0

    set index 1
    foreach section $sections {
        if {[dict get $section order] == 2} {
            dict with section {}
            set weight [expr {$m0 * $integrator}]
            set step [transition $beta $gamma $t]
            lassign [pulse_state $beta $gamma $t] cubic versine curve
            lset pulse 0 [expr {[lindex $pulse 0] + $weight * $cubic}]
            lset pulse $index $versine
            lset pulse [expr {$index + 1}] $curve
            for {set j 0} {$j < 2} {incr j} {
                lset matrix 0 [expr {$index + $j}] [expr {$weight * [lindex $step 0 [expr {$j + 1}]]}]
                for {set i 0} {$i < 2} {incr i} {
                    lset matrix [expr {$index + $i}] [expr {$index + $j}] [lindex $step [expr {$i + 1}] [expr {$j + 1}]]
                }
            }
            lset row $index [expr {$m1 * $integrator + $m0}]
            lset row [expr {$index + 1}] $m1
            incr index 2
        } else {
            dict with section {}
            set weight [expr {$k * $integrator}]
            set terms [first_order $sigma $t]
            lset pulse 0 [expr {[lindex $pulse 0] + $weight * [dict get $terms cubic]}]
            lset pulse $index [dict get $terms rise]
            lset matrix 0 $index [expr {$weight * [dict get $terms rise]}]
            lset matrix $index $index [dict get $terms decay]
            lset row $index $k
            incr index
        }
    }
    return [dict create pulse $pulse matrix $matrix row $row]
}

# Discrete loop with the NRZ DAC delayed by the loop delay
#
# The last state is the previous DAC value, as in the ELD step. Returns the
# closed-loop matrix and the open-loop poles in z.
proc ::ammos::resonator::loop {sections integrator direct delay} {
    foreach section $sections {
        if {[dict get $section order] == 2 && [dict get $section gamma] <= 0} {
            fail quantization "a section has gamma = [dict get $section gamma]; the closed forms need a pair with a positive product"
        }
    }
    set whole [chain $sections $integrator 1.0]
    set late [dict get [chain $sections $integrator [expr {1.0 - $delay}]] pulse]
    set step [dict get $whole matrix]
    set row [dict get $whole row]
    set early {}
    foreach all [dict get $whole pulse] part $late {
        lappend early [expr {$all - $part}]
    }

    set size [llength $row]
    set matrix {}
    for {set i 0} {$i < $size} {incr i} {
        set line {}
        for {set j 0} {$j < $size} {incr j} {
            lappend line [expr {[lindex $step $i $j] - [lindex $late $i] * [lindex $row $j]}]
        }
        lappend line [expr {[lindex $late $i] * $direct - [lindex $early $i]}]
        lappend matrix $line
    }
    lappend matrix [concat $row [expr {-$direct}]]

    # Map the open-loop poles: the integrator and exp(u) of every section
    set open [list {1.0 0.0}]
    foreach section $sections {
        if {[dict get $section order] == 1} {
            lappend open [list [expr {exp(-[dict get $section sigma])}] 0.0]
            continue
        }
        set alpha [expr {0.5 * [dict get $section beta]}]
        set square [expr {[dict get $section gamma] - $alpha * $alpha}]
        set decay [expr {exp(-$alpha)}]
        if {$square >= 0} {
            set angle [expr {sqrt($square)}]
            lappend open [list [expr {$decay * cos($angle)}] [expr {$decay * sin($angle)}]] \
                [list [expr {$decay * cos($angle)}] [expr {-$decay * sin($angle)}]]
        } else {
            set spread [expr {sqrt(-$square)}]
            lappend open [list [expr {$decay * exp($spread)}] 0.0] [list [expr {$decay * exp(-$spread)}] 0.0]
        }
    }
    return [dict create matrix $matrix open $open]
}

# Characteristic polynomial det(z I - M) by Faddeev-LeVerrier, lowest power first
proc ::ammos::resonator::characteristic {matrix} {
    set size [llength $matrix]
    set identity {}
    for {set i 0} {$i < $size} {incr i} {
        set line [lrepeat $size 0.0]
        lset line $i 1.0
        lappend identity $line
    }
    set coefficients [list 1.0]
    set current $identity
    for {set k 1} {$k <= $size} {incr k} {
        set product [matrix_product $matrix $current]
        set trace 0.0
        for {set i 0} {$i < $size} {incr i} {
            set trace [expr {$trace + [lindex $product $i $i]}]
        }
        set c [expr {-$trace / $k}]
        lappend coefficients $c
        set current $product
        for {set i 0} {$i < $size} {incr i} {
            lset current $i $i [expr {[lindex $current $i $i] + $c}]
        }
    }
    return [lreverse $coefficients]
}

proc ::ammos::resonator::matrix_product {a b} {
    set result {}
    set size [llength $b]
    foreach line $a {
        set out {}
        for {set j 0} {$j < $size} {incr j} {
            set sum 0.0
            for {set k 0} {$k < $size} {incr k} {
                set sum [expr {$sum + [lindex $line $k] * [lindex $b $k $j]}]
            }
            lappend out $sum
        }
        lappend result $out
    }
    return $result
}

# |NTF|^2 at z = exp(j w), NTF = z (z - 1) prod (z - exp(p)) / det(z I - M)
proc ::ammos::resonator::ntf_power {open closed omega} {
    set z [list [expr {cos($omega)}] [expr {sin($omega)}]]
    set numerator $z
    foreach pole $open {
        set numerator [multiply $numerator [subtract $z $pole]]
    }
    set ratio [magnitude [divide $numerator [poly_value $closed $z]]]
    return [expr {$ratio * $ratio}]
}

# Integral of |NTF|^2 over w from low to high (rad per sample), by Simpson's rule
proc ::ammos::resonator::ntf_integral {open closed low high {intervals 4000}} {
    set h [expr {($high - $low) / $intervals}]
    set sum [expr {[ntf_power $open $closed $low] + [ntf_power $open $closed $high]}]
    for {set k 1} {$k < $intervals} {incr k} {
        set weight [expr {$k % 2 ? 4.0 : 2.0}]
        set sum [expr {$sum + $weight * [ntf_power $open $closed [expr {$low + $k * $h}]]}]
    }
    return [expr {$sum * $h / 3.0}]
}

# Closed loop of the sections: largest pole, and the NTF's pieces
proc ::ammos::resonator::closed_loop {sections integrator direct delay} {
    set loop [loop $sections $integrator $direct $delay]
    set closed [characteristic [dict get $loop matrix]]
    return [dict create open [dict get $loop open] closed $closed \
        largest_pole [largest [roots $closed]]]
}

# In-band quantization noise of the lossy loop at a corner
#
# The 15 levels span the DAC's full range, which equals the peak of a
# full-scale input (sqrt(2) full_scale each way), and the signal transfer is 1
# in the band. The quantization noise in DAC units is therefore the
# input-referred noise, with the step 2 sqrt(2) full_scale / 14 and a white
# density of step^2/12 over 0 to fs/2. An unstable loop has no noise figure,
# so its noise is Inf and its margin -Inf.
proc ::ammos::resonator::quantization {spec loopfilter model corner thermal} {
    variable levels
    variable pi
    set full_scale [number quantization full_scale [entry quantization $spec full_scale spec]]
    set band [entry quantization $spec band spec]
    if {![string is list $band] || [llength $band] != 2} {
        fail quantization "band '$band' is not two frequencies {low high}"
    }
    set low [number quantization "band low" [lindex $band 0]]
    set high [number quantization "band high" [lindex $band 1]]
    set thermal [number quantization thermal $thermal]
    if {$full_scale <= 0 || $low < 0 || $high <= $low || $thermal <= 0} {
        fail quantization "full_scale $full_scale, band {$low $high} and thermal noise $thermal must be above 0, with low below high"
    }

    # Read the integrator, direct path and delay
    set stages [entry quantization $loopfilter stages loopfilter]
    lassign [positive quantization $stages b stage] b
    set compensated [entry quantization $loopfilter compensated loopfilter]
    set direct [number quantization a0c [entry quantization $compensated a0c "compensated coefficients"]]
    set delay [number quantization delay [entry quantization $loopfilter delay loopfilter]]
    set ts [lindex [positive quantization $loopfilter ts loopfilter] 0]
    if {$direct < 0 || $delay < 0 || $delay > 1} {
        fail quantization "a0c = $direct and delay = $delay Ts are out of range"
    }

    # Scale the integrator's time constant with the corner
    set sections [sections $loopfilter $model $corner]
    set stage [stage quantization $loopfilter $corner]
    set integrator [expr {$b / ([dict get $stage resistor] * [dict get $stage capacitor])}]
    set result [closed_loop $sections $integrator $direct $delay]
    set largest_pole [dict get $result largest_pole]
    if {$largest_pole >= 1.0} {
        return [dict create noise Inf margin -Inf largest_pole $largest_pole]
    }

    # Integrate the in-band noise
    set integral [ntf_integral [dict get $result open] [dict get $result closed] \
        [expr {2.0 * $pi * $low * $ts}] [expr {2.0 * $pi * $high * $ts}]]
    set step [expr {2.0 * sqrt(2.0) * $full_scale / ($levels - 1)}]
    set noise [expr {sqrt($step * $step / 12.0 * $integral / $pi)}]
    return [dict create noise $noise margin [expr {20.0 * log10($thermal / $noise)}] \
        largest_pole $largest_pole]
}

# Figures of the predict step
#
# MODELS maps every corner to OA1's model there. The thermal floor is the
# total of the noise terms at typical, where the specification sets it.
proc ::ammos::resonator::predict {spec loopfilter models} {
    variable corner_names
    set predictions [entry predict $loopfilter predictions loopfilter]
    lassign [positive predict $predictions {f0 fz gdc} predictions] f0 fz gdc
    set tt [entry predict $models tt "OA1 models"]
    set noise [::ammos::noise::terms $spec $loopfilter [entry predict $tt noise "OA1 model at tt"]]
    set thermal [dict get $noise total]

    set corners [dict create]
    foreach corner $corner_names {
        set model [entry predict $models $corner "OA1 models"]
        set poles [q $loopfilter $model $corner]
        set quantization [quantization $spec $loopfilter $model $corner $thermal]
        dict set corners $corner [dict create \
            pole_frequency [pole_frequency $loopfilter $model $corner] \
            q [dict get $poles q] \
            margin_db [dict get $quantization margin] \
            largest_pole [dict get $quantization largest_pole] \
            quantization_noise [dict get $quantization noise]]
    }
    return [dict create f0 $f0 fz $fz gdc $gdc corners $corners noise $noise]
}

# Resonator swing in the time domain
#
# The loop runs on the closed-form state space above, with the input held over
# each period. The stage's output is read at swing_points even steps inside
# every period and at the DAC edge, over swing_record samples after
# swing_settle. Each input makes an odd whole number of cycles over the
# record, so that it meets the clock at a new phase on every sample. A tone
# locked to the clock, such as 20 kHz at 3 MHz, repeats 150 phases and reads
# the peak low.

namespace eval ::ammos::resonator {
    variable swing_dbfs -1.0
    variable swing_low 1e3
    variable swing_settle 2048
    variable swing_record 16384
    variable swing_points 8
    variable swing_bound 8.0
}

# Cycles per sample of a run input: the largest odd count over the record at or below FREQUENCY
proc ::ammos::resonator::swing_cycles {frequency ts} {
    variable swing_record

    # Round up by a trace, so that a whole count is not lost to rounding
    set count [expr {int(floor($frequency * $ts * $swing_record * (1.0 + 1e-12)))}]
    if {$count % 2 == 0} {
        incr count -1
    }
    if {$count < 1} {
        fail swing "a [format %g $frequency] Hz input makes less than one cycle in $swing_record samples of [format %g $ts] s"
    }
    return [expr {double($count) / $swing_record}]
}

# Refuse a run that has no swing, with an error code of its own
proc ::ammos::resonator::refuse {message} {
    return -code error -level 2 -errorcode {AMMOS RESONATOR swing refused} "resonator swing: $message"
}

# Sections of the stage with an ideal OA1, times K
#
# With a0 unbounded, K times the stage is (r1 u + r0)/(u^2 + g1) in u = s Ts.
# It is taken from the split coefficients, not from the mapped components, so
# that a mapping fault cannot hide the swing that the size step sizes for. The
# corner's RC factor f scales every time constant, so u becomes f u.
proc ::ammos::resonator::ideal_sections {what loopfilter corner} {
    set stage [stage $what $loopfilter $corner]
    set factor [expr {[dict get $stage resistor] * [dict get $stage capacitor]}]
    lassign [positive $what [entry $what $loopfilter stages loopfilter] {r1 r0} stage] r1 r0
    lassign [positive $what [entry $what $loopfilter coefficients loopfilter] g1 coefficient] g1
    set numerator [list $r0 [expr {$r1 * $factor}]]
    set denominator [list $g1 0.0 [expr {$factor * $factor}]]
    lassign [pair [roots $denominator]] first second
    return [list [quadratic $first $second \
        [residue $numerator $denominator $first] [residue $numerator $denominator $second]]]
}

# Row that reads the stage's output from the loop state, times a factor
proc ::ammos::resonator::output_row {sections factor} {
    set row [list 0.0]
    foreach section $sections {
        if {[dict get $section order] == 2} {
            lappend row [expr {[dict get $section m0] * $factor}] [expr {[dict get $section m1] * $factor}]
        } else {
            lappend row [expr {[dict get $section k] * $factor}]
        }
    }
    return $row
}

proc ::ammos::resonator::row_times {row matrix} {
    set result {}
    set size [llength [lindex $matrix 0]]
    for {set j 0} {$j < $size} {incr j} {
        set sum 0.0
        foreach value $row line $matrix {
            set sum [expr {$sum + $value * [lindex $line $j]}]
        }
        lappend result $sum
    }
    return $result
}

proc ::ammos::resonator::dot {a b} {
    set sum 0.0
    foreach x $a y $b {
        set sum [expr {$sum + $x * $y}]
    }
    return $sum
}

# Keep the nonzero entries of a row as index and value pairs
proc ::ammos::resonator::sparse {row} {
    set result {}
    set index 0
    foreach value $row {
        if {$value != 0} {
            lappend result $index $value
        }
        incr index
    }
    return $result
}

# Pieces of the time-domain run
#
# Every output point inside a period is a row on the state at the period's
# start plus weights on the two held inputs, e1 = u - previous DAC before the
# edge at the delay and e2 = u - new DAC after it.
proc ::ammos::resonator::swing_pieces {sections integrator direct delay factor points} {
    set whole [chain $sections $integrator 1.0]
    set late [dict get [chain $sections $integrator [expr {1.0 - $delay}]] pulse]
    set early {}
    foreach all [dict get $whole pulse] part $late {
        lappend early [expr {$all - $part}]
    }
    set output [output_row $sections $factor]
    set edge [chain $sections $integrator $delay]
    set edge_matrix [dict get $edge matrix]
    set edge_pulse [dict get $edge pulse]

    # List the read times, the DAC edge among them
    set times {}
    for {set j 1} {$j <= $points} {incr j} {
        lappend times [expr {double($j) / $points}]
    }
    if {$delay > 0 && $delay < 1} {
        lappend times $delay
    }
    set times [lsort -real -unique $times]

    # Reduce each read to a row and two weights
    set reads {}
    foreach t $times {
        if {$t <= $delay} {
            set piece [chain $sections $integrator $t]
            set row [row_times $output [dict get $piece matrix]]
            lappend reads [list [sparse $row] [dot $output [dict get $piece pulse]] 0.0]
        } else {
            set piece [chain $sections $integrator [expr {$t - $delay}]]
            set carried [row_times $output [dict get $piece matrix]]
            lappend reads [list [sparse [row_times $carried $edge_matrix]] \
                [dot $carried $edge_pulse] [dot $output [dict get $piece pulse]]]
        }
    }

    set matrix {}
    foreach line [dict get $whole matrix] {
        lappend matrix [sparse $line]
    }
    return [dict create size [llength $output] matrix $matrix whole [dict get $whole pulse] \
        early $early late $late row [sparse [dict get $whole row]] direct $direct reads $reads]
}

# Sum of weighted variables as expr text, with the weights written out in full
proc ::ammos::resonator::terms {constant pairs} {
    set text [format %.17g $constant]
    foreach {name weight} $pairs {
        if {$weight != 0} {
            append text [format " + %.17g * \$%s" $weight $name]
        }
    }
    return $text
}

# Run the loop with a held sine input of amplitude LSB and CYCLES per sample
#
# Returns the largest output in the units of the pieces' factor after the
# settling stretch, the largest quantizer input over the whole run in LSB, and
# the DAC codes. The run stops at the first quantizer input past the bound.
# The step is written out as one body with the state in scalars and the
# weights as literals, because reading them from lists term by term made the
# run about four times slower.
proc ::ammos::resonator::simulate {pieces amplitude cycles settle record} {
    variable levels
    variable swing_bound
    variable pi
    dict with pieces {}
    set names {}
    for {set j 0} {$j < $size} {incr j} {
        lappend names x$j
    }

    # Write the quantizer and the reads
    set pairs {}
    foreach {j value} $row {
        lappend pairs x$j $value
    }
    set quantize "set level \[expr {[terms 0.0 [concat previous_input $direct $pairs]]}\]"
    set reads_text {}
    foreach read $reads {
        lassign $read line first second
        set pairs [list before $first after $second]
        foreach {j weight} $line {
            lappend pairs x$j $weight
        }
        lappend reads_text "abs([terms 0.0 $pairs])"
    }
    set read "set peak \[expr {max(\$peak, [join $reads_text {, }])}\]"

    # Write the step to the next instant
    set step {}
    set index 0
    foreach line $matrix carry $whole first $early second $late {
        set pairs [list input $carry previous [expr {-$first}] code [expr {-$second}]]
        foreach {j weight} $line {
            lappend pairs x$j $weight
        }
        append step "set y$index \[expr {[terms 0.0 $pairs]}\]\n"
        incr index
    }
    for {set j 0} {$j < $size} {incr j} {
        append step "set x$j \$y$j\n"
    }

    set body [string map [list @QUANTIZE@ $quantize @READ@ $read @STEP@ $step] {
        foreach name $names {
            set $name 0.0
        }
        set previous 0
        set peak 0.0
        set largest 0.0
        set codes {}
        for {set k 0} {$k < $total} {incr k} {
            set input [expr {$amplitude * sin($omega * $k)}]
            set previous_input [expr {$input - $previous}]
            @QUANTIZE@
            set largest [expr {max($largest, abs($level))}]
            if {!($largest <= $bound)} {
                break
            }
            set code [expr {min(max(round($level), -$top), $top)}]
            lappend codes $code
            if {$k >= $settle} {
                set before $previous_input
                set after [expr {$input - $code}]
                @READ@
            }
            @STEP@
            set previous $code
        }
        return [dict create peak $peak quantizer $largest codes $codes]
    }]
    return [apply [list {names amplitude omega settle total top bound} $body] \
        $names $amplitude [expr {2.0 * $pi * $cycles}] $settle [expr {$settle + $record}] \
        [expr {($levels - 1) / 2}] $swing_bound]
}

# Swing of the resonator at a corner
#
# MODEL {} stands for an ideal OA1, with the passives still at the corner.
# Returns the peak differential output in volts for the band-edge and the
# 1 kHz input, the larger of the two, and the largest quantizer input in LSB.
proc ::ammos::resonator::swing {spec loopfilter corner model} {
    variable levels
    variable swing_dbfs
    variable swing_low
    variable swing_settle
    variable swing_record
    variable swing_points
    variable swing_bound

    # Read the spec
    set full_scale [number swing full_scale [entry swing $spec full_scale spec]]
    set band [entry swing $spec band spec]
    if {![string is list $band] || [llength $band] != 2} {
        fail swing "band '$band' is not two frequencies {low high}"
    }
    set high [number swing "band high" [lindex $band 1]]
    if {$full_scale <= 0 || $high <= 0} {
        fail swing "full_scale $full_scale and band high $high must be above 0"
    }

    # Read the loop
    lassign [positive swing [entry swing $loopfilter stages loopfilter] b stage] b
    set direct [number swing a0c [entry swing [entry swing $loopfilter compensated loopfilter] a0c "compensated coefficients"]]
    set delay [number swing delay [entry swing $loopfilter delay loopfilter]]
    set ts [lindex [positive swing $loopfilter ts loopfilter] 0]
    if {$direct < 0 || $delay < 0 || $delay > 1} {
        fail swing "a0c = $direct and delay = $delay Ts are out of range"
    }
    set stage [stage swing $loopfilter $corner]
    if {$model eq ""} {
        set sections [ideal_sections swing $loopfilter $corner]
    } else {
        set sections [sections $loopfilter $model $corner swing]
    }
    set integrator [expr {$b / ([dict get $stage resistor] * [dict get $stage capacitor])}]

    # Refuse an unstable loop
    set name [expr {$corner eq "" ? "the exact values" : $corner}]
    set largest_pole [dict get [closed_loop $sections $integrator $direct $delay] largest_pole]
    if {$largest_pole >= 1.0} {
        refuse "the loop at $name is unstable (largest closed-loop pole [format %.4f $largest_pole]), so it has no swing"
    }

    # Run both inputs
    set step [expr {2.0 * sqrt(2.0) * $full_scale / ($levels - 1)}]
    set pieces [swing_pieces $sections $integrator $direct $delay \
        [expr {$step / [dict get $stage scale]}] $swing_points]
    set amplitude [expr {($levels - 1) / 2 * 10.0 ** ($swing_dbfs / 20.0)}]
    set result [dict create]
    set quantizer 0.0
    foreach {key frequency} [list band_edge $high one_khz $swing_low] {
        set cycles [swing_cycles $frequency $ts]
        set run [simulate $pieces $amplitude $cycles $swing_settle $swing_record]
        set reached [dict get $run quantizer]
        if {!($reached <= $swing_bound)} {
            refuse "the loop at $name runs away with the [format %.1f [expr {$cycles / $ts}]] Hz input: the quantizer input reaches [format %.2f $reached] LSB after [llength [dict get $run codes]] samples, past $swing_bound LSB"
        }
        dict set result $key [dict get $run peak]
        set quantizer [expr {max($quantizer, $reached)}]
    }
    dict set result peak [expr {max([dict get $result band_edge], [dict get $result one_khz])}]
    dict set result quantizer $quantizer
    return $result
}

# Return the corner of the greatest peak and the peak, the first in the list on a tie
proc ::ammos::resonator::greatest {corners} {
    set worst ""
    set design 0.0
    dict for {corner figures} $corners {
        set peak [number design_swing "$corner peak" [entry design_swing $figures peak "swing at $corner"]]
        if {$worst eq "" || $peak > $design} {
            set worst $corner
            set design $peak
        }
    }
    if {$worst eq ""} {
        fail design_swing "no corners"
    }
    return [list $worst $design]
}

# Design swing over the corners of MODELS, each OA1's model or {} for an ideal OA1
proc ::ammos::resonator::design_swing {spec loopfilter models} {
    variable corner_names
    if {![string is list $models] || [llength $models] % 2} {
        fail design_swing "OA1 models is not a list of corners and models"
    }
    if {![llength $models]} {
        fail design_swing "OA1 models has no corners"
    }
    foreach corner [dict keys $models] {
        if {$corner ni $corner_names} {
            fail design_swing "OA1 models has an unknown corner '$corner'; corners are [join $corner_names {, }]"
        }
    }
    set corners [dict create]
    foreach corner $corner_names {
        if {[dict exists $models $corner]} {
            dict set corners $corner [swing $spec $loopfilter $corner [dict get $models $corner]]
        }
    }
    lassign [greatest $corners] worst design
    return [dict create corners $corners design $design worst $worst]
}

# Swing figures of the predict step
#
# A corner whose loop is unstable or runs away is written as refused with its
# message, and the design swing is then left empty, because the predict step
# reports such a loop rather than stopping the build.
proc ::ammos::resonator::predict_swing {spec loopfilter models} {
    variable corner_names
    set corners [dict create]
    set complete 1
    foreach corner $corner_names {
        if {![dict exists $models $corner]} {
            continue
        }
        try {
            dict set corners $corner [swing $spec $loopfilter $corner [dict get $models $corner]]
        } trap {AMMOS RESONATOR swing refused} {message} {
            dict set corners $corner [dict create refused $message]
            set complete 0
        }
    }
    set design {}
    if {$complete} {
        set design [lindex [greatest $corners] 1]
    }
    return [dict create swing $corners design_swing $design]
}
