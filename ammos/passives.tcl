# Drawn passive network

namespace eval ::ammos::passives {
    namespace import ::ammos::complex::*
    variable table_path [file normalize [file join [file dirname [info script]] .. kit sg13g2 units.tcl]]
    variable corner_names {tt ss_cold ss_hot ff_cold ff_hot sf fs}
    variable widths {rhigh {0.5e-6 1e-6 2e-6} rppd {0.5e-6 2e-6}}

    # Widths per part for each network resistor
    #
    # rhigh: Ri is 2 um wide, because its flicker noise reaches the input in
    # full. R1 is 1 um wide to halve its area, since its noise is divided by
    # R1/Ri. R3 matches R1 so that R3/R1, which sets the lossless condition,
    # tracks the narrowing. R4 is 1 um wide, as the loop filter's area rule
    # assumes.
    #
    # rppd: R1 is several MOhm per side and takes most of the network's area,
    # which grows with the square of the width, so it is drawn at the kit's
    # least width of 0.5 um (about 18 mm and 9100 um2 per side, against 36 mm
    # and 36000 um2 at 1 um). The kit's local variation still leaves R1 within
    # about 0.02 % there. R3 matches R1 for the lossless condition. Ri stays
    # 2 um wide for its flicker noise, at about 730 um2. The total area of R4
    # and C4 under the area rule grows with R4's width, so R4 is 0.5 um wide.
    variable resistor_widths {
        rhigh {Ri 2e-6 R1 1e-6 R3 1e-6 R4 1e-6}
        rppd  {Ri 2e-6 R1 0.5e-6 R3 0.5e-6 R4 0.5e-6}
    }
    variable longest_segment 100e-6

    # Shortest segment that the kit's xschem device check accepts
    variable shortest_segment {rhigh 0.96e-6 rppd 0.5e-6}

    # Corner order of each resistor's rate. rhigh falls with temperature, so its
    # cold corners lie outside its hot ones, and rppd rises with it.
    variable rate_orders {
        rhigh {ss_cold ss_hot tt ff_cold ff_hot}
        rppd  {ss_hot ss_cold tt ff_hot ff_cold}
    }

    # MIM rules and the largest value of the kit's cap_cmim generator
    variable unit_side 20e-6
    variable narrowest_cap 1.14e-6
    variable smallest_cap_area 1.3e-12
    variable largest_single_cap 8e-12
    variable grid_nm 5

    # Aim C1 a little above the lossless value, at a passive Q of 1000. The small
    # positive loss keeps the poles in the left half-plane after the trim snaps to
    # the grid and at the capacitor corners, where the trim's perimeter share
    # differs from that of the units.
    variable aimed_q 1000.0
    variable lowest_q 100.0
}

proc ::ammos::passives::fail {what message} {
    return -code error -level 2 -errorcode [list AMMOS PASSIVES $what] "passives $what: $message"
}

# Read the unit table as data, one entry per line
proc ::ammos::passives::read {{path {}}} {
    variable table_path
    variable corner_names
    variable widths
    if {$path eq ""} {
        set path $table_path
    }
    if {[catch {open $path r} channel]} {
        fail table "$path: cannot read the unit table"
    }
    set text [::read $channel]
    close $channel

    set table [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set where "$path:$number"
        if {![string is list $line]} {
            fail table "$where: cannot read '$line'"
        }
        set fields [lassign $line corner device]
        if {$corner ni $corner_names} {
            fail table "$where: unknown corner '$corner'"
        }
        foreach field $fields {
            if {[::ammos::decimal $field] eq ""} {
                fail table "$where: '$field' is not a finite decimal number"
            }
        }
        switch -- $device {
            rhigh - rppd {
                if {[llength $fields] != 5} {
                    fail table "$where: $device needs width, rate, ends, body rate and body ends"
                }
                lassign $fields width rate ends body_rate body_ends
                set key [list $corner $device [match_width $where $device $width]]
                set entry [dict create rate $rate ends $ends body_rate $body_rate body_ends $body_ends]
            }
            cap_cmim {
                if {[llength $fields] != 2} {
                    fail table "$where: cap_cmim needs area and perimeter"
                }
                lassign $fields area perimeter
                set key [list $corner cap_cmim]
                set entry [dict create area $area perimeter $perimeter]
            }
            default {
                fail table "$where: unknown device '$device'"
            }
        }
        if {[dict exists $table {*}$key]} {
            fail table "$where: duplicate entry for [join $key { }]"
        }
        foreach name {rate area body_rate} {
            if {[dict exists $entry $name] && [dict get $entry $name] <= 0} {
                fail table "$where: $name [dict get $entry $name] is not positive"
            }
        }
        if {[dict exists $entry body_ends] && [dict get $entry body_ends] < 0} {
            fail table "$where: body_ends [dict get $entry body_ends] is negative"
        }
        dict set table {*}$key $entry
    }

    # Check every entry is present
    foreach corner $corner_names {
        dict for {device list} $widths {
            foreach width $list {
                if {![dict exists $table $corner $device $width]} {
                    fail table "$path: no $device entry at width $width m for corner $corner"
                }
            }
        }
        if {![dict exists $table $corner cap_cmim]} {
            fail table "$path: no cap_cmim entry for corner $corner"
        }
    }
    check_order $path $table
    return $table
}

