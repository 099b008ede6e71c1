# iref_trim layout

set script_dir [file dirname [file normalize [info script]]]
set layout_name trim
source [file join $script_dir draw.tcl]
source [file join $script_dir trim_placement.tcl]

set top_cell iref_trim
set ports {VDD VSS ITRIM T0 T1 T2 T3 T4 T5 CAL CALB RCAL IOUT}
set probed {SUM OC X DUMP}

# Coordinates are Magic internal units of 5 nm, the kit's manufacturing grid.

# Unit grid
set pitch_x 1400
set pitch_y 1900
set slot_base -690
set slot_step 148
set slot_count 11
set tap_y 927
set gate_column 5

# Wires of this block
set trunk_gap 100
set track_reach 80
set segment_gap 200
set device_gap 280
set block_gap 1400

# VDD guards beside the wires of SUM, X and the legs. These nets follow the
# supply, so a wire's fringe to the substrate draws supply ripple out of
# IOUT, while its coupling to a VDD guard on the same metal carries none.
# Magic books part of a wire's fringe to the substrate even over the n-well
# or a metal plate, and only a neighbour on the same layer takes it. Every
# unit row and the bus get guard tracks, the channels only beside SUM and X,
# and the trunks of SUM, X and the long half leg a guard wire on each side.
set guarded_tracks {SUM X}
set guarded_trunks {SUM X DH}
set guard_gap 60
set guard_reach 200
set guard_tracks {}

# Small devices: name, generator, size, nets as left stripe, gate, right stripe, body
set small_rows {
    {
        {XMCREF  pfet_01v8_lvt {w 32 l 8}      {ITRIM ITRIM X VDD}}
        {XMCOUT  pfet_01v8_lvt {w 32 l 8}      {OC ITRIM SUM VDD}}
        {XMCDMP  pfet_01v8_lvt {w 32 l 8}      {VSS ITRIM DUMP VDD}}
        {XMSCALN nfet_01v8     {w 2 l 0.5}     {OC CAL RCAL VSS}}
        {XMSCALP pfet_01v8_lvt {w 4 l 0.5}     {OC CALB RCAL VDD}}
        {XMSRUN  pfet_01v8_lvt {w 4 l 0.5}     {IOUT CAL OC VDD}}
    }
    {
        {XMIP0 pfet_01v8 {w 0.42 l 0.5} {TB0 T0 VDD VDD}}
        {XMIN0 nfet_01v8 {w 0.42 l 0.5} {TB0 T0 VSS VSS}}
        {XMSO0 pfet_01v8 {w 0.42 l 0.5} {D0 TB0 SUM VDD}}
        {XMSD0 pfet_01v8 {w 0.42 l 0.5} {D0 T0 DUMP VDD}}
        {XMIP1 pfet_01v8 {w 0.42 l 0.5} {TB1 T1 VDD VDD}}
        {XMIN1 nfet_01v8 {w 0.42 l 0.5} {TB1 T1 VSS VSS}}
        {XMSO1 pfet_01v8 {w 0.42 l 0.5} {D1 TB1 SUM VDD}}
        {XMSD1 pfet_01v8 {w 0.42 l 0.5} {D1 T1 DUMP VDD}}
        {XMIP2 pfet_01v8 {w 0.42 l 0.5} {TB2 T2 VDD VDD}}
        {XMIN2 nfet_01v8 {w 0.42 l 0.5} {TB2 T2 VSS VSS}}
        {XMSO2 pfet_01v8 {w 0.42 l 0.5} {D2 TB2 SUM VDD}}
        {XMSD2 pfet_01v8 {w 0.42 l 0.5} {D2 T2 DUMP VDD}}
        {XMSOH pfet_01v8 {w 0.42 l 0.5} {DH CAL SUM VDD}}
        {XMSDH pfet_01v8 {w 0.42 l 0.5} {DH CALB DUMP VDD}}
    }
    {
        {XMIP3 pfet_01v8 {w 0.42 l 0.5} {TB3 T3 VDD VDD}}
        {XMIN3 nfet_01v8 {w 0.42 l 0.5} {TB3 T3 VSS VSS}}
        {XMSO3 pfet_01v8 {w 0.42 l 0.5} {D3 TB3 SUM VDD}}
        {XMSD3 pfet_01v8 {w 0.42 l 0.5} {D3 T3 DUMP VDD}}
        {XMIP4 pfet_01v8 {w 0.42 l 0.5} {TB4 T4 VDD VDD}}
        {XMIN4 nfet_01v8 {w 0.42 l 0.5} {TB4 T4 VSS VSS}}
        {XMSO4 pfet_01v8 {w 0.84 l 0.5} {D4 TB4 SUM VDD}}
        {XMSD4 pfet_01v8 {w 0.84 l 0.5} {D4 T4 DUMP VDD}}
        {XMIP5 pfet_01v8 {w 0.42 l 0.5} {TB5 T5 VDD VDD}}
        {XMIN5 nfet_01v8 {w 0.42 l 0.5} {TB5 T5 VSS VSS}}
        {XMSO5 pfet_01v8 {w 1.68 l 0.5} {D5 TB5 SUM VDD}}
        {XMSD5 pfet_01v8 {w 1.68 l 0.5} {D5 T5 DUMP VDD}}
    }
}

