# OA1 sizing and netlist

namespace eval ::ammos::ota {
    namespace import ::ammos::complex::*
    namespace export sizes ports devices model report check

    # Supply step in units of the kit's tolerance, and temperature in C
    variable corners {
        tt      {supply 0  temperature 27}
        ss_cold {supply -1 temperature -40}
        ss_hot  {supply -1 temperature 85}
        ff_cold {supply 1  temperature -40}
        ff_hot  {supply 1  temperature 85}
        sf      {supply 0  temperature 27}
        fs      {supply 0  temperature 27}
    }

    # Design choices, lengths and widths in um
    #
    # The total noise is held 17 % under its limit. The three-pole model reads
    # the loop margin 1 to 11 degrees above an ngspice loop probe, so the
    # corners need 57 degrees. The gain and current limits stay 3 dB and 3 uA
    # inside the rows, for the mirror errors that the model leaves out.
    variable choice {
        noise_margin    0.83
        pair_length     6.0
        pair_gmid       20.0
        loop_factor     0.76
        widest_pair     400.0
        load_length     8.0
        load_gmids      {15.0 18.0 21.0 24.0}
        cmload_length   4.0
        cmload_gmid     18.5
        bias_length     8.0
        bias_gmid       15.0
        driver_length   1.5
        driver_gmid     17.0
        driver_finger   5.0
        casc_length     2.0
        casc_gmid       18.0
        ibias           2e-6
        wiring_cap      5e-12
        ugb             6.5e6
        pm_typical      60.0
        pm_corner       57.0
        gain_least      69.0
        supply_most     57e-6
        headroom        0.05
        rz_width        0.5
    }

    # Each output drives R1 and R4 to the two virtual grounds and Cf into OA2's,
    # all taken from the loop filter. wiring_cap stands for the rest: the
    # network's capacitance at the output (C1 in series with the virtual
    # ground's, the R1 and R4 lines' body capacitance, the plates of C1, C2
    # and Cf) and the wiring. The next stage is Cf, which is added on its own.

    # Estimated drain and wiring capacitance per metre of width at the
    # first-stage output, where the tables' cgg gives only the driver's gate
    variable drain_cap 0.6e-9

    # Widest finger in um. The kit's xschem device check warns above it. The
    # kit's process specification measures every MOS parameter on transistors
    # at most 10 um wide (SG13G2 Process Specification, Sections 2.1 and 2.2,
    # and Attachment A, A.h1), so a wider finger lies outside that range.
    variable widest_finger 10.0

    variable boltzmann 1.380649e-23
    variable pi 3.141592653589793
    variable passive_table {}
}

# Port order of ota1, shared by schematic, symbol, layout and benches
proc ::ammos::ota::ports {} {
    return {INP INN OUTP OUTN SENSEP SENSEN VCM IBIAS VDD VSS}
}

proc ::ammos::ota::fail {what message} {
    return -code error -level 2 -errorcode [list AMMOS SIZE $what] "OA1 sizing: $message"
}

# Loop filter

# Resonator parts, pole frequency and corner ratios from loopfilter.tcl
proc ::ammos::ota::network {loopfilter} {
    variable corners
    set network [dict create]
    foreach {key names} {components {Ri R1 R3 C1 C2 R4 Cf} predictions {f0}} {
        foreach name $names {
            set value [entry $loopfilter $key $name]
            dict set network $name $value
        }
    }
    foreach corner [dict keys $corners] {
        foreach name {resistor capacitor} {
            dict set network $corner $name [entry $loopfilter corners $corner $name]
        }
    }
    return $network
}

# One positive number from nested dictionaries, or a failure naming its path
proc ::ammos::ota::entry {data args} {
    set path {}
    foreach key $args {
        lappend path $key
        if {[catch {dict exists $data $key} present] || !$present} {
            fail loopfilter "the loop filter has no [join $path { }]"
        }
        set data [dict get $data $key]
    }
    if {![string is double -strict $data] || !($data > 0)} {
        fail loopfilter "[join $path { }] = '$data' is not a positive number"
    }
    return $data
}

# Network values at a corner, scaled by its resistor and capacitor ratios
proc ::ammos::ota::network_at {network corner} {
    set resistor [dict get $network $corner resistor]
    set capacitor [dict get $network $corner capacitor]
    set result [dict create f0 [expr {[dict get $network f0] / ($resistor * $capacitor)}]]
    foreach name {Ri R1 R3 R4} {
        dict set result $name [expr {[dict get $network $name] * $resistor}]
    }
    foreach name {C1 C2 Cf} {
        dict set result $name [expr {[dict get $network $name] * $capacitor}]
    }
    return $result
}

# Corners and kit data

proc ::ammos::ota::corner_names {} {
    variable corners
    return [dict keys $corners]
}

proc ::ammos::ota::supply {vdd corner} {
    variable corners
    set tolerance [dict get [::ammos::kit::facts] supply_tolerance]
    return [expr {$vdd * (1.0 + [dict get $corners $corner supply] * $tolerance)}]
}

proc ::ammos::ota::four_kt {corner} {
    variable corners
    variable boltzmann
    return [expr {4.0 * $boltzmann * ([dict get $corners $corner temperature] + 273.15)}]
}

proc ::ammos::ota::passives {} {
    variable passive_table
    if {![dict size $passive_table]} {
        set passive_table [::ammos::passives::read]
    }
    return $passive_table
}

# IBIAS comes from a reference set by rppd, so it scales with 1/R of rppd
proc ::ammos::ota::rppd_factor {corner} {
    variable choice
    set width [dict get $choice rz_width]
    return [expr {[dict get [rppd_entry tt $width] rate] / [dict get [rppd_entry $corner $width] rate]}]
}

# Table lookups

proc ::ammos::ota::design_point {tables device length vds gmid} {
    return [::ammos::gmid::point $tables $device tt [expr {$length * 1e-6}] [clamp $tables $device $vds] $gmid]
}

