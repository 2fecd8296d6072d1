# Kit unit sweep

namespace eval ::ammos::units {
    variable home [file normalize [file join [file dirname [info script]] .. .. ..]]
    variable table [file join $home kit sg13g2 units.tcl]
    variable jobs 2
    variable tolerance 1e-4

    # Corner name, resistor and capacitor sections, temperature in C
    variable corners {
        tt      res_typ cap_typ  27
        ss_cold res_wcs cap_wcs -40
        ss_hot  res_wcs cap_wcs  85
        ff_cold res_bcs cap_bcs -40
        ff_hot  res_bcs cap_bcs  85
        sf      res_typ cap_typ  27
        fs      res_typ cap_typ  27
    }

    # Device, width, the two fitted lengths and the checked one, in um. rppd is
    # swept at the widths that are drawn: 0.5 um for R1, R3, R4 and OA1's Rz,
    # and 2 um for Ri.
    variable resistors {
        rhigh 0.5 {10 200 50}
        rhigh 1   {10 200 50}
        rhigh 2   {10 200 50}
        rppd  0.5 {5 40 20}
        rppd  2   {10 200 50}
    }

    # Capacitor sizes W x L in um, the first two fitted
    variable capacitors {{10 10} {30 30} {20 20} {5 40}}
}

# Print progress at once, also into a pipe
proc ::ammos::units::say {text} {
    puts $text
    flush stdout
}

proc ::ammos::units::models {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "unit sweep: PDK_ROOT is not set"
    }
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    foreach file {cornerRES.lib cornerCAP.lib} {
        if {![file readable [file join $models $file]]} {
            error "unit sweep: cannot read [file join $models $file]"
        }
    }
    return $models
}

proc ::ammos::units::conditions {corner} {
    variable corners
    foreach {name res cap temp} $corners {
        if {$name eq $corner} {
            return [list $res $cap $temp]
        }
    }
    error "unit sweep: unknown corner '$corner'"
}

# Write the deck of one resistor: 0.1 V across one instance for its
# resistance, and both terminals of a second instance driven together at
# 10 kHz, body at ground, for its body capacitance
proc ::ammos::units::resistor_deck {corner device width length} {
    lassign [conditions $corner] res cap temp
    set models [models]
    set size "w=${width}e-6 l=${length}e-6 m=1 b=0"
    return [join [list \
        "$device w $width um l $length um at $corner" \
        ".lib [file join $models cornerRES.lib] $res" \
        ".temp $temp" \
        "vdrive a 0 0.1" \
        "xr a 0 0 $device $size" \
        "vbody b 0 dc 0 ac 1" \
        "xb b b 0 $device $size" \
        ".control" \
        "set num_threads=1" \
        "set numdgt=12" \
        "op" \
        "let resistance = 0.1 / (-i(vdrive))" \
        "print resistance" \
        "ac lin 1 10e3 10e3" \
        "let body = -imag(i(vbody)) / (2 * pi * real(frequency))" \
        "print body" \
        ".endc" \
        ".end" ""] \n]
}

# Write the deck of one capacitor, measured from its current at 10 kHz
proc ::ammos::units::capacitor_deck {corner width length} {
    lassign [conditions $corner] res cap temp
    set models [models]
    return [join [list \
        "cap_cmim w $width um l $length um at $corner" \
        ".lib [file join $models cornerCAP.lib] $cap" \
        ".temp $temp" \
        "vdrive a 0 dc 0 ac 1" \
        "xc a 0 cap_cmim w=${width}e-6 l=${length}e-6" \
        ".ac lin 1 10e3 10e3" \
        ".control" \
        "set num_threads=1" \
        "set numdgt=12" \
        "run" \
        "let capacitance = -imag(i(vdrive)) / (2 * pi * real(frequency))" \
        "print capacitance" \
        ".endc" \
        ".end" ""] \n]
}

# Read the printed value; any error or warning line fails the run
proc ::ammos::units::parse {output name} {
    set value {}
    foreach line [split $output \n] {
        if {[regexp -nocase {error|warning} $line]} {
            error "ngspice reported: [string trim $line]"
        }
        if {[regexp "^$name = (\\S+)\$" [string trim $line] -> number]} {
            set value $number
        }
    }
    if {![string is double -strict $value] || $value <= 0} {
        error "no positive value of $name in the ngspice output"
    }
    return $value
}

# Fit a straight line through two points and check a third
proc ::ammos::units::line {x1 y1 x2 y2 x3 y3} {
    variable tolerance
    set slope [expr {($y2 - $y1) / ($x2 - $x1)}]
    set offset [expr {$y1 - $slope * $x1}]
    if {$slope <= 0} {
        error "fitted slope $slope is not positive"
    }
    set error [expr {abs($slope * $x3 + $offset - $y3) / $y3}]
    if {$error > $tolerance} {
        error [format "third point off the line by %.3g (allowed %g)" $error $tolerance]
    }
    return [list $slope $offset]
}

