# OA1 layout

namespace eval ::ammos::layout {
    namespace export build_ota1 draw_ota1

    variable source [file normalize [info script]]

    # Wall-clock bound on one Magic run, in seconds
    variable limit 300

    # Timestamp of every written cell, in seconds after 1970
    variable stamp 1

    # Drawing rules in um, all on the 5 nm grid
    variable rule {
        grid          0.005
        unit_gap      1.0
        cap_gap       3.0
        ring_clear    0.8
        ptap          0.5
        ntap          1.0
        tap_inset     0.07
        well_margin   0.4
        channel_clear 0.8
        track         0.3
        supply_track  1.0
        track_gap     0.35
        stub          0.2
        ring_stub     0.3
        cap_stub      1.0
        trunk         0.4
        supply_trunk  2.0
        trunk_gap     0.5
        trunk_clear   2.0
        port_reach    2.0
        block_gap     3.0
        unit_width    60.0
        row_width     265.0
    }

    # Kit generator geometry: gate edge to S/D and to poly contact centres,
    # resistor body end to head contact centre
    variable gate_to_diffcont 0.19
    variable gate_to_polycont 0.22
    variable res_contact 0.24

    # Nets of the left half, each followed by its image in the right half
    # (the detector lines' inner nets rda1, rdb1, ... pair up by number)
    variable halves {INP INN o1m o1p zp zn OUTP OUTN xp xn SENSEP SENSEN cta ctb cra crb}
}

# Rule lookup
proc ::ammos::layout::rule {name} {
    variable rule
    return [dict get $rule $name]
}

