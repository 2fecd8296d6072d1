# Spec reader tests
package require tcltest 2.5
namespace import ::tcltest::*

set home [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $home ammos]
package require ammos
set cases [file join $home tests cases spec]

# Run the reader on a case and return its error message
proc reject {name} {
    set path [file join $::cases $name.spec]
    if {![catch {::ammos::spec::read $path} message]} {
        return "accepted"
    }
    return [string map [list $::cases/ {}] $message]
}

# Each bad case: file, line, key and what is allowed
foreach {name expected} {
    unknown_key     {unknown_key.spec:7: gain: unknown key; allowed keys are chip, kit,*}
    missing_key     {missing_key.spec:5: osr: missing key; every spec file must set osr, so add it after band}
    missing_chip    {missing_chip.spec:2: chip: missing key; every spec file must set chip, so add it before kit}
    missing_chip_reordered {missing_chip_reordered.spec:2: chip: missing key; every spec file must set chip, so add it before vdd}
    empty           {empty.spec:1: chip: missing key; the file sets no keys, and every spec file must set chip, kit,*}
    comments_only   {comments_only.spec:1: chip: missing key; the file sets no keys,*}
    not_a_number    {not_a_number.spec:4: vdd: '1.2V' is not a finite decimal number; allowed is 0.9 to 1.5}
    vdd_high        {vdd_high.spec:4: vdd: *allowed is 0.9 to 1.5}
    vdd_low         {vdd_low.spec:4: vdd: *allowed is 0.9 to 1.5}
    osr_high        {osr_high.spec:6: osr: *allowed is 8 to 1024}
    osr_low         {osr_low.spec:6: osr: *allowed is 8 to 1024}
    osr_fraction    {osr_fraction.spec:6: osr: *not a whole decimal number; allowed is 8 to 1024}
    delay_high      {delay_high.spec:9: delay: *allowed is 0 to 1}
    full_scale_high {full_scale_high.spec:15: full_scale: *allowed is 0.1 to 2.0}
    scale_zero      {scale_zero.spec:10: scale: *allowed is above 0}
    duplicate_key   {duplicate_key.spec:7: vdd: duplicate key, first given on line 4; each key is allowed once}
    g1_zero         {g1_zero.spec:7: loopfilter: g1 = 0.0 is out of range; allowed is above 0*}
    g1_missing      {g1_missing.spec:7: loopfilter: missing entry 'g1'*}
    nokit           {nokit.spec:3: kit: kit 'nokit' is not supported; allowed is ihp-sg13g2}
    band_reversed   {band_reversed.spec:5: band: *allowed is 0 < low < high, in Hz}
    noise_order     {noise_order.spec:11: noise: *allowed is below total*}
    input_cm_low    {input_cm_low.spec:12: input_cm: *allowed is 0.5 to 0.93}
    input_cm_high   {input_cm_high.spec:12: input_cm: *allowed is 0.5 to 0.93}
    output_cm_high  {output_cm_high.spec:13: output_cm: *allowed is 0.45 to 0.78}
    bad_chip        {bad_chip.spec:2: chip: *allowed are letters, digits and underscore}
    unbalanced      {unbalanced.spec:5: band: *unbalanced braces*}
    extra_word      {extra_word.spec:6: osr: expected one value after the key, found 2 words ('75 76'); allowed is one value, with a list in braces*}
    brackets        {brackets.spec:5: band: square brackets do not group a value, so '\[20 20e3\]' reads as 2 words; allowed is one value, with a list in braces such as band {20 20e3}}
    no_value        {no_value.spec:6: osr: the key has no value; allowed is one value*}
    command_text    {command_text.spec:2: chip: '\[exec touch ammos_spec_injection\]' is not a name*}
    scale_infinite  {scale_infinite.spec:10: scale: 'Infinity' is not a finite decimal number; allowed is above 0}
    noise_infinite  {noise_infinite.spec:11: noise: total = 'Infinity' is not a finite decimal number; allowed is above 0 V rms}
    scale_overflow  {scale_overflow.spec:10: scale: '1e400' is not a finite decimal number; allowed is above 0}
    vdd_hex         {vdd_hex.spec:4: vdd: '0x1' is not a finite decimal number; allowed is 0.9 to 1.5}
    band_word       {band_word.spec:5: band: the high edge '20k' is not a finite decimal number; allowed is 0 < low < high, in Hz}
    input_cm_word   {input_cm_word.spec:13: input_cm: '0.6V' is not a finite decimal number; allowed is 0.5 to 0.93 V}
    a1_word         {a1_word.spec:8: loopfilter: a1 = '0.92446x' is not a finite decimal number; allowed is a decimal number*}
    vref_word       {vref_word.spec:18: bandgap: vref = '0.6V' is not a finite decimal number; allowed is 0.3 to 0.9 V}
    binary          {binary.spec:1: the file is not UTF-8 text (byte 0x89 at offset 0); allowed is UTF-8 text*}
    nul_byte        {nul_byte.spec:4: the file is not UTF-8 text (byte 0x00 at offset 86); allowed is*}
    latin1_comment  {latin1_comment.spec:4: the file is not UTF-8 text (byte 0xE9 at offset 103); allowed is*}
    noise_budget    {noise_budget.spec:12: noise: Ri, R1 and R3 alone give 5.622 uV rms (Ri 5.60, R1 0.40, R3 0.30), which leaves OA1 nothing; allowed is below 4.980 uV rms, the total less the sizing's noise margin of 17 %}
    noise_budget_past {noise_budget_past.spec:12: noise: Ri, R1 and R3 alone give 5.622 uV rms*allowed is below 5.619 uV rms*}
    loopfilter_split {loopfilter_split.spec:8: loopfilter: loop filter split: the filter cannot be built*; allowed are coefficients that split into a resonator and an integrator*}
    margin_high     {margin_high.spec:14: quantization_margin: *allowed is 0 to 60}
    margin_low      {margin_low.spec:14: quantization_margin: *allowed is 0 to 60}
    full_scale_low  {full_scale_low.spec:15: full_scale: *allowed is 0.1 to 2.0}
    output_cm_low   {output_cm_low.spec:13: output_cm: *allowed is 0.45 to 0.78}
    delay_low       {delay_low.spec:9: delay: *allowed is 0 to 1}
    vref_high       {vref_high.spec:16: bandgap: vref = 0.91 V is out of range; allowed is 0.3 to 0.9}
    iout_zero       {iout_zero.spec:16: bandgap: iout = 0.0 is out of range; allowed is above 0 A}
    input_cm_rounding {input_cm_rounding.spec:12: input_cm: *allowed is 0.5 to 0.9606}
    split_word      {split_word.spec:8: split: 'bigger' is not a choice of split; allowed are larger, smaller}
    split_both      {split_both.spec:8: split: 'larger smaller' is not a choice of split; allowed are larger, smaller}
    split_case      {split_case.spec:8: split: 'Larger' is not a choice of split; allowed are larger, smaller}
    split_missing   {split_missing.spec:7: split: missing key; every spec file must set split, so add it after loopfilter}
} {
    test spec-reject-$name "spec case $name is refused with file, line and key" \
        -body {reject $name} -match glob -result $expected
    lappend refused $name
}

test spec-allowed "every refusal says what is allowed or required" -body {
    set silent {}
    foreach name $refused {
        if {![regexp {allowed|must set|required} [reject $name]]} {
            lappend silent $name
        }
    }
    puts "spec.test: [llength $refused] refusals read"
    set silent
} -result {}

test spec-binary-printable "a file that is not text is refused without its raw bytes" -body {
    lmap name {binary nul_byte latin1_comment} {regexp {^[\x20-\x7e]+$} [reject $name]}
} -result {1 1 1}

test spec-utf8-comment "a comment in UTF-8 reads" -body {
    dict get [::ammos::spec::read [file join $cases utf8_comment.spec]] chip
} -result mems_mic_20k

test spec-directory "a folder in place of a spec file is refused" -body {
    catch {::ammos::spec::read $cases} message
    string map [list $cases {}] $message
} -result {: cannot read the spec file}

test spec-kit-not-installed "a kit missing under PDK_ROOT is refused with the allowed kit" -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [makeDirectory nopdk]
} -body {
    reject valid
} -cleanup {
    set env(PDK_ROOT) $saved
} -match glob -result {valid.spec:3: kit: kit 'ihp-sg13g2' is not installed under *; allowed is a supported kit installed under PDK_ROOT}