# Map a width to its table key, so 1e-6 and 1.0e-6 are the same entry
proc ::ammos::passives::match_width {where device width} {
    variable widths
    foreach known [dict get $widths $device] {
        if {abs($width - $known) <= 1e-12} {
            return $known
        }
    }
    fail table "$where: $device width $width m is not one of [dict get $widths $device]"
}

# Check the corners fall in the kit's order, which a swapped line would break.
# cap_cmim is only held to slow above typical above fast.
proc ::ammos::passives::check_order {path table} {
    variable widths
    variable rate_orders
    set quantities {}
    dict for {device list} $widths {
        foreach width $list {
            lappend quantities "$device rate at $width m" [list $device $width rate] [dict get $rate_orders $device]
        }
    }
    lappend quantities "cap_cmim area" {cap_cmim area} {{ss_cold ss_hot} tt {ff_cold ff_hot}}

    foreach {label keys order} $quantities {
        set typical [dict get $table tt {*}$keys]
        foreach corner {sf fs} {
            set value [dict get $table $corner {*}$keys]
            if {abs($value / $typical - 1.0) > 1e-9} {
                fail table "$path: $label at $corner is $value, not the typical $typical"
            }
        }
        set above Inf
        foreach group $order {
            set values {}
            foreach corner $group {
                lappend values [dict get $table $corner {*}$keys]
            }
            if {[tcl::mathfunc::max {*}$values] >= $above} {
                fail table "$path: $label is not ordered [join $order { > }]; check for swapped lines"
            }
            set above [tcl::mathfunc::min {*}$values]
        }
    }
}

# Resistance and capacitance of one unit from the table
proc ::ammos::passives::resistance {table corner device width length} {
    set entry [dict get $table $corner $device $width]
    return [expr {[dict get $entry rate] * $length + [dict get $entry ends]}]
}

# Body capacitance of one resistor instance, half of it at each terminal
proc ::ammos::passives::body {table corner device width length} {
    set entry [dict get $table $corner $device $width]
    return [expr {[dict get $entry body_rate] * $length + [dict get $entry body_ends]}]
}

proc ::ammos::passives::capacitance {table corner width length} {
    set entry [dict get $table $corner cap_cmim]
    return [expr {[dict get $entry area] * $width * $length
        + [dict get $entry perimeter] * 2.0 * ($width + $length)}]
}

# Round a length in metres to the grid
proc ::ammos::passives::snap {length} {
    variable grid_nm
    set steps [expr {round($length * 1e9 / $grid_nm)}]
    return [expr {$steps * $grid_nm / 1e9}]
}

proc ::ammos::passives::components {components names} {
    set values [dict create]
    foreach name $names {
        if {![dict exists $components $name]} {
            fail components "missing $name"
        }
        set value [dict get $components $name]
        if {![string is double -strict $value] || $value <= 0} {
            fail components "$name = '$value' is not a positive number"
        }
        dict set values $name $value
    }
    return $values
}

# Network resistor: the kit fact, or a device given for a comparison
proc ::ammos::passives::device {{device {}}} {
    variable resistor_widths
    if {$device eq ""} {
        if {[catch {::ammos::kit::network_resistor} device]} {
            fail device $device
        }
    }
    if {![dict exists $resistor_widths $device]} {
        fail device "'$device' is not a network resistor Ammos can draw; allowed are [join [dict keys $resistor_widths] {, }]"
    }
    return $device
}

proc ::ammos::passives::resistor_width {device name} {
    variable resistor_widths
    return [dict get $resistor_widths [device $device] $name]
}

