# iref_core layout

set layout_name core
source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Coordinates are Magic internal units of 5 nm, the kit's manufacturing grid
set unit 200
set top_cell iref_core
set supplies {VDD VSS}

# Wire sizes of this block, internal units
set metal2_space 28
set supply_w     68
set track_reach  40
set track_min    160
set segment_gap  160
set supply_trunk 120
set trunk_gap    120
set channel_edge 30
set track_gap    60

# Cells of one group abut well to well, so a group holds one generator and
# one body net. Groups keep 1.5 um apart.
set group_gap    300

# VDD guards on metal3 above and below every track of a net that follows
# the supply, and on metal4 beside its trunk. Magic books a wire's fringe to
# the substrate unless a neighbour on the same layer takes it, and a fringe
# to VSS on these nets draws supply ripple into node A through M7 and M8.
set guarded {B D7 D8 D8S G ITRIM X TAIL KN}
set guard_gap   60
set guard_reach 200

# VSS guards in the same way beside node A's tracks and trunk, so that the
# gate line's wiring sees ground on every side and not the supply or the
# nets that follow it
set shielded {A}

# Devices: generator, finger width, length, fingers, nets as drain, gate and
# source, and body net. Fingers alternate source and drain from the left.
# The resistor array lists the top and bottom net of each segment from the
# left instead. Dummies have every terminal on their body.
set devices {
    XM7_0   pfet_01v8_lvt 20   20   1  {D7 D7 VDD}      VDD
    XM7_1   pfet_01v8_lvt 20   20   1  {D7 D7 VDD}      VDD
    XM8_0   pfet_01v8_lvt 20   20   1  {D8 D7 VDD}      VDD
    XM8_1   pfet_01v8_lvt 20   20   1  {D8 D7 VDD}      VDD
    XM7C_0  pfet_01v8_lvt 12.5 1    4  {B G D7}         D7
    XM7C_1  pfet_01v8_lvt 12.5 1    4  {B G D7}         D7
    XM8C_0  pfet_01v8_lvt 10   1    4  {A G D8}         D8
    XM8C_1  pfet_01v8_lvt 10   1    4  {A G D8}         D8

    DM5_0   nfet_01v8     16   8    1  {VSS VSS VSS}    VSS
    DM5_1   nfet_01v8     16   8    1  {VSS VSS VSS}    VSS
    XM5_0   nfet_01v8     16   8    1  {X5 A R}         VSS
    XM5_1   nfet_01v8     16   8    1  {X5 A R}         VSS
    XM5_2   nfet_01v8     16   8    1  {X5 A R}         VSS
    XM5_3   nfet_01v8     16   8    1  {X5 A R}         VSS
    XM5_4   nfet_01v8     16   8    1  {X5 A R}         VSS
    XM5_5   nfet_01v8     16   8    1  {X5 A R}         VSS
    XM5_6   nfet_01v8     16   8    1  {X5 A R}         VSS
    XM5_7   nfet_01v8     16   8    1  {X5 A R}         VSS
    XM6     nfet_01v8     16   8    1  {X6 A VSS}       VSS
    XM5C_0  nfet_01v8_lvt 16   1    1  {B A X5}         VSS
    XM5C_1  nfet_01v8_lvt 16   1    1  {B A X5}         VSS
    XM5C_2  nfet_01v8_lvt 16   1    1  {B A X5}         VSS
    XM5C_3  nfet_01v8_lvt 16   1    1  {B A X5}         VSS
    XM5C_4  nfet_01v8_lvt 16   1    1  {B A X5}         VSS
    XM5C_5  nfet_01v8_lvt 16   1    1  {B A X5}         VSS
    XM5C_6  nfet_01v8_lvt 16   1    1  {B A X5}         VSS
    XM5C_7  nfet_01v8_lvt 16   1    1  {B A X5}         VSS
    XM6C    nfet_01v8_lvt 16   1    1  {A A X6}         VSS

    XR      res_high_po_0p35 0.35 26.8 15 {
        {VSS VSS} {VSS VSS} {VSS VSS} {A R9_1} {R9_2 R9_1} {R9_2 R9_3}
        {R R1_1} {R9_4 R9_3} {VSS R1_1} {R9_4 R9_5} {R9_6 R9_5} {R9_6 S9}
        {VSS VSS} {VSS VSS} {VSS VSS}
    } VSS

    XMA1_0  pfet_01v8_lvt 10   2    2  {NA D7 TAIL}     TAIL
    XMA1_1  pfet_01v8_lvt 10   2    2  {NA D7 TAIL}     TAIL
    XMA2_0  pfet_01v8_lvt 10   2    2  {G D8S TAIL}     TAIL
    XMA2_1  pfet_01v8_lvt 10   2    2  {G D8S TAIL}     TAIL
    XMA3    nfet_01v8_lvt 4    8    1  {NA NA VSS}      VSS
    XMA4    nfet_01v8_lvt 4    8    1  {G NA VSS}       VSS
    XMA5    pfet_01v8_lvt 5    20   1  {TAIL D7 VDD}    VDD
    XCPM    pfet_01v8_lvt 12   12   1  {VDD G VDD}      VDD
    XCNM    nfet_01v8_lvt 20   20   1  {VSS A VSS}      VSS

    XMO1    nfet_01v8     16   8    1  {XO1 A VSS}      VSS
    XMO2    nfet_01v8     16   8    1  {XO2 A VSS}      VSS
    XMO1C   nfet_01v8_lvt 32   4    2  {ITRIM A XO1}    VSS
    XMO2C   nfet_01v8_lvt 16   1    1  {ICMP A XO2}     VSS

    XM9     pfet_01v8_lvt 9    1    19 {D9 T S9}        T
    XM12_0  pfet_01v8_lvt 8    1    1  {TM T A}         T
    XM12_1  pfet_01v8_lvt 8    1    1  {T T TM}         T
    XM10    nfet_01v8_lvt 10   1    2  {D9 D9 E}        VSS
    XM11    nfet_01v8     9.3  4    2  {E D9 VSS}       VSS
    XM13_00 nfet_01v8     8.64 2    1  {T Q T0A}        VSS
    XM13_01 nfet_01v8     8.64 2    1  {T0A Q T0B}      VSS
    XM13_02 nfet_01v8     8.64 2    1  {T0B Q T0C}      VSS
    XM13_03 nfet_01v8     8.64 2    1  {T0C Q VSS}      VSS
    XM13_10 nfet_01v8     8.64 2    1  {T Q T1A}        VSS
    XM13_11 nfet_01v8     8.64 2    1  {T1A Q T1B}      VSS
    XM13_12 nfet_01v8     8.64 2    1  {T1B Q T1C}      VSS
    XM13_13 nfet_01v8     8.64 2    1  {T1C Q VSS}      VSS
    XM14_00 nfet_01v8_lvt 3.1  4    1  {Q Q Q0A}        VSS
    XM14_01 nfet_01v8_lvt 3.1  4    1  {Q0A Q Q0B}      VSS
    XM14_02 nfet_01v8_lvt 3.1  4    1  {Q0B Q Q0C}      VSS
    XM14_03 nfet_01v8_lvt 3.1  4    1  {Q0C Q VSS}      VSS
    XM14_10 nfet_01v8_lvt 3.1  4    1  {Q Q Q1A}        VSS
    XM14_11 nfet_01v8_lvt 3.1  4    1  {Q1A Q Q1B}      VSS
    XM14_12 nfet_01v8_lvt 3.1  4    1  {Q1B Q Q1C}      VSS
    XM14_13 nfet_01v8_lvt 3.1  4    1  {Q1C Q VSS}      VSS
    XM14_20 nfet_01v8_lvt 3.1  4    1  {Q Q Q2A}        VSS
    XM14_21 nfet_01v8_lvt 3.1  4    1  {Q2A Q Q2B}      VSS
    XM14_22 nfet_01v8_lvt 3.1  4    1  {Q2B Q Q2C}      VSS
    XM14_23 nfet_01v8_lvt 3.1  4    1  {Q2C Q VSS}      VSS
    XM14_30 nfet_01v8_lvt 3.1  4    1  {Q Q Q3A}        VSS
    XM14_31 nfet_01v8_lvt 3.1  4    1  {Q3A Q Q3B}      VSS
    XM14_32 nfet_01v8_lvt 3.1  4    1  {Q3B Q Q3C}      VSS
    XM14_33 nfet_01v8_lvt 3.1  4    1  {Q3C Q VSS}      VSS
    XM15_0  pfet_01v8_lvt 10   20   1  {QM D7 VDD}      VDD
    XM15_1  pfet_01v8_lvt 10   20   1  {Q D7 QM}        VDD

    XMS1    pfet_01v8_lvt 5    20   1  {X D7 VDD}       VDD
    XMSP    pfet_01v8_lvt 5    20   1  {Z D7 VDD}       VDD
    XMS2    nfet_01v8     2    16   1  {X A VSS}        VSS
    XMSD    nfet_01v8     6    8    1  {Z A VSS}        VSS
    XMSZ    nfet_01v8     0.42 1    1  {X Z VSS}        VSS
    XCX     nfet_01v8     4    4    1  {VSS X VSS}      VSS
    XMS3    pfet_01v8_lvt 0.42 1    1  {Y X VDD}        VDD
    XMSY    pfet_01v8_lvt 0.42 6    1  {Y D7 VDD}       VDD
    XMSWP   pfet_01v8_lvt 0.42 1    1  {YN Y VDD}       VDD
    XMS4    nfet_01v8     0.42 4    1  {Y X YS}         VSS
    XMSS    nfet_01v8     0.42 4    1  {YS YS VSS}      VSS
    XMSB    nfet_01v8     0.42 1    1  {YS YN VSS}      VSS
    XMSWN   nfet_01v8     0.42 1    1  {YN Y VSS}       VSS
    XMS5    nfet_01v8     0.42 8    1  {STBYB Y A}      VSS
    XMS6    nfet_01v8     0.42 1    1  {G Y STBY}       VSS
    XMQX    nfet_01v8     0.42 1    1  {X STBY VSS}     VSS
    XMQA    nfet_01v8     0.42 2    1  {A STBY VSS}     VSS
    XMQD8   nfet_01v8     0.42 2    1  {D8 STBY VSS}    VSS
    XMQD    pfet_01v8     0.42 1    1  {D7 STBYB VDD}   VDD
    XMQG    pfet_01v8     0.42 1    1  {G STBYB VDD}    VDD
    XMQT    pfet_01v8     0.42 1    1  {ITRIM STBYB VDD} VDD
    XMQK    pfet_01v8     0.42 1    1  {KN STBYB VDD}   VDD

    XMD_0   pfet_01v8     8    6    1  {KN ITRIM VDD}   VDD
    XMD_1   pfet_01v8     8    6    1  {KN ITRIM VDD}   VDD
    XMD_2   pfet_01v8     8    6    1  {KN ITRIM VDD}   VDD
    XMD_3   pfet_01v8     8    6    1  {KN ITRIM VDD}   VDD
    XMD_4   pfet_01v8     8    6    1  {KN ITRIM VDD}   VDD
    XMD_5   pfet_01v8     8    6    1  {KN ITRIM VDD}   VDD
    XMD_6   pfet_01v8     8    6    1  {KN ITRIM VDD}   VDD
    XMD_7   pfet_01v8     8    6    1  {KN ITRIM VDD}   VDD
    XMKS_0  nfet_01v8     2    20   1  {KN A KS1}       VSS
    XMKS_1  nfet_01v8     2    20   1  {KS1 A KS2}      VSS
    XMKS_2  nfet_01v8     2    20   1  {KS2 A KS3}      VSS
    XMKS_3  nfet_01v8     2    20   1  {KS3 A VSS}      VSS
    XMKP    pfet_01v8     0.42 1    1  {KG KN VDD}      VDD
    XMKN    nfet_01v8     0.42 1    1  {KG KN VSS}      VSS
    XMK     nfet_01v8     0.42 4    1  {ITRIM KG VSS}   VSS
}

