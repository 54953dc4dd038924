# ramp_core layout, run by make layout
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ramp_core.tcl

# device sizes {type w l nf} as in cells/ramp_core.spice, w summed over the fingers
# Each finger of a device is placed on its own. An nfet and a pfet on one gate net share a slot,
# one on either side of the channel, which keeps the row short.
array set size {
    reset             {pfet 4 0.15}
    switch            {nfet 6 0.15}
    pass              {nfet 2 0.15}
    sense_p           {pfet 24 0.25 2}
    sense_n           {nfet 2 1}
    set_n             {nfet 6 0.15}
    force_n           {nfet 1 0.15}
    set_p             {pfet 2 0.15}
    force_p           {pfet 2 0.15}
    first_feedback_n  {nfet 10 0.15}
    first_in_n        {nfet 10 0.15}
    first_in_p        {pfet 14 0.15}
    first_feedback_p  {pfet 1 0.15}
    phase_feedback_n  {nfet 8 0.15}
    phase_in_n        {nfet 8 0.15}
    phase_third_n     {nfet 8 0.15}
    phase_in_p        {pfet 16 0.15}
    phase_feedback_p  {pfet 2 0.15}
    phase_third_p     {pfet 1 0.15}
    buffer_first_n    {nfet 1 0.15}
    buffer_first_p    {pfet 2 0.15}
    buffer_second_n   {nfet 3 0.15}
    buffer_second_p   {pfet 6 0.15}
    inverter_n        {nfet 1 0.15}
    inverter_p        {pfet 2 0.15}
    sink              {nfet 16 4}
    ramp_cap          {mim 7.2 7.2}
    dummy_wire        {mim 3.1 3.1}
}

# floorplan, um
set pitch 1.5                 ;# one device slot, three wire columns 0.5 apart
set margin 0.75
set half_width [expr {$margin + 12 * $pitch}]
set cell_width [expr {2 * $half_width}]
set aux_width [expr {$margin + 7 * $pitch}]
set track_step 0.7
set sink_top -11.2
set sink_step 6.0

# channel tracks, bottom up
# phase and phase_b run the whole row, so each lies between quiet tracks rather than beside the other,
# with an empty track on either side against coupling
set track_order {sink local gap1 phase_b gap2 vss gap3 phase gap4 en en_b out_b out first_b first set sense ramp vdd tmid}

# the nand middles lie side by side along the row and never overlap, so they share one track
set shared_track {imid local omb local omt local}

# rows and channel from the tallest devices
set n_height 0
set p_height 0
foreach {key entry} [array get size] {
    lassign $entry type w l fingers
    if {$fingers eq ""} { set fingers 1 }
    set finger [expr {$w / double($fingers)}]
    if {$type eq "nfet" && $key ne "sink"} { set n_height [expr {max($n_height, $finger)}] }
    if {$type eq "pfet"} { set p_height [expr {max($p_height, $finger)}] }
}
set n_bottom 0.0
set track_bottom [expr {ceil($n_height + 1.5)}]
set p_top [expr {ceil($track_bottom + $track_step * [llength $track_order] + $p_height + 1.0)}]
set cap_y [expr {$p_top + 2.5 + [lindex $size(ramp_cap) 2] / 2.0 + 2.7}]
set global_nets {vss vdd en en_b phase phase_b}

# sink channel tracks, top down
set sink_order {vco_sink_a vco_sink_b pg1_sink_a pg2_sink_a pg1_sink_b pg2_sink_b}

# sink row from left to right, one centroid for every cell
set sink_row {dummy itune pg1_sink_b pg2_sink_b vco_sink_b pg2_sink_a vco_sink_a pg1_sink_a pg1_sink_a dummy
    pg2_sink_a pg2_sink_a vco_sink_a pg1_sink_a vco_sink_b pg1_sink_b pg2_sink_b itune dummy}