# Clamp |Vds| into the tables' grid, which covers every saturated device
proc ::ammos::ota::clamp {tables device vds} {
    lassign [dict get [::ammos::gmid::range $tables $device] vds] low high
    return [expr {min(max($vds, $low), $high)}]
}

# Operating point of a device at a current, from its width (um) and length
#
# A density below the weak-inversion end of the tables takes that end,
# where gm/ID no longer changes.
proc ::ammos::ota::operate {tables name device corner length width current vds} {
    set vds [clamp $tables $device $vds]
    set density [expr {$current / ($width * 1e-6)}]
    set metres [expr {$length * 1e-6}]
    if {[catch {::ammos::gmid::current $tables $device $corner $metres $vds $density} point options]} {
        if {[lrange [dict get $options -errorcode] 0 2] ne {AMMOS GMID RANGE}} {
            return -options $options $point
        }
        lassign [dict get [::ammos::gmid::range $tables $device $corner] gmid] low high
        set point [::ammos::gmid::point $tables $device $corner $metres $vds $high]
        if {$density > [dict get $point id_w]} {
            fail inversion "$name carries [format %.3g $density] A/m at $corner, beyond the strong-inversion end of the tables"
        }
    }
    set gm [expr {[dict get $point gmid] * $current}]
    return [dict merge $point [dict create id $current gm $gm \
        gds [expr {$gm / [dict get $point gm_gds]}] cgg [expr {[dict get $point cgg_w] * $width * 1e-6}] \
        width $width length $length]]
}

# Device geometry

# Round a finger width up to the 10 nm grid, at least 0.3 um
proc ::ammos::ota::finger {width} {
    return [expr {max(ceil($width * 100.0 - 1e-6), 30) / 100.0}]
}

# MOS record of ng fingers of some width, each split into equal fingers
# within the widest where it is wider
proc ::ammos::ota::mos {width length ng {m 1}} {
    set split [split_count [finger $width]]
    set finger [finger [expr {$width / $split}]]
    set ng [expr {$ng * $split}]
    return [dict create w [expr {round($finger * $ng * 100) / 100.0}] \
        l [expr {round($length * 100) / 100.0}] ng $ng m $m]
}

# Fewest equal fingers that one finger of some width splits into
proc ::ammos::ota::split_count {width} {
    variable widest_finger
    return [expr {max(1, int(ceil($width / $widest_finger - 1e-9)))}]
}

# Total width of a record in um
proc ::ammos::ota::width {params} {
    return [expr {[dict get $params w] * [dict get $params m]}]
}

# Noise budget

# Resistor terms over the band at 27 C, differential, in V^2
proc ::ammos::ota::resistor_noise {band network} {
    variable pi
    lassign $band low high
    set fourkt [four_kt tt]
    dict with network {}
    set ri [expr {2.0 * $fourkt * $Ri * ($high - $low)}]
    set r1 [expr {$ri * $Ri / $R1}]
    set r3 [expr {2.0 * $fourkt * $R3 * (2.0 * $pi * $C2 * $Ri) ** 2 * ($high ** 3 - $low ** 3) / 3.0}]
    return [dict create Ri $ri R1 $r1 R3 $r3]
}

proc ::ammos::ota::budget {spec network} {
    variable choice
    set terms [resistor_noise [dict get $spec band] $network]
    set resistors [expr {[dict get $terms Ri] + [dict get $terms R1] + [dict get $terms R3]}]
    set limit [expr {[dict get $choice noise_margin] * [dict get $spec noise total]}]
    set share [expr {$limit ** 2 - $resistors}]
    if {$share <= 0} {
        fail noise "Ri, R1 and R3 give [format %.2f [expr {sqrt($resistors) * 1e6}]] uV rms, more than the [format %.2f [expr {$limit * 1e6}]] uV allowed with margin, so nothing is left for OA1"
    }
    return [dict merge $terms [dict create limit $limit share $share]]
}

# Sizing

# Size OA1, moving the quiet loads toward weak inversion while headroom is short
#
# A load diode at a higher gm/ID has a lower |Vgs|, which raises vbp and so
# the drain of MB4. The loads' noise changes little with gm/ID at L = 8 um.
proc ::ammos::ota::sizes {spec loopfilter tables} {
    variable choice
    foreach load_gmid [dict get $choice load_gmids] {
        try {
            return [size_with $spec $loopfilter $tables $load_gmid]
        } trap {AMMOS SIZE saturation} {message options} {
            set failure [list $message $options]
        }
    }
    return -options [lindex $failure 1] [lindex $failure 0]
}

proc ::ammos::ota::size_with {spec loopfilter tables load_gmid} {
    variable choice
    dict with choice {}
    set network [network $loopfilter]
    set unit [expr {$ibias / 2.0}]
    set sizes [dict create ibias $ibias operating [dict create vdd [dict get $spec vdd] \
        input_cm [dict get $spec input_cm] output_cm [dict get $spec output_cm] \
        wiring $wiring_cap band [dict get $spec band]]]

    # Take OA1's share of the noise budget after Ri, R1 and R3
    set share [dict get [budget $spec $network] share]

    # Size the pair and its tail, the least current whose pair keeps the loop factor
    set first [pair_and_tail $spec $network $tables $share $load_gmid]
    set units [dict get $first units]
    set pair [mos [expr {[dict get $first width] / 8.0}] $pair_length 2 4]
    set bias_point [design_point $tables nmos $bias_length 0.3 $bias_gmid]
    set unit_finger [expr {$unit / [dict get $bias_point id_w] * 1e6}]
    dict set sizes pair $pair
    dict set sizes tail [mos $unit_finger $bias_length $units]

    # Take the loads and their split from the same first stage
    foreach key {load lbdiode cmload} {
        dict set sizes $key [dict get $first $key]
    }

    # Size the CMFB and the bias here, since the margin search needs every device
    set replica [expr {[width $pair] / $units}]
    set density [dict get [design_point $tables nmos $casc_length 0.3 $casc_gmid] id_w]
    dict set sizes cmpair [mos $replica $pair_length 1]
    dict set sizes lbrep [mos $replica $pair_length 4]
    dict set sizes bias [mos $unit_finger $bias_length 2]
    dict set sizes lbsink [dict get $sizes bias]
    dict set sizes cmtail [mos $unit_finger $bias_length 1]
    dict set sizes cbias [mos [expr {$ibias / (2.0 * $density) * 1e6}] $casc_length 1]

    # Size the second stage, Cc and Rz for phase margin at every corner
    set sizes [second_stage $sizes $network $tables $unit_finger [dict get $first driver]]

    # Check the total noise at tt, then headroom, gain and current at every corner
    set budget [budget $spec $network]
    set oa1 [dict get [noise $sizes [operating_point $sizes $tables tt] tt] rms]
    set total [expr {sqrt([dict get $budget Ri] + [dict get $budget R1] + [dict get $budget R3] + $oa1 ** 2)}]
    if {$total > [dict get $spec noise total]} {
        fail noise "the input noise comes to [format %.2f [expr {$total * 1e6}]] uV rms with OA1's [format %.2f [expr {$oa1 * 1e6}]] uV, more than the [format %.2f [expr {[dict get $spec noise total] * 1e6}]] uV allowed"
    }
    return [check $sizes $loopfilter $tables]
}

