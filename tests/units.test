# Kit unit table tests
package require tcltest 2.5
namespace import ::tcltest::*

set home [file normalize [file join [file dirname [info script]] ..]]
set units [file join $home kit sg13g2 units.tcl]
set sweep [file join $home kit sg13g2 units sweep.tcl]
source $sweep

# Corners as the specification defines them
set conditions {
    tt      {res_typ cap_typ 27}
    ss_cold {res_wcs cap_wcs -40}
    ss_hot  {res_wcs cap_wcs 85}
    ff_cold {res_bcs cap_bcs -40}
    ff_hot  {res_bcs cap_bcs 85}
}

# Look up a table line by corner, device and width
proc entry {corner device {width {}}} {
    set channel [open $::units r]
    set lines [split [read $channel] \n]
    close $channel
    foreach line $lines {
        if {[string index $line 0] eq "#" || [llength $line] < 4} continue
        if {[lindex $line 0] eq $corner && [lindex $line 1] eq $device
            && ($width eq "" || [lindex $line 2] == $width)} {
            return [lrange $line 2 end]
        }
    }
    error "units.tcl has no entry $corner $device $width"
}

proc table_resistance {corner device width length} {
    lassign [entry $corner $device $width] width rate ends
    return [expr {$rate * $length + $ends}]
}

proc table_body {corner device width length} {
    lassign [entry $corner $device $width] width rate ends body_rate body_ends
    return [expr {$body_rate * $length + $body_ends}]
}

proc table_capacitance {corner width length} {
    lassign [entry $corner cap_cmim] area perimeter
    return [expr {$area * $width * $length + $perimeter * 2.0 * ($width + $length)}]
}