# one half of a ramp cell: {slot device source gate drain}, outer edge first
# Where a slot holds an nfet and a pfet, the nfet's columns of other nets end on tracks below the
# pfet's (set below tmid, for example), and a check before the GDS is written makes sure of it.
# sense_n sits in slot 3 because its long channel leaves no room beside the switch's drain strap.
set half_devices {
    {0  pass             sink   start_other vdd}
    {1  switch           sink   start       ramp}
    {1  reset            vdd    start       ramp}
    {2  sense_p          vdd    ramp        sense}
    {3  sense_n          vss    ramp        sense}
    {3  sense_p          vdd    ramp        sense}
    {4  set_n            vss    sense       set}
    {4  set_p            tmid   sense       set}
    {5  force_n          vss    force       set}
    {5  force_p          vdd    force       tmid}
    {7  first_in_n       vss    set         imid}
    {7  first_in_p       vdd    set         first}
    {8  first_feedback_n imid   first_other first}
    {8  first_feedback_p vdd    first_other first}
    {9  phase_third_n    vss    third       omb}
    {9  phase_third_p    vdd    third       out}
    {10 phase_in_n       omb    first       omt}
    {10 phase_in_p       vdd    first       out}
    {11 phase_feedback_n omt    out_other   out}
    {11 phase_feedback_p vdd    out_other   out}
}
set ramp_slot 6

# buffer and inverter at each end of the row
set aux_devices {
    {0 buffer_first_n  vss in     middle}
    {1 buffer_first_p  vdd in     middle}
    {2 buffer_second_n vss middle out}
    {3 buffer_second_p vdd middle out}
    {4 inverter_n      vss inv_in inv_out}
    {5 inverter_p      vdd inv_in inv_out}
}
set aux_slot 6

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
set drawn_columns {}

proc track_of {net role} {
    global track_y track_order track_bottom track_step global_nets net_role shared_track
    if {[lsearch $global_nets $net] >= 0} {
        set role $net
    } elseif {[dict exists $net_role $net]} {
        set role [dict get $net_role $net]
    }
    if {[dict exists $shared_track $role]} { set role [dict get $shared_track $role] }
    set index [lsearch $track_order $role]
    if {$index < 0} { error "no track for role $role" }
    set y [expr {$track_bottom + $track_step * $index}]
    if {[dict exists $track_y $net] && [dict get $track_y $net] != $y} {
        error "net $net on two tracks"
    }
    dict set track_y $net $y
    return $y
}

# every sink track lies between two vss tracks, so no sink node couples to another
proc sink_track {net} {
    global sink_order
    return [expr {-2.6 - 1.4 * [lsearch $sink_order $net]}]
}

# wire from a terminal at (x, y) down or up to the net's track
proc connect {net x y track} {
    global track_x drawn_columns
    lappend drawn_columns [list $x [expr {min($y, $track)}] [expr {max($y, $track)}] $net]
    via1 $x $y
    column $x $y $track
    via2 $x $track
    dict lappend track_x $net:$track $x
}

# device cells, drawn once for each size

