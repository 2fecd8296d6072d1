# Spec file reader

namespace eval ::ammos::spec {
    variable kits {ihp-sg13g2}

    # key  kind  required  allowed
    variable keys {
        chip               name    1 {}
        kit                kit     1 {}
        vdd                number  1 {0.9 1.5}
        band               band    1 {}
        osr                integer 1 {8 1024}
        loopfilter         loop    1 {}
        split              choice  1 {larger smaller}
        delay              number  1 {0 1}
        scale              positive 1 {}
        noise              noise   1 {}
        input_cm           incm    1 {}
        output_cm          outcm   1 {}
        quantization_margin number 1 {0 60}
        full_scale         number  1 {0.1 2.0}
        bandgap            bandgap 0 {}
    }

    # Longest prefix of UTF-8 text, without control characters other than tab and line ends
    variable text_pattern {^(?:[\t\n\r\x20-\x7e]|[\xc2-\xdf][\x80-\xbf]|\xe0[\xa0-\xbf][\x80-\xbf]|[\xe1-\xec\xee\xef][\x80-\xbf]{2}|\xed[\x80-\x9f][\x80-\xbf]|\xf0[\x90-\xbf][\x80-\xbf]{2}|[\xf1-\xf3][\x80-\xbf]{3}|\xf4[\x80-\x8f][\x80-\xbf]{2})*}
}

# Read and check a spec file, return the normalised dictionary
proc ::ammos::spec::read {path} {
    if {![file readable $path] || [file isdirectory $path]} {
        error "$path: cannot read the spec file"
    }
    set channel [open $path rb]
    set bytes [::read $channel]
    close $channel
    set text [text_of $path $bytes]

    # Parse the lines in a safe interpreter that has no commands to run
    set safe [interp create -safe]
    try {
        foreach command [$safe eval {info commands}] {
            if {$command ni {rename lindex llength string}} {
                $safe eval [list rename $command {}]
            }
        }
        set entries [parse_lines $safe $path $text]
    } finally {
        interp delete $safe
    }

    set spec [dict create]
    set where [dict create]
    foreach {key value line} $entries {
        if {![dict exists [key_table] $key]} {
            fail $path $line $key "unknown key; allowed keys are [join [dict keys [key_table]] {, }]"
        }
        if {[dict exists $spec $key]} {
            fail $path $line $key "duplicate key, first given on line [dict get $where $key]; each key is allowed once"
        }
        dict set spec $key $value
        dict set where $key $line
    }
    missing $path $spec $where

    # Check each value; some checks need other keys, so vdd comes first
    foreach key [concat vdd [dict keys $spec]] {
        if {![dict exists $spec $key]} continue
        lassign [dict get [key_table] $key] kind required allowed
        dict set spec $key [check_$kind $path [dict get $where $key] $key \
            [dict get $spec $key] $allowed $spec]
    }
    check_budget $path $spec $where
    return $spec
}

proc ::ammos::spec::key_table {} {
    variable keys
    set table [dict create]
    foreach {key kind required allowed} $keys {
        dict set table $key [list $kind $required $allowed]
    }
    return $table
}

proc ::ammos::spec::fail {path line key message} {
    set place [expr {$key eq "" ? "$path:$line" : "$path:$line: $key"}]
    return -code error -errorcode [list AMMOS SPEC $key] "$place: $message"
}

# Decode the file as UTF-8 text, refusing anything else
#
# The first byte that is not text is named in hex and never echoed, because a
# raw control byte can upset the terminal that shows the message.
proc ::ammos::spec::text_of {path bytes} {
    variable text_pattern
    regexp -indices $text_pattern $bytes valid
    set end [expr {[lindex $valid 1] + 1}]
    if {$end < [string length $bytes]} {
        set line [expr {[regexp -all \n [string range $bytes 0 [expr {$end - 1}]]] + 1}]
        scan [string index $bytes $end] %c code
        fail $path $line "" [format "the file is not UTF-8 text (byte 0x%02X at offset %d); allowed is UTF-8 text with one key and one value per line" $code $end]
    }
    set text [encoding convertfrom utf-8 $bytes]
    if {[string index $text 0] eq "\uFEFF"} {
        set text [string range $text 1 end]
    }
    return [string map {\r\n \n \r \n} $text]
}