# Procedures of this layout

proc mid {a b} {
    return [expr {($a + $b) / 2}]
}

# Find the bounding box, the two diffusion stripes, the lower gate contact
# and the left side of the guard ring of one generated device
proc device_geometry {cell} {
    set rects [read_mag $cell.mag]
    set bbox {}
    foreach rect [concat {*}[dict values $rects]] {set bbox [union_box $bbox $rect]}
    set stripes [lsort -integer -index 0 [layer_rects $rects {^[np]diffc$}]]
    if {[llength $stripes] != 2} {fail "$cell has [llength $stripes] diffusion stripes"}
    set gate [layer_rects $rects {^polycont$}]
    if {[llength $gate] != 1} {fail "$cell has [llength $gate] gate contacts"}
    set ring {}
    foreach rect [layer_rects $rects {subdiffcont$}] {
        lassign $rect x1 y1 x2 y2
        if {$y2 - $y1 <= $x2 - $x1} continue
        if {$ring eq "" || $x1 < [lindex $ring 0]} {set ring $rect}
    }
    return [dict create bbox $bbox stripes $stripes gate [lindex $gate 0] ring $ring]
}

# Generate the cells
load scratch
units internal
snap internal
set generated [dict create]
set unit_cell [generate pfet_01v8 {w 8 l 6 nf 1 guard 0 topc 0}]
set small_cells [dict create]
foreach row $small_rows {
    foreach item $row {
        lassign $item name generator size
        dict set small_cells $name [generate $generator [concat $size {nf 1 topc 0 viagl 100}]]
    }
}
writeall force
set geometry [dict create]
foreach cell [lsort -unique [dict values $generated]] {
    dict set geometry $cell [device_geometry $cell]
}
report "generated [dict size $geometry] device cells"

# Read the unit's terminals
set unit [dict get $geometry $unit_cell]
lassign [lindex [dict get $unit stripes] 0] x1 stripe_bottom x2 stripe_top
set stripe_x [expr {-($x1 + $x2) / 2}]
set stripe_half 23
lassign [dict get $unit gate] gate_x1 gate_y1 gate_x2 gate_y2
set gate_half [expr {$gate_x2 + 12}]
set bar_y1 [expr {$gate_y1 - 6}]
set bar_y2 [expr {$gate_y2 + 6}]
set bar_y [mid $bar_y1 $bar_y2]
set stripe_reach [expr {$stripe_x + $stripe_half}]

