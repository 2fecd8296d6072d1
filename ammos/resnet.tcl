# Passive network cell resnet

namespace eval ::ammos::resnet {
    variable source [file normalize [info script]]

    # Wall-clock bound on one Magic run, in seconds
    variable limit 600

    variable stamp 1

    variable ports {{INP in} {INN in} SUMP SUMN OUTP OUTN VSS}

    # Plate nets of each capacitor, top plate first; bottom plates face the outputs
    variable plates {
        C1P {SUMP OUTP} C1N {SUMN OUTN}
        C2P {SUMN mp}   C2N {SUMP mn}
        dummy {VSS VSS}
    }

    # Resistor chains: first net, last net and side
    variable chains {
        RIP {INP SUMP p}  RIN {INN SUMN n}
        R1P {OUTP SUMP p} R1N {OUTN SUMN n}
        R3P {OUTP mp p}   R3N {OUTN mn n}
    }

    # Drawing rules in um, on the 5 nm grid
    variable rule {
        cap_margin     0.6
        cap_gap        1.0
        res_margin     0.2
        res_head       0.43
        res_contact    0.24
        res_gap        1.0
        group_gap      3.0
        exit_pitch     1.0
        stub           0.2
        track          0.3
        track_pitch    0.8
        head_clear     1.2
        ring           0.5
        ring_clear     0.8
        ring_offset    3.0
        bus            1.0
        bus_pitch      2.0
        bus_via        0.6
        top_bus        2.5
        top_pitch      5.0
        top_via        1.9
        band_gap       2.0
        wide_track     2.5
        wide_pitch     5.0
        narrow_track   1.0
        narrow_pitch   2.0
        stack_x        -4.0
        label_x        -7.0
    }

    # Collector order below the array; the first three also run on TopMetal1
    variable wide_nets {SUMP SUMN VSS}
    variable narrow_nets {OUTP OUTN mp mn INP INN}
}

proc ::ammos::resnet::rule {name} {
    variable rule
    return [dict get $rule $name]
}

proc ::ammos::resnet::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc ::ammos::resnet::fail {message} {
    return -code error -level 2 -errorcode {AMMOS RESNET} "resnet: $message"
}

proc ::ammos::resnet::rect {layer x1 y1 x2 y2} {
    return [list $layer [snap $x1] [snap $y1] [snap $x2] [snap $y2]]
}

# Read one part of the drawn set, lengths in um
proc ::ammos::resnet::part {drawn name device} {
    if {![dict exists $drawn $name]} {
        fail "the drawn set has no $name"
    }
    set record [dict get $drawn $name]
    if {![string is list $record] || [llength $record] % 2} {
        fail "the drawn $name is not a list of keys and values"
    }
    foreach key {device width length count} {
        if {![dict exists $record $key]} {
            fail "the drawn $name has no $key"
        }
    }
    if {[dict get $record device] ne $device} {
        fail "the drawn $name is a [dict get $record device], not a $device"
    }
    set result [dict create]
    foreach key {width length} {
        set value [dict get $record $key]
        if {![string is double -strict $value] || !($value > 0 && $value < 1e-3)} {
            fail "the drawn $name has $key '$value', not a length in metres"
        }
        dict set result $key [snap [expr {$value * 1e6}]]
    }
    set count [dict get $record count]
    if {![string is integer -strict $count] || $count < 1} {
        fail "the drawn $name has count '$count', not a positive whole number"
    }
    dict set result count $count
    if {$name eq "C1"} {
        if {![dict exists $record trim]} {
            fail "the drawn C1 has no trim"
        }
        set trim [dict get $record trim]
        foreach key {width length} {
            if {![dict exists $trim $key]} {
                fail "the drawn C1 trim has no $key"
            }
            set value [dict get $trim $key]
            if {![string is double -strict $value] || !($value > 0 && $value < 1e-3)} {
                fail "the drawn C1 trim has $key '$value', not a length in metres"
            }
            dict set result trim $key [snap [expr {$value * 1e6}]]
        }
    }
    return $result
}

# The drawn set as resnet needs it
proc ::ammos::resnet::parts {drawn} {
    if {![string is list $drawn] || [llength $drawn] % 2} {
        fail "the drawn set is not a list of names and values"
    }
    set result [dict create]
    foreach name {Ri R1 R3} {
        dict set result $name [part $drawn $name rppd]
    }
    foreach name {C1 C2} {
        dict set result $name [part $drawn $name cap_cmim]
    }
    foreach key {width length} {
        if {[dict get $result C1 $key] != [dict get $result C2 $key]} {
            fail "C1 and C2 are drawn on different units"
        }
    }
    return $result
}

# Schematic ------------------------------------------------------------------

# Device records of both sides, dummies left out
proc ::ammos::resnet::records {drawn} {
    variable plates
    variable chains
    set parts [parts $drawn]
    set records {}

    # Resistor chains
    dict for {chain spec} $chains {
        lassign $spec first last side
        set name [dict get {RI Ri R1 R1 R3 R3} [string range $chain 0 1]]
        set part [dict get $parts $name]
        set count [dict get $part count]
        set role [string tolower $name]
        set net $first
        for {set i 1} {$i <= $count} {incr i} {
            set next [expr {$i == $count ? $last : "[string tolower $chain]_$i"}]
            lappend records [dict create name $chain$i role $role model rppd \
                pins [list p $net m $next b VSS] \
                params [list w [dict get $part width] l [dict get $part length] b 0 m 1]]
            set net $next
        }
    }

    # Capacitors, whole units and the trim
    foreach side {P N} {
        foreach name {C1 C2} {
            lassign [dict get $plates $name$side] top bottom
            set part [dict get $parts $name]
            lappend records [dict create name $name$side role [string tolower $name] \
                model cap_cmim pins [list c0 $top c1 $bottom] \
                params [list w [dict get $part width] l [dict get $part length] \
                    m [dict get $part count]]]
        }
        lassign [dict get $plates C1$side] top bottom
        lappend records [dict create name C1T$side role c1 model cap_cmim \
            pins [list c0 $top c1 $bottom] \
            params [list w [dict get $parts C1 trim width] l [dict get $parts C1 trim length] m 1]]
    }
    return $records
}