# Stop on the first required key that is not set
#
# The message points at the key that comes before it in the table, or at the
# first key of the file, so that an editor opens where the key belongs.
proc ::ammos::spec::missing {path spec where} {
    set table [key_table]
    set required {}
    dict for {key row} $table {
        if {[lindex $row 1]} {
            lappend required $key
        }
    }
    if {[dict size $spec] == 0} {
        fail $path 1 [lindex $required 0] "missing key; the file sets no keys, and every spec file must set [join $required {, }]"
    }

    set before {}
    dict for {key row} $table {
        if {[dict exists $spec $key]} {
            set before $key
        } elseif {[lindex $row 1] && $before ne ""} {
            fail $path [dict get $where $before] $key "missing key; every spec file must set $key, so add it after $before"
        } elseif {[lindex $row 1]} {
            lassign [lsort -integer -stride 2 -index 1 $where] first line
            fail $path $line $key "missing key; every spec file must set $key, so add it before $first"
        }
    }
}

# Split the text into key, value and line number, without substitution
proc ::ammos::spec::parse_lines {safe path text} {
    set example "one value, with a list in braces such as {20 20e3}"
    set entries {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![$safe eval [list string is list $line]]} {
            fail $path $number [lindex [split $line] 0] "the line is not a key and a value (unbalanced braces or quotes); allowed is $example"
        }
        set words [$safe eval [list llength $line]]
        set key [$safe eval [list lindex $line 0]]
        if {$words >= 3 && [string index [$safe eval [list lindex $line 2]] 0] eq "#"} {
            set words 2
        }
        if {$words == 1} {
            fail $path $number $key "the key has no value; allowed is $example"
        }
        if {$words > 2} {
            regexp {^\S+\s+(.*)$} $line -> rest
            set count [expr {$words - 1}]
            if {[regexp {^\[([^][]*)\]\s*(#.*)?$} $rest -> inner]} {
                fail $path $number $key "square brackets do not group a value, so '$rest' reads as $count words; allowed is one value, with a list in braces such as $key {$inner}"
            }
            if {[string first \[ $rest] >= 0} {
                fail $path $number $key "square brackets do not group a value, so '$rest' reads as $count words; allowed is $example"
            }
            fail $path $number $key "expected one value after the key, found $count words ('$rest'); allowed is $example, and a comment after #"
        }
        lappend entries $key [$safe eval [list lindex $line 1]] $number
    }
    return $entries
}

proc ::ammos::spec::number {path line key value allowed {what ""}} {
    set result [::ammos::decimal $value]
    if {$result eq ""} {
        fail $path $line $key "[string trim "$what '$value'"] is not a finite decimal number; allowed is $allowed"
    }
    return $result
}

proc ::ammos::spec::range {path line key value low high {label ""}} {
    if {$value < $low || $value > $high} {
        if {$label eq ""} {
            set label "$key = $value is out of range"
        }
        fail $path $line $key "$label; allowed is $low to $high"
    }
}

proc ::ammos::spec::check_name {path line key value allowed spec} {
    if {![regexp {^[A-Za-z0-9_]+$} $value]} {
        fail $path $line $key "'$value' is not a name; allowed are letters, digits and underscore"
    }
    return $value
}

proc ::ammos::spec::check_kit {path line key value allowed spec} {
    variable kits
    if {$value ni $kits} {
        fail $path $line $key "kit '$value' is not supported; allowed is [join $kits {, }]"
    }
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory [file join $::env(PDK_ROOT) $value]]} {
        set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "(PDK_ROOT is not set)"}]
        fail $path $line $key "kit '$value' is not installed under $root; allowed is a supported kit installed under PDK_ROOT"
    }
    return $value
}

