# Signoff bench decks

namespace eval ::ammos::benches {
    namespace export ota_ac pole supply

    # Current of the IBIAS reference's rppd at res_typ and 27 C
    variable iref 229.05e-6
}

# Open-loop gain of ota1 under the chip's load
#
# Each output drives R1 and R4 to the common mode, standing for the two
# virtual grounds, and Cf and the wiring estimate. R1 and R4 are the loop
# filter's exact values at tt, each scaled at the corner by the current of one
# of its drawn segments against the segment's tt value in the unit table. One
# kit instance of a whole resistor would lump its body capacitance at the
# output, so the loads are behavioural. The wiring estimate is the sizing's.
#
# IBIAS follows a bandgap output whose current is set by an rppd resistor,
# because a current set by rhigh rises to 1.5 times typical at ff_hot. The
# bench scales the sized current by the corner's current through the same
# rppd; 229.05 uA is that current at res_typ and 27 C, from a one-device .op.
proc ::ammos::benches::ota_ac {spec loopfilter sizes} {
    set values [dict create]
    foreach name {R1 R4} {
        if {![dict exists $loopfilter components $name] || ![dict exists $loopfilter drawn $name]} {
            error "benches ota_ac: the loop filter has no exact and drawn $name"
        }
        set segment [dict get $loopfilter drawn $name]
        foreach key {device width length} {
            if {![dict exists $segment $key]} {
                error "benches ota_ac: the drawn $name has no $key"
            }
        }
        dict with segment {}
        set typical [::ammos::passives::resistance [::ammos::passives::read] tt $device $width $length]
        dict set values @$name@ [format %.6g [dict get $loopfilter components $name]]
        dict set values @${name}DEVICE@ $device
        dict set values @${name}W@ [format %.6g $width]
        dict set values @${name}L@ [format %.6g $length]
        dict set values @${name}SEGMENT@ [format %.8g $typical]
    }
    if {![dict exists $loopfilter components Cf]} {
        error "benches ota_ac: the loop filter has no Cf"
    }
    if {![dict exists $sizes operating wiring]} {
        error "benches ota_ac: the sizing has no wiring estimate"
    }
    dict set values @CF@ [format %.6g [dict get $loopfilter components Cf]]
    dict set values @CLOAD@ [format %.6g [dict get $sizes operating wiring]]
    set values [dict merge $values [dict create \
        @IBIAS@ [dict get $sizes ibias] \
        @IREF@ $::ammos::benches::iref \
        @VICM@ [dict get $spec input_cm] \
        @VOCM@ [dict get $spec output_cm] \
    ]]

    return [string map $values {OA1 open-loop gain, outputs loaded by R1, R4 and Cf
* Written by Ammos (ammos::benches::ota_ac); `make` rebuilds it

* supplies and references
vdd VDD 0 {vdd}
vss VSS 0 0
vcm VCM 0 @VOCM@
vic cmin 0 @VICM@
* IBIAS tracks an rppd-set reference at the corner
vrb nrb 0 0.6
xrb nrb 0 0 rppd w=2e-6 l=20e-6 m=1 b=0
bib VDD IBIAS i = @IBIAS@ * (-i(vrb)) / @IREF@

xdut INP INN OUTP OUTN OUTP OUTN VCM IBIAS VDD VSS ota1

* loads; R1 and R4 follow one drawn segment each, @R1SEGMENT@ and @R4SEGMENT@ Ohm at tt
vr1 nr1 0 0.1
xr1 nr1 0 0 @R1DEVICE@ w=@R1W@ l=@R1L@ m=1 b=0
bl1 OUTP cmin i = v(OUTP, cmin) * (-i(vr1)) * @R1SEGMENT@ / (0.1 * @R1@)
bl2 OUTN cmin i = v(OUTN, cmin) * (-i(vr1)) * @R1SEGMENT@ / (0.1 * @R1@)
vr4 nr4 0 0.1
xr4 nr4 0 0 @R4DEVICE@ w=@R4W@ l=@R4L@ m=1 b=0
bm1 OUTP cmin i = v(OUTP, cmin) * (-i(vr4)) * @R4SEGMENT@ / (0.1 * @R4@)
bm2 OUTN cmin i = v(OUTN, cmin) * (-i(vr4)) * @R4SEGMENT@ / (0.1 * @R4@)
cf1 OUTP cmin @CF@
cf2 OUTN cmin @CF@
cl1 OUTP 0 @CLOAD@
cl2 OUTN 0 @CLOAD@

* Close the loop for DC only, through 1 GH from sources that hold the inputs
* at the input common mode; the drive reaches the inputs through 1 F
efp fbp cmin OUTN OUTP 0.5
efn fbn cmin OUTP OUTN 0.5
lfp fbp INP 1e9
lfn fbn INN 1e9
vap drp 0 dc 0 ac 0.5
van drn 0 dc 0 ac 0.5 180
cdp drp INP 1
cdn drn INN 1

* Shunt every node with 1 TOhm, because the first operating point can otherwise
* meet a singular matrix inside a chain of rppd segments during gmin stepping
.option rshunt=1e12

.control
set num_threads=1
op
ac dec 22 1 1e9
let gain_db = db(v(OUTP) - v(OUTN))
let dc_gain_db = gain_db[0]
echo "dc_gain_db = $&dc_gain_db"
meas ac ugb_hz when gain_db = 0 fall = 1
.endc
.end
}]
}

