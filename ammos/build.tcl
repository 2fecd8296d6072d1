# Build flow

namespace eval ::ammos::build {
    variable order {read loopfilter size predict schematic benches layout}
}

proc ::ammos::build::steps {} {
    variable order
    return $order
}

# Folder that holds build/CHIP, normally the project's build/
proc ::ammos::build::root {} {
    if {[info exists ::env(AMMOS_BUILD)] && $::env(AMMOS_BUILD) ne ""} {
        return [file normalize $::env(AMMOS_BUILD)]
    }
    return [file join $::ammos::home build]
}

# Run the flow for one spec file and return the finished folder
#
# The spec is read and checked before anything is written. Every step writes
# into a fresh folder beside build/CHIP, which replaces the old one only when
# all steps succeed. A later step reads what earlier steps wrote, so rerunning
# a step reruns every step after it, and a rerun from read starts empty.
proc ::ammos::build::run {specfile {only {}}} {
    variable order
    set first [llength $order]
    foreach step $only {
        set index [lsearch -exact $order $step]
        if {$index < 0} {
            error "unknown step '$step'; steps are [join $order {, }]"
        }
        set first [expr {min($first, $index)}]
    }
    if {![llength $only]} {
        set first 0
    }
    set steps [lrange $order $first end]
    set spec [::ammos::spec::read $specfile]
    set chip [dict get $spec chip]
    set final [file join [root] $chip]
    set fresh [file join [root] .$chip.new.[pid]]
    if {$first > 0 && ![file isdirectory $final]} {
        error "$final does not exist; build every step first"
    }

    # Rerun steps only on the spec the build was made from
    if {$first > 0} {
        set built [read_data [file join $final spec.tcl]]
        if {[::ammos::spec::format_spec $built] ne [::ammos::spec::format_spec $spec]} {
            error "$specfile differs from the spec that $final was built from; rerun the read step and every step after it"
        }
    }

    file mkdir [root]
    sweep [root]
    file delete -force $fresh
    if {$first > 0} {
        file copy $final $fresh
    } else {
        file mkdir $fresh
    }
    try {
        foreach step $steps {
            puts "ammos: $step"
            step_$step $fresh $spec
        }
        replace $fresh $final
    } on error {message options} {
        file delete -force $fresh
        return -options $options $message
    }
    return $final
}

# Delete the temporary folders of builds whose process no longer runs
#
# A build ended by a signal leaves its .CHIP.new.PID or .CHIP.old.PID behind.
# Without /proc a live build cannot be told from a dead one, so nothing is
# deleted then.
proc ::ammos::build::sweep {root} {
    if {![file isdirectory /proc/[pid]]} {
        return
    }
    foreach path [glob -nocomplain -directory $root -types {d hidden} .*] {
        if {![regexp {^\.[A-Za-z0-9_]+\.(?:new|old)\.([0-9]+)$} [file tail $path] -> owner]} {
            continue
        }
        if {![file isdirectory /proc/$owner]} {
            puts "ammos: deleting [file tail $path], left by process $owner"
            file delete -force $path
        }
    }
}

# Swap a new build into place
#
# file rename onto an existing folder moves the source inside it without an
# error, so the old folder is moved aside before the rename.
proc ::ammos::build::replace {fresh final} {
    set old [file join [file dirname $final] .[file tail $final].old.[pid]]
    file delete -force $old
    if {[file exists $final]} {
        file rename $final $old
    }
    file rename $fresh $final
    file delete -force $old
}

proc ::ammos::build::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
}

proc ::ammos::build::read_data {path} {
    if {![file readable $path]} {
        error "$path is missing; run the step that writes it first"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set data [dict create]
    foreach line [split $text \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![string is list $line] || [llength $line] != 2} {
            error "$path: cannot read line '$line'"
        }
        if {[dict exists $data [lindex $line 0]]} {
            error "$path: [lindex $line 0] is given twice"
        }
        dict set data {*}$line
    }
    return $data
}

proc ::ammos::build::header {what} {
    return "# Written by Ammos ($what); `make` rebuilds it\n"
}

# Steps

proc ::ammos::build::step_read {folder spec} {
    write_file [file join $folder spec.tcl] \
        "[header {normalised spec}][::ammos::spec::format_spec $spec]"
}

