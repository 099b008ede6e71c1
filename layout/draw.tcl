# Drawing procedures of the block layouts

# Coordinates are Magic internal units of 5 nm, the kit's manufacturing grid.
# A script sets layout_name before it sources this file, for its messages.

# Wire and via sizes of every block, which a block script may change
set via1_size    52
set via2_size    56
set via3_size    64
set strap_w      60
set track_w      68
set trunk_w      80
set trunk_step   20
set track_gap    80
set channel_edge 200

proc report {text} {
    puts stdout "layout_$::layout_name: $text"
}

proc fail {text} {
    puts stderr "layout_$::layout_name: error: $text"
    exit 1
}

# Paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Paint a rectangle of a given size centred on a point
proc centred {layer x y w h} {
    set hw [expr {$w / 2}]
    set hh [expr {$h / 2}]
    rect $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $w - $hw}] [expr {$y + $h - $hh}]
}

# Draw the square cut of one via level centred on a point
proc via {level x y} {
    set size [set ::via${level}_size]
    centred via$level $x $y $size $size
}

# Stack vias at one point from metal 'from' up to metal 'to'. Metals go
# first with the enclosures that each via needs, then the cuts.
proc via_stack {x y from to} {
    if {$from <= 1 && $to >= 2} {
        centred metal1 $x $y 64 52
        centred metal2 $x $y 56 74
    }
    if {$from <= 2 && $to >= 3} {
        centred metal2 $x $y 56 74
        centred metal3 $x $y 148 66
    }
    if {$from <= 3 && $to >= 4} {
        centred metal3 $x $y 148 66
        centred metal4 $x $y 66 66
    }
    for {set level 1} {$level <= 3} {incr level} {
        if {$from <= $level && $to > $level} {via $level $x $y}
    }
}

# Generate one kit device cell in the scratch cell, once for each size, and
# return its name
proc generate {device params} {
    global generated
    set key "$device $params"
    if {[dict exists $generated $key]} {return [dict get $generated $key]}
    set x [expr {[dict size $generated] * 20000}]
    box values $x 0 $x 0
    set instance "g[dict size $generated]"
    magic::gencell sky130::sky130_fd_pr__$device $instance {*}$params
    set cell [instance list celldef $instance]
    dict set generated $key $cell
    return $cell
}

# Place a generated cell in the top cell with its origin at x y, upside down
# when flip is set
proc place {name cell x y {flip 0}} {
    box values $x $y $x $y
    if {$flip} {
        getcell $cell v child 0 0 parent $x $y
    } else {
        getcell $cell child 0 0 parent $x $y
    }
    identify $name
}

# Label a net on a box of metal, as a port when it has an index
proc port_label {net layer box {index 0}} {
    box values {*}$box
    label $net c $layer
    if {$index > 0} {port $net make $index}
}

# Read a saved .mag cell into rectangles by layer
proc read_mag {path} {
    set handle [open $path r]
    set layer ""
    set rects [dict create]
    foreach line [split [read $handle] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {$layer ne "checkpaint" && \
            [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list $x1 $y1 $x2 $y2]
        }
    }
    close $handle
    return $rects
}

# Rectangles of the layers whose names match a pattern
proc layer_rects {rects pattern} {
    set found {}
    dict for {layer list} $rects {
        if {[regexp $pattern $layer]} {lappend found {*}$list}
    }
    return $found
}

# Smallest box that holds two boxes, either of which may be empty
proc union_box {a b} {
    if {$a eq ""} {return $b}
    lassign $a x1 y1 x2 y2
    lassign $b u1 v1 u2 v2
    return [list [expr {min($x1, $u1)}] [expr {min($y1, $v1)}] \
                 [expr {max($x2, $u2)}] [expr {max($y2, $v2)}]]
}

# Pack intervals {net lo hi} onto tracks, left edge first, with at least gap
# between two intervals on one track, and return the tracks' intervals
proc left_edge_tracks {intervals gap} {
    set packed {}
    foreach interval [lsort -integer -index 1 $intervals] {
        lassign $interval net lo hi
        set slot -1
        for {set t 0} {$t < [llength $packed]} {incr t} {
            if {[lindex $packed $t 0] + $gap <= $lo} {
                set slot $t
                break
            }
        }
        if {$slot < 0} {
            lappend packed [list $hi [list $interval]]
        } else {
            lassign [lindex $packed $slot] end members
            lset packed $slot [list $hi [concat $members [list $interval]]]
        }
    }
    return [lmap track $packed {lindex $track 1}]
}