# Fit C = area W L + perimeter 2 (W + L) to two sizes and check the rest
proc ::ammos::units::plane {sizes values} {
    variable tolerance
    lassign [lindex $sizes 0] w1 l1
    lassign [lindex $sizes 1] w2 l2
    lassign $values c1 c2
    set a1 [expr {$w1 * $l1}]
    set p1 [expr {2.0 * ($w1 + $l1)}]
    set a2 [expr {$w2 * $l2}]
    set p2 [expr {2.0 * ($w2 + $l2)}]
    set det [expr {$a1 * $p2 - $a2 * $p1}]
    if {$det == 0} {
        error "the two fitted sizes have the same shape"
    }
    set area [expr {($c1 * $p2 - $c2 * $p1) / $det}]
    set perimeter [expr {($a1 * $c2 - $a2 * $c1) / $det}]
    if {$area <= 0} {
        error "fitted area capacitance is not positive"
    }
    foreach size [lrange $sizes 2 end] value [lrange $values 2 end] {
        lassign $size w l
        set error [expr {abs($area * $w * $l + $perimeter * 2.0 * ($w + $l) - $value) / $value}]
        if {$error > $tolerance} {
            error [format "size %g x %g um off the fit by %.3g (allowed %g)" [expr {$w * 1e6}] [expr {$l * 1e6}] $error $tolerance]
        }
    }
    return [list $area $perimeter]
}

# List every run as name, corner, kind and its arguments
proc ::ammos::units::runs {} {
    variable corners
    variable resistors
    variable capacitors
    set runs {}
    foreach {corner res cap temp} $corners {
        foreach {device width lengths} $resistors {
            foreach length $lengths {
                lappend runs [list ${corner}_${device}_w${width}_l$length $corner resistor $device $width $length]
            }
        }
        foreach size $capacitors {
            lassign $size width length
            lappend runs [list ${corner}_cap_cmim_w${width}_l$length $corner capacitor cap_cmim $width $length]
        }
    }
    return $runs
}

# Start one ngspice run in its own folder
proc ::ammos::units::start {folder run} {
    global env
    variable running
    variable output
    lassign $run name corner kind device width length
    set here [file join $folder $name]
    file delete -force $here
    file mkdir $here
    file copy [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $here
    if {$kind eq "resistor"} {
        set deck [resistor_deck $corner $device $width $length]
    } else {
        set deck [capacitor_deck $corner $width $length]
    }
    set channel [open [file join $here deck.sp] w]
    puts -nonewline $channel $deck
    close $channel

    # Start ngspice inside the run folder, because it reads .spiceinit from there
    set before [pwd]
    cd $here
    try {
        set pipe [open [list | ngspice -b deck.sp 2>@1] r]
    } finally {
        cd $before
    }
    fconfigure $pipe -blocking 0
    dict set running $pipe $run
    set output($pipe) ""
    fileevent $pipe readable [list ::ammos::units::collect $folder $pipe]
}

# Record a crash in the handler as a failed run, so the sweep never waits on it
proc ::ammos::units::collect {folder pipe} {
    variable running
    variable failures
    if {[catch {gather $folder $pipe} message]} {
        lappend failures "[lindex [dict get $running $pipe] 0]: $message"
        dict unset running $pipe
        catch {close $pipe}
    }
}

# Gather output; at the end record the value or the failure
proc ::ammos::units::gather {folder pipe} {
    variable running
    variable output
    variable results
    variable failures
    append output($pipe) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    set text $output($pipe)
    unset output($pipe)
    lassign [dict get $running $pipe] name corner kind
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message]
    dict unset running $pipe

    set channel [open [file join $folder $name ngspice.log] w]
    puts -nonewline $channel $text
    close $channel

    set quantities [expr {$kind eq "resistor" ? {resistance body} : {capacitance}}]
    if {$status} {
        lappend failures "$name: ngspice failed: [lindex [split [string trim $message] \n] end]"
        return
    }
    foreach quantity $quantities {
        if {[catch {parse $text $quantity} value]} {
            lappend failures "$name: $value"
            return
        }
        dict set results $name $quantity $value
    }
}

