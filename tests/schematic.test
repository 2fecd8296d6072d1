# Schematic writer tests
package require tcltest 2.5
namespace import ::tcltest::*

set home [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $home ammos]
package require ammos

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    ammos-schematic-[pid]]
file delete -force $scratch
file mkdir $scratch

set spec [::ammos::spec::read [file join $home specs mems_mic_20k.spec]]
set loopfilter [::ammos::loopfilter::run $spec]
dict set loopfilter corners [::ammos::passives::corners [dict get $loopfilter components] \
    [::ammos::passives::read]]
# 0.2273 V is the first chip's design swing with an ideal OA1
set ota [::ammos::ota::devices [::ammos::ota::sizes $spec $loopfilter [::ammos::gmid::read] 0.2273]]

# Small cell with every kit device, ports out of name order
set small {
    {name MN1 role pair model sg13_lv_nmos
        pins {d OUT g IN s VSS b VSS} params {w 1.5 l 0.5 ng 1 m 2}}
    {name MP1 role load model sg13_lv_pmos
        pins {d OUT g BIAS s VDD b VDD} params {w 3.25 l 1.0 ng 2 m 1}}
    {name C1 role comp model cap_cmim
        pins {c0 OUT c1 mid} params {w 10.0 l 12.5 m 3}}
    {name R1 role comp model rppd
        pins {p mid m VSS b VSS} params {w 0.5 l 7.5 b 0 m 1}}
}
set small_ports {{VSS inout} {OUT out} {IN in} {VDD inout} {BIAS in}}

