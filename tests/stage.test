# Resonator stage tests
package require tcltest 2.5
namespace import ::tcltest::*

set home [file normalize [file join [file dirname [info script]] ..]]
source [file join $home ammos ammos.tcl]

# ota1 with its pins mirrored on a top edge at y = 2
proc ota1 {} {
    set pins {}
    foreach {left right x width} {
        INP INN 160.16 0.4  OUTP OUTN 159.26 0.4  SENSEP SENSEN 158.36 0.4
        VCM VCM 157.46 0.4  IBIAS IBIAS 156.56 0.4  VDD VDD 154.86 2.0  VSS VSS 152.36 2.0
    } {
        set h [expr {$width / 2.0}]
        dict set pins $left left [list [expr {-$x - $h}] 1.5 [expr {-$x + $h}] 2.0]
        dict set pins $right right [list [expr {$x - $h}] 1.5 [expr {$x + $h}] 2.0]
    }
    return [dict create pins $pins top 2.0]
}

# resnet with its collectors at the given heights (label y1 y2), ends at -8 and 303.78
proc resnet {{heights {}}} {
    set collectors {}
    foreach {name y1 y2} [concat {
        SUMP -4.5 -2.0  SUMN -9.5 -7.0  VSS -14.5 -12.0  OUTP -16.5 -15.5
        OUTN -18.5 -17.5  INP -24.5 -23.5  INN -26.5 -25.5
    } $heights] {
        dict set collectors $name [list $y1 $y2 -8.0 303.78]
    }
    return [dict create collectors $collectors left -8.0 right 303.78 bottom -26.5 centre 147.89]
}

# Metal3 columns of a plan, as their x centres
proc columns {plan} {
    set result {}
    foreach shape [dict get $plan shapes] {
        lassign $shape layer x1 y1 x2 y2
        if {$layer eq "m3" && abs($x1) > 160.36} {
            lappend result [format %.2f [expr {($x1 + $x2) / 2.0}]]
        }
    }
    return $result
}

# Length of each route, two decimals
proc lengths {plan} {
    set result {}
    dict for {net values} [dict get $plan lengths] {
        lappend result $net [format %.2f [lindex $values 0]]
    }
    return $result
}

test stage-plan-equal "mirrored routes are equal in length, and the shorter side moves out" -body {
    set plan [::ammos::stage::plan [ota1] [resnet]]
    list [dict get $plan offset] [lengths $plan] [columns $plan]
} -result {{-147.890 32.500} {OUTP 22.57 OUTN 22.57 SUMN 38.42 SUMP 38.42} {-161.36 162.36 -165.86 163.36}}

test stage-plan-swapped "with the collector heights swapped the other side moves out" -body {
    set plan [::ammos::stage::plan [ota1] [resnet {SUMP -9.5 -7.0 SUMN -4.5 -2.0 OUTP -18.5 -17.5 OUTN -16.5 -15.5}]]
    list [lengths $plan] [columns $plan]
} -result {{OUTP 22.57 OUTN 22.57 SUMN 38.42 SUMP 38.42} {-162.36 161.36 -163.36 165.86}}

test stage-plan-hand "a route length by hand: rise, jog, climb and entry" -body {
    # OUTN: rise 1.0 to the jog, 3.1 out to x 162.36, climb 11.5 to 14.5, 6.97 in to 155.39
    format %.2f [::ammos::stage::route_length 159.26 2.0 3.0 162.36 14.5 155.39]
} -result 22.57

test stage-plan-missing-pin "a missing ota1 pin is refused" -body {
    set geometry [ota1]
    dict unset geometry pins SENSEN
    ::ammos::stage::plan $geometry [resnet]
} -returnCodes error -result {resonator: ota1 has no pin SENSEN}

test stage-plan-missing-port "a missing resnet port is refused" -body {
    set geometry [resnet]
    dict unset geometry collectors SUMN
    ::ammos::stage::plan [ota1] $geometry
} -returnCodes error -result {resonator: resnet has no port SUMN}

