# OA1 sizing tests
package require tcltest 2.5
namespace import ::tcltest::*

set home [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $home ammos]
package require ammos
if {[info commands ::ammos::gmid::read] eq ""} {
    source [file join $home ammos gmid.tcl]
}
source [file join $home tests misses.tcl]
namespace eval ::ota_test {
    variable first [file join $::home specs mems_mic_20k.spec]
    variable corners {tt ss_cold ss_hot ff_cold ff_hot sf fs}
}

# Loop filter as the build's loopfilter step writes it
proc ota_loopfilter {spec} {
    set result [::ammos::loopfilter::run $spec]
    dict set result corners [::ammos::passives::corners [dict get $result components] \
        [::ammos::passives::read]]
    return $result
}

proc ota_tables {} {
    if {![info exists ::ota_test::tables]} {
        set ::ota_test::tables [::ammos::gmid::read]
    }
    return $::ota_test::tables
}

# Design swing of the first chip with an ideal OA1, V differential peak, as
# ::ammos::resonator::design_swing gives it on the first chip's loop filter
proc ota_swing {} {
    return 0.2273
}

proc ota_first_spec {} {
    return [::ammos::spec::read $::ota_test::first]
}

# Sizing of the first chip, made once
proc ota_first_sizes {} {
    if {![info exists ::ota_test::sizes]} {
        puts "ota.test: sizing the first chip"
        set spec [ota_first_spec]
        set ::ota_test::loopfilter [ota_loopfilter $spec]
        set ::ota_test::sizes [::ammos::ota::sizes $spec $::ota_test::loopfilter [ota_tables] [ota_swing]]
    }
    return $::ota_test::sizes
}

proc ota_first_loopfilter {} {
    ota_first_sizes
    return $::ota_test::loopfilter
}

# Copy of the first spec with one line replaced
proc ota_variant {name pattern line} {
    set channel [open $::ota_test::first r]
    set text [read $channel]
    close $channel
    regsub -line $pattern $text $line text
    return [::ammos::spec::read [makeFile $text $name]]
}

# Run a script and return its error code and message, or "accepted"
proc ota_refusal {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return accepted
    }
    return "[join [lrange [dict get $options -errorcode] 0 2]]: $message"
}

# Error code of a script, or "accepted"
proc ota_code {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return accepted
    }
    return [lrange [dict get $options -errorcode] 0 2]
}

# Run a script with one design choice changed
proc ota_with_choice {key value script} {
    set saved $::ammos::ota::choice
    dict set ::ammos::ota::choice $key $value
    try {
        uplevel 1 $script
    } finally {
        set ::ammos::ota::choice $saved
    }
}

# ngspice on the schematic netlist of the sized OA1 at tt
#
# The deck loads the outputs with R1 and R4 to the input common mode, Cf
# there and the wiring estimate to ground, holds the inputs at the common mode through 1 GH for DC, and feeds the
# differential drive through 1 F. R1 and R4 are noiseless in the .noise run.
proc ota_second_opinion {} {
    if {[info exists ::ota_test::second]} {
        return $::ota_test::second
    }
    set sizes [ota_first_sizes]
    set spec [ota_first_spec]
    set folder [makeDirectory ota_second]
    puts "ota.test: writing the schematic netlist into $folder"
    ::ammos::schematic::write ota1 [::ammos::ota::devices $sizes] [::ammos::ota::ports] $folder
    set netlist [::ammos::schematic::netlist ota1 $folder]
    set components [dict get [ota_first_loopfilter] components]
    set values [dict create @NETLIST@ $netlist @VDD@ [dict get $spec vdd] \
        @VOCM@ [dict get $spec output_cm] @VICM@ [dict get $spec input_cm] \
        @IBIAS@ [dict get $sizes ibias] @R1@ [dict get $components R1] @R4@ [dict get $components R4] \
        @CF@ [dict get $components Cf] @CLOAD@ [dict get $sizes operating wiring]]
    set deck [string map $values {OA1 sized by gm/ID, second opinion at tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=@VDD@
.include @NETLIST@

vdd VDD 0 {vdd}
vss VSS 0 0
vcm VCM 0 @VOCM@
vic cmin 0 @VICM@
ib VDD IBIAS @IBIAS@
xdut INP INN OUTP OUTN OUTP OUTN VCM IBIAS VDD VSS ota1

rl1 OUTP cmin @R1@ noisy=0
rl2 OUTN cmin @R1@ noisy=0
rm1 OUTP cmin @R4@ noisy=0
rm2 OUTN cmin @R4@ noisy=0
cf1 OUTP cmin @CF@
cf2 OUTN cmin @CF@
cl1 OUTP 0 @CLOAD@
cl2 OUTN 0 @CLOAD@

efp fbp cmin OUTN OUTP 0.5
efn fbn cmin OUTP OUTN 0.5
lfp fbp INP 1e9
lfn fbn INN 1e9
vin drv 0 dc 0 ac 1
ep drp 0 drv 0 0.5
en drn 0 drv 0 -0.5
cdp drp INP 1
cdn drn INN 1

.control
set num_threads=1
op
let supply = -i(vdd)
echo "supply_a = $&supply"
ac dec 40 1 1e9
let gain_db = db(v(OUTP) - v(OUTN))
let dc = gain_db[0]
echo "gain_db = $&dc"
meas ac ugb_hz when gain_db = 0 fall = 1
noise v(OUTP,OUTN) vin dec 50 20 20e3 1
setplot noise2
let noise = inoise_total
echo "noise_v = $&noise"
.endc
.end
}]
    set path [file join $folder second.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder

    puts "ota.test: running ngspice"
    set saved [pwd]
    set kit [expr {[info exists ::env(PDK)] ? [list $::env(PDK)] : {}}]
    set ::env(PDK) ihp-sg13g2
    cd $folder
    try {
        set status [catch {exec ngspice -b second.sp 2>@1} log]
    } finally {
        cd $saved
        if {[llength $kit]} {
            set ::env(PDK) [lindex $kit 0]
        } else {
            unset ::env(PDK)
        }
    }
    if {$status && ![string match "*gain_db*" $log]} {
        error "ngspice failed: [string range $log end-400 end]"
    }
    set result [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(supply_a|gain_db|ugb_hz|noise_v)\s*=\s*(\S+)} [string trim $line] -> key value]
                && [string is double -strict $value]} {
            dict set result $key $value
        }
    }
    foreach key {supply_a gain_db ugb_hz noise_v} {
        if {![dict exists $result $key]} {
            error "ngspice printed no $key; see $folder"
        }
    }
    set ::ota_test::second $result
    return $result
}

