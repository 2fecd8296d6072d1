# xschem schematic, symbol and netlist

namespace eval ::ammos::schematic {
    namespace export write netlist

    variable kit ihp-sg13g2
    variable version "xschem version=3.4.7 file_version=1.2"

    # Kit devices: length suffix, counts with their least value, and record
    # pins that the kit symbol carries as attributes
    variable devices {
        sg13_lv_nmos {suffix u   counts {ng 1 m 1}   attributes {}}
        sg13_lv_pmos {suffix u   counts {ng 1 m 1}   attributes {}}
        cap_cmim     {suffix e-6 counts {m 1}        attributes {}}
        rppd         {suffix e-6 counts {b 0 m 1}    attributes {b body}}
    }

    # Sheet geometry in xschem units
    variable column 320
    variable row 220
    variable stubs {left 30 right 80 up 30 down 30}
}

proc ::ammos::schematic::fail {message} {
    return -code error -errorcode {AMMOS SCHEMATIC} $message
}

proc ::ammos::schematic::kit_folder {} {
    variable kit
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set, so the $kit xschem symbols cannot be found"
    }
    return [file join $::env(PDK_ROOT) $kit libs.tech xschem]
}

proc ::ammos::schematic::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::ammos::schematic::write_text {path text} {
    set channel [open $path w]
    fconfigure $channel -translation lf -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

# Pins (name x y, in netlist order) and template parameters of a kit symbol
proc ::ammos::schematic::kit_symbol {path} {
    set text [read_text $path]
    set pins {}
    foreach {- x1 y1 x2 y2 attributes} [regexp -all -inline -line \
            {^B 5 (\S+) (\S+) (\S+) (\S+) \{([^\}]*)\}} $text] {
        if {[regexp {(?:^|\s)name=(\S+)} $attributes -> pin]} {
            lappend pins [string tolower $pin] \
                [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
        }
    }
    if {![regexp {template="([^"]*)"} $text -> template]} {
        fail "$path: no template in the kit symbol"
    }
    set parameters {}
    foreach {- key value} [regexp -all -inline -line \
            {^\s*([A-Za-z_][A-Za-z0-9_]*)=(\S*)} $template] {
        dict set parameters $key $value
    }
    if {![llength $pins]} {
        fail "$path: no pins in the kit symbol"
    }
    return [dict create pins $pins parameters $parameters]
}

proc ::ammos::schematic::check_name {what name} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        fail "$what '$name' is not a name (letters, digits and underscore)"
    }
}

# Length in um as kit text, for example 4u or 0.5e-6
proc ::ammos::schematic::length {device key value suffix} {
    if {![string is double -strict $value] || !($value > 0)} {
        fail "device $device: $key = '$value' is not a length above 0 um"
    }
    set text [string trimright [string trimright [format %.6f $value] 0] .]
    if {$text eq "0"} {
        fail "device $device: $key = $value um is below 1e-6 um"
    }
    return $text$suffix
}

proc ::ammos::schematic::count {device key value least} {
    if {![string is double -strict $value] || $value != round($value)
            || $value < $least} {
        fail "device $device: $key = '$value' is not a whole number of\
            at least $least"
    }
    return [format %d [expr {round($value)}]]
}

# Port names and directions, a bare name being inout
proc ::ammos::schematic::port_list {ports} {
    set result {}
    set seen {}
    foreach port $ports {
        if {[llength $port] == 1} {
            lappend port inout
        }
        lassign $port name direction
        if {[llength $port] != 2 || $direction ni {in out inout}} {
            fail "port '$port' is not a name with a direction in, out or inout"
        }
        check_name port $name
        if {$name in $seen} {
            fail "port $name is given twice"
        }
        lappend seen $name
        lappend result $name $direction
    }
    if {![llength $result]} {
        fail "no ports given"
    }
    return $result
}

