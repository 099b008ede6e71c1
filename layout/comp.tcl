# iref_comp layout

set layout_name comp
source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Coordinates are Magic internal units of 5 nm, the kit's manufacturing grid
set unit 200
set top_cell iref_comp
set supplies {VDD VSS}

# Wire sizes of this block, internal units
set metal2_space 28
set supply_w     160
set track_reach  40
set track_min    160
set segment_gap  160
set supply_trunk 200
set trunk_gap    120

# Cells of one group abut well to well. Groups on other wells, or of
# another threshold implant, keep 1.5 um apart.
set group_gap    300

# Devices: generator, finger width, length, fingers, stripe nets from the
# left, gate net and body net. Dummies have every terminal on their body.
set devices {
    XMP1A pfet_01v8_lvt 15  4   2 {TAIL D1 TAIL}   INP  TAIL
    XMP1B pfet_01v8_lvt 15  4   2 {TAIL D1 TAIL}   INP  TAIL
    XMP2A pfet_01v8_lvt 15  4   2 {TAIL X1 TAIL}   INN  TAIL
    XMP2B pfet_01v8_lvt 15  4   2 {TAIL X1 TAIL}   INN  TAIL
    DP0   pfet_01v8_lvt 15  4   2 {TAIL TAIL TAIL} TAIL TAIL
    DP1   pfet_01v8_lvt 15  4   2 {TAIL TAIL TAIL} TAIL TAIL
    DP2   pfet_01v8_lvt 15  4   2 {TAIL TAIL TAIL} TAIL TAIL
    DP3   pfet_01v8_lvt 15  4   2 {TAIL TAIL TAIL} TAIL TAIL
    XMN1A nfet_01v8     3   16  1 {D1 VSS}         D1   VSS
    XMN1B nfet_01v8     3   16  1 {D1 VSS}         D1   VSS
    XMN2A nfet_01v8     3   16  1 {X1 VSS}         D1   VSS
    XMN2B nfet_01v8     3   16  1 {X1 VSS}         D1   VSS
    DN0   nfet_01v8     3   16  1 {VSS VSS}        VSS  VSS
    DN1   nfet_01v8     3   16  1 {VSS VSS}        VSS  VSS
    XMB   pfet_01v8_lvt 4   4   1 {BP VDD}         BP   VDD
    XMT1  pfet_01v8_lvt 4   4   1 {TAIL VDD}       BP   VDD
    XMT2  pfet_01v8_lvt 4   4   1 {TAIL VDD}       BP   VDD
    XMS   pfet_01v8_lvt 4   4   1 {S2 VDD}         BP   VDD
    XMBU  pfet_01v8     0.5 0.5 1 {BP VDD}         EN   VDD
    XMSU  pfet_01v8     0.5 0.5 1 {S2 VDD}         EN   VDD
    XMOP  pfet_01v8     2   0.5 1 {OUT VDD}        S2   VDD
    XMG   nfet_01v8     1   1   1 {BP IBIAS}       EN   VSS
    XMXD  nfet_01v8     0.5 0.5 1 {X1 VSS}         ENB  VSS
    XMC   nfet_01v8     2   4   1 {S2 VSS}         X1   VSS
    XMON  nfet_01v8     1   0.5 1 {OUT VSS}        S2   VSS
}

# Rows from the bottom up, each a list of groups from the left. The group
# after * is centred on x = 0, so the input quad (A B over B A) sits in the
# same columns in both rows, over the load mirror (A B B A). The bias sits
# on the left and the second stage and inverter on the right, so that S2
# and OUT, which swing with the comparator's full gain, run nowhere near
# BP, TAIL or the inputs.
set rows {
    {* {DN0 XMN1A XMN2A XMN2B XMN1B DN1}}
    {{XMG XMXD} * {DP0 XMP2A XMP1A DP1}}
    {{XMBU} {XMT1 XMB XMT2} * {DP2 XMP1B XMP2B DP3} {XMS} {XMC} {XMSU XMOP} {XMON}}
}