proc ota_model_tt {} {
    return [::ammos::ota::model [ota_first_sizes] [ota_first_loopfilter] [ota_tables] tt]
}

# Relative miss of the model against ngspice, printed
proc ota_compare {label model ngspice scale unit} {
    set miss [expr {$model / $ngspice - 1.0}]
    puts [format "ota.test: %-26s sizing %9.4g %s, ngspice %9.4g %s, %+.1f %%" $label \
        [expr {$model * $scale}] $unit [expr {$ngspice * $scale}] $unit [expr {100.0 * $miss}]]
    return $miss
}

# Drawable records

# 30 records before the swing work, plus MB6, M21, M22, two detector lines of
# three segments, the cascode leg's line of five and the pair's dummies for
# the first chip
test ota-records "forty-six records, the pair at m = 4 and every finger drawable" -body {
    set bad {}
    set records [::ammos::ota::devices [ota_first_sizes]]
    foreach record $records {
        set params [dict get $record params]
        if {[dict get $record model] ni {sg13_lv_nmos sg13_lv_pmos}} continue
        set finger [expr {[dict get $params w] / [dict get $params ng]}]
        set fine [expr {abs($finger * 100 - round($finger * 100)) < 1e-6
            && abs([dict get $params l] * 100 - round([dict get $params l] * 100)) < 1e-6}]
        if {$finger < 0.3 || !$fine} {
            lappend bad [dict get $record name]
        }
        if {[dict get $record role] eq "pair" && [dict get $params m] != 4} {
            lappend bad [dict get $record name]
        }
    }
    list [llength $records] $bad
} -result {46 {}}

test ota-pair-length "the pair is NMOS with L of 4 to 8 um" -body {
    set pair [dict get [ota_first_sizes] pair]
    expr {[dict get $pair l] >= 4.0 && [dict get $pair l] <= 8.0}
} -result 1

# The sizing's own figures at every corner

test ota-model-keys "the model has every key of the interface at every corner" -body {
    set missing {}
    foreach corner $::ota_test::corners {
        set model [::ammos::ota::model [ota_first_sizes] [ota_first_loopfilter] [ota_tables] $corner]
        foreach key {a0 gbw ugb p2 zero pm idd noise cin} {
            if {![dict exists $model $key]} {
                lappend missing $corner/$key
            }
        }
        foreach key {thermal kf_eff rms} {
            if {![dict exists $model noise $key]} {
                lappend missing $corner/noise/$key
            }
        }
    }
    set missing
} -result {}