# Lay out the unit rows: reference and base rows, then the array in its ring
proc unit_entry {kind} {
    switch $kind {
        dummy {return {VDD VDD VDD}}
        ref   {return {VDD ITRIM X}}
        base  {return {VDD ITRIM SUM}}
        default {return [list VDD ITRIM D$kind]}
    }
}
set unit_rows {}
foreach row [reference_rows] {
    lappend unit_rows [lmap kind $row {unit_entry $kind}]
}
set reference_count [llength $unit_rows]
set leg_of [place_array]
set half [half_leg_places]
set half_nets {XMH0 {VDD ITRIM MH} XMH1 {MH ITRIM DH}}
for {set grid_row 0} {$grid_row < 10} {incr grid_row} {
    set entries {}
    for {set col 0} {$col < 10} {incr col} {
        set entry [unit_entry dummy]
        if {$grid_row > 0 && $grid_row < 9 && $col > 0 && $col < 9} {
            set entry [unit_entry [dict get $leg_of [expr {($grid_row - 1) * 8 + $col - 1}]]]
        }
        dict for {name place} $half {
            if {$place eq [list $grid_row $col]} {set entry [dict get $half_nets $name]}
        }
        lappend entries $entry
    }
    lappend unit_rows $entries
}
set row_count [llength $unit_rows]
set array_right [expr {10 * $pitch_x}]
set reference_width [tcl::mathfunc::max {*}[lmap entries [lrange $unit_rows 0 $reference_count-1] {llength $entries}]]
set reference_right [expr {$reference_width * $pitch_x}]
proc unit_x {col} {return [expr {$::pitch_x / 2 + $col * $::pitch_x}]}
proc unit_y {row} {return [expr {$::pitch_y / 2 + $row * $::pitch_y}]}
set gate_trunk_x [expr {$gate_column * $pitch_x}]

# Collect the drain pins of each unit row and give each net a slot
set unit_pins {}
set unit_slots [dict create]
for {set row 0} {$row < $row_count} {incr row} {
    set col 0
    foreach entry [lindex $unit_rows $row] {
        lassign $entry left gate right
        foreach net [list $left $right] side {-1 1} {
            if {$net eq "VDD"} continue
            set x [expr {[unit_x $col] + $side * $stripe_x}]
            lappend unit_pins [list $row $net $x]
            if {![dict exists $unit_slots $row $net]} {
                set used [expr {[dict exists $unit_slots $row] ? [dict size [dict get $unit_slots $row]] : 0}]
                incr used
                if {$used + 1 >= $slot_count} {
                    fail "unit row $row needs more than $slot_count tracks"
                }
                dict set unit_slots $row $net $used
            }
        }
        incr col
    }
}
report "laid out $row_count unit rows, $reference_count of reference and base"

# Place a trunk on metal4 in a region, clear of the trunks already there
set trunk_spans {}
proc place_trunk {net lo hi preferred xmin xmax} {
    global trunk_spans trunk_w trunk_gap trunk_step guarded_trunks guard_gap
    set preferred [expr {$preferred / $trunk_step * $trunk_step}]
    set width $trunk_w
    if {$net in $guarded_trunks} {set width [expr {3 * $trunk_w + 2 * $guard_gap}]}
    set x [clear_trunk $preferred $width $lo $hi $trunk_spans $trunk_step $trunk_gap $xmin $xmax]
    if {$x eq ""} {fail "no room for the trunk of $net"}
    lappend trunk_spans [list $x $width $lo $hi]
    return $x
}

# Place the array's trunks: the gate line between two columns, the rest
# near the middle of their drains. Spans here count unit rows, and every
# one of these trunks runs up to the bus above the blocks.
set bus_rank 1000
set array_nets {}
set net_rows [dict create]
set net_xs [dict create]
foreach pin $unit_pins {
    lassign $pin row net x
    if {$row >= $reference_count && $net ne "MH"} {
        if {[lsearch -exact $array_nets $net] < 0} {lappend array_nets $net}
        dict lappend net_rows $net $row
        dict lappend net_xs $net $x
    }
}
set array_trunks [dict create]
set trunk_spans [list [list $gate_trunk_x $trunk_w 0 $bus_rank]]
dict set array_trunks ITRIM $gate_trunk_x
dict set array_trunks VDD [place_trunk VDD 0 $bus_rank $gate_trunk_x 200 [expr {$array_right - 200}]]
foreach net [lsort $array_nets] {
    set xs [lsort -integer [dict get $net_xs $net]]
    set lo [tcl::mathfunc::min {*}[dict get $net_rows $net]]
    dict set array_trunks $net [place_trunk $net $lo $bus_rank [lindex $xs [expr {[llength $xs] / 2}]] \
        200 [expr {$array_right - 200}]]
}
set bus_nets [concat ITRIM VDD [lsort $array_nets]]