# Short first-metal columns on the cascodes that node A drives or feeds.
# A full column beside the gate couples A to B, D8, G and ITRIM, and the
# drains carry too little current to need it.
set contact_options {
    XM5C_* {viadrn 20 viasrc 20}
    XM8C_* {viadrn 20 viasrc 20}
    XMO1C  {viadrn 20 viasrc 20}
}

# Rows from the bottom up, each a list of groups from the left. The group
# after * is centred on x = 0, the axis of both arms; a row without * is
# centred as a whole. A group after @X starts X um right of the axis, so
# the halves of A1's quad stand in the same columns in both rows. The
# resistor array shares the bottom row only with the other tall cells,
# CNM and MO1C, because no strap comes down onto its upper heads there.
set rows {
    {{XCNM} {XR} {XMO1C}}
    {{XM9 XM12_0 XM12_1} {XM15_0 XM15_1} {XM13_00 XM13_01 XM13_02 XM13_03 XM13_10 XM13_11 XM13_12 XM13_13 XM11} {XM10}}
    {{XM14_00 XM14_01 XM14_02 XM14_03 XM14_10 XM14_11 XM14_12 XM14_13
      XM14_20 XM14_21 XM14_22 XM14_23 XM14_30 XM14_31 XM14_32 XM14_33}}
    {{XMO1} * {DM5_0 XM5_0 XM5_1 XM5_2 XM5_3 XM6 XM5_4 XM5_5 XM5_6 XM5_7 DM5_1} {XMO2}}
    {{XMKS_0 XMKS_1} {XMO2C} * {XM5C_0 XM5C_1 XM5C_2 XM5C_3 XM6C XM5C_4 XM5C_5 XM5C_6 XM5C_7}
     {XMKS_2 XMKS_3}}
    {{XMA5} {XMA3 XMA4} {XM7C_0} * {XM8C_0 XM8C_1} {XM7C_1} @46 {XMA1_0 XMA2_0}}
    {{XCPM} * {XM7_0 XM8_0 XM8_1 XM7_1} @46 {XMA2_1 XMA1_1}}
    {{XMD_0 XMD_1 XMD_2 XMD_3 XMD_4 XMD_5 XMD_6 XMD_7 XMQD XMQG XMQT XMQK XMKP} {XMS1 XMSP XMS3 XMSY XMSWP}}
    {{XMS2 XMSD XMSZ XMS4 XMSS XMSB XCX XMSWN XMS5 XMS6 XMQX XMQA XMQD8 XMKN XMK}}
}