test ota-model-figures "gain, margin and current hold at every corner, unity gain at tt in range" -body {
    set bad {}
    foreach corner $::ota_test::corners {
        set model [::ammos::ota::model [ota_first_sizes] [ota_first_loopfilter] [ota_tables] $corner]
        set gain [expr {20.0 * log10([dict get $model a0])}]
        puts [format "ota.test: %-8s gain %5.1f dB, ugb %5.2f MHz, margin %5.1f deg, %5.1f uA" $corner $gain \
            [expr {[dict get $model ugb] * 1e-6}] [dict get $model pm] [expr {[dict get $model idd] * 1e6}]]
        if {$gain < 66.0 || [dict get $model pm] < 55.0 || [dict get $model idd] > 60e-6} {
            lappend bad $corner
        }
    }
    set ugb [dict get [ota_model_tt] ugb]
    if {$ugb < 5e6 || $ugb > 8e6} {
        lappend bad ugb
    }
    set bad
} -result {}

test ota-report "the report names every corner and noise term" -body {
    set text [::ammos::ota::report [ota_first_spec] [ota_first_loopfilter] [ota_tables] [ota_swing]]
    set missing {}
    foreach word [concat $::ota_test::corners {Ri R1 R3 OA1 total supply}] {
        if {![regexp -line "^\\s+$word\\s" $text]} {
            lappend missing $word
        }
    }
    set missing
} -result {}

test ota-report-band "the noise heading names the spec's band" -body {
    set spec [ota_variant band16k.spec {^band .*$} {band {20 16e3}}]
    set narrow [::ammos::ota::report $spec [ota_loopfilter $spec] [ota_tables] [ota_swing]]
    set full [::ammos::ota::report [ota_first_spec] [ota_first_loopfilter] [ota_tables] [ota_swing]]
    set result {}
    foreach text [list $narrow $full] {
        regexp -line {^Input noise, .*$} $text heading
        puts "ota.test: $heading"
        lappend result $heading
    }
    set result
} -result {{Input noise, 20 Hz to 16 kHz at 27 C (uV rms)} {Input noise, 20 Hz to 20 kHz at 27 C (uV rms)}}

test ota-hertz "frequencies in headings take Hz, kHz or MHz" -body {
    lmap frequency {20 999 1000 16e3 2.5e6} {::ammos::ota::hertz $frequency}
} -result {{20 Hz} {999 Hz} {1 kHz} {16 kHz} {2.5 MHz}}

test ota-changed-spec "a larger noise total gives less tail current and a narrower pair" -body {
    set spec [ota_variant loose.spec {^noise .*$} {noise {resistor 5.6e-6 total 9e-6}}]
    set loose [::ammos::ota::sizes $spec [ota_first_loopfilter] [ota_tables] [ota_swing]]
    set sizes [ota_first_sizes]
    list [expr {[dict get $loose tail ng] < [dict get $sizes tail ng]}] \
        [expr {[dict get $loose pair w] < [dict get $sizes pair w]}]
} -result {1 1}

# Corner network and the Rz zero, by hand

# At a resistor ratio of 1.25 and a capacitor ratio of 0.9 the resistors grow
# by 1.25, the capacitors shrink to 0.9 of their value, and f0 falls by
# 1.25 x 0.9 = 1.125 to 16000 / 1.125 = 14222.2 Hz.
test ota-network-corner "the network at a capacitor ratio of 0.9 takes 0.9 C and 1.25 R" -body {
    set network [dict create Ri 100e3 R1 400e3 R3 50e3 C1 10e-12 C2 2e-12 R4 2e6 Cf 1e-12 f0 16000.0 \
        ff_hot {resistor 1.25 capacitor 0.9}]
    set values [::ammos::ota::network_at $network ff_hot]
    lmap name {Ri R1 R3 R4 C1 C2 Cf f0} {format %.6g [dict get $values $name]}
} -result {125000 500000 62500 2.5e+06 9e-12 1.8e-12 9e-13 14222.2}

# At tt R1 = 1.88728 MOhm and R4 = 2 MOhm take 0.529863 + 0.5 uS, so removing
# R4 must raise the gain by 20 log10(g2 / (g2 - 0.5 uS)); the outputs carry
# the 5 pF wiring estimate and Cf = 0.708712 pF.
test ota-chip-load "the model loads each output with R1, R4, Cf and the wiring estimate" -body {
    set sizes [ota_first_sizes]
    set loopfilter [ota_first_loopfilter]
    set tables [ota_tables]
    set point [::ammos::ota::operating_point $sizes $tables tt]
    set network [::ammos::ota::network $loopfilter]
    set loaded [::ammos::ota::small_signal $sizes $network tt $point]
    set light [::ammos::ota::small_signal $sizes [dict replace $network R4 1e30] tt $point]
    set casc [dict get $point casc]
    set g2 [expr {[dict get $point driver gds] + [dict get $casc gds] * [dict get $point sink gds] / [dict get $casc gm]
        + 1.0 / [dict get $network R1] + 1.0 / [dict get $network R4]}]
    set expected [expr {20.0 * log10($g2 / ($g2 - 1.0 / [dict get $network R4]))}]
    set found [expr {20.0 * log10([dict get $light a0] / [dict get $loaded a0])}]
    puts [format "ota.test: R4 costs %.3f dB of gain at tt, by hand %.3f dB; load capacitance %.4g F" \
        $found $expected [::ammos::ota::load_cap $network tt]]
    list [expr {abs($found - $expected) < 1e-6}] [format %.6g [::ammos::ota::load_cap $network tt]]
} -result {1 5.70871e-12}