# Find the x nearest to middle, on steps of step, where a trunk of width
# spanning lo to hi clears every trunk in spans ({x width lo hi}) by gap,
# inside xmin to xmax when they are given; return "" when there is none
proc clear_trunk {middle width lo hi spans step gap {xmin ""} {xmax ""}} {
    for {set count 0} {$count < 4000} {incr count} {
        set x [expr {$middle + ($count + 1) / 2 * $step * ($count % 2 ? 1 : -1)}]
        if {($xmin ne "" && $x < $xmin) || ($xmax ne "" && $x > $xmax)} continue
        set clear 1
        foreach span $spans {
            lassign $span other_x other_w other_lo other_hi
            if {$lo <= $other_hi + 1 && $other_lo <= $hi + 1 && \
                abs($x - $other_x) < ($width + $other_w) / 2 + $gap} {
                set clear 0
                break
            }
        }
        if {$clear} {return $x}
    }
    return ""
}

# Track {net centre lo hi ...} of a net that lies lowest, or "" for none
proc lowest_track {tracks net} {
    set lowest {}
    foreach track $tracks {
        if {[lindex $track 0] ne $net} continue
        if {$lowest eq "" || [lindex $track 1] < [lindex $lowest 1]} {set lowest $track}
    }
    return $lowest
}

# Union of the contacts that touch an area
proc contact_span {contacts area} {
    lassign $area ax1 ay1 ax2 ay2
    set span {}
    foreach rect $contacts {
        lassign $rect x1 y1 x2 y2
        if {$x1 < $ax2 && $ax1 < $x2 && $y1 < $ay2 && $ay1 < $y2} {
            set span [union_box $span $rect]
        }
    }
    return $span
}

proc cell_box {name} {
    global shapes placed
    return [dict get $shapes [dict get $placed $name cell] bbox]
}

proc group_width {group} {
    set width 0
    foreach name $group {
        lassign [cell_box $name] x1 y1 x2 y2
        incr width [expr {$x2 - $x1}]
    }
    return $width
}

proc wire_width {net kind} {
    set supply [expr {$net in $::supplies}]
    if {$kind eq "track"} {
        return [expr {$supply ? $::supply_w : $::track_w}]
    }
    return [expr {$supply ? $::supply_trunk : $::trunk_w}]
}

# Find the nets that enter each channel from below. Their tracks go under
# the others, so only their straps can cross ones that come down.
proc nets_from_below {pins} {
    set from_below [dict create]
    foreach pin $pins {
        if {[dict get $pin up]} {
            dict set from_below [dict get $pin channel] [dict get $pin net] 1
        }
    }
    return $from_below
}

proc low_track {pin} {
    return [dict exists $::from_below [dict get $pin channel] [dict get $pin net]]
}

# Slide each gate via on such a net along its bar, in steps of step for at
# most count tries, until its strap clears the straps of other such nets
# that come the other way
proc slide_gate_vias {pins step count} {
    global via1_size strap_w metal2_space
    set half_via1 [expr {$via1_size / 2}]
    set clearance [expr {$strap_w + $metal2_space}]
    for {set index 0} {$index < [llength $pins]} {incr index} {
        set pin [lindex $pins $index]
        if {[dict get $pin kind] ne "gate" || ![low_track $pin]} continue
        set opposing {}
        foreach other $pins {
            if {[dict get $other channel] == [dict get $pin channel] && [low_track $other] && \
                [dict get $other up] != [dict get $pin up] && \
                [dict get $other net] ne [dict get $pin net]} {
                lappend opposing [dict get $other x]
            }
        }
        lassign [dict get $pin bar] x1 y1 x2 y2
        set start [dict get $pin x]
        set found 0
        for {set try 0} {$try < $count} {incr try} {
            set x [expr {$start + ($try + 1) / 2 * $step * ($try % 2 ? 1 : -1)}]
            if {$x - $half_via1 - 12 < $x1 || $x + $half_via1 + 12 > $x2} continue
            set found 1
            foreach other_x $opposing {
                if {abs($other_x - $x) < $clearance} {
                    set found 0
                    break
                }
            }
            if {$found} break
        }
        if {!$found} {fail "no clear place on the gate bar of [dict get $pin name]"}
        lset pins $index [dict replace $pin x $x]
    }
    return $pins
}

