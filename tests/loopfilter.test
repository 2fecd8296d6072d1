# Loop-filter math tests
package require tcltest 2.5
namespace import ::tcltest::*

set home [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $home ammos]
package require ammos

set chip {a1 0.92446 a2 0.57654 a3 0.065067 g1 0.0010539}
set pi [expr {acos(-1.0)}]

proc report {text} {
    puts "    $text"
}

# Return the largest absolute difference of two lists, or of two dictionaries with the same keys
proc largest_difference {first second} {
    set largest 0.0
    foreach a $first b $second {
        if {![string is double -strict $a]} continue
        set largest [expr {max($largest, abs($a - $b))}]
    }
    return $largest
}

# Return a copy of a dictionary with one entry changed
proc with {coefficients name value} {
    dict set coefficients $name $value
    return $coefficients
}

# Spec of the mapping case worked by hand below
set hand_spec {
    chip hand band {20.0 20000.0} osr 75 delay 0.5 scale 2.0
    loopfilter {a1 1.0 a2 0.5 a3 0.05 g1 0.001} split larger
    noise {resistor 5.6e-6 total 8e-6}
}
set hand_stages {r1 1.2 r0 0.4 b 0.16 ratio 1.2}
set hand_compensated {a0c 0.5 n2 1.2 n1 0.592 n0 0.064}

# ELD compensation

test loopfilter-taylor-g1-zero "at g1 = 0 the exact solution equals the Taylor form" -body {
    set worst 0.0
    foreach delay {0.0 0.25 0.5 0.75 1.0} {
        set coefficients [with $chip g1 0.0]
        set difference [largest_difference \
            [::ammos::loopfilter::compensate $coefficients $delay] \
            [::ammos::loopfilter::taylor $coefficients $delay]]
        report "g1 = 0, delay $delay Ts: largest difference [format %.2e $difference]"
        set worst [expr {max($worst, $difference)}]
    }
    expr {$worst <= 1e-12}
} -result 1

test loopfilter-taylor-tiny-g1 "at g1 = 1e-12 the exact solution is within 1e-9 of the Taylor form" -body {
    set coefficients [with $chip g1 1e-12]
    set difference [largest_difference \
        [::ammos::loopfilter::compensate $coefficients 0.5] \
        [::ammos::loopfilter::taylor $coefficients 0.5]]
    report "g1 = 1e-12, delay 0.5 Ts: largest difference [format %.2e $difference]"
    expr {$difference <= 1e-9}
} -result 1

test loopfilter-zero-delay "at delay 0 the prototype comes back" -body {
    set compensated [::ammos::loopfilter::compensate $chip 0.0]
    dict with chip {
        set expected [list a0c 0.0 n2 $a1 n1 $a2 n0 [expr {$a1 * $g1 + $a3}]]
    }
    set difference [largest_difference $compensated $expected]
    report "delay 0: largest difference from a0c = 0, n2 = a1, n1 = a2, n0 = a1 g1 + a3 is [format %.2e $difference]"
    expr {$difference <= 1e-12}
} -result 1

test loopfilter-python-figures "the first chip agrees with the printed figures of specs/ntf/mems_mic_20k.py" -body {
    set compensated [::ammos::loopfilter::compensate $chip 0.5]
    set printed {}
    foreach name {a0c n2 n1 n0} {
        lappend printed [format %.5g [dict get $compensated $name]]
    }
    report "a0c n2 n1 n0 = $printed, printed by the script as 0.53565 1.2209 0.609 0.066041"
    set printed
} -result {0.53565 1.2209 0.609 0.066041}

test loopfilter-pulse-64 "the compensated filter with a delayed pulse gives the prototype's 64 samples" -body {
    set worst 0.0
    dict with chip {
        set prototype [::ammos::loopfilter::response \
            [list $a1 $a2 [expr {$a1 * $g1 + $a3}]] $g1 0.0 0.0 64]
    }
    foreach delay {0.25 0.5 1.0} {
        set compensated [::ammos::loopfilter::compensate $chip $delay]
        set delayed [::ammos::loopfilter::response \
            [dict values [dict remove $compensated a0c]] [dict get $chip g1] \
            $delay [dict get $compensated a0c] 64]
        set difference [largest_difference $prototype $delayed]
        report "delay $delay Ts: largest difference over 64 samples [format %.2e $difference]"
        set worst [expr {max($worst, $difference)}]
    }
    expr {$worst <= 1e-9}
} -result 1