# Draw a resistor as the fewest equal segments no longer than the limit
proc ::ammos::passives::draw_resistor {table device name exact} {
    variable longest_segment
    variable shortest_segment
    set width [resistor_width $device $name]
    set shortest [dict get $shortest_segment $device]
    set entry [dict get $table tt $device $width]
    set rate [dict get $entry rate]
    set ends [dict get $entry ends]

    set count [expr {max(1, int(ceil($exact / ($rate * $longest_segment + $ends))))}]
    set length [snap [expr {($exact / $count - $ends) / $rate}]]
    if {$length < $shortest} {
        fail draw [format "%s = %s Ohm needs %s segments of %.3f um, shorter than %.3f um" \
            $name $exact $device [expr {$length * 1e6}] [expr {$shortest * 1e6}]]
    }
    set value [expr {$count * [resistance $table tt $device $width $length]}]
    set body [expr {$count * [body $table tt $device $width $length]}]
    return [dict create device $device width $width length $length count $count \
        value $value exact $exact body $body]
}

# Draw R1 so that its line conducts 1/R1 at the resonance
#
# Drawn as a chain of segments, R1 is a distributed RC line whose transfer
# conductance at f0 falls below its DC value by about (w R Cb)^2/45, which is
# 5 % for 9.3 MOhm of rppd at 0.5 um and would move the drawn pole by about
# 2.4 %. R1 is therefore aimed lower until the line's real part at f0 equals
# 1/R1; its imaginary part is left to C1.
proc ::ammos::passives::draw_line {table device name values} {
    dict with values {}
    set exact [dict get $values $name]
    set omega [expr {1.0 / sqrt($R1 * $R3 * $C1 * $C2)}]
    # Stop once the drawn length repeats, since the 5 nm grid sets the resolution
    set aim $exact
    set lengths {}
    for {set pass 0} {$pass < 20} {incr pass} {
        set record [draw_resistor $table $device $name $aim]
        set length [dict get $record length]
        if {$length in $lengths} {
            return [dict replace $record exact $exact aim $aim]
        }
        lappend lengths $length
        set admittance [lindex [ladder [dict get $record value] [dict get $record body] \
            [dict get $record count] [list 0.0 $omega]] 0]
        set share [expr {[lindex $admittance 0] * $exact}]
        # A line whose conductance at f0 is far from 1/R is no longer a resistor there
        if {$share < 0.5} {
            fail draw [format "%s = %s Ohm: its %s line conducts only %.3f of 1/%s at f0, too long\
                a line to stand for a resistor" $name $exact $device \
                [expr {[lindex $admittance 0] * $aim}] $name]
        }
        set aim [expr {$aim * $share}]
    }
    fail draw "$name = $exact Ohm: its line's conductance at f0 did not settle"
}

# Size one capacitor to a value, near square on the grid
proc ::ammos::passives::size_cap {table target} {
    variable narrowest_cap
    variable smallest_cap_area
    variable grid_nm
    set entry [dict get $table tt cap_cmim]
    set area [dict get $entry area]
    set perimeter [dict get $entry perimeter]
    set side [expr {(-4.0 * $perimeter + sqrt(16.0 * $perimeter ** 2 + 4.0 * $area * $target)) / (2.0 * $area)}]

    # Try widths up to 0.5 um either side and keep the closest fit
    set best {}
    set closest Inf
    for {set step -100} {$step <= 100} {incr step} {
        set width [snap [expr {$side + $step * $grid_nm * 1e-9}]]
        set length [snap [expr {($target - 2.0 * $perimeter * $width) / ($area * $width + 2.0 * $perimeter)}]]
        if {min($width, $length) < $narrowest_cap || $width * $length < $smallest_cap_area} {
            continue
        }
        set miss [expr {abs([capacitance $table tt $width $length] - $target)}]
        if {$miss < $closest} {
            set closest $miss
            set best [list $width $length]
        }
    }
    return $best
}