# Least tail current, in steps of one mirror unit per side, whose pair fits
#
# The tail may take what the supply leaves at the highest rppd factor after
# the bias, the CMFB and a second stage whose gm over the load reaches the
# unity-gain frequency. The pair's gate capacitance must stay below
# C1 (1/loop_factor - 1), so that the loop factor holds.
proc ::ammos::ota::pair_and_tail {spec network tables share load_gmid} {
    variable choice
    dict with choice {}
    set unit [expr {$ibias / 2.0}]
    set gm_driver [expr {2.0 * [pi] * $ugb * [load_cap $network tt]}]
    set driver [expr {max(2, int(ceil($gm_driver / $driver_gmid / $unit - 1e-9)))}]
    set most [expr {int(floor($supply_most / [max_factor] / $unit)) - 6 - 2 * $driver}]
    set gate [expr {[dict get $network C1] * (1.0 / $loop_factor - 1.0)}]
    set width Inf
    for {set units 4} {$units <= $most} {incr units 2} {
        set first [first_stage $tables $spec $share $units $load_gmid]
        set width [dict get $first width]
        set cgg [expr {$width == Inf ? Inf : [dict get [operate $tables M1 nmos tt $pair_length \
            $width [expr {$units * $unit / 2.0}] 0.4] cgg]}]
        if {$width <= $widest_pair && $cgg <= $gate} {
            return [dict merge $first [dict create driver $driver]]
        }
    }

    set largest "[format %g [expr {max($units - 2, 4) * $unit * 1e6}]] uA"
    set budget [format %.2f [expr {sqrt($share) * 1e6}]]
    if {$width == Inf} {
        fail noise "OA1's share of $budget uV rms is taken by thermal noise and the loads even at the largest tail current that the supply allows ($largest)"
    }
    fail noise "OA1's share of $budget uV rms needs an input pair of [format %.0f $width] um at L = $pair_length um even at the largest tail current that the supply allows ($largest), so its gate capacitance exceeds [format %.2f [expr {$gate * 1e12}]] pF (a loop factor of $loop_factor) or the pair exceeds $widest_pair um"
}