# Integrate y''' = -g1 y' + u by fourth-order Runge-Kutta and sample at whole Ts
proc integrate {numerator g1 delay direct count steps} {
    lassign $numerator n2 n1 n0
    set h [expr {1.0 / $steps}]
    set state {0.0 0.0 0.0}
    set samples {}
    for {set i 0} {$i < $count * $steps} {incr i} {
        set t [expr {$i * $h}]
        set u [expr {$t >= $delay - 1e-9 && $t < 1.0 + $delay - 1e-9 ? 1.0 : 0.0}]
        set k1 [derivative $state $g1 $u]
        set k2 [derivative [step $state $k1 [expr {$h / 2}]] $g1 $u]
        set k3 [derivative [step $state $k2 [expr {$h / 2}]] $g1 $u]
        set k4 [derivative [step $state $k3 $h] $g1 $u]
        set next {}
        foreach x $state a $k1 b $k2 c $k3 d $k4 {
            lappend next [expr {$x + $h * ($a + 2 * $b + 2 * $c + $d) / 6.0}]
        }
        set state $next
        if {($i + 1) % $steps == 0} {
            lassign $state y slope curve
            lappend samples [expr {$n0 * $y + $n1 * $slope + $n2 * $curve}]
        }
    }
    lset samples 0 [expr {[lindex $samples 0] + $direct}]
    return $samples
}

proc derivative {state g1 u} {
    lassign $state y slope curve
    return [list $slope $curve [expr {-$g1 * $slope + $u}]]
}

proc step {state rate h} {
    set result {}
    foreach x $state r $rate {
        lappend result [expr {$x + $h * $r}]
    }
    return $result
}

test loopfilter-closed-forms "the closed-form samples match a numerical integration" -body {
    set compensated [::ammos::loopfilter::compensate $chip 0.5]
    set numerator [dict values [dict remove $compensated a0c]]
    set closed [::ammos::loopfilter::response $numerator [dict get $chip g1] 0.5 [dict get $compensated a0c] 16]
    set numerical [integrate $numerator [dict get $chip g1] 0.5 [dict get $compensated a0c] 16 20]
    set difference [largest_difference $closed $numerical]
    report "delay 0.5 Ts, 16 samples, Runge-Kutta at Ts/20: largest difference [format %.2e $difference]"
    expr {$difference <= 1e-9}
} -result 1

# Matching the integrator and resonator modes after the pulse gives the same
# condition in closed form: n0 = a1 g1 + a3, n2 = a1 + a2 S(t) + a3 V(t),
# n1 = a2 cos(w t) + a3 S(t) and a0c = a1 t + a2 V(t) + a3 P(t), with S, V and P
# the sine, versine and cubic terms of the state space. Plain quotients are
# accurate enough at these g1.
test loopfilter-modal-form "the linear solution equals the modal closed form" -body {
    set worst 0.0
    foreach g1 {0.0010539 0.05} {
        set coefficients [with $chip g1 $g1]
        dict with coefficients {}
        set t 0.5
        set w [expr {sqrt($g1)}]
        set sine [expr {sin($w * $t) / $w}]
        set cosine [expr {cos($w * $t)}]
        set versine [expr {(1.0 - $cosine) / $g1}]
        set cubic [expr {($t - $sine) / $g1}]
        set expected [list \
            a0c [expr {$a1 * $t + $a2 * $versine + $a3 * $cubic}] \
            n2 [expr {$a1 + $a2 * $sine + $a3 * $versine}] \
            n1 [expr {$a2 * $cosine + $a3 * $sine}] \
            n0 [expr {$a1 * $g1 + $a3}]]
        set difference [largest_difference [::ammos::loopfilter::compensate $coefficients $t] $expected]
        report "g1 = $g1: largest difference [format %.2e $difference]"
        set worst [expr {max($worst, $difference)}]
    }
    expr {$worst <= 1e-9}
} -result 1

# Stage split