proc ::ammos::resnet::write_schematic {drawn dir} {
    variable ports
    ::ammos::schematic::write resnet [records $drawn] $ports $dir
    ::ammos::schematic::netlist resnet $dir
}

# Capacitor array --------------------------------------------------------------

# Mirror pairs of an even grid, nearest the centre first
proc ::ammos::resnet::mirror_pairs {rows columns} {
    set pairs {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set mr [expr {$rows - 1 - $r}]
            set mc [expr {$columns - 1 - $c}]
            if {$r * $columns + $c > $mr * $columns + $mc} {
                continue
            }
            set dr [expr {$r - ($rows - 1) / 2.0}]
            set dc [expr {$c - ($columns - 1) / 2.0}]
            lappend pairs [list [expr {$dr * $dr + $dc * $dc}] $r $c $mr $mc]
        }
    }
    return [lsort -real -index 0 [lsort -integer -index 2 [lsort -integer -index 1 $pairs]]]
}

# Assign each inner slot of a rows x columns array to a capacitor
#
# Slots come in mirror pairs about the array centre. A pair holds two units of
# one capacitor, or a P unit and its N twin where a count is odd; the trims take
# the innermost pair. Whole pairs go to the capacitor furthest behind its share,
# so the four capacitors spread evenly from the centre outwards.
proc ::ammos::resnet::assign {rows columns c1 c2} {
    set pairs [mirror_pairs $rows $columns]
    if {[llength $pairs] * 2 < 2 * ($c1 + $c2 + 1)} {
        fail "a $rows x $columns array cannot hold [expr {2 * ($c1 + $c2 + 1)}] units"
    }

    # Twins first: the trims, then the odd units
    set twins {{C1P_T C1N_T}}
    if {$c1 % 2} {
        lappend twins {C1P C1N}
    }
    if {$c2 % 2} {
        lappend twins {C2P C2N}
    }
    set whole [dict create C1P [expr {$c1 / 2}] C2P [expr {$c2 / 2}] \
        C1N [expr {$c1 / 2}] C2N [expr {$c2 / 2}]]
    set given [dict create C1P 0 C2P 0 C1N 0 C2N 0]

    set slots [dict create]
    foreach pair $pairs {
        lassign $pair - r c mr mc
        if {[llength $twins]} {
            lassign [lindex $twins 0] first second
            set twins [lrange $twins 1 end]
        } else {
            set pick ""
            set lowest 2.0
            dict for {name total} $whole {
                if {$total == 0 || [dict get $given $name] >= $total} {
                    continue
                }
                set share [expr {double([dict get $given $name]) / $total}]
                if {$share < $lowest} {
                    set lowest $share
                    set pick $name
                }
            }
            if {$pick eq ""} {
                set pick dummy
            } else {
                dict incr given $pick
            }
            set first $pick
            set second $pick
        }
        dict set slots [list $r $c] $first
        dict set slots [list $mr $mc] $second
    }
    return $slots
}

# Smallest array, with a ring of dummies, that holds the units and covers the resistors
proc ::ammos::resnet::array_size {count pitch_x pitch_y width height} {
    set best {}
    for {set columns 2} {$columns <= 60} {incr columns 2} {
        set rows [expr {2 * int(ceil($count / (2.0 * $columns)))}]
        set rows [expr {max($rows, 2)}]
        # The resistors sit inside the dummy ring's inner edge
        if {$columns * $pitch_x < $width || $rows * $pitch_y < $height} {
            continue
        }
        set area [expr {($columns + 2) * $pitch_x * ($rows + 2) * $pitch_y}]
        set skew [expr {abs(($columns + 2) * $pitch_x - ($rows + 2) * $pitch_y)}]
        if {$best eq "" || $area < [lindex $best 0] - 1e-6
                || (abs($area - [lindex $best 0]) < 1e-6 && $skew < [lindex $best 1])} {
            set best [list $area $skew $rows $columns]
        }
    }
    if {$best eq ""} {
        fail "no array up to 60 columns covers the resistors"
    }
    return [lrange $best 2 3]
}

# Resistor row -------------------------------------------------------------------

# Columns of the resistor row, from x = 0
#
# Each group is a dummy, the segments of both sides in turn, and a dummy; a
# chain with an odd count ends at the top, so its group gets two exit wires at
# its right end.
proc ::ammos::resnet::resistor_row {parts} {
    set row {}
    set x 0.0
    set first 1
    foreach {name prefix} {Ri RI R1 R1 R3 R3} {
        set part [dict get $parts $name]
        set w [dict get $part width]
        set half [expr {$w / 2.0 + [rule res_margin]}]
        set pitch [expr {2 * $half + [rule res_gap]}]
        set count [dict get $part count]
        if {!$first} {
            set x [expr {$x + [rule group_gap] + $half}]
        } else {
            set x $half
        }
        set first 0
        set items [list [list dummy ${prefix}D_1]]
        for {set i 1} {$i <= $count} {incr i} {
            lappend items [list segment ${prefix}P $i] [list segment ${prefix}N $i]
        }
        lappend items [list dummy ${prefix}D_2]
        set group {}
        foreach item $items {
            lappend group [concat $item [snap $x]]
            set x [expr {$x + $pitch}]
        }
        set x [expr {$x - $pitch + $half}]
        set exits {}
        if {$count % 2} {
            foreach side {P N} {
                set x [expr {$x + [rule exit_pitch]}]
                dict set exits $side [snap $x]
            }
        }
        lappend row [dict create name $name prefix $prefix width $w \
            length [dict get $part length] count $count half $half \
            items $group exits $exits]
    }
    return [list $row [snap $x]]
}