# Place the trunks of {net lo hi middle rank}, highest rank first, then the
# longest, and return each net's trunk x. width_command gives a trunk's
# width from its net.
proc place_trunks {wanted width_command} {
    global trunk_step trunk_gap
    set trunks [dict create]
    set trunk_spans {}
    foreach entry [lsort -decreasing -command {apply {{a b} {
            expr {[lindex $a 4] != [lindex $b 4] ? [lindex $a 4] - [lindex $b 4] :
                  ([lindex $a 2] - [lindex $a 1]) - ([lindex $b 2] - [lindex $b 1])}}}} $wanted] {
        lassign $entry net lo hi middle
        set width [{*}$width_command $net]
        set x [clear_trunk $middle $width $lo $hi $trunk_spans $trunk_step $trunk_gap]
        if {$x eq ""} {fail "no room for the trunk of $net"}
        dict set trunks $net $x
        lappend trunk_spans [list $x $width $lo $hi]
    }
    report "placed [dict size $trunks] trunks"
    return $trunks
}

# Span {lo hi} of each net's pins in one channel, from its trunk if it has one
proc channel_spans {pins channel trunks} {
    set spans [dict create]
    foreach pin $pins {
        if {[dict get $pin channel] != $channel} continue
        set net [dict get $pin net]
        set x [dict get $pin x]
        if {![dict exists $spans $net]} {
            set start [expr {[dict exists $trunks $net] ? [dict get $trunks $net] : $x}]
            dict set spans $net [list $start $start]
        }
        lassign [dict get $spans $net] lo hi
        dict set spans $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    }
    return $spans
}

# Work out every strap, then check that no two nets' second metal meet
proc pin_straps {pins row_base net_track} {
    global placed strap_w via1_size via2_size metal2_space
    set half_strap [expr {$strap_w / 2}]
    set half_via2 [expr {$via2_size / 2}]
    set straps {}
    foreach pin $pins {
        set base [lindex $row_base [dict get [dict get $placed [dict get $pin name]] row]]
        set vy1 [expr {$base + [dict get $pin via]}]
        set vy2 [expr {$vy1 + $via1_size}]
        set yt [dict get $net_track [dict get $pin net] [dict get $pin channel]]
        set x [dict get $pin x]
        if {[dict get $pin up]} {
            set strap [list [expr {$x - $half_strap}] [expr {$vy1 - 10}] \
                [expr {$x + $half_strap}] [expr {$yt + $half_via2 + 20}]]
        } else {
            set strap [list [expr {$x - $half_strap}] [expr {$yt - $half_via2 - 20}] \
                [expr {$x + $half_strap}] [expr {$vy2 + 10}]]
        }
        lappend straps [dict create pin $pin vy1 $vy1 vy2 $vy2 yt $yt box $strap]
    }
    foreach a $straps {
        lassign [dict get $a box] ax1 ay1 ax2 ay2
        foreach b $straps {
            if {[dict get $a pin net] eq [dict get $b pin net]} continue
            lassign [dict get $b box] bx1 by1 bx2 by2
            if {max($bx1 - $ax2, $ax1 - $bx2, $by1 - $ay2, $ay1 - $by2) < $metal2_space} {
                fail "straps of [dict get $a pin name] and [dict get $b pin name] meet"
            }
        }
    }
    return $straps
}

# Place the device cells in the top cell and drop the scratch cell
proc place_cells {top_cell row_base} {
    global placed
    load $top_cell
    units internal
    snap internal
    dict for {name info} $placed {
        set base [lindex $row_base [dict get $info row]]
        place $name [dict get $info cell] [dict get $info dx] \
            [expr {$base + [dict get $info rise]}] [dict get $info flip]
    }
    cellname delete scratch
    file delete scratch.mag
    report "placed the device cells"
}