# Turn the lower half of the quad upside down, so that both halves bring
# their gates into the channel between them
set flipped {XMA1_0 XMA2_0 XMSB}

# Trunks on metal4 of the nets that reach more than one channel, each over
# a device or at an edge of the block
set trunks_wanted {
    VSS   left
    VDD   right
    A     XM6
    B     XM5C_3
    G     XM8C_0
    D7    XM7_0
    D8    XM8_1
    X5    XM5C_5
    X6    XM6C
    R     XR
    S9    XR
    T     XM12_1
    TM    XM12_0
    D9    XM10
    Q     XM13_10
    TAIL  XMA2_1
    NA    XMA3
    ITRIM XMO1C
    XO1   XMO1
    XO2   XMO2
    X     XMS2
    KN    XMKS_0
    STBY  XMQX
    STBYB XMQD
    Y     XMS6
    Z     XMSD
    YS    XMSS
    YN    XMSB
    KG    XMKN
}

set ports  {VDD VSS ITRIM ICMP D8 D8S STBY STBYB}
set probed {A B G D7 T S9 D9 X Y TAIL R NA KN}

# Find a generated cell's bounding box and terminals in its own
# coordinates: the guard ring's left column 12 units below its top, and
# either the top of each source and drain contact column and the gate bar
# that joins the lower gate contacts, or each resistor head
proc cell_shapes {cell} {
    set rects [read_mag $cell.mag]
    set contacts [layer_rects $rects {^viali$}]
    set bbox {}
    foreach rect [concat {*}[dict values $rects]] {set bbox [union_box $bbox $rect]}
    set shape [dict create bbox $bbox]

    set ring [ring_top $rects $contacts]
    if {$ring eq ""} {fail "cell $cell: no guard ring"}
    dict set shape ring $ring

    if {[string match *res_* $cell]} {
        set tops {}
        set bottoms {}
        foreach rect [lsort -integer -index 0 [layer_rects $rects {^xpolycontact$}]] {
            lassign $rect x1 y1 x2 y2
            lassign [contact_span $contacts $rect] u1 v1 u2 v2
            set xc [expr {($u1 + $u2) / 2}]
            if {$y1 + $y2 > 0} {lappend tops [list $xc $v2]} else {lappend bottoms [list $xc $v1]}
        }
        dict set shape tops $tops
        dict set shape bottoms $bottoms
        return $shape
    }

    set stripes [stripe_tops $rects $contacts]
    set bar [gate_bar $rects $contacts]
    if {$stripes eq "" || $bar eq ""} {fail "cell $cell: terminals not found"}
    dict set shape stripes $stripes
    dict set shape bar $bar
    return $shape
}