# With gm2 = 100 uS, C1 = 1 pF, CL = 5 pF and Cc = 2 pF,
# Rz = (1 + (C1 + CL) / Cc + C1 CL / Cc^2) / gm2 = (1 + 3 + 1.25) / 100 uS = 52.5 kOhm.
# The zero 1 / (2 pi Cc (Rz - 1/gm2)) = 1 / (2 pi 2 pF 42.5 kOhm) = 1.8724 MHz then
# equals the Miller estimate gm2 Cc / (2 pi (C1 CL + Cc (C1 + CL))) = 2e-16 / (2 pi 17e-24).
test ota-cancel-hand "Rz for gm2 100 uS, C1 1 pF, CL 5 pF and Cc 2 pF is 52.5 kOhm" -body {
    set point [dict create driver [dict create gm 100e-6] node_cap 1e-12]
    format %.6g [::ammos::ota::cancel $point 2e-12 5e-12]
} -result 52500

test ota-zero-on-pole "the Rz zero lies on the Miller estimate of p2 at tt within 1 %" -body {
    set sizes [ota_first_sizes]
    set point [::ammos::ota::operating_point $sizes [ota_tables] tt]
    set gm2 [dict get $point driver gm]
    set c1 [dict get $point node_cap]
    set cl [::ammos::ota::load_cap [::ammos::ota::network [ota_first_loopfilter]] tt]
    set cc [::ammos::ota::cc_value $sizes tt]
    set rz [::ammos::ota::rz_value $sizes tt]
    set pi 3.141592653589793
    set p2 [expr {$gm2 * $cc / (2.0 * $pi * ($c1 * $cl + $cc * ($c1 + $cl)))}]
    set zero [expr {1.0 / (2.0 * $pi * $cc * ($rz - 1.0 / $gm2))}]
    puts [format "ota.test: at tt the Rz zero is at %.3f MHz, the Miller p2 at %.3f MHz" \
        [expr {$zero * 1e-6}] [expr {$p2 * 1e-6}]]
    expr {abs($zero / $p2 - 1.0) <= 0.01}
} -result 1

# Second opinion: ngspice on the schematic netlist at tt

test ota-second-gain "DC gain within 3 dB of ngspice" -body {
    set model [expr {20.0 * log10([dict get [ota_model_tt] a0])}]
    set ngspice [dict get [ota_second_opinion] gain_db]
    puts [format "ota.test: %-26s sizing %9.2f dB, ngspice %9.2f dB" "DC gain" $model $ngspice]
    expr {abs($model - $ngspice) <= 3.0}
} -result 1

test ota-second-ugb "unity-gain frequency within 30 % of ngspice" -body {
    expr {abs([ota_compare "unity-gain frequency" [dict get [ota_model_tt] ugb] \
        [dict get [ota_second_opinion] ugb_hz] 1e-6 MHz]) <= 0.30}
} -result 1

test ota-second-supply "supply current within 15 % of ngspice" -body {
    expr {abs([ota_compare "supply current" [dict get [ota_model_tt] idd] \
        [dict get [ota_second_opinion] supply_a] 1e6 uA]) <= 0.15}
} -result 1

test ota-second-noise "input noise over the band within 30 % of ngspice" -body {
    expr {abs([ota_compare "input noise" [dict get [ota_model_tt] noise rms] \
        [dict get [ota_second_opinion] noise_v] 1e6 uV]) <= 0.30}
} -result 1

# Refusals

test ota-low-vdd "vdd 1.0 V is refused for saturation, naming device and corner" -body {
    set spec [::ammos::spec::read [file join $home tests cases ota low_vdd.spec]]
    set result [ota_refusal {::ammos::ota::sizes $spec [ota_loopfilter $spec] [ota_tables] [ota_swing]}]
    puts "ota.test: $result"
    regexp {^AMMOS SIZE saturation: OA1 sizing: (the half tail under )?M[B0-9]+ at (ss_cold|ss_hot)( under the swing| with an output at [0-9.]+ V)? leaves saturation} $result
} -result 1

