# iref_core layout

# Coordinates are Magic internal units of 5 nm, the kit's manufacturing grid,
# so that nothing is rounded on the way to GDS.
set unit 200

# Take the schematic from IREF_CORE_NETLIST when it is set, to preview a netlist
set script_dir [file dirname [file normalize [info script]]]
if {[info exists env(IREF_CORE_NETLIST)]} {
    set netlist_path $env(IREF_CORE_NETLIST)
} else {
    set netlist_path [file join $script_dir .. circuits iref_core.spice]
}
set top_cell iref_core
set substrate VSS
set supplies {VDD VSS}
set probed {A B G D7 T S9 D9 X Y TAIL R}

# Wire and via sizes, internal units
set strap_w      60
set via1_size    52
set via2_size    56
set via3_size    64
set track_w      68
set supply_w     160
set track_gap    80
set track_reach  40
set track_min    160
set segment_gap  200
set trunk_w      80
set supply_trunk 200
set trunk_gap    80
set trunk_step   20

# Placement, internal units
set device_gap   280
set channel_edge 200
set row_limit    40000

# Folding, um. Fingers stay in the kit's widest model bin (7 um and up).
set finger_max   16.0
set finger_min   7.0
set short_gate   0.26

# Rows from the bottom up. A rule takes devices whose instance name or model
# matches its patterns, one group a pattern. Arrangements: cc puts two groups
# in common centroid, plain puts groups side by side with any resistors as one
# array first, and rest is plain over what the other rules left, tallest first.
set row_rules {
    {nother   rest   {res_high_po nfet}}
    {pother   rest   {pfet}}
    {nmirror  cc     {{^XM5_[0-9]+$} {^XM6(_[0-9]+)?$}} dummies}
    {ncascode cc     {{^XM5C_[0-9]+$} {^XM6C(_[0-9]+)?$}}}
    {pcascode plain  {{^XM7C} {^XM8C} {^XMA[12]$} {^XMA5$}}}
    {pmirror  cc     {{^XM7(_[0-9]+)?$} {^XM8(_[0-9]+)?$}}}
}

# Segments at the middle of the resistor array
set array_centre {^XR1_}

proc report {text} {
    puts stdout "layout_core: $text"
}

proc fail {text} {
    puts stderr "layout_core: error: $text"
    exit 1
}

proc fmt_um {value} {
    set text [string trimright [format %.3f $value] 0]
    return [string trimright $text .]
}

proc draw {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc union_box {a b} {
    if {$a eq ""} {return $b}
    lassign $a x1 y1 x2 y2
    lassign $b u1 v1 u2 v2
    return [list [expr {min($x1, $u1)}] [expr {min($y1, $v1)}] \
                 [expr {max($x2, $u2)}] [expr {max($y2, $v2)}]]
}

proc overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}]
}

# Read the device lines of one subcircuit
proc read_netlist {path cell} {
    set handle [open $path r]
    set lines {}
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $handle

    set ports {}
    set devices [dict create]
    set ideal {}
    set inside 0
    foreach line $lines {
        regsub {\$.*$} $line {} line
        set words [regexp -all -inline {\S+} $line]
        if {$words eq "" || [string match {\**} [lindex $words 0]]} continue
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set ports [lrange $words 2 end]
            continue
        }
        if {!$inside} continue
        if {$head eq ".ends"} break
        switch -glob -- $head {
            x* {
                set positional {}
                set params [dict create nf 1]
                foreach word [lrange $words 1 end] {
                    if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                        dict set params [string tolower $key] $value
                    } else {
                        lappend positional $word
                    }
                }
                dict set devices [lindex $words 0] [dict create \
                    nets [lrange $positional 0 end-1] \
                    model [lindex $positional end] params $params]
            }
            c* - r* - l* {
                lappend ideal [lindex $words 0]
            }
            default {
                fail "unexpected line in $cell: $line"
            }
        }
    }
    if {!$inside} {fail "no subcircuit $cell in $path"}
    return [list $ports $devices $ideal]
}

