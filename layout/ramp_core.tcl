# ramp_core layout, run by make layout
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ramp_core.tcl

# device sizes {type w l nf} as in cells/ramp_core.spice, w summed over the fingers
# Fingers of one device share their drains, so the wide devices are folded rather than split. The
# lift stays one finger, which leaves room for the release gate and its foot between the two lifts.
array set size {
    reset             {pfet 12 0.15 2}
    cascode           {nfet 16 0.15 4}
    cascode_wide      {nfet 24 0.15 6}
    sense_p           {pfet 24 0.25 4}
    sense_n           {nfet 2 1 1}
    clear_n           {nfet 1 0.15 1}
    set_n             {nfet 8 0.15 4}
    set_p             {pfet 4 0.15 2}
    hold_n            {nfet 12 0.15 4}
    hold_p            {pfet 1 0.15 1}
    force_n           {nfet 1 0.15 1}
    force_p           {pfet 4 0.15 1}
    buffer_first_n    {nfet 1 0.15 1}
    buffer_first_p    {pfet 2 0.15 1}
    buffer_second_n   {nfet 3 0.15 1}
    buffer_second_p   {pfet 6 0.15 2}
    inverter_n        {nfet 1 0.15 1}
    inverter_p        {pfet 2 0.15 1}
    output_n          {nfet 2 0.15 1}
    output_p          {pfet 4 0.15 2}
    release_p         {pfet 0.42 0.15 1}
    release_n         {nfet 0.42 0.15 1}
    release_foot      {nfet 0.42 2 1}
    lift              {pfet 4 0.15 1}
    sink              {nfet 16 4 1}
    cascode_sink      {nfet 4 4 1}
    cascode_mirror    {pfet 2 2 1}
    cascode_diode     {nfet 1 4 1}
    cascode_bypass    {nfet 16 8 2}
    ramp_cap          {mim 6.8 6.8}
    dummy_wire        {mim 3.1 3.1}
}

# latch sizes, kept apart so the latch can be redrawn on its own
array set size {
    in_n              {nfet 8 0.15 2}
    in_p              {pfet 16 0.15 2}
    feedback_n        {nfet 8 0.15 2}
    feedback_p        {pfet 2 0.15 1}
}

# ramp row, one half of a cell: {slot device source gate drain}, then the cells that have it if not all
# The slots before the crossing run from the outer edge of the cell in, the rest follow it.
# The oscillator's release gate is split between its halves, a pfet and a series nfet on each phase,
# so that phase and phase_b carry the same gates. The lift takes its ramp on the source strip, the
# one nearer the crossing, which keeps the ramp's track short.
set ramp_devices {
    {cascode cascode   sink          vcas        ramp}
    {cascode reset     vdd           start       ramp}
    {sense   sense_p   vdd           ramp        sense}
    {sense   sense_n   vss           ramp        sense}
    {clear   clear_n   vss           start_other sense}
    {lift    lift      ramp          release     vdd          vco}
    {nand    release_p vdd           start       release      vco}
    {nand    release_n release_outer start       release_m    vco}
}
set ramp_slots {cascode clear sense}
set ramp_slots_after {lift nand}

# latch row above it, with the threshold's output stage beside the NAND that set drives
set latch_devices {
    {force    force_n    vss   force       set}
    {force    force_p    vdd   force       tmid}
    {hold     hold_n     vss   hold        stack}
    {hold     hold_p     tmid  hold        set}
    {set      set_n      stack sense       set}
    {set      set_p      tmid  sense       set}
    {in       in_n       vss   set         imid}
    {in       in_p       vdd   set         out}
    {feedback feedback_n imid  out_other   out}
    {feedback feedback_p vdd   out_other   out}
}
set latch_slots {force hold set}
set latch_slots_after {in feedback}

# phase output inverter beyond each outer end of the latch row, beside the side that drives it
set output_devices {
    {output output_n vss out_b out}
    {output output_p vdd out_b out}
}
set output_slots {output}

# buffer and inverter at each end of the ramp row, and the enable's second inverter at the left
set aux_devices {
    {first  buffer_first_n  vss in       middle}
    {first  buffer_first_p  vdd in       middle}
    {second buffer_second_n vss middle   out}
    {second buffer_second_p vdd middle   out}
    {invert inverter_n      vss inv_in   inv_out}
    {invert inverter_p      vdd inv_in   inv_out}
    {delay  inverter_n      vss delay_in delay_out}
    {delay  inverter_p      vdd delay_in delay_out}
}

# channel tracks, bottom up
# Where an nfet and a pfet of one slot take columns at one x, the nfet's track must lie on its own
# side of the pfet's. The latch row has its nfets on top, so tmid sits below set, set below stack
# and out, out_b below imid there. The ramp row has them below, so vcas sits below both phases.
# vcas takes the bottom track, beside the sinks, which hold still; beside phase it would load one
# phase and not the other. phase and phase_b sit either side of vdd, as close as they can be without
# facing each other, because every gate column that drops to one of them runs beside a ramp or sense
# column, and the mirror cell's runs to the other.
set track_order(ramp) {vcas sink ramp vss quiet spare phase vdd phase_b space en_d en_b en sense set tmid}
set track_order(latch) {sense vss vdd en_b en en_d tmid set stack out out_b imid}
set global_nets(ramp) {vss vdd vcas phase phase_b en_d en_b en}
set global_nets(latch) {vss vdd en_b en en_d}

# release nets on tracks that the cells leave free
# release_m swings with every phase edge, so it keeps to the top, away from the ramp and sink tracks.
# Its strips share their columns with the release pfets' drains, which come down to release_b above.
set release_tracks {release_b tmid release_m sense release_f set}

# floorplan, um
set margin 0.75
set slot_gap 0.3
set cross_width 2.0
set track_step 0.7
set centre_gap 0.5

# geometry helpers

