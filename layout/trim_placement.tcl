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
# The 232 units fill 14 rows of 17 places between a dummy at each end, so
# the rows are no wider than the leg array and the small devices beside it.
# A row of kind A holds 9 reference and 8 base units, kind B 10 and 7, and
# kind C 8 and 7 with a second dummy at each end. Five rows of A, six of B
# and three of C give 129 and 103. The kinds and phases are paired about
# the middle of the stack, except in the middle pair, so the ratio has no
# gradient from bottom to top. Each row is mirrored about its middle unit,
# and each half spreads its base units evenly over its places. The phase of
# the spread changes from row to row, so the base units do not line up in
# columns. A row with a base unit in the middle keeps its phase below
# 1 - base/places, so that its half does not start with a base unit.
# Returns one list a row of "dummy", "ref" or "base", from the left.
proc reference_rows {} {
    set kinds {
        A {places 8 base 4 middle ref  pad 0}
        B {places 8 base 3 middle base pad 0}
        C {places 7 base 3 middle base pad 1}
    }
    set plan {
        C 0.0    A 0.5   B 0.25   B 0.5   A 0.25   B 0.125  A 0.75
        C 0.375  B 0.125 A 0.25   B 0.5   B 0.25   A 0.5    C 0.0
    }
    set rows {}
    foreach {kind phase} $plan {
        set spec [dict get $kinds $kind]
        set places [dict get $spec places]
        set base [dict get $spec base]
        set middle [dict get $spec middle]
        if {$middle eq "base" && $phase >= 1.0 - double($base) / $places} {
            error "row of kind $kind starts its half with a base unit at phase $phase"
        }
        set half {}
        for {set i 0} {$i < $places} {incr i} {
            set before [expr {int(floor($i * $base / double($places) + $phase))}]
            set after [expr {int(floor(($i + 1) * $base / double($places) + $phase))}]
            lappend half [expr {$after > $before ? "base" : "ref"}]
        }
        set ends [lrepeat [expr {1 + [dict get $spec pad]}] dummy]
        lappend rows [concat $ends [lreverse $half] $middle $half $ends]
    }
    return $rows
}