# Draw each pin's via, second-metal strap and landing on its track. First
# metal runs 30 nm past a via along a stripe and across a gate bar.
proc draw_straps {straps} {
    set half_via1 [expr {$::via1_size / 2}]
    foreach strap $straps {
        set pin [dict get $strap pin]
        set x [dict get $pin x]
        set vy1 [dict get $strap vy1]
        set vy2 [dict get $strap vy2]
        if {[dict get $pin kind] eq "gate"} {
            lassign [dict get $pin bar] bx1 by1 bx2 by2
            set base [expr {$vy1 - [dict get $pin via]}]
            rect metal1 $bx1 [expr {$base + $by1}] $bx2 [expr {$base + $by2}]
            rect metal1 [expr {$x - $half_via1 - 12}] $vy1 [expr {$x + $half_via1 + 12}] $vy2
        } else {
            rect metal1 [expr {$x - $half_via1}] [expr {$vy1 - 6}] [expr {$x + $half_via1}] [expr {$vy2 + 6}]
        }
        rect metal2 {*}[dict get $strap box]
        via 1 $x [expr {($vy1 + $vy2) / 2}]
        via 2 $x [dict get $strap yt]
    }
    report "drew [llength $straps] pins"
}

proc draw_tracks {track_list} {
    foreach track $track_list {
        lassign $track net centre lo hi width
        rect metal3 $lo [expr {$centre - $width / 2}] $hi [expr {$centre + $width / 2}]
    }
    report "drew [llength $track_list] tracks"
}

# Draw the trunks and their vias to the tracks
proc draw_trunks {trunks net_track} {
    dict for {net x} $trunks {
        set half [expr {[wire_width $net trunk] / 2}]
        set ys [dict values [dict get $net_track $net]]
        rect metal4 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - $half}] \
            [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$ys] + $half}]
        foreach yt $ys {via 3 $x $yt}
    }
    report "drew the trunks of [join [lsort [dict keys $trunks]] { }]"
}

# Label ports and probed nets at the left end of their lowest track
proc label_nets {track_list ports probed} {
    set index 0
    foreach net [concat $ports $probed] {
        incr index
        set lowest [lowest_track $track_list $net]
        if {$lowest eq ""} {fail "net $net has no track"}
        lassign $lowest net centre lo hi width
        set half [expr {$width / 2}]
        set box [list $lo [expr {$centre - $half}] [expr {$lo + 2 * $half}] [expr {$centre + $half}]]
        port_label $net metal3 $box [expr {$index <= [llength $ports] ? $index : 0}]
    }
    report "labelled [llength $ports] ports and [llength $probed] inner nets"
}

# Top of each source and drain contact column of a MOS cell, from the left
proc stripe_tops {rects contacts} {
    set stripes {}
    foreach rect [lsort -integer -index 0 [layer_rects $rects {^[np]diffc$}]] {
        lassign [contact_span $contacts $rect] x1 y1 x2 y2
        lappend stripes [list [expr {($x1 + $x2) / 2}] $y2]
    }
    return $stripes
}

# Gate bar that joins a MOS cell's lower gate contacts
proc gate_bar {rects contacts} {
    set bar {}
    foreach rect [layer_rects $rects {^polycont$}] {
        lassign $rect x1 y1 x2 y2
        if {$y1 + $y2 >= 0} continue
        lassign [contact_span $contacts $rect] u1 v1 u2 v2
        set bar [union_box $bar [list [expr {$x1 - 12}] [expr {$v1 - 6}] \
            [expr {$x2 + 12}] [expr {$v2 + 6}]]]
    }
    return $bar
}

# Pin point of the guard ring's left column, 12 units below its top where
# first metal still runs past the via, or "" for a cell without a ring
proc ring_top {rects contacts} {
    set left {}
    foreach rect [layer_rects $rects {subdiffcont$}] {
        lassign $rect x1 y1 x2 y2
        if {$y2 - $y1 <= $x2 - $x1} continue
        if {$left eq "" || $x1 < [lindex $left 0]} {set left $rect}
    }
    if {$left eq ""} {return ""}
    lassign [contact_span $contacts [list [lindex $left 0] -1000000 [lindex $left 2] 1000000]] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] [expr {$y2 - 12}]]
}

# Start the scratch cell that holds one generated cell a size
proc open_scratch {} {
    global generated placed
    load scratch
    units internal
    snap internal
    set generated [dict create]
    set placed [dict create]
}

