# resnet tests
package require tcltest 2.5
namespace import ::tcltest::*

set home [file normalize [file join [file dirname [info script]] ..]]
source [file join $home ammos ammos.tcl]
set cases [file join $home tests cases resnet]

proc drawn_set {name} {
    set channel [open [file join $::cases $name.tcl] r]
    set text [read $channel]
    close $channel
    regexp -line {^drawn (.*)$} $text -> line
    return [lindex $line 0]
}

# Planned instances in the form the survey gives
proc planned {drawn} {
    set result {}
    foreach instance [dict get [::ammos::resnet::plan $drawn] instances] {
        lassign $instance name gencell gparams x y cx cy
        lappend result [list $name [namespace tail $gencell] [dict get $gparams w] \
            [dict get $gparams l] $cx $cy]
    }
    return $result
}

# Replace the instance called name
proc change {instances name index value} {
    set position [lsearch -index 0 -exact $instances $name]
    return [lreplace $instances $position $position \
        [lreplace [lindex $instances $position] $index $index $value]]
}

# Copy of a drawn set with one value set
proc altered {drawn args} {
    dict set drawn {*}$args
    return $drawn
}

proc faults {instances drawn} {
    ::ammos::resnet::audit $instances $drawn
}

set first [drawn_set first_chip]
set odd [drawn_set odd_counts]
set units [planned $first]
puts "resnet: planned [llength $units] instances of the first chip"

test resnet-records "the schematic holds every segment, both capacitors and the trims of both sides" -body {
    set records [::ammos::resnet::records $first]
    set chains [dict create]
    set caps {}
    foreach record $records {
        set name [dict get $record name]
        if {[dict get $record model] eq "rppd"} {
            regexp {^([A-Z0-9]+?[PN])\d+$} $name -> chain
            dict incr chains $chain
        } else {
            lappend caps $name [dict get $record pins] [dict get $record params m]
        }
    }
    list $chains $caps
} -result {{RIP 4 RIN 4 R1P 38 R1N 38 R3P 4 R3N 4} {C1P {c0 SUMP c1 OUTP} 22 C2P {c0 SUMN c1 mp} 25 C1TP {c0 SUMP c1 OUTP} 1 C1N {c0 SUMN c1 OUTN} 22 C2N {c0 SUMP c1 mn} 25 C1TN {c0 SUMN c1 OUTN} 1}}

test resnet-chain-nets "each chain runs from its input to its far net, R3 ending on the C2 midpoint" -body {
    set ends {}
    foreach record [::ammos::resnet::records $first] {
        set name [dict get $record name]
        if {[regexp {^(R[I13][PN])1$} $name -> chain]} {
            lappend ends $chain [dict get $record pins p]
        }
        if {[regexp {^(R[I13][PN])(\d+)$} $name -> chain index] && $index == [dict get {RI 4 R1 38 R3 4} [string range $chain 0 1]]} {
            lappend ends [dict get $record pins m]
        }
    }
    set ends
} -result {RIP INP SUMP RIN INN SUMN R1P OUTP SUMP R1N OUTN SUMN R3P OUTP mp R3N OUTN mn}

test resnet-plan-first "the planned first chip holds the drawn set, common-centroid and interleaved" -body {
    faults $units $first
} -result {}

test resnet-plan-odd "a drawn set with odd counts plans and holds" -body {
    faults [planned $odd] $odd
} -result {}

test resnet-array "the first chip's 96 units sit in 8 x 12 inside a ring of dummies" -body {
    set plan [::ammos::resnet::plan $first]
    set dummies [llength [lsearch -all -index 0 -glob $units CD_*]]
    list [dict get $plan rows] [dict get $plan columns] $dummies
} -result {8 12 44}

test resnet-centroids "every capacitor of each side lies within 1 um of the array centre" -body {
    set result {}
    foreach limit {0.0 1.0} {
        set ::ammos::resnet::centroid_limit $limit
        lappend result [llength [faults $units $first]]
    }
    set result
} -cleanup {
    set ::ammos::resnet::centroid_limit 1.0
} -result {4 0}