test ota-hand-sizes "a sizing moved to vdd 1.0 V is refused by the check" -body {
    set sizes [ota_first_sizes]
    dict set sizes operating vdd 1.0
    set result [ota_refusal {::ammos::ota::check $sizes [ota_first_loopfilter] [ota_tables]}]
    regexp {^AMMOS SIZE saturation: OA1 sizing: M[B0-9]+ at [a-z_]+ leaves saturation} $result
} -result 1

test ota-check-accepts "the first chip's sizing passes the check" -body {
    ota_refusal {::ammos::ota::check [ota_first_sizes] [ota_first_loopfilter] [ota_tables]}
} -result accepted

# Each limit just past the worst value of the first chip, and just short of it
proc ota_worst_headroom {} {
    set least Inf
    foreach corner $::ota_test::corners {
        dict for {name device} [dict get [::ammos::ota::model [ota_first_sizes] [ota_first_loopfilter] [ota_tables] $corner] devices] {
            set least [expr {min($least, [dict get $device vds] - [dict get $device vdsat])}]
        }
    }
    return $least
}

proc ota_corner_figures {key} {
    set values {}
    foreach corner $::ota_test::corners {
        set model [::ammos::ota::model [ota_first_sizes] [ota_first_loopfilter] [ota_tables] $corner]
        lappend values [expr {$key eq "gain" ? 20.0 * log10([dict get $model a0]) : [dict get $model idd]}]
    }
    return $values
}

test ota-headroom-limit "headroom just above and just below the worst device" -body {
    set worst [ota_worst_headroom]
    list [ota_with_choice headroom [expr {$worst + 1e-4}] {
            ota_code {::ammos::ota::check [ota_first_sizes] [ota_first_loopfilter] [ota_tables]}}] \
        [ota_with_choice headroom [expr {$worst - 1e-4}] {
            ota_code {::ammos::ota::check [ota_first_sizes] [ota_first_loopfilter] [ota_tables]}}]
} -result {{AMMOS SIZE saturation} accepted}

test ota-gain-limit "gain limit just above and just below the worst corner" -body {
    set worst [tcl::mathfunc::min {*}[ota_corner_figures gain]]
    list [ota_with_choice gain_least [expr {$worst + 0.01}] {
            ota_code {::ammos::ota::check [ota_first_sizes] [ota_first_loopfilter] [ota_tables]}}] \
        [ota_with_choice gain_least [expr {$worst - 0.01}] {
            ota_code {::ammos::ota::check [ota_first_sizes] [ota_first_loopfilter] [ota_tables]}}]
} -result {{AMMOS SIZE gain} accepted}

test ota-supply-limit "supply limit just below and just above the worst corner" -body {
    set worst [tcl::mathfunc::max {*}[ota_corner_figures supply]]
    list [ota_with_choice supply_most [expr {$worst - 1e-8}] {
            ota_code {::ammos::ota::check [ota_first_sizes] [ota_first_loopfilter] [ota_tables]}}] \
        [ota_with_choice supply_most [expr {$worst + 1e-8}] {
            ota_code {::ammos::ota::check [ota_first_sizes] [ota_first_loopfilter] [ota_tables]}}]
} -result {{AMMOS SIZE supply} accepted}

test ota-least-order "the least of unequal values in both orders" -body {
    list [lindex [::ammos::ota::least {{a 0.06} {b 0.04}}] 0] \
        [lindex [::ammos::ota::least {{b 0.04} {a 0.06}}] 0]
} -result {b b}

test ota-greatest-order "the greatest of unequal values in both orders" -body {
    list [lindex [::ammos::ota::greatest {{a 50e-6} {b 52e-6}}] 0] \
        [lindex [::ammos::ota::greatest {{b 52e-6} {a 50e-6}}] 0]
} -result {b b}

test ota-noise-refused "a noise total the resistors nearly fill is refused" -body {
    # Set the total past the reader, which refuses it with the same limit
    set spec [ota_first_spec]
    dict set spec noise total 6.5e-6
    ota_code {::ammos::ota::sizes $spec [ota_first_loopfilter] [ota_tables] [ota_swing]}
} -result {AMMOS SIZE noise}

# Size the first chip with one choice changed and return the change in
# second-stage units, or the error code
proc ota_second_stage_with {key value spec} {
    ota_with_choice $key $value {
        set result [ota_code {set sizes [::ammos::ota::sizes $spec [ota_first_loopfilter] [ota_tables] [ota_swing]]}]
    }
    if {$result ne "accepted"} {
        return $result
    }
    return [expr {[dict get $sizes casc ng] - [dict get [ota_first_sizes] casc ng]}]
}