proc fmt {value} { return [format %.3f [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect metal4 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc column {x y1 y2} {
    rect metal2 [expr {$x - 0.07}] $y1 [expr {$x + 0.07}] $y2
}

# substrate or well tap, under a metal1 rail unless rail is 0
proc tap {kind x1 x2 y {rail 1}} {
    rect ${kind}d $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect locali [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    rect ${kind}c [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    if {$rail} {
        rect metal1 $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
        rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    }
}

# nets and their tracks

set track_y [dict create]
set track_x [dict create]
set net_role [dict create]
foreach {net role} $release_tracks { dict set net_role ramp:$net $role }
set drawn_columns {}

proc track_of {row net role} {
    global track_y track_order track_bottom track_step global_nets net_role
    if {[lsearch $global_nets($row) $net] >= 0} {
        set role $net
    } elseif {[dict exists $net_role $row:$net]} {
        set role [dict get $net_role $row:$net]
    }
    set index [lsearch $track_order($row) $role]
    if {$index < 0} { error "no track for role $role in the $row row" }
    set y [expr {$track_bottom($row) + $track_step * $index}]
    if {[dict exists $track_y $row:$net] && [dict get $track_y $row:$net] != $y} {
        error "net $net on two tracks of the $row row"
    }
    dict set track_y $row:$net $y
    return $y
}

# wire from a terminal at (x, y) to the net's track
proc connect {net x y track} {
    global track_x drawn_columns
    lappend drawn_columns [list $x [expr {min($y, $track)}] [expr {max($y, $track)}] $net]
    via1 $x $y
    column $x $y $track
    via2 $x $track
    dict lappend track_x $net:$track $x
}

# metal2 column between two tracks, or from a track to a landing
proc cross {net x low high} {
    global track_x drawn_columns
    lappend drawn_columns [list $x $low $high $net]
    column $x $low $high
    foreach y [list $low $high] {
        via2 $x $y
        dict lappend track_x $net:$y $x
    }
}

# vss column tied to the vss track at its foot, a shield between wires of two nets
proc shield {x low top} {
    global drawn_columns
    lappend drawn_columns [list $x $low $top vss]
    column $x $low $top
    via2 $x $low
}

# device cells, drawn once for each size

# a single finger gets its gate contact on the channel side only, so its source strip can run
# straight to the rail on metal1
proc device_cell {key contact} {
    global size
    lassign $size($key) type w l fingers
    set finger [expr {$w / double($fingers)}]
    if {$fingers > 1} { set contact both }
    set name [string map {. p} "${type}_${finger}_${l}_${fingers}_$contact"]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name -silent
        if {$fingers == 1} {
            set contacts [list topc [expr {$contact eq "top"}] botc [expr {$contact eq "bottom"}]]
        } else {
            set contacts {topc 1 botc 1}
        }
        set parameters [dict merge [sky130::sky130_fd_pr__${type}_01v8_defaults] \
            [list w $finger l $l nf $fingers guard 0] $contacts]
        sky130::sky130_fd_pr__${type}_01v8_draw $parameters
        select top cell
        box values -100000 -100000 100000 100000
        select area $type
        set channel [select bbox]
        select clear
        cellname property $name channel [lmap v $channel {expr {$v / 200.0}}]
        load ramp_core
    }
    return $name
}

proc cap_cell {key} {
    global size
    lassign $size($key) type w l
    set name [string map {. p} "mim_${w}_${l}"]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name -silent
        set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
        sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters
        load ramp_core
    }
    return $name
}

# device cell with its channel centred on x and its lower edge at y
proc place_device {key contact x y} {
    set name [device_cell $key $contact]
    lassign [cellname property $name channel] x1 y1 x2 y2
    box values 0 0 0 0
    getcell $name child 0 0 parent [fmt [expr {$x - ($x1 + $x2) / 2.0}]]um [fmt [expr {$y - $y1}]]um
}

# finger pitch and the x of the last strip, from the centre of the device
proc pitch_of {key} {
    global size
    lassign $size($key) type w l fingers
    if {$fingers == 1} { return [expr {$l + 0.29}] }
    set name [device_cell $key bottom]
    lassign [cellname property $name channel] x1 y1 x2 y2
    return [expr {($x2 - $x1 - $l) / ($fingers - 1)}]
}

proc last_strip {key} {
    global size
    return [expr {[lindex $size($key) 3] / 2.0 * [pitch_of $key]}]
}

# extent of a slot from its centre, and the x of its gate column
proc slot_shape {keys} {
    set left 0.0
    set gate 0.0
    foreach key $keys {
        set strip [last_strip $key]
        set left [expr {min($left, -$strip - 0.145)}]
        set gate [expr {max($gate, $strip + 0.48)}]
    }
    return [list $left $gate [expr {$gate + 0.145}]]
}

# one folded device, centred on x0 with its channel edge on edge
# dir is +1 where the device stands above its channel edge and -1 where it hangs below it.
# Sources sit on the even strips and drains on the odd ones, joined on metal2.
proc device {key x0 sign edge dir gate_u nets rail_net rail_y} {
    global size
    lassign $size($key) type w l fingers
    set finger [expr {$w / double($fingers)}]
    set pitch [pitch_of $key]
    set name [device_cell $key [expr {$dir > 0 ? "bottom" : "top"}]]
    lassign [cellname property $name channel] x1 y1 x2 y2
    set centre [expr {($x1 + $x2) / 2.0}]
    set origin_y [expr {$dir > 0 ? $edge - $y1 : $edge - $y2}]
    box values 0 0 0 0
    if {$sign > 0} {
        getcell $name child 0 0 parent [fmt [expr {$x0 - $centre}]]um [fmt $origin_y]um
    } else {
        getcell $name child 0 0 parent [fmt [expr {$x0 + $centre}]]um [fmt $origin_y]um h
    }
    lassign $nets source gate drain

    set near [expr {$edge + $dir * 0.18}]
    set far [expr {$edge + $dir * ($finger - 0.18)}]
    set pad [expr {$edge - $dir * 0.275}]
    set strips {}
    for {set j 0} {$j <= $fingers} {incr j} {
        lappend strips [expr {$x0 + $sign * ($j - $fingers / 2.0) * $pitch}]
    }

    # gates joined by poly beyond the far end, taken out on the channel side
    set pads {}
    if {$fingers == 1} {
        lappend pads 0.0
    } else {
        set first_x [expr {-($fingers - 1) / 2.0 * $pitch}]
        rect poly [expr {$x0 + $sign * ($first_x - $l / 2.0)}] [expr {$edge + $dir * ($finger + 0.12)}] \
            [expr {$x0 - $sign * ($first_x - $l / 2.0)}] [expr {$edge + $dir * ($finger + 0.44)}]
        for {set i [expr {$dir > 0 ? 0 : 1}]} {$i < $fingers} {incr i 2} {
            lappend pads [expr {$first_x + $i * $pitch}]
        }
        # far contacts joined on metal1 as well, which gives them their minimum area
        rect metal1 [expr {$x0 + $sign * ($first_x - 0.145)}] [expr {$edge + $dir * ($finger + 0.16)}] \
            [expr {$x0 - $sign * ($first_x - 0.145)}] [expr {$edge + $dir * ($finger + 0.39)}]
    }
    set pad_half [expr {max(0.145, $l / 2.0 - 0.02)}]
    set gate_x [expr {$x0 + $sign * $gate_u}]
    rect metal1 [expr {$x0 + $sign * ([lindex $pads 0] - $pad_half)}] [expr {$edge - $dir * 0.16}] \
        [expr {$gate_x + $sign * 0.145}] [expr {$edge - $dir * 0.39}]
    connect [lindex $gate 0] $gate_x $pad [lindex $gate 1]

    # drains on the channel side, or a single finger's straight to the rail
    lassign $drain net track
    set drains {}
    for {set j 1} {$j <= $fingers} {incr j 2} { lappend drains [lindex $strips $j] }
    if {$fingers == 1 && $net eq $rail_net} {
        set x [lindex $drains 0]
        rect metal1 [expr {$x - 0.115}] [expr {$edge + $dir * $finger / 2.0}] [expr {$x + 0.115}] $rail_y
    } else {
        foreach x $drains { via1 $x $near }
        rect metal2 [expr {[lindex $drains 0] - 0.14}] [expr {$near - 0.16}] [expr {[lindex $drains end] + 0.14}] [expr {$near + 0.16}]
        connect $net [lindex $drains end] $near $track
    }

    # sources to the rail or to a track
    lassign $source net track
    set sources {}
    for {set j 0} {$j <= $fingers} {incr j 2} { lappend sources [lindex $strips $j] }
    if {$net eq $rail_net} {
        foreach x $sources {
            if {$fingers == 1} {
                rect metal1 [expr {$x - 0.115}] [expr {$edge + $dir * $finger / 2.0}] [expr {$x + 0.115}] $rail_y
            } else {
                via1 $x $far
                column $x $far $rail_y
                via1 $x $rail_y
            }
        }
    } elseif {$fingers == 1} {
        connect $net [lindex $sources 0] $near $track
    } else {
        foreach x $sources { via1 $x $far }
        rect metal2 [expr {min([lindex $sources 0], [lindex $sources end]) - 0.14}] [expr {$far - 0.16}] \
            [expr {max([lindex $sources 0], [lindex $sources end]) + 0.14}] [expr {$far + 0.16}]
        connect $net [lindex $sources 0] $far $track
    }
}

# rows

# slots of one segment placed outward or inward from u, returning {slot centre gate} and the end
proc place {slots devices u step} {
    set placed {}
    foreach slot $slots {
        set keys {}
        foreach entry $devices {
            if {[lindex $entry 0] eq $slot} { lappend keys [lindex $entry 1] }
        }
        lassign [slot_shape $keys] left gate right
        if {$step > 0} {
            set centre [expr {$u - $left}]
            set u [expr {$centre + $right + $::slot_gap}]
        } else {
            set centre [expr {$u - $right}]
            set u [expr {$centre + $left - $::slot_gap}]
        }
        lappend placed [list $slot $centre $gate]
    }
    return [list $placed $u]
}

proc segment_width {slots devices} {
    lassign [place $slots $devices 0.0 1] placed u
    return [expr {$u - $::slot_gap}]
}

set before [expr {max([segment_width $ramp_slots $ramp_devices], [segment_width $latch_slots $latch_devices])}]
set after [expr {max([segment_width $ramp_slots_after $ramp_devices], [segment_width $latch_slots_after $latch_devices])}]
set cross_u [expr {$margin + $before + $slot_gap}]
set half_width [expr {$cross_u + $cross_width + $slot_gap + $after + $centre_gap}]
set cell_width [expr {2 * $half_width}]

proc layout_of {slots after devices} {
    global cross_u cross_width slot_gap
    lassign [place [lreverse $slots] $devices [expr {$cross_u - $slot_gap}] -1] first
    lassign [place $after $devices [expr {$cross_u + $cross_width + $slot_gap}] 1] second
    return [concat $first $second]
}
set ramp_layout [layout_of $ramp_slots $ramp_slots_after $ramp_devices]
set latch_layout [layout_of $latch_slots $latch_slots_after $latch_devices]

proc row_height {devices type} {
    global size
    set height 0
    foreach entry $devices {
        lassign $size([lindex $entry 1]) kind w l fingers
        if {$kind eq $type} { set height [expr {max($height, $w / double($fingers))}] }
    }
    return $height
}

# heights, bottom up: ramp capacitors, ramp row (nfets, channel, pfets), shared vdd rail, latch row
# (pfets, channel, nfets)
set n_height(ramp) [expr {max([row_height $ramp_devices nfet], [row_height $aux_devices nfet])}]
set p_height(ramp) [expr {max([row_height $ramp_devices pfet], [row_height $aux_devices pfet])}]
set n_height(latch) [row_height $latch_devices nfet]
set p_height(latch) [row_height $latch_devices pfet]

set vss_rail(ramp) -1.1
set n_edge(ramp) $n_height(ramp)
set track_bottom(ramp) [expr {$n_edge(ramp) + 1.5}]
set p_edge(ramp) [expr {ceil($track_bottom(ramp) + $track_step * [llength $track_order(ramp)] + 1.0)}]
set vdd_rail [expr {$p_edge(ramp) + $p_height(ramp) + 1.1}]
set p_edge(latch) [expr {$vdd_rail + 1.1 + $p_height(latch)}]
set track_bottom(latch) [expr {$p_edge(latch) + 1.5}]
set n_edge(latch) [expr {ceil($track_bottom(latch) + $track_step * [llength $track_order(latch)] + 0.8)}]
set vss_rail(latch) [expr {$n_edge(latch) + $n_height(latch) + 1.1}]

set edge(ramp:nfet) [list $n_edge(ramp) -1 vss $vss_rail(ramp)]
set edge(ramp:pfet) [list $p_edge(ramp) 1 vdd $vdd_rail]
set edge(latch:pfet) [list $p_edge(latch) -1 vdd $vdd_rail]
set edge(latch:nfet) [list $n_edge(latch) 1 vss $vss_rail(latch)]

# ramp capacitors below the ramp row, sinks below them
set cap_y -7.9
set cap_half [expr {[lindex $size(ramp_cap) 2] / 2.0}]
set cap_rail [expr {$cap_y - $cap_half - 1.7}]
set sink_shift -13.3
set sink_top [expr {-11.2 + $sink_shift}]
set sink_step 6.0

# sink channel tracks, top down
set sink_order {vco_sink_a vco_sink_b pg1_sink_a pg2_sink_a pg1_sink_b pg2_sink_b}

# sink row from left to right, every group centred on the middle unit
set sink_row {dummy itune pg1_sink_b vco_sink_a vco_sink_b pg1_sink_a pg2_sink_a pg2_sink_b pg2_sink_a dummy
    pg1_sink_a pg2_sink_b pg1_sink_a pg2_sink_a vco_sink_b vco_sink_a pg1_sink_b itune dummy}

# every sink track lies between two vss tracks, so no sink node couples to another
proc sink_track {net} {
    global sink_order sink_shift
    return [expr {-2.6 - 1.4 * [lsearch $sink_order $net] + $sink_shift}]
}

# devices of one row in one half of a cell, roles giving the net of each role
# A half that names a wider device for a key in its roles draws that one, grown outward from the
# slot, so its gate and last drain keep their columns.
proc draw_row {cell row layout devices xref sign roles} {
    foreach placed $layout {
        lassign $placed slot centre gate_u
        foreach entry $devices {
            lassign $entry entry_slot key source gate drain cells
            if {$entry_slot ne $slot || ($cells ne "" && $cell ni $cells)} { continue }
            set shift 0.0
            if {[dict exists $roles $key]} {
                set wide [dict get $roles $key]
                set shift [expr {[last_strip $wide] - [last_strip $key]}]
                set key $wide
            }
            lassign $::edge($row:[lindex $::size($key) 0]) edge_y dir rail_net rail_y
            set nets {}
            foreach role [list $source $gate $drain] {
                set net [dict get $roles $role]
                if {$role eq $source && $net eq $rail_net} {
                    lappend nets [list $net {}]
                } else {
                    lappend nets [list $net [track_of $row $net $role]]
                }
            }
            device $key [expr {$xref + $sign * ($centre - $shift)}] $sign $edge_y $dir [expr {$gate_u + $shift}] \
                $nets $rail_net $rail_y
        }
    }
}

# one half of a ramp cell: ramp row, latch row, capacitor and the crossing columns
proc half {cell xref sign roles} {
    global ramp_layout ramp_devices latch_layout latch_devices cross_u half_width
    draw_row $cell ramp $ramp_layout $ramp_devices $xref $sign $roles
    draw_row $cell latch $latch_layout $latch_devices $xref $sign $roles

    set ramp_net [dict get $roles ramp]
    set ramp_x [expr {$xref + $sign * ($cross_u + 0.25)}]
    ramp_capacitor [expr {$xref + $sign * $half_width / 2.0}] $sign $ramp_x $ramp_net

    set sink_net [dict get $roles sink]
    set sink_x [expr {$xref + $sign * ($cross_u + 1.75)}]
    cross $sink_net $sink_x [sink_track $sink_net] [track_of ramp $sink_net sink]

    set sense_net [dict get $roles sense]
    set sense_x [expr {$xref + $sign * ($cross_u + 1.25)}]
    cross $sense_net $sense_x [track_of ramp $sense_net sense] [track_of latch $sense_net sense]

    # the oscillator's own outputs go down to the phase tracks of the ramp row
    set out_net [dict get $roles out]
    if {$out_net in {phase phase_b}} {
        set out_x [expr {$xref + $sign * ($cross_u + 0.75)}]
        cross $out_net $out_x [track_of ramp $out_net $out_net] [track_of latch $out_net out]
    }
}

# capacitor with its capm centred on x, top plate to net through a tap at tap_x (vss for a dummy)
# The bottom plates meet a metal4 vss rail below the row and the taps rise to the ramp row.
proc ramp_capacitor {x sign tap_x net} {
    global cap_y cap_rail size
    set name [cap_cell ramp_cap]
    set w [lindex $size(ramp_cap) 1]
    set half [expr {[lindex $size(ramp_cap) 2] / 2.0}]
    # capm centre sits 0.73 left of the generated cell's origin
    set origin [expr {$x + $sign * 0.73}]
    box values 0 0 0 0
    if {$sign > 0} {
        getcell $name child 0 0 parent [fmt $origin]um [fmt $cap_y]um
    } else {
        getcell $name child 0 0 parent [fmt $origin]um [fmt $cap_y]um h
    }

    # bottom plate contact strip down to the vss rail on metal4
    set strip [expr {$origin + $sign * ($w / 2.0 + 0.67)}]
    rect metal4 [expr {$strip - 0.24}] [expr {$cap_y - $half + 0.3}] [expr {$strip + 0.24}] $cap_rail

    if {$net eq "vss"} {
        rect metal4 [expr {$x - 0.3}] [expr {$cap_y - $half + 0.4}] [expr {$x + 0.3}] $cap_rail
        return
    }
    # landing kept 1.34 um from capm and 1.2 um from the bottom plate (capm.11, capm.2b)
    set high [expr {$cap_y + $half}]
    rect metal4 [expr {$tap_x - 0.3}] [expr {$high - 0.3}] [expr {$tap_x + 0.3}] [expr {$high + 2.15}]
    via3 $tap_x [expr {$high + 1.9}]
    rect metal3 [expr {$tap_x - 0.3}] [expr {$high + 1.7}] [expr {$tap_x + 0.3}] [expr {$high + 2.7}]
    set landing [expr {$high + 2.5}]
    global drawn_columns
    set track [track_of ramp $net ramp]
    lappend drawn_columns [list $tap_x $landing $track $net]
    via2 $tap_x $landing
    column $tap_x $landing $track
    via2 $tap_x $track
    global track_x
    dict lappend track_x $net:$track $tap_x
}

# buffer and inverter at one end of the ramp row
proc aux {xref sign slots roles} {
    global aux_devices margin
    lassign [place $slots $aux_devices $margin 1] layout width
    set track_roles {vss vss vdd vdd in in middle sense out tmid inv_in tmid inv_out set delay_in en_b delay_out en_d}
    foreach placed $layout {
        lassign $placed slot centre gate_u
        foreach entry $aux_devices {
            lassign $entry entry_slot key source gate drain
            if {$entry_slot ne $slot} { continue }
            set nets {}
            foreach role [list $source $gate $drain] {
                set net [dict get $roles $role]
                lappend nets [list $net [track_of ramp $net [dict get $track_roles $role]]]
            }
            lassign $::edge(ramp:[lindex $::size($key) 0]) edge_y dir rail_net rail_y
            device $key [expr {$xref + $sign * $centre}] $sign $edge_y $dir $gate_u $nets $rail_net $rail_y
        }
    }
    return $width
}

# top cell

load ramp_core -silent
snap internal
box values 0 0 0 0

set cells {
    pg1 {0 1 phase phase_b pg1_q pg1_q_b}
    vco {1 1 phase phase_b phase phase_b}
    pg2 {2 -1 phase_b phase pg2_q pg2_q_b}
}

# ramp cells, pg2 mirrored
# The halves with three sink units carry 1.5 times the current, and their cascodes are as much
# wider. They sit at the ends of the row, where the extra fingers grow into the margin.
set wide_halves {pg1_a pg2_a}
foreach {cell setting} $cells {
    lassign $setting index flip start start_b out out_b
    set x0 [expr {$index * $cell_width}]
    dict set net_role latch:$out out
    dict set net_role latch:$out_b out_b
    foreach side {a b} {
        if {($side eq "a") == ($flip > 0)} {
            set xref $x0
            set sign 1
        } else {
            set xref [expr {$x0 + $cell_width}]
            set sign -1
        }
        set other [expr {$side eq "a" ? "b" : "a"}]
        if {$side eq "a"} {
            set roles [list start $start start_other $start_b out $out_b out_other $out force en_b hold vdd]
            lappend roles release_outer release_b
        } else {
            set roles [list start $start_b start_other $start out $out out_other $out_b force vss hold en_d]
            lappend roles release_outer release_f
        }
        foreach role {sense set tmid stack imid sink} {
            lappend roles $role ${cell}_${role}_$side
        }
        lappend roles ramp ${cell}_$side vdd vdd vss vss vcas vcas release release_b release_m release_m
        if {"${cell}_$side" in $wide_halves} { lappend roles cascode cascode_wide }
        half $cell $xref $sign $roles
    }
}

# release foot on the oscillator's axis
# Its gate column rises from the middle of the gate up the axis, between the feedback gates of the
# latch row, straight to en there. That keeps the ramp row's en track at the enable inverter, away
# from the sense tracks, and the column as far from one lift as from the other.
lassign $edge(ramp:nfet) edge_y dir rail_net rail_y
device release_foot [expr {$cell_width + $half_width}] 1 $edge_y $dir 0.0 \
    [list {vss {}} [list en [track_of latch en en]] [list release_f [track_of ramp release_f set]]] $rail_net $rail_y

# vss columns between each lift's ramp column and the release nfet's source
# That source is release_b on one side and release_f on the other, so unshielded the two
# oscillator ramps would see different nets.
foreach placed $ramp_layout {
    lassign $placed slot centre
    set at($slot) $centre
}
set shield_u [expr {($at(lift) + $at(nand)) / 2.0 - [pitch_of lift] / 2.0}]
set low [track_of ramp vss vss]
set top [expr {[track_of ramp release_b tmid] - 0.5}]
foreach x [list [expr {$cell_width + $shield_u}] [expr {2 * $cell_width - $shield_u}]] {
    shield $x $low $top
}

# phase outputs, pg2's mirrored
lassign [place $output_slots $output_devices $margin 1] output_layout
draw_row pg1 latch $output_layout $output_devices 0 -1 {vss vss vdd vdd out_b pg1_q_b out p1}
draw_row pg2 latch $output_layout $output_devices [expr {3 * $cell_width}] 1 {vss vss vdd vdd out_b pg2_q_b out p2}

# end sections: phi buffer and enable inverters, dummy buffer and dummy load
set aux_left [aux 0 -1 {invert delay first second} \
    {vss vss vdd vdd in phase middle phi_middle out phi inv_in en inv_out en_b delay_in en_b delay_out en_d}]
set aux_right [aux [expr {3 * $cell_width}] 1 {invert first second} \
    {vss vss vdd vdd in phase_b middle dummy_middle out dummy inv_in dummy inv_out dummy_out}]

# en, en_b and en_d rise to the latch row beside the enable inverters
cross en -0.25 [track_of ramp en en] [track_of latch en en]
cross en_b 0.25 [track_of ramp en_b en_b] [track_of latch en_b en_b]
cross en_d 0.75 [track_of ramp en_d en_d] [track_of latch en_d en_d]

# enable tracks of the latch row out to the mirror of the crossings, so pg1 and pg2 cross the same
# wires
foreach {net x} {en -0.25 en_b 0.25 en_d 0.75} {
    dict lappend track_x $net:[track_of latch $net $net] [expr {3 * $cell_width - $x}]
}

# vss columns at the outer edges of the end cells
# The right one stands in for the en_d crossing, and the left one continues it down to the vss
# track. Magic couples wires up to 8 um apart, and without them pg2_a and its sink node would see
# the dummy inverter's output, which falls as the ramp runs down.
set low [track_of ramp vss vss]
set high [expr {[track_of latch en_d en_d] + 0.185}]
foreach {x top} [list 0.75 [expr {[track_of ramp en_d en_d] - 0.5}] [expr {3 * $cell_width - 0.75}] $high] {
    shield $x $low $top
}

# dummy capacitors at both ends of the capacitor row
ramp_capacitor [expr {-$half_width / 2.0}] 1 0 vss
ramp_capacitor [expr {3 * $cell_width + $half_width / 2.0}] -1 0 vss

# sink row
set sink_center [expr {1.5 * $cell_width}]
set sink_bottom [expr {$sink_top - 16.0}]
set sink_rail [expr {-0.9 + $sink_shift}]
set index 0
foreach net $sink_row {
    set x [expr {$sink_center + $sink_step * ($index - 9)}]
    incr index
    if {$net eq "dummy"} {
        set name [device_cell sink top]
        box values 0 0 0 0
        lassign [cellname property $name channel] x1 y1 x2 y2
        getcell $name child 0 0 parent [fmt [expr {$x - ($x1 + $x2) / 2.0}]]um [fmt [expr {$sink_top - $y2}]]um
        # gate, source and drain all on the source rail
        rect metal1 [expr {$x - 2.26}] [expr {$sink_top + 0.16}] [expr {$x + 2.26}] [expr {$sink_top + 0.39}]
        rect metal1 [expr {$x - 2.26}] $sink_top [expr {$x - 2.03}] $sink_rail
        rect metal1 [expr {$x + 2.03}] $sink_top [expr {$x + 2.26}] $sink_rail
        continue
    }
    set name [device_cell sink bottom]
    box values 0 0 0 0
    lassign [cellname property $name channel] x1 y1 x2 y2
    getcell $name child 0 0 parent [fmt [expr {$x - ($x1 + $x2) / 2.0}]]um [fmt [expr {$sink_bottom - $y1}]]um
    # drains face the centre, so the two halves of the row are mirror images
    set side [expr {$x > $sink_center ? -1 : 1}]
    set source_x [expr {$x - $side * 2.145}]
    set drain_x [expr {$x + $side * 2.145}]
    rect metal1 [expr {$source_x - 0.115}] $sink_top [expr {$source_x + 0.115}] $sink_rail
    if {$net eq "itune"} {
        rect metal1 [expr {$drain_x - 0.115}] [expr {$sink_bottom - 0.3}] [expr {$drain_x + 0.115}] $sink_bottom
        continue
    }
    set middle [expr {$sink_bottom + 8.0}]
    set low [sink_track $net]
    via1 $drain_x $middle
    column $drain_x $middle $low
    lappend drawn_columns [list $drain_x $middle $low $net]
    via2 $drain_x $low
    dict lappend track_x $net:$low $drain_x
}

# cascode bias at the right end of the sink row
# The replica sink takes the next unit place on the itune line, and the vcas diode sits above it.
# Both have their sources on the inner strip, taken down on metal2 across the itune line, so the
# drains meet the mirror beside them on metal1.
set bias_x [expr {$sink_center + 10 * $sink_step}]
set bias_source [expr {$bias_x - 2.145}]
set bias_drain [expr {$bias_x + 2.145}]
set diode_y [expr {$sink_bottom + 5.5}]
place_device cascode_sink bottom $bias_x $sink_bottom
place_device cascode_diode bottom $bias_x $diode_y

set bias_rail [expr {$sink_bottom - 1.4}]
column $bias_source $bias_rail [expr {$diode_y + 0.5}]
foreach y [list $bias_rail [expr {$sink_bottom + 2.0}] [expr {$diode_y + 0.5}]] { via1 $bias_source $y }
rect metal1 [expr {$bias_x + 1.5}] [expr {$diode_y - 0.39}] [expr {$bias_drain + 0.13}] [expr {$diode_y + 0.66}]

# mirror pair on one gate
# The output stands 0.64 above the input, where the two gate contacts fall on one another.
set mirror_x [expr {$bias_x + 4.3}]
set mirror_top [expr {$sink_bottom + 3.5}]
place_device cascode_mirror top $mirror_x [expr {$mirror_top - 2.0}]
place_device cascode_mirror bottom $mirror_x [expr {$mirror_top + 0.64}]
set mirror_drain [expr {$mirror_x - 1.145}]
set mirror_source [expr {$mirror_x + 1.145}]
rect metal1 [expr {$mirror_drain - 0.115}] [expr {$mirror_top - 0.5}] [expr {$mirror_x - 0.7}] [expr {$mirror_top + 0.435}]
rect metal1 [expr {$bias_drain - 0.115}] [expr {$sink_bottom + 2.05}] [expr {$mirror_drain + 0.115}] [expr {$sink_bottom + 2.35}]
rect metal1 [expr {$bias_drain - 0.115}] [expr {$diode_y + 0.3}] [expr {$mirror_drain + 0.115}] [expr {$diode_y + 0.6}]
set mirror_supply [list [expr {$mirror_top - 1.0}] [expr {$mirror_top + 1.64}]]

# mirror well and its tap
set well_tap [expr {$mirror_x + 2.1}]
rect nsd [expr {$well_tap - 0.25}] [expr {$sink_bottom + 2.0}] [expr {$well_tap + 0.25}] [expr {$sink_bottom + 5.6}]
rect locali [expr {$well_tap - 0.085}] [expr {$sink_bottom + 2.1}] [expr {$well_tap + 0.085}] [expr {$sink_bottom + 5.5}]
rect nsc [expr {$well_tap - 0.085}] [expr {$sink_bottom + 2.2}] [expr {$well_tap + 0.085}] [expr {$sink_bottom + 5.4}]
rect mcon [expr {$well_tap - 0.085}] [expr {$sink_bottom + 2.2}] [expr {$well_tap + 0.085}] [expr {$sink_bottom + 5.4}]
rect metal1 [expr {$well_tap - 0.15}] [expr {$sink_bottom + 2.0}] [expr {$well_tap + 0.15}] [expr {$sink_bottom + 5.6}]
set bias_right [expr {$well_tap + 0.5}]
rect nwell [expr {$mirror_x - 1.6}] [expr {$sink_bottom + 1.0}] $bias_right [expr {$sink_bottom + 6.6}]

# bypass under the right dummy capacitor
# Its sources and drains rise to the vss rail on metal2 past the upper gate contacts.
set bypass_x [expr {3 * $cell_width + $half_width / 2.0}]
set bypass_y [expr {$cap_y - 3.5}]
place_device cascode_bypass both $bypass_x $bypass_y
set bypass_pitch [pitch_of cascode_bypass]
foreach j {-1 0 1} {
    set x [expr {$bypass_x + $j * $bypass_pitch}]
    via1 $x [expr {$bypass_y + 7.6}]
    column $x [expr {$bypass_y + 7.6}] $vss_rail(ramp)
    via1 $x $vss_rail(ramp)
}
rect metal1 [expr {$bypass_x - 8.0}] [expr {$bypass_y - 0.9}] [expr {$bias_drain + 0.13}] [expr {$bypass_y - 0.3}]

# vcas from the ramp row down past the bypass to the diode
set top [track_of ramp vcas vcas]
set bottom [expr {$diode_y + 0.5}]
lappend drawn_columns [list $bias_drain $bottom $top vcas]
column $bias_drain $bottom $top
via2 $bias_drain $top
dict lappend track_x vcas:$top $bias_drain
via1 $bias_drain $bottom
via1 $bias_drain [expr {$bypass_y - 0.6}]

# itune gate line along the lower gate contacts, on to the replica sink
set line_left [expr {$sink_center - 9 * $sink_step - 2.5}]
set line_right [expr {$bias_x + 2.5}]
rect metal1 $line_left [expr {$sink_bottom - 0.6}] $line_right [expr {$sink_bottom - 0.16}]

# dummy wire load on the dummy buffer output, in the capacitor row beyond the dummy capacitor
set name [cap_cell dummy_wire]
set dummy_x [expr {3 * $cell_width + $half_width + 2.5}]
set dummy_y $cap_y
box values 0 0 0 0
getcell $name child 0 0 parent [fmt [expr {$dummy_x + 0.73}]]um [fmt $dummy_y]um
set high [expr {$dummy_y + [lindex $size(dummy_wire) 2] / 2.0}]
rect metal4 [expr {$dummy_x - 0.3}] [expr {$high - 0.3}] [expr {$dummy_x + 0.3}] [expr {$high + 2.0}]
via3 $dummy_x [expr {$high + 1.75}]
rect metal3 [expr {$dummy_x - 0.3}] [expr {$high + 1.55}] [expr {$dummy_x + 0.3}] [expr {$high + 2.55}]
cross dummy $dummy_x [expr {$high + 2.35}] [track_of ramp dummy tmid]

# rails, taps and well
set left [expr {min(-$aux_left, $line_left, -$half_width / 2.0 - 4.8)}]
set right [expr {max(3 * $cell_width + $aux_right, $dummy_x + 3.0, $line_right, $bias_right)}]
set strap_vdd_left [expr {$left - 1.5}]
set strap_vss_left [expr {$left - 3.0}]
set strap_vdd_right [expr {$right + 1.5}]
set strap_vss_right [expr {$right + 3.0}]
set rail_left [expr {$strap_vss_left - 0.6}]
set rail_right [expr {$strap_vss_right + 0.6}]

tap ps $rail_left $rail_right $vss_rail(ramp)
tap ps $rail_left $rail_right $vss_rail(latch)
tap ns $rail_left $rail_right $vdd_rail
set well_low [expr {$p_edge(ramp) - 1.6}]
set well_high [expr {$p_edge(latch) + 1.6}]
tap ns [expr {-$aux_left}] [expr {3 * $cell_width + $aux_right}] [expr {$well_low + 0.5}] 0
tap ns [expr {-$aux_left}] [expr {3 * $cell_width + $aux_right}] [expr {$well_high - 0.5}] 0
rect nwell [expr {$rail_left - 0.3}] $well_low [expr {$rail_right + 0.3}] $well_high
tap ps $rail_left $rail_right [expr {$sink_bottom - 1.4}]
tap ps $rail_left $rail_right $sink_rail

# dummy wire bottom plate to the vss strap
rect metal3 [expr {$dummy_x + [lindex $size(dummy_wire) 1] / 2.0}] [expr {$dummy_y - 0.5}] $strap_vss_right [expr {$dummy_y + 0.5}]
via2 $strap_vss_right $dummy_y

# supply straps at both ends
foreach strap [list $strap_vss_left $strap_vss_right] {
    rect metal2 [expr {$strap - 0.4}] [expr {$sink_bottom - 1.8}] [expr {$strap + 0.4}] [expr {$vss_rail(latch) + 0.4}]
    foreach y [list $vss_rail(ramp) $vss_rail(latch) [expr {$sink_bottom - 1.4}] $sink_rail] { via1 $strap $y }
    # via3 set inward of via2, not stacked on it
    set inward [expr {$strap < 0 ? 0.6 : -0.6}]
    set y [expr {$cap_rail - 0.5}]
    via2 $strap $y
    rect metal3 [expr {min($strap, $strap + $inward) - 0.2}] [expr {$y - 0.2}] [expr {max($strap, $strap + $inward) + 0.2}] [expr {$y + 0.2}]
    via3 [expr {$strap + $inward}] $y
    foreach track [list [track_of ramp vss vss] [track_of latch vss vss]] {
        via2 $strap $track
        dict lappend track_x vss:$track $strap
    }
    for {set index 0} {$index <= [llength $sink_order]} {incr index} {
        set y [expr {-1.9 - 1.4 * $index + $sink_shift}]
        via2 $strap $y
        dict lappend track_x vss:$y $strap
    }
}
foreach strap [list $strap_vdd_left $strap_vdd_right] {
    set low [track_of ramp vdd vdd]
    set high [track_of latch vdd vdd]
    rect metal2 [expr {$strap - 0.4}] [expr {$low - 0.3}] [expr {$strap + 0.4}] [expr {$high + 0.3}]
    via1 $strap $vdd_rail
    foreach y [list $low $high] {
        via2 $strap $y
        dict lappend track_x vdd:$y $strap
    }
}
rect metal4 $rail_left [expr {$cap_rail - 1.0}] $rail_right [expr {$cap_rail + 0.5}]

# the right vdd strap runs on down to the mirror
rect metal2 [expr {$strap_vdd_right - 0.4}] [expr {[lindex $mirror_supply 0] - 0.4}] [expr {$strap_vdd_right + 0.4}] [track_of ramp vdd vdd]
foreach y $mirror_supply {
    rect metal1 [expr {$mirror_source - 0.115}] [expr {$y - 0.15}] $strap_vdd_right [expr {$y + 0.15}]
    via1 $strap_vdd_right $y
}

# sink tracks of mirrored cells get mirrored spans, so each pair carries the same wire
set axis [expr {3 * $cell_width}]
foreach {one two} $sink_order {
    set key_one $one:[sink_track $one]
    set key_two $two:[sink_track $two]
    set low [expr {min([tcl::mathfunc::min {*}[dict get $track_x $key_one]], $axis - [tcl::mathfunc::max {*}[dict get $track_x $key_two]])}]
    set high [expr {max([tcl::mathfunc::max {*}[dict get $track_x $key_one]], $axis - [tcl::mathfunc::min {*}[dict get $track_x $key_two]])}]
    set span($key_one) [list $low $high]
    set span($key_two) [list [expr {$axis - $high}] [expr {$axis - $low}]]
}

# channel tracks
dict for {key columns} $track_x {
    lassign [split $key :] net y
    set columns [lsort -real $columns]
    if {[info exists span($key)]} { set columns $span($key) }
    # a lone landing is widened to the metal3 minimum area
    if {[lindex $columns end] - [lindex $columns 0] < 0.4} {
        set columns [list [expr {[lindex $columns 0] - 0.2}] [expr {[lindex $columns end] + 0.2}]]
    }
    # as wide as the via landings, which leaves no notch between close ones
    rect metal3 [expr {[lindex $columns 0] - 0.17}] [expr {$y - 0.17}] [expr {[lindex $columns end] + 0.17}] [expr {$y + 0.17}]
}

# ports
proc port_label {name layer x y} {
    box values [fmt $x]um [fmt $y]um [fmt $x]um [fmt $y]um
    label $name c $layer
    port make
}
port_label vdd metal1 $rail_left $vdd_rail
port_label vss metal1 $rail_left $vss_rail(ramp)
port_label itune metal1 $line_left [expr {$sink_bottom - 0.4}]
foreach {net row role} {en ramp en p1 latch out p2 latch out phi ramp tmid} {
    set y [track_of $row $net $role]
    set columns [lsort -real [dict get $track_x $net:$y]]
    port_label $net metal3 [lindex $columns 0] $y
}

# oscillator ramps named, so the bench's initial conditions reach the extracted core
foreach net {vco_a vco_b} {
    set y [track_of ramp $net ramp]
    set columns [lsort -real [dict get $track_x $net:$y]]
    box values [fmt [lindex $columns 0]]um [fmt $y]um [fmt [lindex $columns 0]]um [fmt $y]um
    label $net c metal3
}

# columns of different nets must not meet
foreach one $drawn_columns {
    lassign $one x low high net
    foreach two $drawn_columns {
        lassign $two other_x other_low other_high other_net
        if {$net ne $other_net && abs($x - $other_x) < 0.42 && $low < $other_high + 0.5 && $other_low < $high + 0.5} {
            error "columns of $net and $other_net meet at x $x"
        }
    }
}

select top cell
file mkdir build/gds
gds write build/gds/ramp_core.gds
quit -noprompt