# Run every deck, at most two ngspice at a time
proc ::ammos::units::run_all {folder} {
    variable jobs
    variable running [dict create]
    variable output
    array unset output
    variable results [dict create]
    variable failures {}
    global env
    if {[auto_execok ngspice] eq ""} {
        error "unit sweep: ngspice is not on the PATH"
    }
    set env(PDK) ihp-sg13g2
    set env(OMP_NUM_THREADS) 1
    models

    set queue [runs]
    set total [llength $queue]
    set done 0
    set report 15
    while {[llength $queue] > 0 || [dict size $running] > 0} {
        while {[llength $queue] > 0 && [dict size $running] < $jobs} {
            start $folder [lindex $queue 0]
            set queue [lrange $queue 1 end]
        }
        set before [dict size $running]
        while {[dict size $running] == $before} {
            vwait ::ammos::units::running
        }
        incr done [expr {$before - [dict size $running]}]
        if {$done >= $report || $done == $total} {
            say "unit sweep: $done of $total runs done"
            incr report 15
        }
    }
    if {[llength $failures] > 0} {
        error "unit sweep: [llength $failures] runs failed:\n[join $failures \n]"
    }
    return $results
}

# Look up one measured quantity of a run
proc ::ammos::units::result {results name quantity} {
    if {![dict exists $results $name $quantity]} {
        error "unit sweep: no $quantity result for $name"
    }
    return [dict get $results $name $quantity]
}

# Turn the run results into table lines
proc ::ammos::units::fit {results} {
    variable corners
    variable resistors
    variable capacitors
    set lines {}
    foreach {corner res cap temp} $corners {
        foreach {device width lengths} $resistors {
            set fitted {}
            foreach quantity {resistance body} {
                # Fit in SI units, lengths in metres
                set points {}
                foreach length $lengths {
                    lappend points [expr {$length * 1e-6}] \
                        [result $results ${corner}_${device}_w${width}_l$length $quantity]
                }
                if {[catch {line {*}$points} line]} {
                    error "unit sweep: $corner $device w $width um $quantity: $line"
                }
                lappend fitted {*}$line
            }
            lassign $fitted rate ends body_rate body_ends
            lappend lines [format "%-8s %-8s %-7s %.10g %.10g %.10g %.10g" \
                $corner $device ${width}e-6 $rate $ends $body_rate $body_ends]
        }

        set sizes {}
        set values {}
        foreach size $capacitors {
            lassign $size width length
            lappend sizes [list [expr {$width * 1e-6}] [expr {$length * 1e-6}]]
            lappend values [result $results ${corner}_cap_cmim_w${width}_l$length capacitance]
        }
        if {[catch {plane $sizes $values} fitted]} {
            error "unit sweep: $corner cap_cmim: $fitted"
        }
        lassign $fitted area perimeter
        lappend lines [format "%-8s %-8s %.10g %.10g" $corner cap_cmim $area $perimeter]
    }
    return $lines
}

proc ::ammos::units::write {path lines} {
    variable corners
    set header [list \
        "# Written by Ammos' unit sweep; `make units` rebuilds it (tclsh kit/sg13g2/units/sweep.tcl)" \
        "# Resistors: corner, device, width (m), rate (Ohm/m), ends (Ohm), body rate (F/m), body ends (F)," \
        "#   with R(L) = rate L + ends and the body capacitance of one instance Cb(L) = body_rate L + body_ends," \
        "#   half of Cb at each terminal" \
        "# cap_cmim: corner, area (F/m2), perimeter (F/m), with C(W, L) = area W L + perimeter 2 (W + L)" \
        "# Resistance from ngspice .op at 0.1 V, body capacitance from the .ac current at 10 kHz with both" \
        "#   terminals driven and the body grounded, capacitors from the .ac current at 10 kHz" \
        "# Corners (resistor and capacitor sections of the kit, temperature):"]
    foreach {corner res cap temp} $corners {
        lappend header [format "#   %-8s %s %s %s C" $corner $res $cap $temp]
    }
    set partial $path.partial
    set channel [open $partial w]
    puts $channel [join [concat $header $lines] \n]
    close $channel
    file rename -force $partial $path
}

proc ::ammos::units::main {arguments} {
    variable home
    variable table
    set output $table
    set folder [file join $home build units]
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -output {
                set arguments [lassign $arguments output]
            }
            default {
                if {[string index $word 0] eq "-"} {
                    error "usage: tclsh kit/sg13g2/units/sweep.tcl ?-output TABLE? ?RUN_FOLDER?"
                }
                set folder $word
            }
        }
    }
    set folder [file normalize $folder]
    set output [file normalize $output]
    file mkdir $folder

    set start [clock milliseconds]
    say "unit sweep: [llength [runs]] runs under $folder"
    set results [run_all $folder]
    say "unit sweep: fitting rates, ends, body capacitances and capacitances"
    set lines [fit $results]
    write $output $lines
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    say "unit sweep: wrote $output in [format %.1f $seconds] s"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::ammos::units::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