proc guard_supply {net} {
    if {$net in $::guarded} {return VDD}
    if {$net in $::shielded} {return VSS}
    return ""
}

proc trunk_width {net} {
    set width [wire_width $net trunk]
    if {[guard_supply $net] ne ""} {set width [expr {3 * $width + 2 * $::guard_gap}]}
    return $width
}

# Generate one cell a size
open_scratch
foreach {name generator w l nf nets body} $devices {
    if {[string match res_* $generator]} {
        set params [list l $l nx $nf viagl 100]
    } else {
        set params [list w $w l $l nf $nf topc 0 viagl 100]
        foreach {pattern extra} $contact_options {
            if {[string match $pattern $name]} {lappend params {*}$extra}
        }
    }
    dict set placed $name [dict create cell [generate $generator $params] generator $generator \
        nf $nf nets $nets body $body flip [expr {$name in $flipped}]]
}
measure_cells cell_shapes

# Check that each device sits in one row and that a group shares one well
set seen [dict create]
foreach row $rows {
    foreach group $row {
        if {$group eq "*" || [string match @* $group]} continue
        set kind {}
        foreach name $group {
            if {![dict exists $placed $name]} {fail "$name is in a row but not in the device table"}
            if {[dict exists $seen $name]} {fail "$name is in two rows"}
            dict set seen $name 1
            set this [list [dict get $placed $name generator] [dict get $placed $name body]]
            if {$kind ne "" && $this ne $kind} {fail "group of $name mixes wells or implants"}
            set kind $this
        }
    }
}
dict for {name info} $placed {
    if {![dict exists $seen $name]} {fail "$name is in no row"}
}