# Nets of the two heads of segment i of a chain: {bottom top}
proc ::ammos::resnet::head_nets {chain count i} {
    variable chains
    lassign [dict get $chains $chain] first last
    set low [string tolower $chain]
    set before [expr {$i == 1 ? $first : "${low}_[expr {$i - 1}]"}]
    set after [expr {$i == $count ? $last : "${low}_$i"}]
    # Odd segments run upwards
    if {$i % 2} {
        return [list $before $after]
    }
    return [list $after $before]
}

# Raise the top end of a bus to y
proc ::ammos::resnet::reach_up {name key y} {
    upvar 1 $name reach
    if {![dict exists $reach $key] || [dict get $reach $key] < $y} {
        dict set reach $key $y
    }
}

# Plan ---------------------------------------------------------------------------

# Outline of a gencell about its centre, as Magic reports it
proc ::ammos::resnet::outline {kind w l} {
    if {$kind eq "cap"} {
        set margin [rule cap_margin]
        return [list [expr {-$w / 2.0 - $margin}] [expr {-$l / 2.0 - $margin}] \
            [expr {$w / 2.0 + $margin}] [expr {$l / 2.0 + $margin}]]
    }
    set head [rule res_head]
    return [list [expr {-$w / 2.0}] [expr {-$l / 2.0 - $head}] \
        [expr {$w / 2.0}] [expr {$l / 2.0 + $head}]]
}

proc ::ammos::resnet::instance {name gencell gparams kind w l cx cy} {
    lassign [outline $kind $w $l] x1 y1
    return [list $name $gencell $gparams [snap [expr {$cx + $x1}]] [snap [expr {$cy + $y1}]] \
        [snap $cx] [snap $cy]]
}