test loopfilter-split-product "the two stages multiply back into the numerator, with either root" -body {
    set compensated [::ammos::loopfilter::compensate $chip 0.5]
    set worst 0.0
    foreach root {larger smaller} {
        foreach numerator [list [dict values [dict remove $compensated a0c]] {1.0 3.0 1.0} {2.0 -5.0 1.5} {1.0 2.0 1.0}] {
            set stages [::ammos::loopfilter::split {*}$numerator $root]
            dict with stages {
                set product [list $r1 [expr {$r1 * $b + $r0}] [expr {$r0 * $b}]]
            }
            set difference [largest_difference $numerator $product]
            report "$root root, n2 n1 n0 = [format {%.6g %.6g %.6g} {*}$numerator]: largest difference [format %.2e $difference]"
            set worst [expr {max($worst, $difference)}]
        }
    }
    expr {$worst <= 1e-12}
} -result 1

test loopfilter-split-root "the named root is taken whichever comes out first" -body {
    set result {}
    set wide [expr {sqrt(5.0)}]
    foreach {numerator root expected} [list \
        {1.0 3.0 1.0} larger [expr {(3.0 + $wide) / 2}] \
        {1.0 3.0 1.0} smaller [expr {(3.0 - $wide) / 2}] \
        {1.0 -3.0 1.0} larger [expr {(-3.0 + $wide) / 2}] \
        {1.0 -3.0 1.0} smaller [expr {(-3.0 - $wide) / 2}]] {
        set stages [::ammos::loopfilter::split {*}$numerator $root]
        set r0 [dict get $stages r0]
        set other [expr {[dict get $stages r1] * [dict get $stages b]}]
        report "n2 n1 n0 = $numerator, $root root: r0 = [format %.6f $r0], other root r1 b = [format %.6f $other], expected [format %.6f $expected]"
        lappend result [expr {abs($r0 - $expected) <= 1e-12 && ($root eq "larger" ? $r0 > $other : $r0 < $other)}]
    }
    set result
} -result {1 1 1 1}

test loopfilter-split-first-chip "the smaller root of the first chip halves r0 and doubles b" -body {
    set numerator [dict values [dict remove [::ammos::loopfilter::compensate $chip 0.5] a0c]]
    set larger [::ammos::loopfilter::split {*}$numerator larger]
    set smaller [::ammos::loopfilter::split {*}$numerator smaller]
    foreach name {larger smaller} {
        report "$name root: r0 = [format %.5g [dict get [set $name] r0]], b = [format %.5g [dict get [set $name] b]]"
    }
    list [format %.5g [dict get $larger r0]] [format %.5g [dict get $smaller r0]] \
        [format %.5g [dict get $smaller b]] [format %.6f [expr {[dict get $smaller r0] / [dict get $larger b]}]]
} -result {0.41446 0.19453 0.33949 1.220851}

# Numerator with the given ratio n1^2 / (4 n2 n0), n2 = 1 and n0 = 0.25
proc ratio_case {ratio} {
    return [list 1.0 [expr {sqrt($ratio)}] 0.25]
}

test loopfilter-split-limit-past "a ratio of 0.999 stops with a message, with either root" -body {
    lmap root {larger smaller} {
        set code [catch {::ammos::loopfilter::split {*}[ratio_case 0.999] $root} message options]
        report "ratio 0.999, $root root: $message"
        list $code [dict get $options -errorcode] $message
    }
} -match glob -result {{1 {AMMOS LOOPFILTER split} {*cannot be built as a resonator followed by an integrator*n1^2 = 0.999 is below 4 n2 n0 = 1 *}} {1 {AMMOS LOOPFILTER split} {*n1^2 = 0.999 is below 4 n2 n0 = 1 *}}}

test loopfilter-split-limit-inside "ratios of 1.001 and exactly 1 pass, with either root" -body {
    set result {}
    foreach root {larger smaller} {
        foreach ratio {1.001 1.0} {
            set stages [::ammos::loopfilter::split {*}[ratio_case $ratio] $root]
            report "ratio $ratio, $root root: r0 = [format %.6f [dict get $stages r0]], b = [format %.6f [dict get $stages b]]"
            lappend result [format %.4f [dict get $stages ratio]]
        }
    }
    set result
} -result {1.0010 1.0000 1.0010 1.0000}

# Component mapping