# First stage at a tail current of some mirror units
#
# The loads take fixed gm/ID values and carry the pair current less one unit,
# which the CMFB loads take. The pair width then follows from the flicker
# share that the thermal noise and the loads leave. A wider pair has a higher
# gm/ID, which lowers every other term, so the width is found by bisection.
proc ::ammos::ota::first_stage {tables spec share units load_gmid} {
    variable choice
    dict with choice {}
    lassign [dict get $spec band] low high
    set band [expr {$high - $low}]
    set decades [expr {log($high / $low)}]
    set unit [expr {$ibias / 2.0}]
    set half [expr {$units * $unit / 2.0}]
    set quiet [expr {$half - $unit}]

    # Size the quiet loads and their diode, and the CMFB loads
    set load_point [design_point $tables pmos $load_length 0.4 $load_gmid]
    set finger [expr {$unit / 3.0 / [dict get $load_point id_w] * 1e6}]
    set lbdiode [mos $finger $load_length 6]
    set load [mos $finger $load_length [expr {3 * ($units - 2) / 2}]]
    set cmload_point [design_point $tables pmos $cmload_length 0.4 $cmload_gmid]
    set finger [expr {$unit / 4.0 / [dict get $cmload_point id_w] * 1e6}]
    set cmload [mos $finger $cmload_length 4]
    set gm_load [expr {$load_gmid * $quiet}]
    set gm_cmload [expr {$cmload_gmid * $unit}]
    set loads_white [expr {[dict get $load_point gamma] * $gm_load + [dict get $cmload_point gamma] * $gm_cmload}]
    set loads_pink [expr {[dict get $load_point kf] * $gm_load ** 2 / ([width $load] * $load_length * 1e-12)
        + [dict get $cmload_point kf] * $gm_cmload ** 2 / ([width $cmload] * $cmload_length * 1e-12)}]

    # Widen the pair until its flicker noise fits what is left
    set least [expr {$half / [dict get [design_point $tables nmos $pair_length 0.4 $pair_gmid] id_w] * 1e6}]
    set low $least
    set high [expr {10.0 * $widest_pair}]
    set noise [list ::ammos::ota::pair_noise $tables $share $half $loads_white $loads_pink $band $decades]
    if {[{*}$noise $low] <= $low} {
        set width $low
    } elseif {[{*}$noise $high] > $high} {
        set width Inf
    } else {
        while {$high / $low > 1.001} {
            set middle [expr {sqrt($low * $high)}]
            if {[{*}$noise $middle] > $middle} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set width $high
    }
    return [dict create units $units width $width lbdiode $lbdiode load $load cmload $cmload]
}

# Pair width that the flicker share left by a pair of some width asks for
proc ::ammos::ota::pair_noise {tables share half loads_white loads_pink band decades width} {
    variable choice
    set length [dict get $choice pair_length]
    set pair [operate $tables M1 nmos tt $length $width $half 0.4]
    set gm [dict get $pair gm]
    set thermal [expr {2.0 * [four_kt tt] * $band * ([dict get $pair gamma] + $loads_white / $gm) / $gm}]
    set left [expr {$share - $thermal - 2.0 * $decades * $loads_pink / $gm ** 2}]
    if {$left <= 0} {
        return Inf
    }
    return [expr {2.0 * [dict get $pair kf] * $decades / $left / $length * 1e12}]
}

# Second stage from the driver's gm, then more current while the margin falls short
#
# Cc sets the unity-gain frequency at tt from gm of the pair, and Rz puts the
# zero on the Miller estimate of the second pole at tt, which leaves Rz out and
# lies below the exact pole. Rz is rppd, whose spread over corners is close to
# that of 1/gm of the driver, so the zero follows the pole.
proc ::ammos::ota::second_stage {sizes network tables unit_finger least} {
    variable choice
    dict with choice {}
    set unit [expr {$ibias / 2.0}]
    set swing [expr {[dict get $sizes operating vdd] - [dict get $sizes operating output_cm]}]
    set driver_point [design_point $tables pmos $driver_length $swing $driver_gmid]
    set casc_point [design_point $tables nmos $casc_length 0.3 $casc_gmid]
    set fixed [expr {[dict get $sizes tail ng] + 6}]
    set most [expr {int(floor(($supply_most / [max_factor] / $unit - $fixed) / 2))}]
    set misses {}
    for {set units $least} {$units <= $most} {incr units} {
        set current [expr {$units * $unit}]

        # Size the driver, the cascode and the sink
        set width [expr {$current / [dict get $driver_point id_w] * 1e6}]
        set count [expr {max(1, int(ceil($width / $driver_finger)))}]
        dict set sizes driver [mos [expr {$width / $count}] $driver_length $count]
        dict set sizes casc [mos [expr {$unit / [dict get $casc_point id_w] * 1e6}] $casc_length $units]
        dict set sizes sink [mos $unit_finger $bias_length $units]

        # Solve the operating point at every corner once
        set points [dict create]
        foreach corner [corner_names] {
            dict set points $corner [operating_point $sizes $tables $corner]
        }

        # Set Cc for the unity-gain frequency at tt, with the zero on the second pole
        set tt [dict get $points tt]
        set cc [expr {[dict get $tt pair gm] / (2.0 * [pi] * $ugb)}]
        for {set step 0} {$step < 6} {incr step} {
            dict set sizes cc [cap_record $cc]
            dict set sizes rz [rz_record [cancel $tt [cc_value $sizes tt] [load_cap $network tt]]]
            set found [dict get [small_signal $sizes $network tt $tt] ugb]
            if {abs($found / $ugb - 1.0) < 0.005} break
            set cc [expr {$cc * $found / $ugb}]
        }

        # Check the margin at every corner with Rz at its corner value
        set worst Inf
        dict for {corner point} $points {
            set margin [dict get [small_signal $sizes $network $corner $point] pm]
            set worst [expr {min($worst, $margin)}]
            if {$corner eq "tt"} {
                set typical $margin
            }
        }
        if {$worst >= $pm_corner && $typical >= $pm_typical} {
            return $sizes
        }
        lappend misses "[format %g [expr {$current * 1e6}]] uA: [format %.1f $worst] deg"
    }
    fail stability "no second stage up to [format %g [expr {$most * $unit * 1e6}]] uA per side keeps a phase margin of $pm_corner deg at every corner and $pm_typical deg at tt ([join $misses {, }])"
}

# Capacitance on each output at a corner: the wiring estimate and Cf
proc ::ammos::ota::load_cap {network corner} {
    variable choice
    return [expr {[dict get $choice wiring_cap] + [dict get [network_at $network $corner] Cf]}]
}

proc ::ammos::ota::pi {} {
    variable pi
    return $pi
}

proc ::ammos::ota::max_factor {} {
    set most 0
    foreach corner [corner_names] {
        set most [expr {max($most, [rppd_factor $corner])}]
    }
    return $most
}

# Rz that puts the zero on the second pole
proc ::ammos::ota::cancel {point cc load} {
    set gm [dict get $point driver gm]
    set node [dict get $point node_cap]
    return [expr {(1.0 + ($node + $load) / $cc + $node * $load / $cc ** 2) / $gm}]
}

# Cc as four square cap_cmim units on the 10 nm grid
proc ::ammos::ota::cap_record {value} {
    set entry [dict get [passives] tt cap_cmim]
    set area [dict get $entry area]
    set perimeter [dict get $entry perimeter]
    set unit [expr {$value / 4.0}]
    set side [expr {(-4.0 * $perimeter + sqrt(16.0 * $perimeter ** 2 + 4.0 * $area * $unit)) / (2.0 * $area)}]
    set side [expr {max(round($side * 1e8), 114) / 100.0}]
    return [dict create w $side l $side m 4]
}

# Rz as one straight rppd on the 10 nm grid
proc ::ammos::ota::rz_record {value} {
    variable choice
    set width [dict get $choice rz_width]
    set entry [rppd_entry tt $width]
    set length [expr {($value - [dict get $entry ends]) / [dict get $entry rate]}]
    set length [expr {max(round($length * 1e8), 100) / 100.0}]
    return [dict create w $width l $length b 0 m 1]
}

proc ::ammos::ota::cc_value {sizes corner} {
    set params [dict get $sizes cc]
    set side [expr {[dict get $params w] * 1e-6}]
    set length [expr {[dict get $params l] * 1e-6}]
    return [expr {[dict get $params m] * [::ammos::passives::capacitance [passives] $corner $side $length]}]
}

proc ::ammos::ota::rz_value {sizes corner} {
    set params [dict get $sizes rz]
    set entry [rppd_entry $corner [dict get $params w]]
    return [expr {[dict get $entry rate] * [dict get $params l] * 1e-6 + [dict get $entry ends]}]
}

# Unit-table entry of rppd at a width in um
proc ::ammos::ota::rppd_entry {corner width} {
    dict for {known entry} [dict get [passives] $corner rppd] {
        if {abs($known - $width * 1e-6) < 1e-12} {
            return $entry
        }
    }
    fail rppd "the unit table has no rppd of width $width um"
}

# Operating point

# Currents, node voltages and device points of OA1 at a corner
#
# The currents follow IBIAS, scaled by the rppd factor, through ideal
# mirrors. The node voltages come from the tables' |Vgs|, which hold the
# source at the bulk, so a device whose source sits above ground is
# predicted with a slightly low |Vgs|.
proc ::ammos::ota::operating_point {sizes tables corner} {
    variable drain_cap
    set operating [dict get $sizes operating]
    set vdd [supply [dict get $operating vdd] $corner]
    set vin [dict get $operating input_cm]
    set vout [dict get $operating output_cm]
    set factor [rppd_factor $corner]
    set ibias [expr {[dict get $sizes ibias] * $factor}]

    # Set the branch currents from the mirror ratios
    set reference [width [dict get $sizes bias]]
    foreach key {lbsink tail sink cmtail} {
        set current($key) [expr {$ibias * [width [dict get $sizes $key]] / $reference}]
    }
    set current(half) [expr {$current(tail) / 2.0}]
    set current(load) [expr {$current(lbsink) * [width [dict get $sizes load]] / [width [dict get $sizes lbdiode]]}]
    set current(cmload) [expr {$current(half) - $current(load)}]
    if {$current(cmload) <= 0} {
        fail mirror "the loads carry more than the pair at $corner, so the CMFB cannot balance the first stage"
    }

    # Solve the node voltages three times, so that every |Vds| settles
    array set vds {MB1 0.4 MB2 0.3 MB3 0.3 MB4 0.3 MB5 0.4 MT 0.3 M1 0.4 M3 0.4 M5 0.6
        M7 0.3 M9 0.3 M11 0.4 M12 0.4 M15 0.3 M17 0.4 M18 0.4 M19 0.4}
    for {set pass 0} {$pass < 3} {incr pass} {
        set devices [dict create]
        foreach {name device key amount} [list \
                MB1 nmos cbias $ibias \
                MB2 nmos bias $ibias \
                MB3 nmos lbsink $current(lbsink) \
                MB4 nmos lbrep $current(lbsink) \
                MB5 pmos lbdiode $current(lbsink) \
                MT nmos tail $current(tail) \
                M1 nmos pair $current(half) \
                M3 pmos load $current(load) \
                M5 pmos driver $current(sink) \
                M7 nmos casc $current(sink) \
                M9 nmos sink $current(sink) \
                M11 nmos cmpair [expr {$current(cmtail) / 2.0}] \
                M12 nmos cmpair [expr {$current(cmtail) / 2.0}] \
                M15 nmos cmtail $current(cmtail) \
                M17 pmos cmload $current(cmtail) \
                M18 pmos cmload $current(cmtail) \
                M19 pmos cmload $current(cmload)] {
            set params [dict get $sizes $key]
            dict set devices $name [operate $tables $name $device $corner \
                [dict get $params l] [width $params] $amount $vds($name)]
        }
        foreach name [dict keys $devices] {
            set vgs($name) [dict get $devices $name vgs]
        }

        # Walk the nodes from the supplies
        set node(vbn) $vgs(MB2)
        set node(ibias) [expr {$node(vbn) + $vgs(MB1)}]
        set node(vbp) [expr {$vdd - $vgs(MB5)}]
        set node(vbm) [expr {$vout - $vgs(MB4)}]
        set node(tail) [expr {$vin - $vgs(M1)}]
        set node(o1) [expr {$vdd - $vgs(M5)}]
        set node(x) [expr {$node(ibias) - $vgs(M7)}]
        set node(ct) [expr {$vout - $vgs(M11)}]
        set node(cmfb) [expr {$vdd - $vgs(M17)}]
        set node(cmr) [expr {$vdd - $vgs(M18)}]
        array set vds [list \
            MB1 $vgs(MB1) MB2 $node(vbn) MB3 $node(vbm) \
            MB4 [expr {$node(vbp) - $node(vbm)}] MB5 $vgs(MB5) \
            MT $node(tail) M1 [expr {$node(o1) - $node(tail)}] \
            M3 [expr {$vdd - $node(o1)}] M5 [expr {$vdd - $vout}] \
            M7 [expr {$vout - $node(x)}] M9 $node(x) \
            M11 [expr {$node(cmfb) - $node(ct)}] M12 [expr {$node(cmr) - $node(ct)}] \
            M15 $node(ct) M17 $vgs(M17) M18 $vgs(M18) M19 [expr {$vdd - $node(o1)}]]
    }
    foreach name [dict keys $devices] {
        dict set devices $name vds $vds($name)
    }

    # Add the drains and wiring at the first-stage output to the driver gate
    set drains [expr {([width [dict get $sizes pair]] / 2.0 + [width [dict get $sizes load]]
        + [width [dict get $sizes cmload]]) * 1e-6 * $drain_cap}]
    set idd [expr {$ibias + $current(lbsink) + $current(tail) + 2.0 * $current(sink) + 2.0 * $current(cmtail)}]
    return [dict create corner $corner vdd $vdd factor $factor idd $idd \
        nodes [array get node] devices $devices \
        pair [dict get $devices M1] load [dict get $devices M3] cmload [dict get $devices M19] \
        driver [dict get $devices M5] casc [dict get $devices M7] sink [dict get $devices M9] \
        node_cap [expr {[dict get $devices M5 cgg] + $drains}]]
}

# Small-signal model

# Open-loop gain at a frequency: two stages, Cc in series with Rz
proc ::ammos::ota::gain {ac frequency} {
    dict with ac {}
    set omega [expr {2.0 * [pi] * $frequency}]
    set branch [divide [list 0.0 [expr {$omega * $cc}]] [list 1.0 [expr {$omega * $cc * $rz}]]]
    set first [add [list $g1 [expr {$omega * $c1}]] $branch]
    set second [add [list $g2 [expr {$omega * $cl}]] $branch]
    set feed [subtract $branch [list $gm2 0.0]]
    set denominator [subtract [multiply $first $second] [multiply $branch $feed]]
    return [divide [multiply [list [expr {-$gm1}] 0.0] $feed] $denominator]
}

# Feedback factor of the resonator network at one virtual ground
proc ::ammos::ota::feedback {values cin frequency} {
    dict with values {}
    set omega [expr {2.0 * [pi] * $frequency}]
    set forward [list [expr {1.0 / $R1}] [expr {$omega * $C1}]]
    set cross [divide [list 0.0 [expr {$omega * $C2}]] [list 1.0 [expr {$omega * $R3 * $C2}]]]
    set total [add [add $forward $cross] [list [expr {1.0 / $Ri}] [expr {$omega * $cin}]]]
    return [divide [subtract $forward $cross] $total]
}

# Frequency where a falling magnitude crosses a level, by bisection in log f
proc ::ammos::ota::crossing {command level low high} {
    for {set step 0} {$step < 50} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[magnitude [{*}$command $middle]] > $level} {
            set low $middle
        } else {
            set high $middle
        }
        if {$high / $low < 1.0001} break
    }
    return [expr {sqrt($low * $high)}]
}