# Turn the lower half of the quad upside down, so that both halves bring
# their gates into the channel between them and INP and INN stay there.
# XMXD turns to bring X1 down beside the mirror.
set flipped {DP0 XMP2A XMP1A DP1 XMXD}

# Put the trunks of the pair's drains over the quad's dummies, clear of the
# input tracks, with X1 on the side of the second stage
set trunk_columns {D1 DP0 X1 DP1}

set ports  {VDD VSS INP INN EN ENB IBIAS OUT}
set probed {BP TAIL D1}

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

# Find a MOS cell's bounding box and terminals in its own coordinates: the
# top of each source and drain contact column from the left, the gate bar
# that joins the lower gate contacts, and the top of the guard ring's left
# column, 12 units down where first metal still runs past the via
proc cell_shapes {cell} {
    set rects [read_mag $cell.mag]
    set contacts [layer_rects $rects {^viali$}]
    set bbox {}
    foreach rect [concat {*}[dict values $rects]] {set bbox [union_box $bbox $rect]}

    set stripes {}
    foreach rect [lsort -integer -index 0 [layer_rects $rects {^[np]diffc$}]] {
        lassign [contact_span $contacts $rect] x1 y1 x2 y2
        lappend stripes [list [expr {($x1 + $x2) / 2}] $y2]
    }

    set bar {}
    foreach rect [layer_rects $rects {^polycont$}] {
        lassign $rect x1 y1 x2 y2
        if {$y1 + $y2 >= 0} continue
        lassign [contact_span $contacts $rect] u1 v1 u2 v2
        set bar [union_box $bar [list [expr {$x1 - 12}] [expr {$v1 - 6}] \
            [expr {$x2 + 12}] [expr {$v2 + 6}]]]
    }

    set left {}
    foreach rect [layer_rects $rects {subdiffcont$}] {
        lassign $rect x1 y1 x2 y2
        if {$y2 - $y1 <= $x2 - $x1} continue
        if {$left eq "" || $x1 < [lindex $left 0]} {set left $rect}
    }
    if {$stripes eq "" || $bar eq "" || $left eq ""} {
        fail "cell $cell: terminals not found"
    }
    lassign [contact_span $contacts [list [lindex $left 0] -1000000 [lindex $left 2] 1000000]] x1 y1 x2 y2
    set ring [list [expr {($x1 + $x2) / 2}] [expr {$y2 - 12}]]
    return [dict create bbox $bbox stripes $stripes bar $bar ring $ring]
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
    set supply [expr {[lsearch -exact $::supplies $net] >= 0}]
    if {$kind eq "track"} {
        return [expr {$supply ? $::supply_w : $::track_w}]
    }
    return [expr {$supply ? $::supply_trunk : $::trunk_w}]
}

# Generate one cell a size
load scratch
units internal
snap internal
set generated [dict create]
set placed [dict create]
foreach {name generator w l nf stripes gate body} $devices {
    dict set placed $name [dict create cell [generate $generator [list w $w l $l nf $nf topc 0 viagl 100]] \
        stripes $stripes gate $gate body $body flip [expr {$name in $flipped}]]
}
writeall force {*}[lsort -unique [dict values $generated]]
set shapes [dict create]
foreach cell [lsort -unique [dict values $generated]] {
    dict set shapes $cell [cell_shapes $cell]
}
report "generated [dict size $shapes] device cells for [dict size $placed] devices"