# Snap to the manufacturing grid
proc ::ammos::layout::snap {value} {
    set grid [rule grid]
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

# Read a length in um, from um or metres
proc ::ammos::layout::um {value} {
    set text [string trim $value]
    if {[regexp {^([-+0-9.eE]+)u$} $text -> number]} {
        set text $number
    }
    if {![string is double -strict $text]} {
        error "ota1 layout: length '$value' is not a number"
    }
    if {$text <= 0} {
        error "ota1 layout: length '$value' is not positive"
    }
    # A length under 1e-3 can only be in metres
    if {$text < 1e-3} {
        set text [expr {$text * 1e6}]
    }
    return [expr {double($text)}]
}

# Read a whole count, default when absent
proc ::ammos::layout::count {params key default} {
    if {![dict exists $params $key]} {
        return $default
    }
    set value [dict get $params $key]
    if {![string is integer -strict $value] || $value < 1} {
        error "ota1 layout: $key = '$value' is not a positive whole number"
    }
    return $value
}

# Pin net of a record
proc ::ammos::layout::pin {record key} {
    set pins [dict get $record pins]
    if {![dict exists $pins $key]} {
        error "ota1 layout: device [dict get $record name] has no pin $key"
    }
    return [dict get $pins $key]
}

# Split one record into drawn units
#
# A unit is one gencell instance. Terminals are given as {net side x y
# start reach}, relative to the centre of the diffusion for a MOS and to the
# instance origin otherwise: side is up or down (the channel the stub runs
# to), start names what the stub leaves from, and reach is how far a drain
# or source strip is lengthened upwards.
proc ::ammos::layout::device_units {record} {
    variable gate_to_diffcont
    variable gate_to_polycont
    variable res_contact

    set name [dict get $record name]
    set model [dict get $record model]
    set params [dict get $record params]
    set m [count $params m 1]

    switch -- $model {
        sg13_lv_nmos - sg13_lv_pmos {
            set kind [expr {$model eq "sg13_lv_nmos" ? "nmos" : "pmos"}]
            set w [um [dict get $params w]]
            set l [um [dict get $params l]]
            set fingers [count $params ng 1]
            set finger_w [snap [expr {$w / $fingers}]]
            if {abs($finger_w * $fingers - $w) > 1e-6} {
                error "ota1 layout: $name has w = $w um over $fingers fingers, off the 5 nm grid"
            }
            if {$finger_w < 0.3} {
                error "ota1 layout: $name has fingers $finger_w um wide, under the 0.3 um this generator handles"
            }
            set nets [dict create d [pin $record d] g [pin $record g] \
                s [pin $record s] b [pin $record b]]

            # Split a long row of fingers into equal parallel units
            set pitch [expr {$l + 2 * $gate_to_diffcont}]
            set per_unit 1
            for {set d 1} {$d <= $fingers} {incr d} {
                if {$fingers % $d == 0 && $d * $pitch <= [rule unit_width]} {
                    set per_unit $d
                }
            }
            set m [expr {$m * $fingers / $per_unit}]
            set fingers $per_unit

            # The upper poly contacts are left out, so the S/D strips can be lengthened
            set gparams [list w $finger_w l [snap $l] nf $fingers m 1 topc 0]

            # S/D strips alternate drain, source from the left
            set reach [expr {$finger_w / 2.0 + 0.5}]
            set terminals {}
            for {set j 0} {$j <= $fingers} {incr j} {
                set net [expr {$j % 2 == 0 ? [dict get $nets d] : [dict get $nets s]}]
                set x [expr {($j - $fingers / 2.0) * $pitch}]
                lappend terminals [list $net up $x 0.0 sd $reach]
            }
            # Gate stubs leave the lower poly contact of each finger
            set y [expr {-($finger_w / 2.0 + $gate_to_polycont)}]
            for {set k 0} {$k < $fingers} {incr k} {
                set x [expr {($k + 0.5 - $fingers / 2.0) * $pitch}]
                lappend terminals [list [dict get $nets g] down $x $y gate {}]
            }
            set body [dict get $nets b]
        }
        rppd - rhigh {
            set kind res
            set w [um [dict get $params w]]
            set l [um [dict get $params l]]
            if {[dict exists $params b] && [dict get $params b] != 0} {
                error "ota1 layout: $name has [dict get $params b] bends, only straight resistors are drawn"
            }
            set gparams [list w [snap $w] l [snap $l] m 1 nx 1 bar 0 guard 0]
            set y [expr {$l / 2.0 + $res_contact}]
            set terminals [list \
                [list [pin $record p] up 0.0 $y res {}] \
                [list [pin $record m] down 0.0 [expr {-$y}] res {}]]
            set body [pin $record b]
        }
        cap_cmim {
            set kind cap
            set w [um [dict get $params w]]
            set l [um [dict get $params l]]
            set gparams [list w [snap $w] l [snap $l] nx 1 ny 1]
            # Plate edges come from the measured outline
            set terminals [list \
                [list [pin $record c0] up 0.0 {} tm1 {}] \
                [list [pin $record c1] down 0.0 {} m5 {}]]
            set body ""
        }
        default {
            error "ota1 layout: device $name is a $model, which this generator does not draw"
        }
    }

    set result {}
    for {set i 1} {$i <= $m} {incr i} {
        lappend result [dict create name ${name}_$i record $name \
            role [dict get $record role] kind $kind body $body \
            gencell sg13g2::$model gparams $gparams terminals $terminals]
    }
    return $result
}

# Gencell key of a unit, shared by every unit of equal parameters
proc ::ammos::layout::unit_key {unit} {
    return [list [dict get $unit gencell] [dict get $unit gparams]]
}

# Interleave the units of several records
proc ::ammos::layout::interleave {lists} {
    set result {}
    set more 1
    for {set i 0} {$more} {incr i} {
        set more 0
        foreach list $lists {
            if {$i < [llength $list]} {
                lappend result [lindex $list $i]
                set more 1
            }
        }
    }
    return $result
}

# Mirror image of a net, the net itself when both halves share it
proc ::ammos::layout::mirror_net {net} {
    variable halves
    set index [lsearch -exact $halves $net]
    if {$index >= 0} {
        return [lindex $halves [expr {$index ^ 1}]]
    }
    if {[regexp {^rd([ab])([0-9]+)$} $net -> half number]} {
        return rd[expr {$half eq "a" ? "b" : "a"}]$number
    }
    return $net
}

# Half that a net belongs to: left, right or both
proc ::ammos::layout::net_side {net} {
    variable halves
    set index [lsearch -exact $halves $net]
    if {$index >= 0} {
        return [expr {$index % 2 ? "right" : "left"}]
    }
    if {[regexp {^rd([ab])[0-9]+$} $net -> half]} {
        return [expr {$half eq "a" ? "left" : "right"}]
    }
    return both
}

# Half that a record belongs to, from the nets on its pins
proc ::ammos::layout::record_side {record} {
    set sides {}
    foreach net [dict values [dict get $record pins]] {
        set side [net_side $net]
        if {$side ne "both" && $side ni $sides} {
            lappend sides $side
        }
    }
    if {[llength $sides] > 1} {
        error "ota1 layout: [dict get $record name] has nets of both halves"
    }
    if {![llength $sides]} {
        return both
    }
    return [lindex $sides 0]
}

# Right-hand record that mirrors a left-hand one
proc ::ammos::layout::partner {record records} {
    set pins {}
    dict for {key net} [dict get $record pins] {
        dict set pins $key [mirror_net $net]
    }
    foreach other $records {
        if {[dict get $other role] eq [dict get $record role]
                && [dict get $other model] eq [dict get $record model]
                && [dict get $other params] eq [dict get $record params]
                && [dict get $other pins] eq $pins} {
            return $other
        }
    }
    error "ota1 layout: [dict get $record name] has no mirror image in the other half"
}

# Mirror the terminals of a unit about its own centre
proc ::ammos::layout::mirror_unit {unit} {
    set terminals {}
    foreach terminal [dict get $unit terminals] {
        set x [lindex $terminal 2]
        lappend terminals [lreplace $terminal 2 2 [expr {$x == 0 ? 0.0 : -$x}]]
    }
    return [dict replace $unit terminals $terminals]
}

# Group the records into blocks
#
# The input pair is one block of two rows (ABBA over BAAB, a dummy unit at
# each row end) inside the substrate guard ring. Every other role gets a block
# of its own: the units that both halves share, and the units of each
# left-hand record beside those of its mirror image. The resistors share one
# block, because their rows are tall and narrow. NMOS sit in a substrate-tap
# ring, PMOS in an n-well with an n-tap ring, resistors and capacitors
# without a ring.
proc ::ammos::layout::blocks {records} {
    set pair {}
    set dummies {}
    set keys {}
    set shared [dict create]
    set lefts [dict create]
    set rights [dict create]
    set mirrored {}
    foreach record $records {
        if {[dict get $record role] eq "pair"} {
            lappend pair [device_units $record]
            continue
        }
        if {[dict get $record role] eq "dummy"} {
            lappend dummies $record
            continue
        }
        set side [record_side $record]
        if {$side eq "right"} {
            continue
        }
        set unit_list [device_units $record]
        set first [lindex $unit_list 0]
        set kind [dict get $first kind]
        set group [expr {$kind eq "res" ? "lines" : [dict get $record role]}]
        set key [list $kind $group [dict get $first body]]
        if {$key ni $keys} {
            lappend keys $key
        }
        if {$side eq "both"} {
            dict lappend shared $key $unit_list
            continue
        }
        set image [partner $record $records]
        lappend mirrored [dict get $image name]
        set left {}
        foreach unit $unit_list {
            lappend left [mirror_unit $unit]
        }
        dict lappend lefts $key $left
        dict lappend rights $key [device_units $image]
    }

    # Every right-hand record must be the image of a left-hand one
    foreach record $records {
        if {[dict get $record role] ni {pair dummy} && [record_side $record] eq "right"
                && [dict get $record name] ni $mirrored} {
            error "ota1 layout: [dict get $record name] has no mirror image in the other half"
        }
    }

    if {[llength $pair] != 2} {
        error "ota1 layout: expected two records with role pair, found [llength $pair]"
    }
    lassign $pair a b
    if {[llength $a] != 4 || [llength $b] != 4} {
        error "ota1 layout: each input-pair record must have m = 4"
    }
    set unit_a [lindex $a 0]
    set unit_b [lindex $b 0]
    if {[unit_key $unit_a] ne [unit_key $unit_b] || [dict get $unit_a kind] ne "nmos"
            || [dict get $unit_a body] ne [dict get $unit_b body]} {
        error "ota1 layout: the input pair must be two NMOS records of equal size and body"
    }
    set ground [dict get $unit_a body]

    # Check the dummies against the pair, one record a side
    set ends [dict create]
    foreach record $dummies {
        dict lappend ends [record_side $record] $record
    }
    if {[llength $dummies] != 2 || ![dict exists $ends left] || ![dict exists $ends right]} {
        error "ota1 layout: the input pair needs one dummy record on each side"
    }
    set left_dummy [lindex [dict get $ends left] 0]
    set right_dummy [partner $left_dummy $dummies]
    set left_units {}
    foreach unit [device_units $left_dummy] {
        lappend left_units [mirror_unit $unit]
    }
    set right_units [device_units $right_dummy]
    if {[llength $left_units] != 2} {
        error "ota1 layout: each dummy record of the input pair must have m = 2"
    }
    set unit_d [lindex $left_units 0]
    if {[unit_key $unit_d] ne [unit_key $unit_a] || [dict get $unit_d body] ne $ground} {
        error "ota1 layout: the dummies must match the input pair in size and body"
    }
    set strips {}
    foreach terminal [dict get $unit_d terminals] {
        if {[lindex $terminal 4] eq "sd" && [lindex $terminal 0] ni $strips} {
            lappend strips [lindex $terminal 0]
        }
    }
    if {[llength $strips] != 2} {
        error "ota1 layout: a dummy's source and drain must be two nets"
    }

    set top_row [list [lindex $left_units 0] \
        [lindex $a 0] [lindex $b 0] [lindex $b 1] [lindex $a 1] \
        [lindex $right_units 0]]
    set bottom_row [list [lindex $left_units 1] \
        [lindex $b 2] [lindex $a 2] [lindex $a 3] [lindex $b 3] \
        [lindex $right_units 1]]
    set pair_block [dict create cell ota1_pair \
        rows [list [list $top_row {} {}] [list $bottom_row {} {}]] \
        ring ptap ring_net $ground guard 1]

    # Order the blocks from the top: PMOS, the pair, NMOS, resistors, capacitors
    set order {pmos {} pair {} nmos {} res {} cap {}}
    foreach key $keys {
        lassign $key kind role body
        switch -- $kind {
            nmos {
                if {$body ne $ground} {
                    error "ota1 layout: NMOS body net $body is not the substrate net $ground"
                }
                set ring ptap
            }
            pmos {set ring ntap}
            default {set ring none}
        }
        set part {}
        foreach name {shared lefts rights} {
            set lists {}
            if {[dict exists [set $name] $key]} {
                set lists [dict get [set $name] $key]
            }
            lappend part [interleave $lists]
        }
        lassign $part centre left right
        set block [dict create cell ota1 centre $centre left $left right $right \
            ring $ring ring_net $body guard 0]
        dict lappend order $kind $block
    }
    dict set order pair [list $pair_block]

    set result {}
    foreach kind {pmos pair nmos res cap} {
        lappend result {*}[dict get $order $kind]
    }
    return $result
}

# Every unit of a block
proc ::ammos::layout::block_units {block} {
    if {[dict exists $block rows]} {
        set units {}
        foreach row [dict get $block rows] {
            foreach part $row {
                lappend units {*}$part
            }
        }
        return $units
    }
    return [concat [dict get $block centre] [dict get $block left] [dict get $block right]]
}

# All nets in trunk order: ports first, then inner nets
proc ::ammos::layout::net_order {blocks ports} {
    set inner {}
    foreach block $blocks {
        foreach unit [block_units $block] {
            foreach terminal [dict get $unit terminals] {
                set net [lindex $terminal 0]
                if {$net ni $ports && $net ni $inner} {
                    lappend inner $net
                }
            }
        }
        set net [dict get $block ring_net]
        if {[dict get $block ring] ne "none" && $net ni $ports && $net ni $inner} {
            lappend inner $net
        }
    }
    return [concat $ports [lsort $inner]]
}

# Gap between the units of a row
proc ::ammos::layout::gap {units} {
    set kind [dict get [lindex $units 0] kind]
    return [rule [expr {$kind eq "cap" ? "cap_gap" : "unit_gap"}]]
}

# Width of a row with its shared units across the axis and the halves outside
proc ::ammos::layout::span {centre side bboxes} {
    set width [row_width $centre $bboxes]
    if {![llength $side]} {
        return $width
    }
    set gap [gap $side]
    set half [row_width $side $bboxes]
    if {![llength $centre]} {
        return [expr {2 * $half + $gap}]
    }
    return [expr {$width + 2 * ($gap + $half)}]
}

# Fold a block into rows no wider than fold, shared units first
proc ::ammos::layout::fold_rows {block fold bboxes} {
    set rows {}
    set centre {}
    foreach unit [dict get $block centre] {
        if {[llength $centre] && [row_width [concat $centre [list $unit]] $bboxes] > $fold} {
            lappend rows [list $centre {} {}]
            set centre {}
        }
        lappend centre $unit
    }
    set left {}
    set right {}
    foreach image [dict get $block left] unit [dict get $block right] {
        if {([llength $centre] || [llength $right])
                && [span $centre [concat $right [list $unit]] $bboxes] > $fold} {
            lappend rows [list $centre $left $right]
            set centre {}
            set left {}
            set right {}
        }
        lappend left $image
        lappend right $unit
    }
    if {[llength $centre] || [llength $right]} {
        lappend rows [list $centre $left $right]
    }
    return $rows
}

# Place a unit with its outline starting at x
proc ::ammos::layout::place_at {unit x bboxes} {
    lassign [dict get $bboxes [unit_key $unit]] bx1 by1 bx2 by2 ax ay
    dict set unit ox [snap [expr {$x - $bx1}]]
    dict set unit outline [list $bx1 $by1 $bx2 $by2 $ax $ay]
    return $unit
}

# Place one row about the axis x = 0
#
# The shared units are centred on the axis. Right-hand units follow them
# outwards, and each left-hand unit takes the mirror image of its partner's
# place.
proc ::ammos::layout::place_row {centre left right bboxes} {
    set units {}
    set height 0.0
    foreach unit [concat $centre $right] {
        lassign [dict get $bboxes [unit_key $unit]] bx1 by1 bx2 by2
        set height [expr {max($height, $by2 - $by1)}]
    }

    # Centre the shared units
    set gap [gap [concat $centre $right]]
    set start [snap [expr {-[row_width $centre $bboxes] / 2.0}]]
    set x $start
    foreach unit $centre {
        lassign [dict get $bboxes [unit_key $unit]] bx1 by1 bx2 by2
        if {$x > $start} {
            set x [snap [expr {$x + $gap}]]
        }
        lappend units [place_at $unit $x $bboxes]
        set x [snap [expr {$x + $bx2 - $bx1}]]
    }
    set low $start
    set high $x

    # Mirror the halves outwards
    if {[llength $centre]} {
        set x [snap [expr {max($x, -$start) + $gap}]]
    } else {
        set x [snap [expr {$gap / 2.0}]]
    }
    foreach image $left unit $right {
        lassign [dict get $bboxes [unit_key $unit]] bx1 by1 bx2 by2
        set end [snap [expr {$x + $bx2 - $bx1}]]
        lappend units [place_at $unit $x $bboxes]
        lappend units [place_at $image [expr {-$end}] $bboxes]
        set low [expr {min($low, -$end)}]
        set high [expr {max($high, $end)}]
        set x [snap [expr {$end + $gap}]]
    }
    return [dict create units $units height $height low $low high $high]
}

# Stub ends of one side of a row, as net, x and half width
proc ::ammos::layout::reaches {row side} {
    set result {}
    foreach unit [dict get $row units] {
        lassign [dict get $unit outline] bx1 by1 bx2 by2 ax ay
        foreach terminal [dict get $unit terminals] {
            lassign $terminal net way tx ty start
            if {$way ne $side} {
                continue
            }
            set half [expr {[rule [expr {$start in {tm1 m5} ? "cap_stub" : "stub"}]] / 2.0}]
            lappend result $net [expr {[dict get $unit ox] + $ax + $tx}] $half
        }
    }
    return $result
}

# Horizontal extent of each net's track in one channel
#
# A track runs from its trunk to its farthest stub: from the left edge for
# a left-hand net, to the right edge for a right-hand one, and edge to edge
# for a net that both halves share.
proc ::ammos::layout::spans {reaches trunks} {
    set lows [dict create]
    set highs [dict create]
    foreach {net x half} $reaches {
        set low [expr {$x - $half}]
        set high [expr {$x + $half}]
        if {![dict exists $lows $net] || [dict get $lows $net] > $low} {
            dict set lows $net $low
        }
        if {![dict exists $highs $net] || [dict get $highs $net] < $high} {
            dict set highs $net $high
        }
    }
    set result [dict create]
    dict for {net low} $lows {
        set ends [dict get $trunks $net]
        switch -- [net_side $net] {
            left {set span [list [lindex $ends 0 0] [dict get $highs $net]]}
            right {set span [list $low [lindex $ends end 1]]}
            default {set span [list [lindex $ends 0 0] [lindex $ends end 1]]}
        }
        dict set result $net $span
    }
    return $result
}

# Place the trunks in slots outside inner, mirrored about the axis
#
# A net of one half gets a trunk on its own side and its image the same
# slot on the other. A shared net gets a trunk on each side. Ports take the
# outer slots.
proc ::ammos::layout::trunks {nets supplies inner} {
    set groups {}
    foreach net $nets {
        set image [mirror_net $net]
        switch -- [net_side $net] {
            left {
                if {$image ni $nets} {
                    error "ota1 layout: net $net has no image $image in the other half"
                }
                lappend groups [list $net $image]
            }
            right {
                if {$image ni $nets} {
                    error "ota1 layout: net $net has no image $image in the other half"
                }
            }
            default {lappend groups [list $net $net]}
        }
    }

    set widths {}
    set total [expr {-[rule trunk_gap]}]
    foreach group $groups {
        set width [rule trunk]
        if {[lindex $group 0] in $supplies} {
            set width [rule supply_trunk]
        }
        lappend widths $width
        set total [expr {$total + $width + [rule trunk_gap]}]
    }

    set trunks [dict create]
    set x [snap [expr {$inner + $total}]]
    foreach group $groups width $widths {
        lassign $group left right
        set x1 [snap [expr {$x - $width}]]
        set east [list $x1 $x]
        set west [list [expr {-$x}] [expr {-$x1}]]
        if {$left eq $right} {
            dict set trunks $left [list $west $east]
        } else {
            dict set trunks $left [list $west]
            dict set trunks $right [list $east]
        }
        set x [snap [expr {$x1 - [rule trunk_gap]}]]
    }
    return $trunks
}

# Place everything and route it
#
# bboxes maps each unit key to the gencell outline {x1 y1 x2 y2} relative
# to its origin, followed by the terminal anchor {x y}. The result holds
# instances, shapes (painted first), contacts (painted after the metals),
# ring drawings and port labels, all in the coordinates of ota1. ota1_pair
# is placed at the origin, so its own coordinates are those of ota1 too.
# The axis of the input pair is x = 0.
proc ::ammos::layout::plan {records ports bboxes} {
    set blocks [blocks $records]
    set nets [net_order $blocks $ports]

    # The nets that tie the rings are the supplies, drawn wide
    set supplies {}
    foreach block $blocks {
        if {[dict get $block ring] ne "none"} {
            lappend supplies [dict get $block ring_net]
        }
    }

    # Fold long rows, to the input pair's width at least
    set fold [rule row_width]
    foreach block $blocks {
        if {[dict get $block guard]} {
            foreach row [dict get $block rows] {
                set fold [expr {max($fold, [row_width [lindex $row 0] $bboxes])}]
            }
        }
    }

    # Place the rows of every block about the axis
    set placed {}
    set edge 0.0
    foreach block $blocks {
        if {[dict get $block guard]} {
            set rows [dict get $block rows]
        } else {
            set rows [fold_rows $block $fold $bboxes]
        }
        set placed_rows {}
        set low 0.0
        set high 0.0
        foreach row $rows {
            set placed_row [place_row {*}$row $bboxes]
            lappend placed_rows $placed_row
            set low [expr {min($low, [dict get $placed_row low])}]
            set high [expr {max($high, [dict get $placed_row high])}]
        }
        dict set block rows $placed_rows
        dict set block low $low
        dict set block high $high
        set edge [expr {max($edge, -$low, $high)}]
        lappend placed $block
    }

    # Place the trunks outside the widest ring
    set inner [snap [expr {$edge + [rule ring_clear] + [rule ntap] \
        + [rule well_margin] + [rule trunk_clear]}]]
    set trunks [trunks $nets $supplies $inner]

    # Stack the blocks downwards from y = 0
    set y 0.0
    set channels {}
    set instances {}
    set stubs {}
    set rings {}
    set first_block 1
    foreach block $placed {
        if {!$first_block} {
            set y [expr {$y - [rule block_gap]}]
        }
        set first_block 0
        set ring [dict get $block ring]
        set ring_net [dict get $block ring_net]
        set ring_width [expr {$ring eq "ntap" ? [rule ntap] : [rule ptap]}]
        set rows [dict get $block rows]
        set last [expr {[llength $rows] - 1}]
        set cell [dict get $block cell]
        set left [snap [expr {[dict get $block low] - [rule ring_clear] - $ring_width}]]
        set right [snap [expr {[dict get $block high] + [rule ring_clear] + $ring_width}]]
        set tie_reaches {}
        foreach x [list [expr {$left + $ring_width / 2.0}] [expr {$right - $ring_width / 2.0}]] {
            lappend tie_reaches $ring_net $x [expr {[rule ring_stub] / 2.0}]
        }

        for {set i 0} {$i <= $last} {incr i} {
            set row [lindex $rows $i]

            # Stack the channel above the row, clear of the one before
            if {$i > 0} {
                set y [expr {$y - [rule channel_clear]}]
            }
            set up [reaches $row up]
            if {$i == 0 && $ring ne "none"} {
                lappend up {*}$tie_reaches
            }
            set top_channel [llength $channels]
            if {$i == 0} {
                set ring_channel $top_channel
            }
            set swap [expr {[dict get $block guard] && $i % 2}]
            lassign [channel $nets [spans $up $trunks] $supplies $y $swap] channel y
            lappend channels $channel
            set y [expr {$y - [rule channel_clear]}]
            if {$i == 0 && $ring ne "none"} {
                set ring_top $y
                set y [expr {$y - $ring_width - [rule ring_clear]}]
            }

            # Centre the units of the row on one line
            set row_top $y
            set y [snap [expr {$y - [dict get $row height]}]]
            set centre [expr {($row_top + $y) / 2.0}]

            # Stack the channel below the row
            set down [reaches $row down]
            if {$i == $last && $ring ne "none"} {
                lappend down {*}$tie_reaches
                set y [expr {$y - [rule ring_clear] - $ring_width}]
                set ring_bottom $y
            }
            set y [expr {$y - [rule channel_clear]}]
            set bottom_channel [llength $channels]
            lassign [channel $nets [spans $down $trunks] $supplies $y $swap] channel y
            lappend channels $channel

            # Record the instances and their stubs
            foreach unit [dict get $row units] {
                lassign [dict get $unit outline] bx1 by1 bx2 by2 ax ay
                set ox [dict get $unit ox]
                set oy [snap [expr {$centre - ($by1 + $by2) / 2.0}]]
                lappend instances [list $cell [dict get $unit name] \
                    [dict get $unit gencell] [dict get $unit gparams] \
                    [snap [expr {$ox + $bx1}]] [snap [expr {$oy + $by1}]]]
                foreach terminal [dict get $unit terminals] {
                    lassign $terminal net side tx ty start reach
                    set index [expr {$side eq "up" ? $top_channel : $bottom_channel}]
                    set x [expr {$ox + $ax + $tx}]
                    switch -- $start {
                        tm1 {set from [expr {$oy + $by2}]}
                        m5 {set from [expr {$oy + $by1}]}
                        default {set from [expr {$oy + $ay + $ty}]}
                    }
                    set yend [expr {$start eq "sd" ? $oy + $ay + $reach : ""}]
                    lappend stubs [list $net $index $x $from $yend $start $side]
                }
            }
        }

        # Outline the ring and tie it at its four corners
        if {$ring ne "none"} {
            set rect [list $left [snap $ring_bottom] $right [snap $ring_top]]
            set ties {}
            foreach x [list [expr {$left + $ring_width / 2.0}] [expr {$right - $ring_width / 2.0}]] {
                lappend ties \
                    [list $ring_net $ring_channel $x [expr {$ring_top - $ring_width / 2.0}] up] \
                    [list $ring_net $bottom_channel $x [expr {$ring_bottom + $ring_width / 2.0}] down]
            }
            lappend rings [dict create cell $cell kind $ring net $ring_net \
                rect $rect width $ring_width ties $ties guard [dict get $block guard]]
        }
    }
    return [route $channels $stubs $rings $instances $trunks $ports $nets]
}

# Width of a row of units with their gaps
proc ::ammos::layout::row_width {row bboxes} {
    set width 0.0
    foreach unit $row {
        lassign [dict get $bboxes [unit_key $unit]] x1 y1 x2 y2
        if {$width > 0} {
            set width [expr {$width + [rule [expr {[dict get $unit kind] eq "cap" ? "cap_gap" : "unit_gap"}]]}]
        }
        set width [expr {$width + $x2 - $x1}]
    }
    return $width
}

# Stack the tracks of one channel downwards from y
#
# Each track is {y1 y2 x1 x2}. A net and its image share one track when
# their spans stay apart. When they cannot, swap puts the image's track
# first, so that alternate rows of the input pair give each input the
# upper track once.
proc ::ammos::layout::channel {nets spans supplies y {swap 0}} {
    set groups {}
    set seen {}
    foreach net $nets {
        if {![dict exists $spans $net] || $net in $seen} {
            continue
        }
        set image [mirror_net $net]
        if {$image eq $net || ![dict exists $spans $image]} {
            lappend groups [list $net]
            lappend seen $net
            continue
        }
        lassign [dict get $spans $net] a1 a2
        lassign [dict get $spans $image] b1 b2
        set gap [rule track_gap]
        if {$a2 + $gap <= $b1 || $b2 + $gap <= $a1} {
            lappend groups [list $net $image]
        } elseif {$swap} {
            lappend groups [list $image] [list $net]
        } else {
            lappend groups [list $net] [list $image]
        }
        lappend seen $net $image
    }

    set tracks [dict create]
    set first 1
    foreach group $groups {
        if {!$first} {
            set y [expr {$y - [rule track_gap]}]
        }
        set first 0
        set width [expr {[lindex $group 0] in $supplies ? [rule supply_track] : [rule track]}]
        foreach member $group {
            dict set tracks $member [concat [snap [expr {$y - $width}]] [snap $y] \
                [dict get $spans $member]]
        }
        set y [expr {$y - $width}]
    }
    return [list $tracks $y]
}

# Rectangle helper
proc ::ammos::layout::rect {layer x1 y1 x2 y2} {
    return [list $layer [snap $x1] [snap $y1] [snap $x2] [snap $y2]]
}

# Vertical stub from a terminal to the far edge of its track
#
# Returns {shapes contacts}. MOS and resistor terminals leave their Metal2
# on Metal3, ring ties leave Metal1 through a via stack, and the capacitor
# plates leave on Metal5 (the top plate through TopMetal1 and TopVia1 beside
# the plate). yend is the top of a lengthened S/D strip.
proc ::ammos::layout::stub {start side x y yend track} {
    lassign $track ty1 ty2
    set shapes {}
    set contacts {}
    switch -- $start {
        sd - gate - res {
            set h [expr {[rule stub] / 2.0}]
            # The resistor head pads are under the Metal2 minimum area too
            if {$start eq "res"} {
                set out [expr {$side eq "up" ? 0.45 : -0.45}]
                lappend shapes [rect m2 [expr {$x - 0.18}] $y [expr {$x + 0.18}] [expr {$y + $out}]]
            }
            # Short gates get Metal2 pads under the 0.144 um2 minimum, so the pad is lengthened outwards
            if {$start eq "gate"} {
                lappend shapes [rect m2 [expr {$x - 0.14}] [expr {$y - 0.395}] [expr {$x + 0.14}] $y]
            }
            # Narrow fingers give S/D strips under the minimum area as well
            if {$start eq "sd"} {
                lappend shapes [rect m2 [expr {$x - $h}] $y [expr {$x + $h}] $yend]
            }
            lappend contacts [rect via2 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
            if {$side eq "up"} {
                lappend shapes [rect m3 [expr {$x - $h}] [expr {$y - $h - 0.05}] [expr {$x + $h}] $ty2]
            } else {
                lappend shapes [rect m3 [expr {$x - $h}] $ty1 [expr {$x + $h}] [expr {$y + $h + 0.05}]]
            }
            lappend contacts [rect via3 [expr {$x - $h}] $ty1 [expr {$x + $h}] $ty2]
        }
        m1 {
            set h [expr {[rule ring_stub] / 2.0}]
            lappend shapes [rect m2 [expr {$x - $h - 0.05}] [expr {$y - $h - 0.05}] \
                [expr {$x + $h + 0.05}] [expr {$y + $h + 0.05}]]
            lappend contacts [rect via1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
            lappend contacts [rect via2 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
            if {$side eq "up"} {
                lappend shapes [rect m3 [expr {$x - $h}] [expr {$y - $h - 0.05}] [expr {$x + $h}] $ty2]
            } else {
                lappend shapes [rect m3 [expr {$x - $h}] $ty1 [expr {$x + $h}] [expr {$y + $h + 0.05}]]
            }
            lappend contacts [rect via3 [expr {$x - $h}] $ty1 [expr {$x + $h}] $ty2]
        }
        tm1 {
            # TopVia1 must sit outside the MIM, on a Metal5 pad clear of the plate
            set h [expr {[rule cap_stub] / 2.0}]
            set pad [expr {$y + 0.6}]
            set via [expr {$pad + 0.5}]
            lappend shapes [rect m6 [expr {$x - 0.82}] [expr {$y - 1.3}] [expr {$x + 0.82}] [expr {$via + 0.21 + 0.45}]]
            lappend shapes [rect m5 [expr {$x - $h}] $pad [expr {$x + $h}] $ty2]
            lappend contacts [rect via5 [expr {$x - 0.31}] [expr {$via - 0.31}] [expr {$x + 0.31}] [expr {$via + 0.31}]]
            lappend contacts [rect via4 [expr {$x - $h}] $ty1 [expr {$x + $h}] $ty2]
        }
        m5 {
            set h [expr {[rule cap_stub] / 2.0}]
            lappend shapes [rect m5 [expr {$x - $h}] $ty1 [expr {$x + $h}] [expr {$y + 0.5}]]
            lappend contacts [rect via4 [expr {$x - $h}] $ty1 [expr {$x + $h}] $ty2]
        }
        default {
            error "ota1 layout: no stub from $start"
        }
    }
    return [list $shapes $contacts]
}

# Substrate-tap or n-tap ring with its corner ties
proc ::ammos::layout::ring_drawing {ring channels} {
    lassign [dict get $ring rect] x1 y1 x2 y2
    set width [dict get $ring width]
    set inset [rule tap_inset]
    if {[dict get $ring kind] eq "ntap"} {
        set diffusion nsd
        set contact nsc
    } else {
        set diffusion psd
        set contact psc
    }

    set shapes {}
    set contacts {}
    if {[dict get $ring kind] eq "ntap"} {
        set margin [rule well_margin]
        lappend shapes [rect nwell [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
            [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
    }

    # Close the diffusion loop
    lappend shapes [rect $diffusion $x1 $y1 $x2 [expr {$y1 + $width}]]
    lappend shapes [rect $diffusion $x1 [expr {$y2 - $width}] $x2 $y2]
    lappend shapes [rect $diffusion $x1 $y1 [expr {$x1 + $width}] $y2]
    lappend shapes [rect $diffusion [expr {$x2 - $width}] $y1 $x2 $y2]

    # Cover it with Metal1, whose corners carry the ties
    lappend shapes [rect m1 $x1 $y1 $x2 [expr {$y1 + $width}]]
    lappend shapes [rect m1 $x1 [expr {$y2 - $width}] $x2 $y2]
    lappend shapes [rect m1 $x1 $y1 [expr {$x1 + $width}] $y2]
    lappend shapes [rect m1 [expr {$x2 - $width}] $y1 $x2 $y2]

    # Contact the sides, held back from the corners to keep Cnt.b
    set end [expr {$width + 0.2}]
    lappend contacts [rect $contact [expr {$x1 + $end}] [expr {$y1 + $inset}] \
        [expr {$x2 - $end}] [expr {$y1 + $width - $inset}]]
    lappend contacts [rect $contact [expr {$x1 + $end}] [expr {$y2 - $width + $inset}] \
        [expr {$x2 - $end}] [expr {$y2 - $inset}]]
    lappend contacts [rect $contact [expr {$x1 + $inset}] [expr {$y1 + $end}] \
        [expr {$x1 + $width - $inset}] [expr {$y2 - $end}]]
    lappend contacts [rect $contact [expr {$x2 - $width + $inset}] [expr {$y1 + $end}] \
        [expr {$x2 - $inset}] [expr {$y2 - $end}]]

    # Tie the ring to its net's tracks
    foreach tie [dict get $ring ties] {
        lassign $tie net index x y side
        set track [dict get [lindex $channels $index] $net]
        lassign [stub m1 $side $x $y {} $track] tie_shapes tie_contacts
        lappend shapes {*}$tie_shapes
        lappend contacts {*}$tie_contacts
    }
    return [dict create cell [dict get $ring cell] guard [dict get $ring guard] \
        shapes $shapes contacts $contacts]
}

# Tracks, trunks, stubs, rings and labels from the placement, routing in ota1
proc ::ammos::layout::route {channels stubs rings instances trunks ports nets} {
    set shapes {}
    set contacts {}
    set wires {}

    # Draw the stubs
    foreach stub $stubs {
        lassign $stub net index x y yend start side
        set track [dict get [lindex $channels $index] $net]
        lassign [stub $start $side $x $y $yend $track] stub_shapes stub_contacts
        lappend shapes {*}$stub_shapes
        lappend contacts {*}$stub_contacts
        foreach shape $stub_shapes {
            lappend wires [concat $net $shape]
        }
    }
    set ring_drawings {}
    foreach ring $rings {
        foreach tie [dict get $ring ties] {
            lassign $tie net index x y side
            set track [dict get [lindex $channels $index] $net]
            foreach shape [lindex [stub m1 $side $x $y {} $track] 0] {
                lappend wires [concat $net $shape]
            }
        }
        lappend ring_drawings [ring_drawing $ring $channels]
    }

    # Draw the tracks and drop them onto their trunks
    set spans [dict create]
    set top 0.0
    for {set index 0} {$index < [llength $channels]} {incr index} {
        dict for {net track} [lindex $channels $index] {
            lassign $track ty1 ty2 x1 x2
            lappend shapes [rect m4 $x1 $ty1 $x2 $ty2]
            lappend wires [concat $net [rect m4 $x1 $ty1 $x2 $ty2]]
            foreach trunk [dict get $trunks $net] {
                lassign $trunk tx1 tx2
                lappend contacts [rect via3 $tx1 $ty1 $tx2 $ty2]
            }
            dict lappend spans $net $ty1 $ty2
            set top [expr {max($top, $ty2)}]
        }
    }

    # Draw the trunks, those of ports up to the top edge
    set top [snap [expr {$top + [rule port_reach]}]]
    set labels {}
    foreach net $nets {
        if {[dict exists $spans $net]} {
            set ys [lsort -real [dict get $spans $net]]
            set low [lindex $ys 0]
            set high [lindex $ys end]
        } else {
            set low [expr {$top - [rule port_reach]}]
            set high $low
        }
        set index [lsearch -exact $ports $net]
        foreach trunk [dict get $trunks $net] {
            lassign $trunk tx1 tx2
            set trunk_high $high
            if {$index >= 0} {
                set trunk_high $top
                lappend labels [list $net [expr {$index + 1}] \
                    [rect m3 $tx1 [expr {$top - 0.5}] $tx2 $top]]
            }
            if {$trunk_high > $low} {
                set trunk_low [expr {min($low, $trunk_high - 1.0)}]
                lappend shapes [rect m3 $tx1 $trunk_low $tx2 $trunk_high]
                lappend wires [concat $net [rect m3 $tx1 $trunk_low $tx2 $trunk_high]]
            }
        }
    }
    check_clearance $wires

    return [dict create instances $instances shapes $shapes contacts $contacts \
        rings $ring_drawings labels $labels]
}

# Stop on routing of two nets that touch or come closer than 0.21 um
#
# DRC cannot see such a short, because the metal merges into one shape.
# Each layer is swept in x, and a box test stands in for the corner rule.
proc ::ammos::layout::check_clearance {wires} {
    set space 0.21
    foreach layer {m2 m3 m4 m5 m6} {
        set list {}
        foreach wire $wires {
            if {[lindex $wire 1] eq $layer} {
                lappend list $wire
            }
        }
        set list [lsort -real -index 2 $list]
        set count [llength $list]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $list $i] net - x1 y1 x2 y2
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                lassign [lindex $list $j] other - u1 v1 u2 v2
                if {$u1 >= $x2 + $space - 1e-6} {
                    break
                }
                if {$net ne $other && $v1 < $y2 + $space - 1e-6 && $y1 < $v2 + $space - 1e-6} {
                    error "ota1 layout: $layer of $net and $other closer than $space um near ($u1, $v1)"
                }
            }
        }
    }
}

# Magic side ---------------------------------------------------------------

# Paint rectangles into the edit cell
proc ::ammos::layout::paint_list {list} {
    foreach shape $list {
        lassign $shape layer x1 y1 x2 y2
        box values $x1 $y1 $x2 $y2
        paint $layer
    }
}

# Outline and terminal anchor of each distinct gencell, from one probe instance
#
# The anchor of a MOS is the centre of its diffusion, which sits off the
# origin once the upper poly contacts are left out.
proc ::ammos::layout::measure {records} {
    set keys {}
    foreach block [blocks $records] {
        foreach unit [block_units $block] {
            set key [unit_key $unit]
            if {$key ni $keys} {
                lappend keys $key
            }
        }
    }

    load ammos_probe
    set bboxes [dict create]
    set n 0
    foreach key $keys {
        lassign $key gencell gparams
        box values 0 0 0 0
        magic::gencell $gencell probe_[incr n] {*}$gparams
        set def [instance list celldef probe_$n]
        load $def
        select top cell
        set outline [box values]
        set anchor {0 0}
        if {[string match *mos $gencell]} {
            select clear
            select area allactive
            lassign [select bbox] x1 y1 x2 y2
            set anchor [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
            select clear
        }
        dict set bboxes $key [concat $outline $anchor]
        load ammos_probe
    }
    return $bboxes
}

# Place the planned gencells of one cell
proc ::ammos::layout::place_units {plan cell} {
    foreach instance [dict get $plan instances] {
        lassign $instance owner name gencell gparams x y
        if {$owner ne $cell} {
            continue
        }
        box values $x $y $x $y
        magic::gencell $gencell $name {*}$gparams
    }
}

# Draw the input pair's guard ring in ota1_pair
proc ::ammos::layout::guard_ring {plan} {
    foreach ring [dict get $plan rings] {
        if {[dict get $ring guard]} {
            load [dict get $ring cell]
            paint_list [dict get $ring shapes]
            paint_list [dict get $ring contacts]
        }
    }
}

# Draw the tap rings of the other rows
proc ::ammos::layout::row_rings {plan} {
    foreach ring [dict get $plan rings] {
        if {![dict get $ring guard]} {
            load [dict get $ring cell]
            paint_list [dict get $ring shapes]
            paint_list [dict get $ring contacts]
        }
    }
}

# Draw ota1 and write its views into dir (runs inside Magic)
proc ::ammos::layout::draw_ota1 {records ports dir} {
    variable stamp
    drc off
    units microns
    set bboxes [measure $records]
    set plan [plan $records $ports $bboxes]

    # Draw the input pair with its dummies
    load ota1_pair
    units microns
    place_units $plan ota1_pair

    # Substrate guard ring around the pair
    guard_ring $plan

    # Place the pair cell with its own coordinates kept
    load ota1_pair
    select top cell
    lassign [box values] px1 py1
    load ota1
    units microns
    box values $px1 $py1 $px1 $py1
    getcell ota1_pair

    # Draw the other rows, their rings and the routing
    place_units $plan ota1
    row_rings $plan
    load ota1
    paint_list [dict get $plan shapes]
    paint_list [dict get $plan contacts]

    # Label the ports on their Metal3 trunks
    foreach label [dict get $plan labels] {
        lassign $label net index shape
        lassign $shape layer x1 y1 x2 y2
        box values $x1 $y1 $x2 $y2
        label $net c $layer
        port make $index
    }

    # Drop the probe cell and Magic's empty start-up cell
    cellname delete ammos_probe
    cellname delete (UNNAMED)
    select clear

    # Stamp every cell with one fixed time, so equal builds write equal .mag files
    #
    # Magic also takes the GDS creation date from here but writes the clock's
    # time as the modification date, which the marker step clears.
    foreach cell [cellname list allcells] {
        cellname timestamp $cell $stamp
    }
    gds datestamp $stamp

    # Write the views
    cd $dir
    writeall force
    gds write [file join $dir ota1.gds]
}

# tclsh side ---------------------------------------------------------------

# Build ota1.mag and ota1.gds in dir through a batch Magic run
proc ::ammos::layout::build_ota1 {records ports dir} {
    variable source
    variable limit

    if {![info exists ::env(PDK_ROOT)]} {
        error "ota1 layout: PDK_ROOT is not set"
    }
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {![file exists $rc]} {
        error "ota1 layout: no Magic startup file at $rc"
    }
    # Check the records before Magic starts
    blocks $records

    # Delete the views of an earlier run, whose cells may have other names
    file mkdir $dir
    set dir [file normalize $dir]
    set gds [file join $dir ota1.gds]
    file delete -force $gds {*}[glob -nocomplain -directory $dir *.mag]

    # Run in an empty folder, so no old cell is read back from disk
    set work [file join $dir ota1.magic]
    file delete -force $work
    file mkdir $work
    set script [file join $work draw.tcl]
    set out [open $script w]
    puts $out [list set source $source]
    puts $out [list set records $records]
    puts $out [list set ports $ports]
    puts $out [list set dir $dir]
    puts $out {if {[catch {
    source $source
    ::ammos::layout::draw_ota1 $records $ports $dir
} message]} {
    puts "ammos layout error: $message"
    puts $::errorInfo
}
quit -noprompt}
    close $out

    # Run Magic under a fixed time bound
    set log [file join $dir ota1.magic.log]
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
            error "ota1 layout: Magic did not finish within $limit s (log $log)"
        }
        error "ota1 layout: Magic failed: $message\n[string range $text end-2000 end]"
    }
    if {[regexp -line {^ammos layout error: (.*)$} $text -> line]} {
        error "$line (log $log)"
    }
    if {[regexp -line {^(?:Can't write|Must specify name|Error).*$} $text line]} {
        error "ota1 layout: Magic reported '$line' (log $log)"
    }
    if {![file exists $gds] || ![file exists [file join $dir ota1.mag]]} {
        error "ota1 layout: Magic wrote no GDS or no ota1.mag\n[string range $text end-2000 end]"
    }
    file delete -force $work

    # Add the resistor markers that Magic leaves out
    set python python3
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        set python $::env(PYTHON_EXE)
    }
    set markers [file join [file dirname $source] markers.py]
    set expect {}
    foreach record $records {
        if {[dict get $record model] in {rppd rhigh}} {
            set expect --resistors
        }
    }
    if {[catch {exec $python $markers $gds {*}$expect 2>@1} message]} {
        error "ota1 layout: marker step failed: $message"
    }
    return $gds
}