# Place and route resnet from the drawn set
#
# The result holds the gencell instances {name gencell params x y cx cy},
# shapes and contacts to paint, the ring, the port labels and the slot map.
proc ::ammos::resnet::plan {drawn} {
    variable plates
    variable chains
    variable wide_nets
    variable narrow_nets
    set parts [parts $drawn]
    foreach name {Ri R1 R3} {
        if {[dict get $parts $name width] < 0.5} {
            fail "$name is [dict get $parts $name width] um wide, under the kit's 0.5 um"
        }
    }

    set shapes {}
    set contacts {}
    set instances {}

    # Resistor row and its height
    lassign [resistor_row $parts] row row_width
    set longest 0.0
    foreach group $row {
        set longest [expr {max($longest, [dict get $group length])}]
    }
    set track [rule track]
    set tp [rule track_pitch]
    set ring_inner [expr {[rule ring_offset] + [rule ring] + [rule ring_clear]}]
    set bottom_n $ring_inner
    set bottom_p [expr {$ring_inner + $tp}]
    set head_y [expr {$bottom_p + $track + [rule head_clear]}]
    set row_height [expr {$head_y + $longest + 2 * [rule res_contact] \
        + [rule head_clear] + 2 * $tp + $track + [rule ring_clear] + [rule ring]}]
    set block_width [expr {$row_width + 2 * ([rule ring_clear] + [rule ring]) + 2.0}]

    # Array size and slots
    set c1 [dict get $parts C1 count]
    set c2 [dict get $parts C2 count]
    set w [dict get $parts C2 width]
    set l [dict get $parts C2 length]
    set unit_x [expr {$w + 2 * [rule cap_margin]}]
    set unit_y [expr {$l + 2 * [rule cap_margin]}]
    set pitch_x [snap [expr {$unit_x + [rule cap_gap]}]]
    set pitch_y [snap [expr {$unit_y + [rule cap_gap]}]]
    lassign [array_size [expr {2 * ($c1 + $c2 + 1)}] $pitch_x $pitch_y \
        $block_width [expr {$row_height - [rule ring_offset]}]] rows columns
    set slots [assign $rows $columns $c1 $c2]
    set total_columns [expr {$columns + 2}]
    set total_rows [expr {$rows + 2}]
    set array_width [expr {$total_columns * $pitch_x - [rule cap_gap]}]
    set array_height [expr {$total_rows * $pitch_y - [rule cap_gap]}]
    lassign [list [dict get $parts C1 trim width] [dict get $parts C1 trim length]] tw tl
    if {min($tw, $tl) - 0.4 < [rule top_via] || min($tw, $tl) + 1.2 < [rule bus] + 0.4} {
        fail "the C1 trim of $tw x $tl um is too small for its TopVia2"
    }

    # Units, numbered per capacitor
    set units {}
    set numbers [dict create]
    for {set r -1} {$r <= $rows} {incr r} {
        for {set c -1} {$c <= $columns} {incr c} {
            if {$r < 0 || $c < 0 || $r == $rows || $c == $columns} {
                set group dummy
            } else {
                set group [dict get $slots [list $r $c]]
            }
            set trim [string match *_T $group]
            set capacitor [string map {_T {}} $group]
            lassign [dict get $plates $capacitor] top bottom
            # Centres go on the grid, or a via box may round below its least size
            set cx [snap [expr {($c + 1) * $pitch_x + $unit_x / 2.0}]]
            set cy [snap [expr {($r + 1) * $pitch_y + $unit_y / 2.0}]]
            if {$trim} {
                set name ${capacitor}_T
                lassign [list $tw $tl] uw ul
            } else {
                dict incr numbers $capacitor
                set name ${capacitor}_[dict get $numbers $capacitor]
                if {$capacitor eq "dummy"} {
                    set name CD_[dict get $numbers $capacitor]
                }
                lassign [list $w $l] uw ul
            }
            lappend instances [instance $name sg13g2::cap_cmim [list w $uw l $ul nx 1 ny 1] \
                cap $uw $ul $cx $cy]
            lappend units [dict create column [expr {$c + 1}] cx $cx cy $cy top $top \
                bottom $bottom trim $trim]
        }
    }

    # Bus positions per column, a trim's nets in the middle
    set buses [dict create]
    foreach unit $units {
        dict with unit {
            foreach {layer net} [list bottom $bottom top $top] {
                set key [list $column $layer]
                if {![dict exists $buses $key]} {
                    dict set buses $key {nets {} centre {}}
                }
                if {$net ni [dict get $buses $key nets]} {
                    dict set buses $key nets [concat [dict get $buses $key nets] $net]
                }
                if {$trim} {
                    dict set buses $key centre $net
                }
            }
        }
    }
    set offsets [dict create]
    dict for {key bus} $buses {
        lassign $key column layer
        set nets [lsort [dict get $bus nets]]
        set centre [dict get $bus centre]
        if {$centre ne ""} {
            set nets [concat [list $centre] [lsearch -all -inline -not -exact $nets $centre]]
        }
        set step [expr {$layer eq "bottom" ? [rule bus_pitch] : [rule top_pitch]}]
        set limit [expr {$layer eq "bottom" ? 5 : 3}]
        if {[llength $nets] > $limit} {
            fail "column $column holds [llength $nets] $layer-plate nets, more than $limit"
        }
        set index 0
        foreach net $nets {
            set k [lindex {0 -1 1 -2 2} $index]
            dict set offsets [list $column $layer $net] [expr {$k * $step}]
            incr index
        }
    }

    # Band of collectors under the array
    set y [expr {-[rule band_gap]}]
    set collectors [dict create]
    foreach net $wide_nets {
        dict set collectors $net [list [snap [expr {$y - [rule wide_track]}]] [snap $y]]
        set y [expr {$y - [rule wide_pitch]}]
    }
    set y [expr {$y + [rule wide_pitch] - [rule wide_track] - 1.0}]
    foreach net $narrow_nets {
        dict set collectors $net [list [snap [expr {$y - [rule narrow_track]}]] [snap $y]]
        set y [expr {$y - [rule narrow_pitch]}]
    }
    set band_left [expr {[rule label_x] - 1.0}]
    set band_right $array_width
    dict for {net span} $collectors {
        lassign $span y1 y2
        lappend shapes [rect m3 $band_left $y1 $band_right $y2]
        if {$net in $wide_nets} {
            lappend shapes [rect m6 $band_left $y1 $band_right $y2]
        }
    }

    # Join the TopMetal1 collectors to their Metal3 ones at the left
    set sx [rule stack_x]
    foreach net $wide_nets {
        lassign [dict get $collectors $net] y1 y2
        set cy [expr {($y1 + $y2) / 2.0}]
        lappend shapes [rect m4 [expr {$sx - 0.8}] [expr {$cy - 0.8}] [expr {$sx + 0.8}] [expr {$cy + 0.8}]]
        lappend shapes [rect m5 [expr {$sx - 0.8}] [expr {$cy - 0.8}] [expr {$sx + 0.8}] [expr {$cy + 0.8}]]
        lappend contacts [rect via3 [expr {$sx - 0.3}] [expr {$cy - 0.3}] [expr {$sx + 0.3}] [expr {$cy + 0.3}]]
        lappend contacts [rect via4 [expr {$sx - 0.3}] [expr {$cy - 0.3}] [expr {$sx + 0.3}] [expr {$cy + 0.3}]]
        lappend contacts [rect via5 [expr {$sx - 0.31}] [expr {$cy - 0.31}] [expr {$sx + 0.31}] [expr {$cy + 0.31}]]
    }

    # Plate vias and the buses down to the band
    set reach [dict create]
    set bv [expr {[rule bus_via] / 2.0}]
    set tv [expr {[rule top_via] / 2.0}]
    foreach unit $units {
        dict with unit {
            set x [expr {$cx + [dict get $offsets [list $column bottom $bottom]]}]
            lappend contacts [rect via4 [expr {$x - $bv}] [expr {$cy - $bv}] [expr {$x + $bv}] [expr {$cy + $bv}]]
            reach_up reach [list $column bottom $bottom] [expr {$cy + 1.0}]
            set x [expr {$cx + [dict get $offsets [list $column top $top]]}]
            lappend contacts [rect via6 [expr {$x - $tv}] [expr {$cy - $tv}] [expr {$x + $tv}] [expr {$cy + $tv}]]
            reach_up reach [list $column top $top] [expr {$cy + 1.5}]
        }
    }
    dict for {key high} $reach {
        lassign $key column layer net
        set cx [snap [expr {$column * $pitch_x + $unit_x / 2.0}]]
        set x [expr {$cx + [dict get $offsets $key]}]
        lassign [dict get $collectors $net] y1 y2
        if {$layer eq "bottom"} {
            set h [expr {[rule bus] / 2.0}]
            lappend shapes [rect m4 [expr {$x - $h}] $y1 [expr {$x + $h}] $high]
            lappend contacts [rect via3 [expr {$x - $bv}] [expr {($y1 + $y2) / 2.0 - $bv}] \
                [expr {$x + $bv}] [expr {($y1 + $y2) / 2.0 + $bv}]]
        } else {
            set h [expr {[rule top_bus] / 2.0}]
            lappend shapes [rect m7 [expr {$x - $h}] $y1 [expr {$x + $h}] $high]
            lappend contacts [rect via6 [expr {$x - $tv}] [expr {($y1 + $y2) / 2.0 - $tv}] \
                [expr {$x + $tv}] [expr {($y1 + $y2) / 2.0 + $tv}]]
        }
    }

    # Resistor row, centred under the array
    set x0 [snap [expr {($array_width - $row_width) / 2.0}]]
    set hs [expr {[rule stub] / 2.0}]
    set ht [expr {$track / 2.0}]
    set top_extent 0.0
    set down {}
    foreach group $row {
        dict with group {}
        set top_y [expr {$head_y + $length + 2 * [rule res_contact]}]
        set cy [expr {$head_y + $length / 2.0 + [rule res_contact]}]
        set top_p [expr {$top_y + [rule head_clear]}]
        set top_n [expr {$top_p + $tp}]
        set top_d [expr {$top_n + $tp}]
        set top_extent [expr {max($top_extent, $top_d + $track)}]
        set tracks [dict create bottom,P $bottom_p bottom,N $bottom_n top,P $top_p top,N $top_n \
            top,D $top_d]
        set jumps [dict create]
        foreach item $items {
            set x [expr {$x0 + [lindex $item end]}]
            set gparams [list w $width l $length m 1 nx 1 bar 0 guard 0]
            if {[lindex $item 0] eq "dummy"} {
                lappend instances [instance [lindex $item 1] sg13g2::rppd $gparams res \
                    $width $length $x $cy]
                # Join the group's two dummies at the top on their own track and tie their
                # bottoms to VSS. A dummy with both heads on VSS is a device that misses a
                # terminal in Magic's extraction, whereas this series pair is dropped by LVS.
                set ty [dict get $tracks top,D]
                lappend shapes [rect m2 [expr {$x - $hs}] $top_y [expr {$x + $hs}] [expr {$ty + $track}]]
                lappend contacts [rect via2 [expr {$x - $hs}] [expr {$ty + $ht - $hs}] \
                    [expr {$x + $hs}] [expr {$ty + $ht + $hs}]]
                dict lappend jumps {top D} [string tolower ${prefix}d] $x
                lappend down [list VSS $x $head_y]
                continue
            }
            lassign $item - chain i
            set side [string index $chain end]
            lappend instances [instance ${chain}_$i sg13g2::rppd $gparams res \
                $width $length $x $cy]
            lassign [head_nets $chain $count $i] low high
            foreach {end net y} [list bottom $low $head_y top $high $top_y] {
                lassign [dict get $chains $chain] first last
                if {$net in [list $first $last]} {
                    if {$end eq "bottom"} {
                        lappend down [list $net $x $y]
                    } else {
                        # An odd chain leaves along its own top track to its exit wire
                        dict lappend jumps [list top $side] $net $x
                        dict lappend jumps [list top $side] $net [expr {$x0 + [dict get $exits $side]}]
                        set ex [expr {$x0 + [dict get $exits $side]}]
                        set ty [dict get $tracks top,$side]
                        lappend down [list $net $ex [expr {$ty + $ht + $hs + 0.05}]]
                        lappend contacts [rect via2 [expr {$ex - $hs}] [expr {$ty + $ht - $hs}] \
                            [expr {$ex + $hs}] [expr {$ty + $ht + $hs}]]
                    }
                    if {$end eq "top"} {
                        set ty [dict get $tracks top,$side]
                        lappend shapes [rect m2 [expr {$x - $hs}] $y [expr {$x + $hs}] [expr {$ty + $track}]]
                        lappend contacts [rect via2 [expr {$x - $hs}] [expr {$ty + $ht - $hs}] \
                            [expr {$x + $hs}] [expr {$ty + $ht + $hs}]]
                    }
                    continue
                }
                # Inner heads join their neighbour on their side's track
                set ty [dict get $tracks $end,$side]
                if {$end eq "bottom"} {
                    lappend shapes [rect m2 [expr {$x - $hs}] $ty [expr {$x + $hs}] $y]
                } else {
                    lappend shapes [rect m2 [expr {$x - $hs}] $y [expr {$x + $hs}] [expr {$ty + $track}]]
                }
                lappend contacts [rect via2 [expr {$x - $hs}] [expr {$ty + $ht - $hs}] \
                    [expr {$x + $hs}] [expr {$ty + $ht + $hs}]]
                dict lappend jumps [list $end $side] $net $x
            }
        }
        dict for {key list} $jumps {
            lassign $key end side
            set ty [dict get $tracks $end,$side]
            set spans [dict create]
            foreach {net x} $list {
                dict lappend spans $net $x
            }
            dict for {net xs} $spans {
                if {[llength $xs] != 2} {
                    fail "net $net of the resistor row has [llength $xs] ends on one track"
                }
                set xs [lsort -real $xs]
                lappend shapes [rect m3 [expr {[lindex $xs 0] - $ht}] $ty [expr {[lindex $xs 1] + $ht}] [expr {$ty + $track}]]
            }
        }
    }

    # Stubs from the row down to the band, Metal2 past each via as an endcap
    foreach stub $down {
        lassign $stub net x y
        lassign [dict get $collectors $net] y1 y2
        lappend shapes [rect m2 [expr {$x - $hs}] [expr {($y1 + $y2) / 2.0 - $hs - 0.05}] [expr {$x + $hs}] $y]
        lappend contacts [rect via2 [expr {$x - $hs}] [expr {($y1 + $y2) / 2.0 - $hs}] \
            [expr {$x + $hs}] [expr {($y1 + $y2) / 2.0 + $hs}]]
    }

    # Substrate ring round the row, tied to VSS at both lower corners
    set margin [expr {[rule ring_clear] + [rule ring]}]
    set left [snap [expr {$x0 - $margin - 1.0}]]
    set right [snap [expr {$x0 + $row_width + $margin + 1.0}]]
    set bottom [snap [rule ring_offset]]
    set top [snap [expr {$top_extent + $margin}]]
    if {$left < 0 || $right > $array_width || $top > $array_height} {
        fail "the resistor row does not fit inside the dummy ring"
    }
    set ring [dict create cell resnet kind ptap rect [list $left $bottom $right $top] \
        width [rule ring] ties {} guard 0]
    lassign [list [rule ring] [expr {[rule ring] / 2.0}]] rw half
    foreach x [list [expr {$left + $half}] [expr {$right - $half}]] {
        set y [expr {$bottom + $half}]
        lappend shapes [rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]]
        lappend contacts [rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]]
        lassign [dict get $collectors VSS] y1 y2
        lappend shapes [rect m2 [expr {$x - $hs}] [expr {($y1 + $y2) / 2.0 - $hs - 0.05}] [expr {$x + $hs}] $y]
        lappend contacts [rect via2 [expr {$x - $hs}] [expr {($y1 + $y2) / 2.0 - $hs}] \
            [expr {$x + $hs}] [expr {($y1 + $y2) / 2.0 + $hs}]]
    }

    # Port labels at the left end of the collectors
    variable ports
    set labels {}
    set index 0
    foreach port $ports {
        set net [lindex $port 0]
        incr index
        lassign [dict get $collectors $net] y1 y2
        lappend labels [list $net $index [rect m3 $band_left $y1 [expr {$band_left + 1.0}] $y2]]
    }

    return [dict create instances $instances shapes $shapes contacts $contacts ring $ring \
        labels $labels rows $rows columns $columns slots $slots \
        width $array_width height [expr {$array_height - [lindex [dict get $collectors INN] 0]}]]
}