test resnet-centroid-past "a centroid just past the limit fails, just inside it passes" -body {
    set ::ammos::resnet::centroid_limit 0.0
    set found [lsearch -inline -glob [faults $units $first] "the centroid of C2N *"]
    regexp {lies ([0-9.]+) um} $found -> distance
    set result {}
    foreach limit [list [expr {$distance - 0.002}] [expr {$distance + 0.002}]] {
        set ::ammos::resnet::centroid_limit $limit
        lappend result [llength [lsearch -all -glob [faults $units $first] "the centroid of C2N *"]]
    }
    list [expr {$distance > 0.1}] $result
} -cleanup {
    set ::ammos::resnet::centroid_limit 1.0
} -result {1 {1 0}}

test resnet-centroid-moved "a C1P unit moved 40 um puts C1P's centroid past the limit" -body {
    set x [lindex [lsearch -inline -index 0 -exact $units C1P_1] 4]
    faults [change $units C1P_1 4 [expr {$x + 40.0}]] $first
} -match glob -result {{the centroid of C1P lies * um from the array centre, over 1.000}}

test resnet-count "a missing C2N unit and a missing trim are found" -body {
    set fewer [lsearch -all -inline -not -index 0 -exact $units C2N_7]
    set fewer [lsearch -all -inline -not -index 0 -exact $fewer C1P_T]
    lsearch -all -inline -glob [faults $fewer $first] *units*
} -result {{C1P has 0 trim units, not 1} {C2N has 24 units, the drawn set 25}}

test resnet-trim-size "a trim of the unit's size is found" -body {
    faults [change [change $units C1N_T 2 19.57] C1N_T 3 20.15] $first
} -match glob -result {{a unit of C1N is a cap_cmim of 19.57 x 20.15 um, not 16.710 x 17.545}*}

test resnet-length "a segment just past the length limit fails, just inside it passes" -body {
    set result {}
    foreach delta {0.009 0.011 -0.011} {
        lappend result [llength [faults [change $units R1N_5 3 [expr {97.515 + $delta}]] $first]]
    }
    set result
} -result {0 1 1}

test resnet-interleave "swapped segments break the interleaving" -body {
    set a [lindex [lsearch -inline -index 0 -exact $units R1P_3] 4]
    set b [lindex [lsearch -inline -index 0 -exact $units R1N_3] 4]
    faults [change [change $units R1P_3 4 $b] R1N_3 4 $a] $first
} -match glob -result {{the R1 segments run D1 P1 N1 P2 N2 N3 P3 *}}

test resnet-dummy-end "a dummy moved inside the row is found" -body {
    set x [lindex [lsearch -inline -index 0 -exact $units RIP_2] 4]
    faults [change [change $units RID_1 4 [expr {$x + 0.1}]] RID_1 4 [expr {$x + 0.1}]] $first
} -match glob -result {{the Ri segments run P1 N1 P2 D1 *}}

test resnet-missing-part "a drawn set without R3 is refused" -body {
    ::ammos::resnet::plan [dict remove $first R3]
} -returnCodes error -result {resnet: the drawn set has no R3}

test resnet-garbled-count "a garbled segment count is refused" -body {
    ::ammos::resnet::records [altered $first R1 count 3x]
} -returnCodes error -result {resnet: the drawn R1 has count '3x', not a positive whole number}

test resnet-no-trim "a C1 without its trim is refused" -body {
    ::ammos::resnet::plan [altered $first C1 [dict remove [dict get $first C1] trim]]
} -returnCodes error -result {resnet: the drawn C1 has no trim}

test resnet-wrong-device "a capacitor drawn as a resistor is refused" -body {
    ::ammos::resnet::plan [altered $first C2 device rppd]
} -returnCodes error -result {resnet: the drawn C2 is a rppd, not a cap_cmim}

test resnet-not-a-list "a drawn set that is not a list is refused" -body {
    ::ammos::resnet::plan "Ri \{"
} -returnCodes error -result {resnet: the drawn set is not a list of names and values}

test resnet-survey-missing "a folder without resnet.mag is refused" -body {
    ::ammos::resnet::survey [makeDirectory empty]
} -returnCodes error -match glob -result {resnet: cannot read */resnet.mag}