# Split a MOS device into fingers on the 5 nm grid. A device that the
# schematic already splits keeps its fingers; others get fingers no wider
# than finger_max and no narrower than finger_min.
proc fold {w l nf} {
    set w [expr {double($w)}]
    if {$l < $::short_gate || $nf > 1} {
        return [list $nf [expr {$w / $nf}]]
    }
    set first [expr {max($nf, int(ceil($w / $::finger_max - 1e-9)))}]
    for {set count $first} {$count <= $first + 8} {incr count} {
        set finger [expr {$w / $count}]
        set grid [expr {$finger * $::unit}]
        if {abs($grid - round($grid)) < 1e-6 && $finger >= $::finger_min} {
            return [list $count $finger]
        }
    }
    return [list $nf [expr {$w / $nf}]]
}

# Read a saved .mag cell into layer rectangles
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

proc layer_rects {rects pattern} {
    set found {}
    dict for {layer list} $rects {
        if {[regexp $pattern $layer]} {lappend found {*}$list}
    }
    return $found
}

proc contact_span {rects area} {
    set span {}
    foreach rect $rects {
        if {[overlaps $rect $area]} {set span [union_box $span $rect]}
    }
    return $span
}

proc via_box {xc y1} {
    set half [expr {$::via1_size / 2}]
    return [list [expr {$xc - $half}] $y1 [expr {$xc + $half}] [expr {$y1 + $::via1_size}]]
}

# Find the terminals of one generated cell in its own coordinates, each as
# {role index x via direction bar}. The via sits on first metal at the end of
# the terminal that faces its channel, above the row for up, below for down.
# A gate's bar is the first metal that joins its fingers' lower contacts.
proc cell_terminals {rects kind} {
    set mcon [layer_rects $rects {^viali$}]
    set terminals {}

    # Take the left side of the guard ring, 12 units below its top, where
    # first metal still runs past the via
    set left {}
    foreach rect [layer_rects $rects {subdiffcont$}] {
        lassign $rect x1 y1 x2 y2
        if {$y2 - $y1 <= $x2 - $x1} continue
        if {$left eq "" || $x1 < [lindex $left 0]} {set left $rect}
    }
    if {$left eq ""} {return -code error "no guard ring contact"}
    lassign [contact_span $mcon [list [lindex $left 0] -1000000 [lindex $left 2] 1000000]] x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2}]
    lappend terminals [list body 0 $xc [via_box $xc [expr {$y2 - 12 - $::via1_size}]] up {}]

    if {$kind eq "mos"} {
        # Alternate drain and source stripes from the left, drain first
        set index 0
        foreach rect [lsort -integer -index 0 [layer_rects $rects {^[np]diffc$}]] {
            lassign [contact_span $mcon $rect] x1 y1 x2 y2
            set xc [expr {($x1 + $x2) / 2}]
            set role [expr {$index % 2 == 0 ? "drain" : "source"}]
            lappend terminals [list $role $index $xc [via_box $xc [expr {$y2 - $::via1_size}]] up {}]
            incr index
        }

        # Join the lower gate contacts and tap the bar at its middle
        set bar {}
        foreach rect [layer_rects $rects {^polycont$}] {
            lassign $rect x1 y1 x2 y2
            if {$y1 + $y2 >= 0} continue
            lassign [contact_span $mcon $rect] u1 v1 u2 v2
            set bar [union_box $bar [list [expr {$x1 - 12}] [expr {$v1 - 6}] \
                [expr {$x2 + 12}] [expr {$v2 + 6}]]]
        }
        if {$bar eq ""} {return -code error "no lower gate contact"}
        lassign $bar x1 y1 x2 y2
        set xc [expr {(($x1 + $x2) / 4) * 2}]
        set yc [expr {($y1 + $y2) / 2 - $::via1_size / 2}]
        lappend terminals [list gate 0 $xc [via_box $xc $yc] down $bar]
    } else {
        # Take each resistor segment's upper and lower head
        set upper {}
        set lower {}
        foreach rect [layer_rects $rects {^xpolycontact$}] {
            lassign $rect x1 y1 x2 y2
            if {$y1 + $y2 > 0} {lappend upper $rect} else {lappend lower $rect}
        }
        set index 0
        foreach rect [lsort -integer -index 0 $upper] {
            lassign [contact_span $mcon $rect] x1 y1 x2 y2
            set xc [expr {($x1 + $x2) / 2}]
            lappend terminals [list top $index $xc [via_box $xc [expr {$y2 - $::via1_size}]] up {}]
            incr index
        }
        set index 0
        foreach rect [lsort -integer -index 0 $lower] {
            lassign [contact_span $mcon $rect] x1 y1 x2 y2
            set xc [expr {($x1 + $x2) / 2}]
            lappend terminals [list bottom $index $xc [via_box $xc $y1] down {}]
            incr index
        }
    }
    return $terminals
}