# Place the groups of each row left to right around the centre group, and
# give each cell its origin relative to the row's lower edge
set row_heights {}
foreach row $rows {
    set groups [lsearch -all -inline -not -exact $row *]
    set centre [lindex $row [expr {[lsearch -exact $row *] + 1}]]
    set x [expr {-[group_width $centre] / 2}]
    foreach group [lrange $groups 0 [lsearch -exact $groups $centre]-1] {
        incr x [expr {-[group_width $group] - $group_gap}]
    }
    set height 0
    foreach group $groups {
        foreach name $group {
            lassign [cell_box $name] x1 y1 x2 y2
            set flip [dict get $placed $name flip]
            dict set placed $name row [llength $row_heights]
            dict set placed $name dx [expr {$x - $x1}]
            dict set placed $name rise [expr {$flip ? $y2 : -$y1}]
            incr x [expr {$x2 - $x1}]
            set height [expr {max($height, $y2 - $y1)}]
        }
        incr x $group_gap
    }
    lappend row_heights $height
}
report "placed [dict size $placed] devices in [llength $rows] rows"

# List the pins with their via's lower edge relative to the row. A source,
# drain or ring pin leaves its cell through the stripe's top end, and a gate
# through its bar at the bottom; an upside-down cell swaps the two.
set pins {}
dict for {name info} $placed {
    set shape [dict get $shapes [dict get $info cell]]
    set dx [dict get $info dx]
    set rise [dict get $info rise]
    set flip [dict get $info flip]
    set row [dict get $info row]
    if {[llength [dict get $shape stripes]] != [llength [dict get $info stripes]]} {
        fail "$name has [llength [dict get $shape stripes]] stripes"
    }
    set terminals {}
    foreach stripe [dict get $shape stripes] net [dict get $info stripes] {
        lappend terminals [list stripe $net {*}$stripe]
    }
    lappend terminals [list ring [dict get $info body] {*}[dict get $shape ring]]
    foreach terminal $terminals {
        lassign $terminal kind net xc top
        set edge [expr {$flip ? $rise - $top : $rise + $top - $via1_size}]
        lappend pins [dict create name $name net $net kind $kind x [expr {$xc + $dx}] \
            via $edge up [expr {!$flip}] channel [expr {$flip ? $row : $row + 1}]]
    }
    lassign [dict get $shape bar] x1 y1 x2 y2
    set bar_low [expr {$flip ? $rise - $y2 : $rise + $y1}]
    set bar_high [expr {$flip ? $rise - $y1 : $rise + $y2}]
    lappend pins [dict create name $name net [dict get $info gate] kind gate \
        x [expr {($x1 + $x2) / 4 * 2 + $dx}] via [expr {($bar_low + $bar_high) / 2 - $via1_size / 2}] \
        up $flip channel [expr {$flip ? $row + 1 : $row}] \
        bar [list [expr {$x1 + $dx}] $bar_low [expr {$x2 + $dx}] $bar_high]]
}

# Find the nets that enter each channel from below. Their tracks go under
# the others, so only their straps can cross ones that come down.
set from_below [dict create]
foreach pin $pins {
    if {[dict get $pin up]} {
        dict set from_below [dict get $pin channel] [dict get $pin net] 1
    }
}
proc low_track {pin} {
    return [dict exists $::from_below [dict get $pin channel] [dict get $pin net]]
}