# Place the small devices in rows from the left edge of their block
set small_left [expr {$array_right + $block_gap}]
set small_pins {}
set small_heights {}
set small_placed [dict create]
set small_right $small_left
set row 0
foreach items $small_rows {
    set x $small_left
    set height 0
    foreach item $items {
        lassign $item name generator size nets
        set cell [dict get $small_cells $name]
        set info [dict get $geometry $cell]
        lassign [dict get $info bbox] x1 y1 x2 y2
        set dx [expr {$x - $x1}]
        dict set small_placed $name [list $cell $row $dx [expr {-$y1}]]
        set height [expr {max($height, $y2 - $y1)}]
        lassign $nets left gate right body
        foreach stripe [dict get $info stripes] net [list $left $right] {
            lassign $stripe u1 v1 u2 v2
            lappend small_pins [list $name $row up $net [expr {[mid $u1 $u2] + $dx}] \
                [list [mid $u1 $u2] [expr {$v2 - 26}]]]
        }
        lassign [dict get $info gate] u1 v1 u2 v2
        lappend small_pins [list $name $row down $gate [expr {[mid $u1 $u2] + $dx}] \
            [list [mid $u1 $u2] [mid $v1 $v2]]]
        lassign [dict get $info ring] u1 v1 u2 v2
        lappend small_pins [list $name $row up $body [expr {[mid $u1 $u2] + $dx}] \
            [list [mid $u1 $u2] [expr {$v2 - 38}]]]
        incr x [expr {$x2 - $x1 + $device_gap}]
    }
    set small_right [expr {max($small_right, $x - $device_gap)}]
    lappend small_heights $height
    incr row
}
set small_row_count $row
if {$small_right > $reference_right} {fail "the small devices run past the reference rows"}
report "placed [dict size $small_placed] small devices in $small_row_count rows"

# Check that the straps of each channel clear one another
set channel_pins [dict create]
foreach pin $small_pins {
    lassign $pin name row direction net x
    dict lappend channel_pins [list $row $direction] $pin
}
dict for {channel pins} $channel_pins {
    set last {}
    foreach pin [lsort -integer -index 4 $pins] {
        if {$last ne "" && [lindex $pin 4] - [lindex $last 4] < $strap_w + 28} {
            fail "straps of [lindex $last 0] and [lindex $pin 0] collide"
        }
        set last $pin
    }
}

# Rank the holders of small-block trunks from the bottom: reference rows,
# then each small row's lower and upper channel, then the bus
proc channel_rank {channel} {
    lassign $channel row direction
    return [expr {100 + 2 * $row + ($direction eq "up")}]
}
set holders [dict create]
set holder_xs [dict create]
foreach pin $small_pins {
    lassign $pin name row direction net x
    dict set holders $net [channel_rank [list $row $direction]] 1
    dict lappend holder_xs $net $x
}
foreach pin $unit_pins {
    lassign $pin row net x
    if {$row < $reference_count} {dict set holders $net $row 1}
}
foreach net $bus_nets {
    if {![dict exists $holder_xs $net]} {fail "$net reaches no small device"}
    dict set holders $net $bus_rank 1
}

# Place the small block's trunks, longest first
set trunk_spans {}
set wanted {}
dict for {net ranks} $holders {
    if {[dict size $ranks] < 2} continue
    set ranks [dict keys $ranks]
    set xs [lsort -integer [dict get $holder_xs $net]]
    lappend wanted [list $net [tcl::mathfunc::min {*}$ranks] [tcl::mathfunc::max {*}$ranks] \
        [lindex $xs [expr {[llength $xs] / 2}]]]
}
set small_trunks [dict create]
foreach entry [lsort -decreasing -command {apply {{a b} {
        expr {([lindex $a 2] - [lindex $a 1]) - ([lindex $b 2] - [lindex $b 1])}}}} $wanted] {
    lassign $entry net lo hi preferred
    dict set small_trunks $net [place_trunk $net $lo $hi $preferred $small_left $small_right]
}
report "placed [dict size $array_trunks] array trunks and [dict size $small_trunks] block trunks"