# Magic side -----------------------------------------------------------------------

proc ::ammos::resnet::paint_list {list} {
    foreach shape $list {
        lassign $shape layer x1 y1 x2 y2
        box values $x1 $y1 $x2 $y2
        paint $layer
    }
}

# Draw resnet and write its views into dir (runs inside Magic)
proc ::ammos::resnet::draw {drawn dir} {
    variable stamp
    drc off
    units microns
    set plan [plan $drawn]
    load resnet
    units microns

    # Place the gencells and check each outline against the plan
    set outlines [dict create]
    foreach instance [dict get $plan instances] {
        lassign $instance name gencell gparams x y cx cy
        box values $x $y $x $y
        magic::gencell $gencell $name {*}$gparams
        set key [list $gencell $gparams]
        if {![dict exists $outlines $key]} {
            select cell $name
            lassign [box values] x1 y1 x2 y2
            if {abs(($x1 + $x2) / 2.0 - $cx) > 0.006 || abs(($y1 + $y2) / 2.0 - $cy) > 0.006} {
                error "resnet: $name is centred at ([expr {($x1 + $x2) / 2.0}], [expr {($y1 + $y2) / 2.0}]), planned at ($cx, $cy)"
            }
            dict set outlines $key 1
            select clear
        }
    }

    # Ring, routing and labels
    set ring [::ammos::layout::ring_drawing [dict get $plan ring] {}]
    load resnet
    paint_list [dict get $ring shapes]
    paint_list [dict get $plan shapes]
    paint_list [dict get $ring contacts]
    paint_list [dict get $plan contacts]
    foreach label [dict get $plan labels] {
        lassign $label net index shape
        lassign $shape layer x1 y1 x2 y2
        box values $x1 $y1 $x2 $y2
        label $net c $layer
        port make $index
    }
    cellname delete (UNNAMED)
    select clear

    # Stamp every cell, so equal builds write equal files
    foreach cell [cellname list allcells] {
        cellname timestamp $cell $stamp
    }
    gds datestamp $stamp
    cd $dir
    writeall force
    gds write [file join $dir resnet.gds]
}

