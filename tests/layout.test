# Layout placement tests
package require tcltest 2.5
namespace import ::tcltest::*

set home [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $home ammos]
package require ammos
if {[info commands ::ammos::layout::blocks] eq ""} {
    source [file join $home ammos layout.tcl]
}

# Records of the input pair, its dummies and one pair of loads
proc layout_records {args} {
    set pair {w 52.56 l 6.0 ng 6 m 4}
    set dummy {w 52.56 l 6.0 ng 6 m 2}
    set load {w 84.0 l 8.0 ng 15 m 1}
    set records [list \
        [dict create name M1 role pair model sg13_lv_nmos pins {d o1m g INP s tail b VSS} params $pair] \
        [dict create name M2 role pair model sg13_lv_nmos pins {d o1p g INN s tail b VSS} params $pair] \
        [dict create name MD1 role dummy model sg13_lv_nmos pins {d o1m g VSS s tail b VSS} params $dummy] \
        [dict create name MD2 role dummy model sg13_lv_nmos pins {d o1p g VSS s tail b VSS} params $dummy] \
        [dict create name M3 role load model sg13_lv_pmos pins {d o1m g vbp s VDD b VDD} params $load] \
        [dict create name M4 role load model sg13_lv_pmos pins {d o1p g vbp s VDD b VDD} params $load]]
    foreach {name key value} $args {
        set index [lsearch -exact [lmap record $records {dict get $record name}] $name]
        if {$key eq "drop"} {
            set records [lreplace $records $index $index]
        } else {
            lset records $index [dict replace [lindex $records $index] $key $value]
        }
    }
    return $records
}

# Nets of every S/D strip, gate and body of the pair's dummies
proc layout_dummy_nets {records} {
    foreach block [::ammos::layout::blocks $records] {
        if {[dict exists $block rows]} {
            set nets {}
            foreach row [dict get $block rows] {
                foreach unit [lindex $row 0] {
                    if {[dict get $unit role] ne "dummy"} continue
                    set strips {}
                    set gates {}
                    foreach terminal [dict get $unit terminals] {
                        lassign $terminal net way x y start
                        if {$start eq "sd"} {
                            lappend strips $net
                        } else {
                            lappend gates $net
                        }
                    }
                    lappend nets [list [dict get $unit name] [lsort -unique $strips] \
                        [lsort -unique $gates] [dict get $unit body]]
                }
            }
            return $nets
        }
    }
}

proc layout_load_block {records} {
    foreach block [::ammos::layout::blocks $records] {
        if {![dict exists $block rows]} {
            return $block
        }
    }
}

test layout-mirror-nets {nets map onto their images, shared nets onto themselves} -body {
    lmap net {INP o1p zn rda2 rdb3 vbp VDD} {::ammos::layout::mirror_net $net}
} -result {INN o1m zp rdb2 rda3 vbp VDD}

test layout-halves {each left-hand unit sits beside the unit of its image} -body {
    set block [layout_load_block [layout_records]]
    list [lmap unit [dict get $block left] {dict get $unit record}] \
        [lmap unit [dict get $block right] {dict get $unit record}] [dict get $block centre]
} -result {{M3 M3 M3} {M4 M4 M4} {}}

test layout-mirrored-strips {a left-hand unit has its strips mirrored} -body {
    set block [layout_load_block [layout_records]]
    set left [lindex [dict get $block left] 0]
    set right [lindex [dict get $block right] 0]
    set result {}
    foreach a [dict get $left terminals] b [dict get $right terminals] {
        if {[lindex $a 0] eq "o1m"} {
            lappend result [expr {abs([lindex $a 2] + [lindex $b 2]) < 1e-9}]
        }
    }
    list [llength $result] [lsort -unique $result]
} -result {3 1}

test layout-both-halves {a record on nets of both halves is refused} -body {
    ::ammos::layout::blocks [layout_records M3 pins {d o1m g o1p s VDD b VDD}]
} -returnCodes error -result {ota1 layout: M3 has nets of both halves}