proc ::ammos::spec::check_number {path line key value allowed spec} {
    set value [number $path $line $key $value [join $allowed { to }]]
    range $path $line $key $value {*}$allowed
    return $value
}

proc ::ammos::spec::check_integer {path line key value allowed spec} {
    if {![regexp {^[0-9]+$} $value]} {
        fail $path $line $key "'$value' is not a whole decimal number; allowed is [join $allowed { to }]"
    }
    scan $value %d value
    range $path $line $key $value {*}$allowed
    return $value
}

proc ::ammos::spec::check_positive {path line key value allowed spec} {
    set value [number $path $line $key $value "above 0"]
    if {$value <= 0} {
        fail $path $line $key "$key = $value is out of range; allowed is above 0"
    }
    return $value
}

proc ::ammos::spec::check_band {path line key value allowed spec} {
    set allowed "0 < low < high, in Hz"
    if {[llength $value] != 2} {
        fail $path $line $key "expected two frequencies {low high}; allowed is $allowed"
    }
    lassign $value low high
    set low [number $path $line $key $low $allowed "the low edge"]
    set high [number $path $line $key $high $allowed "the high edge"]
    if {$low <= 0 || $low >= $high} {
        fail $path $line $key "band {$low $high} is out of range; allowed is $allowed"
    }
    return [list $low $high]
}

# Read a sub-dictionary of numbers; allowed maps each name to its range
proc ::ammos::spec::subdict {path line key value allowed {optional {}}} {
    set names [lmap name [dict keys $allowed] {expr {$name in $optional ? [continue] : $name}}]
    if {[llength $value] % 2} {
        fail $path $line $key "expected pairs of name and value; allowed names are [join [dict keys $allowed] {, }]"
    }
    set result [dict create]
    foreach {name item} $value {
        if {![dict exists $allowed $name]} {
            fail $path $line $key "unknown entry '$name'; allowed are [join [dict keys $allowed] {, }]"
        }
        if {[dict exists $result $name]} {
            fail $path $line $key "duplicate entry '$name'; each entry is allowed once"
        }
        dict set result $name [number $path $line $key $item [dict get $allowed $name] "$name ="]
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            fail $path $line $key "missing entry '$name'; required are [join $names {, }]"
        }
    }
    return $result
}

proc ::ammos::spec::check_loop {path line key value allowed spec} {
    set coefficient "a decimal number such as 0.92446"
    set loop [subdict $path $line $key $value [dict create a1 $coefficient a2 $coefficient \
        a3 $coefficient g1 "above 0, because the resonator needs it"]]
    if {[dict get $loop g1] <= 0} {
        fail $path $line $key "g1 = [dict get $loop g1] is out of range; allowed is above 0, because the resonator needs it"
    }
    return $loop
}

proc ::ammos::spec::check_choice {path line key value allowed spec} {
    if {$value ni $allowed} {
        fail $path $line $key "'$value' is not a choice of $key; allowed are [join $allowed {, }]"
    }
    return $value
}

proc ::ammos::spec::check_noise {path line key value allowed spec} {
    set noise [subdict $path $line $key $value {resistor "above 0 V rms" total "above 0 V rms"}]
    dict for {name item} $noise {
        if {$item <= 0} {
            fail $path $line $key "$name = $item is out of range; allowed is above 0 V rms"
        }
    }
    if {[dict get $noise resistor] >= [dict get $noise total]} {
        fail $path $line $key "resistor = [dict get $noise resistor] is out of range; allowed is below total = [dict get $noise total]"
    }
    return $noise
}