# Order two groups in common centroid, the smaller one at the centre
proc centroid {first second} {
    if {[llength $second] > [llength $first]} {
        set outer $second; set inner $first
    } else {
        set outer $first; set inner $second
    }
    set outer_half [expr {[llength $outer] / 2}]
    set inner_half [expr {[llength $inner] / 2}]
    set middle {}
    if {[llength $inner] % 2} {lappend middle [lindex $inner end]}
    if {[llength $outer] % 2} {lappend middle [lindex $outer end]}
    return [concat \
        [lrange $outer 0 $outer_half-1] [lrange $inner 0 $inner_half-1] $middle \
        [lreverse [lrange $inner $inner_half [expr {2 * $inner_half - 1}]]] \
        [lreverse [lrange $outer $outer_half [expr {2 * $outer_half - 1}]]]]
}

# Order the resistor array with the centre segments in the middle, the rest
# split in netlist order on either side and a dummy at each end
proc array_order {names} {
    set centre {}
    set rest {}
    foreach name $names {
        if {[regexp $::array_centre $name]} {lappend centre $name} else {lappend rest $name}
    }
    set half [expr {[llength $rest] / 2}]
    return [concat DUMMY_R_0 [lrange $rest 0 $half-1] $centre [lrange $rest $half end] DUMMY_R_1]
}

# Put the net that a segment shares with its left neighbour on the same
# end, so that chains close on short tracks
proc resistor_ends {segments} {
    global devices
    set ends [dict create]
    set previous {}
    foreach name $segments {
        lassign [dict get $devices $name nets] top bottom
        if {$previous ne ""} {
            lassign $previous last_top last_bottom
            if {$top eq $last_bottom || $bottom eq $last_top} {
                lassign [list $bottom $top] top bottom
            }
        }
        dict set ends $name [list $top $bottom]
        set previous [list $top $bottom]
    }
    return $ends
}

proc terminal_net {item role index} {
    global devices placed
    if {[dict get $placed $item kind] eq "array"} {
        set segments [dict get $placed $item segments]
        if {$role eq "body"} {
            return [lindex [dict get $devices [lindex $segments 0] nets] 2]
        }
        lassign [dict get [dict get $placed $item ends] [lindex $segments $index]] top bottom
        return [expr {$role eq "top" ? $top : $bottom}]
    }
    lassign [dict get $devices $item nets] drain gate source body
    return [set $role]
}

proc net_width {net} {
    if {[lsearch -exact $::supplies $net] >= 0} {return $::supply_w}
    return $::track_w
}

proc trunk_width {net} {
    if {[lsearch -exact $::supplies $net] >= 0} {return $::supply_trunk}
    return $::trunk_w
}

proc channel_rank {channel} {
    lassign $channel row direction
    return [expr {2 * $row + ($direction eq "up")}]
}

# Read the schematic
lassign [read_netlist $netlist_path $top_cell] ports devices ideal
report "read [dict size $devices] devices from $netlist_path"
if {$ideal ne ""} {
    report "left out ideal elements [join $ideal { }]"
}
dict for {name device} $devices {
    set model [dict get $device model]
    set nets [dict get $device nets]
    if {[regexp {^sky130_fd_pr__([np])fet_01v8(_lvt|_hvt)?$} $model -> type]} {
        if {[llength $nets] != 4} {fail "$name has [llength $nets] terminals"}
        if {$type eq "n" && [lindex $nets 3] ne $substrate} {
            fail "$name has its body on [lindex $nets 3], and an NMOS body is the substrate"
        }
        dict set devices $name kind mos
    } elseif {[regexp {^sky130_fd_pr__res_high_po_0p35$} $model]} {
        if {[lindex $nets 2] ne $substrate} {
            fail "$name has its body on [lindex $nets 2], and a resistor body is the substrate"
        }
        dict set devices $name kind res
    } else {
        fail "no generator draws $name ($model)"
    }
}