# Place the groups of each row left to right around the centre group, and
# give each cell its origin relative to the row's lower edge
set row_heights {}
foreach row $rows {
    set groups {}
    set starts [dict create]
    set centre ""
    set mark ""
    foreach item $row {
        if {$item eq "*" || [string match @* $item]} {
            set mark $item
            continue
        }
        lappend groups $item
        if {$mark eq "*"} {set centre $item}
        if {[string match @* $mark]} {
            dict set starts [expr {[llength $groups] - 1}] [expr {int([string range $mark 1 end] * $unit)}]
        }
        set mark ""
    }
    if {$centre eq ""} {
        set total [expr {([llength $groups] - 1) * $group_gap}]
        foreach group $groups {incr total [group_width $group]}
        set x [expr {-$total / 2}]
    } else {
        set x [expr {-[group_width $centre] / 2}]
        foreach group [lrange $groups 0 [lsearch -exact $groups $centre]-1] {
            incr x [expr {-[group_width $group] - $group_gap}]
        }
    }
    set height 0
    set index 0
    foreach group $groups {
        if {[dict exists $starts $index]} {
            set start [dict get $starts $index]
            if {$start < $x} {fail "group of [lindex $group 0] cannot start at $start"}
            set x $start
        }
        lassign [place_group $group $x [llength $row_heights]] x group_height
        set height [expr {max($height, $group_height)}]
        incr x $group_gap
        incr index
    }
    lappend row_heights $height
}
report "placed [dict size $placed] devices in [llength $rows] rows"

# Find the block's left and right edges
set block_left 0
set block_right 0
dict for {name info} $placed {
    lassign [cell_box $name] x1 y1 x2 y2
    set block_left [expr {min($block_left, $x1 + [dict get $info dx])}]
    set block_right [expr {max($block_right, $x2 + [dict get $info dx])}]
}