# Noise budget of Ri, R1 and R3

test spec-noise-inside "a noise total just large enough for Ri, R1 and R3 reads" -body {
    dict get [::ammos::spec::read [file join $cases noise_budget_inside.spec]] noise total
} -result 6.78e-6

test spec-noise-sizing "the reader's noise limit is the sizing's, on both sides" -body {
    set spec [::ammos::spec::read [file join $cases noise_budget_inside.spec]]
    set components [dict get [::ammos::loopfilter::run $spec] components]
    lmap total {6.77e-6 6.78e-6} {
        dict set spec noise total $total
        if {[catch {::ammos::ota::budget $spec $components} message options]} {
            lrange [dict get $options -errorcode] 0 2
        } else {
            format "share %.3f uV" [expr {sqrt([dict get [::ammos::ota::budget $spec $components] share]) * 1e6}]
        }
    }
} -result {{AMMOS SIZE noise} {share 0.242 uV}}

# Resonator pole against the band edge

test spec-pole-earlier "the first chip's earlier coefficients put the pole at 0.775 of the band edge" -body {
    set position [::ammos::loopfilter::pole_position [::ammos::spec::read [file join $home tests cases ntf earlier.spec]]]
    format "%.1f Hz, %.4f" [dict get $position f0] [dict get $position ratio]
} -result {15500.3 Hz, 0.7750}