# Draw C2 and C1 on a common unit sized so that whole units give C2
proc ::ammos::passives::draw_resonator_caps {table values drawn} {
    variable unit_side
    variable aimed_q
    dict with values {}

    set nominal [capacitance $table tt $unit_side $unit_side]
    set count [expr {max(1, round($C2 / $nominal))}]
    lassign [size_cap $table [expr {$C2 / $count}]] width length
    set unit [capacitance $table tt $width $length]
    set c2 [dict create device cap_cmim width $width length $length count $count \
        value [expr {$count * $unit}] exact $C2]

    # Aim C1 at its exact value, moved by the drawn C2, R1 and R3 through the
    # lossless condition, plus the aimed loss
    set r1 [dict get $drawn R1 value]
    set r3 [dict get $drawn R3 value]
    set c2_drawn [dict get $c2 value]
    set lossless [expr {$c2_drawn * ($r1 - $r3) / $r1}]
    set shift [expr {$lossless - $C2 * ($R1 - $R3) / $R1}]
    set loss [expr {sqrt($r1 * $r3 * $lossless * $c2_drawn) / $aimed_q / $r1}]
    set lumped [expr {$C1 + $shift + $loss}]

    # Add the first-order effect of the resistors' body capacitance. R1's
    # segments act as R1 in parallel with -Cb/6 (1 - 1/N^2) across C1. R3's
    # segments load the C2 node with Cb (1/3 + 1/(6 N^2)), not Cb/2, because
    # their own -Cb/6 is in series, and R3/R1 times that adds to the lossless C1.
    set reference [expr {$lossless + $loss}]
    set stage [stage_values [dict merge $drawn [dict create C2 $c2 C1 [dict create value $reference]]]]
    lassign [lmap name {body1 count1 body3 count3} {dict get $stage $name}] body1 count1 body3 count3
    set first [expr {$body1 / 6.0 * (1.0 - 1.0 / $count1 ** 2)
        + $r3 / $r1 * $body3 * (1.0 / 3.0 + 1.0 / (6.0 * $count3 ** 2))}]

    # Refine the line share on the pole of the segmented lines. At f0 the real
    # part of R1's line is also about 5 % below 1/R1 for the first chip, which
    # the first order misses and which alone would leave a passive Q near 230.
    # The share is added to the aim from C1 itself, so an error in C1 still
    # reaches the drawn set.
    set line [expr {[aim_c1 $stage [expr {$reference + $first}] $loss] - $reference}]
    set target [expr {$lumped + $line}]

    # Fill C1 with whole units and one trim capacitor
    set units [expr {int(floor($target / $unit))}]
    set trim {}
    while {$units >= 0} {
        set trim [size_cap $table [expr {$target - $units * $unit}]]
        if {$trim ne ""} {
            break
        }
        incr units -1
    }
    if {$trim eq ""} {
        fail draw "C1 = $C1 F cannot be trimmed"
    }
    lassign $trim trim_width trim_length
    set value [expr {$units * $unit + [capacitance $table tt $trim_width $trim_length]}]
    set c1 [dict create device cap_cmim width $width length $length count $units \
        trim [dict create width $trim_width length $trim_length] value $value exact $C1 \
        line $line]
    return [list $c1 $c2]
}

# Find the C1 that puts the stage's passive Q at the aimed value, by secant
# steps on 1/Q, which is close to linear in C1
proc ::ammos::passives::aim_c1 {stage start step} {
    variable aimed_q
    set goal [expr {1.0 / $aimed_q}]
    set before $start
    set error_before [expr {[inverse_q [dict replace $stage C1 $before]] - $goal}]
    set now [expr {$start + $step}]
    for {set pass 0} {$pass < 30} {incr pass} {
        set error [expr {[inverse_q [dict replace $stage C1 $now]] - $goal}]
        if {abs($error) < 1e-9} {
            return $now
        }
        if {$error == $error_before} {
            break
        }
        set next [expr {$now - $error * ($now - $before) / ($error - $error_before)}]
        set before $now
        set error_before $error
        set now $next
    }
    fail draw "C1 for a passive Q of $aimed_q did not settle"
}

# Draw a capacitor as whole units or one sized capacitor, whichever is closer
proc ::ammos::passives::draw_cap {table exact width length} {
    variable largest_single_cap
    set unit [capacitance $table tt $width $length]
    set count [expr {max(1, round($exact / $unit))}]
    set best [dict create device cap_cmim width $width length $length count $count \
        value [expr {$count * $unit}] exact $exact]

    set single [size_cap $table $exact]
    if {$single ne "" && $exact <= $largest_single_cap} {
        lassign $single width length
        set value [capacitance $table tt $width $length]
        if {abs($value - $exact) < abs([dict get $best value] - $exact)} {
            set best [dict create device cap_cmim width $width length $length count 1 \
                value $value exact $exact]
        }
    }
    return $best
}

