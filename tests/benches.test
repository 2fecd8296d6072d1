# Bench deck tests
package require tcltest 2.5
namespace import ::tcltest::*

set home [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $home ammos]
package require ammos

namespace eval ::benches_test {
    variable home $::home

    # Corner, resistor section of the kit and temperature in C
    variable corners {
        tt      {res_typ 27}
        ss_hot  {res_wcs 85}
        ff_cold {res_bcs -40}
        ff_hot  {res_bcs 85}
    }
    variable sizes {ibias 2e-6 operating {wiring 5e-12}}

    # Element names of each resistive load
    variable elements {R1 {vr1 xr1 bl1 bl2} R4 {vr4 xr4 bm1 bm2}}
}

proc ::benches_test::report {text} {
    puts "    $text"
}

# First chip's spec and loop filter, drawn in a device
proc ::benches_test::chip {device} {
    variable home
    variable chips
    if {![info exists chips($device)]} {
        set spec [::ammos::spec::read [file join $home specs mems_mic_20k.spec]]
        set loopfilter [::ammos::loopfilter::run $spec]
        dict set loopfilter drawn [::ammos::passives::draw [dict get $loopfilter components] \
            [::ammos::passives::read] $device]
        set chips($device) [list $spec $loopfilter]
    }
    return $chips($device)
}

proc ::benches_test::bench {device} {
    variable sizes
    lassign [chip $device] spec loopfilter
    return [::ammos::benches::ota_ac $spec $loopfilter $sizes]
}

# The load lines of R1 or R4 in a bench
proc ::benches_test::load_lines {bench {part R1}} {
    variable elements
    set lines {}
    foreach line [split $bench \n] {
        if {[lindex $line 0] in [dict get $elements $part]} {
            lappend lines $line
        }
    }
    if {[llength $lines] != 4} {
        error "the bench has [llength $lines] of the 4 $part load lines"
    }
    return $lines
}