# tclsh side -----------------------------------------------------------------------

# Build resnet.mag and resnet.gds in dir through a batch Magic run
proc ::ammos::resnet::build {drawn dir} {
    variable source
    variable limit
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {![file exists $rc]} {
        fail "no Magic startup file at $rc"
    }
    plan $drawn

    # Magic runs in an empty folder and writes its cells into a fresh one
    set dir [file normalize $dir]
    set gds [file join $dir resnet.gds]
    file delete -force $gds [file join $dir resnet.mag]
    set work [file join $dir resnet.magic]
    file delete -force $work
    file mkdir $work
    set out [open [file join $work draw.tcl] w]
    puts $out [list set source $source]
    puts $out [list set layout [file join [file dirname $source] layout.tcl]]
    puts $out [list set drawn $drawn]
    puts $out [list set dir $dir]
    puts $out {if {[catch {
    source $layout
    source $source
    ::ammos::resnet::draw $drawn $dir
} message]} {
    puts "ammos layout error: $message"
    puts $::errorInfo
}
quit -noprompt}
    close $out

    puts "resnet: drawing in Magic"
    set log [file join $dir resnet.magic.log]
    set previous [pwd]
    cd $work
    set failed [catch {
        exec timeout -k 10 $limit magic -dnull -noconsole -rcfile $rc draw.tcl \
            < /dev/null > $log 2>@1
    } message options]
    cd $previous
    set text ""
    if {[file exists $log]} {
        set in [open $log]
        set text [read $in]
        close $in
    }
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 124} {
            fail "Magic did not finish within $limit s (log $log)"
        }
        fail "Magic failed: $message\n[string range $text end-2000 end]"
    }
    if {[regexp -line {^ammos layout error: (.*)$} $text -> line]} {
        fail "$line (log $log)"
    }
    if {[regexp -line {^(?:Can't write|Must specify name|Error).*$} $text line]} {
        fail "Magic reported '$line' (log $log)"
    }
    if {![file exists $gds] || ![file exists [file join $dir resnet.mag]]} {
        fail "Magic wrote no GDS or no resnet.mag\n[string range $text end-2000 end]"
    }
    file delete -force $work

    # Add the resistor markers
    set python python3
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        set python $::env(PYTHON_EXE)
    }
    set markers [file join [file dirname $source] markers.py]
    if {[catch {exec $python $markers $gds --resistors 2>@1} message]} {
        fail "marker step failed: $message"
    }

    # Hold the drawn cell to the drawn set
    set faults [audit [survey $dir] $drawn]
    if {[llength $faults]} {
        fail "the layout differs from the drawn set: [join $faults {; }]"
    }
    puts "resnet: layout holds the drawn set"

    # Refuse any note of Magic's flat extraction
    set log [extract $dir $rc]
    set notes [extraction_notes $log]
    if {[llength $notes]} {
        fail "Magic's extraction of resnet gives [llength $notes] notes, the first '[lindex $notes 0]' (log $log)"
    }
    puts "resnet: Magic's extraction gives no notes"
    return $gds
}

# Extraction notes ------------------------------------------------------------------

# Extract dir/CELL.gds flat in Magic, as LVS does, and log the notes into
# dir/CELL.extract.log
proc ::ammos::resnet::extract {dir rc {cell resnet}} {
    variable limit
    set dir [file normalize $dir]
    set work [file join $dir $cell.extract]
    set log [file join $dir $cell.extract.log]
    file delete -force $work $log
    file mkdir $work

    # Read the GDS by a relative path, so the log is the same in every build folder
    set out [open [file join $work extract.tcl] w]
    puts $out [list set cell $cell]
    puts $out {if {[catch {
    drc off
    gds read ../$cell.gds
    load $cell
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell
    extract do local
    extract no resistance
    extract all
    set count [feedback count]
    puts "ammos extraction notes: $count"
    for {set i 1} {$i <= $count} {incr i} {
        feedback find $i
        puts "ammos note $i at [box values]"
    }
    puts "ammos extraction finished"
} message]} {
    puts "ammos extraction error: $message"
}
quit -noprompt}
    close $out

    puts "$cell: extracting the flat cell in Magic"
    set previous [pwd]
    cd $work
    set failed [catch {
        exec timeout -k 10 $limit magic -dnull -noconsole -rcfile $rc extract.tcl \
            < /dev/null > $log 2>@1
    } message options]
    cd $previous
    file delete -force $work
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 124} {
            fail "Magic's extraction of $cell did not finish within $limit s (log $log)"
        }
        fail "Magic's extraction of $cell failed: $message (log $log)"
    }
    return $log
}

