# Build flow tests
package require tcltest 2.5
namespace import ::tcltest::*

set home [file normalize [file join [file dirname [info script]] ..]]
set ammos [file join $home bin ammos]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set first_spec [file join $home specs mems_mic_20k.spec]
set first_build [file join $home [expr {[info exists env(AMMOS_BUILD)] ? $env(AMMOS_BUILD) : "build"}] mems_mic_20k]
source [file join $home ammos ammos.tcl]

proc ammos {root args} {
    set ::env(AMMOS_BUILD) $root
    try {
        exec tclsh $::ammos {*}$args 2>@1
    } finally {
        unset ::env(AMMOS_BUILD)
    }
}

# Copy of the first spec with one line replaced
proc variant {name pattern line} {
    set channel [open $::first_spec r]
    set text [read $channel]
    close $channel
    regsub -line $pattern $text $line text
    return [makeFile $text $name]
}

# Every file under a folder with its size and time
proc snapshot {folder} {
    set result {}
    set paths [concat [glob -nocomplain -directory $folder *] \
        [glob -nocomplain -directory $folder -types hidden *]]
    foreach path [lsort $paths] {
        if {[file tail $path] in {. ..}} continue
        lappend result [file tail $path] [file size $path] [file mtime $path]
        if {[file isdirectory $path]} {
            lappend result [snapshot $path]
        }
    }
    return $result
}

proc pair_area {gds} {
    exec $::python [file join $::home tests gate_area.py] $gds ota1_pair
}

# Steps that a run printed, in order
proc steps {log} {
    set result {}
    foreach {- step} [regexp -all -inline -line {^ammos: (\w+)$} $log] {
        lappend result $step
    }
    return $result
}

