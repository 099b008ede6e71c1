# Trim mirror unit placement

# Reverse the low five bits
proc bitrev5 {x} {
    set r 0
    for {set i 0} {$i < 5} {incr i} {
        set r [expr {($r << 1) | (($x >> $i) & 1)}]
    }
    return $r
}

# Place legs on an 8 x 8 array in common centroid
#
# Each slot in rows 0 to 3 pairs with its point mirror, so every leg is
# centred. Pairs are ranked by distance from the centre and the rank is
# bit-reversed, so that the small legs sit in the middle and the large
# legs spread over the whole array. The pair of rank 0 holds the LSB
# unit and the dummy. Slot numbers run row by row from row 0.
proc place_array {} {
    set slots {}
    for {set row 0} {$row < 4} {incr row} {
        for {set col 0} {$col < 8} {incr col} {
            set dr [expr {$row - 3.5}]
            set dc [expr {$col - 3.5}]
            lappend slots [list [expr {$dr * $dr + $dc * $dc}] [expr {$row * 8 + $col}]]
        }
    }
    set slots [lsort -real -index 0 [lsort -integer -index 1 $slots]]
    set leg_of [dict create]
    set rank 0
    foreach item $slots {
        set slot [lindex $item 1]
        set mirror [expr {63 - $slot}]
        set code [bitrev5 $rank]
        if {$code == 0} {
            dict set leg_of $slot 0
            dict set leg_of $mirror dummy
        } else {
            set zeros 0
            while {(($code >> $zeros) & 1) == 0} { incr zeros }
            set leg [expr {5 - $zeros}]
            dict set leg_of $slot $leg
            dict set leg_of $mirror $leg
        }
        incr rank
    }
    return $leg_of
}

# Place the half leg in the ring around the array
#
# The ring is the outer frame of a 10 x 10 grid whose inner 8 x 8 is the
# array. The two series units sit at both ends of grid row 4, mirrored
# about the array's vertical axis, so the upper unit is on the left.
proc half_leg_places {} {
    return {XMH0 {4 0} XMH1 {4 9}}
}

# Interleave the reference diode and the base leg over their rows
#
# Every row holds 29 units between a dummy at each end: 16 reference and
# 13 base units, or 17 and 12 in one row, so that 129 and 103 come out.
# Each row is mirrored about its middle unit, and each half spreads its
# 6 base units evenly among 14 places. The phase of the spread moves from
# row to row, so the base units do not line up in columns. A phase of 4/7
# or more starts the half with a base unit, which only the row with a
# reference unit in the middle takes. Returns one list a row of "dummy",
# "ref" or "base", from the left.
proc reference_rows {} {
    set rows {}
    set long_row 3
    set phases {0.0 0.25 0.5 0.75 0.125 0.375 0.0625 0.3125}
    for {set row 0} {$row < 8} {incr row} {
        set half {}
        set phase [lindex $phases $row]
        for {set i 0} {$i < 14} {incr i} {
            set before [expr {int(floor($i * 6 / 14.0 + $phase))}]
            set after [expr {int(floor(($i + 1) * 6 / 14.0 + $phase))}]
            lappend half [expr {$after > $before ? "base" : "ref"}]
        }
        set middle [expr {$row == $long_row ? "ref" : "base"}]
        lappend rows [concat dummy [lreverse $half] $middle $half dummy]
    }
    return $rows
}