# Least margin over the corners and the margin at tt of the first chip
proc ota_margins {} {
    set least Inf
    foreach corner $::ota_test::corners {
        set margin [dict get [::ammos::ota::model [ota_first_sizes] [ota_first_loopfilter] [ota_tables] $corner] pm]
        set least [expr {min($least, $margin)}]
    }
    return [list $least [dict get [ota_model_tt] pm]]
}

test ota-margin-corner-limit "a corner margin just above the worst corner adds a unit, just below it does not" -body {
    lassign [ota_margins] worst typical
    puts [format "ota.test: least margin over the corners %.3f deg" $worst]
    list [ota_second_stage_with pm_corner [expr {$worst + 0.01}] [ota_first_spec]] \
        [ota_second_stage_with pm_corner [expr {$worst - 0.01}] [ota_first_spec]]
} -result {1 0}

test ota-margin-typical-limit "a margin at tt just above the first chip's adds a unit, just below it does not" -body {
    lassign [ota_margins] worst typical
    puts [format "ota.test: margin at tt %.3f deg" $typical]
    list [ota_second_stage_with pm_typical [expr {$typical + 0.01}] [ota_first_spec]] \
        [ota_second_stage_with pm_typical [expr {$typical - 0.01}] [ota_first_spec]]
} -result {1 0}

test ota-margin-out-of-reach "a corner margin that no second stage reaches is refused" -body {
    set result [ota_with_choice pm_corner 120.0 {
        ota_refusal {::ammos::ota::sizes [ota_first_spec] [ota_first_loopfilter] [ota_tables] [ota_swing]}}]
    puts "ota.test: $result"
    set result
} -match glob -result {AMMOS SIZE stability: OA1 sizing: no second stage up to * uA per side keeps a phase margin of 120.0 deg *}

# The spec's noise limit is moved to the first chip's total, and the margin
# choice is scaled to match, so the budget and the sizing stay as they are.
test ota-noise-total-limit "a total just above the limit is refused, just below it is accepted" -body {
    set spec [ota_first_spec]
    set budget [::ammos::ota::budget $spec [::ammos::ota::network [ota_first_loopfilter]]]
    set oa1 [dict get [ota_model_tt] noise rms]
    set total [expr {sqrt([dict get $budget Ri] + [dict get $budget R1] + [dict get $budget R3] + $oa1 ** 2)}]
    set held [dict get $budget limit]
    puts [format "ota.test: total input noise of the first chip %.4f uV rms" [expr {$total * 1e6}]]
    set result {}
    foreach scale {0.9999 1.0001} {
        set limit [expr {$total * $scale}]
        dict set spec noise total $limit
        set outcome [ota_with_choice noise_margin [expr {$held / $limit}] {
            ota_code {set sizes [::ammos::ota::sizes $spec [ota_first_loopfilter] [ota_tables] [ota_swing]]}}]
        if {$outcome eq "accepted"} {
            set outcome [expr {$sizes eq [ota_first_sizes] ? "same sizes" : "other sizes"}]
        }
        lappend result $outcome
    }
    set result
} -result {{AMMOS SIZE noise} {same sizes}}

# The loop gain is scanned from 10 f0 upward, so an f0 moved above a tenth of
# the crossover hides the last unity crossing.
test ota-crossing-limit "a scan that starts just above the crossover is refused, just below it is not" -body {
    set crossover [dict get [ota_model_tt] crossover]
    set result {}
    foreach scale {1.01 0.99} {
        set lf [ota_first_loopfilter]
        dict set lf predictions f0 [expr {$crossover / 10.0 * $scale}]
        set outcome [ota_code {set model [::ammos::ota::model [ota_first_sizes] $lf [ota_tables] tt]}]
        if {$outcome eq "accepted"} {
            set outcome [expr {abs([dict get $model crossover] / $crossover - 1.0) < 1e-3}]
        }
        lappend result $outcome
    }
    set result
} -result {{AMMOS SIZE stability} 1}

# Strong-inversion end of one grid block, in A/m
proc ota_strong_end {device length drain} {
    dict for {block columns} [dict get [ota_tables] $device tt] {
        if {abs([lindex $block 0] - $length) < 1e-12 && abs([lindex $block 1] - $drain) < 1e-9} {
            return [lindex [dict get $columns id_w] end]
        }
    }
    error "no block $length $drain"
}