# Passive Q of the resonator with ideal opamps; Inf when lossless
proc ::ammos::passives::q {r1 r3 c1 c2} {
    set middle [expr {$r1 * $c1 + $r3 * $c2 - $r1 * $c2}]
    set product [expr {sqrt($r1 * $r3 * $c1 * $c2)}]
    if {$middle == 0} {
        return Inf
    }
    return [expr {$product / $middle}]
}

# Two-port of a resistor drawn as equal segments, each with its body
# capacitance split between its two terminals, at a complex s. Returns the
# transfer admittance -Y21 and the driving-point admittance Y11 = Y22.
proc ::ammos::passives::ladder {resistance body count s} {
    set series [list [expr {double($resistance) / $count}] 0.0]
    set shunt [multiply $s [list [expr {0.5 * $body / $count}] 0.0]]
    set diagonal [add {1.0 0.0} [multiply $series $shunt]]
    set segment [list $diagonal $series [multiply $shunt [add {1.0 0.0} $diagonal]] $diagonal]

    # Raise the segment's ABCD matrix to the count by squaring
    set chain {{1.0 0.0} {0.0 0.0} {0.0 0.0} {1.0 0.0}}
    set power $segment
    for {set left $count} {$left > 0} {set left [expr {$left >> 1}]} {
        if {$left & 1} {
            set chain [cascade $chain $power]
        }
        set power [cascade $power $power]
    }
    lassign $chain a b
    return [list [divide {1.0 0.0} $b] [divide $a $b]]
}

proc ::ammos::passives::cascade {first second} {
    lassign $first a b c d
    lassign $second e f g h
    return [list [add [multiply $a $e] [multiply $b $g]] [add [multiply $a $f] [multiply $b $h]] \
        [add [multiply $c $e] [multiply $d $g]] [add [multiply $c $f] [multiply $d $h]]]
}

# Values of the stage from a drawn set: R1, R3, C1 and C2 with the body
# capacitance and segment count of R1 and R3. With a table, every value is
# taken again from the drawn sizes at the corner.
proc ::ammos::passives::stage_values {drawn {table {}} {corner tt}} {
    set stage [dict create]
    foreach name {R1 R3 C1 C2} {
        if {![dict exists $drawn $name]} {
            fail q "the drawn set has no $name"
        }
        set part [dict get $drawn $name]
        set keys [expr {[string index $name 0] eq "R" ? {value count body} : {value}}]
        if {$table ne ""} {
            lappend keys device width length
        }
        foreach key $keys {
            if {![dict exists $part $key]} {
                fail q "the drawn $name has no $key"
            }
        }
        if {$table eq ""} {
            dict set stage $name [dict get $part value]
        } elseif {[string index $name 0] eq "R"} {
            set size [list [dict get $part device] [dict get $part width] [dict get $part length]]
            set count [dict get $part count]
            dict set stage $name [expr {$count * [resistance $table $corner {*}$size]}]
            dict set part body [expr {$count * [body $table $corner {*}$size]}]
        } else {
            set value [expr {[dict get $part count] * [capacitance $table $corner \
                [dict get $part width] [dict get $part length]]}]
            if {[dict exists $part trim]} {
                set value [expr {$value + [capacitance $table $corner \
                    [dict get $part trim width] [dict get $part trim length]]}]
            }
            dict set stage $name $value
        }
        if {[string index $name 0] eq "R"} {
            set index [string index $name 1]
            dict set stage body$index [dict get $part body]
            dict set stage count$index [dict get $part count]
        }
    }
    return $stage
}

# Feedback admittance of one half of the stage with ideal opamps: R1's line
# and C1 across OA1, and R3's line then C2 from the other half's output
proc ::ammos::passives::stage_admittance {stage s} {
    dict with stage {}
    set feedback [lindex [ladder $R1 $body1 $count1 $s] 0]
    lassign [ladder $R3 $body3 $count3 $s] transfer own
    set c2 [multiply $s [list $C2 0.0]]
    set cross [divide [multiply $transfer $c2] [add $own $c2]]
    return [subtract [add $feedback [multiply $s [list $C1 0.0]]] $cross]
}