# Pack each channel's nets onto tracks, left edge first
proc pack_tracks {spans} {
    global track_reach segment_gap
    set intervals {}
    dict for {net span} $spans {
        lassign $span lo hi
        lappend intervals [list $net [expr {$lo - $track_reach}] [expr {max($hi + $track_reach, $lo + 160)}]]
    }
    return [left_edge_tracks $intervals $segment_gap]
}

proc widen {spans net x} {
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] lo hi
        return [dict replace $spans $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]]
    }
    return [dict replace $spans $net [list $x $x]]
}

set channel_tracks [dict create]
dict for {channel pins} $channel_pins {
    set spans [dict create]
    foreach pin $pins {
        lassign $pin name row direction net x
        set spans [widen $spans $net $x]
        if {[dict exists $small_trunks $net]} {
            set spans [widen $spans $net [dict get $small_trunks $net]]
        }
    }
    dict set channel_tracks $channel [pack_tracks $spans]
}
set bus_spans [dict create]
foreach net $bus_nets {
    set bus_spans [widen $bus_spans $net [dict get $array_trunks $net]]
    set bus_spans [widen $bus_spans $net [dict get $small_trunks $net]]
}
set bus_tracks [pack_tracks $bus_spans]

# Stack the small block's channels and rows from the bottom up
set track_list {}
set net_track [dict create]
set reference_top [expr {$reference_count * $pitch_y}]
set y [expr {$reference_top + $block_gap}]
proc stack_channel {key members_list} {
    global track_list net_track y track_w track_gap guarded_tracks guard_tracks guard_reach
    set last_guard 0
    foreach members $members_list {
        set guarded_span {}
        foreach interval $members {
            if {[lindex $interval 0] in $guarded_tracks} {
                set guarded_span [union_box $guarded_span [list [lindex $interval 1] 0 [lindex $interval 2] 0]]
            }
        }
        if {$guarded_span ne "" && !$last_guard} {
            lappend guard_tracks [list [expr {$y + $track_w / 2}] \
                [expr {[lindex $guarded_span 0] - $guard_reach}] [expr {[lindex $guarded_span 2] + $guard_reach}]]
            incr y [expr {$track_w + $track_gap}]
        }
        set centre [expr {$y + $track_w / 2}]
        incr y [expr {$track_w + $track_gap}]
        foreach interval $members {
            lassign $interval net lo hi
            lappend track_list [list $net $centre $lo $hi]
            dict set net_track $net $key $centre
        }
        set last_guard [expr {$guarded_span ne ""}]
        if {$last_guard} {
            lappend guard_tracks [list [expr {$y + $track_w / 2}] \
                [expr {[lindex $guarded_span 0] - $guard_reach}] [expr {[lindex $guarded_span 2] + $guard_reach}]]
            incr y [expr {$track_w + $track_gap}]
        }
    }
}
set small_base {}
for {set row 0} {$row < $small_row_count} {incr row} {
    set channel [list $row down]
    if {[dict exists $channel_tracks $channel]} {
        stack_channel $channel [dict get $channel_tracks $channel]
    }
    incr y $channel_edge
    lappend small_base $y
    incr y [expr {[lindex $small_heights $row] + $channel_edge}]
    set channel [list $row up]
    if {[dict exists $channel_tracks $channel]} {
        stack_channel $channel [dict get $channel_tracks $channel]
    }
}
set array_top [expr {$row_count * $pitch_y}]
set y [expr {max($y, $array_top) + $block_gap}]
set bus_span {}
foreach track $bus_tracks {
    foreach interval $track {
        set bus_span [union_box $bus_span [list [lindex $interval 1] 0 [lindex $interval 2] 0]]
    }
}
set bus_lo [expr {[lindex $bus_span 0] - $guard_reach}]
set bus_hi [expr {[lindex $bus_span 2] + $guard_reach}]
lappend guard_tracks [list [expr {$y + $track_w / 2}] $bus_lo $bus_hi]
dict set net_track VDD guard_below [expr {$y + $track_w / 2}]
incr y [expr {$track_w + $track_gap}]
stack_channel bus $bus_tracks
lappend guard_tracks [list [expr {$y + $track_w / 2}] $bus_lo $bus_hi]
dict set net_track VDD guard_above [expr {$y + $track_w / 2}]
incr y [expr {$track_w + $track_gap}]
set top_y [expr {$y - $track_gap}]

