# Drawing procedures of the trim mirror and comparator layouts

# Coordinates are Magic internal units of 5 nm, the kit's manufacturing grid.
# A script sets layout_name before it sources this file, for its messages.

# Wire and via sizes of both blocks, as in the core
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