# List the pins with their via's lower edge relative to the row. A source,
# drain, ring or upper resistor head leaves its cell upwards, and a gate or
# lower head downwards; an upside-down cell swaps the two. Fingers right of
# the axis take their nets in mirror order.
set pins {}
dict for {name info} $placed {
    set shape [dict get $shapes [dict get $info cell]]
    set dx [dict get $info dx]
    set rise [dict get $info rise]
    set flip [dict get $info flip]
    set row [dict get $info row]
    set terminals {}
    if {[dict exists $shape tops]} {
        foreach head [dict get $shape tops] nets [dict get $info nets] {
            lappend terminals [list stripe [lindex $nets 0] {*}$head]
        }
        foreach head [dict get $shape bottoms] nets [dict get $info nets] {
            lassign $head xc bottom
            lappend pins [dict create name $name net [lindex $nets 1] kind head x [expr {$xc + $dx}] \
                via [expr {$rise + $bottom}] up 0 channel $row]
        }
    } else {
        lassign [dict get $info nets] drain gate source
        set stripes [dict get $shape stripes]
        if {[llength $stripes] != [dict get $info nf] + 1} {
            fail "$name has [llength $stripes] stripes"
        }
        lassign [cell_box $name] x1 y1 x2 y2
        set mirror [expr {$x1 + $x2 + 2 * $dx > 0}]
        set index 0
        foreach stripe $stripes {
            set net [expr {($index + $mirror * [dict get $info nf]) % 2 ? $drain : $source}]
            lappend terminals [list stripe $net {*}$stripe]
            incr index
        }
    }
    lappend terminals [list ring [dict get $info body] {*}[dict get $shape ring]]
    lappend pins {*}[terminal_pins $name $terminals]
    if {[dict exists $shape bar]} {
        lappend pins [gate_pin $name $gate [dict get $shape bar]]
    }
}

# Find the nets that enter each channel from below, and slide each gate
# via on such a net clear of the straps that come the other way
set from_below [nets_from_below $pins]
set pins [slide_gate_vias $pins 2 10000]

# Place the trunks of the wire list, the edge ones first, then the longest
set net_channels [dict create]
foreach pin $pins {
    dict set net_channels [dict get $pin net] [dict get $pin channel] 1
}
set wanted {}
set missing {}
dict for {net channel_set} $net_channels {
    if {[dict size $channel_set] > 1 && ![dict exists $trunks_wanted $net]} {lappend missing $net}
}
if {$missing ne ""} {fail "no trunk in the wire list for [join $missing {, }]"}
dict for {net channel_set} $net_channels {
    set channels [lsort -integer [dict keys $channel_set]]
    if {[llength $channels] < 2} continue
    set anchor [dict get $trunks_wanted $net]
    set half [expr {[trunk_width $net] / 2}]
    switch $anchor {
        left    {set middle [expr {$block_left + $half}]; set rank 2}
        right   {set middle [expr {$block_right - $half}]; set rank 2}
        default {
            lassign [cell_box $anchor] x1 y1 x2 y2
            set middle [expr {($x1 + $x2) / 2 + [dict get $placed $anchor dx]}]
            set rank 1
        }
    }
    lappend wanted [list $net [lindex $channels 0] [lindex $channels end] \
        [expr {$middle / $trunk_step * $trunk_step}] $rank]
}
set trunks [place_trunks $wanted trunk_width]

# Pack each channel's nets onto third-metal tracks, left edge first, the
# nets that enter from below on the lower tracks. Within each half the
# tracks of VDD and of the guarded nets go next to the middle and node A's
# to the outside, so that A runs as far from the supply as it can.
proc away_from_supply {low a b} {
    set a_first [expr {"A" in [lmap interval $a {lindex $interval 0}]}]
    set b_first [expr {"A" in [lmap interval $b {lindex $interval 0}]}]
    return [expr {$low ? $b_first - $a_first : $a_first - $b_first}]
}
set channel_count [expr {[llength $rows] + 1}]
set channel_tracks {}
for {set channel 0} {$channel < $channel_count} {incr channel} {
    set spans [channel_spans $pins $channel $trunks]
    set tracks {}
    foreach {low side} {1 quiet 1 supply 0 supply 0 quiet} {
        set intervals {}
        dict for {net span} $spans {
            if {[dict exists $from_below $channel $net] != $low} continue
            if {($net in $guarded || $net eq "VDD") != ($side eq "supply")} continue
            lappend intervals [track_interval $net $span]
        }
        set packed [left_edge_tracks $intervals $segment_gap]
        if {$side eq "quiet"} {
            set packed [lsort -command [list away_from_supply $low] $packed]
        }
        lappend tracks {*}$packed
    }
    lappend channel_tracks $tracks
}