# Give the unit rows their tracks at their slots
for {set row 0} {$row < $row_count} {incr row} {
    if {![dict exists $unit_slots $row]} continue
    set spans [dict create]
    foreach pin $unit_pins {
        lassign $pin pin_row net x
        if {$pin_row == $row} {set spans [widen $spans $net $x]}
    }
    dict for {net slot} [dict get $unit_slots $row] {
        if {$row >= $reference_count && [dict exists $array_trunks $net]} {
            set spans [widen $spans $net [dict get $array_trunks $net]]
        }
        if {$row < $reference_count && [dict exists $small_trunks $net]} {
            set spans [widen $spans $net [dict get $small_trunks $net]]
        }
        lassign [dict get $spans $net] lo hi
        set centre [expr {[unit_y $row] + $slot_base + $slot * $slot_step}]
        lappend track_list [list $net $centre [expr {$lo - $track_reach}] [expr {$hi + $track_reach}]]
        dict set net_track $net [list unit $row] $centre
    }

    # Guard the row's tracks below and above
    set row_span {}
    foreach track [lrange $track_list end-[expr {[dict size [dict get $unit_slots $row]] - 1}] end] {
        lassign $track net centre lo hi
        set row_span [union_box $row_span [list $lo 0 $hi 0]]
    }
    set lo [expr {[lindex $row_span 0] - $guard_reach}]
    set hi [expr {[lindex $row_span 2] + $guard_reach}]
    foreach slot [list 0 [expr {[dict size [dict get $unit_slots $row]] + 1}]] {
        lappend guard_tracks [list [expr {[unit_y $row] + $slot_base + $slot * $slot_step}] $lo $hi $row]
    }
}