# Kit pin order and counts, for reading the netlist back
set order {
    sg13_lv_nmos {pins {d g s b} counts {ng m}}
    sg13_lv_pmos {pins {d g s b} counts {ng m}}
    cap_cmim     {pins {c0 c1}   counts {m}}
    rppd         {pins {p m b}   counts {b m}}
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc first_line {path} {
    return [lindex [split [read_file $path] \n] 0]
}

# Value of a netlist size in metres (4u or 4e-6)
proc metres {text} {
    if {[regexp {^(.*)u$} $text -> number]} {
        return [expr {$number * 1e-6}]
    }
    return [expr {$text}]
}

# Every mismatch between the records and the netlist of cell
proc compare {path records} {
    set text [string map {"\n+" " "} [read_file $path]]
    set lines [dict create]
    foreach line [split $text \n] {
        if {[string match X* $line]} {
            dict set lines [string range [lindex $line 0] 1 end] $line
        }
    }
    set problems {}
    if {[dict size $lines] != [llength $records]} {
        lappend problems "[dict size $lines] instances for [llength $records] records"
    }
    foreach record $records {
        dict with record {}
        if {![dict exists $lines $name]} {
            lappend problems "$name missing"
            continue
        }
        set line [dict get $lines $name]
        set at [lsearch -exact $line $model]
        if {$at < 0} {
            lappend problems "$name: no model $model in '$line'"
            continue
        }
        set expected {}
        foreach pin [dict get $::order $model pins] {
            lappend expected [dict get $pins $pin]
        }
        if {[lrange $line 1 $at-1] ne $expected} {
            lappend problems "$name: nets '[lrange $line 1 $at-1]', expected '$expected'"
        }
        set values [dict create]
        foreach word [lrange $line $at+1 end] {
            lassign [split $word =] key value
            dict set values $key $value
        }
        foreach key {w l} {
            set want [expr {[dict get $params $key] * 1e-6}]
            if {![dict exists $values $key]} {
                lappend problems "$name: no $key"
            } elseif {abs([metres [dict get $values $key]] - $want) > 1e-9 * $want} {
                lappend problems "$name: $key = [dict get $values $key], expected $want"
            }
        }
        foreach key [dict get $::order $model counts] {
            if {![dict exists $params $key]} continue
            if {![dict exists $values $key]} {
                lappend problems "$name: no $key"
            } elseif {[dict get $values $key] != [dict get $params $key]} {
                lappend problems "$name: $key = [dict get $values $key],\
                    expected [dict get $params $key]"
            }
        }
    }
    return $problems
}

proc subckt {path} {
    set text [string map {"\n+" " "} [read_file $path]]
    regexp -line {^\.subckt .*$} $text line
    return [lrange $line 1 end]
}

proc symbol_pins {path} {
    return [lmap {- pin} [regexp -all -inline -line \
        {^B 5 \S+ \S+ \S+ \S+ \{name=(\S+)} [read_file $path]] {set pin}]
}

# One record of the small cell changed
proc changed {name key value} {
    set records {}
    foreach record $::small {
        if {[dict get $record name] eq $name} {
            dict set record {*}$key $value
        }
        lappend records $record
    }
    return $records
}

proc try_write {records {ports {}}} {
    if {![llength $ports]} {
        set ports $::small_ports
    }
    set dir [file join $::scratch refused]
    file delete -force $dir
    ::ammos::schematic::write small $records $ports $dir
}

# Run body with a stand-in xschem first on PATH
proc with_fake_xschem {script body} {
    set bin [file join $::scratch fakebin]
    file mkdir $bin
    set fake [file join $bin xschem]
    set channel [open $fake w]
    puts $channel "#!/bin/sh\n$script"
    close $channel
    file attributes $fake -permissions 0755
    set path $::env(PATH)
    set ::env(PATH) $bin:$path
    try {
        uplevel 1 $body
    } finally {
        set ::env(PATH) $path
    }
}

puts "schematic: writing and netlisting the small cell in $scratch"
set small_dir [file join $scratch small]
set small_netlist [file join $small_dir small.spice]

test schematic-small-records "every record of the small cell is in its netlist" -body {
    ::ammos::schematic::write small $small $small_ports $small_dir
    compare [::ammos::schematic::netlist small $small_dir] $small
} -result {}

test schematic-small-ports "the subcircuit and the symbol keep the port order" -body {
    list [subckt $small_netlist] [symbol_pins [file join $small_dir small.sym]]
} -result {{small VSS OUT IN VDD BIAS} {VSS OUT IN VDD BIAS}}

test schematic-port-symbols "each port is drawn as ipin, opin or iopin" -body {
    lmap {- symbol name} [regexp -all -inline -line \
        {^C \{(i?[io]pin)\.sym\} .*lab=(\S+)\}$} \
        [read_file [file join $small_dir small.sch]]] {list $symbol $name}
} -result {{iopin VSS} {opin OUT} {ipin IN} {iopin VDD} {ipin BIAS}}

test schematic-first-line "both files say on their first line who wrote them" -body {
    lmap extension {sch sym} {
        string match "v \{xschem version=* file_version=* Written by Ammos*make*" \
            [first_line [file join $small_dir small.$extension]]
    }
} -result {1 1}

test schematic-reproducible "two writes give the same bytes" -body {
    set other [file join $scratch again]
    ::ammos::schematic::write small $small $small_ports $other
    lmap extension {sch sym} {
        expr {[read_file [file join $small_dir small.$extension]]
            eq [read_file [file join $other small.$extension]]}
    }
} -result {1 1}

puts "schematic: writing and netlisting ota1 from the sized records"
set ota_dir [file join $scratch ota1]

test schematic-ota1-records "every OA1 record is in the netlist with its model, nets and sizes" -body {
    ::ammos::schematic::write ota1 $ota [::ammos::ota::ports] $ota_dir
    compare [::ammos::schematic::netlist ota1 $ota_dir] $ota
} -result {}

test schematic-ota1-ports "the OA1 subcircuit has the ports in the port order" -body {
    subckt [file join $ota_dir ota1.spice]
} -result [list ota1 {*}[::ammos::ota::ports]]

puts "schematic: refused inputs"

test schematic-unknown-model "a record with an unknown model is refused" -body {
    try_write [changed R1 model nomodel]
} -returnCodes error -match glob \
    -result {device R1: model 'nomodel' is not one that Ammos places; allowed are sg13_lv_nmos,*}

test schematic-missing-kit "a missing kit symbol folder is refused" -body {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $scratch nokit]
    try {
        try_write $small
    } finally {
        set env(PDK_ROOT) $saved
    }
} -returnCodes error -match glob -result {kit symbol folder */nokit/ihp-sg13g2/libs.tech/xschem/sg13g2_pr is missing}

