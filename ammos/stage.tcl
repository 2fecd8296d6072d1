# Resonator stage cell

namespace eval ::ammos::stage {
    variable source [file normalize [info script]]

    # Wall-clock bound on one Magic run, in seconds
    variable limit 300

    variable stamp 1

    variable ports {{INP in} {INN in} SUMP SUMN OUTP OUTN VCM IBIAS VDD VSS}

    # Subcells with their pins and the stage's nets. ota1's INP is the N side's
    # virtual ground, and its sense inputs are joined to the outputs here.
    variable instances {
        xota1 {ota1 {INP SUMN INN SUMP OUTP OUTP OUTN OUTN SENSEP OUTP SENSEN OUTN
                     VCM VCM IBIAS IBIAS VDD VDD VSS VSS}}
        xresnet {resnet {INP INP INN INN SUMP SUMP SUMN SUMN OUTP OUTP OUTN OUTN VSS VSS}}
    }

    # Signal routes of each side, inner column first: ota1 pins, then the
    # resnet collector they reach
    variable routes {
        left  {{{OUTP SENSEP} OUTP} {{INP} SUMN}}
        right {{{OUTN SENSEN} OUTN} {{INN} SUMP}}
    }

    # Drawing rules in um, on the 5 nm grid
    variable rule {
        gap          4.0
        wire         0.4
        jog_first    1.0
        jog_pitch    1.0
        column_clear 1.0
        column_pitch 1.0
        end_inset    0.5
        label_reach  0.5
        supply_via   1.0
    }
}

proc ::ammos::stage::rule {name} {
    variable rule
    return [dict get $rule $name]
}

proc ::ammos::stage::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc ::ammos::stage::fail {message} {
    return -code error -level 2 -errorcode {AMMOS STAGE} "resonator: $message"
}

proc ::ammos::stage::rect {layer x1 y1 x2 y2} {
    return [list $layer [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]]
}

# Schematic ------------------------------------------------------------------

# Pins of a built symbol: name x y, in pin order
proc ::ammos::stage::symbol_pins {path} {
    if {![file readable $path]} {
        fail "symbol $path is missing; the schematic step writes it"
    }
    set pins {}
    foreach {- x1 y1 x2 y2 pin} [regexp -all -inline -line \
            {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)} [::ammos::schematic::read_text $path]] {
        lappend pins $pin [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
    }
    if {![llength $pins]} {
        fail "symbol $path has no pins"
    }
    return $pins
}

proc ::ammos::stage::sheet {dir} {
    variable instances
    variable ports
    set lines [list [::ammos::schematic::header resonator schematic] "K {}" "V {}" "S {}" "E {}"]
    lappend lines "T {resonator} -380 -260 0 0 0.6 0.6 {}"

    # Place the ports
    set index 0
    foreach {name direction} [::ammos::schematic::port_list $ports] {
        set pin [dict get {in ipin out opin inout iopin} $direction]
        lappend lines "C {$pin.sym} -300 [expr {$index * 40}] 0 0 {name=p[incr index] lab=$name}"
    }

    # Place the subcells side by side and label every pin
    set x 0
    set labels 0
    dict for {name spec} $instances {
        lassign $spec cell nets
        set pins [symbol_pins [file join $dir $cell.sym]]
        set names {}
        foreach {pin px py} $pins {
            lappend names $pin
        }
        if {[lsort $names] ne [lsort [dict keys $nets]]} {
            fail "$cell.sym has the pins [join $names {, }], the stage wires [join [dict keys $nets] {, }]"
        }
        lappend lines "C {$cell.sym} $x 0 0 0 {name=$name}"
        foreach {pin px py} $pins {
            set dx [expr {$px < 0 ? -20 : 20}]
            lappend lines {*}[::ammos::schematic::label [expr {$x + $px - $dx}] $py $dx 0 \
                [dict get $nets $pin] [incr labels]]
        }
        incr x 400
    }
    return "[join $lines \n]\n"
}