# Gain, bandwidth, poles and loop phase margin at a corner
proc ::ammos::ota::small_signal {sizes network corner point} {
    set values [network_at $network $corner]
    set load [expr {1.0 / [dict get $values R1] + 1.0 / [dict get $values R4]}]
    set casc [dict get $point casc]
    set output [expr {[dict get $casc gds] * [dict get $point sink gds] / [dict get $casc gm]}]
    set ac [dict create \
        gm1 [dict get $point pair gm] \
        g1 [expr {[dict get $point pair gds] + [dict get $point load gds] + [dict get $point cmload gds]}] \
        c1 [dict get $point node_cap] \
        gm2 [dict get $point driver gm] \
        g2 [expr {[dict get $point driver gds] + $output + $load}] \
        cl [expr {[dict get $sizes operating wiring] + [dict get $values Cf]}] \
        cc [cc_value $sizes $corner] \
        rz [rz_value $sizes $corner]]
    dict with ac {}
    set a0 [expr {$gm1 * $gm2 / ($g1 * $g2)}]
    set command [list ::ammos::ota::gain $ac]

    # Find the dominant pole and the first fall through unity gain
    set dominant [crossing $command [expr {$a0 / sqrt(2.0)}] 1e-3 1e9]
    set low 1e3
    while {$low < 1e10 && [magnitude [gain $ac [expr {$low * 2.0}]]] > 1.0} {
        set low [expr {$low * 2.0}]
    }
    set ugb [crossing $command 1.0 $low [expr {$low * 2.0}]]
    set p2 [expr {$gm2 * $cc / (2.0 * [pi] * ($c1 * $cl + $cc * ($c1 + $cl)))}]
    set zero [expr {1.0 / (2.0 * [pi] * $cc * ($rz - 1.0 / $gm2))}]
    set p3 [expr {1.0 / (2.0 * [pi] * $rz * $c1)}]

    # Read the loop margin at the last unity crossing above 10 f0
    set cin [dict get $point pair cgg]
    set start [expr {10.0 * [dict get $values f0]}]
    set last {}
    set previous {}
    set phase {}

    # Scan five decades at 48 points per decade, unwrapping the phase
    for {set index 0} {$index <= 240} {incr index} {
        set frequency [expr {$start * 10.0 ** ($index / 48.0)}]
        set loop [multiply [gain $ac $frequency] [feedback $values $cin $frequency]]
        set angle [degrees $loop]
        if {$phase ne ""} {
            while {$angle - $phase > 180.0} {set angle [expr {$angle - 360.0}]}
            while {$angle - $phase < -180.0} {set angle [expr {$angle + 360.0}]}
        }
        set phase $angle
        set magnitude [magnitude $loop]
        if {$previous ne "" && [lindex $previous 1] >= 1.0 && $magnitude < 1.0} {
            set last [list [lindex $previous 0] $frequency [lindex $previous 2] $phase [lindex $previous 1] $magnitude]
        }
        set previous [list $frequency $magnitude $phase]
    }
    if {$last eq ""} {
        fail stability "the resonator loop gain never falls through unity above [format %.3g $start] Hz at $corner"
    }
    lassign $last f1 f2 phase1 phase2 m1 m2
    set weight [expr {log($m1) / (log($m1) - log($m2))}]
    set crossover [expr {$f1 * ($f2 / $f1) ** $weight}]
    set phase [expr {$phase1 + $weight * ($phase2 - $phase1)}]
    set margin [expr {180.0 + $phase}]
    set beta [magnitude [feedback $values $cin $crossover]]

    return [dict create a0 $a0 gbw [expr {$a0 * $dominant}] ugb $ugb p2 $p2 zero $zero \
        p3 $p3 pm $margin crossover $crossover beta $beta cin $cin cc $cc rz $rz]
}