test resnet-survey-garbled "a use line without a plain transform is refused" -body {
    set dir [makeDirectory garbled]
    makeFile "magic\ntech ihp-sg13g2\nmagscale 1 2\nuse cap_cmim_X  C1P_1\ntimestamp 1\ntransform 0 1 10 -1 0 20\n" resnet.mag $dir
    ::ammos::resnet::survey $dir
} -returnCodes error -match glob -result {*C1P_1 has no plain transform*}

test resnet-survey-parameters "a subcell without gencell parameters is refused" -body {
    set dir [makeDirectory noparams]
    makeFile "magic\ntech ihp-sg13g2\nmagscale 1 2\nuse cap_cmim_X  C1P_1\ntimestamp 1\ntransform 1 0 10 0 1 20\n" resnet.mag $dir
    makeFile "magic\ntech ihp-sg13g2\nmagscale 1 2\n" cap_cmim_X.mag $dir
    ::ammos::resnet::survey $dir
} -returnCodes error -match glob -result {*cap_cmim_X.mag has no gencell parameters}

# Extraction log with its lines edited
proc edited_log {name script} {
    set channel [open [file join $::cases $name.txt] r]
    set lines [split [read $channel] \n]
    close $channel
    set lines [apply [list lines $script] $lines]
    return [makeFile [join $lines \n] edited.log]
}

test resnet-notes-clean "a log of the paired dummies holds no note" -body {
    ::ammos::resnet::extraction_notes [file join $cases extract_clean.txt]
} -result {}

test resnet-notes-found "a log of dummies with both heads on VSS holds six notes" -body {
    set notes [::ammos::resnet::extraction_notes [file join $cases extract_notes.txt]]
    list [llength $notes] [lindex $notes 0]
} -result {6 {device missing 1 terminal at 253.29 6.84 253.79 94.32}}

test resnet-notes-one "a single note in a clean log is found" -body {
    set log [edited_log extract_clean {
        set at [lsearch -exact $lines "ammos extraction notes: 0"]
        lreplace $lines $at $at "ammos extraction notes: 1" \
            "Feedback #1: device missing 1 terminal;" " connecting remainder to node VSS" \
            "ammos note 1 at 49.99 6.84 51.99 98.16"
    }]
    ::ammos::resnet::extraction_notes $log
} -result {{device missing 1 terminal at 49.99 6.84 51.99 98.16}}

test resnet-notes-missing "a missing extraction log is refused" -body {
    ::ammos::resnet::extraction_notes [file join [temporaryDirectory] no_such.log]
} -returnCodes error -match glob -result {resnet: cannot read the extraction log *no_such.log}

test resnet-notes-unfinished "a log that stops before the extraction finished is refused" -body {
    ::ammos::resnet::extraction_notes [edited_log extract_clean {
        lsearch -all -inline -not -exact $lines "ammos extraction finished"
    }]
} -returnCodes error -match glob -result {*does not say that the extraction finished}

test resnet-notes-garbled "a garbled count of notes is refused" -body {
    ::ammos::resnet::extraction_notes [edited_log extract_clean {
        string map {"notes: 0" "notes: 0x"} $lines
    }]
} -returnCodes error -match glob -result {*holds no single line with the count of notes}

test resnet-notes-short "a count that disagrees with the listed notes is refused" -body {
    ::ammos::resnet::extraction_notes [edited_log extract_notes {
        lsearch -all -inline -not -exact $lines "ammos note 6 at 49.99 6.84 51.99 98.16"
    }]
} -returnCodes error -match glob -result {*counts 6 notes and lists 5}

test resnet-notes-magic-total "a count that disagrees with Magic's own total is refused" -body {
    ::ammos::resnet::extraction_notes [edited_log extract_clean {
        set at [lsearch -exact $lines "ammos extraction notes: 0"]
        linsert $lines $at "Total of 2 warnings."
    }]
} -returnCodes error -match glob -result {*counts 0 notes, and Magic 2 warnings}

test resnet-notes-error "a script error in the extraction is refused" -body {
    ::ammos::resnet::extraction_notes [edited_log extract_clean {
        linsert $lines end "ammos extraction error: no cell resnet"
    }]
} -returnCodes error -match glob -result {*: extraction error: no cell resnet}

cleanupTests