# Draw the unit rows
load $top_cell
units internal
snap internal
set unit_total 0
for {set row 0} {$row < $row_count} {incr row} {
    set entries [lindex $unit_rows $row]
    set yc [unit_y $row]
    set last [expr {[llength $entries] - 1}]

    # Place the units and join their stripes to the tap line or their tracks
    set col 0
    foreach entry $entries {
        lassign $entry left gate right
        set xc [unit_x $col]
        place u${row}_$col $unit_cell $xc $yc
        incr unit_total
        foreach net [list $left $right] side {-1 1} {
            set x [expr {$xc + $side * $stripe_x}]
            if {$net eq "VDD"} {
                rect metal1 [expr {$x - $stripe_half}] [expr {$yc + $stripe_top - 20}] \
                    [expr {$x + $stripe_half}] [expr {$yc + $tap_y}]
            } else {
                via_stack $x [expr {$yc + $slot_base + [dict get $unit_slots $row $net] * $slot_step}] 1 3
            }
        }
        incr col
    }

    # Join the gates of each run of units with one gate net. A dummy's gate
    # bar reaches its stripes, which are on VDD. The gate runs meet on a
    # metal2 line under the gate trunk, since a dummy can split them.
    set start 0
    set gate_xs [list $gate_trunk_x]
    for {set col 0} {$col <= $last} {incr col} {
        set gate [lindex $entries $col 1]
        if {$col < $last && [lindex $entries [expr {$col + 1}] 1] eq $gate} continue
        set x1 [unit_x $start]
        set x2 [unit_x $col]
        if {$gate eq "VDD"} {
            rect metal1 [expr {$x1 - $stripe_reach}] [expr {$yc + $bar_y1}] \
                [expr {$x2 + $stripe_reach}] [expr {$yc + $bar_y2}]
            for {set k $start} {$k <= $col} {incr k} {
                foreach side {-1 1} {
                    set x [expr {[unit_x $k] + $side * $stripe_x}]
                    rect metal1 [expr {$x - $stripe_half}] [expr {$yc + $bar_y1}] \
                        [expr {$x + $stripe_half}] [expr {$yc + $stripe_bottom + 20}]
                }
            }
        } else {
            rect metal1 [expr {$x1 - $gate_half}] [expr {$yc + $bar_y1}] \
                [expr {$x2 + $gate_half}] [expr {$yc + $bar_y2}]
            via_stack $x1 [expr {$yc + $bar_y}] 1 2
            lappend gate_xs $x1
        }
        set start [expr {$col + 1}]
    }
    if {[llength $gate_xs] > 1} {
        rect metal2 [expr {[tcl::mathfunc::min {*}$gate_xs] - 28}] [expr {$yc + $bar_y - 37}] \
            [expr {[tcl::mathfunc::max {*}$gate_xs] + 28}] [expr {$yc + $bar_y + 37}]
        via_stack $gate_trunk_x [expr {$yc + $bar_y}] 2 4
    }

    # Draw the well tap line along the top of the row and join it to VDD
    set x1 [expr {[unit_x 0] - $stripe_reach}]
    set x2 [expr {[unit_x $last] + $stripe_reach}]
    set y1 [expr {$yc + $tap_y - 17}]
    set y2 [expr {$yc + $tap_y + 17}]
    rect nsubdiff $x1 $y1 $x2 $y2
    rect nsubdiffcont [expr {$x1 + 40}] $y1 [expr {$x2 - 40}] $y2
    rect locali [expr {$x1 + 24}] $y1 [expr {$x2 - 24}] $y2
    rect metal1 $x1 [expr {$y1 - 6}] $x2 [expr {$y2 + 6}]
    rect viali [expr {$x1 + 40}] $y1 [expr {$x2 - 40}] $y2
    via_stack [dict get $array_trunks VDD] [expr {$yc + $tap_y}] 1 4

    # Cover the row with the shared n-well
    rect nwell [expr {[unit_x 0] - $pitch_x / 2 - 100}] [expr {$yc - $pitch_y / 2 - 20}] \
        [expr {[unit_x $last] + $pitch_x / 2 + 100}] [expr {$yc + $pitch_y / 2 + 80}]
}
report "drew $unit_total units"

# Place the small devices and draw each pin's via and strap to its track
dict for {name info} $small_placed {
    lassign $info cell row dx dy
    place $name $cell $dx [expr {$dy + [lindex $small_base $row]}]
}
foreach pin $small_pins {
    lassign $pin name row direction net x local
    lassign [dict get $small_placed $name] cell pin_row dx dy
    set dy [expr {$dy + [lindex $small_base $row]}]
    lassign $local lx ly
    set vx [expr {$lx + $dx}]
    set vy [expr {$ly + $dy}]
    set yt [dict get $net_track $net [list $row $direction]]
    centred metal1 $vx $vy 76 64
    if {$direction eq "up"} {
        rect metal2 [expr {$vx - $strap_w / 2}] [expr {$vy - 36}] \
            [expr {$vx + $strap_w / 2}] [expr {$yt + 48}]
    } else {
        rect metal2 [expr {$vx - $strap_w / 2}] [expr {$yt - 48}] \
            [expr {$vx + $strap_w / 2}] [expr {$vy + 36}]
    }
    centred via1 $vx $vy 52 52
    centred via2 $vx $yt 56 56
}
report "wired [llength $small_pins] small device pins"

# Draw the tracks
proc draw_track {centre lo hi} {
    rect metal3 $lo [expr {$centre - $::track_w / 2}] $hi [expr {$centre + $::track_w - $::track_w / 2}]
}
foreach track $track_list {
    lassign $track net centre lo hi
    draw_track $centre $lo $hi
}