test schematic-no-pdk-root "an unset PDK_ROOT is refused" -body {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
    try {
        try_write $small
    } finally {
        set env(PDK_ROOT) $saved
    }
} -returnCodes error -result {PDK_ROOT is not set, so the ihp-sg13g2 xschem symbols cannot be found}

test schematic-missing-symbol "a kit folder without the rppd symbol is refused" -body {
    set root [file join $scratch partial]
    set folder [file join $root ihp-sg13g2 libs.tech xschem sg13g2_pr]
    file mkdir $folder
    foreach model {sg13_lv_nmos sg13_lv_pmos cap_cmim} {
        file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech xschem \
            sg13g2_pr $model.sym] $folder
    }
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) $root
    try {
        try_write $small
    } finally {
        set env(PDK_ROOT) $saved
    }
} -returnCodes error -match glob -result {device R1: kit symbol */partial/*/sg13g2_pr/rppd.sym is missing}

test schematic-garbled-symbol "a kit symbol without pins is refused" -body {
    set folder [file join $scratch partial ihp-sg13g2 libs.tech xschem sg13g2_pr]
    set channel [open [file join $folder rppd.sym] w]
    puts $channel "garbled"
    close $channel
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $scratch partial]
    try {
        try_write $small
    } finally {
        set env(PDK_ROOT) $saved
    }
} -returnCodes error -match glob -result {*/partial/*/rppd.sym: no template in the kit symbol}

test schematic-missing-key "a record without a model is refused" -body {
    try_write [list {name MN1 role pair pins {d OUT g IN s VSS b VSS} params {w 1 l 1}}]
} -returnCodes error -match glob -result {device record '*' has no model}

test schematic-missing-pin "a record without the body pin is refused" -body {
    try_write [changed MN1 pins {d OUT g IN s VSS}]
} -returnCodes error -match glob -result {device MN1: pins are 'd g s', the kit symbol of sg13_lv_nmos needs d, g, s, b}

test schematic-unknown-parameter "a parameter the kit symbol lacks is refused" -body {
    try_write [changed C1 params {w 10.0 l 12.5 ng 2}]
} -returnCodes error -match glob -result {device C1: parameter 'ng' is unknown for cap_cmim*}

test schematic-zero-width "a width of 0 is refused" -body {
    try_write [changed MN1 {params w} 0]
} -returnCodes error -result {device MN1: w = '0' is not a length above 0 um}

test schematic-missing-length "a record without l is refused" -body {
    try_write [changed MP1 params {w 3.25 ng 2 m 1}]
} -returnCodes error -result {device MP1: no l}

test schematic-zero-multiplier "m = 0 is refused and m = 1 is written" -body {
    list [catch {try_write [changed C1 {params m} 0]} message] $message \
        [catch {try_write [changed C1 {params m} 1]}]
} -result {1 {device C1: m = '0' is not a whole number of at least 1} 0}

test schematic-negative-bends "b = -1 is refused on rppd" -body {
    try_write [changed R1 {params b} -1]
} -returnCodes error -result {device R1: b = '-1' is not a whole number of at least 0}

test schematic-fraction "a fractional finger count is refused" -body {
    try_write [changed MP1 {params ng} 1.5]
} -returnCodes error -result {device MP1: ng = '1.5' is not a whole number of at least 1}

test schematic-duplicate-device "a device name given twice is refused" -body {
    try_write [concat $small [lrange $small 0 0]]
} -returnCodes error -result {device MN1 is given twice}

test schematic-bad-net "a net that is not a name is refused" -body {
    try_write [changed C1 {pins c1} {a b}]
} -returnCodes error -result {device C1: net on pin c1 'a b' is not a name (letters, digits and underscore)}

test schematic-duplicate-port "a port given twice is refused" -body {
    try_write $small [concat $small_ports {{OUT out}}]
} -returnCodes error -result {port OUT is given twice}

test schematic-bad-direction "a port direction other than in, out or inout is refused" -body {
    try_write $small {{VSS inout} {OUT output} {IN in} {VDD inout} {BIAS in}}
} -returnCodes error -result {port 'OUT output' is not a name with a direction in, out or inout}

puts "schematic: netlist failures"

test schematic-netlist-no-schematic "netlisting a folder without the schematic fails" -body {
    ::ammos::schematic::netlist small [file join $scratch empty]
} -returnCodes error -match glob -result {cannot netlist small: */empty/small.sch is missing}