proc device_cell {key {contact ""}} {
    global size
    lassign $size($key) type w l fingers
    if {$fingers ne ""} { set w [expr {$w / double($fingers)}] }
    if {$contact eq ""} { set contact [expr {$type eq "pfet" ? "bottom" : "top"}] }
    set name [string map {. p} "${type}_${w}_${l}_$contact"]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name -silent
        set parameters [dict merge [sky130::sky130_fd_pr__${type}_01v8_defaults] \
            [list w $w l $l nf 1 guard 0 topc [expr {$contact eq "top"}] botc [expr {$contact eq "bottom"}]]]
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

# transistor with its channel centred on x and its diffusion edge on edge_y
# P devices stand on edge_y and n devices hang below it, so every gate faces the channel.
proc transistor {key x edge_y} {
    global size
    lassign $size($key) type w l fingers
    if {$fingers ne ""} { set w [expr {$w / double($fingers)}] }
    set name [device_cell $key]
    lassign [cellname property $name channel] x1 y1 x2 y2
    set origin_x [expr {$x - ($x1 + $x2) / 2.0}]
    if {$type eq "pfet"} {
        set origin_y [expr {$edge_y - $y1}]
    } else {
        set origin_y [expr {$edge_y - $y2}]
    }
    box values 0 0 0 0
    getcell $name child 0 0 parent [fmt $origin_x]um [fmt $origin_y]um
    return [list $type $w $l]
}

# one device in a slot: terminals to tracks, sources on a supply go straight to the rail
proc device {key u_center xref sign edge_y nets} {
    global p_top n_bottom
    lassign $nets source gate drain
    set x [expr {$xref + $sign * $u_center}]
    lassign [transistor $key $x $edge_y] type w l
    set strip [expr {$l / 2.0 + 0.145}]
    if {$type eq "pfet"} {
        set strap_y [expr {$edge_y + min($w / 2.0, 0.45)}]
        set pad [expr {$edge_y - 0.365}]
        set rail_net vdd
        set rail_y [expr {$p_top + 0.9}]
    } else {
        set strap_y [expr {$edge_y - min($w / 2.0, 0.45)}]
        set pad [expr {$edge_y + 0.32}]
        set rail_net vss
        set rail_y [expr {$n_bottom - 0.9}]
    }

    # gate
    rect metal1 [expr {$x - 0.13}] [expr {$pad - 0.16}] [expr {$x + 0.13}] [expr {$pad + 0.16}]
    connect [lindex $gate 0] $x $pad [lindex $gate 1]

    # source and drain
    # taken at the channel end of the strips, so the columns stay off the device
    foreach side {-1 1} terminal [list $source $drain] {
        lassign $terminal net track
        set strip_x [expr {$x + $side * $sign * $strip}]
        if {$side == -1 && $net eq $rail_net} {
            rect metal1 [expr {$strip_x - 0.115}] $strap_y [expr {$strip_x + 0.115}] $rail_y
            continue
        }
        set column_x [expr {$x + $side * $sign * 0.5}]
        rect metal1 [expr {min($strip_x, $column_x) - 0.13}] [expr {$strap_y - 0.16}] \
            [expr {max($strip_x, $column_x) + 0.13}] [expr {$strap_y + 0.16}]
        connect $net $column_x $strap_y $track
    }
}

proc slot_center {slot} {
    global margin pitch
    return [expr {$margin + $pitch * $slot + $pitch / 2.0}]
}

proc edge_of {key} {
    global size p_top n_bottom p_height n_height
    return [expr {[lindex $size($key) 0] eq "pfet" ? $p_top - $p_height : $n_bottom + $n_height}]
}

# one half of a ramp cell, roles giving the net of each role
proc half {xref sign roles} {
    global half_devices ramp_slot half_width cap_y
    foreach entry $half_devices {
        lassign $entry slot key source gate drain
        set nets {}
        foreach role [list $source $gate $drain] {
            set net [dict get $roles $role]
            lappend nets [list $net [track_of $net $role]]
        }
        device $key [slot_center $slot] $xref $sign [edge_of $key] $nets
    }

    # ramp capacitor centred in the half, its top plate taken down the first column of the ramp slot
    set ramp_net [dict get $roles ramp]
    set ramp_x [expr {$xref + $sign * ([slot_center $ramp_slot] - 0.5)}]
    ramp_capacitor [expr {$xref + $sign * $half_width / 2.0}] $sign $ramp_x $ramp_net

    # sink column down to the sink channel, last column of the ramp slot
    set sink_net [dict get $roles sink]
    set sink_x [expr {$xref + $sign * ([slot_center $ramp_slot] + 0.5)}]
    set high [track_of $sink_net sink]
    set low [sink_track $sink_net]
    via2 $sink_x $high
    column $sink_x $high $low
    via2 $sink_x $low
    global track_x
    dict lappend track_x $sink_net:$high $sink_x
    dict lappend track_x $sink_net:$low $sink_x
}

# capacitor with its capm centred on x, top plate to net through a tap at tap_x (vss for a dummy)
proc ramp_capacitor {x sign tap_x net} {
    global cap_y track_x size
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

    # bottom plate contact strip up to the vss rail on metal4
    set strip [expr {$origin + $sign * ($w / 2.0 + 0.67)}]
    set rail [expr {$cap_y + $half + 1.7}]
    rect metal4 [expr {$strip - 0.24}] [expr {$cap_y + $half - 0.3}] [expr {$strip + 0.24}] $rail

    if {$net eq "vss"} {
        rect metal4 [expr {$x - 0.3}] [expr {$cap_y + $half - 0.4}] [expr {$x + 0.3}] $rail
        return
    }
    # landing kept 1.34 um from capm and 1.2 um from the bottom plate (capm.11, capm.2b)
    set low [expr {$cap_y - $half}]
    rect metal4 [expr {$tap_x - 0.3}] [expr {$low + 0.3}] [expr {$tap_x + 0.3}] [expr {$low - 2.15}]
    via3 $tap_x [expr {$low - 1.9}]
    rect metal3 [expr {$tap_x - 0.3}] [expr {$low - 2.7}] [expr {$tap_x + 0.3}] [expr {$low - 1.7}]
    set track [track_of $net ramp]
    via2 $tap_x [expr {$low - 2.5}]
    column $tap_x [expr {$low - 2.5}] $track
    via2 $tap_x $track
    dict lappend track_x $net:$track $tap_x
}

# buffer and inverter at one end
proc aux {xref sign roles} {
    global aux_devices
    foreach entry $aux_devices {
        lassign $entry slot key source gate drain
        set nets {}
        foreach role [list $source $gate $drain] {
            set net [dict get $roles $role]
            set track_role [dict get {vss vss vdd vdd in in middle sense out set inv_in set inv_out first} $role]
            lappend nets [list $net [track_of $net $track_role]]
        }
        device $key [slot_center $slot] $xref $sign [edge_of $key] $nets
    }
}

# top cell

load ramp_core -silent
snap internal
box values 0 0 0 0

set cells {
    pg1 {0 1 phase phase_b p1 p1_b}
    vco {1 1 phase phase_b phase phase_b}
    pg2 {2 -1 phase_b phase p2 p2_b}
}
set left [expr {-$aux_width}]
set right [expr {3 * $cell_width + $aux_width}]

# ramp cells, pg2 mirrored
foreach {cell setting} $cells {
    lassign $setting index flip start start_b out out_b
    set x0 [expr {$index * $cell_width}]
    foreach side {a b} {
        if {($side eq "a") == ($flip > 0)} {
            set xref $x0
            set sign 1
        } else {
            set xref [expr {$x0 + $cell_width}]
            set sign -1
        }
        set other [expr {$side eq "a" ? "b" : "a"}]
        set first ${cell}_first_$side
        set first_other ${cell}_first_$other
        if {$side eq "a"} {
            set roles [list start $start start_other $start_b out $out out_other $out_b force en_b third vdd]
        } else {
            set roles [list start $start_b start_other $start out $out_b out_other $out force vss third en]
        }
        foreach role {ramp sense set tmid imid omt omb sink} {
            lappend roles $role ${cell}_${role}_$side
        }
        lappend roles first $first first_other $first_other vdd vdd vss vss
        dict set net_role ${cell}_first_a first
        dict set net_role ${cell}_first_b first_b
        dict set net_role $out out
        dict set net_role $out_b out_b
        half $xref $sign $roles
    }
}

# end sections: phi buffer and enable inverter, dummy buffer and dummy load
aux 0 -1 {vss vss vdd vdd in phase middle phi_middle out phi inv_in en inv_out en_b}
aux [expr {3 * $cell_width}] 1 {vss vss vdd vdd in phase_b middle dummy_middle out dummy inv_in dummy inv_out dummy_out}

# dummy capacitors at both ends of the capacitor row
ramp_capacitor [expr {-$half_width / 2.0}] 1 0 vss
ramp_capacitor [expr {3 * $cell_width + $half_width / 2.0}] -1 0 vss

# sink row
set sink_center [expr {1.5 * $cell_width}]
set sink_bottom [expr {$sink_top - 16.0}]
set index 0
foreach net $sink_row {
    set x [expr {$sink_center + $sink_step * ($index - 9)}]
    incr index
    if {$net eq "dummy"} {
        set name [device_cell sink top]
        transistor sink $x $sink_top
        # gate, source and drain all on the source rail
        rect metal1 [expr {$x - 2.26}] [expr {$sink_top + 0.16}] [expr {$x + 2.26}] [expr {$sink_top + 0.39}]
        rect metal1 [expr {$x - 2.26}] $sink_top [expr {$x - 2.03}] -0.9
        rect metal1 [expr {$x + 2.03}] $sink_top [expr {$x + 2.26}] -0.9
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
    rect metal1 [expr {$source_x - 0.115}] $sink_top [expr {$source_x + 0.115}] -0.9
    if {$net eq "itune"} {
        rect metal1 [expr {$drain_x - 0.115}] [expr {$sink_bottom - 0.3}] [expr {$drain_x + 0.115}] $sink_bottom
        continue
    }
    set middle [expr {$sink_bottom + 8.0}]
    set low [sink_track $net]
    via1 $drain_x $middle
    column $drain_x $middle $low
    via2 $drain_x $low
    dict lappend track_x $net:$low $drain_x
}

# itune gate line along the lower gate contacts
set line_left [expr {$sink_center - 9 * $sink_step - 2.5}]
set line_right [expr {$sink_center + 9 * $sink_step + 2.5}]
rect metal1 $line_left [expr {$sink_bottom - 0.6}] $line_right [expr {$sink_bottom - 0.16}]

# dummy wire load on the dummy buffer output
set name [cap_cell dummy_wire]
set dummy_x [expr {3 * $cell_width + [slot_center $aux_slot] - 0.5}]
set dummy_y -20.0
box values 0 0 0 0
getcell $name child 0 0 parent [fmt [expr {$dummy_x + 0.73}]]um [fmt $dummy_y]um
set high [expr {$dummy_y + [lindex $size(dummy_wire) 2] / 2.0}]
rect metal4 [expr {$dummy_x - 0.3}] [expr {$high - 0.3}] [expr {$dummy_x + 0.3}] [expr {$high + 2.0}]
via3 $dummy_x [expr {$high + 1.75}]
rect metal3 [expr {$dummy_x - 0.3}] [expr {$high + 1.55}] [expr {$dummy_x + 0.3}] [expr {$high + 2.55}]
via2 $dummy_x [expr {$high + 2.35}]
set track [track_of dummy set]
column $dummy_x [expr {$high + 2.35}] $track
via2 $dummy_x $track
dict lappend track_x dummy:$track $dummy_x

# rails, taps and well
set strap_vdd_left [expr {$left - 1.5}]
set strap_vss_left [expr {$left - 3.0}]
set strap_vdd_right [expr {$right + 1.5}]
set strap_vss_right [expr {$right + 3.0}]
set rail_left [expr {$strap_vss_left - 0.6}]
set rail_right [expr {$strap_vss_right + 0.6}]

tap ps $rail_left $rail_right [expr {$n_bottom - 0.9}]
tap ns $rail_left $rail_right [expr {$p_top + 0.9}]
set lowest_pad [expr {$p_top - $p_height - 0.6}]
tap ns $left $right [expr {$lowest_pad - 0.5}] 0
rect nwell [expr {$rail_left - 0.3}] [expr {$lowest_pad - 1.0}] [expr {$rail_right + 0.3}] [expr {$p_top + 1.5}]
tap ps $rail_left $rail_right [expr {$sink_bottom - 1.4}]

# dummy wire bottom plate to the vss strap
rect metal3 [expr {$dummy_x + [lindex $size(dummy_wire) 1] / 2.0}] [expr {$dummy_y - 0.5}] $strap_vss_right [expr {$dummy_y + 0.5}]
via2 $strap_vss_right $dummy_y

# supply straps at both ends
set cap_rail [expr {$cap_y + [lindex $size(ramp_cap) 2] / 2.0 + 1.7}]
foreach strap [list $strap_vss_left $strap_vss_right] {
    rect metal2 [expr {$strap - 0.4}] [expr {$sink_bottom - 1.8}] [expr {$strap + 0.4}] [expr {$cap_rail + 1.0}]
    foreach y [list [expr {$n_bottom - 0.9}] [expr {$sink_bottom - 1.4}]] { via1 $strap $y }
    # via3 set inward of via2, not stacked on it
    set inward [expr {$strap < 0 ? 0.6 : -0.6}]
    set y [expr {$cap_rail + 0.5}]
    via2 $strap $y
    rect metal3 [expr {min($strap, $strap + $inward) - 0.2}] [expr {$y - 0.2}] [expr {max($strap, $strap + $inward) + 0.2}] [expr {$y + 0.2}]
    via3 [expr {$strap + $inward}] $y
    set track [track_of vss vss]
    via2 $strap $track
    dict lappend track_x vss:$track $strap
    for {set index 0} {$index <= [llength $sink_order]} {incr index} {
        set y [expr {-1.9 - 1.4 * $index}]
        via2 $strap $y
        dict lappend track_x vss:$y $strap
    }
}
foreach strap [list $strap_vdd_left $strap_vdd_right] {
    rect metal2 [expr {$strap - 0.4}] [expr {$n_bottom - 0.3}] [expr {$strap + 0.4}] [expr {$p_top + 1.3}]
    via1 $strap [expr {$p_top + 0.9}]
    set track [track_of vdd vdd]
    via2 $strap $track
    dict lappend track_x vdd:$track $strap
}
rect metal4 [expr {-$half_width}] [expr {$cap_rail - 0.5}] [expr {3 * $cell_width + $half_width}] [expr {$cap_rail + 1.0}]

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
    # as wide as the via landings, which leaves no notch between close ones
    rect metal3 [expr {[lindex $columns 0] - 0.17}] [expr {$y - 0.17}] [expr {[lindex $columns end] + 0.17}] [expr {$y + 0.17}]
}

# ports
proc port_label {name layer x y} {
    box values [fmt $x]um [fmt $y]um [fmt $x]um [fmt $y]um
    label $name c $layer
    port make
}
port_label vdd metal1 $rail_left [expr {$p_top + 0.9}]
port_label vss metal1 $rail_left [expr {$n_bottom - 0.9}]
port_label itune metal1 $line_left [expr {$sink_bottom - 0.4}]
foreach {net x} [list en $left p1 $cell_width p2 [expr {2 * $cell_width}] phi [expr {-$margin - 2 * $pitch}]] {
    set key [lsearch -inline [dict keys $track_x] $net:*]
    set y [lindex [split $key :] 1]
    set columns [lsort -real [dict get $track_x $key]]
    port_label $net metal3 [lindex $columns 0] $y
}

# a slot's nfet and pfet columns of different nets must not meet
foreach one $drawn_columns {
    lassign $one x low high net
    foreach two $drawn_columns {
        lassign $two other_x other_low other_high other_net
        if {$net ne $other_net && abs($x - $other_x) < 0.3 && $low < $other_high + 0.5 && $other_low < $high + 0.5} {
            error "columns of $net and $other_net meet at x $x"
        }
    }
}

select top cell
file mkdir build/gds
gds write build/gds/ramp_core.gds
quit -noprompt
