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

# Find a MOS cell's bounding box and terminals in its own coordinates: the
# top of each source and drain contact column from the left, the gate bar
# that joins the lower gate contacts, and the top of the guard ring's left
# column, 12 units down where first metal still runs past the via
proc cell_shapes {cell} {
    set rects [read_mag $cell.mag]
    set contacts [layer_rects $rects {^viali$}]
    set bbox {}
    foreach rect [concat {*}[dict values $rects]] {set bbox [union_box $bbox $rect]}

    set stripes [stripe_tops $rects $contacts]
    set bar [gate_bar $rects $contacts]
    set ring [ring_top $rects $contacts]
    if {$stripes eq "" || $bar eq "" || $ring eq ""} {
        fail "cell $cell: terminals not found"
    }
    return [dict create bbox $bbox stripes $stripes bar $bar ring $ring]
}

# Trunks of this block carry no guards
proc trunk_width {net} {
    return [wire_width $net trunk]
}

# Generate one cell a size
open_scratch
foreach {name generator w l nf stripes gate body} $devices {
    dict set placed $name [dict create cell [generate $generator [list w $w l $l nf $nf topc 0 viagl 100]] \
        stripes $stripes gate $gate body $body flip [expr {$name in $flipped}]]
}
measure_cells cell_shapes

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
        lassign [place_group $group $x [llength $row_heights]] x group_height
        set height [expr {max($height, $group_height)}]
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
    if {[llength [dict get $shape stripes]] != [llength [dict get $info stripes]]} {
        fail "$name has [llength [dict get $shape stripes]] stripes"
    }
    set terminals {}
    foreach stripe [dict get $shape stripes] net [dict get $info stripes] {
        lappend terminals [list stripe $net {*}$stripe]
    }
    lappend terminals [list ring [dict get $info body] {*}[dict get $shape ring]]
    lappend pins {*}[terminal_pins $name $terminals]
    lappend pins [gate_pin $name [dict get $info gate] [dict get $shape bar]]
}

# Find the nets that enter each channel from below, and slide each gate
# via on such a net clear of the straps that come the other way
set from_below [nets_from_below $pins]
set pins [slide_gate_vias $pins 20 2000]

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
set trunks [place_trunks $wanted trunk_width]

# Pack each channel's nets onto third-metal tracks, left edge first, the
# nets that enter from below on the lower tracks
set channel_count [expr {[llength $rows] + 1}]
set channel_tracks {}
for {set channel 0} {$channel < $channel_count} {incr channel} {
    set spans [channel_spans $pins $channel $trunks]
    set tracks {}
    foreach low {1 0} {
        set intervals {}
        dict for {net span} $spans {
            if {[dict exists $from_below $channel $net] != $low} continue
            lappend intervals [track_interval $net $span]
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
        lay_track $channel $members
    }
    lay_row $channel
}

# Place the cells and draw the wiring
draw_wiring $top_cell $pins $row_base $net_track $track_list $trunks

# Label ports and probed nets at the left end of their lowest track
label_nets $track_list $ports $probed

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