# Checked device: name role model symbol nets attributes
#
# nets holds one net per kit symbol pin, in the symbol's order. attributes
# holds every template parameter that the schematic sets, in template order.
proc ::ammos::schematic::device {record folder} {
    variable devices
    foreach key {name role model pins params} {
        if {![dict exists $record $key]} {
            fail "device record '$record' has no $key"
        }
        set $key [dict get $record $key]
    }
    check_name device $name
    foreach key {pins params} {
        if {![string is list [set $key]] || [llength [set $key]] % 2} {
            fail "device $name: $key '[set $key]' is not a list of names and values"
        }
    }
    check_name "device $name: role" $role
    if {![dict exists $devices $model]} {
        fail "device $name: model '$model' is not one that Ammos places;\
            allowed are [join [dict keys $devices] {, }]"
    }
    set path [file join $folder $model.sym]
    if {![file readable $path]} {
        fail "device $name: kit symbol $path is missing"
    }
    set symbol [kit_symbol $path]
    set table [dict get $devices $model]
    set attributes [dict get $table attributes]

    # Order the nets as the kit symbol's pins
    set expected [dict keys $attributes]
    foreach {pin x y} [dict get $symbol pins] {
        lappend expected $pin
    }
    if {[lsort [dict keys $pins]] ne [lsort $expected]} {
        fail "device $name: pins are '[dict keys $pins]', the kit symbol\
            of $model needs [join $expected {, }]"
    }
    set nets {}
    dict for {pin net} $pins {
        check_name "device $name: net on pin $pin" $net
    }
    foreach {pin x y} [dict get $symbol pins] {
        lappend nets $pin $x $y [dict get $pins $pin]
    }

    # Check the sizes against the kit template
    set counts [dict get $table counts]
    set allowed [concat {w l} [dict keys $counts]]
    dict for {key value} $params {
        if {$key ni $allowed} {
            fail "device $name: parameter '$key' is unknown for $model;\
                allowed are [join $allowed {, }]"
        }
    }
    foreach key {w l} {
        if {![dict exists $params $key]} {
            fail "device $name: no $key"
        }
    }
    set template [dict get $symbol parameters]
    foreach key [concat $allowed [dict values $attributes] model spiceprefix] {
        if {![dict exists $template $key]} {
            fail "device $name: kit symbol $path has no parameter $key"
        }
    }
    set values [dict create]
    dict for {key default} $template {
        if {$key in {w l}} {
            set value [length $name $key [dict get $params $key] \
                [dict get $table suffix]]
        } elseif {[dict exists $counts $key]} {
            set value $default
            if {[dict exists $params $key]} {
                set value [count $name $key [dict get $params $key] \
                    [dict get $counts $key]]
            }
        } elseif {$key eq "model"} {
            set value $model
        } elseif {$key eq "spiceprefix"} {
            set value $default
        } elseif {$key in [dict values $attributes]} {
            set pin [lindex [dict keys $attributes] \
                [lsearch -exact [dict values $attributes] $key]]
            set value [dict get $pins $pin]
        } else {
            continue
        }
        dict set values $key $value
    }
    return [dict create name $name role $role model $model \
        symbol sg13g2_pr/$model.sym nets $nets attributes $values]
}

proc ::ammos::schematic::number {value} {
    return [format %g $value]
}

# Label a pin through a short wire pointing away from the symbol
proc ::ammos::schematic::label {x y dx dy net index} {
    variable stubs
    if {abs($dx) >= abs($dy)} {
        set side [expr {$dx < 0 ? "left" : "right"}]
    } else {
        set side [expr {$dy < 0 ? "up" : "down"}]
    }
    set stub [dict get $stubs $side]
    set x1 [expr {$x + $dx}]
    set y1 [expr {$y + $dy}]
    set x2 $x1
    set y2 $y1
    switch $side {
        left  {set x2 [expr {$x1 - $stub}]}
        right {set x2 [expr {$x1 + $stub}]}
        up    {set y2 [expr {$y1 - $stub}]}
        down  {set y2 [expr {$y1 + $stub}]}
    }
    set flip [expr {$side eq "left" ? 0 : 1}]
    set p1 "[number $x1] [number $y1]"
    set p2 "[number $x2] [number $y2]"
    return [list "N $p1 $p2 {lab=$net}" \
        "C {lab_pin.sym} $p2 0 $flip {name=l$index sig_type=std_logic lab=$net}"]
}

proc ::ammos::schematic::header {cell what} {
    variable version
    return "v {$version * Written by Ammos ($cell $what); `make` rebuilds it}\nG {}"
}

proc ::ammos::schematic::sheet {cell devices ports} {
    variable column
    variable row
    set lines [list [header $cell schematic] "K {}" "V {}" "S {}" "E {}"]
    lappend lines "T {$cell} -380 -260 0 0 0.6 0.6 {}"

    # Place the ports in port order
    set x [expr {-$column + 20}]
    lappend lines "T {ports} [expr {$x - 40}] -160 0 0 0.4 0.4 {}"
    set index 0
    foreach {name direction} $ports {
        set y [expr {$index * 40}]
        incr index
        set pin [dict get {in ipin out opin inout iopin} $direction]
        lappend lines "C {$pin.sym} $x $y 0 0 {name=p$index lab=$name}"
    }

    # Place one column of devices per role, in order of first appearance
    set roles {}
    foreach device $devices {
        dict lappend roles [dict get $device role] $device
    }
    set labels 0
    set x 0
    dict for {role members} $roles {
        lappend lines "T {$role} [expr {$x - 40}] -160 0 0 0.4 0.4 {}"
        set y 0
        foreach device $members {
            set attributes [dict get $device attributes]
            set text "name=[dict get $device name]"
            dict for {key value} $attributes {
                append text \n$key=$value
            }
            lappend lines "C {[dict get $device symbol]} $x $y 0 0 {$text\n}"
            foreach {pin dx dy net} [dict get $device nets] {
                lappend lines {*}[label $x $y $dx $dy $net [incr labels]]
            }
            incr y $row
        }
        incr x $column
    }
    return "[join $lines \n]\n"
}