# Draw the trunks and their vias to the tracks
proc draw_trunk {x ys} {
    set lo [tcl::mathfunc::min {*}$ys]
    set hi [tcl::mathfunc::max {*}$ys]
    rect metal4 [expr {$x - $::trunk_w / 2}] [expr {$lo - 40}] [expr {$x + $::trunk_w / 2}] [expr {$hi + 40}]
    foreach y $ys {via 3 $x $y}
}
set trunk_ys [dict create]
dict for {net x} $array_trunks {
    set ys {}
    dict for {key centre} [dict get $net_track $net] {
        if {$key eq "bus" || ([lindex $key 0] eq "unit" && [lindex $key 1] >= $reference_count)} {
            lappend ys $centre
        }
    }
    dict set trunk_ys [list array $net] $ys
    if {$net in {ITRIM VDD}} {
        set hi [tcl::mathfunc::max {*}$ys]
        set lo [expr {[unit_y 0] + ($net eq "VDD" ? $tap_y : $bar_y)}]
        rect metal4 [expr {$x - $trunk_w / 2}] [expr {$lo - 40}] [expr {$x + $trunk_w / 2}] [expr {$hi + 40}]
        via 3 $x $hi
    } else {
        draw_trunk $x $ys
    }
}
dict for {net x} $small_trunks {
    set ys {}
    dict for {key centre} [dict get $net_track $net] {
        if {[lindex $key 0] ne "unit" || [lindex $key 1] < $reference_count} {lappend ys $centre}
    }
    dict set trunk_ys [list small $net] $ys
    draw_trunk $x $ys
}
report "drew [llength $track_list] tracks"

# Draw the VDD guards: tracks tied to the units' source stripes in the unit
# rows, and a metal4 wire on each side of a guarded trunk, tied to every VDD
# track that it crosses
foreach guard $guard_tracks {
    lassign $guard centre lo hi row
    draw_track $centre $lo $hi
    if {$row eq ""} continue
    set col 0
    foreach entry [lindex $unit_rows $row] {
        set x [expr {[unit_x $col] - $stripe_x}]
        if {[lindex $entry 0] eq "VDD" && $x > $lo + $track_reach && $x < $hi - $track_reach} {
            via_stack $x $centre 1 3
        }
        incr col
    }
}
set vdd_tracks [concat $guard_tracks [lmap track $track_list {
    if {[lindex $track 0] ne "VDD"} continue
    lrange $track 1 3
}]]
set guard_wires 0
foreach {kind trunks} [list array $array_trunks small $small_trunks] {
    dict for {net x} $trunks {
        if {$net ni $guarded_trunks} continue
        set ys [dict get $trunk_ys [list $kind $net]]
        set lo [expr {[tcl::mathfunc::min {*}$ys] - $guard_reach}]
        set hi [expr {[tcl::mathfunc::max {*}$ys] + $guard_reach}]
        foreach side {-1 1} {
            set guard_x [expr {$x + $side * ($trunk_w + $guard_gap)}]
            rect metal4 [expr {$guard_x - $trunk_w / 2}] $lo [expr {$guard_x + $trunk_w / 2}] $hi
            incr guard_wires
            foreach track $vdd_tracks {
                lassign $track centre track_lo track_hi
                if {$centre - 40 > $lo && $centre + 40 < $hi && \
                    $guard_x - 40 > $track_lo && $guard_x + 40 < $track_hi} {
                    via 3 $guard_x $centre
                }
            }
        }
    }
}
report "drew [llength $guard_tracks] guard tracks and $guard_wires guard wires"

# Label the ports and the probed nets at the left end of their lowest track
set index 0
foreach net [concat $ports $probed] {
    incr index
    set lowest [lowest_track $track_list $net]
    if {$lowest eq ""} {fail "$net has no track to label"}
    lassign $lowest net centre lo hi
    set port_index [expr {$index <= [llength $ports] ? $index : 0}]
    port_label $net metal3 [list $lo [expr {$centre - $track_w / 2}] [expr {$lo + $track_w}] \
        [expr {$centre + $track_w - $track_w / 2}]] $port_index
}
report "labelled [llength $ports] ports and [llength $probed] inner nets"

# Check and write
cellname delete scratch
file delete scratch.mag
select top cell
lassign [box values] x1 y1 x2 y2
drc catchup
report "magic drc errors: [drc listall count total]"
save $top_cell
gds write $top_cell
report "wrote $top_cell.gds, [format %.1f [expr {($x2 - $x1) / 200.0}]] by\
    [format %.1f [expr {($y2 - $y1) / 200.0}]] um"
quit -noprompt