# Notes in an extraction log, each as 'text at x1 y1 x2 y2'
#
# A log that is missing, unfinished or whose count disagrees with the notes
# it lists is refused.
proc ::ammos::resnet::extraction_notes {log} {
    if {![file readable $log]} {
        fail "cannot read the extraction log $log"
    }
    set channel [open $log r]
    set lines [split [read $channel] \n]
    close $channel
    if {[set line [lsearch -inline -glob $lines "ammos extraction error: *"]] ne ""} {
        fail "$log: [string range $line 6 end]"
    }
    if {[lsearch -exact $lines "ammos extraction finished"] < 0} {
        fail "$log does not say that the extraction finished"
    }
    set counts [lsearch -all -inline -glob $lines "ammos extraction notes:*"]
    if {[llength $counts] != 1 || ![regexp {^ammos extraction notes: (\d+)$} [lindex $counts 0] -> count]} {
        fail "$log holds no single line with the count of notes"
    }

    # Magic prints each note's text in the line before its box
    set notes {}
    set text ""
    foreach line $lines {
        if {[regexp {^Feedback #\d+: (.*)$} $line -> found]} {
            set text [string trimright $found ";"]
        } elseif {[regexp {^ammos note (\d+) at (.*)$} $line -> number box]} {
            if {$text eq ""} {
                fail "$log: note $number has no text"
            }
            lappend notes "$text at $box"
            set text ""
        }
    }
    if {[llength $notes] != $count} {
        fail "$log counts $count notes and lists [llength $notes]"
    }
    foreach line $lines {
        if {[regexp {^Total of (\d+) warnings?\.$} $line -> total] && $total != $count} {
            fail "$log counts $count notes, and Magic $total warnings"
        }
    }
    return $notes
}

# Layout audit ----------------------------------------------------------------------

namespace eval ::ammos::resnet {
    # Largest distance of a capacitor's centroid from the array centre, and the
    # largest difference between a drawn and a planned length, in um
    variable centroid_limit 1.0
    variable length_limit 0.01
}

# Instances of dir/resnet.mag as {name gencell w l cx cy}, lengths in um
proc ::ammos::resnet::survey {dir} {
    set path [file join $dir resnet.mag]
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    if {[lsearch -exact $lines "magscale 1 2"] < 0} {
        fail "$path does not say magscale 1 2"
    }
    set result {}
    set parameters [dict create]
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        if {![string match "use *" $line]} {
            continue
        }
        if {[llength $line] != 3} {
            fail "$path: cannot read '$line'"
        }
        lassign $line - def name
        set transform [lindex $lines [expr {$i + 2}]]
        if {![regexp {^transform 1 0 (-?\d+) 0 1 (-?\d+)$} $transform -> x y]} {
            fail "$path: $name has no plain transform ('$transform')"
        }
        if {![dict exists $parameters $def]} {
            dict set parameters $def [gencell_parameters [file join $dir $def.mag]]
        }
        lassign [dict get $parameters $def] gencell w l
        lappend result [list $name $gencell $w $l [expr {$x * 0.005}] [expr {$y * 0.005}]]
    }
    if {![llength $result]} {
        fail "$path places no cell"
    }
    return $result
}

# Gencell name, w and l of one subcell .mag
proc ::ammos::resnet::gencell_parameters {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^string gencell (\S+)$} $text -> gencell]
            || ![regexp -line {^string parameters (.*)$} $text -> parameters]
            || ![string is list $parameters] || [llength $parameters] % 2} {
        fail "$path has no gencell parameters"
    }
    foreach key {w l} {
        if {![dict exists $parameters $key] || ![string is double -strict [dict get $parameters $key]]} {
            fail "$path has no number for $key"
        }
    }
    return [list $gencell [dict get $parameters w] [dict get $parameters l]]
}

