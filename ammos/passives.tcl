# Drawn passive network

namespace eval ::ammos::passives {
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
                if {[llength $fields] != 3} {
                    fail table "$where: $device needs width, rate and ends"
                }
                lassign $fields width rate ends
                set key [list $corner $device [match_width $where $device $width]]
                set entry [dict create rate $rate ends $ends]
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
        foreach name {rate area} {
            if {[dict exists $entry $name] && [dict get $entry $name] <= 0} {
                fail table "$where: $name [dict get $entry $name] is not positive"
            }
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
    return [dict create device $device width $width length $length count $count \
        value $value exact $exact]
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
    set target [expr {$C1 + $shift + $loss}]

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
        trim [dict create width $trim_width length $trim_length] value $value exact $C1]
    return [list $c1 $c2]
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

proc ::ammos::passives::passive_q {drawn} {
    set values {}
    foreach name {R1 R3 C1 C2} {
        lappend values [dict get $drawn $name value]
    }
    return [q {*}$values]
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
    foreach name {Ri R1 R3 R4} {
        dict set drawn $name [draw_resistor $table $device $name [dict get $values $name]]
    }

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