# Slide each gate via on such a net along its bar until its strap clears
# the straps of other such nets that come the other way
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
    for {set step 0} {$step < 2000} {incr step} {
        set x [expr {$start + ($step + 1) / 2 * 20 * ($step % 2 ? 1 : -1)}]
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

# Give every net that reaches more than one channel a fourth-metal trunk,
# pinned ones over their cell, the others near the middle of their pins
set net_channels [dict create]
set net_xs [dict create]
foreach pin $pins {
    set net [dict get $pin net]
    dict set net_channels $net [dict get $pin channel] 1
    dict lappend net_xs $net [dict get $pin x]
}
set wanted {}
dict for {net channel_set} $net_channels {
    set channels [lsort -integer [dict keys $channel_set]]
    if {[llength $channels] < 2} continue
    if {[dict exists $trunk_columns $net]} {
        set name [dict get $trunk_columns $net]
        lassign [cell_box $name] x1 y1 x2 y2
        set middle [expr {($x1 + $x2) / 2 + [dict get $placed $name dx]}]
        set pinned 1
    } else {
        set xs [lsort -integer [dict get $net_xs $net]]
        set middle [lindex $xs [expr {[llength $xs] / 2}]]
        set pinned 0
    }
    lappend wanted [list $net [lindex $channels 0] [lindex $channels end] \
        [expr {$middle / $trunk_step * $trunk_step}] $pinned]
}
set trunks [dict create]
set trunk_spans {}
foreach entry [lsort -decreasing -command {apply {{a b} {
        expr {[lindex $a 4] != [lindex $b 4] ? [lindex $a 4] - [lindex $b 4] :
              ([lindex $a 2] - [lindex $a 1]) - ([lindex $b 2] - [lindex $b 1])}}}} $wanted] {
    lassign $entry net lo hi middle
    set width [wire_width $net trunk]
    set x [clear_trunk $middle $width $lo $hi $trunk_spans $trunk_step $trunk_gap]
    if {$x eq ""} {fail "no room for the trunk of $net"}
    dict set trunks $net $x
    lappend trunk_spans [list $x $width $lo $hi]
}
report "placed [dict size $trunks] trunks"

# Pack each channel's nets onto third-metal tracks, left edge first, the
# nets that enter from below on the lower tracks
set channel_count [expr {[llength $rows] + 1}]
set channel_tracks {}
for {set channel 0} {$channel < $channel_count} {incr channel} {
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
    set tracks {}
    foreach low {1 0} {
        set intervals {}
        dict for {net span} $spans {
            if {[dict exists $from_below $channel $net] != $low} continue
            lassign $span lo hi
            set half [expr {[wire_width $net trunk] / 2}]
            set lo [expr {$lo - $track_reach - $half}]
            set hi [expr {max($hi + $track_reach + $half, $lo + $track_min)}]
            lappend intervals [list $net $lo $hi]
        }
        lappend tracks {*}[left_edge_tracks $intervals $segment_gap]
    }
    lappend channel_tracks $tracks
}

# Stack channels and rows from the bottom up
set track_list {}
set net_track [dict create]
set row_base {}
set y 0
for {set channel 0} {$channel < $channel_count} {incr channel} {
    if {$channel > 0} {incr y $channel_edge}
    foreach members [lindex $channel_tracks $channel] {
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
    if {$channel < [llength $rows]} {
        incr y [expr {$channel_edge - $track_gap}]
        lappend row_base $y
        incr y [lindex $row_heights $channel]
    }
}

# Work out every strap, then check that no two nets' second metal meet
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

# Place the cells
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

# Draw each pin's via, second-metal strap and landing on its track. First
# metal runs 30 nm past a via along a stripe and across a gate bar.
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

# Draw the tracks
foreach track $track_list {
    lassign $track net centre lo hi width
    rect metal3 $lo [expr {$centre - $width / 2}] $hi [expr {$centre + $width / 2}]
}
report "drew [llength $track_list] tracks"

# Draw the trunks and their vias to the tracks
dict for {net x} $trunks {
    set half [expr {[wire_width $net trunk] / 2}]
    set ys [dict values [dict get $net_track $net]]
    rect metal4 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - $half}] \
        [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$ys] + $half}]
    foreach yt $ys {via 3 $x $yt}
}
report "drew the trunks of [join [lsort [dict keys $trunks]] { }]"

# Label ports and probed nets at the left end of their lowest track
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

# Check and write
select top cell
drc style drc(full)
drc check
drc catchup
report "magic drc errors: [drc listall count total]"
save $top_cell
gds write $top_cell
select top cell
lassign [box values] x1 y1 x2 y2
report "wrote $top_cell.gds, [format %.2f [expr {($x2 - $x1) / double($unit)}]] by [format %.2f [expr {($y2 - $y1) / double($unit)}]] um"
quit -noprompt