# Save the generated cells and read back their shapes with shape_command
proc measure_cells {shape_command} {
    global generated placed shapes
    writeall force {*}[lsort -unique [dict values $generated]]
    set shapes [dict create]
    foreach cell [lsort -unique [dict values $generated]] {
        dict set shapes $cell [{*}$shape_command $cell]
    }
    report "generated [dict size $shapes] device cells for [dict size $placed] devices"
}

# Give the cells of one group, from x on, their row and their origin
# relative to the row's lower edge, and return the x after the group and
# the group's height
proc place_group {group x row} {
    global placed
    set height 0
    foreach name $group {
        lassign [cell_box $name] x1 y1 x2 y2
        set flip [dict get $placed $name flip]
        dict set placed $name row $row
        dict set placed $name dx [expr {$x - $x1}]
        dict set placed $name rise [expr {$flip ? $y2 : -$y1}]
        incr x [expr {$x2 - $x1}]
        set height [expr {max($height, $y2 - $y1)}]
    }
    return [list $x $height]
}

# Pins of a placed cell's terminals {kind net x top}, with their via's lower
# edge relative to the row. A terminal leaves its cell upwards, or downwards
# when the cell is upside down.
proc terminal_pins {name terminals} {
    global placed via1_size
    set dx [dict get $placed $name dx]
    set rise [dict get $placed $name rise]
    set flip [dict get $placed $name flip]
    set row [dict get $placed $name row]
    set pins {}
    foreach terminal $terminals {
        lassign $terminal kind net xc top
        set edge [expr {$flip ? $rise - $top : $rise + $top - $via1_size}]
        lappend pins [dict create name $name net $net kind $kind x [expr {$xc + $dx}] \
            via $edge up [expr {!$flip}] channel [expr {$flip ? $row : $row + 1}]]
    }
    return $pins
}

# Pin of a placed cell's gate bar, which leaves downwards, or upwards when
# the cell is upside down
proc gate_pin {name net bar} {
    global placed via1_size
    set dx [dict get $placed $name dx]
    set rise [dict get $placed $name rise]
    set flip [dict get $placed $name flip]
    set row [dict get $placed $name row]
    lassign $bar x1 y1 x2 y2
    set bar_low [expr {$flip ? $rise - $y2 : $rise + $y1}]
    set bar_high [expr {$flip ? $rise - $y1 : $rise + $y2}]
    return [dict create name $name net $net kind gate \
        x [expr {($x1 + $x2) / 4 * 2 + $dx}] via [expr {($bar_low + $bar_high) / 2 - $via1_size / 2}] \
        up $flip channel [expr {$flip ? $row + 1 : $row}] \
        bar [list [expr {$x1 + $dx}] $bar_low [expr {$x2 + $dx}] $bar_high]]
}

# Interval {net lo hi} of a net's track over its span in a channel
proc track_interval {net span} {
    global track_reach track_min
    lassign $span lo hi
    set half [expr {[wire_width $net trunk] / 2}]
    set lo [expr {$lo - $track_reach - $half}]
    set hi [expr {max($hi + $track_reach + $half, $lo + $track_min)}]
    return [list $net $lo $hi]
}

# Lay one track of segments {net lo hi} of a channel at y, and move y past it
proc lay_track {channel members} {
    global y track_gap track_list net_track
    set width 0
    foreach interval $members {
        set width [expr {max($width, [wire_width [lindex $interval 0] track])}]
    }
    set centre [expr {$y + $width / 2}]
    incr y [expr {$width + $track_gap}]
    foreach interval $members {
        lassign $interval net lo hi
        lappend track_list [list $net $centre $lo $hi [wire_width $net track]]
        dict set net_track $net $channel $centre
    }
}

# Lay the row above a channel, when there is one, and move y past it
proc lay_row {channel} {
    global y rows row_base row_heights channel_edge track_gap
    if {$channel < [llength $rows]} {
        incr y [expr {$channel_edge - $track_gap}]
        lappend row_base $y
        incr y [lindex $row_heights $channel]
    }
}

# Place the cells in the top cell and draw the straps, tracks and trunks
proc draw_wiring {top_cell pins row_base net_track track_list trunks} {
    set straps [pin_straps $pins $row_base $net_track]
    place_cells $top_cell $row_base
    draw_straps $straps
    draw_tracks $track_list
    draw_trunks $trunks $net_track
}