# Stack channels and rows from the bottom up, with a guard track of the
# net's supply below and above every track that carries a guarded net
set track_list {}
set guard_list {}
set net_track [dict create]
set row_base {}
set y 0
proc join_span {a b} {
    if {$a eq ""} {return $b}
    return [list [expr {min([lindex $a 0], [lindex $b 0])}] [expr {max([lindex $a 1], [lindex $b 1])}]]
}

# Find the guard supply and the span of a track's guarded segments
proc track_need {members} {
    set supply ""
    set span {}
    foreach interval $members {
        lassign $interval net lo hi
        set wanted [guard_supply $net]
        if {$wanted eq ""} continue
        if {$supply ne "" && $wanted ne $supply} {fail "one track holds nets guarded by VDD and by VSS"}
        set supply $wanted
        set span [join_span $span [list $lo $hi]]
    }
    return [list $supply $span]
}

# A supply segment that spans a guarded track's whole span guards it
proc covers {members supply span} {
    foreach interval $members {
        lassign $interval net lo hi
        if {$net eq $supply && $lo <= [lindex $span 0] && $hi >= [lindex $span 1]} {return 1}
    }
    return 0
}

# Stretch a track's supply segment over a span, when no other net's segment
# on that track is in the way, and return the track or ""
proc stretch_supply {members supply span} {
    set at [lsearch -index 0 $members $supply]
    if {$at < 0} {return ""}
    lassign [lindex $members $at] net lo hi
    set lo [expr {min($lo, [lindex $span 0] - $::guard_reach)}]
    set hi [expr {max($hi, [lindex $span 1] + $::guard_reach)}]
    foreach interval $members {
        lassign $interval other other_lo other_hi
        if {$other ne $supply && $other_lo < $hi + $::segment_gap && $lo < $other_hi + $::segment_gap} {return ""}
    }
    return [lreplace $members $at $at [list $supply $lo $hi]]
}

proc add_guard {supply span} {
    global y track_w track_gap guard_list guard_reach
    lappend guard_list [list $supply [expr {$y + $track_w / 2}] \
        [expr {[lindex $span 0] - $guard_reach}] [expr {[lindex $span 1] + $guard_reach}]]
    incr y [expr {$track_w + $track_gap}]
}

for {set channel 0} {$channel < $channel_count} {incr channel} {
    if {$channel > 0} {incr y $channel_edge}
    set items [lindex $channel_tracks $channel]

    # Stretch the supply tracks next to guarded tracks over them
    for {set index 0} {$index < [llength $items]} {incr index} {
        lassign [track_need [lindex $items $index]] supply span
        if {$supply eq ""} continue
        foreach side {-1 1} {
            set other [expr {$index + $side}]
            if {$other < 0 || $other >= [llength $items]} continue
            set members [stretch_supply [lindex $items $other] $supply $span]
            if {$members ne ""} {lset items $other $members}
        }
    }

    # Lay the tracks, adding the guards that a neighbour does not provide
    set guarded_below ""
    for {set index 0} {$index < [llength $items]} {incr index} {
        set members [lindex $items $index]
        set below [expr {$index > 0 ? [lindex $items $index-1] : {}}]
        set above [lindex $items $index+1]
        lassign [track_need $members] supply span
        if {$supply ne "" && $guarded_below ne $supply && ![covers $below $supply $span]} {
            add_guard $supply $span
        }
        lay_track $channel $members
        set guarded_below ""
        if {$supply ne "" && ![covers $above $supply $span]} {
            lassign [track_need $above] supply_above span_above
            if {$supply_above eq $supply} {
                set span [join_span $span $span_above]
                set guarded_below $supply
            }
            add_guard $supply $span
        }
    }
    lay_row $channel
}

set previous 0
foreach base $row_base height $row_heights {
    report "row at [expr {$base / $unit}] um, [expr {$height / $unit}] um high, channel below [expr {($base - $previous) / $unit}] um"
    set previous [expr {$base + $height}]
}

# Place the cells and draw the wiring
draw_wiring $top_cell $pins $row_base $net_track $track_list $trunks