test schematic-netlist-missing-symbol "a symbol xschem cannot find fails and leaves no netlist" -body {
    set dir [file join $scratch missing_symbol]
    ::ammos::schematic::write small $small $small_ports $dir
    set path [file join $dir small.sch]
    set text [string map {sg13_lv_pmos.sym sg13_lv_nosuch.sym} [read_file $path]]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    list [catch {::ammos::schematic::netlist small $dir} message] \
        [string match {*Symbol not found: sg13g2_pr/sg13_lv_nosuch.sym*} $message] \
        [file exists [file join $dir small.spice]]
} -result {1 1 0}

test schematic-netlist-floating-gate "a gate that nothing drives fails" -body {
    set dir [file join $scratch floating]
    ::ammos::schematic::write small [changed MP1 {pins g} nowhere] $small_ports $dir
    ::ammos::schematic::netlist small $dir
} -returnCodes error -match glob -result {xschem failed on */floating/small.sch: *undriven node: nowhere*}

test schematic-netlist-no-tool "a missing xschem fails" -body {
    set path $env(PATH)
    set env(PATH) [file join $scratch empty]
    try {
        ::ammos::schematic::netlist small $small_dir
    } finally {
        set env(PATH) $path
    }
} -returnCodes error -match glob -result {xschem failed on *small.sch: couldn't execute "xschem"*}

test schematic-netlist-tool-fails "xschem exiting with an error fails" -body {
    with_fake_xschem {echo "Error: something broke"; exit 3} {
        ::ammos::schematic::netlist small $small_dir
    }
} -returnCodes error -match glob -result {xschem failed on *small.sch: Error: something broke}

test schematic-netlist-nothing-written "xschem writing no netlist fails" -body {
    with_fake_xschem {exit 0} {
        ::ammos::schematic::netlist small $small_dir
    }
} -returnCodes error -match glob -result {xschem wrote no netlist */small/small.spice}

test schematic-netlist-no-subckt "a netlist without .subckt fails and is deleted" -body {
    set script {
        while [ $# -gt 0 ]; do
            case "$1" in -o) dir=$2; shift;; -N) name=$2; shift;; esac
            shift
        done
        printf '* top level\nXMN1 OUT IN VSS VSS sg13_lv_nmos w=1.5u l=0.5u\n.end\n' > "$dir/$name"
    }
    with_fake_xschem $script {
        list [catch {::ammos::schematic::netlist small $small_dir} message] \
            [string match {*small.spice has no .subckt small} $message] \
            [file exists [file join $small_dir small.spice]]
    }
} -result {1 1 0}

puts "schematic: kit device checks"

# Kit warnings from netlisting dir/CELL.sch with the kit's xschemrc
proc kit_warnings {cell dir {rcfile {}}} {
    if {$rcfile eq ""} {
        set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
    }
    set netlist [file join $dir $cell.spice]
    file delete $netlist
    lassign [::ammos::schematic::run_xschem $cell $dir $rcfile] status log
    if {$status} {
        error "xschem failed on $cell: [string trim $log]"
    }
    set warnings [::ammos::schematic::kit_warnings $cell $log]
    if {![file exists $netlist]} {
        error "xschem wrote no netlist of $cell"
    }
    return $warnings
}