# Input-referred noise of the first stage, differential
#
# The second stage is divided by the first stage's gain, and the CMFB
# detector, the tail and the bias reach the outputs in common mode only.
proc ::ammos::ota::noise {sizes point corner} {
    lassign [dict get $sizes operating band] low high
    set fourkt [four_kt $corner]
    set gm [dict get $point pair gm]
    set thermal 0.0
    set flicker 0.0
    set parts [dict create]
    foreach key {pair load cmload} {
        set device [dict get $point $key]
        set ratio [expr {[dict get $device gm] / $gm}]
        set area [expr {[dict get $device width] * [dict get $device length] * 1e-12}]
        set white [expr {2.0 * $fourkt * [dict get $device gamma] / [dict get $device gm] * $ratio ** 2}]
        set pink [expr {2.0 * [dict get $device kf] / $area * $ratio ** 2}]
        set thermal [expr {$thermal + $white}]
        set flicker [expr {$flicker + $pink}]
        dict set parts $key [expr {sqrt($white * ($high - $low) + $pink * log($high / $low))}]
    }
    set rms [expr {sqrt($thermal * ($high - $low) + $flicker * log($high / $low))}]
    return [dict create thermal $thermal kf_eff $flicker rms $rms parts $parts]
}

# OA1's model at a corner
proc ::ammos::ota::model {sizes loopfilter tables corner} {
    if {$corner ni [corner_names]} {
        fail corner "unknown corner '$corner'; corners are [join [corner_names] {, }]"
    }
    set network [network $loopfilter]
    set point [operating_point $sizes $tables $corner]
    set result [small_signal $sizes $network $corner $point]
    dict set result idd [dict get $point idd]
    dict set result noise [noise $sizes $point $corner]
    dict set result nodes [dict get $point nodes]
    dict set result devices [dict get $point devices]
    dict set result vdd [dict get $point vdd]
    dict set result factor [dict get $point factor]
    return $result
}