proc ::ammos::stage::write_schematic {dir} {
    variable ports
    set text [sheet $dir]
    ::ammos::schematic::write_text [file join $dir resonator.sch] $text
    ::ammos::schematic::write_text [file join $dir resonator.sym] \
        [::ammos::schematic::symbol resonator [::ammos::schematic::port_list $ports]]
    set path [::ammos::schematic::netlist resonator $dir]

    # Name the subcells' sheets without their folder, which is a temporary one
    set text [::ammos::schematic::read_text $path]
    regsub -all -line {^(\*\* s(?:ym|ch)_path: ).*/([^/]+)$} $text {\1\2} text
    ::ammos::schematic::write_text $path $text
    return $path
}

# Layout plan ----------------------------------------------------------------

# Labels of a .mag file as {name layer x1 y1 x2 y2} in um, and its paint as {layer x1 y1 x2 y2}
proc ::ammos::stage::read_mag {path} {
    if {![file readable $path]} {
        fail "cannot read $path; the layout step writes it"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    if {[lsearch -exact $lines "magscale 1 2"] < 0} {
        fail "$path does not say magscale 1 2"
    }
    set labels {}
    set paint {}
    set layer ""
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            if {$layer ni {checkpaint labels properties end}} {
                lappend paint [list $layer {*}[lmap v [list $x1 $y1 $x2 $y2] {snap [expr {$v * 0.005}]}]]
            }
        } elseif {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> on x1 y1 x2 y2 name]} {
            lappend labels [list $name $on {*}[lmap v [list $x1 $y1 $x2 $y2] {snap [expr {$v * 0.005}]}]]
        }
    }
    if {![llength $labels]} {
        fail "$path has no port labels"
    }
    return [dict create labels $labels paint $paint]
}

# ota1's pins as NAME {left RECT right RECT}, and its top edge
proc ::ammos::stage::ota1_geometry {mag} {
    set pins [dict create]
    set top ""
    foreach label [dict get $mag labels] {
        lassign $label name layer x1 y1 x2 y2
        if {$layer ne "metal3"} {
            fail "ota1 pin $name is on $layer, not metal3"
        }
        set side [expr {$x2 <= 0 ? "left" : ($x1 >= 0 ? "right" : "")}]
        if {$side eq ""} {
            fail "ota1 pin $name straddles the axis"
        }
        dict set pins $name $side [list $x1 $y1 $x2 $y2]
        set top [expr {$top eq "" ? $y2 : max($top, $y2)}]
    }
    dict for {name sides} $pins {
        if {[dict size $sides] != 2 && $name ni {INP INN OUTP OUTN SENSEP SENSEN}} {
            fail "ota1 pin $name is not on both sides"
        }
    }
    return [dict create pins $pins top $top]
}

# resnet's collectors as NAME {y1 y2 left right}, its outline, bottom and centre
proc ::ammos::stage::resnet_geometry {mag} {
    set paint [dict get $mag paint]
    if {![llength $paint]} {
        fail "resnet has no paint"
    }
    set x1 [tcl::mathfunc::min {*}[lmap shape $paint {lindex $shape 1}]]
    set x2 [tcl::mathfunc::max {*}[lmap shape $paint {lindex $shape 3}]]
    set bottom [tcl::mathfunc::min {*}[lmap shape $paint {lindex $shape 2}]]
    set collectors [dict create]
    foreach label [dict get $mag labels] {
        lassign $label name layer lx1 ly1 lx2 ly2
        if {$layer ne "metal3"} {
            fail "resnet port $name is on $layer, not metal3"
        }

        # Follow the collector's Metal3 from the label to its far end
        set pieces {}
        foreach shape $paint {
            lassign $shape on sx1 sy1 sx2 sy2
            if {$on eq "metal3" && $sy1 >= $ly1 && $sy2 <= $ly2} {
                lappend pieces [list $sx1 $sx2]
            }
        }
        set right $lx2
        foreach piece [lsort -real -index 0 $pieces] {
            lassign $piece sx1 sx2
            if {$sx1 <= $right} {
                set right [snap [expr {max($right, $sx2)}]]
            }
        }
        dict set collectors $name [list $ly1 $ly2 $lx1 $right]
    }
    return [dict create collectors $collectors left $x1 right $x2 bottom $bottom \
        centre [expr {($x1 + $x2) / 2.0}]]
}