test stage-plan-vss-narrow "beside a narrower resnet, VSS runs on Metal2 to its collector's ends" -body {
    set geometry [resnet {VSS -14.5 -12.0}]
    foreach key {left right} {
        dict set geometry $key [expr {[dict get $geometry $key] + ($key eq "left" ? 20.0 : -20.0)}]
    }
    dict set geometry collectors VSS {-14.5 -12.0 12.0 283.78}
    set plan [::ammos::stage::plan [ota1] $geometry]
    lmap shape [dict get $plan contacts] {
        if {[lindex $shape 0] ne "via2" || [lindex $shape 2] < 10} continue
        lrange $shape 1 end
    }
} -result {{-135.890 18.000 -134.890 20.500} {134.890 18.000 135.890 20.500}}

test stage-mag-collector "a collector split into strips is followed to its far end" -body {
    set mag [makeFile [join {
        magic "tech ihp-sg13g2" "magscale 1 2" "<< metal3 >>"
        "rect -1600 -5000 60756 -4920" "rect -1600 -4920 20000 -4780" "rect 20100 -4920 60756 -4780"
        "rect -1600 -4780 60756 -4700" "rect -1600 -3300 500 -3100"
        "<< labels >>" "rlabel metal3 -1600 -5000 -1400 -4700 0 INP" "port 1 nsew"
        "rlabel metal3 -1600 -3300 -1400 -3100 0 OUTP" "port 2 nsew" "<< end >>"
    } \n] strips.mag]
    dict get [::ammos::stage::resnet_geometry [::ammos::stage::read_mag $mag]] collectors
} -result {INP {-25.000 -23.500 -8.000 303.780} OUTP {-16.500 -15.500 -8.000 2.500}}

test stage-mag-no-scale "a .mag without magscale 1 2 is refused" -body {
    set mag [makeFile "magic\ntech ihp-sg13g2\n<< end >>\n" noscale.mag]
    ::ammos::stage::read_mag $mag
} -returnCodes error -match glob -result {resonator: *noscale.mag does not say magscale 1 2}

test stage-mag-no-labels "a .mag without port labels is refused" -body {
    set mag [makeFile "magic\ntech ihp-sg13g2\nmagscale 1 2\n<< metal3 >>\nrect 0 0 10 10\n<< end >>\n" bare.mag]
    ::ammos::stage::read_mag $mag
} -returnCodes error -match glob -result {resonator: *bare.mag has no port labels}

# Symbols of ota1 and resnet in a scratch folder
proc symbols {{ota1_ports {INP INN OUTP OUTN SENSEP SENSEN VCM IBIAS VDD VSS}}} {
    set dir [makeDirectory symbols]
    ::ammos::schematic::write_text [file join $dir ota1.sym] \
        [::ammos::schematic::symbol ota1 [::ammos::schematic::port_list $ota1_ports]]
    ::ammos::schematic::write_text [file join $dir resnet.sym] \
        [::ammos::schematic::symbol resnet [::ammos::schematic::port_list $::ammos::resnet::ports]]
    return $dir
}

test stage-sheet-nets "the sheet wires ota1's inputs to the opposite virtual grounds and its sense inputs to the outputs" -body {
    set text [::ammos::stage::sheet [symbols]]
    set nets {}
    foreach {- x y net} [regexp -all -inline -line {^C \{lab_pin\.sym\} (\S+) (\S+) .* lab=(\S+)\}$} $text] {
        lappend nets $net
    }
    list [regexp -all -line {^C \{(?:ota1|resnet)\.sym\}} $text] [lrange $nets 0 5] [lrange $nets 10 end]
} -result {2 {SUMN SUMP OUTP OUTN OUTP OUTN} {INP INN SUMP SUMN OUTP OUTN VSS}}

test stage-sheet-pins "a symbol whose pins differ from the stage's wiring is refused" -body {
    ::ammos::stage::sheet [symbols {INP INN OUTP OUTN VCM IBIAS VDD VSS}]
} -returnCodes error -result {resonator: ota1.sym has the pins INP, INN, OUTP, OUTN, VCM, IBIAS, VDD, VSS, the stage wires INP, INN, OUTP, OUTN, SENSEP, SENSEN, VCM, IBIAS, VDD, VSS}

test stage-symbol-missing "a missing symbol is refused" -body {
    ::ammos::stage::symbol_pins [file join [makeDirectory empty] ota1.sym]
} -returnCodes error -match glob -result {resonator: symbol *ota1.sym is missing; the schematic step writes it}

cleanupTests