# Kit warnings of the small cell with some records changed, each up to its first comma
proc small_warnings {name records} {
    set dir [file join $::scratch kit $name]
    ::ammos::schematic::write small $records $::small_ports $dir
    return [lmap line [kit_warnings small $dir] {lindex [split $line ,] 0}]
}

test schematic-kit-ota1 "netlisting the sized OA1 with the kit's xschemrc prints no kit warning" -body {
    set dir [file join $scratch kit ota1]
    ::ammos::schematic::write ota1 $ota [::ammos::ota::ports] $dir
    kit_warnings ota1 $dir
} -result {}

test schematic-kit-ota1-view "netlisting the committed OA1 schematic prints no kit warning" -body {
    set dir [file join $scratch kit view]
    file mkdir $dir
    foreach extension {sch sym} {
        file copy -force [file join $home views mems_mic_20k ota1.$extension] $dir
    }
    kit_warnings ota1 $dir
} -result {}

test schematic-kit-small "the small cell prints no kit warning" -body {
    small_warnings clean $small
} -result {}

test schematic-kit-finger "a finger of 10 um passes the kit's check and one of 10.01 um does not" -body {
    list [small_warnings finger_at [changed MN1 params {w 10.0 l 0.5 ng 1 m 2}]] \
        [small_warnings finger_past [changed MP1 params {w 20.02 l 1.0 ng 2 m 1}]]
} -result {{} {{MP1 (sg13_lv_pmos): finger width is too big}}}

test schematic-kit-refused "the netlist step refuses a schematic that the kit warns on" -body {
    set dir [file join $scratch kit refused]
    ::ammos::schematic::write small [changed MP1 params {w 20.02 l 1.0 ng 2 m 1}] $small_ports $dir
    list [catch {::ammos::schematic::netlist small $dir} message] \
        [string match "the kit's device checks warn on small: MP1 (sg13_lv_pmos): finger width is too big*" $message] \
        [file exists [file join $dir small.spice]]
} -result {1 1 0}

test schematic-kit-other-checks "the kit's length, resistor and capacitor checks run in batch" -body {
    set records [changed MN1 {params l} 10.01]
    set records [lmap record $records {
        switch -- [dict get $record name] {
            R1 {dict set record params w 0.45}
            C1 {dict set record params {w 75.01 l 75.0 m 1}}
        }
        set record
    }]
    lsort [small_warnings others $records]
} -result {{C1 (cap_cmim): MiM capacitor area is too big} {MN1 (sg13_lv_nmos): length is too big} {R1 (rppd): resistor width is too small}}

test schematic-kit-not-loaded "an xschemrc that leaves out the kit's checks fails" -body {
    set rcfile [file join $scratch kit norc]
    file mkdir [file dirname $rcfile]
    set channel [open $rcfile w]
    puts $channel [list append XSCHEM_LIBRARY_PATH \
        :[file join $env(PDK_ROOT) ihp-sg13g2 libs.tech xschem]]
    close $channel
    kit_warnings small $small_dir $rcfile
} -returnCodes error -match glob -result {xschem ran no kit device checks on small:*ammos: no kit device checks*}

test schematic-kit-cut-short "xschem stopping inside the checks fails" -body {
    with_fake_xschem {echo "ammos: device checks begin"; exit 0} {
        kit_warnings small $small_dir
    }
} -returnCodes error -match glob -result {xschem ran no kit device checks on small:*}

test schematic-kit-no-netlist "a check run that writes no netlist fails" -body {
    with_fake_xschem {printf 'ammos: device checks begin\nammos: device checks end\n'; exit 0} {
        kit_warnings small $small_dir
    }
} -returnCodes error -result {xschem wrote no netlist of small}

test schematic-kit-no-tool "a missing xschem fails" -body {
    set path $env(PATH)
    set env(PATH) [file join $scratch empty]
    try {
        kit_warnings small $small_dir
    } finally {
        set env(PATH) $path
    }
} -returnCodes error -match glob -result {xschem failed on small: couldn't execute "xschem"*}

file delete -force $scratch
cleanupTests