# Hand calculation with r1 = 1.2, r0 = 0.4, b = 0.16, a0c = 0.5, g1 = 0.001, K = 2,
# Ts = 1/(2 x 20 kHz x 75) = 333.33 ns:
#   8 k T B = 8 x 1.380649e-23 x 300.15 x 19980 = 6.6238e-16, Ri = (5.6e-6)^2 / 6.6238e-16 = 47344 ohm
#   R1 = Ri x 0.4 / (0.001 x 2) = 200 Ri = 9.4689 Mohm
#   r0^2 / (r1^2 g1) = 0.16 / 0.00144 = 111.11, R3 = R1 / 112.11 = 84460 ohm
#   C2 = Ts x 1.2 / (0.4 R3) = 1e-6 / 84460 = 11.840 pF, C1 = C2 x 111.11 / 112.11 = 11.734 pF
#   R4 C4 = Ts / (2 x 0.16) = 1.0417 us, with R4 held at 2 Mohm in either device:
#   C4 = 1.0417 us / 2 Mohm = 0.52083 pF, Cf = 2 C4 = 1.0417 pF, Ca1 = Ca2 = 0.5 C4 = 0.26042 pF
set hand_resonator {Ri 47344 R1 9.4689e6 R3 84460 C2 11.840e-12 C1 11.734e-12}
set hand_integrators {
    rhigh {C4 0.52083e-12 R4 2e6 Cf 1.0417e-12 Ca1 0.26042e-12 Ca2 0.26042e-12}
    rppd  {C4 0.52083e-12 R4 2e6 Cf 1.0417e-12 Ca1 0.26042e-12 Ca2 0.26042e-12}
}
foreach device {rhigh rppd} {
    test loopfilter-map-hand-$device "the mapping in $device matches a hand calculation" -body {
        set components [::ammos::loopfilter::map $hand_spec $hand_stages $hand_compensated $device]
        set result {}
        foreach {name expected} [concat $hand_resonator [dict get $hand_integrators $device]] {
            set value [dict get $components $name]
            set error [expr {abs($value / $expected - 1.0)}]
            report "$device $name = [format %.5g $value] against [format %.5g $expected] by hand"
            if {$error > 1e-4} {
                lappend result $name
            }
        }
        set result
    } -result {}
}

test loopfilter-map-kit-device "the mapping without a device takes the kit's network resistor" -body {
    set device [::ammos::kit::network_resistor]
    report "kit network resistor: $device"
    expr {[::ammos::loopfilter::map $hand_spec $hand_stages $hand_compensated] eq
        [::ammos::loopfilter::map $hand_spec $hand_stages $hand_compensated $device]}
} -result 1

# Circuit transfer with the full denominator 1 + s (R1 C1 + R3 C2 - R1 C2) + s^2 R1 R3 C1 C2
proc circuit_gain {components omega} {
    dict with components {
        set gain [expr {$R1 / $Ri}]
        set top [list 1.0 [expr {$omega * $R3 * $C2}]]
        set bottom [list [expr {1.0 - $omega * $omega * $R1 * $R3 * $C1 * $C2}] \
            [expr {$omega * ($R1 * $C1 + $R3 * $C2 - $R1 * $C2)}]]
    }
    lassign [divide $top $bottom] real imaginary
    return [list [expr {$gain * $real}] [expr {$gain * $imaginary}]]
}

proc target_gain {r1 r0 g1 scale ts omega} {
    set top [list $r0 [expr {$r1 * $omega * $ts}]]
    set bottom [list [expr {$scale * ($g1 - $omega * $omega * $ts * $ts)}] 0.0]
    return [divide $top $bottom]
}

proc divide {top bottom} {
    lassign $top a b
    lassign $bottom c d
    set norm [expr {$c * $c + $d * $d}]
    return [list [expr {($a * $c + $b * $d) / $norm}] [expr {($b * $c - $a * $d) / $norm}]]
}

test loopfilter-map-resonator "the mapped resonator has the target transfer function" -body {
    set ts [expr {1.0 / (2.0 * 20e3 * 75)}]
    set result {}
    foreach {label spec stages compensated} [list \
        hand $hand_spec $hand_stages $hand_compensated \
        "first chip" [with $hand_spec loopfilter $chip] \
            [::ammos::loopfilter::split 1.2208505 0.6089961 0.0660413 larger] {a0c 0.53565} \
        "first chip, smaller root" [with [with $hand_spec loopfilter $chip] split smaller] \
            [::ammos::loopfilter::split 1.2208505 0.6089961 0.0660413 smaller] {a0c 0.53565}] {
        set components [::ammos::loopfilter::map $spec $stages $compensated]
        dict with components {
            set balance [expr {abs($C1 - $C2 * ($R1 - $R3) / $R1) / $C1}]
        }
        report "$label: C1 against C2 (R1 - R3) / R1, relative difference [format %.2e $balance]"
        set worst 0.0
        foreach frequency {100.0 5e3 50e3 300e3 1.5e6} {
            set omega [expr {2.0 * $pi * $frequency}]
            lassign [circuit_gain $components $omega] real imaginary
            lassign [target_gain [dict get $stages r1] [dict get $stages r0] \
                [dict get $spec loopfilter g1] 2.0 $ts $omega] want_real want_imaginary
            set error [expr {hypot($real - $want_real, $imaginary - $want_imaginary) / hypot($want_real, $want_imaginary)}]
            set worst [expr {max($worst, $error)}]
        }
        report "$label: H(s) against (r1 s Ts + r0) / (K (s^2 Ts^2 + g1)) from 100 Hz to 1.5 MHz, largest relative error [format %.2e $worst]"
        lappend result [expr {$balance <= 1e-12 && $worst <= 1e-9}]
    }
    set result
} -result {1 1 1}