# Values of the resonator benches
#
# R4 goes from each output to OA2's virtual ground at output_cm, scaled at the
# corner by one drawn segment as in ota_ac. Cf is one kit cap_cmim of its drawn
# size, so it follows the corner as the prediction's Cf does.
proc ::ammos::benches::resonator_values {spec loopfilter sizes} {
    if {![dict exists $sizes ibias]} {
        error "benches: the sizing has no ibias"
    }
    foreach {key name} {components R4 drawn R4 drawn Cf} {
        if {![dict exists $loopfilter $key $name]} {
            error "benches: the loop filter has no $key $name"
        }
    }
    set segment [dict get $loopfilter drawn R4]
    set plate [dict get $loopfilter drawn Cf]
    foreach {part record keys} [list R4 $segment {device width length} Cf $plate {width length}] {
        foreach key $keys {
            if {![dict exists $record $key]} {
                error "benches: the drawn $part has no $key"
            }
        }
    }
    set typical [::ammos::passives::resistance [::ammos::passives::read] tt \
        [dict get $segment device] [dict get $segment width] [dict get $segment length]]
    return [dict create \
        @R4@ [format %.6g [dict get $loopfilter components R4]] \
        @R4DEVICE@ [dict get $segment device] \
        @R4W@ [format %.6g [dict get $segment width]] \
        @R4L@ [format %.6g [dict get $segment length]] \
        @R4SEGMENT@ [format %.8g $typical] \
        @CFW@ [format %.6g [dict get $plate width]] \
        @CFL@ [format %.6g [dict get $plate length]] \
        @VICM@ [dict get $spec input_cm] \
        @VOCM@ [dict get $spec output_cm] \
        @IBIAS@ [dict get $sizes ibias] \
        @IREF@ $::ammos::benches::iref \
    ]
}

# Supplies, the rppd-set IBIAS and the integrator load of the resonator benches
proc ::ammos::benches::resonator_frame {values} {
    return [string map $values {* supplies and references
vdd VDD 0 {vdd}
vss VSS 0 0
vcm VCM 0 @VOCM@
vvg virtual 0 @VOCM@
* IBIAS tracks an rppd-set reference at the corner@IBIASNOTE@
vrb nrb 0 0.6
xrb nrb 0 0 rppd w=2e-6 l=20e-6 m=1 b=0
bib VDD IBIAS i = @IBIASFACTOR@@IBIAS@ * (-i(vrb)) / @IREF@

* integrator load; R4 follows one drawn segment, @R4SEGMENT@ Ohm at tt
vr4 nr4 0 0.1
xr4 nr4 0 0 @R4DEVICE@ w=@R4W@ l=@R4L@ m=1 b=0
bm1 OUTP virtual i = v(OUTP, virtual) * (-i(vr4)) * @R4SEGMENT@ / (0.1 * @R4@)
bm2 OUTN virtual i = v(OUTN, virtual) * (-i(vr4)) * @R4SEGMENT@ / (0.1 * @R4@)
xcf1 OUTP virtual cap_cmim w=@CFW@ l=@CFL@ m=1
xcf2 OUTN virtual cap_cmim w=@CFW@ l=@CFL@ m=1

* Start Newton at the common modes. Gmin stepping is skipped, because on the
* closed stage at ff_cold it fails and warns where source stepping converges
.nodeset v(OUTP)=@VOCM@ v(OUTN)=@VOCM@ v(SUMP)=@VICM@ v(SUMN)=@VICM@
.option gminsteps=0

* Shunt every node with 1 TOhm, because a chain of rppd segments can otherwise
* leave the first operating point with a singular matrix
.option rshunt=1e12
}]
}

# Pole frequency of the resonator under the chip's load
#
# The figure is the first -90 degree crossing of the differential transfer's
# phase relative to its first point, which lies at 1 Hz, far below the pole.
proc ::ammos::benches::pole {spec loopfilter sizes} {
    set values [resonator_values $spec $loopfilter $sizes]
    dict set values @IBIASFACTOR@ {}
    dict set values @IBIASNOTE@ {}
    set frame [resonator_frame $values]

    return [string map [list @FRAME@ $frame] [string map $values {Resonator pole frequency, outputs loaded by R4 and Cf
* Written by Ammos (ammos::benches::pole); `make` rebuilds it

@FRAME@
* differential drive about the input common mode
vip INP 0 dc @VICM@ ac 0.5
vin INN 0 dc @VICM@ ac 0.5 180

xdut INP INN SUMP SUMN OUTP OUTN VCM IBIAS VDD VSS resonator

.control
set num_threads=1
op
ac dec 100 1 1e6
let response = v(OUTP) - v(OUTN)
let phase = 180 / pi * cph(response / response[0])
meas ac f0_hz when phase = -90 cross = 1
.endc
.end
}]]
}

# Supply current of the resonator at rest
#
# IBIAS is drawn from VDD, so the figure counts it. It is set 5 % above the
# rppd-set current, the most that the bandgap's bias bench accepts.
proc ::ammos::benches::supply {spec loopfilter sizes} {
    set values [resonator_values $spec $loopfilter $sizes]
    dict set values @IBIASFACTOR@ {1.05 * }
    dict set values @IBIASNOTE@ {, raised by 5 %}
    set frame [resonator_frame $values]

    return [string map [list @FRAME@ $frame] [string map $values {Resonator supply current, IBIAS 5 % above its rppd-set value
* Written by Ammos (ammos::benches::supply); `make` rebuilds it

@FRAME@
* inputs at the input common mode
vip INP 0 @VICM@
vin INN 0 @VICM@

xdut INP INN SUMP SUMN OUTP OUTN VCM IBIAS VDD VSS resonator

.control
set num_threads=1
op
let idd_ua = -i(vdd) * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
}]]
}