test ota-inversion-limit "a density just past the strong-inversion end is refused, just inside it is not" -body {
    set end [ota_strong_end nmos 6e-6 0.4]
    set result {}
    foreach scale {1.001 0.999} {
        lappend result [ota_code {::ammos::ota::operate [ota_tables] M1 nmos tt 6.0 1.0 [expr {$end * $scale * 1e-6}] 0.4}]
    }
    set result
} -result {{AMMOS SIZE inversion} accepted}

# The loads take more than the pair once W_load / W_lbdiode reaches W_tail / (2 W_lbsink)
test ota-mirror-limit "quiet loads just wider than the pair's share are refused, just narrower are not" -body {
    set sizes [ota_first_sizes]
    set edge [expr {[::ammos::ota::width [dict get $sizes lbdiode]] * [::ammos::ota::width [dict get $sizes tail]]
        / (2.0 * [::ammos::ota::width [dict get $sizes lbsink]])}]
    set result {}
    foreach scale {1.001 0.999} {
        dict set sizes load [dict create w [expr {$edge * $scale}] l 8.0 ng 15 m 1]
        lappend result [ota_code {::ammos::ota::operating_point $sizes [ota_tables] tt}]
    }
    set result
} -result {{AMMOS SIZE mirror} accepted}

test ota-rppd-width "an Rz width that the unit table lacks is refused" -body {
    set sizes [ota_first_sizes]
    set result [list [ota_code {::ammos::ota::rz_value $sizes tt}]]
    dict set sizes rz w 1.0
    lappend result [ota_code {::ammos::ota::rz_value $sizes tt}]
    lappend result [ota_with_choice rz_width 1.0 {
        ota_code {::ammos::ota::sizes [ota_first_spec] [ota_first_loopfilter] [ota_tables] [ota_swing]}}]
} -result {accepted {AMMOS SIZE rppd} {AMMOS SIZE rppd}}

test ota-unknown-corner "a model at an unknown corner is refused" -body {
    ota_code {::ammos::ota::model [ota_first_sizes] [ota_first_loopfilter] [ota_tables] nocorner}
} -result {AMMOS SIZE corner}

# Missing and garbled inputs

foreach {name change} {
    empty {set lf {}}
    not-a-dict {set lf {a b c}}
    no-components {dict unset lf components}
    no-r1 {dict unset lf components R1}
    r1-text {dict set lf components R1 lots}
    r1-negative {dict set lf components R1 -5e6}
    no-f0 {dict unset lf predictions f0}
    no-corners {dict unset lf corners}
    no-ss-hot {dict unset lf corners ss_hot}
    ratio-text {dict set lf corners ff_hot resistor fast}
} {
    test ota-loopfilter-$name "a loop filter with $name fails" -body {
        set lf [ota_first_loopfilter]
        eval $change
        ota_code {::ammos::ota::sizes [ota_first_spec] $lf [ota_tables] [ota_swing]}
    } -result {AMMOS SIZE loopfilter}
}

test ota-tables-empty "empty tables fail" -body {
    lindex [ota_code {::ammos::ota::sizes [ota_first_spec] [ota_first_loopfilter] {} [ota_swing]}] 0
} -result AMMOS

test ota-tables-no-pmos "tables without the PMOS device fail" -body {
    set tables [ota_tables]
    dict unset tables pmos
    lindex [ota_code {::ammos::ota::sizes [ota_first_spec] [ota_first_loopfilter] $tables [ota_swing]}] 0
} -result AMMOS

test ota-tables-garbled "tables with a garbled block fail" -body {
    set tables [ota_tables]
    set blocks [dict get $tables nmos tt]
    set key [lindex [dict keys $blocks] 0]
    dict set tables nmos tt [dict create $key {gmid {a b}}]
    expr {[ota_refusal {::ammos::ota::sizes [ota_first_spec] [ota_first_loopfilter] $tables [ota_swing]}] ne "accepted"}
} -result 1

test ota-tables-missing-folder "a missing table folder fails" -body {
    ota_code {::ammos::ota::sizes [ota_first_spec] [ota_first_loopfilter] \
        [::ammos::gmid::read [file join [temporaryDirectory] nofolder]] [ota_swing]}
} -result {AMMOS GMID MISSING}

# Progress of ammos size

# Run ammos size on the case at 16 kHz and OSR 96 once, keeping stdout and stderr apart
proc ota_size_command {} {
    if {![info exists ::ota_test::size_command]} {
        puts "ota.test: running ammos size"
        set errors [makeFile {} size_stderr.txt]
        # Keep a refusal as well, so that the second test does not size again
        set failed [catch {exec [info nameofexecutable] [file join $::home bin ammos] size \
            [file join $::home tests cases spec band16k_osr96.spec] 2> $errors} output]
        set channel [open $errors r]
        set ::ota_test::size_command [list $output [split [string trim [read $channel]] \n] $failed]
        close $channel
    }
    lassign $::ota_test::size_command output progress failed
    if {$failed} {
        error "ammos size refused band16k_osr96.spec: [lindex $progress end]"
    }
    return [list $output $progress]
}