# Run one deck in its own folder and return the printed value
proc run_deck {name deck quantity} {
    global env
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set folder [makeDirectory units_$name]
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel $deck
    close $channel
    set here [pwd]
    set saved {}
    foreach {key value} {PDK ihp-sg13g2 OMP_NUM_THREADS 1} {
        if {[info exists env($key)]} {
            lappend saved $key $env($key)
        }
        set env($key) $value
    }
    cd $folder
    try {
        set output [exec ngspice -b deck.sp 2>@1]
    } finally {
        cd $here
        unset env(PDK) env(OMP_NUM_THREADS)
        foreach {key value} $saved {
            set env($key) $value
        }
    }
    if {![regexp -line "^$quantity = (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
        error "no value of $quantity in the ngspice output of $name"
    }
    return $value
}

proc models {} {
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
}

# Force 1 uA through a resistor and read its voltage
proc measure_resistor {name corner device width length} {
    lassign [dict get $::conditions $corner] res cap temp
    set deck [join [list \
        "$device $width x $length m at $corner" \
        ".lib [file join [models] cornerRES.lib] $res" \
        ".temp $temp" \
        "iforce 0 a 1e-6" \
        "xr a 0 0 $device w=$width l=$length m=1 b=0" \
        ".control" "set num_threads=1" "set numdgt=12" "op" \
        "let ohms = v(a) / 1e-6" "print ohms" ".endc" ".end"] \n]
    return [run_deck $name $deck ohms]
}

# Read a capacitor's current magnitude at 1 kHz
proc measure_capacitor {name corner width length} {
    lassign [dict get $::conditions $corner] res cap temp
    set deck [join [list \
        "cap_cmim $width x $length m at $corner" \
        ".lib [file join [models] cornerCAP.lib] $cap" \
        ".temp $temp" \
        "vdrive a 0 dc 0 ac 1" \
        "xc a 0 cap_cmim w=$width l=$length" \
        ".ac lin 1 1e3 1e3" \
        ".control" "set num_threads=1" "set numdgt=12" "run" \
        "let farads = abs(i(vdrive)) / (2 * pi * 1e3)" "print farads" ".endc" ".end"] \n]
    return [run_deck $name $deck farads]
}

# Drive the body at 1 kHz with both terminals grounded and read its current
proc measure_body {name corner device width length} {
    lassign [dict get $::conditions $corner] res cap temp
    set deck [join [list \
        "$device body $width x $length m at $corner" \
        ".lib [file join [models] cornerRES.lib] $res" \
        ".temp $temp" \
        "vdrive bn 0 dc 0 ac 1" \
        "xr 0 0 bn $device w=$width l=$length m=1 b=0" \
        ".ac lin 1 1e3 1e3" \
        ".control" "set num_threads=1" "set numdgt=12" "run" \
        "let farads = abs(i(vdrive)) / (2 * pi * 1e3)" "print farads" ".endc" ".end"] \n]
    return [run_deck $name $deck farads]
}

# Relative difference between the table and a fresh run, printed
proc compare {label table measured} {
    set difference [expr {$table / $measured - 1.0}]
    puts [format "%-34s table %-12.6g ngspice %-12.6g %+.4f %%" $label $table $measured [expr {100.0 * $difference}]]
    return [expr {abs($difference) <= 0.005}]
}

# Table against fresh ngspice runs, at sizes the sweep did not run
foreach {name corner device width length} {
    rhigh_1u_tt      tt      rhigh 1e-6   37.5e-6
    rhigh_2u_tt      tt      rhigh 2e-6   120e-6
    rhigh_0.5u_ffhot ff_hot  rhigh 0.5e-6 75e-6
    rhigh_1u_ffhot   ff_hot  rhigh 1e-6   150e-6
    rhigh_2u_sscold  ss_cold rhigh 2e-6   66.725e-6
    rppd_0.5u_tt     tt      rppd  0.5e-6 20e-6
    rppd_0.5u_sscold ss_cold rppd  0.5e-6 12.5e-6
    rppd_0.5u_sshot  ss_hot  rppd  0.5e-6 99.9e-6
    rppd_0.5u_ffcold ff_cold rppd  0.5e-6 98.37e-6
    rppd_2u_tt       tt      rppd  2e-6   91.32e-6
    rppd_2u_sshot    ss_hot  rppd  2e-6   150e-6
    rppd_2u_ffcold   ff_cold rppd  2e-6   37.5e-6
} {
    test units-$name "$device $width x $length m at $corner within 0.5 % of ngspice" -body {
        compare "$device $width x $length at $corner" \
            [table_resistance $corner $device $width $length] \
            [measure_resistor $name $corner $device $width $length]
    } -result 1
}

foreach {name corner width length} {
    cmim_unit_sscold  ss_cold 20e-6   20e-6
    cmim_rect_sscold  ss_cold 15e-6   25e-6
    cmim_small_ffhot  ff_hot  2.5e-6  4e-6
    cmim_unit_tt      tt      19.74e-6 20.58e-6
} {
    test units-$name "cap_cmim $width x $length m at $corner within 0.5 % of ngspice" -body {
        compare "cap_cmim $width x $length at $corner" \
            [table_capacitance $corner $width $length] \
            [measure_capacitor $name $corner $width $length]
    } -result 1
}

foreach {name corner device width length} {
    body_rppd_0.5u_tt     tt      rppd  0.5e-6 99.9e-6
    body_rppd_0.5u_ffhot  ff_hot  rppd  0.5e-6 1.5e-6
    body_rppd_2u_sshot    ss_hot  rppd  2e-6   91.32e-6
    body_rhigh_1u_sscold  ss_cold rhigh 1e-6   37.5e-6
    body_rhigh_0.5u_ffcold ff_cold rhigh 0.5e-6 150e-6
} {
    test units-$name "$device body capacitance $width x $length m at $corner within 0.5 % of ngspice" -body {
        compare "$device body $width x $length at $corner" \
            [table_body $corner $device $width $length] \
            [measure_body $name $corner $device $width $length]
    } -result 1
}

# The model narrows the body by 0.08 um and adds end resistance
test units-rhigh-162k "a 0.5 x 50 um rhigh unit is 162.2 kOhm at tt in the table" -body {
    format %.1f [expr {[table_resistance tt rhigh 0.5e-6 50e-6] / 1e3}]
} -result 162.2

test units-first-line "the table says what wrote it and how to rebuild it" -body {
    set channel [open $units r]
    set first [gets $channel]
    close $channel
    list [string match "# Written by Ammos' unit sweep*" $first] [string match {*`make units`*} $first]
} -result {1 1}

# Failures of the test's own runner
test units-no-ngspice "a missing ngspice fails the measurement" -body {
    set path $env(PATH)
    set env(PATH) [makeDirectory empty_path]
    try {
        set status [catch {measure_resistor no_ngspice tt rhigh 1e-6 10e-6} message]
    } finally {
        set env(PATH) $path
    }
    list $status $message
} -match glob -result {1 *ngspice*}

test units-ngspice-fails "a deck that ngspice rejects fails the measurement" -body {
    catch {run_deck broken "broken deck\n.lib nowhere.lib res_typ\n.end" ohms} message
    expr {$message ne "" && ![string is double $message]}
} -result 1

# Sweep parts: result parsing and the fits' checks
test units-sweep-parse "the sweep reads a printed value" -body {
    ::ammos::units::parse "Note: done\nresistance = 1.622247883910e+05\n" resistance
} -result 1.622247883910e+05

test units-sweep-parse-missing "output without the value fails" -body {
    catch {::ammos::units::parse "Note: done\n" resistance} message
    set message
} -result {no positive value of resistance in the ngspice output}

test units-sweep-parse-garbled "a garbled value fails" -body {
    catch {::ammos::units::parse "resistance = 1.6e+0x\n" resistance} message
    set message
} -result {no positive value of resistance in the ngspice output}

test units-sweep-parse-error "an error line fails even with a value" -body {
    catch {::ammos::units::parse "Error: unknown parameter ww\ncapacitance = 6e-13\n" capacitance} message
    set message
} -result {ngspice reported: Error: unknown parameter ww}

test units-sweep-parse-body "the sweep reads resistance and body capacitance from one output" -body {
    set output "resistance = 5.074525000000e+04\nbody = 9.505000000000e-15\n"
    list [::ammos::units::parse $output resistance] [::ammos::units::parse $output body]
} -result {5.074525000000e+04 9.505000000000e-15}

test units-sweep-parse-body-missing "a resistor output without the body capacitance fails" -body {
    catch {::ammos::units::parse "resistance = 5.074525000000e+04\n" body} message
    set message
} -result {no positive value of body in the ngspice output}

test units-sweep-fit-missing-body "a run without its body capacitance fails the fit" -body {
    set results [dict create]
    foreach run [::ammos::units::runs] {
        lassign $run name corner kind device width length
        set width [expr {$width * 1e-6}]
        set length [expr {$length * 1e-6}]
        if {$kind eq "resistor"} {
            dict set results $name resistance [expr {1e9 * $length + 100.0}]
            dict set results $name body [expr {1e-10 * $length + 1e-16}]
        } else {
            dict set results $name capacitance [expr {1.5e-3 * $width * $length + 4e-11 * 2.0 * ($width + $length)}]
        }
    }
    dict unset results tt_rppd_w0.5_l20 body
    catch {::ammos::units::fit $results} message
    set message
} -result {unit sweep: no body result for tt_rppd_w0.5_l20}

test units-sweep-line "the line fit returns rate and ends" -body {
    lassign [::ammos::units::line 10e-6 2e4 200e-6 2.1e5 50e-6 6e4] rate ends
    list [format %.6g $rate] [format %.6g $ends]
} -result {1e+09 10000}

test units-sweep-line-flat "a line that does not rise fails" -body {
    catch {::ammos::units::line 1.0 2.0 2.0 2.0 3.0 2.0} message
    set message
} -result {fitted slope 0.0 is not positive}

test units-sweep-line-inside "a third point 0.009 % off the line passes" -body {
    llength [::ammos::units::line 1.0 1.0 2.0 2.0 3.0 [expr {3.0 / 1.00009}]]
} -result 2

test units-sweep-line-outside "a third point 0.011 % off the line fails" -body {
    catch {::ammos::units::line 1.0 1.0 2.0 2.0 3.0 [expr {3.0 / 1.00011}]} message
    set message
} -match glob -result {third point off the line by 0.00011 (allowed 0.0001)}

test units-sweep-plane "the capacitor fit recovers area and perimeter" -body {
    set sizes {{10e-6 10e-6} {30e-6 30e-6} {5e-6 40e-6}}
    set values {}
    foreach size $sizes {
        lassign $size w l
        lappend values [expr {1.5e-3 * $w * $l + 4e-11 * 2 * ($w + $l)}]
    }
    lassign [::ammos::units::plane $sizes $values] area perimeter
    list [format %.6g $area] [format %.6g $perimeter]
} -result {0.0015 4e-11}

test units-sweep-plane-outside "a size off the capacitor fit by 0.011 % fails" -body {
    set values [list 1.516e-13 1.3548e-12 [expr {(1.5e-3 * 200e-12 + 4e-11 * 90e-6) * 1.00011}]]
    catch {::ammos::units::plane {{10e-6 10e-6} {30e-6 30e-6} {5e-6 40e-6}} $values} message
    set message
} -match glob -result {size 5 x 40 um off the fit by 0.00011 (allowed 0.0001)}

test units-sweep-no-ngspice "the sweep without ngspice fails and writes no table" -body {
    set output [file join [temporaryDirectory] sweep_units.tcl]
    file delete $output
    set path $env(PATH)
    set env(PATH) [makeDirectory empty_path]
    try {
        set status [catch {exec [info nameofexecutable] $sweep -output $output [makeDirectory sweep_runs] 2>@1} message]
    } finally {
        set env(PATH) $path
    }
    list $status [file exists $output] [string match "*ngspice is not on the PATH*" $message]
} -result {1 0 1}

cleanupTests