# Run a deck in its own folder and return the printed quantities
proc ::benches_test::run_deck {name deck quantities} {
    global env
    set folder [makeDirectory benches_$name]
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel $deck
    close $channel
    set here [pwd]
    cd $folder
    try {
        set output [exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.sp 2>@1]
    } finally {
        cd $here
    }
    set values {}
    foreach quantity $quantities {
        if {![regexp -line "^$quantity = (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
            error "no value of $quantity in the ngspice output of $name"
        }
        lappend values $value
    }
    return $values
}

# Drive the load lines at 0.1 V in ngspice and return the load of each side, DC and at 10 Hz
proc ::benches_test::measure {name bench corner {part R1}} {
    global env
    variable corners
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    lassign [dict get $corners $corner] section temperature
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set deck [join [concat [list \
        "$part load of the ota_ac bench at $corner" \
        ".lib [file join $models cornerRES.lib] $section" \
        ".temp $temperature" \
        "vic cmin 0 0.6" \
        "vtp OUTP cmin dc 0.1 ac 1" \
        "vtn OUTN cmin dc 0.1 ac 1"] \
        [load_lines $bench $part] [list \
        ".control" "set num_threads=1" "set numdgt=12" \
        "op" "let dcp = 0.1 / (-i(vtp))" "let dcn = 0.1 / (-i(vtn))" "print dcp dcn" \
        "ac lin 1 10 10" "let acp = 1 / mag(i(vtp))" "let acn = 1 / mag(i(vtn))" "print acp acn" \
        ".endc" ".end"]] \n]

    return [run_deck $name $deck {dcp dcn acp acn}]
}

# R1 or R4 at a corner from the unit table, by the rate and ends of its drawn segment
proc ::benches_test::expected {device corner {part R1}} {
    lassign [chip $device] spec loopfilter
    set table [::ammos::passives::read]
    set segment [dict get $loopfilter drawn $part]
    dict with segment {}
    set ratio [expr {[::ammos::passives::resistance $table $corner $device $width $length]
        / [::ammos::passives::resistance $table tt $device $width $length]}]
    return [expr {[dict get $loopfilter components $part] * $ratio}]
}

test benches-r1-segment "the R1 load probes one drawn segment of the network resistor" -body {
    set result {}
    foreach device {rppd rhigh} {
        set line [lindex [benches_test::load_lines [benches_test::bench $device]] 1]
        benches_test::report $line
        lappend result [lrange $line 4 5]
    }
    set result
} -result {{rppd w=5e-07} {rhigh w=1e-06}}

foreach {device corner} {rppd tt rppd ss_hot rppd ff_cold rhigh ff_hot} {
    test benches-r1-$device-$corner "the R1 load drawn in $device at $corner is R1 times the table's ratio within 0.05 %" -body {
        set expected [benches_test::expected $device $corner]
        set measured [benches_test::measure ${device}_$corner [benches_test::bench $device] $corner]
        set worst 0.0
        foreach value $measured {
            set worst [expr {max($worst, abs($value / $expected - 1.0))}]
        }
        benches_test::report [format "%s %s: expected %.6g Ohm, ngspice %s, worst %.2e" \
            $device $corner $expected [join [lmap value $measured {format %.6g $value}] { }] $worst]
        expr {$worst <= 5e-4}
    } -result 1
}

# R4 is held at 2 MOhm and drawn in segments of its own length
foreach {device corner} {rppd tt rppd ff_cold} {
    test benches-r4-$device-$corner "the R4 load drawn in $device at $corner is R4 times the table's ratio within 0.05 %" -body {
        set expected [benches_test::expected $device $corner R4]
        set measured [benches_test::measure r4_${device}_$corner [benches_test::bench $device] $corner R4]
        set worst 0.0
        foreach value $measured {
            set worst [expr {max($worst, abs($value / $expected - 1.0))}]
        }
        benches_test::report [format "%s %s: expected %.6g Ohm, ngspice %s, worst %.2e" \
            $device $corner $expected [join [lmap value $measured {format %.6g $value}] { }] $worst]
        expr {$worst <= 5e-4}
    } -result 1
}

test benches-capacitive-load "each output carries Cf to the common mode and the sizing's wiring estimate" -body {
    lassign [benches_test::chip rppd] spec loopfilter
    set lines {}
    foreach line [split [benches_test::bench rppd] \n] {
        if {[lindex $line 0] in {cf1 cf2 cl1 cl2}} {
            lappend lines $line
        }
    }
    benches_test::report [join $lines "; "]
    list [llength $lines] [expr {abs([lindex $lines 0 3] / [dict get $loopfilter components Cf] - 1.0) < 1e-5}] \
        [lindex $lines 0 2] [lindex $lines 2 3]
} -result {4 1 cmin 5e-12}

test benches-no-wiring "a sizing without its wiring estimate is refused" -body {
    lassign [benches_test::chip rppd] spec loopfilter
    list [catch {::ammos::benches::ota_ac $spec $loopfilter {ibias 2e-6}} message] $message
} -result {1 {benches ota_ac: the sizing has no wiring estimate}}

test benches-no-cf "a loop filter without Cf is refused" -body {
    lassign [benches_test::chip rppd] spec loopfilter
    dict unset loopfilter components Cf
    list [catch {::ammos::benches::ota_ac $spec $loopfilter $benches_test::sizes} message] $message
} -result {1 {benches ota_ac: the loop filter has no Cf}}

# Near the limit: a load 0.1 % off fails the same comparison
test benches-r1-off "an R1 load 0.1 % off is told apart" -body {
    set bench [benches_test::bench rppd]
    set bench [string map [list "(0.1 * " "(0.1001 * "] $bench]
    set measured [lindex [benches_test::measure off $bench tt] 0]
    expr {abs($measured / [benches_test::expected rppd tt] - 1.0) <= 5e-4}
} -result 0

test benches-no-drawn "a loop filter without a drawn R1 is refused" -body {
    lassign [benches_test::chip rppd] spec loopfilter
    list [catch {::ammos::benches::ota_ac $spec [dict remove $loopfilter drawn] $benches_test::sizes} message] $message
} -result {1 {benches ota_ac: the loop filter has no exact and drawn R1}}

test benches-garbled-drawn "a drawn R1 without its length is refused" -body {
    lassign [benches_test::chip rppd] spec loopfilter
    dict unset loopfilter drawn R1 length
    list [catch {::ammos::benches::ota_ac $spec $loopfilter $benches_test::sizes} message] $message
} -result {1 {benches ota_ac: the drawn R1 has no length}}

test benches-ngspice-fails "a load that ngspice cannot run fails the measurement" -body {
    set bench [string map {"xr1 nr1 0 0 rppd" "xr1 nr1 0 0 nodevice"} [benches_test::bench rppd]]
    catch {benches_test::measure broken $bench tt} message
    expr {$message ne "" && ![string is double $message]}
} -result 1

# Resonator benches

proc ::benches_test::resonator_bench {name} {
    variable sizes
    lassign [chip rppd] spec loopfilter
    return [::ammos::benches::$name $spec $loopfilter $sizes]
}

# Lines of a deck whose element names are given
proc ::benches_test::elements {bench names} {
    set lines {}
    foreach line [split $bench \n] {
        if {[lindex $line 0] in $names} {
            lappend lines $line
        }
    }
    return $lines
}

# Capacitance of the Cf lines at a corner, from the current at 1 MHz in ngspice
proc ::benches_test::measure_cf {name bench corner} {
    global env
    variable corners
    lassign [dict get $corners $corner] section temperature
    set cap [string map {res_ cap_} $section]
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set deck [join [concat [list \
        "Cf load of a resonator bench at $corner" \
        ".lib [file join $models cornerCAP.lib] $cap" \
        ".temp $temperature" \
        "vvg virtual 0 0.6" \
        "vtp OUTP virtual dc 0 ac 1" \
        "vtn OUTN virtual dc 0 ac 1"] \
        [elements $bench {xcf1 xcf2}] [list \
        ".control" "set num_threads=1" "set numdgt=12" \
        "ac lin 1 1e6 1e6" "let cp = mag(i(vtp)) / (2 * pi * 1e6)" "let cn = mag(i(vtn)) / (2 * pi * 1e6)" \
        "print cp cn" ".endc" ".end"]] \n]

    return [run_deck $name $deck {cp cn}]
}

test benches-resonator-r4 "the pole and supply benches load each output with ota_ac's R4 line, to the virtual ground" -body {
    set ota [string map {cmin virtual} [benches_test::elements [benches_test::bench rppd] {vr4 xr4 bm1 bm2}]]
    set result {}
    foreach name {pole supply} {
        set lines [benches_test::elements [benches_test::resonator_bench $name] {vr4 xr4 bm1 bm2 vvg}]
        benches_test::report "$name: [join $lines {; }]"
        lappend result [expr {[lrange $lines 1 end] eq $ota}] [lindex $lines 0]
    }
    set result
} -result {1 {vvg virtual 0 0.6} 1 {vvg virtual 0 0.6}}

foreach corner {tt ff_cold ss_hot} {
    test benches-resonator-cf-$corner "the Cf of the resonator benches is the drawn Cf at $corner within 0.05 %" -body {
        lassign [benches_test::chip rppd] spec loopfilter
        set plate [dict get $loopfilter drawn Cf]
        set expected [::ammos::passives::capacitance [::ammos::passives::read] $corner \
            [dict get $plate width] [dict get $plate length]]
        set measured [benches_test::measure_cf cf_$corner [benches_test::resonator_bench pole] $corner]
        set worst 0.0
        foreach value $measured {
            set worst [expr {max($worst, abs($value / $expected - 1.0))}]
        }
        benches_test::report [format "%s: expected %.6g F, ngspice %s, worst %.2e" \
            $corner $expected [join [lmap value $measured {format %.6g $value}] { }] $worst]
        expr {$worst <= 5e-4}
    } -result 1
}

test benches-resonator-cf-off "a Cf 0.1 % off is told apart" -body {
    lassign [benches_test::chip rppd] spec loopfilter
    set plate [dict get $loopfilter drawn Cf]
    set expected [::ammos::passives::capacitance [::ammos::passives::read] tt \
        [dict get $plate width] [dict get $plate length]]
    set width [format %.6g [dict get $plate width]]
    set bench [string map [list "w=$width " "w=[format %.6g [expr {$width * 1.001}]] "] \
        [benches_test::resonator_bench pole]]
    set measured [lindex [benches_test::measure_cf cf_off $bench tt] 0]
    benches_test::report [format "expected %.6g F, ngspice %.6g" $expected $measured]
    expr {abs($measured / $expected - 1.0) <= 5e-4}
} -result 0

test benches-resonator-ibias "the supply bench raises the rppd-set IBIAS by 5 % and the pole bench does not" -body {
    set result {}
    foreach name {pole supply} {
        set line [benches_test::elements [benches_test::resonator_bench $name] bib]
        benches_test::report "$name: $line"
        lappend result [lindex $line 0]
    }
    set result
} -result {{bib VDD IBIAS i = 2e-6 * (-i(vrb)) / 229.05e-6} {bib VDD IBIAS i = 1.05 * 2e-6 * (-i(vrb)) / 229.05e-6}}

test benches-resonator-figures "the pole bench measures f0_hz in .ac and the supply bench prints idd_ua from .op" -body {
    set result {}
    foreach {name pattern} {pole {^meas ac f0_hz when phase = -90 cross = 1$} supply {^echo "idd_ua = \$&idd_ua"$}} {
        set bench [benches_test::resonator_bench $name]
        lappend result [regexp -line -- $pattern $bench] [regexp -line {^xdut INP INN SUMP SUMN OUTP OUTN VCM IBIAS VDD VSS resonator$} $bench]
    }
    set result
} -result {1 1 1 1}

test benches-resonator-no-cf "a loop filter without a drawn Cf is refused" -body {
    lassign [benches_test::chip rppd] spec loopfilter
    dict unset loopfilter drawn Cf
    list [catch {::ammos::benches::pole $spec $loopfilter $benches_test::sizes} message] $message
} -result {1 {benches: the loop filter has no drawn Cf}}

test benches-resonator-no-ibias "a sizing without IBIAS is refused" -body {
    lassign [benches_test::chip rppd] spec loopfilter
    list [catch {::ammos::benches::pole $spec $loopfilter {operating {wiring 5e-12}}} message] $message
} -result {1 {benches: the sizing has no ibias}}

test benches-resonator-garbled-r4 "a drawn R4 without its width is refused" -body {
    lassign [benches_test::chip rppd] spec loopfilter
    dict unset loopfilter drawn R4 width
    list [catch {::ammos::benches::supply $spec $loopfilter $benches_test::sizes} message] $message
} -result {1 {benches: the drawn R4 has no width}}

cleanupTests