# Ammos refuses band16k_osr96 since the detector was degenerated: its earlier
# coefficients swing 0.327 V, and a half tail leaves saturation at ss_cold
test ota-progress-corners "ammos size prints a progress line per corner on stderr, in order" -body {
    ::misses::outcome ota_progress_corners {
        lassign [ota_size_command] output progress
        foreach line $progress {
            puts "ota.test: $line"
        }
        set corners {}
        foreach line $progress {
            if {[regexp {^ammos: corner ([a-z_]+): gain [0-9.]+ dB, loop margin [0-9.]+ deg, Q [0-9.]+$} $line -> corner]} {
                lappend corners $corner
            }
        }
        list [lrange $progress 0 1] $corners
    } [list {{ammos: reading the gm/ID tables} {ammos: sizing OA1 for mems_mic_20k}} $::ota_test::corners]
} -result pass

test ota-progress-stdout "ammos size keeps progress off stdout and prints the pole against the band edge" -body {
    ::misses::outcome ota_progress_stdout {
        lassign [ota_size_command] output progress
        list [regexp -line {^ammos:} $output] [regexp -line -inline {^Resonator pole .*$} $output]
    } {0 {{Resonator pole 15.87 kHz, 0.992 of the band edge at 16 kHz}}}
} -result pass

# Gm/ID ladder

test ota-knob "each short device moves the gm/ID it answers to, and other refusals none" -body {
    lmap code {
        {AMMOS SIZE saturation at MB4} {AMMOS SIZE saturation at M3} {AMMOS SIZE saturation at M1}
        {AMMOS SIZE saturation at M6} {AMMOS SIZE noise tail} {AMMOS SIZE saturation at M11}
        {AMMOS SIZE saturation at M20} {AMMOS SIZE saturation at M8} {AMMOS SIZE saturation at halftail}
        {AMMOS SIZE gain} {AMMOS SIZE noise} {AMMOS SIZE saturation at M10}
    } {
        set knob [::ammos::ota::knob $code]
        expr {$knob eq "" ? "none" : $knob}
    }
} -result {load load driver driver driver cmload cmload none none none none none}

test ota-ladder-first "the first chip sizes on the first rung: driver at gm/ID 17, CMFB loads at 24" -body {
    set sizes [ota_first_sizes]
    list [dict get $sizes driver_gmid] [dict get $sizes cmload_gmid]
} -result {17.0 24.0}

test ota-ladder-resistor "a 5 uV resistor budget climbs to a driver at 20 and CMFB loads at 27" -body {
    set spec [::ammos::spec::read [file join $home tests cases ota resistor_5u.spec]]
    set sizes [::ammos::ota::sizes $spec [ota_loopfilter $spec] [ota_tables] [ota_swing]]
    puts "ota.test: resistor_5u sized with driver gm/ID [dict get $sizes driver_gmid], CMFB loads [dict get $sizes cmload_gmid]"
    list [dict get $sizes driver_gmid] [dict get $sizes cmload_gmid]
} -result {20.0 27.0}

test ota-ladder-first-rung-only "with the ladder cut to its first rung the same budget is refused" -body {
    set spec [::ammos::spec::read [file join $home tests cases ota resistor_5u.spec]]
    ota_with_choice cmload_gmids {24.0} {
        ota_code {::ammos::ota::sizes $spec [ota_loopfilter $spec] [ota_tables] [ota_swing]}
    }
} -result {AMMOS SIZE saturation}

# Finger width

puts "ota.test: finger width"

test ota-finger-limit "a finger of 10 um stays whole and one of 10.01 um splits in two" -body {
    list [::ammos::ota::mos 10.0 6.0 1] [::ammos::ota::mos 10.01 6.0 2 4]
} -result {{w 10.0 l 6.0 ng 1 m 1} {w 20.04 l 6.0 ng 4 m 4}}

test ota-finger-garbled "a finger width that is not a number fails" -body {
    catch {::ammos::ota::mos 9,5 6.0 1}
} -result 1

test ota-finger-widest "no finger of the first chip is wider than 10 um" -body {
    set wide {}
    foreach record [::ammos::ota::devices [ota_first_sizes]] {
        if {[dict get $record model] ni {sg13_lv_nmos sg13_lv_pmos}} continue
        set params [dict get $record params]
        if {[dict get $params w] / [dict get $params ng] > 10.0} {
            lappend wide [dict get $record name]
        }
    }
    set wide
} -result {}

cleanupTests