# Assign devices to rows, specific rules before the rest
set taken [dict create]
set row_groups [dict create]
foreach pass {specific rest} {
    foreach rule $row_rules {
        lassign $rule row_name arrangement patterns
        if {($arrangement eq "rest") != ($pass eq "rest")} continue
        set groups {}
        foreach pattern $patterns {
            set group {}
            foreach name [lsort -dictionary [dict keys $devices]] {
                if {[dict exists $taken $name]} continue
                if {[regexp $pattern $name] || [regexp $pattern [dict get $devices $name model]]} {
                    lappend group $name
                    dict set taken $name 1
                }
            }
            lappend groups $group
        }
        dict set row_groups $row_name $groups
    }
}
foreach name [dict keys $devices] {
    if {![dict exists $taken $name]} {fail "no row rule takes $name"}
}

# Generate one cell a size in a scratch cell
load scratch
units internal
snap internal
set generated [dict create]

proc generate {key generator params} {
    global generated
    if {[dict exists $generated $key]} {return [dict get $generated $key]}
    set x [expr {[dict size $generated] * 20000}]
    box values $x 0 $x 0
    set instance "g[dict size $generated]"
    magic::gencell sky130::$generator $instance {*}$params
    set cell [instance list celldef $instance]
    dict set generated $key $cell
    return $cell
}

proc add_mos {name} {
    global devices placed short_gate
    set model [dict get $devices $name model]
    set params [dict get $devices $name params]
    set l [dict get $params l]
    lassign [fold [dict get $params w] $l [dict get $params nf]] fingers finger
    if {$fingers > 1 && $l < $short_gate} {
        fail "$name: fingers shorter than $short_gate um alternate their gate contacts"
    }
    set cell [generate "$model $finger $l $fingers" $model \
        [list w [fmt_um $finger] l [fmt_um $l] nf $fingers topc 0 viagl 100]]
    dict set placed $name [dict create cell $cell kind mos]
}

proc add_array {name segments} {
    global devices placed
    set first [lindex $segments 1]
    set model [dict get $devices $first model]
    set l [dict get $devices $first params l]
    foreach segment $segments {
        if {[string match DUMMY_* $segment]} {
            set body [lindex [dict get $devices $first nets] 2]
            dict set devices $segment [dict create nets [list $body $body $body] \
                model $model params [dict get $devices $first params] kind res]
        } elseif {[dict get $devices $segment model] ne $model || \
                  [dict get $devices $segment params l] != $l} {
            fail "$segment differs from the unit segment of the resistor array"
        }
    }
    set cell [generate "$model array [llength $segments]" $model \
        [list l [fmt_um $l] nx [llength $segments] viagl 100]]
    dict set placed $name [dict create cell $cell kind array segments $segments \
        ends [resistor_ends $segments]]
}

set placed [dict create]
set row_items {}
foreach rule $row_rules {
    lassign $rule row_name arrangement patterns option
    set groups [dict get $row_groups $row_name]
    set items {}
    if {$arrangement eq "cc"} {
        set items [centroid {*}$groups]
    } else {
        set resistors {}
        foreach group $groups {
            foreach name $group {
                if {[dict get $devices $name kind] eq "res"} {
                    lappend resistors $name
                } else {
                    lappend items $name
                }
            }
        }
        if {$resistors ne ""} {
            add_array RES_$row_name [array_order $resistors]
            set items [linsert $items 0 RES_$row_name]
        }
    }
    if {$items eq ""} continue

    # Add dummies of the first unit at both ends, every terminal on its body
    if {$option eq "dummies"} {
        set first [lindex $items 0]
        set body [lindex [dict get $devices $first nets] 3]
        set dummies [list DUMMY_${row_name}_0 DUMMY_${row_name}_1]
        foreach dummy $dummies {
            dict set devices $dummy [dict merge [dict get $devices $first] \
                [dict create nets [lrepeat 4 $body]]]
        }
        set items [concat [lindex $dummies 0] $items [lindex $dummies 1]]
    }
    foreach name $items {
        if {![dict exists $placed $name]} {add_mos $name}
    }
    lappend row_items [list $row_name $arrangement $items]
}