foreach device {rhigh rppd} {
    test loopfilter-map-integrator-$device "the integrator/adder in $device holds Cf/C4 = K, R4 C4 = Ts/(K b) and R4 at 2 MOhm" -body {
        set components [::ammos::loopfilter::map $hand_spec $hand_stages $hand_compensated $device]
        dict with components {
            set ratio [expr {$Cf / $C4}]
            set product [expr {$R4 * $C4 * 2.0 * 0.16 / (1.0 / (2.0 * 20e3 * 75))}]
        }
        report "$device: Cf/C4 = [format %.6f $ratio], R4 C4 K b / Ts = [format %.6f $product], R4 = [format %.6g $R4]"
        list [format %.9f $ratio] [format %.9f $product] $R4
    } -result {2.000000000 1.000000000 2e6}
}

# Predictions

# f0 = sqrt(0.001) / (2 pi Ts) = 0.031623 x 3 MHz / 2 pi = 15099 Hz,
# fz = 0.4 / (2 pi x 1.2 x Ts) = 1 MHz / 2 pi = 159155 Hz, G_DC = 0.4 / (0.001 x 2) = 200
test loopfilter-predict-hand "the predictions match a hand calculation" -body {
    set predictions [::ammos::loopfilter::predict $hand_spec $hand_stages]
    report "f0 fz gdc = [format {%.6g %.6g %.6g} {*}[dict values $predictions]]"
    format {%.5g %.6g %.6g} {*}[dict values $predictions]
} -result {15099 159155 200}

test loopfilter-run-first-chip "the first chip's earlier spec runs through every step" -body {
    set spec [::ammos::spec::read [file join $home tests cases ntf earlier.spec]]
    set data [::ammos::loopfilter::run $spec]
    foreach key {compensated stages components predictions} {
        set line {}
        dict for {name value} [dict get $data $key] {
            lappend line "$name [format %.5g $value]"
        }
        report "$key: [join $line {, }]"
    }
    list [dict keys $data] [dict keys [dict get $data components]] \
        [format %.6g [dict get $data ts]] [format %.5g [dict get $data predictions f0]]
} -result {{ts delay scale coefficients compensated stages components predictions} {Ri R1 R3 C1 C2 C4 Cf R4 Ca1 Ca2} 3.33333e-07 15500}

test loopfilter-run-smaller-root "the smaller root scales G_DC and fz by the ratio of the roots and keeps f0" -body {
    set spec [::ammos::spec::read [file join $home tests cases ntf earlier.spec]]
    set larger [::ammos::loopfilter::run [dict replace $spec split larger]]
    set smaller [::ammos::loopfilter::run [dict replace $spec split smaller]]
    set ratio [expr {[dict get $smaller stages r0] / [dict get $larger stages r0]}]
    set result [list [format %.4f $ratio]]
    foreach name {gdc fz f0} {
        set scaled [expr {[dict get $smaller predictions $name] / [dict get $larger predictions $name]}]
        report "$name: larger root [format %.5g [dict get $larger predictions $name]], smaller root [format %.5g [dict get $smaller predictions $name]], ratio [format %.4f $scaled]"
        lappend result [format %.4f $scaled]
    }
    set result
} -result {0.4694 0.4694 0.4694 1.0000}

# Refused inputs