test layout-no-right-image {a left-hand record without its image is refused} -body {
    ::ammos::layout::blocks [layout_records M4 drop {}]
} -returnCodes error -result {ota1 layout: M3 has no mirror image in the other half}

test layout-no-left-image {a right-hand record without its image is refused} -body {
    ::ammos::layout::blocks [layout_records M3 drop {}]
} -returnCodes error -result {ota1 layout: M4 has no mirror image in the other half}

test layout-unequal-image {an image of another size is refused} -body {
    ::ammos::layout::blocks [layout_records M4 params {w 84.0 l 8.0 ng 14 m 1}]
} -returnCodes error -result {ota1 layout: M3 has no mirror image in the other half}

test layout-share-at-gap {a net and its image share a track exactly one track gap apart} -body {
    set spans [dict create o1m {-10.0 -0.175} o1p {0.175 10.0}]
    lassign [::ammos::layout::channel {o1m o1p} $spans {} 0.0] tracks
    list [lrange [dict get $tracks o1m] 0 1] [lrange [dict get $tracks o1p] 0 1]
} -result {{-0.300 0.000} {-0.300 0.000}}

test layout-share-past-gap {closer than one track gap, the image gets its own track} -body {
    set spans [dict create o1m {-10.0 -0.17} o1p {0.175 10.0}]
    lassign [::ammos::layout::channel {o1m o1p} $spans {} 0.0] tracks
    list [lrange [dict get $tracks o1m] 0 1] [lrange [dict get $tracks o1p] 0 1]
} -result {{-0.300 0.000} {-0.950 -0.650}}

test layout-swap {swap puts the image's track first, in both orders} -body {
    set spans [dict create INP {-10.0 5.0} INN {-5.0 10.0}]
    lassign [::ammos::layout::channel {INP INN} $spans {} 0.0 1] swapped
    lassign [::ammos::layout::channel {INP INN} $spans {} 0.0 0] plain
    list [lindex [dict get $swapped INN] 1] [lindex [dict get $plain INP] 1]
} -result {0.000 0.000}

test layout-garbled-length {a garbled width is refused} -body {
    ::ammos::layout::blocks [layout_records M3 params {w 84.0x l 8.0 ng 15 m 1} M4 params {w 84.0x l 8.0 ng 15 m 1}]
} -returnCodes error -result {ota1 layout: length '84.0x' is not a number}

test layout-pair-dummies {the row ends of the pair hold the dummies, source and drain apart} -body {
    layout_dummy_nets [layout_records]
} -result {{MD1_1 {o1m tail} VSS VSS} {MD2_1 {o1p tail} VSS VSS} {MD1_2 {o1m tail} VSS VSS} {MD2_2 {o1p tail} VSS VSS}}

test layout-dummy-shorted {a dummy with source and drain on one net is refused} -body {
    ::ammos::layout::blocks [layout_records MD1 pins {d o1m g VSS s o1m b VSS} MD2 pins {d o1p g VSS s o1p b VSS}]
} -returnCodes error -result {ota1 layout: a dummy's source and drain must be two nets}

test layout-dummy-missing {a pair with dummies on one side only is refused} -body {
    ::ammos::layout::blocks [layout_records MD2 drop {}]
} -returnCodes error -result {ota1 layout: the input pair needs one dummy record on each side}

test layout-dummy-count {dummies of one unit a side are refused} -body {
    set one {w 52.56 l 6.0 ng 6 m 1}
    ::ammos::layout::blocks [layout_records MD1 params $one MD2 params $one]
} -returnCodes error -result {ota1 layout: each dummy record of the input pair must have m = 2}

test layout-dummy-size {dummies of another length are refused} -body {
    set short {w 52.56 l 5.0 ng 6 m 2}
    ::ammos::layout::blocks [layout_records MD1 params $short MD2 params $short]
} -returnCodes error -result {ota1 layout: the dummies must match the input pair in size and body}

test layout-dummy-unequal {dummies of unequal size on the two sides are refused} -body {
    ::ammos::layout::blocks [layout_records MD2 params {w 52.56 l 5.0 ng 6 m 2}]
} -returnCodes error -result {ota1 layout: MD1 has no mirror image in the other half}

cleanupTests