# Read the generated cells back
writeall force
set geometry [dict create]
foreach cell [lsort -unique [dict values $generated]] {
    set rects [read_mag $cell.mag]
    set kind [expr {[string match *res_* $cell] ? "array" : "mos"}]
    if {[catch {cell_terminals $rects $kind} terminals]} {
        fail "cell $cell: $terminals"
    }
    set bbox {}
    foreach rect [concat {*}[dict values $rects]] {set bbox [union_box $bbox $rect]}
    dict set geometry $cell [dict create bbox $bbox terminals $terminals]
}
report "generated [dict size $geometry] cells"

proc item_width {item} {
    global geometry placed
    lassign [dict get $geometry [dict get $placed $item cell] bbox] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

proc items_width {items} {
    set width [expr {-$::device_gap}]
    foreach item $items {incr width [expr {[item_width $item] + $::device_gap}]}
    return $width
}

proc item_height {item} {
    global geometry placed
    lassign [dict get $geometry [dict get $placed $item cell] bbox] x1 y1 x2 y2
    return [expr {$y2 - $y1}]
}

# Wrap long rows of plain arrangement, then join neighbouring rows that fit.
# A rest row is sorted tallest first, so that each wrapped row holds items of
# like height and short devices do not hang long straps in a tall row.
set layout_rows {}
foreach row $row_items {
    lassign $row row_name arrangement items
    if {$arrangement eq "rest"} {
        set items [lsort -decreasing -command {apply {{a b} {
            expr {[item_height $a] - [item_height $b]}}}} $items]
    }
    set chunk {}
    foreach item $items {
        if {$arrangement ne "cc" && $chunk ne "" && \
            [items_width [concat $chunk $item]] > $row_limit} {
            lappend layout_rows $chunk
            set chunk {}
        }
        lappend chunk $item
    }
    lappend layout_rows $chunk
}
set joined {}
foreach items $layout_rows {
    if {$joined ne "" && [items_width [concat [lindex $joined end] $items]] <= $row_limit} {
        lset joined end [concat [lindex $joined end] $items]
    } else {
        lappend joined $items
    }
}
set layout_rows $joined

# Place items left to right, bottom-aligned in each row, and list their pins
set pins {}
set row_heights {}
set right_edge 0
set row_count 0
foreach items $layout_rows {
    set x 0
    set height 0
    foreach item $items {
        set cell [dict get $placed $item cell]
        lassign [dict get $geometry $cell bbox] x1 y1 x2 y2
        set dx [expr {$x - $x1}]
        dict set placed $item row $row_count
        dict set placed $item dx $dx
        dict set placed $item dy [expr {-$y1}]
        set height [expr {max($height, $y2 - $y1)}]
        foreach terminal [dict get $geometry $cell terminals] {
            lassign $terminal role index xc via direction bar
            lappend pins [dict create item $item row $row_count \
                net [terminal_net $item $role $index] x [expr {$xc + $dx}] \
                via $via bar $bar direction $direction]
        }
        incr x [expr {$x2 - $x1 + $device_gap}]
    }
    set right_edge [expr {max($right_edge, $x - $device_gap)}]
    lappend row_heights $height
    incr row_count
}
report "placed [dict size $placed] items in $row_count rows"

# Check that the straps of each channel clear one another
set channels [dict create]
foreach pin $pins {
    dict lappend channels [list [dict get $pin row] [dict get $pin direction]] $pin
}
dict for {channel channel_pins} $channels {
    set last {}
    foreach pin [lsort -command {apply {{a b} {
            expr {[dict get $a x] - [dict get $b x]}}}} $channel_pins] {
        if {$last ne "" && [dict get $pin x] - [dict get $last x] < $strap_w + 28} {
            fail "straps of [dict get $last item] and [dict get $pin item] collide in channel $channel"
        }
        set last $pin
    }
}

# Give every net that reaches more than one channel a metal4 trunk. Trunks
# run over the devices, which use nothing above metal2, as near the middle
# of their pins as the trunks already placed allow. Two trunks in line must
# not meet even in one channel region, so neighbouring channels count as
# shared.
set net_channels [dict create]
set net_xs [dict create]
foreach pin $pins {
    set net [dict get $pin net]
    dict set net_channels $net [list [dict get $pin row] [dict get $pin direction]] 1
    dict lappend net_xs $net [dict get $pin x]
}
set wanted {}
dict for {net channel_set} $net_channels {
    if {[dict size $channel_set] < 2} continue
    set ranks [lmap channel [dict keys $channel_set] {channel_rank $channel}]
    set xs [lsort -integer [dict get $net_xs $net]]
    set middle [lindex $xs [expr {[llength $xs] / 2}]]
    lappend wanted [list $net [tcl::mathfunc::min {*}$ranks] [tcl::mathfunc::max {*}$ranks] \
        [expr {$middle / $trunk_step * $trunk_step}]]
}
set trunks [dict create]
set trunk_spans {}
foreach entry [lsort -decreasing -command {apply {{a b} {
        expr {([lindex $a 2] - [lindex $a 1]) - ([lindex $b 2] - [lindex $b 1])}}}} $wanted] {
    lassign $entry net lo hi middle
    set width [trunk_width $net]
    set clear 0
    for {set step 0} {$step < 2 * $right_edge / $trunk_step} {incr step} {
        set x [expr {$middle + ($step + 1) / 2 * $trunk_step * ($step % 2 ? 1 : -1)}]
        if {$x - $width / 2 < 0 || $x + $width / 2 > $right_edge} continue
        set clear 1
        foreach span $trunk_spans {
            lassign $span other_x other_w other_lo other_hi
            if {$lo <= $other_hi + 1 && $other_lo <= $hi + 1 && \
                abs($x - $other_x) < ($width + $other_w) / 2 + $trunk_gap} {
                set clear 0
                break
            }
        }
        if {$clear} break
    }
    if {!$clear} {fail "no room for the trunk of $net"}
    dict set trunks $net $x
    lappend trunk_spans [list $x $width $lo $hi]
}

# Pack each channel's nets onto tracks, left edge first
set tracks [dict create]
dict for {channel channel_pins} $channels {
    set spans [dict create]
    foreach pin $channel_pins {
        set net [dict get $pin net]
        set x [dict get $pin x]
        if {[dict exists $trunks $net]} {
            set span [list [dict get $trunks $net] [dict get $trunks $net]]
        } else {
            set span [list $x $x]
        }
        if {[dict exists $spans $net]} {set span [dict get $spans $net]}
        lassign $span lo hi
        dict set spans $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    }
    set intervals {}
    dict for {net span} $spans {
        lassign $span lo hi
        set lo [expr {$lo - $track_reach}]
        set hi [expr {max($hi + $track_reach, $lo + $track_min)}]
        lappend intervals [list $net $lo $hi]
    }
    set packed {}
    foreach interval [lsort -integer -index 1 $intervals] {
        lassign $interval net lo hi
        set slot -1
        for {set t 0} {$t < [llength $packed]} {incr t} {
            if {[lindex $packed $t 0] + $segment_gap <= $lo} {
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
    dict set tracks $channel [lmap track $packed {lindex $track 1}]
}

# Stack channels and rows from the bottom up
set track_list {}
set net_track [dict create]
set y 0
proc stack_channel {channel} {
    global tracks track_list net_track y track_gap
    if {![dict exists $tracks $channel]} return
    foreach members [dict get $tracks $channel] {
        set width 0
        foreach interval $members {
            set width [expr {max($width, [net_width [lindex $interval 0]])}]
        }
        set centre [expr {$y + $width / 2}]
        incr y [expr {$width + $track_gap}]
        foreach interval $members {
            lassign $interval net lo hi
            lappend track_list [list $net $centre $lo $hi [net_width $net]]
            dict set net_track $net $channel $centre
        }
    }
}
set row_base {}
for {set row 0} {$row < $row_count} {incr row} {
    stack_channel [list $row down]
    incr y $channel_edge
    lappend row_base $y
    incr y [expr {[lindex $row_heights $row] + $channel_edge}]
    stack_channel [list $row up]
}
set top_y [expr {$y - $track_gap}]

# Place the cells
load $top_cell
units internal
snap internal
dict for {item info} $placed {
    set tx [dict get $info dx]
    set ty [expr {[dict get $info dy] + [lindex $row_base [dict get $info row]]}]
    dict set placed $item ty $ty
    box values $tx $ty $tx $ty
    getcell [dict get $info cell] child 0 0 parent $tx $ty
    identify $item
}
cellname delete scratch
file delete scratch.mag

# Draw each pin's via, strap and landing on its track
set half_via2 [expr {$via2_size / 2}]
set half_strap [expr {$strap_w / 2}]
foreach pin $pins {
    set item [dict get $pin item]
    set dx [dict get $placed $item dx]
    set dy [dict get $placed $item ty]
    lassign [dict get $pin via] vx1 vy1 vx2 vy2
    set vx1 [expr {$vx1 + $dx}]
    set vx2 [expr {$vx2 + $dx}]
    set vy1 [expr {$vy1 + $dy}]
    set vy2 [expr {$vy2 + $dy}]
    set x [dict get $pin x]
    set channel [list [dict get $pin row] [dict get $pin direction]]
    set yt [dict get $net_track [dict get $pin net] $channel]

    # Widen first metal so that it runs 30 nm past the via, across a gate
    # bar and along a stripe
    set bar [dict get $pin bar]
    if {$bar ne ""} {
        lassign $bar bx1 by1 bx2 by2
        draw metal1 [expr {$bx1 + $dx}] [expr {$by1 + $dy}] [expr {$bx2 + $dx}] [expr {$by2 + $dy}]
        draw metal1 [expr {$vx1 - 12}] $vy1 [expr {$vx2 + 12}] $vy2
    } else {
        draw metal1 $vx1 [expr {$vy1 - 6}] $vx2 [expr {$vy2 + 6}]
    }
    draw via1 $vx1 $vy1 $vx2 $vy2

    if {[dict get $pin direction] eq "up"} {
        draw metal2 [expr {$x - $half_strap}] [expr {$vy1 - 10}] \
            [expr {$x + $half_strap}] [expr {$yt + $half_via2 + 20}]
    } else {
        draw metal2 [expr {$x - $half_strap}] [expr {$yt - $half_via2 - 20}] \
            [expr {$x + $half_strap}] [expr {$vy2 + 10}]
    }
    draw via2 [expr {$x - $half_via2}] [expr {$yt - $half_via2}] \
        [expr {$x + $half_via2}] [expr {$yt + $half_via2}]
}

# Draw the tracks
foreach track $track_list {
    lassign $track net centre lo hi width
    draw metal3 $lo [expr {$centre - $width / 2}] $hi [expr {$centre + $width / 2}]
}

# Draw the trunks and their vias to the tracks
set half_via3 [expr {$via3_size / 2}]
dict for {net x} $trunks {
    set half [expr {[trunk_width $net] / 2}]
    set ys [dict values [dict get $net_track $net]]
    draw metal4 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - $half}] \
        [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$ys] + $half}]
    foreach yt $ys {
        draw via3 [expr {$x - $half_via3}] [expr {$yt - $half_via3}] \
            [expr {$x + $half_via3}] [expr {$yt + $half_via3}]
    }
}

# Label ports and probed nets at the left end of their lowest track
set index 0
foreach net [concat $ports $probed] {
    incr index
    set lowest {}
    foreach track $track_list {
        if {[lindex $track 0] ne $net} continue
        if {$lowest eq "" || [lindex $track 1] < [lindex $lowest 1]} {set lowest $track}
    }
    if {$lowest eq ""} {
        if {$index <= [llength $ports]} {fail "port $net has no pin"}
        report "probed net $net is not in the netlist"
        continue
    }
    lassign $lowest net centre lo hi width
    set half [expr {$width / 2}]
    box values $lo [expr {$centre - $half}] [expr {$lo + 2 * $half}] [expr {$centre + $half}]
    label $net c metal3
    if {$index <= [llength $ports]} {port $net make $index}
}

# Check and write
select top cell
drc catchup
report "magic drc errors: [drc listall count total]"
save $top_cell
gds write $top_cell
report "wrote $top_cell.gds, [format %.1f [expr {$right_edge / double($unit)}]] by [format %.1f [expr {$top_y / double($unit)}]] um"
quit -noprompt