set missing {a1 0.92446 a2 0.57654 g1 0.0010539}
set garbled [with $chip a2 0.5x]
set negative [with $chip g1 -0.001]
set cases [list \
    compensate-missing  [list ::ammos::loopfilter::compensate $missing 0.5]  {*missing coefficient a3*} \
    compensate-garbled  [list ::ammos::loopfilter::compensate $garbled 0.5]  {*a2 = '0.5x' is not a number} \
    compensate-negative [list ::ammos::loopfilter::compensate $negative 0.5] {*g1 = -0.001 is negative*} \
    compensate-odd      [list ::ammos::loopfilter::compensate {a1 1 a2} 0.5] {*is not a list of names and values*} \
    compensate-delay    [list ::ammos::loopfilter::compensate $chip 1.5]     {*delay = 1.5 Ts is out of range*} \
    compensate-nan      [list ::ammos::loopfilter::compensate [with $chip a1 NaN] 0.5] {*a1 = 'NaN' is not a number} \
    taylor-missing      [list ::ammos::loopfilter::taylor $missing 0.5]      {*missing coefficient a3*} \
    taylor-garbled      [list ::ammos::loopfilter::taylor $garbled 0.5]      {*a2 = '0.5x' is not a number} \
    taylor-negative     [list ::ammos::loopfilter::taylor $negative 0.5]     {*g1 = -0.001 is negative*} \
    split-garbled       [list ::ammos::loopfilter::split 1.2 0.5x 0.066 larger] {*n1 = '0.5x' is not a number} \
    split-negative      [list ::ammos::loopfilter::split 1.2 0.6 -0.066 smaller] {*must both be above 0} \
    split-root          [list ::ammos::loopfilter::split 1.2 0.6 0.066 bigger] {*root 'bigger' is not a root of the stage split; allowed are larger, smaller} \
    split-no-root       [list ::ammos::loopfilter::split 1.2 0.6 0.066 {}]     {*root '' is not a root of the stage split; allowed are larger, smaller} \
    map-missing         [list ::ammos::loopfilter::map $hand_spec {r1 1.2 b 0.16} $hand_compensated] {*missing stage r0*} \
    map-garbled         [list ::ammos::loopfilter::map $hand_spec $hand_stages {a0c 0.5x}] {*a0c = '0.5x' is not a number} \
    map-no-noise        [list ::ammos::loopfilter::map [dict remove $hand_spec noise] $hand_stages $hand_compensated] {*the spec has no noise} \
    map-g1-zero         [list ::ammos::loopfilter::map [with $hand_spec loopfilter [with $chip g1 0]] $hand_stages $hand_compensated] {*g1 = 0.0 is out of range*} \
    map-negative        [list ::ammos::loopfilter::map [with $hand_spec loopfilter $negative] $hand_stages $hand_compensated] {*g1 = -0.001 is negative*} \
    map-coefficient     [list ::ammos::loopfilter::map [with $hand_spec loopfilter $garbled] $hand_stages $hand_compensated] {*a2 = '0.5x' is not a number} \
    map-device          [list ::ammos::loopfilter::map $hand_spec $hand_stages $hand_compensated nodevice] {loop filter map: passives device: 'nodevice' is not a network resistor Ammos can draw; allowed are rhigh, rppd} \
    predict-missing     [list ::ammos::loopfilter::predict $hand_spec {r0 0.4}] {*missing stage r1*} \
    predict-garbled     [list ::ammos::loopfilter::predict $hand_spec {r1 1.2 r0 0.5x}] {*r0 = '0.5x' is not a number} \
    run-missing         [list ::ammos::loopfilter::run [with $hand_spec loopfilter $missing]]  {*missing coefficient a3*} \
    run-garbled         [list ::ammos::loopfilter::run [with $hand_spec loopfilter $garbled]]  {*a2 = '0.5x' is not a number} \
    run-negative        [list ::ammos::loopfilter::run [with $hand_spec loopfilter $negative]] {*g1 = -0.001 is negative*} \
    run-no-split        [list ::ammos::loopfilter::run [dict remove $hand_spec split]] {*the spec has no split} \
    run-bad-split       [list ::ammos::loopfilter::run [with $hand_spec split bigger]] {*root 'bigger' is not a root*} \
]
foreach {name command expected} $cases {
    test loopfilter-refuse-$name "$name is refused" -body {
        set code [catch $command message options]
        report "$name: $message"
        list $code [lrange [dict get $options -errorcode] 0 1] $message
    } -match glob -result [list 1 {AMMOS LOOPFILTER} $expected]
}

cleanupTests