# Draw the guard tracks on to their supply's trunk, and a guard wire on
# each side of every guarded trunk, tied to each track of that supply that
# it crosses
set guard_wires 0
foreach supply $supplies {
    set supply_x [dict get $trunks $supply]
    set supply_half [expr {$supply_trunk / 2}]
    set supply_ys [dict values [dict get $net_track $supply]]
    set supply_tracks {}
    foreach guard $guard_list {
        lassign $guard net centre lo hi
        if {$net ne $supply} continue
        rect metal3 [expr {min($lo, $supply_x - $supply_half)}] [expr {$centre - $track_w / 2}] \
            [expr {max($hi, $supply_x + $supply_half)}] [expr {$centre + $track_w / 2}]
        via 3 $supply_x $centre
        lappend supply_ys $centre
        lappend supply_tracks [list $centre $lo $hi]
    }
    rect metal4 [expr {$supply_x - $supply_half}] [expr {[tcl::mathfunc::min {*}$supply_ys] - $supply_half}] \
        [expr {$supply_x + $supply_half}] [expr {[tcl::mathfunc::max {*}$supply_ys] + $supply_half}]
    foreach track $track_list {
        if {[lindex $track 0] eq $supply} {lappend supply_tracks [lrange $track 1 3]}
    }
    dict for {net x} $trunks {
        if {[guard_supply $net] ne $supply} continue
        set ys [dict values [dict get $net_track $net]]
        set lo [expr {[tcl::mathfunc::min {*}$ys] - $guard_reach}]
        set hi [expr {[tcl::mathfunc::max {*}$ys] + $guard_reach}]
        foreach side {-1 1} {
            set guard_x [expr {$x + $side * ($trunk_w + $guard_gap)}]

            # Break a VDD guard wire where it crosses a shielded track, so
            # that node A does not couple to the supply through the crossing
            set pieces [list [list $lo $hi]]
            if {$supply eq "VDD"} {
                foreach track $track_list {
                    lassign $track other centre track_lo track_hi
                    if {$other ni $shielded || $guard_x + $trunk_w < $track_lo || \
                        $guard_x - $trunk_w > $track_hi} continue
                    set cut_lo [expr {$centre - $track_w - $track_gap / 2}]
                    set cut_hi [expr {$centre + $track_w + $track_gap / 2}]
                    set kept {}
                    foreach piece $pieces {
                        lassign $piece piece_lo piece_hi
                        if {$cut_hi <= $piece_lo || $cut_lo >= $piece_hi} {
                            lappend kept $piece
                            continue
                        }
                        if {$cut_lo > $piece_lo} {lappend kept [list $piece_lo $cut_lo]}
                        if {$cut_hi < $piece_hi} {lappend kept [list $cut_hi $piece_hi]}
                    }
                    set pieces $kept
                }
            }

            # Draw each piece that reaches a track of its supply
            foreach piece $pieces {
                lassign $piece piece_lo piece_hi
                set ties {}
                foreach track $supply_tracks {
                    lassign $track centre track_lo track_hi
                    if {$centre - 40 > $piece_lo && $centre + 40 < $piece_hi && \
                        $guard_x - 40 > $track_lo && $guard_x + 40 < $track_hi} {
                        lappend ties $centre
                    }
                }
                if {$ties eq ""} {
                    if {$supply ne "VDD"} {fail "guard wire of $net crosses no $supply track"}
                    continue
                }
                rect metal4 [expr {$guard_x - $trunk_w / 2}] $piece_lo [expr {$guard_x + $trunk_w / 2}] $piece_hi
                foreach centre $ties {via 3 $guard_x $centre}
                incr guard_wires
            }
        }
    }
}
report "drew [llength $guard_list] guard tracks and $guard_wires guard wires"

# Label ports and probed nets at the left end of their lowest track
label_nets $track_list $ports $probed

# Write, then check. The full DRC style leaves Magic's GDS output style at
# one that drops the resistors' RPM implant, so the GDS is written first.
save $top_cell
gds write $top_cell
select top cell
drc style drc(full)
drc check
drc catchup
report "magic drc errors: [drc listall count total]"
select top cell
lassign [box values] x1 y1 x2 y2
report "wrote $top_cell.gds, [format %.2f [expr {($x2 - $x1) / double($unit)}]] by\
    [format %.2f [expr {($y2 - $y1) / double($unit)}]] um,\
    [format %.0f [expr {($x2 - $x1) * ($y2 - $y1) / double($unit * $unit)}]] um2"
quit -noprompt