# Symbol with inputs on the left, outputs and inouts on the right
proc ::ammos::schematic::symbol {cell ports} {
    set left {}
    set right {}
    foreach {name direction} $ports {
        if {$direction eq "in"} {
            lappend left $name
        } else {
            lappend right $name
        }
    }
    set rows [expr {max([llength $left], [llength $right])}]
    set top [expr {-10 * $rows - 10}]
    set bottom [expr {10 * $rows + 10}]
    set lines [list [header $cell symbol] \
        "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}" \
        "V {}" "S {}" "E {}" \
        "L 4 -60 $top 60 $top {}" "L 4 60 $top 60 $bottom {}" \
        "L 4 60 $bottom -60 $bottom {}" "L 4 -60 $bottom -60 $top {}" \
        "T {@symname} -60 [expr {$bottom + 5}] 0 0 0.3 0.3 {}" \
        "T {@name} -60 [expr {$top - 25}] 0 0 0.3 0.3 {}"]

    # Draw the pins in port order
    foreach {name direction} $ports {
        if {$direction eq "in"} {
            set y [expr {$top + 20 + 20 * [lsearch -exact $left $name]}]
            lappend lines "L 4 -80 $y -60 $y {}" \
                "B 5 -82.5 [expr {$y - 2.5}] -77.5 [expr {$y + 2.5}] {name=$name dir=in}" \
                "T {$name} -55 [expr {$y - 6}] 0 0 0.2 0.2 {}"
        } else {
            set y [expr {$top + 20 + 20 * [lsearch -exact $right $name]}]
            lappend lines "L 4 60 $y 80 $y {}" \
                "B 5 77.5 [expr {$y - 2.5}] 82.5 [expr {$y + 2.5}] {name=$name dir=$direction}" \
                "T {$name} 55 [expr {$y - 6}] 0 1 0.2 0.2 {}"
        }
    }
    return "[join $lines \n]\n"
}

# Write dir/CELL.sch and dir/CELL.sym from device records and ports
#
# A port is a name or a name with a direction (in, out or inout).
proc ::ammos::schematic::write {cell records ports dir} {
    check_name cell $cell
    set ports [port_list $ports]
    set folder [file join [kit_folder] sg13g2_pr]
    if {![file isdirectory $folder]} {
        fail "kit symbol folder $folder is missing"
    }
    if {![llength $records]} {
        fail "no device records for $cell"
    }

    # Check every record before anything is written
    set devices {}
    set names {}
    foreach record $records {
        set device [device $record $folder]
        set name [dict get $device name]
        if {$name in $names} {
            fail "device $name is given twice"
        }
        lappend names $name
        lappend devices $device
    }

    file mkdir $dir
    write_text [file join $dir $cell.sch] [sheet $cell $devices $ports]
    write_text [file join $dir $cell.sym] [symbol $cell $ports]
    return [list [file join $dir $cell.sch] [file join $dir $cell.sym]]
}

# Netlist dir/CELL.sch with xschem into dir/CELL.spice
#
# PDK is set for xschem because the kit's xschemrc sources its DRC and menu
# files from PDK_ROOT/PDK and stops early when PDK names another kit.
# top_is_subckt makes xschem wrap the top level in .subckt, with the ports in
# the order of the symbol's pins. xschem leaves a missing symbol out of the
# netlist with a comment and still exits with 0, so the netlist is searched for
# that comment. A netlist that fails a check is deleted.
proc ::ammos::schematic::netlist {cell dir} {
    variable kit
    check_name cell $cell
    set dir [file normalize $dir]
    set schematic [file join $dir $cell.sch]
    set symbol [file join $dir $cell.sym]
    set output [file join $dir $cell.spice]
    set rcfile [file join [kit_folder] xschemrc]
    foreach path [list $schematic $symbol $rcfile] {
        if {![file readable $path]} {
            fail "cannot netlist $cell: $path is missing"
        }
    }
    file delete $output

    # Run xschem in batch mode, with the kit's device checks
    lassign [run_xschem $cell $dir $rcfile] status log
    try {
        check_netlist $cell $schematic $symbol $output $status $log
    } on error {message options} {
        file delete $output
        return -options $options $message
    }

    # Refuse every kit warning
    if {[catch {kit_warnings $cell $log} warnings options]} {
        file delete $output
        return -options $options $warnings
    }
    if {[llength $warnings]} {
        file delete $output
        fail "the kit's device checks warn on $cell: [join $warnings {; }]"
    }

    # Name the schematic without its folder, which may be a temporary one
    set text [read_text $output]
    if {![regsub {^\*\* sch_path: [^\n]*} $text "** sch_path: $cell.sch" text]} {
        file delete $output
        fail "$output does not begin with the schematic's path"
    }
    write_text $output $text
    return $output
}