proc contents {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

# Files that differ between two folders, or that only one of them holds
proc differences {left right {prefix {}}} {
    set names {}
    foreach folder [list $left $right] {
        foreach path [concat [glob -nocomplain -directory $folder *] \
                [glob -nocomplain -directory $folder -types hidden *]] {
            if {[file tail $path] ni [list . .. {*}$names]} {
                lappend names [file tail $path]
            }
        }
    }
    set result {}
    foreach name [lsort $names] {
        set a [file join $left $name]
        set b [file join $right $name]
        if {[file isdirectory $a] && [file isdirectory $b]} {
            lappend result {*}[differences $a $b $prefix$name/]
        } elseif {![file isfile $a] || ![file isfile $b] || [contents $a] ne [contents $b]} {
            lappend result $prefix$name
        }
    }
    return $result
}

# Component value in a build's loopfilter.tcl
proc component {folder name} {
    set channel [open [file join $folder loopfilter.tcl] r]
    set text [read $channel]
    close $channel
    regexp -line {^components (.*)$} $text -> components
    return [dict get [lindex $components 0] $name]
}

# Process id that no longer runs
proc dead_pid {} {
    return [exec sh -c {echo $$}]
}

set root [makeDirectory build_root]

test build-twice "a changed spec value reaches the GDS and no folder nests" -body {
    ammos $root build [variant first.spec {^noise .*$} {noise {resistor 5.6e-6 total 8e-6}}]
    set before [pair_area [file join $root mems_mic_20k ota1.gds]]
    ammos $root build [variant looser.spec {^noise .*$} {noise {resistor 5.6e-6 total 8.2e-6}}]
    set after [pair_area [file join $root mems_mic_20k ota1.gds]]
    list [expr {$after < $before}] \
        [glob -nocomplain -directory [file join $root mems_mic_20k] -types d *] \
        [lsort [glob -nocomplain -tails -directory $root *]] \
        [lsort [glob -nocomplain -tails -directory $root -types hidden *]]
} -result [list 1 [file join $root mems_mic_20k benches] mems_mic_20k {. ..}]

test build-bad-spec "a refused spec leaves the build folder as it was" -body {
    set before [snapshot $root]
    set refused [catch {ammos $root build [file join $home tests cases spec noise_order.spec]}]
    foreach name {unknown_key missing_key not_a_number vdd_high duplicate_key g1_zero nokit} {
        incr refused [catch {ammos $root build [file join $home tests cases spec $name.spec]}]
    }
    list $refused [expr {[snapshot $root] eq $before}]
} -result {8 1}

test build-rerun-changed-spec "rerunning a step with a changed spec is refused" -body {
    catch {ammos $root build [variant other.spec {^noise .*$} {noise {resistor 5.6e-6 total 8.1e-6}}] size} message
    set message
} -match glob -result {*differs from the spec that * was built from*}

test build-rerun-step "rerunning a step on the same spec reruns it and every step after it" -body {
    steps [ammos $root build [variant looser.spec {^noise .*$} {noise {resistor 5.6e-6 total 8.2e-6}}] benches]
} -result {benches layout}

test build-rerun-steps "rerunning two steps starts at the earlier one" -body {
    steps [ammos $root build [variant looser.spec {^noise .*$} {noise {resistor 5.6e-6 total 8.2e-6}}] layout schematic]
} -result {schematic benches layout}

# A spec whose lower resistor noise changes Ri and R1 in the loop filter
set resistor_spec [variant resistor.spec {^noise .*$} {noise {resistor 5e-6 total 8e-6}}]
set fresh_root [makeDirectory fresh_root]
puts "build: fresh build of resistor.spec into $fresh_root"
ammos $fresh_root build $resistor_spec

test build-rerun-read "rerunning read on a changed spec rebuilds every file as a fresh build does" -body {
    set before [component [file join $root mems_mic_20k] R1]
    set log [ammos $root build $resistor_spec read]
    ammos $root build $resistor_spec benches
    set after [component [file join $root mems_mic_20k] R1]
    list [steps $log] [expr {$after < 0.9 * $before}] \
        [expr {$after == [component [file join $fresh_root mems_mic_20k] R1]}] \
        [differences [file join $root mems_mic_20k] [file join $fresh_root mems_mic_20k]]
} -result {{read loopfilter size predict schematic benches layout} 1 1 {}}

test build-reproducible "two builds of one spec write the same files, GDS and .mag included" -body {
    set second_root [makeDirectory second_root]
    ammos $second_root build $resistor_spec
    set files [glob -tails -directory [file join $second_root mems_mic_20k] *.gds *.mag]
    list [expr {[llength $files] > 2}] \
        [differences [file join $fresh_root mems_mic_20k] [file join $second_root mems_mic_20k]]
} -result {1 {}}

test build-netlist-path "the netlist names its schematic without a folder" -body {
    set channel [open [file join $root mems_mic_20k ota1.spice] r]
    set line [gets $channel]
    close $channel
    set line
} -result {** sch_path: ota1.sch}

test build-magic-log "Magic writes every cell it holds" -body {
    set log [contents [file join $root mems_mic_20k ota1.magic.log]]
    list [string match *UNNAMED* $log] [regexp {Can't write} $log]
} -result {0 0}

test build-resnet-drawn "resnet holds the drawn set in both builds, odd segment counts included" -body {
    set result {}
    foreach folder [list [file join $root mems_mic_20k] [file join $fresh_root mems_mic_20k]] {
        set channel [open [file join $folder loopfilter.tcl] r]
        regexp -line {^drawn (.*)$} [read $channel] -> line
        close $channel
        set drawn [lindex $line 0]
        lappend result [dict get $drawn R3 count] \
            [::ammos::resnet::audit [::ammos::resnet::survey $folder] $drawn]
    }
    set result
} -result {3 {} 3 {}}

test build-resonator-netlist "the resonator joins ota1 and resnet as the benches do, with both subcircuits inside" -body {
    set text [contents [file join $root mems_mic_20k resonator.spice]]
    list [regexp -all -line {^xota1 SUMN SUMP OUTP OUTN OUTP OUTN VCM IBIAS VDD VSS ota1$} $text] \
        [regexp -all -line {^xresnet INP INN SUMP SUMN OUTP OUTN VSS resnet$} $text] \
        [regexp -all -line {^\.subckt (?:resonator|ota1|resnet) } $text] \
        [regexp -all -line {^\*\* s(?:ym|ch)_path: .*/} $text]
} -result {1 1 3 0}

test build-resonator-layout "resnet sits centred over ota1, the mirrored routes are equal and no subcell names a folder" -body {
    set folder [file join $root mems_mic_20k]
    set ota1 [::ammos::stage::ota1_geometry [::ammos::stage::read_mag [file join $folder ota1.mag]]]
    set resnet [::ammos::stage::resnet_geometry [::ammos::stage::read_mag [file join $folder resnet.mag]]]
    set plan [::ammos::stage::plan $ota1 $resnet]
    lassign [dict get $plan offset] dx dy
    set lengths [dict get $plan lengths]
    set mag [contents [file join $folder resonator.mag]]
    list [expr {abs($dx + [dict get $resnet centre]) < 0.003}] \
        [expr {abs($dy + [dict get $resnet bottom] - [dict get $ota1 top] - 4.0) < 0.003}] \
        [expr {abs([dict get $lengths OUTP] - [dict get $lengths OUTN]) < 0.011}] \
        [expr {abs([dict get $lengths SUMP] - [dict get $lengths SUMN]) < 0.011}] \
        [regexp -all -line {^use (?:ota1|resnet) +\S+$} $mag] \
        [lsort -unique [lmap label [dict get $plan labels] {lindex $label 0}]]
} -result {1 1 1 1 2 {IBIAS INN INP OUTN OUTP SUMN SUMP VCM VDD VSS}}

test build-resnet-extraction "Magic's flat extraction of resnet leaves no note in the first chip's build and both test builds" -body {
    set result {}
    foreach folder [list $first_build [file join $root mems_mic_20k] [file join $fresh_root mems_mic_20k]] {
        lappend result [::ammos::resnet::extraction_notes [file join $folder resnet.extract.log]]
    }
    set result
} -result {{} {} {}}

test build-ota1-extraction "Magic's flat extraction of the first chip's ota1 leaves no note" -body {
    set folder [makeDirectory ota1_extraction]
    file copy -force [file join $first_build ota1.gds] $folder
    set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    ::ammos::resnet::extraction_notes [::ammos::resnet::extract $folder $rc ota1]
} -result {}

test build-stale-folders "a build deletes the temporary folders of processes that ended" -body {
    set dead [dead_pid]
    foreach name [list .mems_mic_20k.new.$dead .other_chip.old.$dead .mems_mic_20k.new.[pid]] {
        file mkdir [file join $root $name]
        close [open [file join $root $name spec.tcl] w]
    }
    set log [ammos $root build $resistor_spec layout]
    set left [lsort [glob -nocomplain -tails -directory $root -types hidden *]]
    file delete -force [file join $root .mems_mic_20k.new.[pid]]
    list [regexp "deleting .mems_mic_20k.new.$dead, left by process $dead" $log] \
        [regexp "deleting .other_chip.old.$dead" $log] $left
} -result [list 1 1 [list . .. .mems_mic_20k.new.[pid]]]

test build-unknown-step "an unknown step is refused" -body {
    catch {ammos $root build $first_spec nosuchstep} message
    set message
} -match glob -result {*unknown step 'nosuchstep'*}

cleanupTests
