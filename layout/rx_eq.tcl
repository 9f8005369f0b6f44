# Equaliser layout

set root [pwd]
set out [file join $root build layout]
file mkdir $out
units microns
drc off

# Round to the 5 nm grid
proc g {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1, $x2)}]] [g [expr {min($y1, $y2)}]] \
        [g [expr {max($x1, $x2)}]] [g [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.26}} {
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

# Collect the vias and paint them last, so that no later wire covers a cut
set vias {}
proc via {cut x y {size 0.2}} {
    global vias
    lappend vias [list $cut $x $y $size]
}

proc square {layer x y size} {
    set half [expr {$size / 2}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Collect the points of the metal3 tracks and of the buses
set tracks [dict create]
proc track {net x y} {
    global tracks
    dict lappend tracks "$net [g $x]" $y
}

# Run outp on metal5, so that the outn tracks pass under it two levels apart instead of one
set buses [dict create]
set bus_y [dict create]
set bus_layer [dict create outp m5]
proc bus {net x} {
    global buses bus_y bus_layer
    set y [dict get $bus_y $net]
    dict lappend buses $net $x
    track $net $x $y
    via via3 $x $y
    if {[dict exists $bus_layer $net]} {
        square m4 $x $y 0.4
        via via4 $x $y
    }
}

# Make the device cells. The two-finger devices share their middle contact, the drain, and their
# outer contacts get no via, so that the drain's metal2 can leave over them.
set cells [dict create]
set twin {nf 2 m 1 conn_gates 1}
dict set cells pair [magic::gencell_makecell sg13g2::sg13_lv_nmos w 1 l 0.13 {*}$twin topc 0 botc 1 viadrn 0]
dict set cells switch [magic::gencell_makecell sg13g2::sg13_lv_nmos w 1 l 0.13 {*}$twin botc 0 viadrn 0]

# Shorten the tail's drain via to 70%, because at l = 1 the generator puts its metal2 0.15 um from the gate strap
dict set cells tail [magic::gencell_makecell sg13g2::sg13_lv_nmos w 1 l 1 {*}$twin botc 0 viadrn 0 viasrc 70]
dict set cells diode [magic::gencell_makecell sg13g2::sg13_lv_nmos w 1 l 1 nf 1 m 1 botc 0]

# Give the dummies every via, so that one metal2 sheet ties all their terminals
dict set cells pair_dummy [magic::gencell_makecell sg13g2::sg13_lv_nmos w 1 l 0.13 {*}$twin topc 0 botc 1]
dict set cells switch_dummy [magic::gencell_makecell sg13g2::sg13_lv_nmos w 1 l 0.13 {*}$twin botc 0]
dict set cells tail_dummy [magic::gencell_makecell sg13g2::sg13_lv_nmos w 1 l 1 {*}$twin botc 0]

# Move the narrow inverter device's gate contact 0.18 um out, because its drain and gate vias crowd each other otherwise
dict set cells ninv [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.3 l 0.13 nf 1 m 1 botc 0 gate_to_polycont 0.40]
dict set cells pinv [magic::gencell_makecell sg13g2::sg13_lv_pmos w 0.6 l 0.13 nf 1 m 1 botc 0]
set resistors [dict create res_unit {0.5 7.61} res_fixed {0.5 1.69} res_load {1.0 3.64} \
    res_hp {1.0 3.5} res_bias {0.5 7.11}]
dict for {kind size} $resistors {
    lassign $size width length
    dict set cells $kind [magic::gencell_makecell sg13g2::rppd w $width l $length m 1 bar 0 guard 0]
}
dict set cells cap_hp [magic::gencell_makecell sg13g2::cap_cmim w 5.75 l 5.75 nx 2 ny 2]
dict set cells cap_ref [magic::gencell_makecell sg13g2::cap_cmim w 5.75 l 5.75 nx 2 ny 1]
dict set cells cap_bias [magic::gencell_makecell sg13g2::cap_cmim w 18 l 18 nx 1 ny 1]

# Set the terminal offsets from a device's origin
set sd_x [dict create tail 1.38 switch 0.51 pair 0.51 diode 0.69 ninv 0.255 pinv 0.255]
set gate_y [dict create tail 0.625 switch 0.625 pair -0.625 diode 0.625 ninv 0.365 pinv 0.425]
set gate_width [dict create tail 0.3 switch 0.2 diode 0.78 ninv 0.2 pinv 0.2]
set gate_reach [dict create tail 1.08 switch 0.355]
set sd_y -0.095
set gate_rise 0.35

load rx_eq
box values 0 0 0 0

set instance_count 0
proc place {kind x y} {
    global cells instance_count
    incr instance_count
    getcell [dict get $cells $kind] 0 child 0 0 parent [g $x] [g $y]
    identify "x$instance_count"
}

# Place a one-finger MOS, drain on the left, and run its terminals sideways to their tracks
proc mos {kind x y drain gate source} {
    global sd_x gate_y sd_y gate_width
    place $kind $x $y
    set offset [dict get $sd_x $kind]
    set terminal_y [expr {$y + $sd_y}]
    terminal $drain [expr {$x - $offset}] $terminal_y
    terminal $source [expr {$x + $offset}] $terminal_y
    gate_exit $x [expr {$y + [dict get $gate_y $kind]}] $gate [dict get $gate_width $kind]

    # Widen the narrow device's metal1 pads to the minimum area
    if {$kind eq "ninv"} {
        foreach pad_x [list [expr {$x - $offset}] [expr {$x + $offset}]] {
            rect m1 [expr {$pad_x - 0.15}] [expr {$terminal_y - 0.26}] [expr {$pad_x + 0.15}] [expr {$terminal_y + 0.105}]
        }
    }
}

proc terminal {target pad_x y} {
    lassign $target net track_x
    set reach [expr {$track_x < $pad_x ? -0.15 : 0.15}]
    hwire m2 $y $pad_x [expr {$track_x + $reach}]
    track $net $track_x $y
    via via2 $track_x $y
}

proc gate_exit {x y gate width {rise ""}} {
    global gate_rise
    lassign $gate net track_x
    if {$rise eq ""} {
        set rise $gate_rise
    }
    set exit_y [expr {$y + $rise}]
    vwire m2 $x $y [expr {$exit_y + 0.13}] $width
    if {$track_x < $x} {
        hwire m2 $exit_y [expr {$track_x - 0.15}] [expr {$x + 0.1}]
    } else {
        hwire m2 $exit_y [expr {$x - 0.1}] [expr {$track_x + 0.15}]
    }
    track $net $track_x $exit_y
    via via2 $track_x $exit_y
}

# Join the outer contacts of a two-finger device with metal1 on the side away from its gate. The
# strap stays 0.4 um off the drain pad, because every pair's source coupled 0.04 fF more to its output at 0.18 um.
proc outer_strap {kind x y} {
    set offset [dict get $::sd_x $kind]
    set direction [expr {[dict get $::gate_y $kind] > 0 ? -1 : 1}]
    set near [expr {$y + 0.5 * $direction}]
    set far [expr {$y + 1.1 * $direction}]
    rect m1 [expr {$x - $offset - 0.13}] [expr {$y + 0.94 * $direction}] [expr {$x + $offset + 0.13}] $far
    foreach pad_x [list [expr {$x - $offset}] [expr {$x + $offset}]] {
        rect m1 [expr {$pad_x - 0.13}] $near [expr {$pad_x + 0.13}] $far
    }
}

# Place a two-finger MOS of the lower bands, gate on top. The middle contact runs sideways on its
# metal2 and the outer contacts through a via on the side of their track, so the two tracks must
# lie on opposite sides.
proc twin_mos {kind x y drain gate source} {
    global sd_x gate_y sd_y gate_width gate_reach
    place $kind $x $y
    outer_strap $kind $x $y
    set terminal_y [expr {$y + $sd_y}]
    set drain_side [expr {[lindex $drain 1] < $x ? -1 : 1}]
    set source_side [expr {[lindex $source 1] < $x ? -1 : 1}]
    if {$drain_side == $source_side} {
        error "twin_mos at $x $y: drain and source tracks on one side"
    }
    terminal $drain $x $terminal_y
    set pad_x [expr {$x + $source_side * [dict get $sd_x $kind]}]
    rect m2 [expr {$pad_x - 0.15}] [expr {$terminal_y - 0.13}] [expr {$pad_x + 0.15}] [expr {$terminal_y + 0.13}]
    via via1 $pad_x $terminal_y
    terminal $source $pad_x $terminal_y

    # Fill the gate strap out to its via pads, and leave it higher than a one-finger gate, clear of them
    set gate_level [expr {$y + [dict get $gate_y $kind]}]
    set reach [dict get $gate_reach $kind]
    rect m2 [expr {$x - $reach}] [expr {$gate_level - 0.1}] [expr {$x + $reach}] [expr {$gate_level + 0.145}]
    gate_exit $x $gate_level $gate [dict get $gate_width $kind] 0.5
}

# Place an input pair, gate contact below. Its drain leaves straight up to the output buses, and its
# gate and source straight down, so no input track runs beside an output track. side gives the outer
# contact that carries the source.
proc pair {x y drain gate source side} {
    place pair $x $y
    outer_strap pair $x $y
    set terminal_y [expr {$y - $::sd_y}]
    via via2 $x $terminal_y
    track $drain $x $terminal_y

    # Take the gate off beside the drain rather than under it
    set gate_x [expr {$x - 0.35 * $side}]
    set gate_level [expr {$y + [dict get $::gate_y pair]}]
    rect m2 [expr {$gate_x - 0.2}] [expr {$gate_level - 0.165}] [expr {$gate_x + 0.2}] [expr {$gate_level + 0.14}]
    via via2 $gate_x $gate_level
    track $gate $gate_x $gate_level

    set pad_x [expr {$x + $side * [dict get $::sd_x pair]}]
    rect m2 [expr {$pad_x - 0.15}] [expr {$terminal_y - 0.25}] [expr {$pad_x + 0.15}] [expr {$terminal_y + 0.25}]
    via via1 $pad_x $terminal_y
    via via2 $pad_x $terminal_y
    track $source $pad_x $terminal_y
    return [list $pad_x $gate_x]
}

# Tie every terminal of a dummy MOS to vss
proc dummy_mos {kind x y vss_x} {
    global sd_x gate_y sd_y
    place $kind $x $y
    set reach [expr {[dict get $sd_x $kind] + 0.1}]
    set top [expr {$y + [dict get $gate_y $kind] + 0.15}]
    rect m2 [expr {$x - $reach}] [expr {$y + $sd_y - 0.13}] [expr {$x + $reach}] $top
    hwire m2 [expr {$y + $sd_y}] $x [expr {$vss_x + 0.15}]
    track vss $vss_x [expr {$y + $sd_y}]
    via via2 $vss_x [expr {$y + $sd_y}]
}

# Tie a two-finger dummy the same way
proc dummy_twin {kind x y vss_x} {
    place ${kind}_dummy $x $y
    set reach [expr {[dict get $::sd_x $kind] + 0.1}]
    rect m2 [expr {$x - $reach}] [expr {$y - 0.46}] [expr {$x + $reach}] [expr {$y + 0.77}]
    hwire m2 [expr {$y + $::sd_y}] $x [expr {$vss_x + 0.15}]
    track vss $vss_x [expr {$y + $::sd_y}]
    via via2 $vss_x [expr {$y + $::sd_y}]
}

# Find the resistor ends, half the length plus 0.28 um from the centre
proc res_ends {kind y} {
    set length [lindex [dict get $::resistors $kind] 1]
    set half [expr {$length / 2 + 0.28}]
    return [list [expr {$y + $half}] [expr {$y - $half}]]
}

# Place a resistor and widen its end pads, because the generator's metal2 there is under the minimum area
proc resistor {kind x y} {
    place $kind $x $y
    set half [expr {[lindex [dict get $::resistors $kind] 0] / 2 - 0.07}]
    foreach end [res_ends $kind $y] {
        rect m2 [expr {$x - $half}] [expr {$end - 0.25}] [expr {$x + $half}] [expr {$end + 0.25}]
    }
}

# Set the floorplan of the row
set column_width 8.4
set columns {dummy 13 11 9 7 5 3 1 fixed0 fixed1 0 fixed2 fixed3 2 4 6 8 10 12 14 dummy}
set row_width [expr {[llength $columns] * $column_width}]

# Set the pairs of a column side by side, each half the mirror image of the other. The reference
# pairs on the left take their sources out on the left, the in and hp pairs on the right on the right,
# and each degeneration resistor lies under its pair's source.
set pair_x [dict create hp_ref 1.0 vref 2.6 in 4.6 hp 6.2]
set pair_side [dict create hp_ref -1 vref -1 in 1 hp 1]
set pair_drain [dict create hp_ref outp vref outp in outn hp outn]

# Set the track offsets of the lower bands
set left_slots [dict create iref 0.5 t 1.05 t_b 1.6 unit 2.15 hp_bias 2.7]
set device_x 4.6
set direct_slot 5.6
set peak_slot 6.2
set vss_slot 7.3
set vdd_slot 7.9

# Set the heights of the strips, bands and buses. The input buses lie between the resistors and the
# pairs, and the output buses above the pairs. vddt and vss share one line between vref and hp_ref,
# which keeps vref off hp_ref. The column vss tracks stop below the output buses, so that none crosses
# them, and the top strip takes vss through the ring.
set tie_bottom 0.6
set band [dict create tail1 4.2 tail2 6.4 switch1 8.6 switch2 10.8 ninv 13.0 pinv 16.6 pair 35.8]
set ntap_y 15.1
set well_bottom 14.2
set well_top 18.0
set peak_y 18.5
set res_y 23.25
set bus_y [dict create iref 1.8 hp_bias 2.4 tail_fixed 3.0 vdd 3.6 \
    hp_ref 28.3 vddt 29.2 vss 29.2 vref 30.1 source_fixed_ref 31.9 source_fixed_in 32.8 in 33.7 hp 34.6 \
    outn 39.0 outp 37.0]
set shield_y 31.0
set tie_top 41.8

# Size the side blocks and the ring
set side_width 44.0
set ring_left [expr {-$side_width}]
set ring_right [expr {$row_width + $side_width}]

proc slot {column_x name} {
    global left_slots
    return [expr {$column_x + [dict get $left_slots $name]}]
}

# Join a track to the metal1 tie strip below it
proc tie_down {net x y} {
    track $net $x $y
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via via1 $x $y
    via via2 $x $y
}

# Find where a pair's source and resistor lie
proc source_x {column_x name} {
    return [expr {$column_x + [dict get $::pair_x $name] + [dict get $::pair_side $name] * [dict get $::sd_x pair]}]
}

# Draw one DAC unit column
proc unit_column {column_x code} {
    global band device_x direct_slot peak_slot vss_slot vdd_slot res_y peak_y ntap_y tie_bottom pair_x pair_side pair_drain
    set x [expr {$column_x + $device_x}]
    set vss [expr {$column_x + $vss_slot}]
    set vdd [expr {$column_x + $vdd_slot}]
    set direct [expr {$column_x + $direct_slot}]
    set peak [expr {$column_x + $peak_slot}]
    set code_net "t\[$code\]"
    set tail_direct "tail_direct_$code"
    set tail_peak "tail_peak_$code"
    set unit "unit_$code"
    set t_b "t_b$code"

    # Draw the tails and steering switches
    foreach name {tail1 tail2} {
        twin_mos tail $x [dict get $band $name] [list $unit [slot $column_x unit]] \
            [list iref [slot $column_x iref]] [list vss $vss]
    }
    twin_mos switch $x [dict get $band switch1] [list $tail_peak $peak] \
        [list $code_net [slot $column_x t]] [list $unit [slot $column_x unit]]
    twin_mos switch $x [dict get $band switch2] [list $tail_direct $direct] \
        [list $t_b [slot $column_x t_b]] [list $unit [slot $column_x unit]]

    # Draw the inverter for the complement
    mos ninv $x [dict get $band ninv] [list $t_b [slot $column_x t_b]] \
        [list $code_net [slot $column_x t]] [list vss $vss]
    mos pinv $x [dict get $band pinv] [list $t_b [slot $column_x t_b]] \
        [list $code_net [slot $column_x t]] [list vdd $vdd]
    tie_down vdd $vdd $ntap_y
    bus vdd $vdd
    bus iref [slot $column_x iref]

    # Run the code track to the bottom edge for its port
    track $code_net [slot $column_x t] 0.3

    # Draw the pairs and the degeneration resistors under their sources
    lassign [res_ends res_unit $res_y] top bottom
    set ends [dict create]
    foreach name {hp_ref vref in hp} path {peak_ref direct_ref direct_in peak_in} {
        set net source_${path}_$code
        lassign [pair [expr {$column_x + [dict get $pair_x $name]}] [dict get $band pair] \
            [dict get $pair_drain $name] $name $net [dict get $pair_side $name]] source gate
        resistor res_unit $source $res_y
        track $net $source $top
        via via2 $source $top
        dict set ends $path $source
        bus [dict get $pair_drain $name] [expr {$column_x + [dict get $pair_x $name]}]
        bus $name $gate
    }

    # Join the direct resistors' tails at their ends, and the peaking ones' a little lower, across them
    hwire m2 $bottom [dict get $ends direct_ref] [expr {$direct + 0.15}]
    track $tail_direct $direct $bottom
    via via2 $direct $bottom
    foreach name {peak_ref peak_in} {
        vwire m2 [dict get $ends $name] [expr {$peak_y - 0.13}] $bottom
    }
    hwire m2 $peak_y [expr {[dict get $ends peak_ref] - 0.15}] [expr {[dict get $ends peak_in] + 0.15}]
    track $tail_peak $peak $peak_y
    via via2 $peak $peak_y

    # Tie to the substrate strip below
    tie_down vss $vss $tie_bottom
}

# Draw one column of the fixed direct path, with its share of the mirror
proc fixed_column {column_x bias resistor} {
    global band device_x vss_slot res_y tie_bottom pair_x pair_side pair_drain
    set x [expr {$column_x + $device_x}]
    set vss [expr {$column_x + $vss_slot}]
    set tail_x [slot $column_x unit]

    # Draw the tails of the fixed path
    foreach name {tail1 tail2} {
        twin_mos tail $x [dict get $band $name] [list tail_fixed $tail_x] \
            [list iref [slot $column_x iref]] [list vss $vss]
    }
    bus tail_fixed $tail_x
    bus iref [slot $column_x iref]

    # Put the mirror fingers in the switch bands. M1 has five fingers, so one of them is a device of its own.
    foreach name {switch1 switch2} device $bias {
        set y [dict get $band $name]
        switch $device {
            diode {
                twin_mos tail $x $y [list iref [slot $column_x iref]] [list iref [slot $column_x iref]] [list vss $vss]
            }
            single {
                mos diode $x $y [list iref [slot $column_x iref]] [list iref [slot $column_x iref]] [list vss $vss]
            }
            bias {
                twin_mos tail $x $y [list hp_bias [slot $column_x hp_bias]] [list iref [slot $column_x iref]] [list vss $vss]
                bus hp_bias [slot $column_x hp_bias]
            }
        }
    }

    # Draw the pairs of the fixed path
    foreach name {vref in} path {ref in} {
        lassign [pair [expr {$column_x + [dict get $pair_x $name]}] [dict get $band pair] \
            [dict get $pair_drain $name] $name source_fixed_$path [dict get $pair_side $name]] source gate
        bus source_fixed_$path $source
        bus [dict get $pair_drain $name] [expr {$column_x + [dict get $pair_x $name]}]
        bus $name $gate
        set sources($path) $source
    }

    # Place its quarter-length degeneration under the source, top end level with the unit resistors,
    # and bring the bottom end across to the tail track
    if {$resistor ne ""} {
        lassign [res_ends res_unit $res_y] unit_top
        set centre [expr {$unit_top - [lindex [res_ends res_fixed 0] 0]}]
        lassign [res_ends res_fixed $centre] top bottom
        set slot_x $sources($resistor)
        resistor res_fixed $slot_x $centre
        track source_fixed_$resistor $slot_x $top
        via via2 $slot_x $top
        hwire m2 $bottom [expr {$tail_x - 0.15}] $slot_x
        track tail_fixed $tail_x $bottom
        via via2 $tail_x $bottom
    }

    tie_down vss $vss $tie_bottom
}

# Draw an end column of dummies tied to vss
proc dummy_column {column_x} {
    global band device_x vss_slot res_y tie_bottom pair_x
    set x [expr {$column_x + $device_x}]
    set vss [expr {$column_x + $vss_slot}]
    foreach name {tail1 tail2} {
        dummy_twin tail $x [dict get $band $name] $vss
    }
    foreach name {switch1 switch2} {
        dummy_twin switch $x [dict get $band $name] $vss
    }
    dummy_mos ninv $x [dict get $band ninv] $vss
    foreach pad_x [list [expr {$x - 0.255}] [expr {$x + 0.255}]] {
        set pad_y [expr {[dict get $band ninv] - 0.095}]
        rect m1 [expr {$pad_x - 0.15}] [expr {$pad_y - 0.26}] [expr {$pad_x + 0.15}] [expr {$pad_y + 0.105}]
    }

    # Tie the dummy pairs and resistors to vss
    set pair_level [dict get $band pair]
    set terminal_y [expr {$pair_level - $::sd_y}]
    foreach name {hp_ref vref in hp} {
        set centre [expr {$column_x + [dict get $pair_x $name]}]
        place pair_dummy $centre $pair_level
        rect m2 [expr {$centre - 0.61}] [expr {$pair_level - 0.77}] [expr {$centre + 0.61}] [expr {$pair_level + 0.46}]
        resistor res_unit [source_x $column_x $name] $res_y
    }
    hwire m2 $terminal_y [expr {$column_x + [dict get $pair_x hp_ref]}] [expr {$vss + 0.15}]
    track vss $vss $terminal_y
    via via2 $vss $terminal_y
    foreach end [res_ends res_unit $res_y] {
        hwire m2 $end [source_x $column_x hp_ref] [expr {$vss + 0.15}]
        track vss $vss $end
        via via2 $vss $end
    }
    tie_down vss $vss $tie_bottom
}

# Place the row. The line between vref and hp_ref is vss under the first ten columns and vddt beyond,
# so that hp_ref sees the same share of vddt as hp does through in.
set shield_split 10
puts "rx_eq: drawing [llength $columns] columns of $column_width um"
set index 0
foreach column $columns {
    set column_x [expr {$index * $column_width}]
    switch -glob $column {
        dummy { dummy_column $column_x }
        fixed0 { fixed_column $column_x {diode none} "" }
        fixed1 { fixed_column $column_x {bias single} in }
        fixed2 { fixed_column $column_x {bias none} ref }
        fixed3 { fixed_column $column_x {diode none} "" }
        default { unit_column $column_x $column }
    }
    if {$index < $shield_split} {
        bus vss [expr {$column_x + $vss_slot}]
    }
    track vss [expr {$column_x + $vss_slot}] $shield_y
    via via3 [expr {$column_x + $vss_slot}] $shield_y
    incr index
}

# Shield vref from the buses of the direct path with a vss line
hwire m4 $shield_y [expr {$vss_slot - 0.15}] [expr {$column_x + $vss_slot + 0.15}] 0.3

# Run a side resistor's ends to their buses, the top end through a jog to one side
proc side_resistor {kind x y upper lower side} {
    resistor $kind $x $y
    lassign [res_ends $kind $y] top bottom
    set jog_x [expr {$x + $side}]
    hwire m2 $top $x [expr {$jog_x + 0.15 * $side}]
    track $upper $jog_x $top
    via via2 $jog_x $top
    bus $upper $jog_x
    track $lower $x $bottom
    via via2 $x $bottom
    bus $lower $x
}

# Bring a cap's bottom plate out on metal5 and its top plate on TopMetal1, each down to metal4
proc cap_block {kind x y top_net bottom_net side} {
    place $kind $x $y
    select cell x$::instance_count
    lassign [box values] x1 y1 x2 y2
    delete
    set x [expr {2 * $x - ($x1 + $x2) / 2}]
    set y [expr {2 * $y - ($y1 + $y2) / 2}]
    place $kind $x $y
    select cell x$::instance_count
    lassign [box values] x1 y1 x2 y2
    set outer [expr {$side < 0 ? $x1 : $x2}]
    set inner [expr {$side < 0 ? $x2 : $x1}]
    set y [expr {$y1 + ($kind eq "cap_bias" ? 9.6 : 3.475)}]

    # Join the generator's array units across the middle, which it ties only in columns
    if {$kind ne "cap_bias"} {
        set middle [expr {($x1 + $x2) / 2}]
        for {set row_y $y} {$row_y < $y2} {set row_y [expr {$row_y + 7.55}]} {
            rect m5 [expr {$middle - 1.0}] [expr {$row_y - 0.5}] [expr {$middle + 1.0}] [expr {$row_y + 0.5}]
            rect m6 [expr {$middle - 3.0}] [expr {$row_y - 1.0}] [expr {$middle + 3.0}] [expr {$row_y + 1.0}]
        }
    }

    # Bring the bottom plate out on the outer side
    set bottom_x [expr {$outer + 1.5 * $side}]
    rect m5 $outer [expr {$y - 0.5}] [expr {$outer + 2.0 * $side}] [expr {$y + 0.5}]
    set points [list $bottom_net $bottom_x $y]

    # Bring the top plate out on the inner side, with TopVia1 1.5 um from the plate
    set pad_x [expr {$inner - 2.0 * $side}]
    set top_x [expr {$inner - 3.1 * $side}]
    rect m6 [expr {$inner + 3.0 * $side}] [expr {$y - 1.0}] [expr {$inner - 2.8 * $side}] [expr {$y + 1.0}]
    rect m5 [expr {$inner - 1.5 * $side}] [expr {$y - 0.5}] [expr {$inner - 3.5 * $side}] [expr {$y + 0.5}]
    via via5 $pad_x $y 0.62
    lappend points $top_net $top_x $y
    return $points
}

# Drop a plate tab to metal4 and on to its bus
proc plate_to_bus {net x y} {
    square m4 $x $y 0.4
    via via4 $x $y
    track $net $x $y
    via via3 $x $y
    bus $net $x
}

# Draw the in and hp side
puts "rx_eq: drawing the loads and the high-pass networks"
set centre_x [expr {-20.0}]
foreach {net x y} [cap_block cap_bias $centre_x 12.2 vdd hp_bias -1] {
    plate_to_bus $net $x $y
}
foreach {net x y} [cap_block cap_hp $centre_x 31.0 hp in -1] {
    plate_to_bus $net $x $y
}
# Keep the loads' jogs away from the high-pass resistors, whose top ends are hp and hp_ref
side_resistor res_load -3.0 $res_y outn vdd 1
side_resistor res_hp -6.0 $res_y hp hp_bias -1
side_resistor res_bias -41.0 $res_y vdd hp_bias 1

# Draw the vref and hp_ref side, mirrored
set centre_x [expr {$row_width + 20.0}]
foreach {net x y} [cap_block cap_bias $centre_x 12.2 vdd hp_bias 1] {
    plate_to_bus $net $x $y
}
set vddt_point {}
foreach {net x y} [cap_block cap_ref $centre_x 27.5 hp_ref vddt 1] {
    if {$net eq "vddt"} {
        set vddt_point [list $x $y]

        # Run vddt along the row between vref and hp_ref
        set shield_x [expr {$x + 2.0}]
        rect m5 $x [expr {$y - 0.5}] [expr {$shield_x + 0.3}] [expr {$y + 0.5}]
        plate_to_bus vddt $shield_x $y
        dict lappend buses vddt [expr {$shield_split * $column_width + 0.5}]
    } else {
        plate_to_bus $net $x $y
    }
}
foreach {net x y} [cap_block cap_ref $centre_x 36.0 hp_ref vss 1] {
    if {$net eq "vss"} {
        square m4 $x $y 0.4
        via via4 $x $y
        track vss $x $y
        via via3 $x $y
        tie_down vss $x $tie_bottom
    } else {
        plate_to_bus $net $x $y
    }
}
side_resistor res_load [expr {$row_width + 3.0}] $res_y outp vdd -1
side_resistor res_hp [expr {$row_width + 6.0}] $res_y hp_ref hp_bias 1

# Draw the substrate tie ring
proc tie_strip {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect psc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}
set ring_bottom [expr {$tie_bottom - 0.4}]
set ring_top [expr {$tie_top + 0.4}]
tie_strip $ring_left $ring_bottom $ring_right [expr {$tie_bottom + 0.4}]
tie_strip $ring_left [expr {$tie_top - 0.4}] $ring_right $ring_top
tie_strip $ring_left $ring_bottom [expr {$ring_left + 0.8}] $ring_top
tie_strip [expr {$ring_right - 0.8}] $ring_bottom $ring_right $ring_top

# Draw the n-well strip and its tie for the inverters
rect nwell 0 $well_bottom $row_width $well_top
rect nsd 0.4 [expr {$ntap_y - 0.3}] [expr {$row_width - 0.4}] [expr {$ntap_y + 0.3}]
rect m1 0.5 [expr {$ntap_y - 0.2}] [expr {$row_width - 0.5}] [expr {$ntap_y + 0.2}]
rect nsc 0.55 [expr {$ntap_y - 0.15}] [expr {$row_width - 0.55}] [expr {$ntap_y + 0.15}]

puts "rx_eq: painting [dict size $tracks] tracks, [dict size $buses] buses and [llength $vias] vias"

# Paint the tracks and refuse two nets on one line. Signal nets are drawn at the minimum width for less capacitance.
set thin_nets {outn outp hp hp_ref in vref}
proc wire_width {net} {
    return [expr {$net in $::thin_nets ? 0.2 : 0.3}]
}
set spans [dict create]
dict for {key points} $tracks {
    lassign $key net x
    set low [expr {[tcl::mathfunc::min {*}$points] - 0.15}]
    set high [expr {[tcl::mathfunc::max {*}$points] + 0.15}]
    if {[dict exists $spans $x]} {
        foreach {other other_low other_high} [dict get $spans $x] {
            if {$low < $other_high + 0.3 && $high > $other_low - 0.3} {
                error "tracks $net and $other overlap at x = $x"
            }
        }
    }
    dict lappend spans $x $net $low $high
    vwire m3 $x $low $high [wire_width $net]
}

# Paint the buses
dict for {net points} $buses {
    set y [dict get $bus_y $net]
    set layer [expr {[dict exists $bus_layer $net] ? [dict get $bus_layer $net] : "m4"}]
    hwire $layer $y [expr {[tcl::mathfunc::min {*}$points] - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$points] + 0.15}] [wire_width $net]
}

# Paint the vias
foreach item $vias {
    lassign $item cut x y size
    square $cut $x $y $size
}

# Label the ports on metal, in the schematic's order
set port_index 0
proc port_label {name layer x y} {
    global port_index
    incr port_index
    box values [g $x] [g $y] [g $x] [g $y]
    label $name center $layer
    port make $port_index
}

port_label in m4 [tcl::mathfunc::min {*}[dict get $buses in]] [dict get $bus_y in]
port_label vref m4 [tcl::mathfunc::max {*}[dict get $buses vref]] [dict get $bus_y vref]
for {set code 14} {$code >= 0} {incr code -1} {
    set column_x [expr {[lsearch -exact $columns $code] * $column_width}]
    port_label "t\[$code\]" m3 [slot $column_x t] 0.3
}
port_label iref m4 [tcl::mathfunc::min {*}[dict get $buses iref]] [dict get $bus_y iref]
port_label outp m5 [tcl::mathfunc::max {*}[dict get $buses outp]] [dict get $bus_y outp]
port_label outn m4 [tcl::mathfunc::min {*}[dict get $buses outn]] [dict get $bus_y outn]
port_label vdd m4 [tcl::mathfunc::min {*}[dict get $buses vdd]] [dict get $bus_y vdd]
port_label vddt m5 {*}$vddt_point
port_label vss m1 [expr {$ring_left + 0.4}] $tie_bottom

# Write the views
cd $out
foreach cell [concat [dict values $cells] rx_eq] {
    load $cell
    save $cell
}
gds write rx_eq.gds
cd $root
puts "rx_eq: [llength [cellname list childinst rx_eq]] instances placed, rx_eq.mag and rx_eq.gds written to $out"
quit -noprompt