# Wire length of one route from its first pin's top centre to the collector via
proc ::ammos::stage::route_length {pin_x top jog column target end} {
    return [expr {($jog - $top) + abs($column - $pin_x) + abs($target - $jog) + abs($end - $column)}]
}

# Placement and top-level wiring of the stage
#
# resnet is centred over ota1's axis, a gap above ota1's pin edge. Each signal
# route rises from its pins to a jog on Metal4, climbs a Metal3 column outside
# both cells and enters its collector's end on Metal4. The routes of a mirrored
# pair are made equal in length by moving the shorter one's column outwards by
# half the difference, because the collectors of the two sides lie at different
# heights.
proc ::ammos::stage::plan {ota1 resnet} {
    variable routes
    set pins [dict get $ota1 pins]
    set top [dict get $ota1 top]
    set collectors [dict get $resnet collectors]
    foreach name {INP INN OUTP OUTN SENSEP SENSEN VCM IBIAS VDD VSS} {
        if {![dict exists $pins $name]} {
            fail "ota1 has no pin $name"
        }
    }
    foreach name {INP INN SUMP SUMN OUTP OUTN VSS} {
        if {![dict exists $collectors $name]} {
            fail "resnet has no port $name"
        }
    }

    # Place resnet
    set dx [expr {-[dict get $resnet centre]}]
    set dy [expr {$top + [rule gap] - [dict get $resnet bottom]}]
    set left [expr {[dict get $resnet left] + $dx}]
    set right [expr {[dict get $resnet right] + $dx}]
    set outer 0.0
    dict for {name sides} $pins {
        dict for {side box} $sides {
            set outer [expr {max($outer, abs([lindex $box 0]), abs([lindex $box 2]))}]
        }
    }
    set outer [expr {max($outer, -$left, $right)}]

    set half [expr {[rule wire] / 2.0}]
    set shapes {}
    set contacts {}
    set labels {}
    set lengths {}
    set column [expr {$outer + [rule column_clear]}]

    # Route the mirrored pairs, inner column first
    set count [llength [dict get $routes left]]
    for {set k 0} {$k < $count} {incr k} {
        set jog [expr {$top + [rule jog_first] + $k * [rule jog_pitch]}]
        set base {}
        foreach side {left right} {
            set sign [expr {$side eq "left" ? -1 : 1}]
            lassign [lindex [dict get $routes $side] $k] route_pins target
            lassign [dict get $collectors $target] ty1 ty2 cx1 cx2
            set height [expr {($ty1 + $ty2) / 2.0 + $dy}]
            set end [expr {$side eq "left" ? $cx1 + $dx + [rule end_inset] : $cx2 + $dx - [rule end_inset]}]
            set box [dict get $pins [lindex $route_pins 0] $side]
            set pin_x [expr {([lindex $box 0] + [lindex $box 2]) / 2.0}]
            dict set base $side [list $sign $route_pins $target $height $end $pin_x]
        }

        # Equal lengths for both sides
        set length {}
        foreach side {left right} {
            lassign [dict get $base $side] sign - - height end pin_x
            dict set length $side [route_length $pin_x $top $jog [expr {$sign * $column}] $height $end]
        }
        set excess [expr {[dict get $length right] - [dict get $length left]}]
        set reach [dict create left $column right $column]
        if {$excess > 0} {
            dict set reach left [snap [expr {$column + $excess / 2.0}]]
        } else {
            dict set reach right [snap [expr {$column - $excess / 2.0}]]
        }

        foreach side {left right} {
            lassign [dict get $base $side] sign route_pins target height end pin_x
            set x [expr {$sign * [dict get $reach $side]}]

            # Rise from every pin of the route to the jog
            set inner $x
            foreach name $route_pins {
                lassign [dict get $pins $name $side] px1 - px2 -
                set px [expr {($px1 + $px2) / 2.0}]
                lappend shapes [rect m3 [expr {$px - $half}] $top [expr {$px + $half}] [expr {$jog + $half}]]
                lappend contacts [rect via3 [expr {$px - $half}] [expr {$jog - $half}] [expr {$px + $half}] [expr {$jog + $half}]]
                if {abs($px) < abs($inner)} {
                    set inner $px
                }
            }

            # Jog out, climb the column and enter the collector
            lappend shapes [rect m4 $inner [expr {$jog - $half}] [expr {$x - $sign * $half}] [expr {$jog + $half}]]
            lappend contacts [rect via3 [expr {$x - $half}] [expr {$jog - $half}] [expr {$x + $half}] [expr {$jog + $half}]]
            lappend shapes [rect m3 [expr {$x - $half}] [expr {$jog - $half}] [expr {$x + $half}] [expr {$height + $half}]]
            lappend contacts [rect via3 [expr {$x - $half}] [expr {$height - $half}] [expr {$x + $half}] [expr {$height + $half}]]
            lappend shapes [rect m4 [expr {$x - $sign * $half}] [expr {$height - $half}] [expr {$end + $sign * $half}] [expr {$height + $half}]]
            lappend contacts [rect via3 [expr {$end - $half}] [expr {$height - $half}] [expr {$end + $half}] [expr {$height + $half}]]
            lappend labels [list $target [rect m4 [expr {$end - $half}] [expr {$height - $half}] [expr {$end + $half}] [expr {$height + $half}]]]

            dict lappend lengths $target [route_length $pin_x $top $jog $x $height $end]
        }
        set column [expr {max([dict get $reach left], [dict get $reach right]) + [rule column_pitch]}]
    }

    # Tie ota1's VSS on both sides to resnet's VSS collector on Metal2
    lassign [dict get $collectors VSS] vy1 vy2
    set vy1 [expr {$vy1 + $dy}]
    set vy2 [expr {$vy2 + $dy}]
    set via [rule supply_via]
    dict for {side box} [dict get $pins VSS] {
        lassign $box x1 - x2 -
        lappend shapes [rect m3 $x1 $top $x2 [expr {$top + $via}]]
        lappend contacts [rect via2 $x1 $top $x2 [expr {$top + $via}]]
        lappend shapes [rect m2 $x1 $top $x2 $vy2]

        # A pin beyond a narrower resnet reaches the collector's end on Metal2
        set cx1 [expr {max($x1, $left)}]
        set cx2 [expr {min($x2, $right)}]
        if {$cx2 - $cx1 < $via} {
            if {$side eq "left"} {
                set cx1 $left
                set cx2 [expr {$left + $via}]
            } else {
                set cx1 [expr {$right - $via}]
                set cx2 $right
            }
            lappend shapes [rect m2 [expr {min($x1, $cx1)}] $vy1 [expr {max($x2, $cx2)}] $vy2]
        }
        lappend contacts [rect via2 $cx1 $vy1 $cx2 $vy2]
    }

    # Label ota1's shared pins on both sides
    foreach name {VCM IBIAS VDD VSS} {
        dict for {side box} [dict get $pins $name] {
            lassign $box x1 - x2 -
            lappend labels [list $name [rect m3 $x1 $top $x2 [expr {$top + [rule label_reach]}]]]
        }
    }

    # Label the inputs at the outer ends of their collectors
    foreach {name side} {INP left INN right} {
        lassign [dict get $collectors $name] y1 y2 cx1 cx2
        if {$side eq "left"} {
            set x1 [expr {$cx1 + $dx}]
            set x2 [expr {$x1 + 2 * [rule end_inset]}]
        } else {
            set x2 [expr {$cx2 + $dx}]
            set x1 [expr {$x2 - 2 * [rule end_inset]}]
        }
        lappend labels [list $name [rect m3 $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}]]]
    }

    return [dict create offset [list [snap $dx] [snap $dy]] shapes $shapes contacts $contacts \
        labels $labels lengths $lengths]
}