test spec-pole-above-band "a pole above the band edge is named as such" -body {
    set spec [::ammos::spec::read [file join $home tests cases ntf earlier.spec]]
    list [::ammos::loopfilter::pole_text [dict replace $spec osr 96]] \
        [::ammos::loopfilter::pole_text [dict replace $spec osr 97]]
} -result {{resonator pole 19.84 kHz, 0.992 of the band edge at 20 kHz} {resonator pole 20.05 kHz, 1.002 of the band edge at 20 kHz (above the band, so the coefficients do not suit this band and osr)}}

test spec-pole-band16k "the first chip's coefficients at 16 kHz and OSR 96 put the pole at 0.992" -body {
    set position [::ammos::loopfilter::pole_position [::ammos::spec::read [file join $cases band16k_osr96.spec]]]
    format "%.1f Hz, %.4f" [dict get $position f0] [dict get $position ratio]
} -result {15872.3 Hz, 0.9920}

test spec-pole-no-band "the pole position of a spec without a band is refused" -body {
    set spec [::ammos::spec::read [file join $cases valid.spec]]
    dict unset spec band
    catch {::ammos::loopfilter::pole_position $spec} message options
    list [dict get $options -errorcode] $message
} -result {{AMMOS LOOPFILTER pole} {loop filter pole: the spec has no band}}

test spec-check-command "ammos check prints the pole against the band edge" -body {
    lmap path [list [file join $home specs mems_mic_20k.spec] [file join $cases band16k_osr96.spec]] {
        set output [exec [info nameofexecutable] [file join $home bin ammos] check $path]
        puts "spec.test: [lindex [split $output \n] end]"
        lindex [split $output \n] end
    }
} -result {{ammos: resonator pole 19.4 kHz, 0.970 of the band edge at 20 kHz} {ammos: resonator pole 15.87 kHz, 0.992 of the band edge at 16 kHz}}

test spec-check-command-refusal "ammos check on the issue's noise budget fails with file, line and key" -body {
    set path [file join $cases noise_budget.spec]
    list [catch {exec [info nameofexecutable] [file join $home bin ammos] check $path} message] \
        [string map [list $cases/ {}] $message]
} -match glob -result {1 {ammos: noise_budget.spec:12: noise: Ri, R1 and R3 alone give 5.622 uV rms*}}

test spec-no-substitution "a command in a value never runs" -body {
    set here [pwd]
    cd [makeDirectory injection]
    catch {::ammos::spec::read [file join $cases command_text.spec]}
    set ran [file exists ammos_spec_injection]
    cd $here
    set ran
} -result 0

test spec-missing-file "a missing spec file is refused" -body {
    reject does_not_exist
} -match glob -result {*does_not_exist.spec: cannot read the spec file}

test spec-valid "a valid case with a trailing comment reads" -body {
    set spec [::ammos::spec::read [file join $cases valid.spec]]
    list [dict get $spec osr] [dict get $spec loopfilter g1] [dict get $spec noise total]
} -result {75 0.0010538 8e-6}

test spec-split "both roots of the stage split read" -body {
    lmap name {valid split_smaller} {dict get [::ammos::spec::read [file join $cases $name.spec]] split}
} -result {larger smaller}

test spec-decimal "a whole number with a leading zero reads as decimal" -body {
    dict get [::ammos::spec::read [file join $cases osr_octal.spec]] osr
} -result 75

test spec-decimal-fraction "a number with a leading zero reads as decimal, not octal" -body {
    set path [makeFile [string map {"quantization_margin 15" "quantization_margin 015"} \
        [read [set channel [open [file join $home specs mems_mic_20k.spec]]]][close $channel]] octal_margin.spec]
    dict get [::ammos::spec::read $path] quantization_margin
} -result 15.0

test number-decimal "the shared number reader takes plain decimals only" -body {
    lmap value {1.5 -2e-3 .5 075 0x10 Inf NaN 1e400 1.2V {}} {::ammos::decimal $value}
} -result {1.5 -0.002 0.5 75.0 {} {} {} {} {} {}}

test spec-limit "vdd exactly at its limit is allowed" -body {
    dict get [::ammos::spec::read [file join $cases vdd_at_limit.spec]] vdd
} -result 1.5

test spec-first-chip "the first chip's spec reads" -body {
    dict get [::ammos::spec::read [file join $home specs mems_mic_20k.spec]] chip
} -result mems_mic_20k

cleanupTests