# Compare surveyed instances with the drawn set; returns the faults found
proc ::ammos::resnet::audit {instances drawn} {
    variable centroid_limit
    variable length_limit
    set parts [parts $drawn]
    set faults {}

    # Sort the instances by capacitor or chain
    set groups [dict create]
    foreach instance $instances {
        if {[llength $instance] != 6} {
            fail "instance '$instance' is not {name gencell w l x y}"
        }
        lassign $instance name gencell w l x y
        if {![regexp {^([A-Z0-9]+)_(\d+|T)$} $name -> group index]} {
            lappend faults "instance $name has no group name"
            continue
        }
        if {$index eq "T"} {
            append group _T
        }
        dict lappend groups $group [list $index $gencell $w $l $x $y]
    }

    # Capacitor units, their sizes and centroids
    set units {}
    foreach group [dict keys $groups] {
        if {[string match C* $group]} {
            lappend units {*}[dict get $groups $group]
        }
    }
    if {![llength $units]} {
        return [list "no capacitor units"]
    }
    set cx 0.0
    set cy 0.0
    foreach unit $units {
        set cx [expr {$cx + [lindex $unit 4] / [llength $units]}]
        set cy [expr {$cy + [lindex $unit 5] / [llength $units]}]
    }
    foreach side {P N} {
        foreach name {C1 C2} {
            set part [dict get $parts $name]
            set members {}
            if {[dict exists $groups $name$side]} {
                set members [dict get $groups $name$side]
            }
            if {[llength $members] != [dict get $part count]} {
                lappend faults "$name$side has [llength $members] units, the drawn set [dict get $part count]"
            }
            set shapes [list [list [dict get $part width] [dict get $part length] $members]]
            if {$name eq "C1"} {
                set trims {}
                if {[dict exists $groups C1${side}_T]} {
                    set trims [dict get $groups C1${side}_T]
                }
                if {[llength $trims] != 1} {
                    lappend faults "C1$side has [llength $trims] trim units, not 1"
                }
                lappend shapes [list [dict get $part trim width] [dict get $part trim length] $trims]
            }
            set area 0.0
            set sx 0.0
            set sy 0.0
            foreach shape $shapes {
                lassign $shape w l members
                foreach unit $members {
                    lassign $unit - gencell uw ul x y
                    if {$gencell ne "cap_cmim" || abs($uw - $w) > $length_limit || abs($ul - $l) > $length_limit} {
                        lappend faults "a unit of $name$side is a $gencell of $uw x $ul um, not $w x $l"
                    }
                    set area [expr {$area + $uw * $ul}]
                    set sx [expr {$sx + $uw * $ul * $x}]
                    set sy [expr {$sy + $uw * $ul * $y}]
                }
            }
            if {$area > 0} {
                set distance [expr {hypot($sx / $area - $cx, $sy / $area - $cy)}]
                if {$distance > $centroid_limit} {
                    lappend faults [format "the centroid of %s%s lies %.3f um from the array centre, over %.3f" \
                        $name $side $distance $centroid_limit]
                }
            }
        }
    }

    # Resistor chains, their segments and the order of each row group
    foreach {name prefix} {Ri RI R1 R1 R3 R3} {
        set part [dict get $parts $name]
        set count [dict get $part count]
        set row {}
        foreach group [list ${prefix}P ${prefix}N ${prefix}D] {
            set members {}
            if {[dict exists $groups $group]} {
                set members [dict get $groups $group]
            }
            set expected [expr {$group eq "${prefix}D" ? 2 : $count}]
            if {[llength $members] != $expected} {
                lappend faults "$group has [llength $members] segments, not $expected"
            }
            foreach member $members {
                lassign $member index gencell w l x y
                if {$gencell ne "rppd" || abs($w - [dict get $part width]) > $length_limit
                        || abs($l - [dict get $part length]) > $length_limit} {
                    lappend faults "segment ${group}_$index is a $gencell of $w x $l um, not [dict get $part width] x [dict get $part length]"
                }
                lappend row [list [string index $group end] $index $x]
            }
        }
        set order {}
        foreach item [lsort -real -index 2 $row] {
            lappend order [lindex $item 0][lindex $item 1]
        }
        set expected D1
        for {set i 1} {$i <= $count} {incr i} {
            lappend expected P$i N$i
        }
        lappend expected D2
        if {$order ne $expected} {
            lappend faults "the $name segments run [join $order { }], not [join $expected { }]"
        }
    }
    return $faults
}