# Drawing, inside Magic ------------------------------------------------------

proc ::ammos::stage::draw {plan dir} {
    variable stamp
    variable ports
    drc off
    units microns
    cd $dir
    path search [list $dir]

    # Note each subcell's outline in its own coordinates
    set outline {}
    foreach cell {ota1 resnet} {
        load $cell
        units microns
        select top cell
        dict set outline $cell [box values]
    }

    # Place ota1 in its own coordinates and resnet at the planned offset
    load resonator
    units microns
    lassign [dict get $plan offset] dx dy
    foreach {cell ox oy} [list ota1 0 0 resnet $dx $dy] {
        lassign [dict get $outline $cell] x1 y1
        set x [expr {$x1 + $ox}]
        set y [expr {$y1 + $oy}]
        box values $x $y $x $y
        getcell $cell
    }

    # Wires and labels
    foreach shape [concat [dict get $plan shapes] [dict get $plan contacts]] {
        lassign $shape layer x1 y1 x2 y2
        box values $x1 $y1 $x2 $y2
        paint $layer
    }
    set order {}
    foreach port $ports {
        lappend order [lindex $port 0]
    }
    foreach label [dict get $plan labels] {
        lassign $label net shape
        lassign $shape layer x1 y1 x2 y2
        box values $x1 $y1 $x2 $y2
        paint $layer
        label $net c $layer
        port make [expr {[lsearch -exact $order $net] + 1}]
    }
    cellname delete (UNNAMED)
    select clear

    # Stamp the new cell and write only it, so ota1 and resnet stay as built
    cellname timestamp resonator $stamp
    gds datestamp $stamp
    save resonator
    gds write [file join $dir resonator.gds]
}