# Checks

# Item of a list of {label value ...} with the least or the greatest value
proc ::ammos::ota::least {items} {
    return [lindex [lsort -real -increasing -index 1 $items] 0]
}

proc ::ammos::ota::greatest {items} {
    return [lindex [lsort -real -decreasing -index 1 $items] 0]
}

# Stop on too little headroom or gain, or too much current, at any corner
proc ::ammos::ota::check {sizes loopfilter tables} {
    variable choice
    dict with choice {}
    set network [network $loopfilter]
    set margins {}
    set gains {}
    set currents {}
    foreach corner [corner_names] {
        set point [operating_point $sizes $tables $corner]
        dict for {name device} [dict get $point devices] {
            lappend margins [list "$name at $corner" \
                [expr {[dict get $device vds] - [dict get $device vdsat]}] \
                [dict get $device vds] [dict get $device vdsat]]
        }
        set small [small_signal $sizes $network $corner $point]
        lappend gains [list $corner [expr {20.0 * log10([dict get $small a0])}]]
        lappend currents [list $corner [dict get $point idd]]
    }

    # Check the headroom of the worst device
    lassign [least $margins] where margin vds vdsat
    if {$margin < $headroom} {
        fail saturation "$where leaves saturation: |Vds| is [format %.3f $vds] V against a vdsat of [format %.3f $vdsat] V, a margin of [format %.0f [expr {$margin * 1e3}]] mV where [format %.0f [expr {$headroom * 1e3}]] mV is needed"
    }

    # Check the gain and the supply current
    lassign [least $gains] corner gain
    if {$gain < $gain_least} {
        fail gain "the DC gain at $corner is [format %.1f $gain] dB, less than $gain_least dB"
    }
    lassign [greatest $currents] corner current
    if {$current > $supply_most} {
        fail supply "the supply current at $corner is [format %.1f [expr {$current * 1e6}]] uA, more than [format %g [expr {$supply_most * 1e6}]] uA"
    }
    return $sizes
}

# Printed sizing

namespace eval ::ammos::ota {
    # Command prefix that takes one progress line, or empty for none
    variable progress {}
}

proc ::ammos::ota::tell {line} {
    variable progress
    if {$progress ne ""} {
        {*}$progress $line
    }
}

proc ::ammos::ota::report {spec loopfilter tables} {
    variable choice
    tell "sizing OA1 for [dict get $spec chip]"
    set sizes [sizes $spec $loopfilter $tables]
    set network [network $loopfilter]
    set budget [budget $spec $network]
    set text "OA1 sized by gm/ID for [dict get $spec chip]\n\n"
    append text "[string toupper [::ammos::loopfilter::pole_text $spec] 0 0]\n\n"

    # Noise terms at tt
    set typical [model $sizes $loopfilter $tables tt]
    set noise [dict get $typical noise]
    set oa1 [dict get $noise rms]
    lassign [dict get $spec band] low high
    append text "Input noise, [hertz $low] to [hertz $high] at 27 C (uV rms)\n"
    foreach name {Ri R1 R3} {
        append text [format "  %-22s %6.2f\n" $name [expr {sqrt([dict get $budget $name]) * 1e6}]]
    }
    append text [format "  %-22s %6.2f\n" "OA1" [expr {$oa1 * 1e6}]]
    foreach {key label} {pair "  pair M1, M2" load "  loads M3, M4" cmload "  CMFB loads M19, M20"} {
        append text [format "  %-22s %6.2f\n" $label [expr {[dict get $noise parts $key] * 1e6}]]
    }
    set total [expr {sqrt([dict get $budget Ri] + [dict get $budget R1] + [dict get $budget R3] + $oa1 ** 2)}]
    append text [format "  %-22s %6.2f (limit %.2f, OA1 share %.2f)\n\n" total [expr {$total * 1e6}] \
        [expr {[dict get $spec noise total] * 1e6}] [expr {sqrt([dict get $budget share]) * 1e6}]]

    # Branch currents at tt
    set devices [dict get $typical devices]
    append text "Branch currents at tt (uA)\n"
    foreach {label name scale} {
        "IBIAS" MB2 1 "vbp reference MB3" MB3 1 "tail MT" MT 1 "quiet load M3, M4" M3 1
        "CMFB load M19, M20" M19 1 "second stage, per side" M5 1 "CMFB tails M15, M16" M15 1
    } {
        append text [format "  %-22s %6.2f\n" $label [expr {[dict get $devices $name id] * $scale * 1e6}]]
    }
    append text [format "  %-22s %6.2f\n\n" "supply" [expr {[dict get $typical idd] * 1e6}]]

    # Devices
    append text "Devices (um)\n"
    foreach record [devices $sizes] {
        append text [format "  %-5s %-7s %-13s %s\n" [dict get $record name] \
            [dict get $record role] [dict get $record model] [dict get $record params]]
    }
    append text [format "  Cc %.2f pF, Rz %.2f kOhm at tt\n\n" [expr {[cc_value $sizes tt] * 1e12}] \
        [expr {[rz_value $sizes tt] * 1e-3}]]

    # Corners
    append text "Corners (DC gain with R1 and R4, unity-gain frequency into [format %g [expr {[dict get $choice wiring_cap] * 1e12}]] pF and Cf, loop margin at the last crossing)\n"
    append text [format "  %-8s %7s %8s %8s %8s %8s %6s %6s %8s %7s %6s %s\n" corner gain ugb gm2 \
        p2 zero Rz beta crossing margin idd Q]
    append text [format "  %-8s %7s %8s %8s %8s %8s %6s %6s %8s %7s %6s\n" "" dB MHz uS MHz MHz kOhm "" MHz deg uA]
    foreach corner [corner_names] {
        set model [model $sizes $loopfilter $tables $corner]
        set gain [expr {20.0 * log10([dict get $model a0])}]
        set q [resonator_q $loopfilter $model $corner]
        append text [format "  %-8s %7.1f %8.2f %8.1f %8.2f %8.2f %6.2f %6.3f %8.2f %7.1f %6.1f %s\n" $corner \
            $gain [expr {[dict get $model ugb] * 1e-6}] \
            [expr {[dict get $model devices M5 gm] * 1e6}] [expr {[dict get $model p2] * 1e-6}] \
            [expr {[dict get $model zero] * 1e-6}] [expr {[dict get $model rz] * 1e-3}] \
            [dict get $model beta] [expr {[dict get $model crossover] * 1e-6}] [dict get $model pm] \
            [expr {[dict get $model idd] * 1e6}] $q]
        tell [format "corner %s: gain %.1f dB, loop margin %.1f deg, Q %s" $corner $gain [dict get $model pm] $q]
    }
    return $text
}