# Netlist dir/CELL.sch with xschem, running the kit's device checks
#
# A batch run of xschem skips the device checks that the kit's symbols carry,
# so the run calls xschem drc_check between two markers. PDK must be set, or
# the kit's xschemrc never loads the checks.
proc ::ammos::schematic::run_xschem {cell dir rcfile} {
    variable kit
    set probe {
        if {[info procs fet_drc] eq ""} {
            puts stderr "ammos: no kit device checks"
        } else {
            puts stderr "ammos: device checks begin"
            xschem drc_check
            puts stderr "ammos: device checks end"
        }
    }
    set saved [expr {[info exists ::env(PDK)] ? [list $::env(PDK)] : {}}]
    set ::env(PDK) $kit

    # Run in the cell's folder, where xschem looks for the built symbols of a hierarchical sheet
    set previous [pwd]
    cd $dir
    try {
        set status [catch {
            exec xschem -n -s -q -x -r --rcfile $rcfile \
                --tcl {set undo_type memory; set top_is_subckt 1} --command $probe \
                -o $dir -N $cell.spice [file join $dir $cell.sch] </dev/null 2>@1
        } log]
    } finally {
        cd $previous
        if {[llength $saved]} {
            set ::env(PDK) [lindex $saved 0]
        } else {
            unset ::env(PDK)
        }
    }
    return [list $status $log]
}

# Kit warnings in an xschem log: every line between the markers, and any other line that warns
proc ::ammos::schematic::kit_warnings {cell log} {
    set lines [lmap line [split $log \n] {string trim $line}]
    set begin [lsearch -exact $lines "ammos: device checks begin"]
    set end [lsearch -exact $lines "ammos: device checks end"]
    if {$begin < 0 || $end < $begin} {
        fail "xschem ran no kit device checks on $cell: [string trim $log]"
    }
    set warnings {}
    foreach line [lrange $lines $begin+1 $end-1] {
        if {$line ne ""} {
            lappend warnings $line
        }
    }
    foreach line [concat [lrange $lines 0 $begin-1] [lrange $lines $end+1 end]] {
        if {[regexp -nocase {warning} $line]} {
            lappend warnings $line
        }
    }
    return $warnings
}

proc ::ammos::schematic::check_netlist {cell schematic symbol output status log} {
    set errors [regexp -all -inline -line \
        {^(?:Error\M.*|.*Tcl_AppInit\(\) error.*|.*Symbol not found.*)$} $log]
    if {$status} {
        if {![llength $errors]} {
            set errors [list [string trim $log]]
        }
        fail "xschem failed on $schematic: [join $errors {; }]"
    }
    if {[llength $errors]} {
        fail "xschem on $schematic: [join $errors {; }]"
    }
    if {![file readable $output]} {
        fail "xschem wrote no netlist $output"
    }

    # Check the subcircuit and its ports
    set text [read_text $output]
    if {[regexp -line {^.*IS MISSING.*$} $text line]} {
        fail "$output: [string trim $line]"
    }
    set text [string map {"\n+" " "} $text]
    if {![regexp -line "^\\.subckt ${cell}( .*)?\$" $text line]} {
        fail "$output has no .subckt $cell"
    }
    if {![regexp -line {^\.ends} $text]} {
        fail "$output has no .ends"
    }
    set pins {}
    foreach {- pin} [regexp -all -inline -line \
            {^B 5 \S+ \S+ \S+ \S+ \{name=(\S+)} [read_text $symbol]] {
        lappend pins $pin
    }
    if {[lrange $line 2 end] ne $pins} {
        fail "$output: .subckt ports '[lrange $line 2 end]' differ from the\
            symbol's pins '$pins'"
    }
}