# Resonator pole of the stage with ideal opamps: q, the natural frequency in
# Hz and the pole in rad/s, found by Newton steps from the lumped pair
proc ::ammos::passives::resonance {stage} {
    dict with stage {}
    set product [expr {$R1 * $R3 * $C1 * $C2}]
    set natural [expr {1.0 / sqrt($product)}]
    set middle [expr {$R1 * $C1 + $R3 * $C2 - $R1 * $C2}]
    set s [list [expr {-0.5 * $middle / $product}] $natural]
    set h [list [expr {1e-6 * $natural}] 0.0]
    set settled 0
    for {set pass 0} {$pass < 100 && !$settled} {incr pass} {
        set slope [divide [subtract [stage_admittance $stage [add $s $h]] \
            [stage_admittance $stage [subtract $s $h]]] [multiply {2.0 0.0} $h]]
        set step [divide [stage_admittance $stage $s] $slope]
        set s [subtract $s $step]
        set settled [expr {[magnitude $step] <= 1e-14 * $natural}]
    }
    if {!$settled} {
        fail q "the resonator pole did not settle in 100 Newton steps"
    }

    # Refuse a root that is not the pair, which the steps can reach when the
    # lines outweigh C1
    set radius [magnitude $s]
    if {[lindex $s 1] <= 1e-6 * $radius || $radius > 2.0 * $natural || $radius < 0.5 * $natural} {
        fail q [format "no resonator pole near %.4g Hz; the steps ended at %.4g%+.4gj rad/s" \
            [expr {$natural / (2.0 * acos(-1.0))}] {*}$s]
    }
    set q [expr {[lindex $s 0] == 0 ? "Inf" : -$radius / (2.0 * [lindex $s 0])}]
    return [dict create q $q frequency [expr {$radius / (2.0 * acos(-1.0))}] pole $s]
}

proc ::ammos::passives::inverse_q {stage} {
    set s [dict get [resonance $stage] pole]
    return [expr {-2.0 * [lindex $s 0] / [magnitude $s]}]
}

# Passive Q of the drawn set with its segmented lines, at tt or at a corner
proc ::ammos::passives::passive_q {drawn {table {}} {corner tt}} {
    return [dict get [resonance [stage_values $drawn $table $corner]] q]
}

# Refuse a Q below the limit or negative
proc ::ammos::passives::check_q {q} {
    variable lowest_q
    if {$q < 0} {
        fail q "passive Q of the drawn set is [format %.2f $q], negative, so the resonator poles lie in the right half-plane"
    }
    if {$q < $lowest_q} {
        fail q "passive Q of the drawn set is [format %.2f $q], below [format %g $lowest_q]"
    }
    return $q
}

# Return the drawn set: per part its device, size, count, drawn and exact value
proc ::ammos::passives::draw {components table {device {}}} {
    set device [device $device]
    set values [components $components {Ri R1 R3 C1 C2 C4 Cf R4 Ca1 Ca2}]

    set drawn [dict create]
    foreach name {Ri R3 R4} {
        dict set drawn $name [draw_resistor $table $device $name [dict get $values $name]]
    }
    dict set drawn R1 [draw_line $table $device R1 $values]

    lassign [draw_resonator_caps $table $values $drawn] c1 c2
    dict set drawn C1 $c1
    dict set drawn C2 $c2

    foreach name {C4 Cf Ca1 Ca2} {
        dict set drawn $name [draw_cap $table [dict get $values $name] \
            [dict get $c2 width] [dict get $c2 length]]
    }

    check_q [passive_q $drawn]
    return $drawn
}

# Passive pole frequency at every corner from the network resistor's rate and
# the cap area ratios
proc ::ammos::passives::corners {components table {device {}}} {
    variable corner_names
    set device [device $device]
    set values [components $components {R1 R3 C1 C2}]
    dict with values {}
    set pi [expr {acos(-1.0)}]
    set typical [expr {1.0 / (2.0 * $pi * sqrt($R1 * $R3 * $C1 * $C2))}]

    set result [dict create]
    foreach corner $corner_names {
        set product 1.0
        foreach name {R1 R3} {
            set width [resistor_width $device $name]
            set product [expr {$product * [dict get $table $corner $device $width rate]
                / [dict get $table tt $device $width rate]}]
        }
        set resistor [expr {sqrt($product)}]
        set capacitor [expr {[dict get $table $corner cap_cmim area] / [dict get $table tt cap_cmim area]}]
        set ratio [expr {1.0 / ($resistor * $capacitor)}]
        dict set result $corner [dict create f0 [expr {$typical * $ratio}] ratio $ratio \
            resistor $resistor capacitor $capacitor]
    }
    return $result
}