# tclsh side -----------------------------------------------------------------

# Build resonator.mag and resonator.gds in dir from the built ota1 and resnet
proc ::ammos::stage::build {dir} {
    variable source
    variable limit
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {![file exists $rc]} {
        fail "no Magic startup file at $rc"
    }
    set dir [file normalize $dir]
    set plan [plan [ota1_geometry [read_mag [file join $dir ota1.mag]]] \
        [resnet_geometry [read_mag [file join $dir resnet.mag]]]]

    # Run Magic in an empty folder
    set gds [file join $dir resonator.gds]
    file delete -force $gds [file join $dir resonator.mag]
    set work [file join $dir resonator.magic]
    file delete -force $work
    file mkdir $work
    set out [open [file join $work draw.tcl] w]
    puts $out [list set source $source]
    puts $out [list set plan $plan]
    puts $out [list set dir $dir]
    puts $out {if {[catch {
    source $source
    ::ammos::stage::draw $plan $dir
} message]} {
    puts "ammos layout error: $message"
    puts $::errorInfo
}
quit -noprompt}
    close $out

    puts "resonator: drawing in Magic"
    set log [file join $dir resonator.magic.log]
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
    if {[regexp -line {^(?:Can't write|Must specify name|Error|Adjusting).*$} $text line]} {
        fail "Magic reported '$line' (log $log)"
    }
    if {![file exists $gds] || ![file exists [file join $dir resonator.mag]]} {
        fail "Magic wrote no GDS or no resonator.mag\n[string range $text end-2000 end]"
    }
    file delete -force $work

    # Name the build folder as . in the log, so equal builds leave equal logs
    ::ammos::schematic::write_text $log [string map [list $dir .] $text]

    # Drop the folder that Magic writes after each subcell, since it is the temporary build folder
    set mag [file join $dir resonator.mag]
    set text [::ammos::schematic::read_text $mag]
    regsub -all -line {^(use \S+ +\S+) \S+$} $text {\1} text
    ::ammos::schematic::write_text $mag $text

    # Add the resistor markers to the GDS, whose subcells Magic writes afresh
    set python python3
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        set python $::env(PYTHON_EXE)
    }
    set markers [file join [file dirname $source] markers.py]
    if {[catch {exec $python $markers $gds --resistors 2>@1} message]} {
        fail "marker step failed: $message"
    }
    dict for {net lengths} [dict get $plan lengths] {
        puts [format "resonator: %s wire %.3f um" $net [lindex $lengths 0]]
    }
    return $gds
}