# Common-mode ranges from the headroom of OA1 at the low supply corner
proc ::ammos::spec::cm_ranges {vdd} {
    set facts [::ammos::kit::facts]
    set low_supply [expr {$vdd * (1.0 - [dict get $facts supply_tolerance])}]
    set input_low [expr {[dict get $facts pair_vgs_max] + [dict get $facts tail_vds_min]}]
    set input_high [expr {$low_supply - [dict get $facts driver_vsg_max] + [dict get $facts vth_n_min]}]
    set output_low [expr {[dict get $facts cascode_load_min] + [dict get $facts swing_max]}]
    set output_high [expr {$low_supply - [dict get $facts driver_vsd_min] - [dict get $facts swing_max]}]
    return [list $input_low $input_high $output_low $output_high]
}

# Compare with the exact bounds, print them rounded
proc ::ammos::spec::cm_range {path line key value low high label} {
    if {$value < $low || $value > $high} {
        fail $path $line $key "$label; allowed is [cm_text $low $high]"
    }
}

proc ::ammos::spec::cm_text {low high} {
    return "[format %.4g $low] to [format %.4g $high]"
}

proc ::ammos::spec::check_incm {path line key value allowed spec} {
    lassign [cm_ranges [dict get $spec vdd]] low high
    set value [number $path $line $key $value "[cm_text $low $high] V"]
    cm_range $path $line $key $value $low $high \
        "input_cm = $value V is outside the input pair's range at the worst corner"
    return $value
}

proc ::ammos::spec::check_outcm {path line key value allowed spec} {
    lassign [cm_ranges [dict get $spec vdd]] - - low high
    set value [number $path $line $key $value "[cm_text $low $high] V"]
    cm_range $path $line $key $value $low $high \
        "output_cm = $value V is outside OA1's output range at the worst corner"
    return $value
}

proc ::ammos::spec::check_bandgap {path line key value allowed spec} {
    set bandgap [subdict $path $line $key $value {vref "0.3 to 0.9 V" iout "above 0 A"} {iout}]
    range $path $line $key [dict get $bandgap vref] 0.3 0.9 "vref = [dict get $bandgap vref] V is out of range"
    if {[dict exists $bandgap iout] && [dict get $bandgap iout] <= 0} {
        fail $path $line $key "iout = [dict get $bandgap iout] is out of range; allowed is above 0 A"
    }
    return $bandgap
}

# Check that Ri, R1 and R3 leave OA1 a share of the noise total
#
# The terms come from the loop filter's components, so coefficients that the
# loop filter step cannot build are refused here as well. The limit is the one
# the sizing uses, the total less its noise margin.
proc ::ammos::spec::check_budget {path spec where} {
    try {
        set components [dict get [::ammos::loopfilter::run $spec] components]
    } trap {AMMOS LOOPFILTER} {message} {
        fail $path [dict get $where loopfilter] loopfilter "$message; allowed are coefficients that split into a resonator and an integrator at this osr and delay"
    }

    set terms [::ammos::ota::resistor_noise [dict get $spec band] $components]
    set resistors [expr {sqrt([dict get $terms Ri] + [dict get $terms R1] + [dict get $terms R3])}]
    set margin [dict get $::ammos::ota::choice noise_margin]
    set limit [expr {$margin * [dict get $spec noise total]}]
    if {$resistors >= $limit} {
        set parts [lmap name {Ri R1 R3} {format "%s %.2f" $name [expr {sqrt([dict get $terms $name]) * 1e6}]}]
        fail $path [dict get $where noise] noise [format "Ri, R1 and R3 alone give %.3f uV rms (%s), which leaves OA1 nothing; allowed is below %.3f uV rms, the total less the sizing's noise margin of %.0f %%" \
            [expr {$resistors * 1e6}] [join $parts {, }] [expr {$limit * 1e6}] [expr {(1.0 - $margin) * 100.0}]]
    }
}

# Normalised spec, one key per line
proc ::ammos::spec::format_spec {spec} {
    set lines {}
    dict for {key value} $spec {
        lappend lines [list $key $value]
    }
    return [join $lines \n]\n
}