proc ::ammos::build::step_loopfilter {folder spec} {
    set spec [read_data [file join $folder spec.tcl]]
    set result [::ammos::loopfilter::run $spec]
    set table [::ammos::passives::read]
    set drawn [::ammos::passives::draw [dict get $result components] $table]
    dict set result drawn $drawn
    dict set result passive_q [::ammos::passives::passive_q $drawn]
    dict set result corners [::ammos::passives::corners [dict get $result components] $table]
    set text [header {loop filter}]
    dict for {key value} $result {
        append text [list $key $value] \n
    }
    write_file [file join $folder loopfilter.tcl] $text
}

proc ::ammos::build::step_size {folder spec} {
    set spec [read_data [file join $folder spec.tcl]]
    set loopfilter [read_data [file join $folder loopfilter.tcl]]
    set tables [::ammos::gmid::read]
    set sizes [::ammos::ota::sizes $spec $loopfilter $tables [ideal_swing $spec $loopfilter]]
    set records [::ammos::ota::devices $sizes]
    set detector [::ammos::ota::detector_ranges $sizes $tables]
    write_file [file join $folder sizing.tcl] \
        "[header {gm/ID sizing of OA1}][list sizes $sizes]\n[list detector $detector]\n[list ports [::ammos::ota::ports]]\n[list records $records]\n"
}

# Design swing with an ideal OA1, since the size step runs before OA1 exists
proc ::ammos::build::ideal_swing {spec loopfilter} {
    set models {}
    foreach corner $::ammos::resonator::corner_names {
        dict set models $corner {}
    }
    return [dict get [::ammos::resonator::design_swing $spec $loopfilter $models] design]
}

proc ::ammos::build::step_predict {folder spec} {
    set spec [read_data [file join $folder spec.tcl]]
    set loopfilter [read_data [file join $folder loopfilter.tcl]]
    set sizing [read_data [file join $folder sizing.tcl]]
    set tables [::ammos::gmid::read]
    set models {}
    foreach corner $::ammos::resonator::corner_names {
        dict set models $corner [::ammos::ota::model [dict get $sizing sizes] $loopfilter $tables $corner]
    }
    set prediction [::ammos::resonator::predict $spec $loopfilter $models]
    set prediction [dict merge $prediction [::ammos::resonator::predict_swing $spec $loopfilter $models]]

    # Hold the detector to the swing; a refused corner leaves no swing, which the build tests fail on
    set design [dict get $prediction design_swing]
    if {$design eq ""} {
        puts stderr "ammos: predict: no design swing, so the CMFB detector's range is not checked"
    } else {
        ::ammos::ota::check_range [dict get $sizing detector] $design
    }
    set text [header predict]
    dict for {key value} $prediction {
        append text [list $key $value] \n
    }
    write_file [file join $folder predict.tcl] $text
}

proc ::ammos::build::step_schematic {folder spec} {
    set sizing [read_data [file join $folder sizing.tcl]]
    ::ammos::schematic::write ota1 [dict get $sizing records] [dict get $sizing ports] $folder
    ::ammos::schematic::netlist ota1 $folder
    set loopfilter [read_data [file join $folder loopfilter.tcl]]
    ::ammos::resnet::write_schematic [dict get $loopfilter drawn] $folder
    ::ammos::stage::write_schematic $folder
}

proc ::ammos::build::step_benches {folder spec} {
    set spec [read_data [file join $folder spec.tcl]]
    set sizing [read_data [file join $folder sizing.tcl]]
    set loopfilter [read_data [file join $folder loopfilter.tcl]]
    foreach bench {ota_ac pole supply} {
        write_file [file join $folder benches $bench.sp] \
            [::ammos::benches::$bench $spec $loopfilter [dict get $sizing sizes]]
    }
}

proc ::ammos::build::step_layout {folder spec} {
    set sizing [read_data [file join $folder sizing.tcl]]
    ::ammos::layout::build_ota1 [dict get $sizing records] [dict get $sizing ports] $folder
    set loopfilter [read_data [file join $folder loopfilter.tcl]]
    ::ammos::resnet::build [dict get $loopfilter drawn] $folder
    ::ammos::stage::build $folder
}

# Printed sizing of OA1
proc ::ammos::build::sizing_report {spec} {
    set loopfilter [::ammos::loopfilter::run $spec]
    dict set loopfilter corners [::ammos::passives::corners \
        [dict get $loopfilter components] [::ammos::passives::read]]
    return [::ammos::ota::report $spec $loopfilter [::ammos::gmid::read] [ideal_swing $spec $loopfilter]]
}