# Frequency in Hz, kHz or MHz for a heading
proc ::ammos::ota::hertz {frequency} {
    foreach {scale unit} {1e6 MHz 1e3 kHz} {
        if {$frequency >= $scale} {
            return "[format %.4g [expr {$frequency / $scale}]] $unit"
        }
    }
    return "[format %.4g $frequency] Hz"
}

proc ::ammos::ota::resonator_q {loopfilter model corner} {
    if {[info commands ::ammos::resonator::q] eq ""} {
        return "not available"
    }
    set result [::ammos::resonator::q $loopfilter $model $corner]
    if {[dict exists $result q]} {
        return [format %.2f [dict get $result q]]
    }
    return $result
}

# Device records: name role model pins params
#
# pins is in the kit symbol's pin order: d g s b for MOS, c0 c1 for cap_cmim
# (c0 is the top plate), p m b for rppd. Ports are upper case, inner nets lower
# case. The layout draws a device with m > 1 as m parallel units.
#
# The loads are split. M3 and M4 carry most of the pair current from the quiet
# bias vbp, so their large gates stay off the CMFB node, and M19 and M20 carry
# the one unit that the CMFB adjusts. MB4, M11 to M14 and the pair run at one
# current density with their gates at the common mode, so MB3, M15, M16 and MT
# see the same drain voltage and their ratios hold over corners. This holds
# while input_cm equals output_cm.
proc ::ammos::ota::devices {sizes} {
    set n sg13_lv_nmos
    set p sg13_lv_pmos
    set records {}
    foreach {name role model pins key} [list \
        MB1  bias   $n {d IBIAS g IBIAS s vbn b VSS}   cbias \
        MB2  bias   $n {d vbn g vbn s VSS b VSS}       bias \
        MB3  bias   $n {d vbm g vbn s VSS b VSS}       lbsink \
        MB4  bias   $n {d vbp g VCM s vbm b VSS}       lbrep \
        MB5  pbias  $p {d vbp g vbp s VDD b VDD}       lbdiode \
        MT   tail   $n {d tail g vbn s VSS b VSS}      tail \
        M1   pair   $n {d o1m g INP s tail b VSS}      pair \
        M2   pair   $n {d o1p g INN s tail b VSS}      pair \
        M3   load   $p {d o1m g vbp s VDD b VDD}       load \
        M4   load   $p {d o1p g vbp s VDD b VDD}       load \
        M5   driver $p {d OUTP g o1m s VDD b VDD}      driver \
        M6   driver $p {d OUTN g o1p s VDD b VDD}      driver \
        M7   casc   $n {d OUTP g IBIAS s xp b VSS}     casc \
        M8   casc   $n {d OUTN g IBIAS s xn b VSS}     casc \
        M9   sink   $n {d xp g vbn s VSS b VSS}        sink \
        M10  sink   $n {d xn g vbn s VSS b VSS}        sink \
        M11  cmfb   $n {d cmfb g SENSEP s cta b VSS}   cmpair \
        M12  cmfb   $n {d cmr g VCM s cta b VSS}       cmpair \
        M13  cmfb   $n {d cmfb g SENSEN s ctb b VSS}   cmpair \
        M14  cmfb   $n {d cmr g VCM s ctb b VSS}       cmpair \
        M15  cmtail $n {d cta g vbn s VSS b VSS}       cmtail \
        M16  cmtail $n {d ctb g vbn s VSS b VSS}       cmtail \
        M17  cmload $p {d cmfb g cmfb s VDD b VDD}     cmload \
        M18  cmload $p {d cmr g cmr s VDD b VDD}       cmload \
        M19  cmload $p {d o1m g cmfb s VDD b VDD}      cmload \
        M20  cmload $p {d o1p g cmfb s VDD b VDD}      cmload \
        CC1  comp   cap_cmim {c0 zp c1 OUTP}           cc \
        CC2  comp   cap_cmim {c0 zn c1 OUTN}           cc \
        RZ1  comp   rppd {p o1m m zp b VSS}            rz \
        RZ2  comp   rppd {p o1p m zn b VSS}            rz \
    ] {
        lappend records [dict create name $name role $role model $model \
            pins $pins params [dict get $sizes $key]]
    }
    return $records
}
